# Blocks

A block is a structural netlist of the row cells, placed and routed by OpenROAD on
the `ir12t` row and streamed out to GDS by KLayout. The first block is `rowcells`:
six chains of ten INV_X2 between ports, two of them ending in a pair of TGPL_X1 and
one in a pair of CP3L_X1 on a common clock, and a PGEN_X2 on the same clock whose
pulses each drive an INV_X2 to a port. An inverter and a latch stand at the left end
of one row and at the right end of another, each CP3L_X1 at a row end, and PGEN_X2 at
the left end of a row. With its taps and fillers it holds every row cell
drawn so far, and it is the `[routed]` block of `signoff/irpulse.toml`. The register
bank `regbank8` will use the same flow.

    make block                                     # rowcells, from the views in build/
    tclsh block/build.tcl ?-views DIR? ?-out DIR? DESIGN

The views are read from `build/` (or `-views DIR`) and the results are written to
`build/block/NAME/` (or `-out DIR`), which is emptied first. OpenROAD runs with two
threads unless `BLOCK_THREADS` sets another count. The flow has no random seed and
no time limit, so two runs give byte-equal DEF and GDS.

## Design folder

| file | contents |
|---|---|
| `NAME.v` | structural Verilog with top module NAME, row cells only |
| `floorplan.tcl` | the settings below, as plain Tcl |

| setting | meaning |
|---|---|
| `core_sites`, `core_rows` | core width in sites and height in rows |
| `margin_sites`, `margin_rows` | space between core and die on each side |
| `place_density` | target density of global placement, and the largest cell area allowed per row area |
| `strap_width`, `strap_pitch`, `strap_offset` | TopMetal1 supply straps in um |
| `fixed` | instance, row and site of each cell that the design places itself |

OpenROAD snaps the core to whole sites and rows of the die, so margins are given in
those units. The core corner then lies on the kit's Metal1 and Metal2 tracks.

## Flow

`block/flow.tcl` reads the kit's technology LEF, the site and cell LEF and the
typical Liberty, links the netlist and makes the rows. The routing tracks are taken
from the kit's LibreLane `tracks.info` (Metal1 at y = 0.42 k, Metal2 at x = 0.48 k,
both with offset 0). TAP is inserted by `tapcell` with the `tap_distance` of
`tech/template.tcl`, which gives a TAP every 25 um along each row in a checkerboard.

The supply grid has Metal1 follow-pins on the rails and TopMetal1 straps that join
the rails of every row into one VDD and one VSS net, each with a port. Pins go on
Metal3 at the sides and Metal2 at the top and bottom. After global and detailed
placement, FILL_X4, FILL_X2 and FILL_X1 close every gap, and the flow stops if any
site is left empty. Signals are routed on Metal2 to Metal5.

`block/gds.py` reads the DEF with the kit's `sg13g2.map` and puts each cell's GDS
from `build/gds/` in place of its abstract.

| file in `build/block/NAME/` | contents |
|---|---|
| `NAME.odb`, `NAME.def` | routed database |
| `NAME.gds` | block GDS |
| `flow.log` | OpenROAD log |
| `drc.rpt` | markers of the detailed router |
| `gds.log` | KLayout messages |

## Checks

The run prints the block size, the instance count of each master, the violation
count of the detailed router and its warnings, and the time taken. It stops with one
line on standard error and exit status 1 for any of the following:

- a missing netlist, floorplan, technology LEF, site LEF, cell LEF, Liberty or cell GDS
- a cell LEF without TAP or one of the fillers
- a netlist cell that is not in the cell LEF or the Liberty
- cells whose area exceeds `place_density` times the row area, checked before and after tapcell
- a site left empty after filler placement
- any violation left by the detailed router
- any router warning other than DRT-0349, or a pin without an access point
- a router log without its violation count or its pin access summary

DRT-0349 (`LEF58_ENCLOSURE` with no cut class) comes from the kit's technology LEF
and is ignored. The input checks run before anything is placed. After a routing
failure the database and DEF are kept for inspection, but no GDS is written.
`tests/block.test` holds cases for these, with inputs in `tests/cases/block/`. The
router's verdict is tested on short router logs (`tests/cases/block/logs/`) that a
stand-in for `openroad` prints.

| block | size | cells | run time on 2 cores |
|---|---|---|---|
| `rowcells` | 61.44 x 45.36 um, 7 rows of 124 sites | INV_X2 62, TGPL_X1 4, CP3L_X1 2, PGEN_X2 1, TAP 18, FILL_X4 61, FILL_X2 25, FILL_X1 16 | 25 s (`tclsh block/build.tcl` on 2 threads, 8-core machine) |
