=============
Design review
=============

1. Method
=========

Section 2 keeps the faults that the review of the plan reported before any design work, by
reviewers who had no part in the plan and were given only the request and the plan. Section 3
keeps a case from a second reading of the plan, with the short simulation that tested it. The
row template of the first landing departs from the plan's first-cut values, and a reviewer given
only the request, the plan and the change worked cases through it (section 4). Each finding below is a
fault shown with a failing case. Status "built" means the fix is in the project and its test or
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
     - the char line of reports/ci_times.csv
     - open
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
     - a deck with a floating node that must fail
     - open
   * - R5
     - high
     - An operating point of a cross-coupled pair settled at 1.49 V and 212 uA.
     - The divider is reset with the chain. Held states are written by a transient, and a
       storage node between 10% and 90% of vdd fails the run.
     - a char test on a latch with no initial state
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
     - benches/held_state_leakage.sp; row release:char:held_state_leakage
     - open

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
     - signoff drc between taps; the routed block
     - open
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
     - the routed block; row release:block
     - open
   * - D5
     - medium
     - Between the drain strips only two parallel Metal1 tracks fit in the 1.28 um channel, where
       the plan asks for three.
     - Where a cell needs a third channel track, its contact stacks stop one half-pitch short of
       the channel-side active edge, which frees rows at 1.89, 2.31 and 2.73 um. No cell of this
       landing needs it.
     - dfrbp_1; row release:cell:dfrbp_1
     - open
   * - D6
     - low
     - In the review's ngspice run of a 31-stage ring of schematic inv_1 (a scratch deck, not kept
       in the project) the ring drew 0.25 mA on average at the typical corner and 0.39 mA at the
       fast corner, over the 0.30 mA that a 0.30 um rail carries at the kit's 1 mA/um when it is
       fed from one end.
     - The ring block is strapped to its supply at both ends.
     - the die; row release:die
     - open
