# irpulse: rebuild every view into build/ from the committed sizes records

SHELL := /bin/bash
PDK_ROOT ?= $(error PDK_ROOT is not set)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
JOBS ?= $(shell nproc)
CONFIG := signoff/irpulse.toml

CELLS := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.sizes.tcl))))

.PHONY: all library views extract char block check test signoff update datasheet clean cinv

all:
	$(MAKE) library
	$(MAKE) block

library:
	$(MAKE) views
	$(MAKE) extract
	$(MAKE) char

views:
	@mkdir -p build/logs
	tclsh tech/site_lef.tcl build/lef/ir12t_site.lef
	rm -f build/lef/irpulse.lef
	printf 'irloop::emit %s -into build\n' $(CELLS) | $(MAGIC) loop.tcl > build/logs/emit.log 2>&1 \
		|| { tail -n 5 build/logs/emit.log; exit 1; }
	@grep '^irloop:' build/logs/emit.log

extract:
	signoff extract $(CONFIG) $(CELLS) > build/logs/extract.log 2>&1 \
		|| { tail -n 5 build/logs/extract.log; exit 1; }

char:
	tclsh char/char.tcl -out build -jobs $(JOBS) $(CELLS)

# the routed block and its GDS, from the views in build/
block:
	tclsh block/build.tcl block/rowcells

check: test signoff

test:
	tclsh tests/all.tcl

signoff:
	signoff run $(CONFIG)

# copies the rebuilt views over the committed ones
update:
	for cell in $(CELLS); do \
		cp build/cells/$$cell/$$cell.mag build/cells/$$cell/$$cell.cdl cells/$$cell/; \
	done
	cp build/lef/irpulse.lef build/lef/ir12t_site.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/irpulse.v verilog/

datasheet:
	tclsh doc/datasheet.tcl

# the minimum inverter's input capacitance at every corner, into tech/cinv.tcl
cinv:
	tclsh tech/cinv_record.tcl

clean:
	rm -rf build
