# irpulse: rebuild every view into build/ from the committed sizes records

SHELL := /bin/bash
PDK_ROOT ?= $(error PDK_ROOT is not set)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
JOBS ?= $(shell nproc)
CONFIG := signoff/irpulse.toml

CELLS := $(sort $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.sizes.tcl))))

.PHONY: all library views extract char block check test signoff range draw update datasheet clean cinv loop cell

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

check: test signoff range

# each part's time goes to build/logs/times for CI
test:
	@mkdir -p build/logs
	tclsh tests/all.tcl; status=$$?; echo "tests $$SECONDS s" >> build/logs/times; exit $$status

signoff:
	@mkdir -p build/logs
	signoff run $(CONFIG); status=$$?; echo "signoff run $$SECONDS s" >> build/logs/times; exit $$status

# the range vectors of every open drive, drawn into build/range and judged
# by their own configuration with the drawn checks; a run that passed is
# kept until one of its sources changes
RANGE := build/range
RANGE_SOURCES := $(wildcard irloop/*.tcl irloop/topology/*.tcl tech/*.tcl tests/cases/range/list/*.tcl) \
	loop.tcl cells/TAP/TAP.sizes.tcl signoff/range.toml signoff/irpulse.limits.toml signoff/pending

# runs the emit scripts under $(1) side by side and joins their views
define emit_parts
	@pids=; for script in $(1)/emit*.tcl; do \
		IRLOOP_SCRIPT=$$script $(MAGIC) loop.tcl > $${script%.tcl}.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h '^irloop: refused' $(1)/emit*.log; \
	if [ $$status != 0 ]; then tail -n 5 $(1)/emit*.log; exit 1; fi
	tclsh tech/range_list.tcl join $(1)
endef

range: $(RANGE)/judged

$(RANGE)/judged: $(RANGE_SOURCES)
	rm -rf $(RANGE) build/signoff/range
	tclsh tech/range_list.tcl records $(RANGE) $(JOBS)
	$(call emit_parts,$(RANGE))
	signoff run signoff/range.toml --only drc,abutment,lvs
	touch $@

# a random draw inside the range, with the seed of the review that makes
# it: a score, never a gate
SEED ?= 20261220
COUNT ?= 30
draw:
	rm -rf build/draw build/signoff/draw
	tclsh tech/range_list.tcl draw build/draw $(SEED) $(COUNT) $(JOBS)
	$(call emit_parts,build/draw)
	signoff run build/draw/draw.toml --only drc,abutment,lvs

# the release recipe of one latch: the loop, emit and the report; the
# views are then rebuilt with make and copied in with make update
loop:
	@test -n "$(CELL)" || { echo "usage: make loop CELL=NAME"; exit 1; }
	@mkdir -p build/logs
	set -o pipefail; printf 'irloop::recipe %s -jobs %s\n' $(CELL) $(JOBS) | $(MAGIC) loop.tcl 2>&1 \
		| tee build/logs/loop_$(CELL).log | grep '^irloop'

# one cell's layout and schematic drawn again from the topology into
# build/, the schematic copied over the committed one: the build of a
# planted fault in a topology
cell:
	@test -n "$(CELL)" || { echo "usage: make cell CELL=NAME"; exit 1; }
	@mkdir -p build/logs
	printf 'irloop::emit %s -into build\n' $(CELL) | $(MAGIC) loop.tcl > build/logs/cell_$(CELL).log 2>&1 \
		|| { tail -n 5 build/logs/cell_$(CELL).log; exit 1; }
	cp build/cells/$(CELL)/$(CELL).cdl cells/$(CELL)/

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
