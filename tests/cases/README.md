# Test cases

## 1. Rail cluster cases

The rail cases are shape files in the generator's JSON format, with coordinates in nm. They are not DRC-clean, but each one is electrically meaningful. The inverter is 1.44 um wide and 6.30 um tall, with the VSS rail at y = -0.22 to 0.22 um and the VDD rail at y = 6.08 to 6.52 um on Metal1. One vertical GatPoly box crosses the NMOS and PMOS Activ boxes, the source contacts are strapped to the rails, and the drain contacts are joined by the output wire. ThickGateOx covers the cell, and NWell and pSD cover the PMOS. The tests in tests/rail_clusters.rs write each case to GDS with klayout/write_gds.py in a temporary folder and run klayout/rail_clusters.py on it with rails.cdl as the library CDL.

The check counts a source or drain only beside a gate of sg13_hv_nmos (Activ outside pSD and NWell) or sg13_hv_pmos (Activ in pSD and NWell) under ThickGateOx, as the kit's LVS derives them. The cases that delete one shape of the inverter each remove a device that way. A rail may reach a source or drain of either type, because the rule asks for a transistor and the planned rail clamp holds an NMOS from VDD to VSS, so rails_vdd_nmos passes.

A gate makes a transistor only where it divides its diffusion in two, as in KLayout's MOS extractor that the kit's LVS runs. Exactly two merged source and drain polygons must touch the gate, and each must share an edge with it. A GatPoly end inside the Activ leaves one diffusion around it, so that gate is no transistor and its diffusion joins the contacts on both sides. The check also fails a cell in which the VDD and VSS labels, or a rail label and a signal label, sit on one cluster. The stub cases need that second rule. In rails_stub_pmos the VDD cluster runs through the undivided PMOS diffusion and the output wire to the drain of the real NMOS, so it still reaches a source or drain, and only the short from VDD to Y fails it. rails_gate_at_edge is the limit that passes, with the GatPoly end on the Activ edge and no diffusion left around it.

The shape cases and their expected results are listed in the table below.

| File                      | Contents                                                                | Expected result                                         |
|---------------------------|-------------------------------------------------------------------------|---------------------------------------------------------|
| rails_inverter.json       | inverter with both source straps on their rails                         | both rails reach one source, pass                       |
| rails_cut_vdd.json        | inverter with the PMOS source strap cut from VDD                        | VDD fails, VSS passes, run fails                        |
| rails_no_label.json       | inverter without the VDD text                                           | missing VDD label, run fails                            |
| rails_no_gate.json        | inverter with its only GatPoly box deleted                              | VDD and VSS fail, VDD, VSS and Y one cluster, run fails |
| rails_short_gate.json     | inverter with GatPoly from y = 1.00 to 5.00 um, inside both Activ boxes | VDD and VSS fail, VDD, VSS and Y one cluster, run fails |
| rails_stub_pmos.json      | inverter with GatPoly ending 5 nm below the top of the PMOS Activ       | VDD and Y one cluster, VSS passes, run fails            |
| rails_stub_nmos.json      | inverter with GatPoly starting 5 nm above the bottom of the NMOS Activ  | VSS and Y one cluster, VDD passes, run fails            |
| rails_gate_at_edge.json   | inverter with GatPoly ending on the top edge of the PMOS Activ          | both rails reach one source, pass                       |
| rails_corner_gate.json    | inverter with the NMOS drain moved up to touch the gate's corner        | VSS fails, VDD passes, run fails                        |
| rails_no_psd.json         | inverter without pSD, so VDD reaches NMOS-type Activ in NWell           | VDD fails, VSS passes, run fails                        |
| rails_no_nwell.json       | inverter without NWell, so the pSD Activ lies outside NWell             | VDD fails, VSS passes, run fails                        |
| rails_no_thick_oxide.json | inverter without ThickGateOx, so both gates are thin oxide              | VDD and VSS fail, run fails                             |
| rails_vdd_nmos.json       | inverter without pSD and NWell, so VDD reaches a second NMOS            | both rails reach one source, pass                       |
| rails_strap.json          | inverter with a Metal1 strap from the VSS to the VDD source strap       | VDD and VSS one cluster, run fails                      |
| rails_unlisted.json       | inverter under a name that rails.cdl does not list                      | cell missing from the CDL, run fails                    |
| rails_no_transistor.json  | rails and tie diffusion, no GatPoly, no device in rails.cdl             | rail check does not apply, pass                         |
| rails_garbled.json        | shape file truncated in the middle of a box                             | write_gds.py rejects it with exit code 1                |

The netlist inputs of the check are listed in the table below. The tests also run the check without a CDL, on a CDL path that does not exist, and on CDL files that they write with no .ENDS, with an unparsed line or with no subcircuit, and each of these runs fails.

| File              | Contents                                                              | Expected result             |
|-------------------|-----------------------------------------------------------------------|-----------------------------|
| rails.cdl         | a subcircuit for each case above but rails_unlisted and rails_garbled | read, every cell checked    |
| rails_garbled.cdl | CDL cut off inside the PMOS line of the inverter                      | every cell fails, run fails |

## 2. Kit comparison cases

The kit comparison cases are small LEF and Liberty files written for the tests in tests/kit_comparison.rs, which run scripts/kit_comparison.py on them. The kit cases follow the layout of the kit's sg13g2_stdcell LEF and Liberty, with a PROPERTYDEFINITIONS block, a SITE, pins, ports and an OBS block in the LEF and table templates that carry the axes in the Liberty. The detox cases follow the LEF that `detox cells` writes and the Liberty that `detox char` writes, whose tables carry their own axes. The sizes are chosen so that the area ratios can be checked by hand: detox_nand2_1 is 2.400 by 6.300 um (15.120 um2) and sg13g2_nand2_1 is 1.92 by 3.78 um (7.2576 um2), so the ratio is 2.083.

The LEF cases and their expected results are listed in the table below.

| File                   | Contents                                                    | Expected result                                   |
|------------------------|-------------------------------------------------------------|---------------------------------------------------|
| kit_small.lef          | kit cells fill_1, inv_1, nand2_1 and tiehi, no well tap     | used as the kit                                   |
| kit_with_tap.lef       | kit_small.lef with a CORE WELLTAP cell named sg13g2_welltie | detox_tap is not matched to it                    |
| kit_detox_cells.lef    | detox cells inv_1, nand2_1, nor2_1, tap and tiehi           | nor2_1 and tap get empty kit columns and a reason |
| kit_detox_site.lef     | the detox site alone                                        | adds no row, and fails alone or as the kit       |
| kit_no_size.lef        | a MACRO without SIZE                                        | fails as detox LEF and as kit LEF                 |
| kit_unclosed_macro.lef | a LEF cut off inside a MACRO                                | fails                                             |
| lef_rect_garbled.lef   | kit_detox_cells.lef with a letter O in a RECT of inv_1      | fails, line 18                                    |
| lef_port_unclosed.lef  | kit_detox_cells.lef without the END of the PORT of A        | fails, line 16                                    |
| lef_pin_unclosed.lef   | kit_detox_cells.lef without END A                           | fails, line 13                                    |
| lef_obs_unclosed.lef   | kit_detox_cells.lef with an OBS in nand2_1 that has no END  | fails, line 30                                    |
| lef_size_nan.lef       | kit_detox_cells.lef with inv_1 NaN um wide                  | fails, line 10                                    |

The figures are read at an input slew of 0.1 ns and a load of 10 fF. In detox_inv_1 that point lies a third of the way along the last interval of both axes, so a slip in the last interval shows. The Liberty cases are listed in the table below.

| File                      | Contents                                                                                   | Expected result                                              |
|---------------------------|--------------------------------------------------------------------------------------------|--------------------------------------------------------------|
| kit_detox_cells.lib       | detox_inv_1 (rise delay and fall slew worst), detox_nand2_1 (Y listed first, fall delay and rise slew worst, leakage from its entries), detox_nor2_1 (no internal power), detox_tap, detox_tiehi (leakage of -0.000009 pW) | inv_1 173.3 ps, 93.3 ps, 0.010000 pJ by hand; empty figures with reasons |
| kit_small.lib             | units of ps, fF and nW, axes from the templates, the power template with the load first, inv_1 (fall delay and rise slew worst), nand2_1, fill_1, no tiehi | inv_1 66.7 ps, 45.3 ps, 0.001733 pJ, 63 pW by hand; tiehi has no kit figures |
| kit_garbled.lib           | the first cell of kit_detox_cells.lib, cut off inside a values table                       | fails, line 34                                               |
| liberty_unused_nan.lib    | kit_detox_cells.lib with a nan in the B arc of nand2_1, which no figure reads              | fails, line 131                                              |
| liberty_inf.lib           | kit_detox_cells.lib with 1e999 in the cell_rise entry of inv_1 that the table point reads  | fails, line 37                                               |
| liberty_area_negative.lib | kit_detox_cells.lib with nor2_1 at an area of -15.12 um2                                   | fails, line 163                                              |
| liberty_area_nan.lib      | kit_detox_cells.lib with tap at an area of nan                                             | fails, line 193                                              |
| liberty_truncated.lib     | kit_detox_cells.lib cut off after nor2_1, the library group left open                      | fails, line 3                                                |

The tests also write variants of these files: a load axis that ends exactly at 0.01 pF (read at the edge column) and just before it at 0.0099 pF (fails), a slew axis that starts at 101 ps (fails), an attribute without its colon, a short row of values, a table that names an unknown template, a library without time_unit and a detox Liberty that lacks a cell of the LEF. Each of these fails, and so do a missing detox or kit Liberty.

The reader checks every number of a Liberty file when it reads it, and not only those that a figure uses, because Python's float() takes nan, inf and 1e999. A LEF is read down to its pins, ports and OBS blocks, and each of them must be closed by its own END.

The clock energy columns are read from a flip-flop pair. The kit case gives its clock pin an internal_power group for each state and a default without `when`, as the kit does, and the columns take the groups in which data equals Q with the clear released.

| File                  | Contents                                                                                          | Expected result                                   |
|-----------------------|---------------------------------------------------------------------------------------------------|---------------------------------------------------|
| kit_clock_detox.lef   | detox_dfrbp_1, 14.880 by 6.300 um                                                                 | used as the detox LEF                             |
| kit_clock_detox.lib   | detox_dfrbp_1 with one clock power group, 0.16 and 0.22 pJ at 0.1 ns                             | clock rise 0.160000, fall 0.220000 pJ             |
| kit_clock.lef         | sg13g2_dfrbp_1, 13.92 by 3.78 um                                                                  | used as the kit                                   |
| kit_clock.lib         | sg13g2_dfrbp_1 with groups for D&Q (0.011, 0.021 pJ), !D&!Q (0.009, 0.011 pJ), D&!Q (rise 0) and a default (0.5 pJ) | clock rise 0.010000, fall 0.016000 pJ by hand |

The tests also write variants: a group whose `when` holds in both states (fails), operands in another order (same figures), no group for !D&!Q (the default joins the mean, 0.255500 and 0.260500 pJ) and neither that group nor the default (fails), an unclosed parenthesis, a stray one, a missing operand and a pin that the held states do not set (each fails), a detox clock pin without internal power (blank columns and a reason) and one without fall_power (fails).

## 3. Routing cases

The routing cases are source netlists run through `detox cells` in a temporary cells folder by tests/why.rs, and route_wide_stack.spice is also placed by tests/placer.rs.

| File                     | Contents                                                                                     | Expected result                                                              |
|--------------------------|----------------------------------------------------------------------------------------------|------------------------------------------------------------------------------|
| route_wall.spice         | six columns in the only order of their Euler paths, nine nets across the middle rail column  | refused after six placements; `detox why` lists 18 attempts and the contests |
| route_crossing.spice     | five columns joined by ten nets, each from the N side of one column to the P side of another | routes with every contact stack short                                        |
| route_wide_stack.spice   | three parallel NMOS of 0.75 um under a series stack of three PMOS in 2.7 um fingers (w = 5.4 um, ng = 2) | routes at its first placement, its NMOS clear of the P-only columns' poly        |
| route_wide_stack_n.spice | the same with NMOS of 1.21 um, past what is clear, so those gaps take 0.86 um                | placements 1 and 2 fail with every stack, placement 3 routes with rails short |
| route_narrow_stack.spice | route_wide_stack.spice with 2.2 um PMOS fingers                                              | routes at its first placement                                                |
| route_pad_area.spice     | an AOI21 of mixed lengths (0.43 to 2.0 um) whose contact strip and Via1 pad form a Metal1 piece under M1.d | routes, and every net holds its width and area                  |
| route_narrow_neck.spice  | two 0.5 um NMOS fingers under a 0.3 um PMOS of 1.0 um length                                 | routed: its PMOS column stands at 0.83 um beside the N-only column            |
| route_narrow_neck_wide.spice | the same with a 2.35 um PMOS, past what is clear of the N-only column's poly          | refused in all three attempts: a notch fill leaves Metal1 of A narrower than M1.a |

route_pad_area.spice, route_narrow_neck.spice and route_narrow_neck_wide.spice are generated by tests/generator.rs. The first drew a Metal1 piece of 0.078 um2 against the 0.09 um2 of M1.d before the lengthening of a short piece grew past the pad that covered the wire. route_narrow_neck.spice was refused while a column beside an empty side always took 0.86 um; since a device clear of the other column's poly takes 0.83 um there, it routes and passes drc, lvs, lef and abutment. route_narrow_neck_wide.spice keeps the 0.86 um gap with a PMOS past that limit and is the listed miss: its pin strip and poly contact pad on net A face each other with too little overlap, the notch fill between them is narrower than M1.a, and the generator refuses the cell rather than write it. Widening every narrow fill to the rule width was tried and moved the routes of buf_2 and dfrbp_1 (dfrbp_1 then routed only with every stack short, in 49 s), so it is not built.

route_wall.spice has one Euler path on each side, so only its first placement has no break, and its middle diffusion is VSS on the N side and VDD on the P side. Nine nets join the three columns on the left to the three on the right across that column, more than the Metal1 tracks that pass it. Its test runs the router with 5 passes an attempt, which keeps the 18 attempts of the refusal to a few seconds. route_crossing.spice did not route before the Euler placer, the notch fills and the short contact stacks of an earlier landing. route_wide_stack.spice was refused by the generator of that landing, which tried one placement, and 1,000 passes did not route it there.

## 4. Placement cases

The placement cases are source netlists written for tests/placer.rs. Each is a subcircuit in the
form of cells/*.spice, read by the same netlist reader.

| File                         | Contents                                                          | Expected result                                  |
|------------------------------|-------------------------------------------------------------------|--------------------------------------------------|
| place_c_element.spice        | N and P series stacks of A and B with uncontacted inner nodes     | one gap at the uncontacted pitch, 0.70 um        |
| place_star.spice             | a series N chain of A, B and C, and three P fingers on VDD        | one break, against two in the netlist order      |
| place_nine_inverters.spice   | nine independent inverters, over the exhaustive limit of eight    | fixed-seed restarts, eight breaks, repeatable    |
| place_wide_finger.spice      | an inverter whose single PMOS finger is 3.6 um, over the P band   | refused with a request to raise ng               |

A column with no device on one side keeps Gat.d from its neighbour's diffusion. A device whose active ends Gat.d below where that column's poly can reach (the band's inner edge less half the cell's longest gate) lets the two stand at the contacted pitch of 0.83 um; a wider one keeps 0.86 um. tests/placer.rs reads the gaps of the cases below, less the growth of long gates, and each case was built and passed drc, lvs and lef on a scratch configuration.

| File                       | Contents                                                        | Expected result               |
|----------------------------|-----------------------------------------------------------------|-------------------------------|
| place_open_n_clear.spice   | nor2_1 with 1.205 um NMOS, the most that is clear               | gaps 0.83, 0.83, 0.83; 3.84 um |
| place_open_n_past.spice    | nor2_1 with 1.21 um NMOS                                        | gaps 0.83, 0.86, 0.83; 4.32 um |
| place_open_p_clear.spice   | a nand2 of two-finger NMOS and 2.605 um PMOS                    | gaps 0.83, 0.83, 0.83; 3.84 um |
| place_open_p_past.spice    | the same with 2.61 um PMOS                                      | gaps 0.83, 0.86, 0.83; 4.32 um |
| place_open_long_clear.spice | nor2_1 with 0.55 um PMOS gates and 1.155 um NMOS               | gaps 0.83, 0.83, 0.83         |
| place_open_long_past.spice | the same with 1.16 um NMOS                                      | gaps 0.83, 0.86, 0.83         |

## 5. Function file cases

The function file cases are written in the form of cells/*.func and are read by tests/func.rs against the named cell's source netlist under cells/. Each file opens with the ruled banner, so its first group is on line 4. A missing file is read as tests/cases/func_missing.func, which does not exist.

The cases and their expected results are listed in the table below.

| File                         | Cell    | Contents                                                   | Expected result                                 |
|------------------------------|---------|------------------------------------------------------------|-------------------------------------------------|
| func_pin_order.func          | dfrbp_1 | storage, Q_N, Q and ff in reverse order, ff keys reversed  | the same outputs and ff as cells/dfrbp_1.func   |
| func_unknown_key.func        | dfrbp_1 | a preset in the ff group                                   | unknown key, line 7                             |
| func_unknown_group.func      | nand2_1 | a direction statement after the pin group                  | unknown key, line 5                             |
| func_garbled_line.func       | nand2_1 | no colon after function, below a two-line comment          | garbled line, line 6                            |
| func_garbled_expression.func | nand2_1 | the function !(A&B without its closing parenthesis         | garbled expression, line 5                      |
| func_unknown_pin.func        | nand2_1 | the function !(A&C)                                        | C is no pin of detox_nand2_1, line 4            |
| func_state_without_ff.func   | inv_1   | the function IQ with no ff group                           | IQ is no pin of detox_inv_1, line 4             |
| func_clock_on_state.func     | dfrbp_1 | clocked_on IQ                                              | IQ may not appear there, line 5                 |
| func_not_output.func         | nand2_1 | a pin group for the input A                                | A is no output, line 5                          |
| func_no_function.func        | nand2_1 | a comment alone                                            | output Y has no function                        |
| func_no_next_state.func      | dfrbp_1 | an ff group without next_state                             | the ff group has no next_state, line 4          |
| func_unknown_storage.func    | dfrbp_1 | the storage node m3, which no device touches               | m3 is no net of detox_dfrbp_1, line 11          |
| func_unclosed_comment.func   | inv_1   | a comment opened on the last line and never closed         | comment is not closed, line 5                   |

## 6. Leakage cases

The leakage cases are subcircuits read by tests/leakage.rs as extracted netlists and run with ngspice at the typical corner. The tests also use cells/inv_1.spice, cells/nand2_1.spice and cells/dfrbp_1.spice, whose node names are those of the extracted netlists.

| File                     | Contents                                                                  | Expected result                                              |
|--------------------------|---------------------------------------------------------------------------|--------------------------------------------------------------|
| leak_bench_ff.spice      | flip-flop of the held-state leakage bench, RESET_B named RB               | Q=1 held, stack nodes p1 and p4 near 0.9 V, pass             |
| leak_bench_ff.func       | storage nodes ma, mb, sa and Q of that flip-flop                          | read by the storage line reader                              |
| leak_latch_no_set.spice  | cross-coupled pair with no input                                          | the two writes end in opposite states, run fails             |
| leak_latch_fight.spice   | pair set by R, with E pulling Q down against its PMOS                     | Q at 2.55 V at the operating point, run fails                |
| leak_floating_node.spice | inverter with a well node tied to the rails by capacitors only            | singular matrix in the log, run fails                        |
| leak_cut_off.spice       | inverter netlist that ends before its .ends                               | refused when read                                            |

A plain transient does not keep the unset pair of leak_latch_no_set.spice at its metastable point (1.55 V): rounding alone tips it to a rail after about 0.9 ns. The case therefore fails on the second write, which starts from the opposite storage state, and not on the 10% to 90% band. leak_latch_fight.spice is the case for that band.

## 7. FO4 cases

The FO4 cases are read by tests/fo4.rs, which runs scripts/fo4.py on them. They are listed in the table below.

| File                 | Contents                                                                   | Expected result                                       |
|----------------------|----------------------------------------------------------------------------|-------------------------------------------------------|
| fo4_inv.lib          | an inverter with 2 x 2 tables that are linear in slew and load, A 5 fF     | rise 129.3 ps, fall 127.3 ps by hand, slews settled   |
| fo4_oscillating.lib  | fo4_inv.lib with output slews that fall as the input slew rises            | the slews swap between 0.1 and 0.2 ns, fails          |
| fo4_report.csv       | a report whose ngspice rise is 9.9% over and fall 9.9% under fo4_inv.lib   | passes the 10% check                                  |
| fo4_chain.csv        | a chain result of 140 ps rise and 120 ps fall                               | written into a report that passes the check           |
| fo4_report_nan.csv   | fo4_report.csv with the ngspice rise, fall and mean at nan                 | fails, line 5                                         |
| fo4_report_zero.csv  | fo4_report.csv with an ngspice rise of 0.0 ps                              | fails, line 5                                         |
| fo4_chain_nan.csv    | fo4_chain.csv with a fall of nan                                           | fails at line 3, and no report is written             |

The tests move the ngspice rise to 143.8 ps (the Liberty 10.1% under it) and the fall to 115.6 ps (10.1% over it), and each fails on its own edge alone. A stale Liberty row, a report without its ngspice row, a figure that is not a number, a missing report and a chain file with two rows fail too. Every limit of the check is written so that a NaN fails it, and a figure must be a plain number above zero, so that nan, inf and a zero reference are refused where they are read.

## 8. Block cases

The block cases are read by tests/block.rs, which runs scripts/block.py on them. The tests copy
the DEF into a results folder and the metrics and logs into a logs folder under the names that
OpenROAD-flow-scripts gives them (6_final.def, 6_report.json, 5_2_route.log, 1_2_yosys.log), and
pass the saved OpenSTA output with --sta-output. The DEF and the logs end in .txt, because the
project commits no .def or .log file. The cases are listed in the table below.

| File                  | Contents                                                                                                                                                                                                                                                                                             | Expected result                                                         |
|-----------------------|------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|-------------------------------------------------------------------------|
| block_cells.lef       | detox_site and the MACROs detox_tap (first), detox_inv_1, detox_dfrbp_1, detox_fill_1 (last)                                                                                                                                                                                                         | the row cells of the check                                              |
| block_small_def.txt   | two rows of 50 sites, 4 endcap taps, one dfrbp_1, two inv_1, 47 fill_1; net n1 of 50 um on Metal2 and 30 um on Metal3 with vias and a patch, n2 of 20 um with extensions, n3 unrouted                                                                                                                | core 302.40 um2, utilisation 0.5300, wire 100.0 um, taps 22.08 um apart |
| block_report.json     | OpenROAD's metrics of that block, with a repeated key that the script does not read                                                                                                                                                                                                                  | core area, utilisation and count agree exactly                          |
| block_route_log.txt   | the router's thread count, seed, a first pass with 3 violations and a last with none, 100 um                                                                                                                                                                                                         | run label NUM_CORES 2, OR_SEED 1; wire agrees                           |
| block_yosys_log.txt   | the Yosys version line                                                                                                                                                                                                                                                                               | run label Yosys 0.69+post                                               |
| block_typ.lib         | dfrbp_1 CLK to Q in 2 x 2 tables, cell_rise 0.65 ns at 0.3 ns and 0.03 pF, cell_fall 0.46 ns at 0.2 ns and 0.02 pF                                                                                                                                                                                   | the first arcs of the typical paths by hand                             |
| block_slow.lib        | the same tables times 1.5                                                                                                                                                                                                                                                                            | the first arcs of the slow paths by hand                                |
| block_sta.txt         | the output of flow/block_figures.tcl at typ_3p30V_25C and slow_3p00V_125C: two unannotated dangling outputs, the 10 ns period, the worst slacks, two setup paths (recovery 8.0519 ns before output 6.6982 ns), two hold paths (removal before hold) and one register path (9.4157 ns) at each corner | setup 6.6982 and 6.0431 ns, hold 0.3628 and 0.5439 ns, fmax 1711.4 MHz  |
| block_report_nan.json | block_report.json with a core area of NaN, which Python's JSON reader takes                                                                                                                                                                                                                          | fails, line 5                                                           |
| block_sta_one.txt     | the typical corner of block_sta.txt as a run of one corner prints it, without Corner lines                                                                                                                                                                                                           | the comparison, with every ratio 1                                      |

The tests also write variants of these files. For the cell check: the DEF without its taps (the
first MACRO), without its fill (the last), without both, with a cell that the LEF lacks, cut off
inside its components, with one component more declared than written, and with a component that
names no cell, the LEF with its last MACRO unclosed, and a missing DEF and LEF; only the first case
passes. For the figures: the OpenSTA output without its period, done, a worst slack or a slack line,
cut off before an end line, with a warning line, a slack line of its own or a garbled number; the
two setup and the two hold paths in the other order (the same least slack); OpenSTA's worst slack
0.1 ps (passes) and 0.2 ps (fails) from the least path; a setup slack 0.2 ps (passes) and 0.3 ps
(fails) from required less arrival, and a setup or hold slack of the other sense; the first arc
at +1.97% and -1.97% (pass) and +2.05% and -2.05% (fail) of the table, on the falling edge and with
the two Liberty files swapped; OpenROAD's core area of 303.9 and 300.9 um2 (pass) and 304.0 and
300.8 um2 (fail), its utilisation of 0.5326 and 0.5274 (pass) and 0.5327 and 0.5273 (fail), another
instance count, a repeated and a missing metric; the router's total of 101.01 and 99.01 um (pass)
and 101.02 and 99.00 um (fail), and a last pass with violations; a right endcap 37.92 um (passes)
and 38.40 um (fails) from the left one, and a row with one tap; an unannotated driver with a load;
and a missing OpenSTA output, metrics file and netlist, the last run through OpenSTA itself.
The readers are also given a router total of 1.0.0 um (fails at line 8), a DEF coordinate of
40_000, which Python's int() takes (fails at the line of its net), and the DEF cut off inside its
components, whose refusal names line 13, where the section opens.

## 9. Pad-ring block cases

The pad-ring cases are read by tests/ring.rs. The io LEF cases cut the kit's sg13g2_io LEF down to the io site and one sg13g2_Filler200 with a rail of each ring net, at the kit's own positions. The netlist cases are copies of cells/clamp_rc.spice with one change each, and the tests that build a block copy the case into a scratch cells folder as clamp_rc.spice.

The io LEF cases and their expected results are listed in the table below.

| File                      | Contents                                        | Expected result                         |
|---------------------------|-------------------------------------------------|-----------------------------------------|
| ring_io_small.lef         | site and filler with vss, vdd, iovss and iovdd  | read, rails at the kit's positions      |
| ring_io_short_rail.lef    | the vss rail ends 5 nm short of the filler edge | refused, the rail must span the filler  |
| ring_io_garbled.lef       | a letter O in a RECT number                     | refused with file and line              |
| ring_io_no_vss.lef        | the filler has no vss pin                       | refused                                 |
| ring_io_wide_site.lef     | the site is 2 um wide, the filler 1 um          | refused                                 |
| ring_io_nan_size.lef      | the site is NaN um wide                         | refused at line 4                       |
| ring_io_negative_size.lef | the site and filler are -180 um tall            | refused at line 4                       |
| ring_io_open_port.lef     | the iovss PORT has no END                       | refused at line 18                      |
| ring_io_truncated.lef     | cut off before the END of the filler            | refused at line 7                       |

The netlist cases and their expected results are listed in the table below.

| File                    | Change to clamp_rc.spice                        | Expected result                              |
|-------------------------|-------------------------------------------------|----------------------------------------------|
| ring_unknown_model.spice | XR7 of model rnokit                            | refused at line 14                           |
| ring_off_grid.spice     | XR7 l=47.998u, off the 5 nm grid                | refused at line 14, not rounded              |
| ring_duplicate.spice    | XR8 renamed XR7                                 | refused at line 15                           |
| ring_multiplier.spice   | m=2 on the clamp device                         | refused at line 30                           |
| ring_no_pininfo.spice   | no *.PININFO line                               | refused                                      |
| ring_cap_on_vdd.spice   | capacitor bottom plate on vdd                   | refused by the floorplan                     |
| ring_broken_chain.spice | XR7 ends on r77, so the chain stops at r6       | refused by the floorplan                     |
| ring_extra_device.spice | a second NMOS from vdd to vss                   | refused by the floorplan                     |
| ring_no_reset.spice     | no reset diode XDR                              | refused by the floorplan                     |
| ring_tallest_cap.spice  | capacitor l=51.8u, its Metal5 plate exactly the height of the iovdd bands | built               |
| ring_tall_cap.spice     | capacitor l=51.805u, 5 nm taller                | refused, taller than the iovdd bands         |

The rail break is read from the same reader and drawn by its own generator. tests/rail_break.rs builds cells/rail_break.spice (five io sites), asks the generator for four and for no sites (refused, the TopMetal1 stubs do not fit) and reads the cases below.

| File                     | Contents                                                | Expected result                                   |
|--------------------------|---------------------------------------------------------|---------------------------------------------------|
| rail_break_device.spice  | a dpantenna between the two vdd ends, line 5            | refused, a rail break holds no device             |
| rail_break_ports.spice   | no vdd_right port                                       | refused, the five ports are named                 |

## 10. Ring sample cases

The ring sample cases are read by tests/ring_sample.rs, which runs klayout/ring_sample.py on them with the kit's sg13g2_io GDS and LEF. ring_sample_rails.json is a stand-in of clamp_rc 10 um wide that holds only the ring rails, drawn on Metal3 to TopMetal2 at the positions that the kit's LEF gives the pins of sg13g2_Filler200. ring_sample_break.json is the same stand-in for rail_break, 5 um wide, without the vdd rails. The tests write both to GDS with klayout/write_gds.py, so the sample places sg13g2_IOPadVdd at x = 0, the clamp stand-in at 80 um, the rail break at 90 um, the clamp again at 95 um and sg13g2_IOPadVss at 105 um, labels vss, iovdd and iovss at x = 92.5 um and vdd_left and vdd_right at 85 and 100 um.

The clamp LEF cases and their expected results are listed in the table below.

| File                          | Contents                                       | Expected result                     |
|-------------------------------|------------------------------------------------|-------------------------------------|
| ring_sample_clamp.lef         | detox_clamp_rc, SIZE 10.000 BY 180.000         | sample written, 185 by 180 um       |
| ring_sample_no_size.lef       | the MACRO without SIZE                         | refused                             |
| ring_sample_garbled_size.lef  | SIZE 10.000 BY, with no height                 | refused                             |
| ring_sample_half_site.lef     | 10.5 um wide, half an io site over             | refused, not a whole number of sites |
| ring_sample_short.lef         | 179 um tall, one um under the io site          | refused                             |
| ring_sample_unclosed.lef      | cut off inside the MACRO                       | refused                             |
| ring_sample_break.lef         | detox_rail_break, SIZE 5.000 BY 180.000        | sample written, 185 by 180 um       |
| ring_sample_break_half.lef    | rail_break 5.5 um wide, half an io site over   | refused, not a whole number of sites |

The tests also run the script on a clamp LEF and a clamp GDS that do not exist, on a GDS file that holds text, on the GDS of rails_inverter.json (no cell detox_clamp_rc), on the stand-in without its Metal3 vdd rail (no metal under the vdd_left label), with a rail break GDS that does not exist or lacks the cell, with a rail break stand-in without its Metal3 vss rail (no metal under the vss label) and with PDK_ROOT set to a folder named nokit. Each of these runs fails and leaves no sample behind, including one that follows a good run to the same output.

## 11. Ring-net cases

The ring-net cases are shape files for tests/ring_rails.rs, which writes each to GDS with klayout/write_gds.py and runs klayout/ring_rails.py on it. The good case is a 20 by 8 um cell with a prBoundary and four Metal3 bars labelled vss, vdd, iovss and iovdd. The vdd bar is cut in the middle and joined by a Metal4 bridge on two Via3 cuts, so that the check must follow a via. The cases and their expected results are listed in the table below.

| File                        | Change to the good case                           | Expected result                          |
|-----------------------------|---------------------------------------------------|------------------------------------------|
| ring_rails_good.json        | none                                              | pass                                     |
| ring_rails_short_right.json | iovdd ends 5 nm before the right side             | fails, 0.005 um short of the right side  |
| ring_rails_short_left.json  | iovdd starts 5 nm after the left side             | fails, 0.005 um short of the left side   |
| ring_rails_gap.json         | the right Via3 cut of the vdd bridge is removed   | fails, vdd 8 um short of the right side  |
| ring_rails_shorted.json     | a Metal3 strap from vss to vdd                    | fails, vdd and vss are one net           |
| ring_rails_no_label.json    | no iovss label                                    | fails                                    |
| ring_rails_split.json       | a second iovss bar with its own label             | fails, two separate nets                 |

The tests also run the check on a GDS that does not exist and on a file that holds text, and both runs fail.

A block that cuts a ring net names its two ends with `--ends` (vdd_left=left,vdd_right=right). An end must reach its own side and stop short of the other one. Every rail shape, a metal shape on the pin datatype 2, must also lie on the net of a labelled port, so that a rail piece joined to nothing fails with its layer and corners. The end case is a 20 by 8 um cell with a vss bar across it and two stubs. The vdd_left stub runs on Metal3 from the left side to x = 9 um at y = 2 to 3 um, with a Metal4 stub 4 um long joined to it on one Via3 cut. The vdd_right stub runs on Metal3 from x = 11 um to the right side at y = 4 to 5 um. Every bar is drawn on datatype 0 and 2, and the cases are checked with `--ports vss --ends vdd_left=left,vdd_right=right`.

| File                        | Change to the end case                           | Expected result                                   |
|-----------------------------|--------------------------------------------------|---------------------------------------------------|
| ring_rails_ends.json        | none                                             | pass, 4 rail shapes                               |
| ring_rails_end_longest.json | vdd_left ends 5 nm before the right side         | pass                                              |
| ring_rails_end_long.json    | vdd_left reaches the right side                  | fails, vdd_left reaches the right side            |
| ring_rails_end_short.json   | vdd_right ends 5 nm before the right side        | fails, 0.005 um short of the right side           |
| ring_rails_stub_apart.json  | no Via3 cut between the vdd_left stubs           | fails, the Metal4 stub joins no port              |
| ring_rails_pin_over.json    | the vdd_left pin runs 5 nm past its drawn Metal3 | fails, no drawn Metal3 from x = 9.000 to 9.005 um |

The tests also generate detox_rail_break in a scratch folder and check it with `--cell detox_rail_break --ports vss,iovdd,iovss --ends vdd_left=left,vdd_right=right`, which passes with 37 rail shapes. They then write the variants below with klayout/edit_gds.py, which cuts boxes out of layers, adds boxes and drops texts, and each variant must fail.

| Variant of detox_rail_break | Edit                                                        | Expected result                                                  |
|-----------------------------|-------------------------------------------------------------|------------------------------------------------------------------|
| vdd cut bridged             | Metal3 from x = 1.64 to 3.36 um between the vdd stubs       | vdd_left and vdd_right one net, each reaching the far side       |
| stub apart                  | Via3, Via4 and TopVia1 cut out of the vdd_left stub         | its Metal4, Metal5 and TopMetal1 stubs join no port              |
| vss broken                  | Metal3 cut from x = 3.1 to 3.3 um across the vss band       | the piece right of x = 3.3 um joins no port                      |
| iovss strap removed         | no Metal2                                                   | the iovss band at y = 126 to 134 um joins no port                |
| iovss bridge removed        | no Metal3 bridge at y = 32.5 to 34.5 um                     | the iovss bands at y = 34.5 to 60 and 126 to 134 um join no port |
| iovdd short                 | every rail metal cut from x = 4.995 um over the iovdd bands | 0.005 um short of the right side                                 |
| no vdd_right label          | the vdd_right text dropped                                  | no label, and its stubs join no port                             |

With the options of the block, a missing and a garbled GDS fail as well. A malformed `--ends` item, or a port named in both lists or twice, is refused with exit code 2, and edit_gds.py refuses an edit that would leave the block unchanged.

The rail shapes are read from the checked cell alone, because the kit's pads hold pin shapes of their own device nets on the same datatype. The ring sample draws no rail shape in its top cell, so the rule has nothing to judge there.

## 12. Verdict cases

The verdict cases are read by tests/verdicts.rs, which runs `detox cells` on a scratch cells folder of copies of the real cells, with one case copied in beside them or over one of them. verdict_cut_inv_1.spice is cells/inv_1.spice cut off inside its PMOS line, after `l=`, and ring_unknown_model.spice is the pad-ring case of section 9. The cases and their expected results are listed in the table below.

| File                     | Copied as                       | Expected result                                                                 |
|--------------------------|---------------------------------|---------------------------------------------------------------------------------|
| verdict_cut_inv_1.spice  | broken.spice beside inv_1       | `--only inv_1` builds inv_1, a full run refuses detox_broken alone at line 7    |
| verdict_cut_inv_1.spice  | inv_1.spice after a good run    | refused, its GDS, LEF, routing state, CDL and cells.csv row gone, others kept   |
| ring_unknown_model.spice | clamp_rc.spice after a good run | refused at line 14, its GDS, LEF and cells.csv row gone, inv_1 kept             |

The tests also build the real row cells but dfrbp_1, then run `--only nand2_1,detox_tap` and hold the library CDL equal to that of the full build, which equals `views::cdl` of the source netlists. They run buf_2 with one router pass after a good run, which refuses it after every placement and writes a fresh routing state for `detox why`, and they cut the last line off the CDL of detox_tap before an `--only inv_1` run, which fails and names that file. A cells folder that does not exist and the unknown name nokit_1 in `--only` fail before anything is written.

## 13. Netlist reader cases

The netlist cases are read by tests/netlist.rs through the reader of the row cells. Each holds one fault in an inverter or a NAND that is otherwise legal, and each refusal must name the file and the line given below.

| File                            | Contents                                                   | Expected result                                       |
|---------------------------------|------------------------------------------------------------|-------------------------------------------------------|
| netlist_good.spice              | inverter at the minimum lengths, PMOS line continued       | read, PMOS l = 400 nm                                 |
| netlist_multiplier_one.spice    | m=1 on both devices, as the kit's netlists write it        | read                                                  |
| netlist_multiplier_two.spice    | m=2 on the PMOS                                            | refused at line 5                                     |
| netlist_off_grid_length.spice   | NMOS at l = 449.6n                                         | refused at line 4, not rounded to 450 nm              |
| netlist_off_grid_width.spice    | PMOS at w = 1.8004u                                        | refused at line 5                                     |
| netlist_short_nmos.spice        | NMOS at 0.445 um, 5 nm under Gat.a3                        | refused at line 3                                     |
| netlist_short_pmos.spice        | PMOS at 0.395 um, 5 nm under Gat.a4                        | refused at line 4                                     |
| netlist_no_pininfo.spice        | no `*.PININFO` line                                        | refused at the .subckt line                           |
| netlist_no_direction.spice      | Y missing from `*.PININFO`                                 | refused at the .subckt line                           |
| netlist_signal_supply.spice     | Y given as B                                               | refused at the .subckt line                           |
| netlist_rail_input.spice        | VDD given as I                                             | refused at the .subckt line                           |
| netlist_nmos_body.spice         | an NMOS with its body on its own source n1                 | refused at line 4                                     |
| netlist_pmos_body.spice         | the PMOS with its body on VSS                              | refused at line 5                                     |
| netlist_duplicate_device.spice  | XMN and Xmn, one name in SPICE                             | refused at line 6, naming line 4                      |
| netlist_duplicate_cdl_name.spice| XMN and MN, both MN in the CDL                             | refused at line 5, naming line 4                      |
| netlist_untouched_net.spice     | port B reaches no device                                   | refused at the .subckt line                           |
| netlist_unknown_model.spice     | the model nokit_nmos                                       | refused at line 3                                     |
| netlist_unknown_parameter.spice | as=1p on the PMOS                                          | refused at line 4                                     |
| netlist_garbled.spice           | a resistor line                                            | refused at line 4                                     |

## 14. Gate length cases

The gate length cases are generated by tests/generator.rs, which reads the drawn cell as an extractor would: the GatPoly over each Activ box must be the same x intervals over the whole height of the box, and each interval gives one gate of that length and of the box's height. The gates so read must equal the fingers of the netlist. The test also widens a drawn gate with a poly piece over half its active and shortens another by 5 nm, and both must be seen. The cases were also run through signoff's drc, lvs and lef on a scratch configuration with detox_tap, where all four passed, and where the generator before this landing failed lvs on each with L = 0.45 in the layout.

| File                   | Contents                                                                     | Expected result                                         |
|------------------------|------------------------------------------------------------------------------|---------------------------------------------------------|
| length_long_nmos.spice | inverter with a 0.9 um NMOS                                                  | drawn at 0.9 um, cell 1.92 um wide                      |
| length_long_pmos.spice | inverter with a 0.9 um PMOS                                                  | drawn at 0.9 um                                         |
| length_long_both.spice | buffer with a 1.0 um NMOS and a 0.6 um PMOS in one column, then 0.45 um NMOS and 0.40 um PMOS fingers | every gate at its own length                 |
| length_short_pmos.spice| inverter with its PMOS at 0.40 um, the Gat.a4 minimum                        | drawn at 0.40 um, routed poly no wider, cell 1.44 um    |
| length_odd_step.spice  | NMOS at 0.455 um, on the grid but without a centre on it                     | refused at line 4                                       |
| length_widest.spice    | inverter with a 37.03 um NMOS                                                | placed 37.92 um wide, the tap distance                  |
| length_too_wide.spice  | inverter with a 37.04 um NMOS                                                | refused at line 4, its placement one site wider         |
| length_over_tap.spice  | NMOS at 37.93 um, 10 nm over the tap distance                                | refused at line 4 before placement                      |

## 15. Characterisation reader cases

These cases are read by the readers of `detox char`, each test calling its reader directly. The LEF cases are copies of lef/detox_inv_1.lef with one change, read by `char::lef_area` in tests/char.rs. Every block must be closed by its own END, so a LEF cut off after its SIZE line is refused with the line of the MACRO. Rust's parse of a number takes NaN and inf, so each reader refuses a value that is not finite, and a size or pitch must also be positive.

| File                   | Contents                                               | Expected result                                  |
|------------------------|--------------------------------------------------------|--------------------------------------------------|
| lef_area_nan.lef       | SIZE NaN BY 6.300                                      | refused at line 10                               |
| lef_area_inf.lef       | SIZE 1.440 BY inf                                      | refused at line 10                               |
| lef_area_negative.lef  | SIZE -1.440 BY 6.300                                   | refused at line 10                               |
| lef_area_truncated.lef | cut off after the SIZE line                            | refused at line 6, the MACRO                     |
| lef_area_open_pin.lef  | without END A                                          | refused at line 13, the PIN                      |
| lef_area_open_port.lef | without the END of the PORT of A                       | refused at line 18, the PORT                     |
| lef_area_open_obs.lef  | an OBS after the pins that has no END                  | refused at line 55, the OBS                      |

The technology LEF cases are read by `Rules::load` in tests/tech.rs with the kit's rule file, and the corner cases by `corner::read` in tests/corner.rs.

| File                     | Contents                                                 | Expected result          |
|--------------------------|----------------------------------------------------------|--------------------------|
| tech_small.lef           | Metal1, Via1 and Metal2 with their pitches               | read, 420 and 480 nm     |
| tech_pitch_nan.lef       | a Metal2 pitch of nan                                    | refused at line 14       |
| tech_negative_pitch.lef  | a Metal1 pitch of -0.42 um                               | refused at line 4        |
| tech_open_layer.lef      | cut off after the pitch of Metal2                        | refused at line 12       |
| corner_good.toml         | the typical and slow corners of the limits file          | read                     |
| corner_nan_vdd.toml      | the slow corner at a vdd of nan                          | refused at line 13       |
| corner_inf_temp.toml     | the typical corner at a temp of inf                      | refused at line 8        |
| corner_negative_vdd.toml | the slow corner at a vdd of -3.0 V                       | refused at line 13       |

The ngspice output cases are cut from the files of a `detox char` run at the typical corner and read by tests/spice.rs and tests/leakage.rs. The log cases end in .txt, because the project commits no .log file.

| File                    | Contents                                                    | Expected result             |
|-------------------------|-------------------------------------------------------------|-----------------------------|
| spice_data_good.txt     | the first four time points of a buf_2 arc that wrdata wrote | read                        |
| spice_data_nan.txt      | v(x) at nan in the third time point                         | refused at line 4           |
| spice_data_inf.txt      | i(vvdd) at -inf in the second time point                    | refused at line 3           |
| leak_log_good.txt       | the log of a buf_2 leakage state with lkp0, lkp1 and lkn0   | read                        |
| leak_log_nan.txt        | lkn0 printed as nan                                         | refused at line 14          |
| leak_log_inf.txt        | lkp1 printed as inf                                         | refused at line 13          |
| bench_nodes_good.txt    | the node voltages that wrnodev wrote after a dfrbp_1 write  | nodesets of xdut, Q and Q_N |
| bench_nodes_nan.txt     | v(xdut.m2) at nan                                           | refused at line 6           |
| bench_nodes_garbled.txt | v(q) at 3.3O                                                | refused at line 21          |

The netlist cases are the extracted detox_inv_1 with one value that ngspice refuses, run in the FO4 chain by tests/spice.rs. ngspice names the line of a refused value but not its file, so detox searches the files that the deck includes for the value at that line. The message must name the log and the netlist with the line.

| File                    | Contents                                       | Expected result                                           |
|-------------------------|------------------------------------------------|-----------------------------------------------------------|
| spice_bad_width.spice   | the PMOS at w=abc                              | refused, the netlist named at line 4 beside the log       |
| spice_garbled_cap.spice | Cw4 at x2.117e-16                              | refused, the netlist named at line 9 beside the log       |

ngspice reads some garbled values without a word. As the value of a capacitor it takes 5,8e-17 as 8e-17, 1.2.3f as 1.2 and 5.8e-1O7 as 0.58. The readers of the characterisation (`bench::Dut::read` and `leakage::Cell::read`) therefore refuse every device value and parameter that is not a plain number with an optional scale, before any deck runs.

| File                  | Contents                 | Expected result                                          |
|-----------------------|--------------------------|----------------------------------------------------------|
| spice_comma_cap.spice | Cw4 at 2,117e-16         | refused by both readers at line 9, before ngspice runs   |

## 16. Characterisation output cases

`detox char` writes its Liberty files, runs.csv and detox.v only when every listed corner succeeded. tests/char_outputs.rs runs it on the tie cell, whose source netlist stands in for the extraction, with earlier outputs planted in the out folder.

| File                  | Contents                                                          | Expected result                                                         |
|-----------------------|-------------------------------------------------------------------|-------------------------------------------------------------------------|
| char_slow_fails.toml  | the typical corner and a slow corner whose cap section is nokit   | the slow corner fails, nothing is written, the planted outputs of both corners, runs.csv and detox.v are removed and named, a Liberty of an unlisted corner stays |

The same run on signoff/detox.limits.toml writes both Liberty files, runs.csv and detox.v.

## 17. Clock energy cases

scripts/clock_energy.py holds the clock energy of dfrbp_1 in the typical Liberty to the figures of benches/clock_energy.sp, at an edge of 0.1 ns and 8 fF on Q and Q_N. tests/clock_energy.rs runs it on the cases below and on variants that it writes.

| File                    | Contents                                                                                         | Expected result |
|-------------------------|--------------------------------------------------------------------------------------------------|-----------------|
| clock_energy.lib        | detox_dfrbp_1 with CLK rise and fall power of 0.16 and 0.22 pJ and CLK to Q power of 0.30 and 0.25 pJ at the point | read            |
| clock_energy_bench.csv  | bench figures that agree with it: e3 and e7 of 0.17 and 0.15 pJ, e4 and e8 of 0.21 and 0.23 pJ, e1 and e5 holding the arc, the clock's rise and 0.08712 pJ of load charge | every row +0.00%, pass |

The variants are a clock rise 5.1% above and below the Liberty (fails) and 4.9% (passes), the clock's rise and fall swapped (fails by -27.3% and +37.5%), a CLK to Q energy doubled (fails), a Liberty arc that still holds the clock's energy (fails by +34.8%), nan, inf, a suffix or an empty value in the bench, a bench that is missing, has three values in a row, lacks e8, repeats it or has another header, Q levels that show a wrong edge, and a Liberty without a when-less clock power, without its fall_power, without nom_voltage or without the cell. Each of these fails.

## 18. Rail-break well cases

klayout/rail_break_wells.py places a kit pad (sg13g2_IOPadVdd by default), a rail_break block and a second pad side by side, and runs the nwell table of the kit's own DRC runner on the result. The second pad is a copy of the kit cell with its vdd labels renamed vdd_right. Several arrays go into one GDS, 40 um apart, and each NW.b1 marker is counted for the array that holds it. A run fails when the report is missing or unreadable, was not written by the kit's deck, holds no NW.b1 category, or disagrees with the runner's exit code.

tests/ring.rs writes its narrower rail_break blocks as empty cells holding only a prBoundary of 180 um height, 3 and 4 io sites wide, because the generator refuses fewer than five sites and the NWell rules see no metal, and judges the generated block of five sites beside them. The results on the kit are listed in the table below.

| rail_break width | NW.b1 markers | Expected result |
|------------------|---------------|-----------------|
| 2 sites          | 2             | not tested      |
| 3 sites          | 2             | violations      |
| 4 sites          | 0             | clean           |
| 5 sites, generated | 0           | clean           |

Every pad cell of sg13g2_io has three NWell regions that reach 0.62 um beyond both sides of its cell, at y = 5.38 um (a ring up to 61.62 or 64.16 um), 147.73 to 149.27 um (iovdd) and 166.23 to 167.77 um (vdd). The markers at 2 and 3 sites lie on the first two. The kit's deck never flags the vdd wells, because its connectivity does not cut Activ at the gates, so the transistors of sg13g2_IOPadVdd join vdd to the substrate in both pads. The deck reads no labels either, and the renamed vdd label changes nothing. The 4-site limit is therefore held by the other two wells, which overhang by the same 0.62 um.

The tests also run the check with the expectations of 3 and 4 sites swapped (both arrays fail), with the table nowell after a good run into the same run folder (fails, the deck ran no NW.b1), on a rail_break GDS that does not exist, on a line of text written in place of a GDS stream, and with PDK_ROOT set to a folder named nokit. Each of these runs fails.

## 19. Kit CDL cases

The kit CDL cases are read by tests/cdl.rs through `detox::cdl`, the reader behind `detox io-netlist`. cdl_small.cdl holds the kit CDL's header statements, a ptap1 tie called with `/` in one subcircuit and, in a second one, one line of each element that the reader converts, the values taken from the kit's sg13g2_io CDL. Every other case is cdl_small.cdl with one line changed, and each refusal must name the file and the line given below.

| cdl_small.cdl line                                                                            | Expected output line                                                             |
|-----------------------------------------------------------------------------------------------|----------------------------------------------------------------------------------|
| 7: `*.GLOBAL sub!`                                                                            | `.global sub!`                                                                   |
| 2 to 6 and 8: `*.BIPOLAR`, `*.RESI = 2000`, `*.SCALE METER`, `*.MEGA`, `.PARAM`, `*.PIN sub!` | none                                                                             |
| 12: `XR0 tie sub! / ptap1 r=169.45m A=5.487n Perim=296.3u w=74.075u l=74.075u`                | `XR0 tie sub! ptap1 r=169.45m w=74.075u l=74.075u`                               |
| 17: `MN0<1> pad gate iovss sub! sg13_hv_nmos m=1 w=4.4u l=600.0n ng=1`                        | `XMN0<1> pad gate iovss sub! sg13_hv_nmos w=4.4u l=600.0n ng=1 m=1`              |
| 18: `MP0 ... sg13_hv_pmos m=1 w=266.4u l=600.0n ng=40`                                        | `XMP0 ... sg13_hv_pmos w=266.4u l=600.0n ng=40 m=1`                              |
| 19: `MN1 ... sg13_lv_nmos m=1 w=3.93u l=130.00n ng=1`                                         | `XMN1 ... sg13_lv_nmos w=3.93u l=130.00n ng=1 m=1`                               |
| 20: `DD0 sub! gate dantenna m=1 w=480n l=480n a=230.4f p=1.92u`                               | `XDD0 sub! gate dantenna w=480n l=480n`                                          |
| 21: `DD1 gate iovdd dpantenna m=1 w=780.00n l=780.00n a=608.400f p=3.12u`                     | `XDD1 gate iovdd dpantenna w=780.00n l=780.00n`                                  |
| 22: `RR0 pad core 586.899 $SUB=sub! $[res_rppd] m=1 l=2u w=1u ps=180n trise=0.0 b=0`          | `XRR0 pad core sub! rppd w=1u l=2u b=0 ps=180n trise=0.0 m=1`                    |
| 23 and 24: `RR1 core gate 6.768K $SUB=iovdd $[res_rppd] ...`, continued by `+ trise=0.0 b=0`  | `XRR1 core gate iovdd rppd w=500n l=12.9u b=0 ps=180n trise=0.0 m=1`, at line 23 |
| 25: `XI0 iovss / small_tie`                                                                   | `XI0 iovss small_tie`                                                            |
| 26: `XI1 iovdd small_tie`                                                                     | `XI1 iovdd small_tie`                                                            |

| File                      | Contents                                       | Expected result             |
|---------------------------|------------------------------------------------|-----------------------------|
| cdl_small.cdl             | the lines above                                | read, 8 devices and 2 calls |
| cdl_garbled.cdl           | an NMOS without its body net                   | refused at line 17          |
| cdl_garbled_value.cdl     | a PMOS at w=266,4u                             | refused at line 18          |
| cdl_lone_continuation.cdl | a comment between RR1 and its `+` line         | refused at line 25          |
| cdl_unknown_kind.cdl      | a capacitor line in place of DD0               | refused at line 20          |
| cdl_unknown_model.cdl     | the model nokit_nmos                           | refused at line 17          |
| cdl_unknown_dollar.cdl    | `$LDD` on RR0                                  | refused at line 22          |
| cdl_no_sub.cdl            | RR0 without `$SUB`                             | refused at line 22          |
| cdl_unknown_parameter.cdl | nrd=1 on an NMOS                               | refused at line 17          |
| cdl_wrong_area.cdl        | DD0 with a=307.2f, the area of 0.48 by 0.64 um | refused at line 20          |
| cdl_unknown_call.cdl      | XI0 calling nokit_tie                          | refused at line 25          |
| cdl_mega_suffix.cdl       | the tie at r=169.45M under `*.MEGA`            | refused at line 12          |
| cdl_missing.cdl           | not a file                                     | refused                     |

The tests also run `detox io-netlist` on cdl_small.cdl (the netlist written, no temporary file left), then on cdl_no_sub.cdl and cdl_missing.cdl to the same output, and with PDK_ROOT set to a folder named nokit and unset. Each of these runs fails and leaves no netlist, including the one that the good run wrote.

On the kit itself, the tests check that every parameter kept for a model is declared by the kit's ngspice subcircuit, convert the whole sg13g2_io CDL (46 subcircuits, 325 devices and 108 calls), and run an operating point of sg13g2_IOPadVdd from it at the typical corner at 3.3 V, with sub! tied to ground, where the clamp's gate must stay under 10 mV and vdd must draw under 1 uA. They also compare each pad cell that the CDL and the kit's spice view both hold, flattened, with a MOS counted finger by finger. The two views differ in exactly these devices:

| Difference                                           | CDL                              | spice view                | Pad cells                          |
|------------------------------------------------------|----------------------------------|---------------------------|------------------------------------|
| substrate ties                                       | ptap1 from vss and iovss to sub! | none                      | every pad cell                     |
| gate diode of sg13g2_Clamp_N43N43D4R                 | dantenna 0.48 by 0.48 um         | dantenna 0.48 by 0.64 um  | sg13g2_IOPadVdd, sg13g2_IOPadIOVdd |
| gate diodes of sg13g2_Clamp_N2N2D, N8N8D and N15N15D | dantenna 0.78 by 0.78 um         | dantenna 0.48 by 0.64 um  | the 4, 16 and 30 mA output pads    |
| gate diodes of sg13g2_Clamp_P2N2D and P8N8D          | dpantenna 0.48 by 0.48 um        | dpantenna 0.48 by 0.64 um | the 4 and 16 mA output pads        |
| gate diode of sg13g2_Clamp_P15N15D                   | dpantenna 0.78 by 0.78 um        | dpantenna 0.48 by 0.64 um | the 30 mA output pads              |

## 20. Setup bench cases

scripts/dfrbp_1_setup.py runs under signoff as the command of the bench dfrbp_1_setup. It reads the setup_rising rise_constraint of D at D and CLK slews of 2 ns from the corner's Liberty, widens it by 5% or 2 ps, whichever is more, writes benches/dfrbp_1_setup.sp under its title, header, netlist and tau, and prints Q at the end of the run. tests/dfrbp_1_setup.rs runs it as signoff would, with the header and netlists below in place of the kit's models and the extracted cell.

| File                                   | Contents                                                        | Expected result                                      |
|----------------------------------------|-----------------------------------------------------------------|------------------------------------------------------|
| dfrbp_1_setup.lib                      | detox_dfrbp_1 with setup_rising tables, 85.155 ps at 2 ns slews | liberty_ps 85.155, tau_ps 89.413                     |
| dfrbp_1_setup_header.spice             | `.param vdd=3.3` and no model                                   | read                                                 |
| dfrbp_1_setup_follows.spice            | Q joined to D through 1 kOhm                                    | q_end_pct 100.00                                     |
| dfrbp_1_setup_continued.spice          | the same with the ports on a continuation line                  | q_end_pct 100.00                                     |
| dfrbp_1_setup_stuck_low.spice          | Q tied to VSS                                                   | q_end_pct 0.00, exit 0                               |
| dfrbp_1_setup_stuck_high.spice         | Q tied to VDD, so no 0 stands before the edge                   | fails                                                |
| dfrbp_1_setup_q_below_rail.spice       | Q held at 0.320 V by a divider, under 10% of 3.3 V              | q_end_pct 9.71, exit 0                               |
| dfrbp_1_setup_q_above_rail.spice       | Q held at 0.340 V by a divider, over 10% of 3.3 V               | fails                                                |
| dfrbp_1_setup_ports_swapped.spice      | D and CLK swapped in the port list                              | fails                                                |
| dfrbp_1_setup_other_cell.spice         | detox_inv_1 only                                                | fails                                                |
| dfrbp_1_setup_unknown_call.spice       | a call of a subcircuit that nothing defines                     | ngspice refuses the deck, fails                      |
| dfrbp_1_setup_valueless_resistor.spice | Q joined to D by a resistor line without a value                | ngspice ignores it with a warning and exits 0, fails |

The Liberty variants set the point to 39, 41, -30, -100 and 0 ps (tau 41, 43.05, -28, -95 and 2 ps), change every other entry of the setup and hold tables (no effect), and put nan in the point, cut a row short, move index_2 off 2 ns, rename the cell or pin D, turn the setup group into setup_falling, add a second setup_rising group, rename rise_constraint, swap the template's variables and cut the file in half. Each of the changes after the first two fails, as do a missing Liberty, a missing netlist and a run without SIGNOFF_DIR or without SIGNOFF_CORNER and SIGNOFF_VDD.
