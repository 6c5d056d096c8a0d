=============
Design review
=============

1. Method
=========

Section 2 keeps the faults that the review of the plan reported before any design work, by
reviewers who had no part in the plan and were given only the request and the plan. Section 3
keeps a case from a second reading of the plan, with the short simulation that tested it. The
row template of the first landing departs from the plan's first-cut values, and a reviewer given
only the request, the plan and the change worked cases through it (section 4). After the first
landing, a reviewer tried the generator as a new user would, and the plan of the next four steps
was given to one reviewer with the request and the plan (section 5). Moving each device to the
rail side of its band changes the row template's use, and a reviewer given only the requirements,
the architecture, the template and the change worked cases through it (section 6). The
platform of the test block was given to a reviewer with the requirements, the issue and the
change, who ran the flow and signoff's routed check on it and on larger variants (section 7). The
plan of the pad-ring blocks and the die was reviewed with only the requirements, the plan and the
landed row library as input (section 8). The clamp_rc block as first built was given to a
reviewer with the requirements and the change, who worked cases by ngspice runs, the kit's DRC on
pad rows and reading (section 9). Each finding
below is a fault shown with a failing case. Status "built" means the fix is in the project and its test or
run passes, and "open" means the part is not built yet and the fix stands as a rule in its
signoff/pending row.

2. Review of the plan
=====================

The following table lists the faults found in the plan, with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R1
     - high
     - The 2-core CI budget summed to 66 min against 60, with benches run twice and DRC run again
       in verify.
     - Each bench runs once, inside signoff. verify runs only the own checks. A fault rebuilds
       incrementally (Cargo's target folder is build/target). The plan holds CI to 50 min.
     - reports/ci_times.csv, from a run pinned to two cores
     - built
   * - R2
     - high
     - One corner's characterisation took about 28 min, 20 min of it in dfrbp_1 constraints.
     - Constraint tables 3 x 3, bisection of at most 8 steps, flip-flop decks of at most 20 ns,
       13 min a corner.
     - the char line of reports/ci_times.csv; build/char/runs.csv counts the analyses
     - built
   * - R3
     - high
     - Each supply segment also feeds its pad and its clamp, which have no Liberty at 3.3 V, so an
       array read +77% to +109% against its Liberty sum.
     - Zero-volt sources in each strap and header branch; the binding row compares each block at
       its own boundary.
     - die rows standby_block_error and standby_segment_error
     - open
   * - R4
     - high
     - The kit's I/O netlists leave rppd bodies on a local sub!, and ngspice fell back to a
       transient operating point and reported tens of uA for one pad.
     - The die schematic makes sub! global and ties it to vss. Every run fails on a singular
       matrix, failed stepping or a transient operating point.
     - tests/leakage.rs (a floating node fails by its log) for the runs; the die schematic's
       sub! comes with the die
     - open
   * - R5
     - high
     - An operating point of a cross-coupled pair settled at 1.49 V and 212 uA.
     - The divider is reset with the chain. Held states are written by a transient, and a
       storage node between 10% and 90% of vdd fails the run.
     - tests/leakage.rs (a latch that is never set fails) and dfrbp_1's twelve states at both
       corners, for the held states; the divider's reset comes with the die
     - open
   * - R6
     - high
     - die.toml with two corners stopped with SIGNOFF ERROR.
     - A third corner, fast_3p60V_m40C with best-case resistors and capacitors.
     - `signoff validate signoff/die.limits.toml` passes in this landing; die.toml is not written
     - open
   * - R7
     - high
     - Trimming every layer to half its spacing left NWell islands and rails that did not join.
     - Only Activ, GatPoly, Cont, Via1 and non-rail metal are trimmed.
     - signoff drc and abutment on inv_1, tap and fill_1, which pass
     - built
   * - R8
     - high
     - A rail-cluster check on every cell failed the tap, the filler and the ring blocks.
     - The check applies to cells with transistors.
     - tests/rail_clusters.rs and the fault exclusive_top_rail
     - built
   * - R9
     - medium
     - With a 1 us trigger constant the clamp's on-time fell to 0.49 us at the best-case corner.
     - A 1.5 us constant, judged at the fast corner with best-case resistors and capacitors.
     - die row clamp_on_time
     - open

3. Cases from the second reading
================================

The following table lists the case of the second reading of the plan and what a short simulation
showed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - H1
     - high
     - Leakage of a held flip-flop state read at the end of the 20 ns writing transient is far
       from its DC value. In benches/held_state_leakage.sp (a 30-transistor hv flip-flop, RESET_B=1,
       CLK=0, Q=1, typical corner) the reading was 4.97 nA with gear integration and rang at
       +-90 nA with the trapezoidal method, against 1.289 pA at the operating point started by
       nodeset, which equals the current after a 1 s hold. The excess comes from the tails of
       nodes that have just switched, which die out in about 100 us. The stack nodes between two
       off transistors settle only after about 100 ms, but move the current by 6 to 8%.
     - The transient only finds the state. Leakage is read at a DC operating point started by
       nodeset from the transient's final node voltages, and the storage-node check applies to
       that operating point.
     - tests/leakage.rs: the held state of benches/held_state_leakage.sp reads 19.4 nW at the
       end of its writing transient and 4.25 pW at the operating point
     - built

4. Review of the row template
=============================

The following table lists the faults found in the row template of the first landing.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - D1
     - high
     - A 0.32 um rail is wider than M1.e's 0.30 um, so a 0.16 um wire on the second grid row,
       0.18 um away over a run of more than 1 um, breaks the 0.22 um wide-line spacing. The kit's
       deck flagged it on a test cell drawn to the template's numbers in the review.
     - The rail width is capped at the M1.e width, 0.30 um. The rail-to-active margin becomes
       0.31 um and the row stays 6.30 um.
     - tests/tech.rs (rail width between 0.29 and 0.30 um); signoff drc and abutment
     - built
   * - D2
     - high
     - NWell and pSD stop at the cell sides, so a cell alone, or a free side at the end of a row,
       breaks NW.c1 and pSD.c, and fill_1 alone breaks NW.a.
     - No change to the cells. Row cells are tapless and meet the kit's rules only inside a row
       between taps (LU.a and LU.b fail for any lone logic cell as well), which is how signoff's
       drc places them. The block places the tap cell as the endcap of every row (D4).
     - signoff drc between taps; signoff routed on the test block of 2026-12-20 08:17 UTC, with
       no DRC violation and LVS passed, and detox_tap at both ends of all 13 rows
     - built
   * - D3
     - medium
     - pSD ending at the VDD edge leaves 0.32 um above the widest PMOS gate at a free VDD edge,
       under pSD.i1 (0.40 um).
     - pSD runs 0.09 um past the VDD edge (pSD.i1 less the rail-to-active margin).
     - signoff drc and abutment, rows above and below
     - built
   * - D4
     - medium
     - OpenROAD's tapcell places the first tap up to twice the distance from the row start, so a
       P+ active at the row start lies 38.4 um from a tie, over LU.a.
     - The block uses detox_tap as the endcap as well as the tap.
     - the routed block (doc/block.rst), whose largest distance of neighbouring taps in one row
       is 36.48 um in the run of 2026-12-20 08:17 UTC (reports/block.csv, checked against
       37.92 um by scripts/block.py), and signoff routed, whose DRC holds LU.a and LU.b
     - built
   * - D5
     - medium
     - Between the drain strips only two parallel Metal1 tracks fit in the 1.28 um channel, where
       the plan asks for three.
     - Where a cell needs a third channel track, its contact stacks stop one half-pitch short of
       the channel-side active edge, which frees rows at 1.89, 2.31 and 2.73 um. The generator
       tries full stacks, then short rail stacks, then all stacks short. Narrow devices now sit at
       the rail side of their bands (section 6), which leaves 3.13 um in the middle of an inv_1,
       and every cell up to dfrbp_1 routes with full stacks.
     - tests/why.rs (route_crossing routes with all stacks short); reports/cells.csv
     - built
   * - D6
     - low
     - In the review's ngspice run of a 31-stage ring of schematic inv_1 (a scratch deck, not kept
       in the project) the ring drew 0.25 mA on average at the typical corner and 0.39 mA at the
       fast corner, over the 0.30 mA that a 0.30 um rail carries at the kit's 1 mA/um when it is
       fed from one end.
     - The ring block is strapped to its supply at both ends.
     - the die; row release:die
     - open

5. Review of the first landing
==============================

The following table lists the faults that the review of the first landing found in what had
landed, with the fixes of this landing.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - L1
     - high
     - A terminal with no grid node was skipped with a warning, so `detox cells` wrote a GDS that
       it knew to be unconnected. The exclusive-range fault was caught only by the rail-cluster
       check.
     - The cell is refused with an error that names the cell, the net and the terminal, and
       `detox why` reports it. The fault exclusive_top_rail is caught by that refusal.
     - fault exclusive_top_rail; tests/why.rs
     - built
   * - L2
     - high
     - In a random draw of single-shape deletions on inv_1 (seed 1219), deleting its only GatPoly
       shape and deleting its pSD both passed the rail-cluster check, because any Activ touched by
       a rail counted as a source or drain and a layout with no gate switched the check off.
     - A source or drain is recognised as the kit's LVS derives sg13_hv_nmos and sg13_hv_pmos.
       The cells that the check applies to come from the library CDL, not from the layout.
     - tests/rail_clusters.rs, cases rails_no_gate and rails_no_psd
     - built
   * - L3
     - high
     - With nand2_1 and buf_2 listed beside the three cells, signoff abutment failed pSD.a where a
       flipped detox_tap in the row above stood two sites to the side of a detox_tap below. The
       pSD holes around the two NWell ties ran through the VDD edge and left a notch of
       0.22 x 0.18 um, and one site apart they broke pSD.b.
     - The hole stops 0.03 um above the NWell tie, and a full-width pSD strip of 0.37 um runs
       across the VDD edge, as in every other cell. A template whose strip would fall under pSD.a
       is refused.
     - tests/tap.rs; tests/tech.rs; signoff abutment with all seven cells
     - built

The following table gives the status of the findings of the review of the plan of the next four
steps (section 4 of the shared design review).

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - S1
     - medium
     - nand2_1's series NMOS stack can only sit at 0.83 um, because its parallel PMOS put a
       contacted Y between the same gates, so no combinational central cell shows the 0.70 um
       pitch.
     - nand2_1 is tested at 0.83 um and a C-element case at 0.70 um. In dfrbp_1 too every
       uncontacted node faces a contacted diffusion or a break on the other side, so the short
       pitch stays a release row until a shipping cell uses it.
     - tests/placer.rs; row release:method:mixed_gate_pitch
     - open
   * - S2
     - medium
     - At a 10 ps step dfrbp_1's constraint and delay runs alone took 16.9 min at the slow corner.
     - Fixed maximum step and deck lengths, shown once to hold 5% or 2 ps.
     - the char line of reports/ci_times.csv; build/char/runs.csv
     - built
   * - S3
     - medium
     - An open input escapes the log rule in a transient started with uic, and a port-order slip
       gives no warning.
     - Every deck's instance is checked against the extracted .subckt ports.
     - tests in src/spice.rs and tests/leakage.rs refuse a deck with an input left open
     - built
   * - S4
     - medium
     - A correct held state has stack nodes at 0.90 and 0.91 V, inside the 10% to 90% band.
     - Only the storage nodes named beside the function are checked.
     - tests/leakage.rs: the bench flip-flop passes with stack nodes at 0.90 and 0.91 V
     - built
   * - S5
     - medium
     - On the 0.21 um row grid L1 and Euclidean keep-outs rarely differ, so the Manhattan fault
       may never be caught.
     - The patch is run on every new cell. Under it inv_1, nand2_1, tiehi and tielo are drawn as
       before, buf_2 is routed differently and still passes, and dfrbp_1 fails M1.b at
       (3.29, 2.49) um, so the fault is an entry with fails = "drc".
     - fault manhattan_keep_out
     - built
   * - S6
     - low
     - With RESET_B low Q is 0, so four of dfrbp_1's sixteen leakage states cannot be written.
     - Only the twelve reachable states, each confirmed at the rails.
     - dfrbp_1's Liberty holds the twelve states, each confirmed at the rails
     - built
   * - S7
     - low
     - flow/block.v instantiates detox cells, so the kit's platform cannot run the same RTL.
     - The behaviour is in its own file, wrapped by the explicit instances.
     - the block comparison run of 2026-12-20 08:04 UTC, which placed and routed
       flow/block_core.v on the kit's platform (reports/block_comparison.csv)
     - built
   * - S8
     - high
     - Setup with D rising at 2 ns slews was 18% short, because its search started from a flop
       that was never clocked.
     - Every constraint search first stores the opposite state by a clock pulse.
     - row dfrbp_1_setup_rise_2ns
     - built

6. Review of devices at the rail side of their bands
====================================================

Narrow devices had sat against the channel, so poly contacts and every wire between N and P
shared the 1.28 um between the bands, and dfrbp_1 did not converge reliably. With each active at
the rail side of its band, an inv_1 leaves 3.13 um in the middle. The reviewer drew a scratch
layout of a rail-side inv_1 with its poly contact at each bound of its window, a cell whose N
device fills its band and an inverter of the old placement, side by side in both orders and in
rows that share either rail, and ran the kit's DRC on it. Only the latch-up rules of the untied
scratch rows were flagged, and a contact moved 5 nm past its bound added exactly two Cnt.e
markers. NW.c1 and pSD.i1 hold exactly at a free VDD edge (0.62 and 0.40 um), and NW.d1, pSD.j1,
Cnt.f, Gat.b, Act.b and TGO keep margin. In a short ngspice run of an hv inv_1 at a fan-out of four
the longer field poly (about 0.24 fF an input) and drain strip (0.16 fF) added about 4% to the
delay at the typical corner, which the Liberty of the extracted netlists carries. The following
table lists the faults found.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - M1
     - low
     - With 0.75 and 1.80 um devices the middle of the row holds six Metal1 tracks, so no central
       cell needs the short contact stacks of D5 any more, and D5's covering run (dfrbp_1) no
       longer reaches that fallback.
     - D5 now names the case that does reach it: route_crossing routes only with every stack
       short. The short stacks matter only where facing devices fill their bands.
     - tests/why.rs, crossing_columns_route_with_short_stacks
     - built
   * - M2
     - low
     - The window of a poly contact (Cnt.e + Cont/2 = 0.22 um from every active that faces it) and
       the rail-side anchor of the devices were in no document, so a contact at 1.47 um in inv_1
       could not be judged from the template.
     - `detox template` gives both in doc/template.rst. The architecture's own wording of a
       channel for contacts and jogs is in a shared document that this project does not edit.
     - doc/template.rst (rebuilt check)
     - built

7. Review of the block platform
===============================

The platform of flow/platform and the test block were given to a reviewer who had no part in
them, with the request, the architecture and issue text. The reviewer read the change at its first
commit, ran the flow on two cores with the committed block and with variants (core widths of 8 to
420 sites in one to four rows, an aspect ratio of 0.2, 70% utilisation at a placement density of
0.8, and four copies of the core, 4486 instances), and ran signoff's routed check on five of them.
Every one passed the kit's DRC, LU.a and LU.b included, and LVS. The largest distance between
neighbouring taps of one row was 36.48 um at every width, every signal pin had at least two Via1
access points on the tracks in all four orientations, the IO pins lay on tracks clear of the
straps, and the antenna figures of inv_1 agreed with the drawn devices. The block step took 49 s
pinned to two cores (58 s for the four copies). The following table lists the faults found.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - B1
     - medium
     - One 0.60 um Metal2 strap a net, VDD over the left endcap column and VSS over the right,
       fed each rail from one end through one Via1 cut. With the core stretched to 192 um rows
       (aspect ratio 0.2) the worst rail carried 0.301 mA at the 10 ns clock and 0.908 mA at
       3.32 ns (OpenSTA power of the routed block, default activity), over the template's
       0.30 mA for a rail fed from one end. The flow's analyze_power_grid gave 189 mV on VSS at
       3.32 ns, against about 62 mV by hand (0.45 ohm/um of rail, 20 ohm a cut).
     - A VDD and a VSS strap of 0.70 um run over each endcap column, so that every rail is fed
       from both ends through two Via1 cuts. Cores wider than about 80 um at high activity need
       upper-metal stripes with stacked vias as well, which the test block (86 um, 0.114 mA on
       its worst rail at 10 ns in the review) does not; they are not built.
     - signoff routed on the block of 2026-12-20 08:17 UTC (two-cut vias on both ends of all
       14 rails); the block's power and IR drop are analysed by no run of the project
     - built
   * - B2
     - medium
     - At the reviewed commit the figures, the comparison, the step time and the design review
       of the issue were missing while its pending rows had been removed.
     - Delivered in the same landing: reports/block.csv, reports/block_comparison.csv,
       doc/block.rst, reports/ci_times.csv and the marks of D2 and D4 (section 3) and S7
       (section 5).
     - reports/block.csv; the block comparison run
     - built
   * - B3
     - low
     - The Makefile named a check that every row cell is placed, and no such check existed.
     - scripts/block.py check fails `make block` when a MACRO of the platform's LEF has no
       instance in the final DEF.
     - tests/block.rs
     - built
   * - B4
     - low
     - The explicit detox_buf_2 of flow/block.v was in 3_2_place_iop.odb and gone from
       3_3_place_gp.odb, because timing-driven global placement removes every buffer. Synthesis
       had mapped six buffers of its own, so the wrapper's comment was wrong.
     - flow/keep.tcl marks serial_buffer as not to be touched before global placement, and the
       comment names the reason.
     - the block of 2026-12-20 08:17 UTC, whose final netlist keeps serial_buffer
     - built

8. Review of the die plan
=========================

The plan of the clamp and rail cells, the die, its proof and its budgets was worked through with
short ngspice runs of the kit's models and sg13g2_io netlists, KLayout traces of the kit's I/O GDS
and the kit's DRC on small pad arrays, and the figures of the failing cases below come from those
runs. T2 and T3 were confirmed against the lvs source of the sign-off command and T4 by the rule
values. The plan was fixed and no requirement was eased. When the review was made none of the
parts concerned was built, so each fix stood as a rule in a signoff/pending row: release:die for
T1 and T2 (the die and its bond pads are not built), release:cell:rail_break for T3 and T4 and
release:study:ring_period for T5 (the ring block is not built). rail_break has since been drawn,
and T3 and T4 say what covers them. The following table lists the faults found.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - T1
     - high
     - The sg13g2_io cells hold no passivation opening, and each pad pin is a 70 x 3 um stub on
       the cell's outer edge. A die of pad cells alone can be neither probed nor bonded, yet every
       check passes. With bond pads and a 70 um clearance inside the seal ring the die is about
       1,040 um square, not 760 um.
     - A bond pad from the kit's bondpad PCell outside every pad cell, with the die's ports
       labelled on the bond pads. The die size and its DRC budget are planned for about 1,040 um.
     - die drc and lvs; die dimensions in the die datasheet
     - open
   * - T2
     - high
     - signoff's lvs refuses a schematic that holds ideal elements, so a die schematic with
       zero-volt sources in the straps and header branches fails it.
     - Two netlists are written from the die configuration. The LVS schematic keeps every net
       whole and holds no source, and the standby deck holds the sources and the sub! tie.
     - die lvs; standby study
     - open
   * - T3
     - high
     - rail_break holds no device, and signoff's lvs of kind analog fails a cell whose schematic
       holds none, so die.toml could never pass.
     - rail_break's own lvs stands as a pending row whose reason starts with 'tool:'. The
       rail-connectivity pass of `detox verify` (vdd cut, vss, iovss and iovdd continuous) stands
       in, and the die top's lvs holds the cell in context.
     - klayout/ring_rails.py on the block (make check-ring) and its cases in tests/ring_rails.rs,
       until `detox verify` holds the rail pass; die lvs
     - built: die:lvs:detox_rail_break is the 'tool:' row; the die lvs is open
   * - T4
     - medium
     - Every kit pad carries a vdd-tied NWell guard band (y 166.23 to 167.77 um) that overhangs
       each side by 0.62 um. A rail_break as wide as the metal spacing (2 um, TopMetal2) leaves
       0.76 um between the bands of two segments, against 1.8 um for NW.b1. The kit's deck misses
       it because both bands carry the label vdd. With the second pad relabelled it reported four
       NW.b1 markers at cuts of 2 and 3 um and none at 4 um.
     - rail_break is at least 4 io sites wide, derived in code from NW.b1 and the overhang. A
       test runs the NWell rules on a pad, rail_break and pad array with the second pad
       relabelled.
     - tests/ring.rs (three sites fail NW.b1, four and the generated block pass, every pad's
       overhang equals the generator's constant); die drc
     - built: five io sites, set by the TopMetal1 stubs of the two vdd ends; the die drc is
       open. The test found that the kit's deck flags the iovdd bands and lower wells, never
       the vdd bands, and reads no labels (doc/rail_break.rst, section 2)
   * - T5
     - medium
     - One dfrbp_1 (max_capacitance 0.2 pF) drove RO_OUT, whose sg13g2_IOPadAnalog alone loads
       0.256 pF (ngspice AC, typical corner, 1.65 V). Its slew grows by 6.3 ns/pF, to about 65 ns
       into a 10 pF probe, while the divided half-period equals the ring period, so the pad would
       not swing for a ring of fewer than about 500 stages.
     - Further dfrbp_1 dividers and a driver chain of buf_2 (and inv_4 once drawn) sized for
       0.3 pF and the off-chip load that the block's SDC states. The chain's Q gets the same
       driver.
     - ring block timing at the pad; ring-period study
     - open

9. Review of the clamp block
============================

The reviewer built the block from its netlist, ran the clamp's bench and variants of it on the
schematic and the extracted netlist at all three corners, and ran the kit's DRC on rows of pad,
clamp and pad for every kit io cell beside the clamp, drawn and mirrored. No medium or high fault
was found, and no row of the specification failed. The following table lists the three low
faults and their fixes, and a fourth (C4) that came from a figure of the review read against the
kit's rule values.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - C1
     - low
     - The on-time row names the clamp current, but the bench timed the whole cell current,
       which the inverter's crowbar current holds above 1 mA after the clamp device has turned
       off. With a zero-volt source in the device's drain the device's own on-time was 1.111,
       1.429 and 0.882 us (typical, slow, fast) against 1.266, 1.473 and 1.109 us for the cell.
     - The bench times the clamp gate against the gate voltage at which a reference device of
       the clamp device's size conducts 1 mA, found by a DC sweep in the same deck. The cell time
       is still printed and judged by no row.
     - clamp_on_time in signoff/die.toml; the bench's schematic figures lie within 0.1% of the
       drain probe (doc/clamp.rst, section 2.2)
     - built
   * - C2
     - low
     - rc could discharge only through the trigger resistor, so after vdd fell from 3.3 V to 0 in
       10 ns at 2 us a second edge 0.49 us later drew 1.23 mA at the typical corner, 74.9 mA at
       the slow and 1.47 mA at the fast corner, 20 ns into the edge (schematic).
     - A dpantenna diode from rc to vdd, which pulls rc down with a collapsing vdd. With it the
       same case drew 177.8, 137.8 and 215.4 mA on the schematic.
     - the project's row clamp_second_edge_current (at least 100 mA) in signoff/die.toml;
       tests/ring.rs refuses a clamp netlist without the diode
     - built
   * - C3
     - low
     - The datasheet and the generator's comment gave each drain strip about 12 mA, but 24
       fingers have 12 drains, so a strip carries 15.5 mA at the typical and 18.9 mA at the fast
       corner. No pulsed current limit of Metal2 was checked, because none is in the kit's rule
       values that the project reads.
     - The figure is corrected to up to 19 mA in doc/clamp.rst and src/ring/device.rs.
     - reading
     - built
   * - C4
     - low
     - The review measured 20.3 um from the middle of the clamp device to its nearest substrate
       tap, against LU.b (20 um) of the kit's rule values. The kit's deck draws no marker for
       LU.b, so the drc check passed.
     - The clamp's fingers are split into groups with a substrate tap between them, as many as
       LU.b asks (two groups of 12 now, 11.05 um at most).
     - tests/ring.rs, the finger split at 5 nm either side of the rule
     - built

The cases that closed include abutment with IOPadIn, IOPadOut4mA, IOPadOut30mA,
IOPadTriOut30mA, IOPadInOut30mA, IOPadAnalog, IOPadIOVss, IOPadIOVdd, IOPadVss, IOPadVdd, the
corner and two fillers (only off-grid Metal1 pin markers inside the kit's own Out30mA and
InOut30mA cells), a 10 V pulse of 100 ns through 50 ohm and 2 nH onto 20 pF (vdd flat at 2.53 to
3.23 V, no ringing), a slow ramp followed by a step to 3.6 V (peak 24.5 uA at the slow corner),
and a normal power-up. A 10 us ramp partly triggers the clamp at the slow corner (5.24 mA), which
no row of the specification covers.

10. Review of the generator with unseen netlists
================================================

Netlists that no cell of the library uses were fed to `detox cells`, and the project's own checks
were run on seeded mutations and bad inputs. The row library held, but the generator wrote wrong
layout without a word in several cases, one refused cell stopped the whole library, and two of
the own checks had a case that they could not catch. The following table lists each fault, its
fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - G1
     - high
     - An inv_1 whose NMOS has l=0.9u was generated with every gate at 0.45 um, and only
       signoff's lvs found L=0.9 in the schematic against L=0.45 in the layout. A PMOS at l=0.4u
       was drawn at 0.45 um too, and l=449.6n was rounded to 450 nm.
     - Every gate is drawn at its netlist length. A column's pitch, contacts and diffusion ends
       move out by half the excess of its longest gate, and routed GatPoly is no wider than the
       column's shortest gate. A length off the 5 nm grid, or one without a centre on it
       (0.455 um), is refused with file and line.
     - tests/generator.rs (long NMOS, long PMOS, both in one cell, a 0.40 um PMOS, the odd
       step); tests/netlist.rs (449.6n); signoff drc, lvs and lef on a scratch configuration of
       the four cases passed, and failed lvs on each with the earlier generator
     - built
   * - G2
     - medium
     - A port missing from ``*.PININFO`` became a supply pin with an empty PORT in the LEF. A
       subcircuit with no pin information, a body terminal off its device's rail and two devices
       of one name were accepted, and both devices went into the CDL.
     - The reader refuses each with file and line, as it does a signal port given as B, a rail
       not given as B, m above 1 and a width off the grid. m=1, as the kit writes it, is
       accepted.
     - tests/netlist.rs with a case file for each
     - built
   * - G3
     - medium
     - `detox cells --only X` parsed every netlist in cells/, so a broken file elsewhere stopped
       X, and the first refused cell stopped the library with its stale views left in build/.
     - Each netlist is read on its own, only those listed with ``--only``. A refused cell is
       named with its reason and loses its GDS, LEF, CDL, routing state and cells.csv row, the
       other cells are written, and the command exits non-zero at the end. The library CDL is
       joined from one CDL a cell. `make pictures` draws the cells that were built.
     - tests/verdicts.rs
     - built
   * - G4
     - medium
     - A series stack of three PMOS in 2.7 um fingers over three parallel NMOS of 0.75 um was
       refused after one placement and three stack policies, with a message that counted 60
       passes where 180 ran, and 1,000 passes did not route it. The same stack in 2.2 um
       fingers routed.
     - A refused attempt leads to the next placement of the placer's order, which ranks the
       orders of two pairings of the fingers, up to six placements. The refusal counts
       placements, attempts and passes, and `detox why` lists every attempt. The case routes
       at its third placement, with full stacks.
     - tests/why.rs (the wide stack routes at placement 3, the narrow one at placement 1,
       route_wall lists its 18 attempts), tests/placer.rs, unit tests of the closest attempt in
       both orders
     - built
   * - G5
     - medium
     - klayout/rail_clusters.py took Activ less gate, touching a gate, for a source or drain. An
       inv_1 whose GatPoly was shortened to cross neither diffusion has no transistor in the
       kit's LVS extraction (VDD, Y and VSS one net), yet both rails passed.
     - A gate is a transistor only where it divides its diffusion into exactly two source and
       drain polygons, each along an edge, as KLayout's MOS extractor requires. A cell whose VDD
       and VSS, or a rail and a signal pin, share one cluster fails.
     - tests/rail_clusters.rs (short gate, strap, stubs on each side, a gate ending on the
       Activ edge, a corner contact)
     - built
   * - G6
     - low
     - The poly-gates check could not fire through a netlist, and its test counted three gates
       without calling the check, so a limit raised to 3 passed every test.
     - Tests hand the check routed nets of two and three gates, built in the test, in both
       orders of two nets. With the limit raised to 3, two of them fail.
     - src/checks.rs unit tests
     - built

11. Review of the generator repairs
===================================

The repairs of section 10 were given, with their requirements, to a reviewer who had no part in
them. The reviewer generated about 110 unseen cells (mixed gate lengths, long and short gates in
shared and contacted diffusions, several pairings, low pass counts) and ran signoff's drc, lvs and
lef on scratch configurations of them, the rail-cluster check on them and on altered GDS, and the
netlist reader on inputs in the kit's own style and on broken ones. The following table lists the
five faults found and their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - H1
     - high
     - Cells with drawn lengths failed the kit's DRC while `detox cells` exited 0: a notch fill
       between a pin strip and a poly contact pad that overlap by 65 nm left Metal1 65 nm wide
       (M1.a), and a contact strip with a Via1 pad stayed at 0.078 um2 (M1.d), because the
       lengthening of a short piece started from a wire that the pad already covered.
       tests/cases/route_crossing.spice broke M1.d with the earlier generator too.
     - Every attempt holds each net's trimmed GatPoly, Metal1 and Metal2 to the width and area
       rules and fails where they break, so no such layout is written. A short piece grows
       until its whole union holds the area. The committed cells are unchanged.
     - tests/generator.rs (route_pad_area routes and holds the rules, route_narrow_neck is
       refused, every library cell passes); unit tests of the width and area checks and of the
       lengthening; signoff drc of route_pad_area, route_crossing and two more cases on a
       scratch configuration passed
     - built; route_narrow_neck is refused, not routed (listed miss)
   * - H2
     - medium
     - No length was too long: l=39u gave a 40.32 um inv_1 that broke LU.a, and l=1000000u ran
       for over a minute with no output.
     - A gate longer than the tap distance is refused before placement, and a placement wider
       than the tap distance is skipped, the cell refused when none is narrower, with file and
       line.
     - tests/generator.rs (37.03 um placed at 37.92 um, 37.04 um refused, 37.93 um refused)
     - built
   * - H3
     - low
     - `make pictures` kept the picture of a refused cell from an earlier run.
     - The pictures folder is emptied before rendering.
     - the Makefile target
     - built
   * - H4
     - low
     - XMN and MN were read as two devices and both became MN in the CDL.
     - Device names are compared as the CDL writes them.
     - tests/netlist.rs (netlist_duplicate_cdl_name.spice)
     - built
   * - H5
     - low
     - `detox why` listed two placements of an inverter with ng=2 PMOS under one gate order
       (A A), and the refusal gave totals only.
     - Each placement is listed with its pairing and the nets of every column, and the
       refusal gives the passes of each placement.
     - tests/why.rs, why.rs unit tests
     - built

The cases that closed include gates from 0.40 um to 37 um in shared and contacted diffusions,
N and P gates of different lengths in one column, refused netlist inputs (off-grid lengths, m=2,
a missing or empty pin list, bodies off their rail, repeated names in any case), accepted inputs
in the kit's style (m=1, lower-case names, continuation lines), stale views of refused cells and
pad-ring blocks, cells routed at placements 2 to 5 and with the second pairing, all clean in
drc, lvs and lef, and the rail-cluster check against KLayout's own MOS extractor. The reviewer
noted that refusing a cell of the size of dfrbp_1 after every placement at 60 passes would take
about 8 minutes.

12. Review of the clamp block and the ring sample
=================================================

After clamp_rc and the ring sample landed, the ring sample's open lvs row and the leakage of the
kit's pads were checked with signoff on a scratch copy and with short ngspice runs. Both findings
change how the die's netlists take the kit's pads, and no requirement was eased. The following
table lists them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - K1
     - high
     - The ring sample's lvs stood as a 'tool:' row, and the die's would too. The kit's spice view
       gives the gate diode of sg13g2_Clamp_N43N43D4R 0.48 x 0.64 um against 0.48 x 0.48 um in
       the GDS and CDL, and signoff reads the CDL's `$[res_rppd]` lines as ideal elements. The
       kit's CDL written as SPICE (MOS lines as device instances, `$[res_rppd]` lines as rppd
       instances on their $SUB body) matched 224 devices and 4 ports.
     - The pads of every schematic and deck come from the kit's CDL, turned into SPICE at build
       time by `detox io-netlist` and never committed.
     - tests/cdl.rs; the ring sample's lvs in signoff/die.toml (242 devices and 5 ports of the
       two-segment sample match)
     - built
   * - K2
     - high
     - A DC operating point of the kit's spice view of sg13g2_IOPadVdd at 3.3 V, typ, gives
       68.8 uA. The rppd bodies of sg13g2_RCClampResistor hang on a sub! node local to that
       subcircuit, ngspice reports a singular matrix and both gmin steppings fail. The same
       view settles to 83.4 pA after a 1 ms ramp, and the converted CDL view with sub! tied to
       ground gives 82.0 pA.
     - Pad leakage from the converted view with sub! tied to vss. A DC run that warns of a
       singular matrix or a failed gmin stepping fails.
     - tests/cdl.rs (the spice view's operating point is refused, the converted view's rests at
       leakage); reports/pad_leakage.csv (81.97 pA at typ)
     - built; the standby study that takes these rows is not built

13. Review of per-side gate positions
=====================================

Before per-side gate positions were built, the proposed change was given to one reviewer who had
no part in it, with the placement requirements of the plan and the issue. The proposal had three
parts: P1, N and P gates of a column at their own x, each side's x from its own gaps, joined by a
GatPoly jog at one channel height shared by every jog; P2, an N-only and a P-only finger of
different gate nets in one column with split poly; and P3, two fingers of different widths
sharing a contacted diffusion with the Activ step halfway between the gates. The reviewer drew
19 small layouts and ran the kit's full DRC deck on each, re-computed the placer's gap rules for
dfrbp_1 with 64 restarts, and generated the release cells and two test netlists (an enable
inverter and a 0.75 and 1.5 um NMOS pair) with and without a changed gap rule. The change is not
built, so every row below but R4 and R5 is open, and release:method:mixed_gate_pitch stays in
signoff/pending. R4 and R5 were fixed without jogs, in the gap rule of the placer.
The following table lists the faults found.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 28 20 7

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R1
     - high
     - P3 puts the Activ step 0.19 um from each gate, which breaks Act.c (0.23 um) on the wider
       gate (NMOS of 0.75 and 1.5 um at 0.83 um pitch).
     - The step stands Act.c from the wider gate and 0.15 um from the narrower one, which is
       clean on both sides and keeps Gat.d.
     - a test netlist of two NMOS of 0.75 and 1.5 um on one net, through drc
     - open
   * - R2
     - high
     - Two neighbouring jogs at one shared height need an offset of at most pitch - L - Gat.b
       (0.20 um at 0.83 um, 0.07 um at 0.70 um). At 0.77 um the two polys merge into one polygon,
       a short of two gate nets that DRC cannot see (dfrbp_1 columns 9 to 11: m1, RESET_B, m2).
     - Positions solved as difference constraints with L + Gat.b between jogs at one height, or
       a staircase of jog heights 0.63 um apart where the channel holds them.
     - lvs and the rail-cluster check on dfrbp_1 and on a case with neighbouring jogs
     - open
   * - R3
     - medium
     - The placer ranks fewest breaks first, then width. Under P1 an optimistic width without the
       jog constraints (13.83 um extent for dfrbp_1) differs from the realisable one (14.27 um),
       and a ranking by the former can end wider than today.
     - Rank by the realisable width, keep today's placement as a candidate, and retry an order
       without the variant before moving to the next placement.
     - the widths of every release cell before and after
     - open
   * - R4
     - medium
     - The 0.86 um gap beside an empty side keeps Gat.d between one side's diffusion end and the
       other column's poly, a rule across the sides that one side's gaps alone cannot give.
     - Gat.d checked between the actual diffusion end and the one-sided column's poly.
     - tests/placer.rs (1.205 and 1.21 um NMOS, 2.605 and 2.61 um PMOS, and a 0.55 um gate that
       narrows what is clear), each case clean in drc, lvs and lef on a scratch configuration
     - built: a device that ends Gat.d short of the other column's poly reach takes 0.83 um
   * - R5
     - medium
     - The motivating nor2_1 case is misread. Every P diffusion of nor2_1 is contacted (p1 has
       four diffusion ends), so 0.70 um never applies, and its 4.32 um come from the 0.86 um gap
       beside the empty N side between columns 1 and 2 (extent 3.86 um against 3.84 um). With
       that gap at 0.83 um, nor2_1 is 3.84 um and routes (drc as inv_4, lvs not run).
     - The R4 check, which narrows nor2_1 without jogs. doc/cells.rst section 2 says the four
       contacted columns set the width, which is to be corrected with the fix.
     - nor2_1's width in reports/cells.csv (3.84 um), and its sign-off
     - built with R4
   * - R6
     - low
     - "Shortens a diffusion" would jog nand2_1's B column by 0.13 um for 0.2 um2 less n1
       diffusion, changing a signed-off cell for no site.
     - P1 only where it saves at least one site.
     - nand2_1 unchanged
     - open
   * - R7
     - medium
     - The alignment of the N and P sequences is unspecified. For dfrbp_1 a start offset of 0
       jogs 9 columns and one of 0.13 um jogs 8.
     - Positions that minimise the jogged columns at the least width.
     - the jog count of dfrbp_1 in reports/cells.csv
     - open
   * - R8
     - low
     - Offsets move N and P diffusion contacts apart, so a net joined today by a straight Metal1
       strip needs a dogleg (clkb of dfrbp_1, by 0.13 um).
     - Such nets counted in the placement cost, with zero offset preferred under them.
     - routing of dfrbp_1
     - open
   * - R9
     - medium
     - The data model has no place for jogs or split columns: a column has one x and one net, the
       router draws poly only vertically, and the drawing labels both poly shapes of a column with
       its one net, which would mislabel a split column's P gate.
     - Per-side x and net in a column, a jog as a fixed poly link between leg rows, split poly
       nodes at least Gat.b apart.
     - lvs and the antenna and LEF views of a split-column case
     - open
   * - R10
     - medium
     - P2 between full bands (N 1.5, P 2.9 um, 1.28 um channel): the two poly contacts fit on the
       0.21 um grid only at y 2.10 and 2.73 um, and then no other net can cross at that x. At
       2.10 and 2.52 um the poly ends are 0.12 um apart (Gat.b).
     - P2 only where the facing actives leave room for a crossing track as well.
     - the enable-inverter case (5.76 um today, 4.80 um with one split column)
     - open
   * - R11
     - low
     - P3 on an uncontacted net at 0.70 um puts the narrow gate's poly 0.02 um from the wide
       active (Gat.d).
     - 0.75 um (L + Gat.d + Act.c) for an uncontacted width step.
     - a case of an uncontacted width step
     - open
   * - R12
     - medium
     - The placer sizes a shared contact to its left finger's width. With the wider finger on
       the left, contacts fall outside the narrow active (Cnt.g).
     - The contact column sized to the narrower width, and a stepped run drawn as two
       rectangles.
     - the width-step case with the wide finger on either side
     - open
   * - R13
     - low
     - The cells.csv column is unspecified, doc/cells.rst section 4.1 says that unequal widths
       always take a break, and no release cell uses P2 or P3.
     - The column's format stated, section 4.1 updated, and test netlists for P2 and P3.
     - tests of the generator
     - open

The cases that closed: inv_4 (its N and P gaps are equal, so no jog, 3.84 um), buf_2 (3.36 um)
and nand2_1 (2.40 um, a 0.13 um jog clean beside its poly contacts) keep their widths; the step
at Act.c from the wider gate is clean on both sides, with a contact across it; a jog offset of
0.20 um at 0.83 um pitch and a staircase 0.63 um apart are clean; a split column with contacts at
2.10 and 2.73 um is clean; and in dfrbp_1, whose devices leave 3.13 um between the actives, the
18 poly contacts sit on nine rows between 1.47 and 3.78 um. The review also found a dfrbp_1 order
with seven breaks at the same width, where the restart search records eight.
