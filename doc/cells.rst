===============
detox row cells
===============

1. Cells
========

The row cells are built on the 6.30 um thick-oxide template of doc/template.rst with
sg13_hv_nmos and sg13_hv_pmos at L = 0.45 um. Cells with transistors come from the generator
(netlist, placement, symbolic grid, router, drawing), and no cell has a routine of its own. The
tap and the filler hold no transistors and are drawn from the template. The following table lists
the cells of this release, with the sizes that reports/cells.csv records.

============= ======================= ============ =========== ================ ==============
cell          function                size (um)    transistors pins             gate pitch (um)
============= ======================= ============ =========== ================ ==============
detox_inv_1   Y = !A                  1.44 x 6.30  2           A, Y             one gate
detox_inv_4   Y = !A, drive 4         3.84 x 6.30  2 (8 gates) A, Y             0.83
detox_nand2_1 Y = !(A & B)            2.40 x 6.30  4           A, B, Y          0.83
detox_nor2_1  Y = !(A | B)            3.84 x 6.30  4 (6 gates) A, B, Y          0.83
detox_buf_2   X = A, two stages       3.36 x 6.30  4 (6 gates) A, X             0.83, 0.83
detox_tiehi   HI = 1                  1.44 x 6.30  2           HI               one gate
detox_tielo   LO = 0                  1.44 x 6.30  2           LO               one gate
detox_dfrbp_1 D flip-flop, rising     14.88 x 6.30 28          CLK, D, RESET_B, 0.83 and 1.34
              CLK, RESET_B low clears                          Q, Q_N
detox_tap     NWell and substrate     1.92 x 6.30  0           none             none
              ties
detox_fill_1  one site of rails and   0.48 x 6.30  0           none             none
              wells
============= ======================= ============ =========== ================ ==============

Every cell also has the supply pins VDD and VSS on its rails.

2. Sizing
=========

The following table gives the device widths of each cell and the reason for them.

============= ======================== ======================== ===========================================
cell          NMOS (um)                PMOS (um)                reason
============= ======================== ======================== ===========================================
detox_inv_1   0.75                     1.80                     reference drive, rise and fall equal
detox_inv_4   4 x 0.75                 4 x 1.80                 four inv_1 in parallel fingers
detox_nand2_1 1.50 + 1.50 in series    1.80 + 1.80 in parallel  each stack as strong as inv_1
detox_nor2_1  0.75 + 0.75 in parallel  3.60 + 3.60 in series,   each stack as strong as inv_1
                                       2 fingers each
detox_buf_2   0.75, then 2 x 0.75      1.80, then 2 x 1.80      inv_1 driving an inverter of twice the drive
detox_tiehi   0.75, diode              1.80, holds HI           widths of inv_1, so one column holds both
detox_tielo   0.75, holds LO           1.80, diode              widths of inv_1, so one column holds both
detox_dfrbp_1 0.75 each                1.80 each                one width a side, so every neighbour can share
============= ======================== ======================== ===========================================

The inv_1 NMOS is close to that of the kit's 1.2 V inv_1 NMOS (0.74 um), so that an inv_1 loads
its driver about as lightly. The PMOS is 2.4 times wider, because the on-current per um of
sg13_hv_nmos is 2.43 times that of sg13_hv_pmos at 3.3 V (0.534 and 0.220 mA/um in
benches/idsat.sp at the typical corner, 25 C), so rise and fall currents are about equal. Wider
inv_1 devices would cost no area, because the cell width is set by the contacted gate pitch and
the bands have a fixed height, but they would raise the input capacitance and the switching
energy of the smallest drive.

The series NMOS of nand2_1 are twice as wide as the inv_1 NMOS, so the pull-down of the stack
equals that of inv_1. Its parallel PMOS keep the inv_1 width, so one PMOS alone matches the
inv_1 pull-up. nor2_1 is the dual: its parallel NMOS keep the inv_1 width, and its series PMOS
are twice the inv_1 PMOS, 3.60 um each. The PMOS band holds 2.90 um, so each is drawn as two
fingers of 1.80 um, and every P diffusion is contacted. Two of its four columns have no NMOS,
and its 0.75 um NMOS end far enough below their poly that every gap takes the contacted pitch,
so nor2_1 is 3.84 um wide against 2.40 um for nand2_1 (reports/cells.csv of this landing). With
a fixed 0.86 um gap beside an empty side it was 4.32 um. inv_4 is four inv_1 drawn as four fingers of each device
that share their diffusions. The output stage of buf_2 is drawn as two fingers of each device with the widths
of inv_1, so all fingers of one side are equally wide and share their diffusions.

The tie cells hold their output through one device whose gate is tied to a diode-connected device
of the other type. In tiehi the NMOS has its gate on its own drain (net low), which settles near
VSS and holds the PMOS on, and HI is the PMOS drain. tielo is the mirror image with LO on the NMOS
drain. The output pins reach no gate, so a tie net never carries a gate oxide straight to a rail,
and the gate-to-drain tie is wired by the generator's router.

3. dfrbp_1
==========

dfrbp_1 is a master-slave flip-flop of transmission gates and clocked feedback, with the reset
built into one NAND of each latch. The master is transparent while CLK is low and the slave while
CLK is high, so Q takes D at the rising edge. The following table lists its stages.

============================ ============ ================================================
stage                        output       devices
============================ ============ ================================================
clock inverters              clkb, clkp   2 inverters
master transmission gate     m1           N on clkb, P on clkp, open while CLK is low
master NAND                  m2           !(m1 & RESET_B), 2 N in series, 2 P in parallel
master feedback              m1           inverter of m2 in series with clkp (N), clkb (P)
slave transmission gate      s1           from m2, N on clkp, P on clkb, open while CLK is high
slave inverter               s2           !s1
slave feedback               s1           !(s2 & RESET_B) in series with clkb (N), clkp (P)
output inverters             Q, Q_N       Q = !s1, Q_N = !s2
============================ ============ ================================================

With RESET_B low, m2 and s1 are forced high by their NANDs (s1 through the slave gate while CLK is
high and through the feedback while CLK is low), s2 and Q are low and Q_N is high. m1 is driven by
D while CLK is low and by the master feedback (to 0) while CLK is high. Every storage node is
therefore driven in reset, whatever CLK and D do, which the die's standby state relies on. The
storage nodes m1, m2, s1 and s2 are named in cells/dfrbp_1.func beside the Liberty function. The
stack nodes na, mx, my, sp, sn1 and sn2 sit between two devices and are not storage nodes.

All devices have the inv_1 widths. The clocked feedback never fights the transmission gates, so
it needs no weak devices, and one width on each side lets every pair of neighbours share a
diffusion where their nets allow. The placer finds an order with eight diffusion breaks (four a
side) by fixed-seed restarts, because the cell has fourteen columns. Its gaps take 0.83 um and,
at a break, 1.34 um. No gap of dfrbp_1 has an uncontacted diffusion on both sides, so it does not
use the 0.70 um pitch. The cell is 14.88 um (31 sites) wide, 1.07 times the width of the
kit's 1.2 V dfrbp_1 (13.92 um), and it routes with full contact stacks.

4. Layout of generated cells
============================

4.1 Placement
-------------

Devices of ng fingers are split into fingers of w / ng with alternating source and drain. Each N
finger is paired with a P finger on the same gate net to form a gate column, and a finger with no
partner has a column of its own. The columns are ordered so that neighbouring fingers share a
diffusion, which is an Euler path through the N and P diffusion graphs with one common gate
order. For up to eight columns every order is tried, with the best flip of each side found by
dynamic programming, and beyond eight the search starts 64 times from random orders of a fixed
seed (1) and improves each by moving one column at a time. The order with the fewest diffusion
breaks wins, then the narrowest, then the one with the fewest nets across its busiest gap, then
the shortest wiring. The breaks, and for a restarted search the seed and the restart count, are
recorded in reports/cells.csv.

When a placement does not route with any of the three contact-stack policies of section 4.2,
the next placement in the placer's order is routed, up to six placements. The order ranks the
orders of two pairings of the fingers together by the same keys: the pairing in netlist order,
and one in which each N finger takes the last unused P finger of its gate net (in dfrbp_1 the two
RESET_B fingers of each side meet the other partner). A placement that draws the same columns as
an earlier one, or their mirror image, is skipped. The rank of the placement that routed is
recorded in reports/cells.csv, and every cell of this release routes at its first placement. A
series stack of three PMOS in 2.7 um fingers over three parallel NMOS of 1.21 um
(tests/cases/route_wide_stack_n.spice) routes at its third placement, and with NMOS of 0.75 um,
which are clear of the P-only columns' poly, at its first.

Two neighbouring fingers share a diffusion when they meet on the same net with the same width.
Fingers of unequal width are separated by a break, because a width step next to a gate would need
rules of its own. A shared diffusion whose net is no port, drives no gate and has no other source
or drain is left without contact, and its gates sit at the uncontacted pitch of 0.70 um. A
contacted diffusion takes the contacted pitch of 0.83 um. N and P gates of a column share one x,
so a gap takes the larger pitch of its two sides. A break takes 1.34 um (two contacted ends and
Act.b), and a side with a device facing one without takes 0.86 um, which keeps Gat.d between the
neighbouring active and the poly of the other column. The poly of a column without a device on a
side is routed no closer to that side's rail than the band's inner edge, less half the cell's
longest gate. A device whose active ends Gat.d short of that (up to 1.205 um of NMOS or 2.605 um
of PMOS when no gate is longer than 0.45 um) is clear of it at any x, so the gap takes the
contacted pitch of 0.83 um.

Every gate is drawn at the length of its device in the netlist. A column whose longest gate
exceeds the template's 0.45 um moves its neighbours, its contacts and its diffusion ends out by
half the excess on each side, and routed GatPoly in a column is no wider than its shortest gate,
so that it never widens a gate of that column (a 0.40 um PMOS under a 0.45 um NMOS). Gates are
centred on the 5 nm grid, so a length must be a multiple of 10 nm, and another length (0.455 um)
is refused with the netlist's file and line.

Each finger's active sits at the rail side of its band, the N active from 0.31 um above VSS and
the P active up to 0.31 um below VDD. A narrow device therefore leaves the middle of the row free
(3.13 um between an inv_1 NMOS and PMOS, against the 1.28 um channel between the bands), and its
source reaches the rail on the shortest strip. The N and P gates of a column are joined across
the middle, mostly in GatPoly.

4.2 Routing and drawing
-----------------------

The contacted diffusions are contact stacks at the Cnt.b pitch under a Metal1 strip. The router
joins the strips to the rails and to each other, joins N and P gates in GatPoly, and places a poly
contact only where a route changes layer, at least Cnt.e from every active that faces it. Metal2
is used on the site tracks only and is an obstruction in the LEF, and a Via1 is only placed where
its Metal1 and Metal2 pads stay inside the trimmed edge margins. Clock nets are routed first: the
ports whose names begin with CLK and the outputs of the inverters that they drive (clkb and clkp of
dfrbp_1). Each signal pin is a Metal1 strip of 0.21 um on a Metal2 track, two horizontal tracks
long, so a Via1 can land at either crossing. A slot for a pin is chosen at the cost of what its
strip meets, like any step of a route, and a turn on one layer costs two grid steps, so that wires
keep to their tracks.

Where two shapes of one net lie closer than their spacing rule, the router fills the gap between
them, because the kit's deck would flag the notch, and a Metal1 or Metal2 piece under its least
area (M1.d, Mn.d) is lengthened along its column on the side that meets fewer other nets. A cell is first routed with full
contact stacks. If that fails, the stacks of VSS in the N band and VDD in the P band stop one
half-pitch (0.21 um) short of the channel, and then every stack does, which frees a channel track
at the cost of at most one contact each (design review D5). The stack policy that routed is
recorded in reports/cells.csv, and every cell of this release routes with full stacks.

A terminal with no grid node, or a node still over capacity after the router's 60 iterations
(`detox cells --iterations N` sets another count), fails an attempt. A cell is refused when every
attempt has failed, and no GDS is written for it. The refusal counts the placements, attempts and
passes in all. The router's state is kept in build/route/CELL.json, and `detox why CELL` lists
every attempt with its placement, stack policy, passes and outcome, and each node that the
closest attempt left contested with the nets that claim it and the mechanism of each (its own
wire, the spacing to its wire or a via-pad keep-out). The closest attempt is the one with the
fewest terminals without a node, then the fewest contested nodes, then the earliest.

After routing, the generator counts the gates that each connected piece of routed GatPoly joins
and refuses a cell where one piece joins more than two. Shapes on Activ, GatPoly, Cont, Via1 and
non-rail metal are trimmed to half their spacing rule from the cell edge. NWell, pSD and the
rails run to the sides, so that abutted cells share one well, one implant and one rail.

The trimmed shapes of each net on GatPoly, Metal1 and Metal2 are then held to the width and
area rules of their layer (Gat.a, M1.a, Mn.a, Gat.e, M1.d, Mn.d). A place that no square of the
rule width inside the net's shapes covers, such as a notch fill that overlaps its two shapes by
less than the width, or a piece under the least area, fails the attempt as a routing failure
does, so that such a layout is never written. A piece under its least area is lengthened during
routing until its whole union holds the area, also where a wider pad of the same piece already
stands past the lengthened wire.

A placement wider than the tap distance (37.92 um) is skipped, because its middle would lie
farther than LU.a and LU.b allow from the taps beside it, and a cell with no narrower placement is
refused with the file and line of its longest gate. A gate longer than the tap distance is
refused before placement.

4.3 LEF abstract
----------------

Each LEF pin is the Metal1 of its net, and all other Metal1 and all Metal2 are obstructions. A
signal pin carries the antenna figures of the drawn shapes on its net in um², ANTENNAGATEAREA
(model OXIDE1) as the GatPoly over Activ and ANTENNADIFFAREA as the contacted Activ outside
GatPoly, so inv_1 gives A 1.1475 and Y 0.8670. A zero figure is left out as in the kit's LEF,
which leaves the D of dfrbp_1, a transmission-gate source, with a diffusion area alone.

5. Tap and filler
=================

The tap cell holds the only ties of the row. The following table gives its ties and the hole in
its upper pSD, in um from the cell's lower left corner.

========== ====== ============== ============== ===========================================
shape      net    x              y              rule that sets the edge
========== ====== ============== ============== ===========================================
NWell tie  VDD    0.620 - 1.300  3.070 - 5.990  NW.e1 from the cell sides and the well edge
pSD hole          0.590 - 1.330  3.040 - 6.020  pSD.d1 around the NWell tie
substrate  VSS    0.185 - 1.735  0.310 - 1.830  NW.f1 from the well edge, pSD.c1 in its pSD
========== ====== ============== ============== ===========================================

The substrate tie's pSD stays 0.155 um inside the cell sides, so a neighbour's NMOS keeps pSD.d
and two taps side by side keep pSD.b. The upper pSD covers the cell from the well edge to 0.09 um
past the VDD edge, as in every other cell, except for the hole around the NWell tie. The hole is
closed below the VDD edge by a full-width strip 0.37 um high (pSD.i1 less pSD.d1), which holds
pSD.a in a row with no row above. A template whose strip would fall under pSD.a is refused.

The hole is kept off the VDD edge because a block places taps in neighbouring rows at any offset
of whole sites. A hole opened through the edge met the hole of a flipped tap in the row above,
and left a pSD strip 0.22 um wide (pSD.a) at an offset of two sites and a gap under pSD.b at one
site. With the hole closed, every cell covers the band 0.09 um either side of the VDD edge over
its full width, so a tap meets a tap, a generated cell or fill_1 in the other row at every offset
in the same way as those cells meet each other. The holes of two taps in neighbouring rows stay
0.56 um apart. Taps are placed at most 37.92 um apart (LU.a and LU.b). The filler is one site
wide and holds rails, NWell, pSD and ThickGateOx only.

6. Verification
===============

`signoff run signoff/detox.toml` judges these cells. In its run of 2026-12-21 05:51 UTC,
DRC, the abutment array of every pair and flip, LVS, extraction, LEF, originality and the rebuilt
views passed for all ten cells, and the four fault entries were caught: the top-rail fault by
the generator's refusal of inv_1, the swapped D and RESET_B of dfrbp_1 by lvs and by logic, and
the L1 keep-out by drc. Logic, Liberty, arcs and the setup bench of dfrbp_1 (doc/char.rst,
section 3) passed at the typical and slow corners on the Liberty and Verilog of `detox char`, and
the routed block (doc/block.rst) holds every row cell.

The rail-cluster check of klayout/rail_clusters.py counts a source or drain only beside a gate
that the kit's LVS would extract as sg13_hv_nmos or sg13_hv_pmos, and it takes the cells it
applies to from the library CDL, so a deleted gate cannot switch it off. As in KLayout's MOS
extractor, a gate is a transistor only where it divides its diffusion into exactly two source
and drain polygons, so a GatPoly that ends inside the Activ makes none. The check also fails a
cell whose VDD and VSS, or a rail and a signal pin, share one cluster. It passes on the six
cells with transistors and does not apply to the tap and the filler, whose subcircuits hold no
device.

Under the L1 patch (tests/faults/manhattan_keep_out.patch, applied to a copy) inv_1, nand2_1,
tiehi and tielo were drawn as before, buf_2 was routed differently and still passed signoff drc,
and dfrbp_1 failed it.
