================
detox test block
================

1. Design
=========

The test block places and routes every row cell through OpenROAD-flow-scripts on the project's
own platform. Its core (flow/block_core.v) holds an 8-bit LFSR with XNOR feedback, so that the
all-zero reset state lies inside the sequence, a 4-bit counter, and a 16-bit shift register fed by
the LFSR's top bit XOR the counter's top bit. The LFSR and the counter step while enable is high.
Every register is a flip-flop with an asynchronous clear, which synthesis maps onto detox_dfrbp_1.
The constant id outputs are tied off by detox_tiehi and detox_tielo. The wrapper (flow/block.v)
adds one explicit detox_buf_2 on serial_out, one detox_inv_4 on serial_out_n and one detox_nor2_1
on idle, which flow/keep.tcl marks as not to be touched, because timing-driven global placement
removes every buffer that synthesis maps and the resizer may swap the others. The following table
lists the ports.

=========== ========= ===================================================
port        direction function
=========== ========= ===================================================
clk         input     clock, 10 ns period (flow/block.sdc)
rst_n       input     asynchronous clear of every register, asserted low
enable      input     steps the LFSR and the counter
serial_out  output    last bit of the shift register, through detox_buf_2
serial_out_n output   the same bit inverted, through detox_inv_4
idle        output    high while enable and the serial bit are both low, detox_nor2_1
count[3:0]  output    counter
id[3:0]     output    constant 4'b0110
=========== ========= ===================================================

Inputs and outputs have an external delay of 20% of the period, inputs arrive with a slew of
0.1 ns, and every output drives 10 fF.

2. Platform
===========

`make platform` assembles the platform in build/platform/detox from the committed views (lef/, lib/,
verilog/) and the GDS that `make cells` writes, so it runs no characterisation and takes seconds.
Signoff's rebuilt check holds the committed views equal to fresh builds. The project's files are
copied into the folder and the kit's and the flow's files are linked where they lie, so a design
anywhere on the machine can include the folder's platform.mk (README, section "Running a design on
the platform"). The pad-ring blocks are left out, because they stand on the kit's io site. The
following table lists the folder.

========================== ============ ===========================================================
file                       kind         source
========================== ============ ===========================================================
config.mk, platform.mk     copy         flow/platform
make_tracks.tcl, pdn.tcl,  copy         flow/platform
tapcell.tcl
lef/detox.lef              merged copy  lef/detox_site.lef and the LEF of every row cell in lef/
lib/CORNER/detox.lib       copy         lib/, typ_3p30V_25C and slow_3p00V_125C
verilog/detox.v            copy         verilog/
gds/CELL.gds               copy         build/gds, every row cell
lef/sg13g2_tech.lef        link         the kit's technology LEF
setRC.tcl                  link         the flow's ihp-sg13g2 platform
detox.lyt                  edited copy  the flow's sg13g2.lyt, with its layer map by absolute path
========================== ============ ===========================================================

The platform gives the flow two corners (CORNERS), typ on the typical Liberty and slow on the slow
one. Synthesis maps against the typical Liberty alone (LIB_FILES), whereas every OpenROAD step
times both corners, clock tree synthesis and repair among them. The rows use detox_site (0.48 by
6.30 um). The following table gives the settings that shape the block.

==================== ====================================================================
item                 setting
==================== ====================================================================
tracks               Metal1 to Metal5 vertical on site centres (0.48 um pitch, 0.24 um
                     offset), horizontal on the cells' 0.42 um grid; TopMetal1 3.28 um,
                     TopMetal2 4.00 um
routing              Metal2 to Metal5, pins on Metal2 and Metal3
taps                 tapcell at 18.96 um in staggered rows, so that taps of one row are at
                     most 37.92 um apart (the row template's tap distance); detox_tap is
                     also the endcap at both ends of every row
power                Metal1 rails (0.30 um) and a VDD and a VSS strap of 0.70 um in Metal2
                     over each endcap column (0.10 to 0.80 and 1.12 to 1.82 um into the
                     tap), so that every rail is fed from both ends through two Via1
                     cuts; the tap holds no Metal2, and a strap over a logic cell would
                     meet the cell's own Metal2
fill and ties        detox_fill_1, detox_tiehi, detox_tielo; detox_buf_2 is the buffer
floorplan            core utilisation 50%, core margin 4.8 um, placement density 0.60
parasitics           the kit platform's layer RC and extraction rules, because the 3.3 V
                     cells share the kit's back end of line
metal fill           the kit platform's fill rules (FILL_CONFIG), applied only when a
                     design sets USE_FILL to 1, which the block does not
seed                 OR_SEED 1
==================== ====================================================================

3. Figures
==========

`make block` runs the flow, then `scripts/block.py check`, which fails unless every MACRO of the
platform's merged LEF (detox_tap and detox_fill_1 among them) is an instance of the final DEF,
and `scripts/block.py report`, which writes build/reports/block.csv. `make views` copies it to
reports/block.csv. Timing is by OpenSTA (flow/block_figures.tcl) on the routed netlist with its
parasitics and final constraints (6_final.v, 6_final.spef, 6_final.sdc), at each corner with that
corner's Liberty. Setup covers the setup and recovery checks, hold the hold and removal checks.
Utilisation is the area of every instance but fill over the core area, so taps and endcaps count.

The figures below come from the run of 2026-12-21 05:48 UTC (OpenROAD-flow-scripts with
OpenROAD 26Q2 and Yosys 0.69+post, OR_SEED 1, NUM_CORES 8, timing by OpenSTA 3.1.0), on the
platform's copy of the committed Liberty. The following table lists them.

========================= ============ =======================================================
figure                    value        note
========================= ============ =======================================================
core area                 7154.78 um2  13 rows of 182 sites, 87.36 by 81.90 um
utilisation               0.6500       4650.91 um2 of cells, taps included
tap distance, largest     36.48 um     neighbouring taps of one row, endcaps included
routed wire length        2505.4 um    143 nets, detailed-route violations 0
setup slack, typical      5.8507 ns    enable to idle, typ_3p30V_25C
hold slack, typical       0.3661 ns    chain[11] to chain[12]
setup slack, slow         5.8001 ns    enable to idle, slow_3p00V_125C
hold slack, slow          0.5673 ns    chain[5] to chain[6]
register setup slack      8.5881 ns    lfsr[4] to lfsr[0], typical
fmax, register paths      708.3 MHz    1 / (10 ns - 8.5881 ns), typical
========================= ============ =======================================================

The instances of that run are listed in the table below.

============= ========= ============= =========
cell          instances cell          instances
============= ========= ============= =========
detox_dfrbp_1 28        detox_tap     56
detox_nand2_1 53        detox_fill_1  828
detox_nor2_1  5         detox_tiehi   2
detox_inv_1   9         detox_tielo   2
detox_inv_4   4
detox_buf_2   10
============= ========= ============= =========

Signoff's routed check runs the kit's DRC and LVS on build/block/final.gds. In its run on this
block (2026-12-21 05:51 UTC) the deck found no violation, LU.a and LU.b included, and LVS passed. That check
leaves out antennas and density. The flow's own antenna check found no violation on the routed
wires, and the block carries no metal fill, so the kit's density rules are not met by it alone
and are left to the die.

Both corners read the one SPEF that OpenROAD extracts with the kit's rules, so the slow corner
slows the cells and not the wires. The worst setup path of both corners runs from the enable port
through detox_nor2_1 to the idle port, whose two external delays take 4 ns of the period, so fmax
is taken from register-to-register paths alone.

4. Checks of the figures
========================

`report` holds every figure to a second computation and fails on a mismatch, and tests/block.rs
runs the same code on small cases in tests/cases, with a case just past each limit. The following
table lists the checks, with the difference found in the run of section 3.

=================== ========================================================= ========== ==========
figure              second computation                                        tolerance  run
=================== ========================================================= ========== ==========
core area           rows x sites x site size from the DEF, against OpenROAD's 0.5%       0.00%
                    design__core__area
utilisation         LEF area of every instance but fill in the DEF over the   0.5%       0.00%
                    core area, against OpenROAD's utilisation metric, and
                    the instance count equal to OpenROAD's
wire length         sum of the routed segments of the DEF (vias and patches   1%         +0.02%
                    add none), against the detailed router's total
slack               required - arrival (setup, recovery) or arrival -         0.2 ps     met
                    required (hold, removal) on every reported path
worst slack         least path slack against OpenSTA's worst_slack            0.1 ps     equal
first arc           delay of the first cell arc of the worst setup path       2%         -0.25% at
                    (nor2_1 A to Y) and of the worst register path                       most
                    (dfrbp_1 CLK to Q) of each corner, against
                    scripts/liberty.py at the reported slew and load
tap distance        placements of the DEF against the template's 37.92 um     limit      36.48 um
parasitics          every driver without parasitics in OpenSTA drives no      exact      none
                    load
=================== ========================================================= ========== ==========

The Liberty lookup reads the table at the net's total capacitance, whereas OpenSTA times the arc
at the effective capacitance of the routed net, so the lookup reads a little high. At the dfrbp_1
points of the typical run of 2026-12-20 19:40 UTC, the table of the other edge lay 14% and 17% away, twice or half the slew 5%
to 10%, and twice or half the load 12% to 24%, so each of these slips failed the 2% check. Any line
of the OpenSTA output that the script does not know, a missing line, a missing file or a failed
tool run stops the report.

5. Comparison with the kit's cells
==================================

`make block-comparison`, outside CI, runs the same core (flow/block_core.v, without the wrapper's
buffer) through the flow's own ihp-sg13g2 platform with the kit's 1.2 V cells (flow/kit/config.mk)
beside the block that `make block` left, and writes reports/block_comparison.csv. Both runs use
flow/block.sdc, OR_SEED 1 and a core utilisation of 50%, at which the kit block routes with no
violation. Timing of the kit block reads the platform's sg13g2_stdcell_typ_1p20V_25C, the Liberty
that the flow synthesised against. Both sides count cells alike: every instance but fill (LEF
class CORE SPACER, the kit's decaps among them) and taps, which are counted apart. Each side passes
the checks of section 4 at its typical corner.

The following table gives the comparison of the runs of 2026-12-21 05:48 UTC (detox, NUM_CORES
8) and 05:51 UTC (kit, NUM_CORES 8), both OpenROAD 26Q2 and OR_SEED 1. The kit run places the core
alone, without the wrapper's three cells.

==================== ============ ============ =====
figure               detox        kit          ratio
==================== ============ ============ =====
core area            7154.78 um2  3293.14 um2  2.173
cells                113          68           1.662
taps                 56           0
fill                 828          166          4.988
utilisation          0.6500       0.5537       1.174
fmax, register paths 708.3 MHz    1483.7 MHz   0.477
==================== ============ ============ =====

The detox library has no XOR, XNOR or multiplexer, so the LFSR feedback and the counter are
built from nand2_1, nor2_1 and inv_1 (53, 5 and 9 instances, the wrapper's nor2_1 among them), where the kit uses 8 XOR and XNOR cells and
8 multiplexers. Each detox row is 6.30 um tall against the kit's 3.78 um, and dfrbp_1 takes
93.7 um2 against 49.0 um2 for the kit's sg13g2_dfrbpq_1. The kit library is tapless.
