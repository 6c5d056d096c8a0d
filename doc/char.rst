======================
detox characterisation
======================

1. Method
=========

`detox char --corner typ,slow` writes the Liberty of every row cell at each corner
(lib/CORNER/detox.lib) and the Verilog models (verilog/detox.v) from the netlists that
`signoff extract signoff/detox.toml` writes into build/extracted, because those are the netlists
that signoff simulates again. The corners, with their process, supply and temperature, are read
from signoff/detox.limits.toml. Each corner has one worker with one thread, and the two workers
run side by side. A worker runs ngspice on one deck after another in build/char/CORNER/, and each
deck holds a whole table, a whole search or one state. Every deck loads the model sections of its
corner as signoff does, sets the corner's temperature (ngspice would run at 27 C) and loads the
kit's compiled models from a .spiceinit that sets one thread.

A run fails when its log reports a singular matrix, failed gmin or source stepping, a transient
operating point, a time step too small, an error or a failed measure. Every deck connects the
cell's ports by the port list of the extracted .subckt line, by name, and refuses a deck in which
an input has no source, because an open input runs silently in a transient and a port slip gives
no warning at all.

The Liberty files, build/char/runs.csv and the Verilog are written only when every listed corner
succeeded. When a corner fails, the outputs that the run would have replaced are removed and named,
so that no Liberty of an earlier run stands beside the new ones. The readers refuse what they
cannot use, each with file and line: a LEF size that is not finite or not positive, a LEF block
without its END, a device value of the extracted netlist that is not a plain number (ngspice would
read 5,8e-17 as 8e-17 without a word), and a figure that ngspice prints as nan or inf. When ngspice
refuses a deck, the message names the included file and line that it refused beside the log.

2. Tables
=========

Delays are taken from 50% of the input to 50% of the output, slews from 20% to 80%, and the
input is a straight ramp whose full swing takes the slew divided by 0.6, as signoff's own driver.
The following table gives the axes of the tables.

=================== ===================================================== ================
axis                points                                                unit
=================== ===================================================== ================
input slew          0.02, 0.05, 0.1, 0.2, 0.5, 1, 2                       ns
output load         0.001, 0.003, 0.008, 0.02, 0.05, 0.1, 0.2 x drive      pF
constraint slews    0.05, 0.5, 2                                          ns, both pins
=================== ===================================================== ================

The drive is the number at the end of the cell's name (buf_2 drives 2). Each table carries its
own axes, and each template carries those of the first table of its shape, because yosys-abc
crashes on a table whose template has no index of its own (seen in the block's synthesis). Each table is one deck
that runs all 49 points, every run starting from the operating point of the held inputs. A run
lasts 50 ps, the full ramp, and 1.5 ns plus 60 ns per pF of load and drive (50 ns per pF for the
flip-flop), so no deck of the flip-flop lasts 20 ns. The maximum time step is a fiftieth of the
run, and the options are those of signoff's arcs runs (gear, reltol 1e-3, chgtol 1e-16, trtol
0.15, abstol 1e-9 of vdd). In the signoff run of this landing every delay and slew that signoff
simulated again lay within 0.15% of its table entry, the largest gap being 3 ps on a 2.05 ns
slew of nand2_1 at the slow corner.

Where several levels of the other inputs let an input through, the table holds the slowest at
each point. Internal energy is the energy that VDD delivers over the run, less the leakage over
the same time and less the load's C V^2 where the output rises, in pJ. Input capacitance is the
charge that the input's source delivers over its edge, divided by vdd, with the output loaded by
1 fF at the fastest slew, in pF.

3. Flip-flop
============

The clock and clear arcs of dfrbp_1 start from stored states. One slow run writes each state
(released clear, a first clock pulse where the edge must move Q, data at its level), and its end
voltages start every run of the table by nodeset. The following table lists the stored states
and what the measured edge does.

=============================== ============================= ==================================
table                           stored state                  measured edge
=============================== ============================= ==================================
CLK to Q rise, Q_N fall         D high, Q low, CLK low        CLK rises
CLK to Q fall, Q_N rise         D low, Q high, CLK low        CLK rises
RESET_B to Q fall, Q_N rise     Q high, CLK low or high       RESET_B falls, the slower of both
=============================== ============================= ==================================

Setup, hold, recovery, removal and minimum pulse width are searched in one ngspice session each:
a reference run at a generous time, the two ends of a bracket, then eight bisections, with the
times as a parameter of the deck that `alterparam` changes between runs. The first point of a
table starts from a bracket of -1 to 1.5 ns (0 to 2 ns for a width), each further point from the
previous point's result plus or minus 0.2 ns, and an end that does not hold widens the bracket
up to three times. The searches use gear and reltol 1e-3 without the tight charge and truncation
tolerances of the tables, because they only decide pass or fail and run about four times faster.

Every search deck starts as a flop in use does. RESET_B is released at 0.3 ns (for recovery and
removal it stays low until the constrained edge), a first clock pulse from 0.8 to 1.6 ns with 50 ps
edges stores the opposite of what the measured edge must store, and data moves at 2 ns to its level
at the measured edge. The 50% point of the measured clock edge lies at 5.5 ns plus half the
constrained ramp, so any time within 3 ns either way keeps the constrained edge after 2.5 ns, and a
bracket that leaves that room fails the search. The first pulse is needed because a clock edge
that stores a 0 leaves the master's feedback stack node (mx, between the clocked PMOS and the one
that m2 drives) near mid-rail, while an operating point of the cleared flop leaves it at its
leakage level close to vdd, from which the master captures a late rising D that a clocked flop
loses.

A time works when every output that should move passes 50% within 10% more than its delay at the
reference time and ends within 10% of its rail, and every output that should stand never crosses
50%. The following table lists the searches, with the state that the first pulse stores.

================== ========================= ====================================== ======================
constraint         stored by the first pulse stimulus after it                      Q
================== ========================= ====================================== ======================
setup, D rising    Q low, D low              D rises tau before CLK                 rises
setup, D falling   Q high, D high            D falls tau before CLK                 falls
hold, D rising     Q high, D high            D falls at 2 ns and rises tau after    falls and stays low
                                             CLK
hold, D falling    Q low, D low              D rises at 2 ns and falls tau after    rises and stays high
                                             CLK
recovery           Q low, RESET_B low        RESET_B rises tau before CLK, D high   rises
removal            Q low, RESET_B low        RESET_B rises tau after CLK, D high    stays low
width high         Q low, D low              D rises at 2 ns, CLK pulse of tau from rises
                                             2.5 ns
width low          Q low, D low, CLK left    D rises at 2 ns, low pulse of tau from rises at the end of
                   high                      2.5 ns                                 the pulse
================== ========================= ====================================== ======================

A pulse shorter than its ramp is a triangle that turns back before the rail, so a width search
never runs a clock that the driver could not make.

benches/dfrbp_1_setup.sp holds one point of these tables to a flop in use. scripts/dfrbp_1_setup.py
runs it as the command of the bench dfrbp_1_setup at each corner of signoff/detox.toml. The bench
clocks the extracted dfrbp_1 once with D low (CLK high from 2 to 4 ns), then moves D at the
Liberty's setup_rising rise_constraint at D and CLK slews of 2 ns, widened by 5% or 2 ps, ahead of
a CLK edge whose 50% point is at 12 ns. The row dfrbp_1_setup_rise_2ns requires Q at 90% of vdd or
more at 17 ns. The following table gives the point in the Liberty of this landing and the bench's
run in the signoff run of 2026-12-21 05:51 UTC.

================ ============== ============== ======================
corner           Liberty (ps)   run at (ps)    Q at 17 ns (% of vdd)
================ ============== ============== ======================
typ_3p30V_25C    109.0          114.4          100
slow_3p00V_125C  104.3          109.5          100
================ ============== ============== ======================

The clock pin carries the energy of clock edges that move no output, as internal power without a
`when`, rise and fall over the input slew. Each entry is the mean of two runs, with data and Q
held low and held high, and Q and Q_N loaded by the smallest load of the table. These runs do not
start from an operating point. Each one stores data by a clock pulse and moves the clock at
2.8 ns, 1.2 ns after the pulse's falling edge for a rising clock and 2 ns after its rising edge for
a falling one, and the energy is taken from that edge to the end of the run. An operating point
would reset the stack nodes that the last edge left charged, and in the typical run of this
landing that gave 5% more energy on a rising edge. Q and Q_N must stay within 10% of vdd of their
rails after the edge, or the run fails.

The CLK to Q arcs of Q hold only the energy that switching Q adds, that is the energy of the whole
edge less the clock pin's rise at the same slew, so that a tool that adds pin and arc power counts
a toggling flop once. The following table gives the clock energy of the Liberty of this landing
at an input slew of 0.1 ns beside the kit's sg13g2_dfrbp_1 at 1.2 V and its typical corner
(reports/kit_comparison.csv, the mean of its groups with D equal to Q).

================ ============ ============ ============
edge             typ (pJ)     slow (pJ)    kit (pJ)
================ ============ ============ ============
CLK rising       0.161        0.131        0.0106
CLK falling      0.226        0.183        0.0154
================ ============ ============ ============

A flop whose Q toggles every cycle at this point draws 0.263 pJ (CLK to Q rise) plus 0.161 pJ
and 0.226 pJ at the typical corner, so the arcs alone, as the Liberty held them before the clock
pin had power, were 35% low.

benches/clock_energy.sp is a second simulation of these tables. It runs the extracted dfrbp_1 in
one transient through eight clock edges at 0.1 ns with 8 fF on Q and Q_N, under the typical header
of the characterisation but with tighter tolerances (reltol 1e-4, a 10 ps step limit). The energy of
each edge is taken over 2.5 ns less the leakage of the quiet 0.4 ns before it. `make clock-energy`
runs it and scripts/clock_energy.py fails when the clock's rise or fall, or a CLK to Q edge with
the clock's rise added back, differs by more than 5% from the Liberty (reports/clock_energy.csv).
A factor of 2 or a rise and fall swapped, at 0.16 against 0.22 pJ, is far outside that. In the
run of this landing the four figures differed by +0.3% (rise), +2.3% (fall), -0.2% and -0.3%.

4. Leakage
==========

Leakage is read at a DC operating point with abstol and gmin at 1e-15, as the power that the
supply and every input source deliver. A combinational state sets each input at a rail and
confirms each output at the rail of its function. A state under the current tolerance times vdd
(3.3 fW at the typical corner) is written as zero, because the tie cells, whose only path holds
no voltage, read a few fW of either sign.

The twelve reachable states of dfrbp_1 (with RESET_B low, Q is 0) are written by a transient with
gear integration. The run is made a second time from the opposite rail on every storage node,
and each storage node must end on the same side both times, because a latch that was never set
tips to a rail by rounding. Leakage is then read at an operating point started by nodeset from
the final node voltages, because the end of a transient still carries the tails of switched
nodes. The storage nodes m1, m2, s1 and s2 (cells/dfrbp_1.func) must lie outside 10% to 90% of
vdd there, and Q and Q_N must be at their rails. Stack nodes between two off devices are not
checked, because they sit mid-rail in a correct state.

5. Results
==========

The following table gives figures of the Liberty of this landing: the rise and fall delays of
the first arc at an input slew of 0.02 ns and the smallest load of the table, and the mean
leakage of the states.

============= ========== ======================== ======================== ======== ========
cell          arc        typ rise / fall (ps)     slow rise / fall (ps)    typ (pW) slow (pW)
============= ========== ======================== ======================== ======== ========
detox_inv_1   A to Y     26.9 / 26.5              39.0 / 37.1              0.474    58.9
detox_inv_4   A to Y     24.2 / 23.8              34.4 / 32.7              1.882    233.9
detox_nand2_1 A to Y     34.0 / 26.1              50.5 / 38.6              0.613    68.1
detox_nor2_1  A to Y     54.0 / 70.4              80.2 / 99.2              0.857    158.2
detox_buf_2   A to X     99.4 / 102.9             140.3 / 155.6            1.415    175.9
detox_dfrbp_1 CLK to Q   385.9 / 308.9            577.1 / 464.9            4.089    593.0
detox_tiehi   none                                                         0        0
detox_tielo   none                                                         0        0
============= ========== ======================== ======================== ======== ========

build/char/runs.csv counts the ngspice analyses of each cell and corner. In the run of this
landing dfrbp_1 took 1,029 analyses at the typical corner and 1,139 at the slow one, and each of
the other cells 100 to 200.

6. Corners of the platform
==========================

The typical Liberty is the one that synthesis maps against, and the platform gives OpenROAD the
typical and the slow Liberty as two corners (CORNERS = typ slow), so that setup and hold are
reported at both (doc/block.rst). The slow corner loads the kit's worst-case resistor and
capacitor sections. These scale the kit's capacitor models but not the extracted wire capacitors,
which are plain capacitors in the netlist. In a run of this landing with every extracted wire
capacitor of nand2_1 scaled by 1.1 at the slow corner, the delay from A at an input slew of 0.02 ns
and the smallest load rose by 2.0% (rise) and 1.9% (fall), and at the middle of the table by 0.4%.

7. Verilog
==========

verilog/detox.v holds one module of each cell, written from the typical Liberty and the cells'
function files. Each delay of a specify block is the middle entry of its table, rise then fall,
and each timing check the middle entry of its constraint table. The clear of dfrbp_1 is written
as a path to Q falling and to Q_N rising.
