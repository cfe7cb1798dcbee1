Design review
=============

The findings below come from the review of the plan, made before any design work,
from a second set of cases read against the plan and the specification later, from
the review of the changed measurement section, from the runs that drew and
characterised TGPL_X1, from a routed probe of the row template and a random draw
of inverter sizes, from the review of the drawing range and the runs that drew
its vectors, from the runs of the independent benches, from the runs that drew,
characterised and routed CP3L_X1, from the review of the optimiser's two phases, and
from the runs that drew PGEN_X2.
Each gives the failing case, its severity, the fix, and the test or run that holds
it. A part that is not built yet is named, and its rows stand in
``signoff/pending`` until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Magic writes the save time into every ``.mag``, so a committed view never equals
       the rebuilt one.
     - serious
     - ``irloop::emit`` sets ``cellname timestamp NAME 1`` before saving, fixes the
       random seed and flattens the generated devices.
     - ``[[rebuilt]]`` pair of every ``.mag`` in ``signoff run``; tests emit-twice-runs,
       emit-twice-session and emit-timestamp.
   * - R2
     - The loop stored figures from its own extraction while the benches read the
       netlist of ``signoff extract``, which differs by more than 5 %.
     - serious
     - Stored figures are measured again on the ``signoff extract`` netlist. The
       characteriser reads only that netlist.
     - Characteriser: the ``arcs`` check of ``signoff run``. ``irloop::emit`` measures
       TGPL_X1 on the netlist that ``signoff extract`` writes and stores its md5 beside
       the figures; test stored-netlist holds the committed figures to the netlist of
       every build. The benches hold every stored figure of TGPL_X1 to their own
       measurement of the same netlist at both corners (the ``*_stored_TGPL_X1`` rows
       of ``signoff/irpulse.toml``); in the ``signoff run`` of 2026-12-20 on 2 cores the largest
       differences were 0.98 ps on a setup, 0.43 ps on a hold, 0.03 of the band on
       D-Q and CK-Q, 0.08 % on energy and 0.18 % on the toggle rate.
   * - R3
     - Setup taken at the least D-Q sits on a flat curve, so two correct measurements
       differ by several ps.
     - serious
     - Setup is the least CK-D with D-Q within 10 % of its minimum, by bisection; CK-Q
       with D settled 1 ns early.
     - ``irloop::measure`` searches this setup in 6 bisection steps within the scan
       step that holds it. In the recorded typ run of TGPL_X1 the D-Q of a rising D
       stays within 0.1 ps over 12.6 ps of CK-D (218.85 to 218.95 ps), and its setup is
       -254.21 ps. Tests measure-dq-inside and measure-dq-outside (9.9 and 10.1 % over
       the minimum), measure-least-earlier, -later and -tie on the recorded curve, and
       second-setup and second-ckq in a plain deck. The ``setup_sweep`` bench finds
       the same setup with 8 bisection steps in an 80 ps scan step, and the rows
       setup_rise_stored_TGPL_X1 and setup_fall_stored_TGPL_X1 hold the stored
       setup within 2 ps. Its largest difference, 0.98 ps for a rising D at slow, lies
       within the loop's own bisection step there (1.25 ps).
   * - R4
     - A constant function on CPR is a tie to OpenSTA, so no path reaches a CSP3L D pin.
     - serious
     - No function on CPR and CPFN, a rising and a falling arc from the rising CK, and
       ``pulse_clock``.
     - PGEN_X2's Liberty gives CPR and CPFN no function, a ``combinational_rise`` arc of
       positive sense and a ``combinational_fall`` arc of negative sense from CK each,
       and ``pulse_clock``. Tests liberty-sta and built-sta read it into OpenSTA with no
       warning and find a rising and a falling CK arc into each output (typ: CK to CPR
       0.14 and 0.53 ns, to CPFN 0.16 and 0.55 ns). ``signoff`` notes that it checks no
       senses or arcs of a cell without a function. Not built: the OpenSTA test on
       ``regbank8``.
   * - R5
     - CPFN closes about one inverter delay before CPR while CSP3L is characterised with
       the pair together, and the hold bench used the wrong reference edge.
     - serious
     - Both pulses from one window through a matched output stage, aligned within 10 %
       of the pulse width; CSP3L setup and hold refer to the falling CPR.
     - The ``pgen_pulse`` rows pgen_lead_skew_* and pgen_trail_skew_* hold each skew
       within 10 % of the narrower pulse at the far end, at both corners and both load
       cases (S1). The ``hold`` agreement rows hold TGPL_X1 and CP3L_X1. Not built:
       CSP3L_X1 and its hold row.
   * - R6
     - With ideal sources the input capacitance costs nothing, so the optimiser grows
       the input stage.
     - serious
     - D and CK are driven through fixed drivers whose energy is counted; W1 is fixed by
       the drive name.
     - ``irloop::effort`` sets W1 from the drive name (tests effort-x1 and effort-x4).
       ``irloop::measure`` drives D and CK through four-times-minimum inverters on
       their own supply and takes off an unloaded copy of them; on a stand-in cell
       with 10 fF on D it gives C V^2 per rising D within 3 % (tests hand-energy-100
       and hand-energy-6). Not built: the loop and the ``energy`` bench.
   * - R7
     - A keeper on the wrong pulse leaves Q dynamic, and a logic check with steps of a
       few ns still passes.
     - serious
     - A ``retention`` bench: 2 us with the clock stopped, recovery within 1 ns after a
       30 % kick.
     - The ``retention`` bench and its rows retention_TGPL_X1 (recovery within 1 ns:
       0.044 ns at typ, 0.063 ns at slow) and retention_droop_TGPL_X1 (under 10 % of
       the supply over 2 us); tests bench-retention-rc (a stand-in's recovery against
       R C ln 3). CP3L_X1 recovers in 0.380 ns at typ and 0.641 ns at slow. A Q that
       is not back when the run ends is given the whole 6 ns watch, which fails the
       row with a number (test bench-retention-weak); a run that printed FAULT
       there gave no value, and ``signoff`` does not count a row without a value as
       a catch. Fault ``keeper_on_wrong_pulse`` (M11 on S, M10 on R) is caught by
       retention_CP3L_X1 at 6 ns at both corners, after Q had drifted 92 % of the
       supply while held at 0.
   * - R8
     - The energy fault as first written froze the latch, and the faithful one adds
       only 0.9 to 3.4 % of energy.
     - serious
     - The patch follows the paper's Fig. 7, judged by a one-sided row of no more than
       0.5 % above the stored energy; a miss is listed.
     - Fault ``no_delay_stage``, a listed miss. The patched CP3L_X1 glitches CPR to
       1.17 V at typ (1.02 V at slow) on a falling capture, as Fig. 7 shows, but on the
       ``energy`` bench it took 1.05 % less than the clean cell at 25 % activity at both
       corners (60.30 against 60.94 fJ at typ, 48.04 against 48.54 fJ at slow), and
       2.8 % less at 100 %: the removed stage saves more than the glitches cost. The
       row energy25_above_stored_CP3L_X1 cannot see a fall; ``signoff/pending`` holds
       the miss.
   * - R9
     - ``tapcell -distance 25`` places a TAP every 50 um, which breaks LU.b in a narrow
       block.
     - serious
     - ``tapcell -distance 12.5``, a TAP every 25 um.
     - ``tap_distance`` in the row template, read by ``block/flow.tcl``; the routed
       DRC of ``rowcells`` in ``signoff run``. Not built: the routed DRC of ``regbank8``.
   * - R10
     - Eight CSP3L inputs and 100 um of routing load CPR, and a small NOR2 gives a runt
       at the slow corner.
     - serious
     - Drive names count loads; PGEN_X2 is sized for 32 minimum inverters.
     - PGEN_X2's output stage and the taps that drive it come from its start for 32
       loads (test effort-pgen). The ``pgen_pulse`` rows pgen_swing_* require 90 % of
       the supply at the far end of 100 um of Metal2 with 20 fF of routing and 12 fF
       of latch inputs on each net, and again with 10 and 26 fF of routing; every
       pulse swings past the rail at both corners (S2).
   * - R11
     - Counted runs put CI at 63 to 153 min on two cores.
     - serious
     - 5 by 5 delay grids and 3 by 3 constraint grids with warm-started bisections; CI
       prints each stage's time beside its budget.
     - ``.ci/run`` stage times. The 5 by 5 delay grids and the 3 by 3 constraint grids
       of TGPL_X1 are built, each search six bisection steps from its neighbour's
       result (eight from a cold start), with tests on recorded pass and fail
       functions in tests/sequential.test.
   * - R12
     - One candidate costs 210 to 480 s, and a CSP3L run inside a whole bank 6 to 9 h.
     - minor
     - Budgets restated; the PGEN_X2 share comes from one run on a fixed load.
     - The first release run of TGPL_X1 (``make loop CELL=TGPL_X1 JOBS=2``, 2026-12-20):
       52 candidates in 1267 s on 2 cores, a candidate about 35 s for its metric at
       typ and about 70 s more where its rejection set was measured (hold at typ
       16 s beside capture and hold at slow 51 s). The PGEN_X2 share is not built.
   * - R13
     - A pin on Metal1 track 1 starts 0.10 um from the rail.
     - minor
     - Pins on tracks 2 to 10 only.
     - ``tech/pincheck.tcl`` with its tests (tracks 1, 2, 10 and 11, pads 5 nm short,
       garbled LEF, an obstruction block); test pins-library on the committed LEF,
       which now holds TGPL_X1.
   * - R14
     - Shrinking the phase generator always lowers the metric, so the pulse widens until
       QD falls inside the CPR window.
     - minor
     - Candidates with a CPR or CPFN glitch, or a hold above 1.5 times the start's, are
       rejected.
     - The hold rule, as M4 now gives it, in tests/optimise.test (optimise-hold-*).
       In the release run of TGPL_X1 the window group went to its greatest (0.30 um)
       and every kept candidate's hold stayed inside the bound (typ 407.8 ps against
       431.2 ps). The glitch rule comes with CP3L, as TGPL has no CPR or CPFN.
   * - R15
     - Once BUF_X4 replaced the INV_X2 pair, ``regbank8`` no longer used every row cell.
     - minor
     - Every new row cell joins the block when it is drawn.
     - Not built: ``regbank8`` and the ``routed`` check.
   * - R16
     - A third corner adds about 17 min to CI, and the project cannot add a locked corner.
     - minor
     - The fast corner is added to the lock by its owner once stage times show room.
     - ``.ci/run`` stage times.
   * - R17
     - The D and CK swap is caught by ``lvs`` only if the fault's build leaves the
       patched CDL alone.
     - minor
     - The fault's build regenerates nothing from the topology.
     - Fault ``d_and_ck_swapped``: its patch changes only the ``.subckt`` line of the
       committed ``cells/CP3L_X1/CP3L_X1.cdl`` and it has no build, so the item
       ``lvs:CP3L_X1/port_order`` must fail.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - An ``ff`` model launches Q at CK plus CK-Q, while a pulsed latch that takes D
       after the edge switches at D plus D-Q. A setup that lets D arrive after CK
       therefore passes paths that fail. It held on the kit's ``sg13g2_dlhq_1`` at
       typ_1p20V_25C with a 200 ps gate pulse and 5 fF on Q: CK-Q was 170.7 ps with D
       settled 1 ns early, and with D 30 ps after the edge Q switched 210.5 ps after it.
     - serious
     - For the ``ff`` cells the Liberty setup is the least CK-D at which CK-Q from the
       clock edge stays within 5 % of its table value. The D-Q based setup stays a
       datasheet figure.
     - ``char/sequential.tcl`` searches the Liberty setup of TGPL_X1 by this rule with
       ``max_capacitance`` on Q, and the ``arcs`` items of ``signoff run`` find the
       cell working at each setup and disturbed 30 % short of it at both corners.
       ``irloop::measure`` stores both setups of TGPL_X1 (tests measure-ckq-inside and
       measure-ckq-outside at 4.9 and 5.1 %, second-liberty). The ``setup_sweep``
       bench shows the case on the kit's latch at typ: a datasheet setup of -249.8 ps
       against a Liberty setup of -15.2 ps (-210.3 and -84.8 ps for TGPL_X1), and the
       rows setup_liberty_*_stored_TGPL_X1 hold the loop's Liberty setup within
       2 ps. CP3L_X1 is characterised by the same rule and held by the same rows.
   * - C2
     - CSP3L is characterised on ideal pulses and PGEN_X2 on equal loads, so a bank whose
       pulses are narrower than CSP3L needs, or whose routed CPR and CPFN differ, passes
       both benches and does not capture.
     - serious
     - CSP3L is characterised with the pulse of PGEN_X2 at the far end of its loaded
       nets. A bench on the extracted, routed ``regbank8`` requires all eight latches to
       capture both values at both corners and measures the skew there.
     - ``pgen_pulse`` loads PGEN_X2 unequally (10 and 26 fF of routing) and holds its
       skew and swing there. Not built: CSP3L_X1 and ``regbank8``.
   * - C3
     - Q of CP3L and CSP3L is driven only during the pulse, so with D at its setup limit
       a load above the one the setup was measured at leaves Q short of half supply and
       the keeper pulls it back. No maximum load bounds this.
     - serious
     - Each latch carries a ``max_capacitance``; its Liberty setup is measured at that
       load and requires Q to reach and keep the new value after the pulse ends.
     - TGPL_X1 carries 60 fF, the last load of its delay tables, and its setup trials
       require Q to end within 10 % of the new rail (tests setup-short and setup-sag).
       The captures of ``irloop::measure`` apply the same rule and take the Liberty
       setup at 60 fF (tests measure-captured-rise-outside, -fall-outside and -back).
       CP3L_X1 carries the same 60 fF, which set its window (K1), and its Liberty
       setup and ``arcs`` setup items are taken there at both corners. Not built:
       CSP3L_X1.

Review of the changed measurement section
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - A hold measured at ``max_capacitance`` is the best case, about 21 to 27 ps short
       for a lightly loaded latch.
     - serious
     - Hold at the lightest load of the delay tables; setup stays at
       ``max_capacitance``.
     - ``char/sequential.tcl`` searches the hold of TGPL_X1 with 0.5 fF on Q, and the
       ``arcs`` hold items of ``signoff run`` pass at both corners. ``irloop::measure``
       takes its hold at the same load (tests measure-hold-rise-inside and -outside at
       9.9 and 10.1 % of the supply, second-hold). The ``hold`` bench measures at
       0.5 fF as well: hold_rise_stored_TGPL_X1 and hold_fall_stored_TGPL_X1 hold the
       stored hold within 2 ps, and hold_liberty_rise_TGPL_X1 and
       hold_liberty_fall_TGPL_X1 hold the middle of the Liberty table within 5 % or
       2 ps of the bench (1.3 ps apart at most in the ``signoff run`` of 2026-12-20 on 2 cores).
   * - M2
     - CSP3L tables built on the skewed pulses of PGEN_X2 leave the 5 % band when
       ``signoff`` drives the pair together.
     - serious
     - CSP3L is characterised as ``signoff`` drives it; the real pulse is held by
       ``min_pulse_width``, ``pgen_pulse`` and ``bank_capture``.
     - ``pgen_pulse`` gives the width of each far-end pulse at both corners and both
       load cases (rows pgen_width_*, printed only). Not built: CSP3L_X1 with its
       ``min_pulse_width``, the two ``pgen_pulse`` rows that set the pulse against it,
       and ``regbank8``.
   * - M3
     - A negative setup may not be disturbed 30 % short of it, where a pulsed latch
       still captures.
     - serious
     - The reading of ``signoff`` is tried on TGPL_X1 first; where it contradicts the
       transistors, a ``tool:`` row and two pushout rows stand in.
     - Tried on TGPL_X1 (``signoff run``, 2026-12-19): a setup of -188.9 ps (typ, D
       rising, CK 120 ps, D 10 ps) was run at -179.5 ps, where the cell works, and at
       -245.6 ps, where it is disturbed, so ``signoff`` moves D later by 30 % of the
       setup's size, as the latch needs. No ``tool:`` row was needed, and the
       pushout rows were not written. The loop's Liberty setup uses the rule of C1,
       and the ``setup_sweep`` rows setup_liberty_rise_stored_TGPL_X1 and
       setup_liberty_fall_stored_TGPL_X1 hold it to the bench's.
   * - M4
     - A hold bound of 1.5 times the start's hold rejects the start itself when that
       hold is negative.
     - serious
     - The bound is the start's hold plus a quarter of the start's pulse width.
     - tests/optimise.test: a start hold of -4 ps (46 ps passes, 46.01 ps not), of
       0 ps and of 363.29 ps with a 271.34 ps pulse (431.12 ps passes, 431.13 ps
       not), and the first corner's pulse taken from the metric scan. The narrower
       of the two pulses of the start is used.
   * - M5
     - Without M25 and M26 the net energy rise of about 0.3 % may sit under a 0.5 %
       one-sided row.
     - serious
     - The margin is set from the measured clean scatter, never wider than 0.5 %; a
       miss is listed.
     - The clean scatter of the ``energy`` bench against the stored figures of CP3L_X1
       was -0.02 to +0.15 % over the five activities at both corners, inside the
       row's 0.3 %. The estimate's sign did not hold: without M25 and M26 the net
       change was -1.05 % at 25 % (R8), so no one-sided margin catches this fault.

Findings while drawing TGPL_X1
------------------------------

These were found by the project's own runs and by ``signoff run`` while TGPL_X1 was
drawn and characterised.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - The first hold trials started from the value that the edge captured again, so
       D's change only had to leave Q alone. The Liberty gave 264 ps (typ, D falling,
       CK 120 ps, D 10 ps), and ``signoff`` found the cell failing at 277 ps. In that
       trial the cell captures a 1 over a 0 and fails for any change of D before
       about 320 ps.
     - serious
     - A hold trial stores the other value first; the edge captures D's first value,
       and Q must settle within 10 % of its rail and then move by no more than 10 %
       of the supply. The search range is 2 ns, because a 1 ns D slew at the slow
       corner puts the hold past 1 ns.
     - tests/sequential.test (hold-inside, hold-past, hold-kept-one, hold-never);
       the ``arcs`` hold items of ``signoff run`` at both corners.
   * - T2
     - Delay inverters with 0.30 um channels gave a window of about 175 ps on the
       schematic but 350 ps at typ and 590 ps at slow once extracted, because each
       inner node of the chain carries about 2 fF of wiring. At 0.20 um the extracted
       cell missed data arriving 105 ps after the edge at typ.
     - minor
     - The window is chosen on the extracted cell: 0.24 um channels give about
       285 ps at typ and 480 ps at slow.
     - The ``arcs`` pulse-width and setup items of ``signoff run``; the hold of the
       Liberty follows the window.
   * - T3
     - The pSD that Magic derives reaches 0.15 um past a pmos gate's poly, so pmos
       strips drawn 0.46 um from the top edge left pSD 0.1 um from that of a row
       flipped about the VDD rail (62 pSD.b markers in the ``abutment`` check).
     - serious
     - pmos gate poly ends 0.32 um below the top edge (``pmos_poly_top`` of
       ``irloop/channel.tcl``).
     - ``abutment`` check of ``signoff run``; TGPL_X1 in tests/rows.test.
   * - T4
     - With a 1 ns CK slew the NAND of the pulse generator opens for about 88 ps, and
       TGPL_X1 no longer captures a 0 on its schematic at typ (it still did at 0.6 ns).
     - minor
     - The CK tables of TGPL end at 0.35 ns, and CK carries ``max_transition : 0.35``.
     - The ``liberty`` and ``arcs`` items of ``signoff run``.
   * - T5
     - A score, not a gate: 16 size vectors of TGPL_X1 drawn with seed 20261219 (the
       output stage and the delay inverters each scaled by 0.5 to 3) were all
       emitted, and 4 failed the kit's main deck with Gat.b. Each poly riser was
       0.13 um wide, so under the pad of a long gate it left a notch of 0.12 um
       between the gate's end and the pad.
     - serious
     - A riser is as wide as its gate.
     - The variant of tests/rows.test with those widths (a three-finger output stage
       and delay inverters 2.8 times the start); the same 16 vectors gave no marker
       in the main deck or the full rule set after the fix.

Routed probe and random draw
----------------------------

A block of 63 INV_X2 with TAP was placed and routed on the ``ir12t`` row and run
through the kit's KLayout deck, and 50 inverter size vectors were drawn at random,
emitted and run through the same deck. The last three rows below were found while
the fixes were made: A1 by the ``abutment`` check of ``signoff run`` on the first
FILL cells, A2 and A3 by the tests written for D1.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - The NWell of INV_X2 stops at its side edge and its P+ Activ started 0.30 um
       inside, so NW.c (0.31) failed wherever the neighbour site was empty.
     - serious
     - P+ Activ at least 0.31 um from each side edge (``side_clearance`` of the
       template). INV_X2 is five sites wide, because a two-finger device of 1.32 um
       needs 1.94 um between the clearances.
     - tests/rows.test (each inverter variant at both row ends, the kit's main deck
       and full rule set, with a case of P+ Activ 0.30 um inside the NWell edge that
       must give NW.c); ``rowcells`` has an inverter at a row end on each side.
   * - P2
     - With no filler, gaps split the NWell into patches (NW.b1, NW.b, LU.a, NW.a,
       pSD.a and pSD.b).
     - serious
     - FILL_X1, FILL_X2 and FILL_X4 carry the rails, the NWell and the pSD band, and
       the block flow fills every gap and stops if a site is left empty.
     - ``routed`` check of ``signoff run`` on ``rowcells``; the FILL items of every
       drawn check.
   * - P3
     - The pin check passed pins that could not hold a whole Via1 pad.
     - minor
     - An access point is a crossing of a pin track with an inner Metal2 track at which
       the pin holds a 0.29 by 0.21 um pad either way round, and every signal pin needs
       one.
     - tests/pincheck.test (pads 5 nm short on each side, two rectangles that only
       together hold the pad, a gap of 5 nm, edge tracks, garbled LEF); the variants
       of tests/rows.test.
   * - P4
     - The template's Metal2 grid was offset by 0.24 um from the kit's technology LEF
       and LibreLane tracks.
     - minor
     - Metal2 tracks at x = 0.48 k, with no pin on a cell's side-edge track.
     - tests/record.test (template-tracks, template-inner); the block flow makes its
       tracks from the kit's ``tracks.info``; ``rowcells`` routes with no pin-access
       warning.
   * - D1
     - Under 0.30 um the generator draws a dogbone device with contacts 0.57 um apart,
       and the drawing code wired them at 0.51 um.
     - serious
     - ``irloop::draw::mos`` reads every contact, gate and diffusion edge back from the
       device it has just placed, and refuses a device that is not drawn at the
       requested width.
     - tests/draw.test (nmos and pmos of 0.15, 0.29, 0.295 and 0.30 um with 1, 2 and 6
       fingers, wired where the code says, with Magic's DRC count at zero); the narrow
       variants of tests/rows.test.
   * - D2
     - NW.c at a free side edge hit every two-finger inverter and the six-finger ones
       whose narrow pmos came within 0.30 um of the edge.
     - serious
     - As P1, with the cell width taken from the diffusion that was drawn.
     - tests/rows.test.
   * - A1
     - A TAP's pSD stops under its n-tap while every other cell's pSD band reached the
       VDD rail, so a TAP below a cell of the flipped row, offset by the TAP's width,
       left pSD corner to corner (pSD.a, pSD.b). The narrower substrate tie also gave
       pSD under 0.25 um2 (pSD.k).
     - serious
     - The pSD band of every cell stops at the VDD rail (``psd_top`` of the template),
       so the bands of two rows stay 0.48 um apart, and the substrate tie is 0.62 um
       tall.
     - ``abutment`` and ``drc`` checks of ``signoff run``; the flipped rows of
       tests/rows.test.
   * - A2
     - The generator grows a channel by w/2 each way on Magic's 5 nm grid, so a device
       of 0.295 um is drawn 0.30 um wide, 1.7 % more than the CDL says.
     - serious
     - The sizes record takes widths on the 0.01 um grid only, and the drawing code
       refuses a device drawn at another width.
     - tests/record.test (record-halfgrid); tests/draw.test (the 0.295 um cases).
   * - A3
     - A command read by ``loop.tcl`` that set the global ``handle`` closed the
       reader's own input and stopped the run.
     - minor
     - The reader keeps its state in a procedure's locals.
     - tests/emit.test (emit-globals).

The change of A1 changes the row template, so it was given to one reviewer who had
no part in it, with the template and the kit's deck, to break it. The reviewer built
rows from the committed GDS (every ordered pair of the five row cells in both flips,
TAP between any two cells, 3456 pairs of rows sharing the VDD or the VSS rail with
shifts of 0 to 7 sites, 48 random blocks of six rows with a TAP every 25 um, and
``rowcells``) and ran the main deck and the full rule set. None gave a marker. The
same rig with the band back at the top edge gave pSD.a and pSD.b at shifts of two and
four sites. Rows that end at different places, which OpenROAD does not make, gave
NW.a and NW.b1 at the NWell's step, and the cells that are not drawn yet could not be
tried.

Drawing range
-------------

A study of TGPL widths found that the input stage, which the plan had fixed, holds
most of the latch's delay, and that the generator drew only a narrow neighbourhood
of the start. The plan was changed to free the input stage and to declare a drawing
range for every topology, and one reviewer read the changed plan (G1 to G5 of the
plan's own review). G3 to G5 are held here. G1 belongs to the sizing loop and G2 to
the CI budget, and both stand with those parts.

Each topology now declares its free groups, the ratios that keep a group's devices
together, and each group's least and greatest value for a drive and a design load.
The sizes record is refused outside the range, and the fixed list of range vectors
(``tech/range_list.tcl``) is drawn by ``make range`` and judged by ``signoff run
signoff/range.toml --only drc,abutment,lvs``. The rows V1 to V6 were the refusals
and markers that the study's draws gave, and V7 to V10 were found while the list
was drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G3
     - The range list first held the start of every drive, so the TGPL_X4 start
       would have entered it while X4 cells belong to the second group.
     - serious
     - The list holds the open drives only (TGPL_X1 now); X4 vectors join when the
       second group opens.
     - The cells of ``signoff/range.toml``, which the test range-toml holds equal to
       what ``tech/range_list.tcl`` writes.
   * - G4
     - A list of box corners passes a generator that draws the bounds and refuses the
       inside, as the input stage at 2 and 3 times showed.
     - serious
     - Each group's coarse ladder (the start times 1.25 to the power k, out to both
       bounds) is in the list, and every vector that a draw or a loop run finds
       refused or dirty joins it as a record in ``tests/cases/range/list/``.
     - tests/range.test (range-rungs, range-vectors-16, range-cases-inside); the
       range list.
   * - G5
     - The user's ``-load 64`` run starts at W2 = (192 / 5)^1/2 = 6.2 units and may
       reach the TGPL_X4 start, while the list was drawn at 16 loads only.
     - serious
     - Ranges are declared per drive and load, and the list draws TGPL_X1 at 16 and
       at 64 loads.
     - tests/range.test (range-bounds-64); the vectors ``TGPL_X1_L64_*``.
   * - T6
     - The start of TGPL_X4 (input stage of four units, output stage in three and four
       fingers) found no channel track for CP, CPN, CK, CKD, C2 and C1, and was
       refused. It lies inside the range of TGPL_X1 at 64 loads, which the loop
       searches now.
     - serious
     - As V1.
     - ``TGPL_X1_L64_X4_START`` in the range list; tests/range.test
       (range-drawn-TGPL_X1_L64_X4_START).
   * - V1
     - The input stage alone at 2 and 3 times its start was refused: "the channel's
       risers cross in a loop through X". Once the input stage no longer shares the
       keeper's diffusion, M2's gate (D) stands under M11's (XB) and M1's gate (D)
       over M10's (XB), so D must run both below and above XB. The input ladder
       from 2.44 times up was refused the same way, at 64 loads from its first rung.
     - serious
     - Where the first router fails, every net is split at its own columns into
       segments joined by their risers, a loop that remains is broken by a Metal2
       jog at a free column, and the tracks are found by a search of at most 5000
       trials. Where that finds none, the device chains are reversed and reordered,
       at most 400 arrangements, the topology's own first. The start of TGPL_X1 is
       drawn by the first router in its own arrangement, so its views are unchanged.
     - ``TGPL_X1_L16_INPUT_2X`` and ``TGPL_X1_L16_INPUT_3X`` in the range list;
       tests/channel.test (channel-dogleg-column, channel-dogleg-jog,
       channel-dogleg-trials, channel-orders, channel-flips, channel-reversed).
   * - V2
     - Every group at its own factor (1 to 4, the keeper 1 to 2) drew 4 of 30; 24
       were refused for riser loops through X and 2 for want of a track. Those
       vectors were not kept.
     - serious
     - As V1 and V7.
     - The ladders and the two corners of the box in the range list; a random draw
       inside the range (below) is a score.
   * - V3
     - Records with every device at its own random width drew 0 of 30, six of them
       refused on read-back ("generated nmos g7 has 8 gates and 7 contact columns for
       2 fingers"). Those vectors were not kept, and the read-back refusal was not
       seen again.
     - minor
     - Such records lie outside the range: a group whose devices leave its ratios,
       or whose fingers are not split at the topology's widest finger, is refused.
     - tests/range.test (range-ratio_input, range-ratio_gate, range-fingers_extra,
       range-fingers_wide); tests/emit.test (emit-range-ratio).
   * - V4
     - The keeper at twice and three times the least width gave one M2.b marker each.
     - minor
     - The keeper stays at the least width and the record refuses any other.
     - tests/range.test (range-keeper, range-keeper_2x, range-keeper_3x).
   * - V5
     - A random draw of the rows test (output stage 3 by 0.88 and 2 by 0.65 um) leaves
       the output stage's ratio and its split.
     - minor
     - Refused by the record; the rows test draws its nearest vector in the range.
     - tests/range.test (range-wide_latch); tests/rows.test.
   * - V6
     - With 0.90 and 1.20 um fingers a wide device closes two channel tracks in the
       nmos row and three in the pmos row, so over the input stage at its greatest only
       tracks 4 to 7 were left for six nets.
     - serious
     - TGPL splits fingers at 0.50 um (nmos) and 0.93 um (pmos), which keeps tracks 3
       to 7 open over every device and leaves every device of the start in one
       finger.
     - tests/range.test (range-vector-width); the range list.
   * - V7
     - Two groups of one size, such as the gate group split into three equal
       two-finger devices, were generated on one spot. Magic does not place a cell on
       an exact copy of itself, so the second device was never made, and LVS found
       two of twelve nmos missing in ``TGPL_X1_L16_GATE_MAX``.
     - serious
     - Each generated device is parked apart from the others until it is placed.
     - tests/range.test (range-drawn-TGPL_X1_L16_GATE_MAX counts every finger of
       the record in the drawn cell, and fails with the devices generated on one
       spot).
   * - V8
     - Risers of one net from both rows, 0.03 to 0.48 um apart, met on one track with
       two pads: M2.b, Gat.b, Cnt.b and V1.b in 17 ``drc`` items of 9 range vectors.
     - serious
     - Such a pair is joined by a bridge on its track, the net is never split between
       them, and where the two cuts would stand apart the right-hand one is left out.
     - tests/channel.test (channel-pairs, channel-pairs-unsplit); the ``drc`` items
       of ``signoff run signoff/range.toml``.
   * - V9
     - The range stage took 310 s and 455 s on 2 cores in CI runs on clean clones
       of cd0568e and 03cfe4a, against its budget of 300 s. The ``abutment`` check
       meets its cap of 500 junctions, and its full rule set runs flat on one core
       over that array, to 265 s and 398 s into those runs.
     - minor
     - None yet: the list and the checks are the plan's, and the junction count is
       the sign-off's. The miss stands in ``signoff/pending``.
     - The stage times that ``.ci/run`` prints.

A score, not a gate: ``make draw`` with seed 20261220 drew 30 vectors of TGPL_X1 at
random inside its range (16 or 64 loads, each group log-uniform between its bounds,
the window uniform). All 30 were drawn, and ``signoff run build/draw/draw.toml
--only drc,abutment,lvs`` passed every item (31 drc, 62 lvs and the abutment of 500
junctions), in the run of 2026-12-20 on the generator as committed.

Sizing loop
-----------

``irloop::run`` was built on the plan's optimiser and measured on TGPL_X1 at 16
loads, first in short runs at typ and then in the release run (``make loop
CELL=TGPL_X1 JOBS=2`` of 2026-12-20). G1 of the plan's review of the drawing range
is held here, with what the runs found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - With the input stage free TGPL has five groups, and a full rejection set on
       every candidate would cost 96 to 120 min for 12 iterations on 2 cores.
     - serious
     - Every candidate is measured for the metric at the first corner only, and the
       rejection set on the candidates in order of metric until one passes or none
       left gains 0.5 %.
     - tests/optimise.test (optimise-screening keeps the candidate that measuring
       every rejection set keeps, optimise-screening-calls, -verdicts). The first
       release run measured 4 rejection sets for 52 candidates and took 1267 s on
       2 cores, the run of the two phases 7 for 87 candidates in 1166 s on 6 cores.
   * - L1
     - Magic 8.3 crashed (exit 139) in ``drc catchup`` on TGPL_X1 drawn in the same
       session; the saved cell loaded in a fresh Magic checked clean.
     - serious
     - A candidate is drawn and saved by one Magic run and loaded, checked, extracted
       and measured by a second, in its own folder.
     - tests/chain.test (three candidates through the user's command line);
       tests/run.test (run-drc-fails, run-extraction-fails).
   * - L2
     - Magic's extraction of a row cell leaves its NWell (``w_0_504#``) and the
       substrate as nodes of their own, and the kit's models add their layout
       estimate unless ``pre_layout=0``. The first chain run failed in gmin stepping
       with the wells floating; with the bulks tied but the estimate kept, the start
       measured 337.06 ps and 317.3 pW against 318.44 ps and 155.5 pW on the netlist
       of ``signoff extract``.
     - serious
     - The extracted netlist's bulk nodes become VDD and VSS, as the row's taps make
       them, and every device gets ``pre_layout=0``. The start then measured
       318.43 ps, 45.99 fJ and a hold of 363.29 ps.
     - tests/chain.test (chain-second-extraction: the least D-Q, the energy at 25 %
       and the hold of the start within 1 % of the stored start figures);
       tests/run.test (run-tie-bulks, run-tie-shared, run-tie-empty).
   * - L3
     - Moving one group at a time misses the input stage. In the loop's own chain at
       typ, the input stage alone at 1.25 times gave 1.10 of the start's ED3 and the
       output stage alone 1.25, while the input stage at 3 times with W2 from (A.3)
       (output stage 5.37 units) gave 0.278 and at 2 times 0.765 (0.690 with the
       output stage at its start). The release run ended at 0.599. The metric is
       also rugged near the start because the drawn wiring moves with the widths:
       at 1.25 times with W2 from (A.3) the storage node X carried 4.23 fF of
       wiring against 3.02 fF at the start, and the least D-Q was 415 ps (2.20 of
       the start's ED3).
     - serious
     - The optimiser measures the logical-effort family first (the input stage on its
       ladder with W2 from (A.3)) and then runs a pattern search in which the family
       moves as one, the output stage by the square root of the step. The wiring of
       the probe nets is written beside every candidate in ``history.tsv``.
     - tests/optimise.test (optimise-ridge: every single move from the start loses
       and the family member at 3.81 units wins; optimise-valley); the release run
       of TGPL_X1 below.
   * - L4
     - ``drc listall why`` reads the box, which ``drc check`` leaves elsewhere, so a
       rejection named the error count and no rule.
     - minor
     - The box is set over the cell before the rules are read.
     - tests/run.test (run-drc-fails finds M1.a on a Metal1 sliver).
   * - L5
     - The release run of CP3L_X1 drew a D pin whose only Metal2 crossing cleared
       the risers beside it by 5 nm more than the spacing. OpenROAD's detailed router
       then left two Metal2 shorts at the D pins of the two CP3L_X1 in ``rowcells``,
       because Metal2 needs 0.144 um2 (a 0.2 by 0.72 um patch) around the Via1 and
       there was no room for it either way. The range list never routes its vectors,
       so it could not show this.
     - serious
     - A pin's landing must clear other nets' Metal2 with a 0.2 by 0.72 um patch,
       upright or lying, centred on the crossing; otherwise the pin is routed again
       on another track. The sized CP3L_X1 was drawn differently and then routed;
       every committed cell draws as before. Routing the range vectors in a block
       stays open in ``signoff/pending``.
     - test channel-landing-area; ``rowcells`` with the sized CP3L_X1 routed with
       0 violations; the range list drawn again at 129 vectors and judged clean.
   * - L6
     - The sized CP3L_X1 of its release run failed ``cpr_glitch``: CPR rose 40.0 % of
       the supply at typ and 13.6 % at slow in cycles where no pulse was due. The
       plan rejects such a candidate, but ``irloop::measure`` has no glitch figure,
       so the loop never applied the rule. The delay stage M25 and M26 stays at its
       start while the output stage grew, which is the first place to probe; it was
       not probed.
     - serious
     - None yet. The loop's rejection set must measure the excursion of CPR and CPFN
       as the plan defines it. Until then CP3L_X1 stays at its logical-effort start.
     - The ``cpr_glitch`` row of ``signoff run`` (2026-12-21) on the sized cell,
       whose widths are kept in ``tests/cases/loop/CP3L_X1_glitch.sizes.tcl``; the
       miss stands in ``signoff/pending``.

The first release run, with one group moved at a time, moved the window to its
greatest (0.24 to 0.30 um, 0.680 of the start's ED3), the gate group to 2.5 units
(0.617) and, at a step of 1.03125, the input stage to 1.03 units (0.599), where only
M1 rounds from 0.30 to 0.31 um. The step then fell under 1.02 after the seventh
iteration.

Review of the optimiser
-----------------------

The finding L3 changed the plan's optimiser to two phases: the logical-effort
family on the input group's ladder, then a pattern search after Hooke and Jeeves.
The changed section was read against the code by one reviewer who had no part in
it. The fixes below were built with the two phases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - O1
     - The family's vectors were not in the range list. At 16 loads none of the
       seven new members of TGPL_X1 was listed (W1 = 3.81 draws M1 as 2 x 0.57 um and
       M5 as 2 x 0.91 um), and at 64 loads only the X4 start. A refusal would first
       show in an hour-long release run outside CI.
     - serious
     - Every member of the family at every listed load joins the range list
       (``TGPL_X1_L16_FAMILY_U1`` and on, CP3L_X1 at 16 loads as well).
     - ``signoff run signoff/range.toml``; tests range-family-16 and range-family-cp3l.
   * - O2
     - An iteration of 14 first-corner candidates and its rejection sets takes about
       7.4 min on 2 cores, and the family 3.7 min, so twelve iterations could take
       93 min against the hour. Only counts bound a run.
     - serious
     - Each release recipe gives ``-candidates``, priced from the measured cost of a
       candidate and a rejection set (110 for TGPL, 75 for CP3L), counting distinct
       widths. The family comes first.
     - test run-recipes; test optimise-candidate-count; the release run's printed
       count and time.
   * - O3
     - A run at another load writes the cell's record with a new start and drops the
       old start's figures, so ``irloop::report`` can no longer give the gain after
       emit.
     - minor
     - ``irloop::emit`` draws, extracts and measures the start whenever the record
       holds no figures for it, before the cell itself.
     - tests record-start-kept, -measured, -same and -none. ``irloop::emit TGPL_X1``
       on a copy of the project whose record had its start figures removed
       (2026-12-20) measured the start again and stored every figure equal to the
       ones stored before at both corners (318.37 ps and 46.35 fJ at typ).
   * - O4
     - A second-phase family move that set the output stage to the appendix's value at
       the new W1 jumped 23 % at a step of 1.031 (W1 = 4 and W2 = 4.96 after an
       output-down move gave W2 = 6.10), so the step no longer bounded a move.
     - serious
     - Only the first phase takes the appendix's values. A second-phase family move
       scales the input group by the step and the output stage by its square root.
     - tests optimise-family-move (W2 4.96 to 4.885 at a step of 1.031),
       optimise-valley-within-step and optimise-ridge-within-step (every second-phase
       candidate within the step of the point it moved from).

The release run of the two phases (``make loop CELL=TGPL_X1 JOBS=6`` of 2026-12-20,
1166 s on six cores) measured the family first. Its members at 1, 1.25, 1.56, 1.95,
2.44, 3.05, 3.81 and 4 units gave 1.000, 1.606, 1.440, 0.851, 0.502, 0.266, 0.208
and 0.239 of the start's ED3 at typ, and the member at 3.81 units passed at both
corners. The storage node X carried 3.02 fF of wiring at the start, 4.31 fF at
1.25 units and 3.34 to 4.15 fF from 1.56 units on. The pattern search then kept
the window at 0.30 um (0.171), the window and the gate together (a combined move,
0.166), the input stage at 4 units (0.160), the gate at 3.13 units (0.159) and, at
a step of 1.03125, the output stage at 6.24 units (0.158). It stopped on its step
rule after nine iterations, with 87 candidates and 79 distinct widths measured,
none rejected. On the netlist of ``signoff extract`` the sized cell has 0.158 of
the start's ED3 at typ (160.96 ps and 56.55 fJ against 318.37 ps and 46.35 fJ)
and 0.123 at slow. Its area grew from 22 to 27 sites and the capacitance of D from
1.80 to 5.41 fF at typ.

The release run of CP3L_X1 (``make loop CELL=CP3L_X1 JOBS=6`` of 2026-12-21, 1112 s
on six cores) found the family falling all the way to the input group's greatest of
2.5 units: its members at 1, 1.25, 1.56, 1.95, 2.44 and 2.5 units gave 1.000, 0.637,
0.435, 0.374, 0.207 and 0.197 of the start's ED3 at typ. No move at a step of 1.25
gained on the member at 2.5 units, and at 1.125 the output stage moved to 8.53
units (0.181). The run stopped on its step rule after five iterations, with 55
candidates and 54 distinct widths measured, none rejected. On the netlist of
``signoff extract``, with the layout drawn again after L5, the sized cell had 0.189
of the start's ED3 at typ (142.85 ps and 65.42 fJ against 255.15 ps and 60.88 fJ)
and 0.180 at slow, 39 sites against 37, and 1.98 fF on D against 1.53 fF. It then
failed ``cpr_glitch`` (L6), so CP3L_X1 stays at its start in the library.

Independent benches
-------------------

The benches ``setup_sweep``, ``hold``, ``energy``, ``leakage``, ``toggle`` and
``retention`` were written from the plan's definitions and run on TGPL_X1,
``sg13g2_dlhq_1`` and ``sg13g2_dfrbp_1`` through ``signoff sim`` and ``signoff run``
(2026-12-20). These were found on the way.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - The loop's deck kept ngspice's charge tolerance of 10 fC, above every node
       charge of a latch, so the 20 ps largest step set the time step of the energy
       runs. The stored energy at 25 % was 49.41 fJ at typ against 49.88 fJ from the
       bench (0.95 %, at the edge of its 1 % band) and 40.20 against 40.01 fJ at slow.
       The characteriser already ran with 0.1 fC.
     - serious
     - The loop's deck and the benches take ``chgtol=1e-16``. TGPL_X1 and its start
       were measured again by ``irloop::emit`` and their figures stored; the stored
       delays, setups and holds moved by at most 0.6 ps.
     - The energy rows energy*_stored_TGPL_X1 (largest difference 0.08 %) and
       energy25_above_stored_TGPL_X1, whose 0.3 % margin is 2.5 times the bench's
       own scatter between a 20 ps and a 10 ps step (0.11 % at typ, 0.12 % at slow).
   * - B2
     - A capture that first writes the old value with a clock edge 2.3 ns earlier
       gave a D-Q 2 to 3 ps lower near the end of the window than one that starts
       from the stored state, because the keeper's node K2 creeps up through M9 in
       weak inversion after a write (0.80 V 2.25 ns after it, 1.03 V at rest).
     - minor
     - The benches start every trial from the stored state with ``.ic``, as the loop
       does. The figures describe a latch that has held its value for a while.
     - The setup_sweep rows (D-Q within 0.04 of its band).
   * - B3
     - ``signoff`` gives a bench deck no integration options, so a deck runs with
       trapezoidal integration unless it says otherwise; the hold moved by about
       0.3 ps with it.
     - minor
     - ``benches/latches.inc`` sets gear integration, as the loop uses.
     - The hold and setup_sweep rows.
   * - B4
     - A ``meas`` in a ``.control`` section returns seven significant digits, so a
       time 2 us into a run is 1 ps coarse, and the first retention deck gave
       recoveries in whole picoseconds.
     - minor
     - The retention deck measures the recovery from the release time with
       ``trig at=``.
     - Test bench-retention-rc: the recovery of a stand-in's Q within 1 % of
       R C ln 3.
   * - B5
     - The toggle rate of ``sg13g2_dlhq_1`` with a GATE pulse as wide as that of
       TGPL_X1 is set by the pulse and its ramps fitting into a period, not by the
       latch.
     - minor
     - None: the figure is a stretch row, and the datasheet says what sets it.
     - ``toggle`` at both corners (2.49 and 1.55 GHz).

Each kind of bench figure was compared at one point with a second simulation or a
hand calculation. For D-Q, CK-Q, both setups, hold, energy, leakage and the toggle
rate of TGPL_X1, the second simulation is the loop's own (``irloop::measure`` on
the same netlist), which the binding rows hold at both corners. The Liberty hold
is held to the characteriser's table. The retention recovery is held to
R C ln 3 on a stand-in (test bench-retention-rc). For energy, a scratch run of an
earlier version of the ``energy`` deck at 100 % and typ, with and without the
14.27 fF load on TGPL_X1 (2026-12-20), gave 10.277 fJ for the load against C V\ :sup:`2` / 2 = 10.274 fJ for a
Q that rises in every other cycle.

Findings while drawing CP3L_X1
------------------------------

These were found by the project's own runs and by ``signoff`` while CP3L_X1 was drawn
at its logical-effort start, characterised and routed in ``rowcells``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - K1
     - Q of CP3L is driven only while its pulse is open. With the phase generator's
       channels at 0.20 um the extracted start opened for about 310 ps at typ, and
       ``irloop::emit`` stopped because a rising D settled 1 ns early was not
       captured into 60 fF, the ``max_capacitance`` of the delay tables; a hand run
       on the same netlist also missed a falling D there.
     - serious
     - The window starts at 0.30 um (pulses of 451 and 477 ps at typ, 761 and 815 ps
       at slow on the committed cell), which captured both values into 60 fF at both
       corners in a hand run on the extracted start.
     - The Liberty setup of ``irloop::measure`` at 60 fF and the ``arcs`` setup items
       of ``signoff run`` at both corners.
   * - K2
     - In the first arrangement the pseudo-NOR and pseudo-NAND stood side by side,
       and CPR and CPFN ran on neighbouring tracks to the half latches with 0.88 fF
       between them. When the fall window closes, CPFN rises while CPR still floats
       in the rise window, and a hand run gave CPR 7.1 % of the supply at typ with
       0.20 um channels and 13.6 % with 0.30 um where no pulse was due.
     - serious
     - The pseudo-NOR stands beside the rise path's half latch and the pseudo-NAND
       beside the fall path's, so the two nets no longer share a stretch of the
       channel (no coupling of the two among the largest of CPR after extraction).
     - Row ``cpr_glitch_CP3L_X1`` of the ``cpr_glitch`` bench at both corners.
   * - K3
     - The kit's generator names a device's cell by a 30-bit hash of its parameter
       values and draws a second device whose hash collides into the first cell. In
       the range vectors ``CP3L_X1_L16_OUTPUT_D1`` and ``CP3L_X1_L16_HALF_U3`` a
       two-finger pmos of 0.55 um landed on a 0.15 um one, and the drawing code found
       four gates and five contact columns where it asked for two fingers.
     - serious
     - Each generated device's cell is renamed after the cell being drawn and the
       device at once, so no later device can collide with it.
     - The range list of ``signoff/range.toml`` (both vectors); tests/emit.test
       (emit-cp3l and emit-tgpl still give the committed views).
   * - K4
     - A stack of devices shares one diffusion only when its devices have one width
       and one finger. With the D devices and their clocked partners in separate
       groups, or a pmos stack split into fingers, the internal nets needed channel
       tracks, and 15 of 42 range vectors of CP3L_X1 were refused for want of a track.
       With the half latches' pmos at 0.90 um (three units of input) the channel had
       no track for R.
     - serious
     - Each stacked pair keeps one width, as the paper's appendix sizes series
       transistors: the input group holds M5 and M6 with M1 and M2, from n to 2.5 n;
       the half group is the precharge pair M3 and M4; the pulse generator's gates
       stop at 1.5 times their start, where their pmos still fit one finger.
     - ``make range``: all 37 range vectors of CP3L_X1 drawn and passing ``drc``,
       ``abutment`` and ``lvs``.
   * - K5
     - OpenROAD found no access point on the D pin of CP3L_X1 in ``rowcells``: the
       only Metal2 track that crossed its wire held other nets' risers above and
       below, 0.17 um from a Via1 pad's landing, under the 0.21 um spacing. The
       project's pin check passed, because it asks only for a pad on a crossing.
     - serious
     - The channel router checks that some crossing of each pin's wire leaves a
       landing clear of other nets' Metal2 by the spacing, and otherwise routes the
       pin again with its access on another track, which lengthens its wire. TGPL_X1
       and INV_X2 are drawn as before.
     - tests/channel.test (channel-landing-taken, channel-landing-spacing at 0.21 and
       0.205 um, channel-landing-other); ``make block`` and the ``routed`` items.
   * - K6
     - At 0.13 um the phase generator opened CPR for 194 ps at typ, and Q, rising into
       16 minimum inverters, crossed half the supply 28 ps after CPR had closed, so the
       keeper pulled it back. The same held at slow.
     - minor
     - The window of CP3L runs from 0.20 to 0.40 um. A vector whose window is too
       short for its output stage still draws, and the loop rejects it for missing a
       capture.
     - The range list (window from 0.20 to 0.40 um).
   * - K7
     - The pseudo-NOR leaves CPR floating low through its window. When the fall
       window closes, CK3N's fall and CPFN's edges couple into it, and a run of the
       ``cpr_glitch`` deck that counted both senses gave 14.8 % at typ, all of it
       below VSS on CPR (and CPFN about 5 % above VDD).
     - minor
     - None in the circuit: an excursion away from the pulse's level closes the half
       latch harder and stays far below a junction's forward voltage. The bench
       counts the excursion toward the pulse's level, which is what opens a half
       latch.
     - Row ``cpr_glitch_CP3L_X1``.
   * - K8
     - At slow the phase generator is still moving when the next edge of a 2 ns clock
       comes (CK3N at 0.73 V, CK4 at 1.02 V of 1.08 V), and after a rising capture QD
       stands at 87 % of the supply 0.1 ns before the next edge, so a check of QD at
       10 % called a working latch dead.
     - minor
     - The ``cpr_glitch`` deck checks QD within 25 % of its rail before each edge.
       The start's highest toggle rate at slow is 0.65 GHz.
     - ``toggle`` row and the stored toggle rate.
   * - K9
     - The first runs of the latch benches with CP3L_X1 missed the stored datasheet
       setup by -4.2 and -3.3 ps at typ and +6.9 ps at slow, and the stored hold by
       -2.28 and -2.18 ps at typ, against bands of 2 ps. The decks judged a capture
       after a fixed 0.9 ns plus 25 ps per fF (setup) or the slow corner's allowance at
       both corners (hold), while the loop allows 0.6 ns plus 25 ps per fF, 1.6 times
       at slow. TGPL_X1 never showed it, but CP3L_X1 finishes a late capture through
       its minimum keeper: at slow with D 868 ps after the edge, Q crossed half the
       supply at 2.42 ns and reached 90 % only about 1 ns later.
     - serious
     - The decks judge each cell after the loop's allowance at its own stop time, the
       hold's Liberty points after the characteriser's, and tell the slow corner by its
       supply (the only one under 1.14 V). No band was changed.
     - Every CP3L_X1 agreement row of ``setup_sweep`` and ``hold`` at both corners; the
       TGPL_X1 rows moved by at most 0.3 ps.
   * - K10
     - With CP3L_X1 on the latch benches, ``.ci/run`` on a clean clone of 9114272,
       held to two cores with ``taskset -c 0,1``, took 3601 s: the signoff run 2325 s
       against its 20 min (benches 1807 s, faults 518 s) and the range stage 489 s
       against its 5 min. The toggle bench alone ran for about 12 minutes at the end
       of the benches, because CP3L_X1's bracket reached 2 ns at both corners.
     - serious
     - The toggle bench bisects in 7 steps (1 % of the period, inside the 2 % band),
       and CP3L_X1's bracket grows with the corner's slowness instead of covering the
       slow corner at typ; the scan step of ``setup_sweep`` grows by 1.6 at slow. No
       corner, cell or check was cut, and both overruns stand in ``signoff/pending``.
     - The stage times that ``.ci/run`` prints; the toggle and setup_sweep rows at
       both corners after the cut (TGPL_X1 toggle -0.67 % and CP3L_X1 -0.10 % of the
       stored rate at slow).
   * - K11
     - With Q equal to D at the edge, CP3L_X1 took a rising D 596 ps after it at typ,
       against 227 ps stored and 298 ps in the Liberty.
     - serious
     - Every hold takes the worse stored value.
     - Hold rows, both corners.
   * - K12
     - With 60 fF on Q, CP3L_X1 needed 407 ps of CK high at typ against 232 ps in the
       Liberty, which took 0.5 fF only.
     - serious
     - Least CK pulses are the greatest over every load.
     - pulse_width rows, both corners.

Findings while drawing PGEN_X2
------------------------------

These were found by the project's own runs and by ``signoff sim`` and ``signoff run``
while PGEN_X2 was drawn at its logical-effort start for 32 loads, characterised and
routed in ``rowcells``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - With the transmission gate as wide as the split inverter, the gate handed the
       window on faster than the inverter switched: CPR led CPFN by 22.9 ps on the
       leading and 18.2 ps on the trailing edge at typ with 20 fF on each net, and
       with 10 and 26 fF the skews were 14.0 and 13.3 % of the narrower pulse
       (12.4 and 13.7 % at slow), over the 10 % limit.
     - serious
     - The gate's nmos, which passes the opening edge, takes half the split
       inverter's nmos width, and its pmos three quarters of the inverter's pmos
       width. With half on both, the trailing skew reached 10.0 % at slow once the
       latch inputs were added to the load.
     - Rows pgen_lead_skew_* and pgen_trail_skew_* at both corners and load cases
       (``signoff run signoff/irpulse.toml`` of 2026-12-21: at most 8.6 %, the
       leading edge with 10 and 26 fF at typ, 7.0 % at slow).
   * - S2
     - The first start counted the branch through the transmission gate as large as
       the split inverter, but the gate hands the NAND2 the whole CPR inverter. The
       NAND2 of 0.30 um devices pulled WN only to 0.22 V before the window closed,
       and CPR peaked at 0.94 V at typ and 0.81 V at slow, runts of 78 and 75 %.
     - serious
     - The NAND2 is sized for the split inverter and the CPR inverter together, 10
       units of input at a stage effort of 4.
     - Test effort-pgen (by hand) and the rows pgen_swing_* at both corners.
   * - S3
     - The characteriser's grid for drive two reaches 120 fF, where the typical pulse
       peaks at 0.79 V and has no 20 to 80 % transition.
     - minor
     - PGEN_X2's tables stop at 60 fF, twice its design load, and a grid point whose
       pulse swings less than 90 % of the supply stops the characteriser.
     - Test tables-swing of ``tests/pulse_char.test``; the closest point, 0.35 ns and
       60 fF at typ, swings 92 %.
   * - S4
     - The window is a NAND2 of CK and CK3N, so a clock that falls before the
       trailing edge (0.60 ns at typ and 0.99 ns at slow at the middle of the tables)
       cuts the pulse short, and the first Liberty gave CK no least high time.
     - minor
     - The characteriser bisects the least CK high time that keeps both trailing
       edges within 5 % of their time with CK held high, and the Liberty gives the
       greatest over the clock slews as ``min_pulse_width_high`` (0.458 ns at typ,
       0.734 ns at slow). OpenSTA reads it but checks pulse widths only at the ends
       of a clock network, so it does not enforce it at PGEN_X2.
     - Test second-high-time of ``tests/pulse_char.test``: with CK high for the
       Liberty value CPR's trailing edge moved 3.1 % at typ, and 13 % with CK high
       30 % shorter.
   * - S5
     - The first post script of ``pgen_pulse`` voided the whole run when a pulse
       missed half the supply. ``signoff`` then counted the swing rows as not
       measured, and the planted fault pass_gate_off, whose CPR stays at 1.5 mV, as
       not caught, because a fault is caught only by a row that goes from pass to fail.
     - serious
     - A case whose pulse misses half the supply, as the deck notes, keeps its swings
       and loses only its widths and skews; a crossing missing without the note
       still voids the run.
     - Fault pass_gate_off (CPR swings 0.1 % at both corners), tests bench-runt,
       bench-stuck and post-explained of ``tests/pgen_pulse.test``.
   * - S6
     - A core of 136 sites put the last TAP of a row under the cells that the
       floorplan fixes at the row's end, and placement failed its overlap check.
     - minor
     - ``rowcells`` keeps 124 sites and gains a row, and PGEN_X2 is fixed at the left
       end of row 5, clear of the taps.
     - ``make block``: 0 violations, and the ``routed`` items of ``signoff run``.
