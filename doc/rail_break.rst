====================
detox vdd rail break
====================

1. Design
=========

detox_rail_break cuts the 3.3 V vdd rail of the pad ring into two segments and runs vss, iovdd
and iovss through (cells/rail_break.spice). It holds no device. The die places one between every
two vdd segments, so that the supply of each leakage array can be measured alone. `detox cells`
draws it with the pad-ring block generator (src/ring/rail_break.rs), 180 um tall like the kit's
sg13g2_io cells, with every ring rail at the position of the kit's sg13g2_Filler200 pins read
from the kit's io LEF. The following table lists the ports.

========== ============================================================
port       function
========== ============================================================
vdd_left   the vdd rail of the segment on the block's left side
vdd_right  the vdd rail of the segment on the block's right side
vss        ground of the ring, continued from side to side
iovdd      I/O supply of the ring, continued from side to side
iovss      I/O ground of the ring, continued from side to side
========== ============================================================

Each vdd end is a stub at its side of the block on every layer that carries vdd in the kit's
filler (Metal3 from y = 160 to 178 um, Metal4 from 140 to 155.8 um, Metal5 and TopMetal1 from 140
to 158 um), so that the extracted block holds the two facing rail ends of the cut. A Metal4 jog
joins each stub's Metal4 to its Metal3, and via arrays join the stub's other layers. vss, iovdd
and iovss run the block's whole width on every layer of the filler and are joined inside the
block into one net each, by a Metal4 jog from vss's Metal4 into its Metal3 between the stubs,
Metal3 bridges across the 2 um gaps between two bands of iovdd and of iovss, a Metal2 strap from
the lower iovss bands to the upper one, and via arrays wherever two layers carry the same net.
Cuts and lower-layer shapes stay at least a cut space from the sides, clear of the neighbouring
pads.

2. Width
========

The width is derived in code from the rules of the kit's DRC deck and rounded up to whole io
sites of 1 um. Each stub is as wide as the widest minimum width of the vdd layers and the landing
of each cut between two of them, and the stubs of one layer must stand that layer's space apart
(for Metal3 to Metal5 the wide-metal space Mn.f, because the rails are more than 10 um tall).
Every pad cell of sg13g2_io also carries NWell that reaches 0.62 um past each of its sides, in a
vdd-tied guard band (y = 166.23 to 167.77 um), an iovdd band (147.73 to 149.27 um) and a ring from
y = 5.38 um. The two pads beside the cut hold their vdd bands on different nets, so NW.b1 (1.8 um)
applies between them. The kit's deck never flags those two bands, because its connectivity does
not cut Activ at the gates, so the transistors of each pad join its vdd well to the substrate and
the two wells count as one net. The renamed label of the second pad changes nothing, since the
deck reads no labels. The block therefore keeps the distance itself. The following table gives
the terms.

================================================= ========== ==================================
term                                              width (um) from
================================================= ========== ==================================
pad NWell apart                                   3.04       NW.b1 1.8 + 2 x 0.62
Metal3, Metal4 or Metal5 stubs apart              3.88       2 x 1.64 + Mn.f 0.6
TopMetal1 stubs apart                             4.92       2 x 1.64 (TM1.a) + TM1.b 1.64
block                                             5          4.92 rounded up to io sites
================================================= ========== ==================================

A rail break narrower than five sites is refused by the generator. The NWell term alone would
allow four sites. tests/ring.rs runs the kit's own nwell rules (its DRC runner with the nwell
table) on arrays of sg13g2_IOPadVdd, a block and a copy of sg13g2_IOPadVdd whose vdd labels are
renamed. With blocks of three and four io sites that hold only their outline, the three-site
array has two NW.b1 markers, on the iovdd bands and on the lower wells, and the four-site array
none. The generated block of five sites has none. The same 0.62 um of every pad's vdd band is
held by a test against the generator's constant.

3. LEF view
===========

lef/detox_rail_break.lef is a macro of CLASS PAD SPACER on the kit's sg13g2_ioSite, 5 by 180 um,
so that OpenROAD's pad placement can place it between sg13g2_io cells. Its pins are the ring
rails, vdd_left and vdd_right as POWER stubs at their sides, vss and iovss as GROUND and iovdd as
POWER across the whole width. Every other metal shape is an obstruction.

4. Results
==========

benches/rail_ramp.sp runs the extracted block at each corner of signoff/die.toml. It puts 3.3 V
across the cut at DC and reads the current between the two ends, and it steps the right end from
0 to 3.3 V in 10 ns while the left end is held at the corner's supply through 1 kOhm, and reads the
largest excursion of the left end. The following table gives the figures of
`signoff sim signoff/die.toml rail_ramp` on the extracted block of this landing (2026-12-20
20:44 UTC) beside the specification's limits, and the sign-off's spec check reads the same.

====================================== ========= ========= ========= =========
figure                                 typical   slow      fast      limit
====================================== ========= ========= ========= =========
DC current between the ends (pA)       0         0         0         1
peak on the held end (mV)              0.940     0.940     0.940     10
====================================== ========= ========= ========= =========

The extracted block holds only wire capacitance, 2.848 fF of it between vdd_left and vdd_right,
so no DC current flows between the ends, and the capacitance does not change with the corner.
By hand, the step drives 2.848 fF x 3.3 V / 10 ns = 0.940 uA through 1 kOhm, which is 0.940 mV,
because the 12.7 fF on the held end and 1 kOhm settle in about 13 ps, far within the edge.
Across the cut in silicon, current can also flow from one pad's NWell guard band through the
substrate to the other's, which are two reverse-biased junctions of the pads and belong to the
pads' own leakage.

5. Sign-off
===========

signoff/die.toml judges the block with drc, lef, pex and the rail_ramp rows. Its lvs cannot
judge a cell whose schematic holds no device, so the item stands in signoff/pending under a
reason that starts with 'tool:'. klayout/ring_rails.py stands in for it (make check-ring): vdd_left
and vdd_right must be two nets, each reaching its own side and ending short of the other, vss,
iovdd and iovss must each be one net from side to side, and every ring-rail shape must lie on one
of the labelled nets.

The ring sample (klayout/ring_sample.py, die/ring_sample.spice) abuts sg13g2_IOPadVdd, clamp_rc,
rail_break, clamp_rc and sg13g2_IOPadVss, 365 by 180 um, two segments of the vdd ring whose
schematic names their vdd nets vdd_left and vdd_right. It passes the kit's DRC and signoff's lvs
(242 devices and 5 ports), with the kit pads read from the kit's CDL view of sg13g2_io, which
gives the gate diode of sg13g2_Clamp_N43N43D4R the size of the GDS where the spice view does not.
