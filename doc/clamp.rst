=================
detox rail clamp
=================

1. Circuit
==========

detox_clamp_rc is an RC-triggered clamp from vdd to vss for the pad ring (cells/clamp_rc.spice).
A resistor of 13 rppd segments from vdd to node rc and a cap_cmim from rc to vss form the
trigger. A thick-oxide inverter drives the clamp gate (node gate) from rc, and a wide
sg13_hv_nmos from vdd to vss conducts while that gate is high. On a slow supply ramp rc follows
vdd, the inverter holds the gate at vss and the clamp stays off. On a fast edge rc stays near
vss, the inverter pulls the gate up with vdd and the clamp conducts until rc has charged past
the inverter's switching point. A dpantenna diode from rc to vdd resets the trigger when vdd
collapses, so that a second edge soon after a fall is clamped as the first is. Without it rc
could only discharge through the 318 kohm resistor. The following table lists the ports.

====== ======================================================
port   function
====== ======================================================
vdd    clamped supply, 3.3 V
vss    ground, and the body of the resistor segments
iovdd  I/O supply of the pad ring, connected to no device
iovss  I/O ground of the pad ring, connected to no device
====== ======================================================

The following table lists the devices.

========== ============ =============================================== ==========================
instance   device       size                                            nets
========== ============ =============================================== ==========================
XR1..XR13  rppd         w = 0.5 um, l = 48 um each, in series           vdd to rc, body on vss
XC1        cap_cmim     w = 62 um, l = 50 um                            rc (top plate) to vss
XMP        sg13_hv_pmos w = 40 um in 4 fingers, l = 0.45 um             rc to gate, source on vdd
XMN        sg13_hv_nmos w = 10 um in 2 fingers, l = 0.45 um             rc to gate, source on vss
XMC        sg13_hv_nmos w = 336 um in 24 fingers of 14 um, l = 0.45 um  gate on gate, vdd to vss
XDR        dpantenna    w = l = 0.48 um                                 rc (anode) to vdd
========== ============ =============================================== ==========================

2. Sizing
=========

2.1 Trigger time constant
-------------------------

The time constant is computed by hand from the constants of the kit's ngspice models. The rppd
subcircuit widens the drawn width by 0.006 um and its r3_cmc model (parameter xw) by another
0.006 um, so a 0.5 um segment conducts over 0.512 um. Each end adds 35e-6 ohm m divided by the
width, 70 ohm at 0.5 um. The sheet resistance is 260 ohm/sq in the kit's typical resistor
corner, 234 ohm/sq in its best case and 286 ohm/sq in its worst case. The cap_cmim core has
1.5 fF/um2 in the typical capacitor corner (0.9 times that in the best case and 1.1 times in the
worst case) and 0.04 fF per um of edge. The hand values are taken at the models' nominal 27 C.
The temperature coefficients of the body (170e-6/K and 0.4e-6/K2) and of the ends (-950e-6/K)
move a segment by -0.9% at -40 C and +2.0% at 125 C.

benches/clamp_hand.sp loads the slow corner's model sections, and the typical and fast figures
come from the same deck with its three section names and its temperature changed as its header
says. It is run from benches/ by ngspice with the kit's own start-up file (SPICE_USERINIT_DIR set
to the kit's ngspice folder and PDK set to ihp-sg13g2). The following table gives the hand values
beside the values that it simulates at each corner's own temperature (25 C, -40 C with best-case
passives, 125 C with worst-case passives).

===================================== ========= ========= ========= ===========================
quantity                              typical   best case worst     from
===================================== ========= ========= ========= ===========================
sheet resistance (ohm/sq)             260       234       286       kit resistor corners
segment, hand (kohm)                  24.515    22.078    26.953    sheet x 48 / 0.512 + 140 ohm
segment, simulated (kohm)             24.507    21.876    27.489    benches/clamp_hand.sp
R, 13 segments, hand (kohm)           318.7     287.0     350.4
R, 13 segments, simulated (kohm)      318.6     284.4     357.4
C, hand (pF)                          4.659     4.194     5.124     3100 um2 x area capacitance
                                                                    + 224 um x 0.04 fF/um
C, simulated (pF)                     4.659     4.193     5.126     benches/clamp_hand.sp, AC
                                                                    at 1 kHz
tau, hand (us)                        1.485     1.204     1.795
tau, simulated R and C (us)           1.484     1.192     1.832
===================================== ========= ========= ========= ===========================

tests/clamp.rs holds a 48 um and a 4 um segment and the capacitor, simulated at the typical
corner and at the fast corner with best-case passives, within 0.2% of the hand formula with its
temperature terms.

2.2 On-time
-----------

After a fast edge, rc rises as 3.3 V x (1 - exp(-t / tau)). The clamp turns off when rc reaches the
inverter's switching point Vsw, so the on-time is about tau x ln(3.3 V / (3.3 V - Vsw)). The
inverter's PMOS is four times as wide as its NMOS, because it must charge the clamp gate within the
10 ns edge, while the NMOS only has to pull it down as slowly as rc rises. Vsw is the level at
which the inverter's output equals its input at a 3.3 V supply. A closer level is the input at
which the inverter's output falls to the gate voltage that gives 1 mA in the clamp device with
3.3 V on its drain. Both levels come from DC sweeps in benches/clamp_hand.sp. The following table
gives the hand on-times from the hand tau of section 2.1, beside the on-time of the clamp device
alone and the on-time of the bench (section 3).

===================================== ========= ========= =========
quantity                              typical   best case worst
===================================== ========= ========= =========
Vsw (V)                               1.672     1.653     1.716
on-time to Vsw, hand (us)             1.049     0.837     1.317
clamp gate at 1 mA (V)                0.699     0.650     0.724
inverter input at that gate (V)       1.717     1.700     1.768
on-time to that input, hand (us)      1.091     0.871     1.378
clamp device alone, drain probe (us)  1.111     0.882     1.429
bench figure on_time_us (us)          1.111     0.881     1.429
cell current above 1 mA (us)          1.266     1.109     1.473
===================================== ========= ========= =========

The hand on-time to the 1 mA input lies within 2% of the device's own on-time at the typical and
best-case corners and 3.6% below it at the worst case, where the hand tau leaves out the 2.0% of
the resistor's temperature rise. The drain-probe figures come from a copy of the schematic with
a zero-volt source in the drain of XMC, run under the bench at each corner (a scratch run, not
kept in the project). The bench's own figure (section 3) reads the clamp gate against the gate
voltage at which a reference device conducts 1 mA, and lies within 0.1% of the drain probe on the
schematic (`signoff sim --schematic` on a copy of the project's files, 2026-12-20 12:37 UTC).

The whole cell current stays above 1 mA 0.04 to 0.23 us longer than the device does. When the
clamp device falls through 1 mA, rc is still close to Vsw and the inverter's crowbar current keeps
the cell current above 1 mA. At that crossing at the typical corner the inverter carries 1.00 mA
and the clamp gate is at 0.27 V.

2.3 Fast-edge current
---------------------

20 ns after the edge starts, vdd has been at 3.3 V for 10 ns, rc has risen by less than 0.1 V
and the clamp gate is at 3.30 V at every corner (the scratch run of section 2.2). The clamp
device then conducts its on-current at a gate and drain voltage of 3.3 V, so the hand value is
the on-current per um times 336 um. benches/clamp_hand.sp gives the on-current of a 1 um device,
as benches/idsat.sp does, and of one 14 um finger of the clamp device. The following table gives
both with the hand clamp current beside the bench figure.

===================================== ========= ========= =========
quantity                              slow      typical   fast
===================================== ========= ========= =========
1 um device at 3.3 V (mA/um)          0.4043    0.5342    0.6607
hand, x 336 um (mA)                   135.8     179.5     222.0
14 um finger at 3.3 V (mA/um)         0.4254    0.5527    0.6710
hand, x 336 um (mA)                   142.9     185.7     225.5
bench figure fast_current_ma (mA)     143.1     186.1     226.2
===================================== ========= ========= =========

The 1 um device gives 1.5% to 5.0% less per um than a 14 um finger, and the hand value on the
clamp's own finger width lies within 0.4% of the bench. At the slow corner's own supply of
3.0 V the 1 um device gives 0.3438 mA/um, 115.5 mA for 336 um, so the specification's 100 mA
would still be met on a 3.0 V edge. A device of 240 um would give 102.1 mA at the slow corner
by the finger figure, 2% above the limit, so the clamp device is 24 fingers of 14 um.

2.4 Slow ramp and DC
--------------------

On the 1 ms ramp rc lags vdd by tau x 3.3 V/ms, 4.9 mV at the typical corner, so the inverter holds
the gate at vss. The cell current is then mostly the trigger capacitor's charging current, C x
3.3 V/ms, which is 15.4 nA at the typical corner by hand. The bench's peak of 16.7 nA lies at
0.11 ms, where vdd is 0.38 V. At DC rc sits at vdd, the gate at vss, and the leakage is the off
current of the clamp device and of the inverter's PMOS.

3. Testbench
============

benches/clamp_ramp.sp holds four copies of detox_clamp_rc, each fed by a vdd source of its own,
so that no source is altered between analyses. One source is a DC source at the corner's supply,
one a 0 to 3.3 V edge of 10 ns from 0 s, one the same edge followed by a fall of 10 ns at 2 us and
a second edge 0.5 us later, and one a 0 to 3.3 V ramp of 1 ms. iovdd is held at the corner's
supply and iovss at ground, so that no port floats in the extracted netlist. The current figures
are the currents that the copies' vdd sources deliver, which include the trigger capacitor's
charging current and the inverter's current.

The on-time is the clamp device's own. An extracted netlist gives no probe of the device's drain
current, so the deck sweeps a reference sg13_hv_nmos of the clamp device's size with 3.3 V on its
drain, finds the gate voltage at which it conducts 1 mA, and measures how long the clamp's gate
node (v(xedge.gate), which keeps its schematic name in the extracted netlist) stays above that
voltage. The cell current also holds the inverter's crowbar current near its switching point,
which kept the cell above 1 mA 0.04 to 0.23 us longer than the device (section 2.2), so that
time is printed as cell_on_time_us and judged by no row. The following table lists the figures.

=============== =========================== ================================== ===============
figure          analysis                    measurement                        limit
=============== =========================== ================================== ===============
leakage_na      operating point, gmin and   current at the corner's supply     at most 100 nA
                abstol 1e-15
fast_current_ma transient to 4 us, step     current 20 ns after the edge       at least 100 mA
                5 ns                        starts
on_time_us      the same transient          time from the edge's start until   at least 0.5 us
                                            the clamp gate last falls through
                                            its 1 mA level (gate_1ma_v, from a
                                            DC sweep of the reference device)
second_edge_ma  the same transient          current 20 ns after the second     at least 100 mA
                                            edge starts                        (project row)
slow_peak_ua    transient to 1 ms, step     largest current during the ramp    at most 1 uA
                1 us
=============== =========================== ================================== ===============

The specification's rows do not cover a second edge. signoff/die.toml adds the row
clamp_second_edge_current, because without the reset diode a second edge 0.49 us after a fall
drew 1.23 mA at the typical corner, 74.9 mA at the slow and 1.47 mA at the fast corner (schematic
runs of the design review, section 9 of the design review document).

A measure that finds nothing voids the run, because later lines of the deck use its result and
signoff refuses such a run. The run is also voided when the current or the clamp gate is still
above its 1 mA level at the end of the edge run, because the last fall would then be an earlier
one. Such cases were run on copies of the deck (on its first form a current threshold of 1 A and
a current threshold and end check of 0.5 uA, on its present form a reference current of 10 A and
a gate level of 5 V), and `signoff sim` voided every run of each.

Runs of the deck at a ten times finer step (0.5 ns, 0.1 us and a 0.1 mV sweep) moved every figure
by at most 0.04% at each corner on the schematic (`signoff sim --schematic` on a copy of the
project's files, 2026-12-20 12:37 UTC). The deck's first form, without the gate level and the
second edge, moved by at most 0.04% on the netlist extracted from the layout built at 12:02 UTC
too. The three corners took 3.1 s of wall time on the schematic and 25.7 s with the extraction
with wire resistance (`signoff sim`, 12:42 UTC, on six cores).

4. Results
==========

The following table gives the figures of `signoff run signoff/die.toml` of 2026-12-20 12:40 UTC
at commit 667d131 (signoff 1.6c, ngspice-45), measured by benches/clamp_ramp.sp on the netlist
that signoff extracts from the layout with wire resistance and capacitance. Every row holds at
every corner, the specification's four and the project's second-edge row. The leakage of each
corner is taken at that corner's supply, and the ramps and edges go from 0 to 3.3 V at every
corner.

=============== ============ ============ ============ ============ ============
corner          leakage (nA) slow-ramp    fast-edge    on-time (us) second edge
                             peak (uA)    current (mA)              (mA)
=============== ============ ============ ============ ============ ============
typ_3p30V_25C   0.0266       0.0185       183.3        1.151        174.6
slow_3p00V_125C 2.641        0.0226       141.4        1.472        136.0
fast_3p60V_m40C 0.0227       0.0173       222.3        0.918        210.7
limit           at most 100  at most 1    at least 100 at least 0.5 at least 100
=============== ============ ============ ============ ============ ============

In the same run the cell current stayed above 1 mA for 1.307, 1.517 and 1.149 us (typical, slow,
fast), and the reference device reached 1 mA at a gate voltage of 0.699, 0.724 and 0.650 V.

The same bench on the source netlist (`signoff sim signoff/die.toml clamp_ramp --schematic`,
2026-12-20 12:37 UTC on a copy of the project's files, with the reset diode) gave the figures below, which sections 2 and 3 compare
with the hand values. On the extracted netlist the fast-edge current is 1.2% to 1.7% lower and
the on-time 3.0% to 4.2% longer. A run of 12:14 UTC at commit 61d2b94, before the diode and the
split of the clamp device, that extracted capacitance alone gave 185.8, 143.0 and 225.5 mA, so
most of the drop in current comes with the wire resistance.

=============== ============ ============ ============ ============ ============
corner          leakage (nA) slow-ramp    fast-edge    on-time (us) second edge
                             peak (uA)    current (mA)              (mA)
=============== ============ ============ ============ ============ ============
typ_3p30V_25C   0.0311       0.0167       186.1        1.111        177.8
slow_3p00V_125C 2.633        0.0207       143.1        1.429        137.8
fast_3p60V_m40C 0.0713       0.0155       226.2        0.881        215.4
=============== ============ ============ ============ ============ ============

5. Layout
=========

The block is drawn by the block generator of `detox cells` (src/ring), not on the row grid. It is
180 um tall like the kit's sg13g2_io cells and 100 of the kit's 1 um io sites wide. The ring
rails are read at build time from the pins of sg13g2_Filler200 in the kit's sg13g2_io LEF and are
drawn over the block's whole width on every layer, so that the block continues the rails of any
kit cell beside it. The following table lists the rails as the kit's LEF gives them.

========= =========================================== ===============================
net       Metal3 to TopMetal1 (y, um)                 TopMetal2 (y, um)
========= =========================================== ===============================
iovss     7 to 32.5, 34.5 to 60, 126 to 134           8.5 to 31, 36 to 58.5, 127.5 to 132.5
iovdd     66 to 91.5, 93.5 to 119                     67.5 to 90, 95 to 117.5
vss       140 to 158 on Metal3, 160 to 178 above      none
vdd       160 to 178 on Metal3, 140 to 158 above      none
========= =========================================== ===============================

The filler leaves the pieces of each net apart, and the pads join them. The block joins them
itself, so that each port is one net: via patches 10 um wide at both sides join the layers of
each band, Metal4 jogs join the vdd and vss of Metal3 to the bands above, Metal3 bridges close
the 2 um gaps between bands of one net, and a Metal2 strap joins the upper iovss band to the
lower ones. Below Metal3 nothing is drawn within 3 um of either side, clear of the neighbouring
pads' guard rings and wells.

The devices are placed as follows.

============== ================================================================================
part           placement
============== ================================================================================
rppd segments  13 kit PCells at a 2 um pitch under the lower iovss bands, joined end to end in
               Metal1
cap_cmim       the kit's PCell in the iovdd bands, centred in x. Metal5 and TopMetal1 of the
               iovdd rails are cut 2 um round its plates, so iovdd crosses the block on
               Metal3, Metal4 and TopMetal2 there. The bottom plate leaves through a via stack
               in the gap below the iovdd bands, the top plate through one in the gap above
clamp device   24 fingers of 14 um at a 1.55 um pitch under the vss rail, in two groups of 12
               with a substrate tap on each side of each group, so that no diffusion lies more
               than 11.05 um from a tap (LU.b allows 20 um). Each source column goes up to vss
               on Via1 and Via2, and each drain column on a 0.8 um Metal2 strip to vdd
gate driver    NMOS under the vss rail and PMOS in its own NWell under the vdd rail, with their
               taps. The clamp gate is driven on Metal1 beside the clamp's poly bar
reset diode    the kit's dpantenna PCell in an arm of the driver's NWell, left of its
               ThickGateOx, with its anode on the rc strap
============== ================================================================================

The diffusion columns are 1.1 um wide, so each drain strip holds two columns of Via1 and carries
up to 19 mA of the fast-edge current (226 mA over 12 drains at the fast corner). The number of
groups is computed from LU.b by the generator.

6. LEF view
===========

The LEF view (lef/detox_clamp_rc.lef) is a macro of CLASS PAD POWER on the kit's site
sg13g2_ioSite, 100 by 180 um, with SYMMETRY X Y R90 as the kit's pads have. Its four pins (vdd,
vss, iovdd, iovss) are the rail rectangles on Metal3 to TopMetal2, and every other metal shape is
an obstruction. signoff's lef check holds the view true to the layout.
