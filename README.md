# detox

detox generates 3.3 V thick-oxide row cells for IHP SG13G2 from transistor netlists. Each cell is
placed and routed on a symbolic grid by the tool's own negotiated-congestion router and written as
GDS, LEF and CDL. Later stages characterise the cells after extraction, route them in an OpenROAD
block and assemble a shuttle test die whose standby leakage is predicted from the cells' Liberty.
The row template is derived from the kit's rule values (doc/template.rst).

## Set-up and use

Two commands, `make` and `make check`, do all the set-up on a fresh machine, from the project's root.
They are listed below with the targets for the kit comparison and the pictures:

| command               | what it does |
|-----------------------|--------------|
| `make`                | builds the tool, generates every cell into build/ (GDS, LEF, CDL, routing states, cells.csv), extracts them with `signoff extract`, characterises them (Liberty and Verilog, about 9 minutes), writes kit_comparison.csv, fo4.csv, clock_energy.csv and pad_leakage.csv, places and routes the test block, and writes the ring sample |
| `make check`          | runs the unit tests, the rail-cluster check, the ring-net check of rail_break and the ring sample, `signoff run signoff/detox.toml` (the row library, whose routed check takes the block, with the setup bench of dfrbp_1 at both corners) and `signoff run signoff/die.toml` (the pad-ring blocks and the ring sample, with the benches of the clamp and the rail break at three corners) |
| `make char`           | extracts the cells and writes build/lib/CORNER/detox.lib and build/verilog/detox.v at the typical and slow corners |
| `make kit-comparison` | writes build/reports/kit_comparison.csv, each cell beside the kit's 1.2 V cell of the same function, after `detox char` |
| `make fo4`            | writes build/reports/fo4.csv, the FO4 delay of inv_1 from the typical Liberty and from an ngspice chain, after `detox char` |
| `make pad-leakage`    | writes build/reports/pad_leakage.csv, the DC current of the kit's power and analog pads at the three corners of the die, from the converted CDL view (doc/die.rst) |
| `make clock-energy`   | runs benches/clock_energy.sp on the extracted dfrbp_1 and writes build/reports/clock_energy.csv, failing when the typical Liberty's clock energy differs from it by more than 5% (doc/char.rst, section 3) |
| `make io`             | writes build/io/sg13g2_io.spice, the kit's sg13g2_io library read from its CDL view, for the schematics that hold kit pads |
| `make ring-sample`    | writes build/ring/detox_ring_sample.gds, sg13g2_IOPadVdd, clamp_rc, rail_break, clamp_rc and sg13g2_IOPadVss abutted (two segments of the vdd ring), which die.toml judges against die/ring_sample.spice |
| `make platform`       | assembles the flow's platform in build/platform/detox from the committed LEF, Liberty and Verilog and the cells' GDS, without characterisation (section "Running a design on the platform") |
| `make block`          | assembles the platform in build/platform/detox, runs OpenROAD-flow-scripts on the test block of every row cell into build/block/final.odb and final.gds, checks that every row cell is placed and writes build/reports/block.csv (doc/block.rst) |
| `make block-comparison` | runs the block's core through the flow's own ihp-sg13g2 platform with the kit's 1.2 V cells and writes reports/block_comparison.csv beside the block that `make block` left (not part of CI) |
| `make pictures`       | renders the GDS of every cell that was built, even when another cell was refused, with the kit's layer colours into build/pictures/CELL.png (not committed) |
| `make bench`          | generates each cell alone and writes its wall time, peak memory and route iterations to reports/generator_bench.csv (not part of CI) |

The tool itself is `build/target/release/detox`:

    detox template [--rst]                              the row template and the rules behind it
    detox cells [--only inv_1,tap,fill_1,clamp_rc,rail_break] [--writer gds21|klayout] [--iterations 60]
    detox why CELL [--out build]                        why a cell did not route, from build/route/CELL.json
    detox char --corner typ,slow [--only ...]           Liberty and Verilog from build/extracted (doc/char.rst)
    detox io-netlist [--cdl PATH] [--out PATH]          the kit's sg13g2_io CDL as SPICE, into build/io/sg13g2_io.spice

`detox cells` reads each netlist in cells/ on its own, or only those that `--only` names, and
gives each cell its own verdict. A cell is refused when its netlist does not read, when it cannot
be placed or routed, or when its ports differ from the drawn ones. A refused cell is named with the
reason on stderr and loses the views that an earlier run left of it. Every other cell is still
written, and the command exits non-zero at the end. The library CDL, build/cdl/detox.cdl, is
joined from the CDL of each built cell in build/cdl, so an `--only` run leaves the entries of the
other cells in place.

The netlist reader refuses, with the file and line, a subcircuit without `*.PININFO`, a port
without a direction, a signal port given as B or a rail not given as B, a body off its device's
rail (VSS for sg13_hv_nmos, VDD for sg13_hv_pmos), two devices of one name, `m` above 1 and a
length or width off the 5 nm grid. Every other reader of the project refuses a number that is not
finite, a negative size and a group without its END, naming the file and line, and every limit of
a check fails on a NaN. Gates are drawn at their netlist length. A cell that does not
route at its first placement is routed at the next ones of the placer's order, up to six, before
it is refused, and `detox why` lists every attempt (doc/cells.rst, section 4).

After a change that moves a committed view (lef/, lib/, verilog/, doc/template.rst,
reports/cells.csv, reports/kit_comparison.csv, reports/fo4.csv, reports/clock_energy.csv,
reports/pad_leakage.csv, reports/block.csv), `make views`
copies the fresh build over it, and signoff's rebuilt check holds the two equal. The platform is
assembled from the committed views, so `make views` runs the block after the copy.

The kit comparison reads the cells' LEF and typical Liberty and the kit's sg13g2_stdcell LEF and
its typical Liberty (sg13g2_stdcell_typ_1p20V_25C) under `$PDK_ROOT`. A cell matches the kit cell
of the same short name (inv_1 and sg13g2_inv_1), and the area ratio is the detox area over the kit
area. Delay, output slew and switching energy are read on the first timing arc of the first output
(CLK to Q for the flip-flop) at an input slew of 0.1 ns and a load of 10 fF, interpolated
bilinearly in each library's own table. Delay and slew are the worse of rise and fall, and the
energy is the mean of the arc's rise_power and fall_power. The clock columns of the flip-flop are
the clock pin's rise_power and fall_power at the same slew, with data equal to Q and the clear
released, the mean of Q high and Q low (the kit gives a group for each state). The input capacitance is that of the
first input, and the leakage is cell_leakage_power, or the mean of the leakage_power entries when
a cell has none. A table point outside a table is an error, never an extrapolation. A cell without
a counterpart keeps empty kit columns and a reason, and so does a figure that a cell does not have
(tap and fill cells have no pins, tie cells no arc). detox_tap has no counterpart, because the
kit's library is tapless.

The FO4 report predicts the delay of inv_1 at a fan-out of four from the typical Liberty. Each
stage drives four inputs of inv_1 (four times the capacitance of A), and its input slew is the
output slew of the stage before, iterated until both slews move by less than 0.01 ps. The second
figure is an ngspice transient of seven extracted inv_1 in a chain, under the model header and
.spiceinit of `detox char` at the typical corner, measured at the fourth stage. Each output is
loaded by four inv_1 inputs, and each of the three side loads drives four inv_1 of its own, because
a side load with an open output switches fast and made the stage 5% to 8% slower through its
Miller charge. A test holds the Liberty rise, fall and mean within 10% of the chain, the tolerance
of the specification for the ring prediction. The report also gives the kit's sg13g2_inv_1 from its
own Liberty for reference. The chain takes 10 s to 22 s, depending on the load of the machine, so
`make fo4` is part of `make check`.

The pictures show NWell, pSD, Activ, GatPoly, Cont, Metal1, Via1, Metal2, the pins and labels and
the cell boundary, 800 pixels tall, and are meant to be looked at before a cell's numbers are read.

The test block is placed and routed on a platform that `make platform` assembles in
build/platform/detox from the kit's technology LEF, the committed LEF (merged), Liberty and
Verilog, the cells' GDS, and the project's config.mk, platform.mk, make_tracks.tcl, pdn.tcl and
tapcell.tcl under flow/platform. The flow's RC values (setRC.tcl, rcx_patterns.rules) and KLayout layer map are read from its own
ihp-sg13g2 platform, because the 3.3 V cells share the kit's metal stack. The flow's own `make lvs`
is not used, because signoff's routed check makes DRC and LVS of the block.

The pad-ring blocks (clamp_rc and rail_break) are not drawn on the row grid. `detox cells`
builds them with the block generator of src/ring, 180 um tall and a whole number of the kit's 1 um
io sites wide, with the ring rails at the positions that the kit's sg13g2_io LEF gives the
sg13g2_Filler cells' pins. The rppd resistors and the cap_cmim capacitor are drawn by the kit's
PCells through klayout/pcells.py. doc/clamp.rst is the clamp's datasheet and doc/rail_break.rst
the rail break's, whose width of five io sites is derived from the kit's rules.

The schematics that hold kit pads (die/ring_sample.spice) read the kit's CDL view of sg13g2_io,
as SPICE that `detox io-netlist` writes at build time, because the kit's spice view gives the
gate diodes of the pads' clamps other sizes than its CDL (every one 0.48 by 0.64 um, where
sg13g2_Clamp_N43N43D4R has 0.48 by 0.48 um in the CDL and the GDS) and leaves out the ptap1
ties. The netlist is the kit's content, so it is generated into build/io and never committed.
Every device keeps its kind, size and nets, and becomes an instance of the kit's ngspice
subcircuit with the parameters that the subcircuit declares:

| CDL line                                                    | written as                                     | kept                  | dropped                                              |
|-------------------------------------------------------------|------------------------------------------------|-----------------------|------------------------------------------------------|
| M of sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos | X instance of the model                        | w, l, ng, m           | none                                                 |
| D of dantenna or dpantenna                                  | X instance of the model                        | w, l                  | a and p, which must equal w l and 2 (w + l), and m=1 |
| R with `$[res_rppd]` and `$SUB`                             | X instance of rppd, the `$SUB` net as its body | w, l, b, ps, trise, m | the resistance, which the model computes             |
| X of ptap1                                                  | X instance of ptap1                            | r, w, l               | A and Perim, checked as a and p                      |
| X of a subcircuit, with or without `/`                      | plain call                                     | none                  | the `/`                                              |

M, D and R instances are named after their CDL line with an X in front (MN0 becomes XMN0). The CDL
declares sub! global in a comment, and the netlist declares it with `.global`, so that every
subcircuit shares one substrate net, which a deck ties to ground. The reader refuses, with the file
and line, an element kind, a device model or a `$` parameter that it does not know, a parameter
that the model does not declare, an R line without its `$SUB` body, a continuation line with
nothing to continue, a `*.SCALE` other than METER, a value with the suffix M under `*.MEGA` (mega
in the CDL, milli in ngspice), a call of a subcircuit that the file does not hold or with the wrong
number of nets, and a line that it cannot read. It writes through a temporary file, and a refused
or missing CDL removes the netlist of an earlier run.

The lvs of signoff judges the ring sample against this view. klayout/ring_rails.py
(`make check-ring`) stands in for the lvs of rail_break, which holds no device and stays in
signoff/pending, and it also holds each ring rail of the sample to one net from side to side,
with the two vdd ends of the cut apart.

The other commands of the specification (verify, die) are not written yet and stand as
`release:` rows in signoff/pending.

## Running a design on the platform

The platform of the test block can place and route any design. `make platform` assembles it in
build/platform/detox from the committed LEF, Liberty and Verilog and from the GDS that `make cells`
writes, and runs no characterisation, so it takes seconds once the tool is built. The folder holds
copies of the project's files and links to the kit's technology LEF and the flow's setRC.tcl, so it
does not depend on the clone's other files. A design's config.mk includes the folder's platform.mk,
which sets PLATFORM to detox and PLATFORM_DIR to the folder, and the flow runs from the design's own
folder:

    export PDK_ROOT=/opt/pdk FLOW_HOME=/opt/orfs/flow
    make -C /path/to/detox platform
    cd /path/to/design
    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/config.mk WORK_HOME=$PWD/work NUM_CORES=3 finish

The routed design is written to work/results/detox/DESIGN_NAME/base (6_final.gds, 6_final.odb).
A config.mk for the gcd example of OpenROAD-flow-scripts, with an SDC of the user's, reads:

    include /path/to/detox/build/platform/detox/platform.mk

    export DESIGN_NAME      = gcd
    export VERILOG_FILES    = $(FLOW_HOME)/designs/src/gcd/gcd.v
    export SDC_FILE         = /path/to/design/constraint.sdc
    export CORE_UTILIZATION = 40

The following table lists the variables that a user sets or that platform.mk sets.

| variable                   | set by               | value |
|----------------------------|----------------------|-------|
| `PLATFORM`, `PLATFORM_DIR` | platform.mk          | detox, and the folder that holds platform.mk |
| `DESIGN_NAME`              | config.mk            | the top module |
| `VERILOG_FILES`            | config.mk            | the design's Verilog |
| `SDC_FILE`                 | config.mk            | clocks and port timing |
| `CORE_UTILIZATION`         | config.mk            | cell area over core area in percent (50 for the test block) |
| `CORE_MARGIN`              | config.mk, if needed | space between core and die edge in um (4.8 for the test block) |
| `PLACE_DENSITY`            | config.mk, if needed | 0.60 unless set |
| `USE_FILL`                 | config.mk, if needed | 1 adds the metal fill of the kit platform's fill.json |
| `PDK_ROOT`, `FLOW_HOME`    | the shell            | the kit and OpenROAD-flow-scripts |
| `WORK_HOME`, `NUM_CORES`   | the command line     | the folder of logs and results, and the threads of each tool |

Synthesis maps against the typical Liberty, and OpenROAD times the typical and slow corners. A
flip-flop without a clear is mapped onto detox_dfrbp_1, whose RESET_B the flow ties high through one
detox_tiehi each. The platform links the kit's and the flow's files by absolute path, so it must be
assembled again after `$PDK_ROOT` or `$FLOW_HOME` moves.

## Tools the project needs

| tool | used for |
|------|----------|
| Rust (cargo), with the crates gds21, clap, serde_json and toml | the generator |
| KLayout's Python modules `klayout.db` and `klayout.lay` | the GDS fallback writer, the kit's rppd and cmim PCells, the ring sample, the rail-cluster and ring-net checks, the XOR test and the pictures |
| Python 3 (standard library) | the kit comparison and the FO4 report, with their Liberty reader |
| GNU time (`/usr/bin/time`, Debian package time) | the generator benchmark |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, rebuilt views, faults |
| ngspice | characterisation, with the kit's compiled models |
| OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), with OpenROAD, Yosys and KLayout, and OpenSTA (`sta`) | the test block on the project's own platform (flow/platform), and its timing |
| the IHP SG13G2 kit under `$PDK_ROOT` | rule values, devices, decks and models |

`signoff` is the machine's sign-off command, and it judges what `make` has built, in two
configurations: signoff/detox.toml for the row library and signoff/die.toml for the pad-ring
blocks and the die. Only a run whose last line says SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has failed only in items that signoff/pending lists, and CI prints that list and the
last line of each configuration.

Characterisation uses the netlists that `signoff extract` writes with Magic, in place of
klayout-pex, because those are the netlists that signoff simulates again.

## Layout of the repository

| path | holds |
|------|-------|
| src/ | the crate: tech, netlist, place, grid, route, generate, draw, checks, views, gds, library, why, ring (the pad-ring blocks), cdl (the kit's io library from its CDL), and for characterisation corner, spice, bench, flop, leakage, func, liberty, verilog, char |
| cells/ | source netlists, which are also the LVS schematics |
| klayout/ | KLayout Python for the fallback writer, the kit's device PCells, the ring sample, the rail-cluster check, the XOR and the pictures |
| scripts/ | the Liberty reader, the kit comparison, the FO4 report and the block check and figures (Python 3, standard library), the ngspice FO4 chain (a Cargo example) and the generator benchmark (bash, GNU time) |
| flow/ | the test block, its design configurations (detox platform, and the kit's under flow/kit), the platform scripts and the timing script of the block figures |
| benches/ | SPICE benches, among them clamp_ramp.sp, which signoff runs on the extracted clamp, and dfrbp_1_setup.sp, which it runs on the extracted dfrbp_1 through scripts/dfrbp_1_setup.py |
| die/ | the ring sample's schematic |
| signoff/ | signoff configurations (detox.toml, die.toml), the locked limits and the pending list |
| lef/ | committed LEF views, held equal to fresh builds by signoff |
| lib/, verilog/ | committed Liberty of each corner and the Verilog models, held equal to fresh builds |
| reports/ | cells.csv, the kit comparison, the FO4 report, the block figures and the block comparison, the generator benchmark and the CI step times |
| doc/ | template, cells, characterisation, test block, clamp, rail break, die and design review |
| tests/ | unit and integration tests, cases, fixtures and planted-fault patches |
