# irpulse

irpulse is a library of pulsed latches and their support cells for IHP SG13G2,
drawn on a 12-track row (`ir12t`, 0.48 um sites, 5.04 um high) with sg13_lv devices
at 1.2 V. The latches are the transmission-gate pulsed latch (TGPL) and the
conditional push-pull pulsed latches CP3L and CSP3L of Consoli, Palumbo, Rabaey and
Alioto, with a shared pulse generator (PGEN), an inverter, a buffer and a well tap.

Every cell is drawn by irloop, a Tcl package that runs inside Magic in batch mode.
It places the kit's generated devices, flattens them into the cell, wires them on
the row template and writes the cell's views from its sizes record
(`cells/NAME/NAME.sizes.tcl`). The characteriser in `char/` drives ngspice on the
netlists that `signoff extract` writes and produces the Liberty and Verilog views.

## Fresh machine

The machine needs Magic 8.3, ngspice 45, Netgen, KLayout with its Python module
(`PYTHON_EXE`, or `python3`), OpenROAD, tclsh 8.6 with tcllib, the kit under
`PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`) and the sign-off command `signoff`.

    make            # rebuilds every view into build/, characterises the library and routes the block
    make check      # runs the tests with a short loop run, signoff run signoff/irpulse.toml and the range vectors

`signoff` is the project's sign-off and the project writes no checks of its own for
what it judges. Only a last line of `SIGNOFF PASS` is signed off. While parts of the
release are still to be built, the run ends in `SIGNOFF OPEN` and every open item
stands in `signoff/pending` with its reason. No release is cut while that file
holds a row.

## Drawing a cell

irloop is loaded by Magic's own command line:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc loop.tcl

`loop.tcl` reads irloop commands from standard input, or from the file named in
`IRLOOP_SCRIPT`, and stops at the first error with a one-line message and exit
status 1.

| command | result |
|---|---|
| `irloop::effort NAME ?-load N? ?-corner C? ?-record?` | the logical-effort start of a latch for N minimum inverters (default 16 per drive), printed as g, h and p of each stage beside the widths; `-record` writes it as `cells/NAME/NAME.sizes.tcl` |
| `irloop::effort NAME -sizes FILE ?-load N?` | g, h and p of each stage for the widths of the sizes record FILE, which must lie inside the drawing range |
| `irloop::emit NAME` | `cells/NAME/NAME.mag` and `.cdl`, the cell's MACRO in `lef/irpulse.lef`, and `build/gds/NAME.gds`; a latch is then measured and its figures stored in its sizes record |
| `irloop::emit NAME -into DIR` | the same views under DIR, not measured |
| `irloop::emit NAME -into DIR -record FILE` | the views of the sizes record FILE, such as a range vector, never measured |
| `irloop::run -cell NAME ...` | sizes a latch across its drawing range (see Sizing loop) |
| `irloop::recipe NAME` | the release recipe of `cells/recipes.tcl`: `irloop::run`, `irloop::emit` and `irloop::report` |
| `irloop::measure NAME ?-netlist F? ?-corners LIST? ?-load N? ?-set full\|metric\|reject?` | the figures of a latch at each corner, one ngspice run per corner |
| `irloop::report NAME ?-corners LIST? ?-netlist F? ?-load N?` | the widths beside the logical-effort start and every figure at each corner, printed and written to `build/irloop/NAME/report.txt`; with `-netlist` or `-load` the cell is measured afresh |

The load is turned into an equivalent gate width with the input capacitance of the
minimum inverter (0.15 um nmos, 0.30 um pmos), which `make cinv` measures at each
corner with `benches/cin_inverter.sp` and records in `tech/cinv.tcl`. `make cinv`
reads the extracted INV_X2 that drives the bench, so it runs after `make extract`.

Emitting a latch into the project also measures it. `irloop::emit` copies the new
layout to `build/cells/`, runs `signoff extract` on it, measures the full set of
figures at `typ` and `slow` on that netlist and stores them in the sizes record
(`figures`, with the netlist's md5 and the run under `measured`). While the widths
are still those of the logical-effort start, the same figures are stored as the
start's (`start_figures`). A record whose start has no figures, because a run at
another load replaced it, has its start drawn, extracted the same way and measured
first. It then measures the reduced set that a loop candidate
needs and prints the cost of both sets per corner.

## Drawing range

Each topology declares the range that the generator must draw: its free groups, the
ratio of each device to its group's value, and the least and greatest value of each
group for the drive and the design load of the record's start. Values count units of
the least width (0.15 um), and a length group counts um. Fingers are split at the
topology's widest finger, and every device outside a group stays as the start draws
it. `irloop::emit` refuses a record outside the range with one line that names the
group and the bound, or the device that leaves its group's ratio or split.

| TGPL_Xn group | devices and ratios | least | greatest |
|---|---|---|---|
| input | M2, M1 = 2 M2, M3 = M4 = M2 | n | 4 n |
| output | M6, M5 = 2 M6 | W2 / 2 | 3 W2 |
| gate | M19 to M24 equal | n | 6 n |
| delay | M14, M16, M18, with M13, M15, M17 twice as wide | 1 | 3 |
| window | the length of M13 to M18 | 0.13 um | 0.30 um |

W2 = (3 N n / 5)^1/2 for N minimum inverters, from the paper's (A.3). The keeper (M7
to M12) stays at the least width. TGPL declares drives X1 and X4, and splits fingers
at 0.50 um (nmos) and 0.93 um (pmos).

| TGPL_X1 group | 16 loads | 64 loads |
|---|---|---|
| input (M2) | 0.15 to 0.60 um | 0.15 to 0.60 um |
| output (M6) | 0.23 to 1.39 um | 0.46 to 2.79 um |
| gate (each device) | 0.15 to 0.90 um | 0.15 to 0.90 um |
| delay (M14) | 0.15 to 0.45 um | 0.15 to 0.45 um |
| window | 0.13 to 0.30 um | 0.13 to 0.30 um |

CP3L keeps each stacked pair at one width (the D device and the clocked device in
series with it), as the paper's appendix sizes series transistors, because the
channel router draws a stack as one shared diffusion only when its devices are
equal and unsplit.

| CP3L_Xn group | devices and ratios | least | greatest |
|---|---|---|---|
| input | M5, M6 = M5, M2 = M1 = 2 M5 | n | 2.5 n |
| half | M3, M4 = M3 (the precharge of R and S) | 1 | 3 |
| output | M7, M8 = 2 M7 | W2 / 2 | 3 W2 |
| gate | M15 to M21 equal, M22 to M24 twice as wide | G / 2, at least 1 | 1.5 G |
| delay | M28, M30, M32, M34, with M27, M29, M31, M33 twice as wide | 1 | 3 |
| window | the length of M25 to M34 | 0.20 um | 0.40 um |

W2 solves the rise path's equal efforts of (A.5) and (A.7),
2 W2^2 + 2 W2 = n (4 + 3 N), and G = 2 n. The keeper (M9 to M12) and the inverter
M13 and M14 stay at the least width, and M25 and M26 at the least width with the
window's length, so QD follows Q later by as much as the window grows. The
pulse generator's stacks stop where their pmos still fits one finger, and the half
latches' input stage at 2.5 n, because at 3 n its 0.90 um pmos leave the channel
no track for R. CP3L splits fingers at 0.50 um (nmos) and 0.93 um (pmos).

| CP3L_X1 group | 16 loads |
|---|---|
| input (M5) | 0.15 to 0.38 um |
| half (M3) | 0.15 to 0.45 um |
| output (M7) | 0.35 to 2.08 um |
| gate (M15) | 0.15 to 0.45 um |
| delay (M28) | 0.15 to 0.45 um |
| window | 0.20 to 0.40 um |

PGEN_X2 makes one window with a NAND2 of CK and CK3N, three inverters down the
clock, and splits it into a high pulse through an inverter (WP) and a low pulse
through a transmission gate that is always on (WD). Equal output inverters then
drive CPFN from WP and CPR from WD, so both outputs leave the window after two
stages. A gate as wide as the split inverter hands its edge on faster than the
inverter switches, and CPR led CPFN by 23 ps at typ with 20 fF on each net, so the
gate's nmos, which passes the opening edge, takes half the inverter's nmos width
and its pmos three quarters of the inverter's pmos width. The gate is held on by
tie devices (M19 to M21), so no gate sits on a rail. The start sizes the three
stages for a stage effort of 4 back from N minimum inverters on each output; the
NAND2 drives the split inverter and, through the gate, the CPR inverter.

| PGEN_Xn group | devices and ratios | least | greatest |
|---|---|---|---|
| output | M16, M18 = M16, M15 = M17 = 2 M16 | O / 2 | 2 O |
| split | M12, M11 = 2 M12, M13 = M12 / 2, M14 = 1.5 M12 | S / 2, at least 2 | 2 S |
| gate | M7 to M10 equal | G / 2, at least 1 | 2 G |
| delay | M2, M4, M6, with M1, M3, M5 twice as wide | 1 | 3 |
| window | the length of M1 to M6 | 0.20 um | 0.40 um |

O = 3 N / 12, S = O / 4 and G = (S + O) / 2, in units of the least width, and the
split never goes under 2, in the start as in the range, so that M13 keeps the least
width. PGEN declares drive X2 only and splits fingers at 0.50 um (nmos) and 0.93 um
(pmos).

| PGEN_X2 group | 32 loads |
|---|---|
| output (M16) | 0.60 to 2.40 um |
| split (M12) | 0.30 to 0.60 um |
| gate (M9) | 0.38 to 1.50 um |
| delay (M2) | 0.15 to 0.45 um |
| window | 0.20 to 0.40 um |

The fixed list of range vectors is written by `tech/range_list.tcl`: for TGPL_X1 at
16 and at 64 loads, CP3L_X1 at 16 loads and PGEN_X2 at 32 loads, the start, each
group alone on its ladder (the start times 1.25 to the power k, out to both bounds,
bounds included), the logical-effort family of each latch, and every group at its
greatest and at its least, then the records kept in `tests/cases/range/list/`. A vector that
draws the same cell as one already listed is left out. `make range` draws them into
`build/range/` and runs

    signoff run signoff/range.toml --only drc,abutment,lvs

`signoff/range.toml` is generated by `tclsh tech/range_list.tcl toml`. A vector that
the generator refuses, or that fails a check, stands in `signoff/pending` under its
own name, and a failing item fails `make check`. The range cells never enter the
library's views.

`make draw SEED=N COUNT=K` draws K vectors at random inside the same ranges (each
group log-uniform between its bounds, a length uniform) into `build/draw/` and runs
the same checks on them through `build/draw/draw.toml`. A draw is a score and never
a gate; a vector that it finds refused or dirty is kept in `tests/cases/range/list/`
and joins the list.

## Measurement

`irloop::measure` writes one ngspice deck per corner into
`build/irloop/NAME/measure/CORNER/`, whose `.control` section holds every sweep and
search, and runs the decks in parallel, one thread each. The decks use gear integration and
a charge tolerance of 0.1 fC, under every node charge of a latch, so the truncation
error and not the largest step sets the time step. D and CK are driven
through inverters of four times the minimum inverter on their own supply; a copy of
the drivers with no load gives the energy to take off. The load on Q is the
requested number of minimum inverters, each the capacitance of `tech/cinv.tcl` at
that corner. Each trial is printed as a protocol line (`protocol.log` beside the
run's log), and every trial is judged again in Tcl, so a search whose trials do not
bracket its answer within its resolution ends the measurement with an error.

| figure | rule |
|---|---|
| setup characteristic | D-Q against CK-D for a rising and a falling D, a coarse scan from 250 ps of early data in 50 ps steps to the first missed capture, refined in 4 steps about the least D-Q (steps scale by 1.6 at slow) |
| minimum D-Q | the least D-Q of the characteristic; the figure is the worse of rising and falling data |
| setup (datasheet) | least CK-D with D-Q within 10 % of the minimum, 6 bisection steps in the scan step that holds it |
| setup (Liberty) | least CK-D with CK-Q within 5 % of its value with D settled, and Q keeping the new value, at `max_capacitance` (60 fF), 10 steps |
| CK-Q | D settled 1 ns before the edge |
| hold | least delay of D's change after the edge with Q moving by at most 10 % of the supply, at the lightest load of the delay tables (0.5 fF), 11 steps; named by the late change of D, as in the Liberty; the worse of a stored value equal to and opposite to the captured one |
| energy | per cycle over 32 cycles of a 2 ns clock, D changing 2, 4, 8, 16 and 32 times, the drivers' supply counted, less the unloaded drivers and the leakage |
| leakage | supply current times VDD, the mean of every state of CK, D and Q |
| toggle rate | slow corner only: the highest clock rate at which Q follows D changing a quarter period before every rising CK for 32 cycles, settling within 10 % of each rail, 10 steps on the period |
| area | the cell boundary of the `.mag` |

A candidate of the sizing loop measures only what its metric and rejection rules
need. `-set metric` gives the energy at 25 % and the minimum D-Q at the first
listed corner, and `-set reject` the hold there and capture, the minimum D-Q and
the hold at the others. A candidate that captures no value, or whose least D-Q
lies at the earliest data of the scan, comes back as `rejected` with the reason.

The views are written to a staging folder and moved into place only when all of
them exist, so a failed emit leaves the previous views untouched. Emitting the same
sizes record twice gives byte-equal `.mag`, CDL and LEF.

## Sizing loop

`irloop::run` sizes a latch for a load and a metric from its logical-effort start,
inside its drawing range:

    irloop::run -cell TGPL_X1 -load 64 -metric ED -start logical_effort
    irloop::run -cell TGPL_X1 -load 16 -metric ED3 -corners {typ slow} -iter 12

| option | default | meaning |
|---|---|---|
| `-cell NAME` | | the latch; its prefix names the topology |
| `-load N` | 16 per drive | minimum inverters on Q |
| `-metric` | `ED3` | `ED`, `ED2` or `ED3`: energy at 25 % activity times the minimum D-Q to the power 1, 2 or 3, at the first corner |
| `-corners LIST` | `typ slow` | the first sets the metric, the others are constraints |
| `-iter K` | 12 | iterations of the pattern search at most |
| `-start logical_effort` | | the only start |
| `-jobs N` | the machine's cores | candidates measured side by side |
| `-candidates N` | no limit | distinct widths measured at most, the start included |
| `-resume` | | goes on from the run's `history.tsv` |
| `-into DIR` | the project | where the sizes record and the run folder go |

The search has two phases. The first measures the logical-effort family: the input
group at its start and on its ladder (the start times 1.25 to the power k, out to
both bounds), with the output stage that the appendix gives for each input stage
(TGPL: W2 from (A.3); CP3L: (A.4) to (A.9)) and the other groups at their start.
The family is judged as one iteration, and its best member that passes is where
the second phase begins. The record's start stays the logical-effort start at
W1 = n, so the reported gain includes the family.

The second phase is a pattern search. Each iteration scales every free group up
and down by the current step, which starts at 1.25, and moves the family both ways:
the input group by the step and the output stage by the square root of the step.
After an iteration that kept a candidate, two pattern moves go first: the kept
candidate's displacement repeated from where it landed, and the single moves of
that iteration that gained, taken together from its point. A move past a bound
lands on it, and a group on its bound gets no candidate past it. Every candidate is drawn, checked by Magic's DRC,
extracted with its wiring capacitance and measured for the metric in two Magic runs
of its own folder, `build/irloop/NAME/iNNcMM/`. The NWell and the substrate of the
extracted netlist are tied to VDD and VSS, as the row's taps tie them, and the
devices are simulated as post-layout (`pre_layout=0`). The candidates are then
taken in order of metric, and the rejection set is measured on each until one
passes or none left gains 0.5 %. The first that passes is kept, and the others
are recorded as not checked. When no candidate is kept, the step is halved (1.25,
1.125, 1.0625, 1.03125), and the run stops below 1.02, after `-iter` iterations or
when `-candidates` distinct widths have been measured. Widths measured before are
taken from the run's own figures and never measured again. A candidate is rejected
when:

- Magic's DRC finds an error, or its extraction or measurement fails;
- the generator refuses it, which inside the range is a generator defect: it is
  printed, written to the run's `defects.txt` and added to `signoff/pending`;
- it captures no value at a corner, or has no defined minimum D-Q;
- its hold at a corner is later than the start's hold there plus a quarter of the
  start's narrower pulse.

`build/irloop/NAME/history.tsv` holds one row per candidate with its phase (`start`,
`family` or `search`), its move (`start`, `family`, `input+`, `output-`, `family+`,
`pattern`, `combined` and so on), group values, widths, figures, metric, the
extracted wiring capacitance of the topology's probe nets (X, CP and CPN for TGPL),
verdict and seconds, and the run prints one line per candidate. A stopped run started again with the same options and `-resume` takes
every figure from the history and ends where the whole run would have ended. The
run writes the sizes record only at its end, with the run's command, stop and
gain, and the start's stored figures where the start is unchanged. The committed
views change only through `irloop::emit`.

`cells/recipes.tcl` holds the release recipe of every latch: ED3 at both corners
with 12 iterations, X1 latches at 16 loads and X4 latches at 64, and a candidate
count that holds the run to an hour on two cores at the measured cost of a
candidate (110 for TGPL, 75 for CP3L and CSP3L).
`make loop CELL=NAME` runs the recipe, emits the cell with its figures measured on
the netlist of `signoff extract`, and prints `irloop::report`, which gives the
metric of the start and of the sized cell with the gain. `make` and `make update`
then bring the library's views up to date.

## Independent benches

The benches under `benches/` are plain ngspice decks that `signoff run` runs on its
own extracted netlists at both corners. Each latch bench holds TGPL_X1, CP3L_X1, the
kit's `sg13g2_dlhq_1` and `sg13g2_dfrbp_1` side by side (`benches/latches.inc`), every
cell on its own supply with its own drivers, inverters of four times the minimum
on D and on CK (GATE, CLK) fed from a second supply, and an unloaded copy of the
drivers on a third. The design load of 16 minimum inverters is measured at the
start of every deck from the input charge of one minimum inverter, as
`benches/cin_inverter.sp` measures it, so a deck needs no corner table. The kit's
latch gets a GATE pulse as wide as the internal pulse of TGPL_X1, measured on its
CP net in the same deck, and RESET_B of the flip-flop is tied high. Every cell
starts from its stored value set with `.ic` (X of TGPL_X1, QND of CP3L_X1, `qint` of
the latch and `net5` of the flip-flop), and the searches run all four cells in each transient,
each cell with its own data time. A capture is judged after Q has had
0.6 ns plus 25 ps per fF of load to settle, 1.6 times as long at the slow corner,
as in the loop, because CP3L_X1 finishes a late capture through its minimum keeper
(at slow, with D 868 ps after the edge, Q crossed half the supply at 2.42 ns and
reached 90 % only about 1 ns later). The decks tell the slow corner by its supply,
the only one under 1.14 V. The decks use gear integration and a charge tolerance of
0.1 fC, as the sizing loop does. No deck reads irloop or `char/`.

| bench | prints for each cell | search |
|---|---|---|
| `setup_sweep` | least D-Q, CK-Q with D settled 1 ns early, the datasheet setup and the Liberty setup (60 fF on Q), for a rising and a falling D, and the setup characteristic | scan from 400 ps of early data in 80 ps steps (128 ps at slow) to the first missed capture, 4 refinement steps, 8 bisection steps for the datasheet setup, 12 for the Liberty setup |
| `hold` | hold after the capturing edge at 0.5 fF, for a rising and a falling late D, with Q stored at the other value and at the captured one; for TGPL_X1 and CP3L_X1 also the hold with 0.12 ns ramps on D and CK, the middle point of its Liberty table | 12 bisection steps from -0.3 to 1.2 ns, for each stored value |
| `energy` | energy per cycle at 6.25, 12.5, 25, 50 and 100 % data activity: 32 cycles of a 2 ns clock, the drivers' supply counted, less the unloaded drivers and the leakage | none |
| `leakage` | supply power averaged over every static state of CK, D and the stored value (six for the kit's latch, whose Q follows D while GATE is high) | none |
| `toggle` | highest clock rate at which Q follows D changing every cycle for 32 cycles | 7 bisection steps of the period on a log scale from 0.36 to 1.28 ns (for CP3L_X1, which toggles near 1.5 ns at slow, 1.6 times that at slow) |
| `retention` | with the clock stopped and D at the other value, Q's droop over 2 us, and its recovery time after a kick of 30 % of the supply | none |
| `pulse_width` | TGPL_X1 and CP3L_X1 alone, with 60 fF on Q (their `max_capacitance`) and CK a straight ramp of 0.12 ns: the least CK high time and the least CK low time at which a 1 and then a 0 are written and kept | 11 bisection steps from 0.02 to 1.2 ns (1.92 ns at slow) |
| `cpr_glitch` | CP3L_X1 alone: the largest excursion of CPR and of CPFN toward the other rail in every cycle where no pulse is due on that net, over 16 cycles of a 2 ns clock that hold and change Q both ways | none |

A deck prints `FAULT` and the reason for a search that does not bracket its answer or
a Q that leaves its stored value, and ends with `DONE` and the bench's name. The
`post` script `benches/agree.tcl` voids the run on either, or on a figure that is
missing or no number. It prints the worse of rising and falling data for each cell,
each hold taken as the worse of its two stored values,
and for TGPL_X1 and CP3L_X1 the stored figure of the sizes record, the difference
and the difference as a share of its band. The binding rows of `signoff/irpulse.toml` hold
the sizes record to the bench: least D-Q and CK-Q within 1 % or 1 ps, whichever is
larger, the setups and the hold within 2 ps, energy and leakage within 1 %, the
toggle rate within 2 % (stored at the slow corner only), the energy at 25 % at most
0.3 % above the stored value, and the Liberty hold within 5 % or 2 ps of the bench.
Two more rows for each latch and sense hold the Liberty hold no more than that band
under the bench's hold with Q already at the captured value, the case in which the
conditional pulse of CP3L_X1 stays open until its window ends. The `pulse_width`
rows hold each Liberty `min_pulse_width` at the middle of its table no more than
the same band under the bench's least CK high and low times with 60 fF on Q.
The retention rows bind TGPL_X1 and CP3L_X1 to a recovery within 1 ns and a droop
under 10 % of the supply. The kit cells' rows are stretch rows and only printed. The
datasheet sets the four cells side by side from the same run.

A pulse is due on CPR of CP3L_X1 at a rising CK whose QD before the edge is 0, and
on CPFN at one whose QD is 1. `cpr_glitch` decides that from QD 0.1 ns before each
edge, checks that Q follows D, and watches a net from the later of the falling CK
and the end of its own pulse. Its row binds the worse excursion to 10 % of the
supply; an excursion away from the pulse's level (CPR below VSS, CPFN above VDD)
closes the half latch harder and is not counted.

`pgen_pulse` runs PGEN_X2 alone, its CK through an inverter of four times the minimum
on a 2 ns clock. Each output drives 100 um of Metal2 at 0.20 um, modelled as four pi
sections of 88 mohm per square (3500 ppm/K), with the routing's capacitance spread
along it and the 12 fF of eight CSP3L inputs at the far end, which is probed. Two
copies run in one transient, one with 20 fF of routing on each net (case `c20`) and
one with 10 fF on CPR and 26 fF on CPFN (case `c10_26`), and the cycle of the third
rising CK is measured.

| figure | definition |
|---|---|
| width | from the crossing of half the supply to the next one, at the far end |
| swing | the peak of CPR above 0 V, or the dip of CPFN below the supply, as a share of the supply |
| skew | CPR less CPFN, on the leading edges (CPR rising, CPFN falling) and on the trailing edges, in ps and as a share of the narrower pulse |

A net that does not cross half the supply and come back within the cycle prints no
crossing and a note that says so. The post script `benches/pgen_pulse_post.tcl` then
gives that case its swings but no width and no skew, so its swing rows judge the runt
and its skew rows have no figure, which `signoff` counts as not measured. A crossing
missing without such a note, an unfinished run, a `FAULT` line or a garbled number
voids the whole run, and nothing is printed. The log is read by `benches/run_log.tcl`,
which the post script of `cpr_glitch` shares. The binding rows hold each swing at or
above 90 % and each skew within 10 % of the narrower pulse, for both cases at both
corners. The rows that set the pulse against CSP3L wait for CSP3L_X1.

## Planted faults

Each fault is a patch under `tests/faults/` and a `[[fault]]` entry of
`signoff/irpulse.toml`. `signoff run` applies it to a copy of the project, runs the
entry's build, and requires the named check to fail where the clean project passes.

| fault | patch | build | must fail |
|---|---|---|---|
| optimiser keeps the worse | the optimiser's comparison inverted | none | `tclsh tests/all.tcl optimise`, which prints "kept a worse candidate" |
| Q fed back for QD | M15 and M22 of CP3L read Q, M25 and M26 left in place | `make cell CELL=CP3L_X1` | `spec:cpr_glitch_CP3L_X1` |
| D and CK swapped | the `.subckt` line of the committed CP3L_X1 schematic exchanges D and CK | none, so nothing is drawn again from the topology | `lvs:CP3L_X1/port_order` |
| keeper on the wrong pulse | M11 of CP3L takes S and M10 takes R, so the keeper is off in every steady state | `make cell CELL=CP3L_X1` | `spec:retention_CP3L_X1` |
| no delay stage | M25 and M26 of CP3L removed, M15 and M22 reading Q as in the paper's Fig. 7 | `make cell CELL=CP3L_X1` | `spec:energy25_above_stored_CP3L_X1` |
| pass gate off | the gates of M13 and M14 of PGEN take the opposite ties, so WD is cut from the window and CPR never crosses half the supply | `make cell CELL=PGEN_X2` | `spec:pgen_swing_cpr_c20_PGEN_X2` (CPR swings 0.1 %), while the widths and skews of both cases go without a figure |

`make cell CELL=NAME` draws one cell again from its topology into `build/` and copies
its schematic over the committed one. A fault that still passes stays in the
configuration as a listed miss, with its measured effect in `signoff/pending`; the
design is never weakened to catch it.

## Views

| view | file |
|---|---|
| layout | `cells/NAME/NAME.mag` |
| schematic | `cells/NAME/NAME.cdl` (from the topology and the sizes, never from the layout) |
| abstract | `lef/irpulse.lef`, site `lef/ir12t_site.lef` |
| timing and power | `lib/irpulse_typ_1p20V_25C.lib`, `lib/irpulse_slow_1p08V_125C.lib` |
| behaviour | `verilog/irpulse.v` |
| datasheet | `doc/datasheet.rst` |

PGEN_X2 has no function in its Liberty. Each output carries `pulse_clock` and two
arcs from the rising CK, `combinational_rise` of positive sense and
`combinational_fall` of negative sense, so that OpenSTA times a latch on CPR against
both edges of the pulse. Its tables run over the clock slews of the latches (0.01 to
0.35 ns) and over loads of 1 to 60 fF, the same on both outputs, and a grid point
whose pulse swings less than 90 % of the supply stops the characteriser. The supply
energy of each half of the pulse, less leakage and the C V^2 of each load that it
charges, is shared equally by the two outputs, and the CK pin carries the energy of
the falling clock only. The least CK high time is the shortest time from the 50 %
point of the rising CK to that of the falling CK at which the trailing edges of CPR
and CPFN still come within 5 % (or 2 ps) of their time with CK held high, with
0.03 pF on each output, found in 10 bisection steps at each clock slew. The Liberty
gives the greatest over the slews as `min_pulse_width_high` on CK (0.458 ns at typ,
0.734 ns at slow). OpenSTA reads it but checks pulse widths only where a clock ends,
so it does not hold a design to it at PGEN_X2. The Verilog model raises CPR and
lowers CPFN for the typical width after each rising CK, with both edges timed from
it in its `specify` block.

`make` rebuilds all of them into `build/`, and `signoff run` holds every committed
view equal to the rebuilt one. After a change to a generator or a sizes record,
`make update` copies the rebuilt views over the committed ones, and
`make datasheet` writes the datasheet from the last sign-off run.

## Row

The row template is set once, in `tech/template.tcl`. Metal2 tracks lie at
x = 0.48 k as in the kit's technology LEF, and the tracks on a cell's side edges
carry no pin. P+ Activ stays 0.31 um from each side edge, so a cell is clean at a
row end. The pSD band runs from the well edge (2.52 um) to the VDD rail (4.80 um),
so two rows flipped about that rail never share pSD. FILL_X1, FILL_X2 and FILL_X4
carry the rails, the NWell and the pSD band, and close every gap of a placed row.
TAP is placed by OpenROAD's `tapcell` every 25 um along each row.

Cells of many devices (the latches) are drawn by `irloop/channel.tcl`. The topology
lists chains of devices for the nmos row and the pmos row, and devices of one size
that meet on a shared net share one generated diffusion. Every other contact gets a
Metal2 riser and every gate a poly riser into the channel between the rows, where
each net runs on one Metal1 track. Tracks are chosen for the shortest risers, with
risers that meet from both rows ordered so they never overlap. Where those orders
form a loop or a net finds no track, every net is split at its own columns into
segments that may take different tracks, joined by the riser of that column, and a
loop that remains is broken by a Metal2 jog at a free column. Tracks are then found
by a search of at most 5000 trials. Where none is found, the chains are reversed and
reordered, the topology's own arrangement first, up to 400 arrangements, before the
cell is refused with the first failure. Two risers of one net from both rows that
stand too near for two pads meet on one track and are joined by a bridge.

Device widths are kept on the 0.01 um grid, because the kit's generator grows each
side of a channel by half the width on Magic's 5 nm grid. The drawing code reads
every contact and gate back from the device it has just placed, since devices under
0.30 um are drawn as dogbones with their contacts 0.57 um apart.

## Block

`make block` places and routes `block/rowcells` (inverter chains ending in pairs of
TGPL_X1 and CP3L_X1, with TAP and the fillers) from the views in `build/` and writes `build/block/rowcells/` with its
database, DEF and GDS. It is the `[routed]` block of the sign-off. The flow is
described in `block/README.md`.

## Other checks

`tclsh tech/pincheck.tcl lef/irpulse.lef` checks that each signal pin holds a whole
Via1 pad (0.29 by 0.21 um, either way round) centred on at least one crossing of a
Metal1 pin track (tracks 2 to 10) with an inner Metal2 track.

`tests/rows.test` emits inverters at the corners of the sizes that the record and
the row accept, places each at both row ends, abutted to itself in both flips and
to a filler, under a row flipped about the VDD rail, and runs the kit's KLayout
deck on them.
