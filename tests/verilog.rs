// ============================================================================
// verilog.rs : cell models and specify delays from a small Liberty
// ============================================================================

#[allow(dead_code)]
mod common;

use std::path::Path;
use std::process::Command;

use common::Scratch;
use detox::corner::Corner;
use detox::func::{self, CellFunction};
use detox::liberty::{Cell, Direction, Kind, Library, Pin, Sense, Table, Timing};
use detox::library;
use detox::tech::Rules;
use detox::verilog;

// ---------------------------------------------------------------- sample library

/// A 3 x 3 table written out by hand.
fn grid(values: [[f64; 3]; 3]) -> Table {
    let mut table = Table::new(vec![0.02, 0.1, 0.5], vec![0.001, 0.005, 0.02]);
    table.values = values.iter().map(|row| row.to_vec()).collect();
    table
}

/// A 3 x 3 table whose entries are base + 0.1 a row + 0.01 a column, so the
/// middle entry is base + 0.11.
fn ramp(base: f64) -> Table {
    let mut table = Table::new(vec![0.02, 0.1, 0.5], vec![0.001, 0.005, 0.02]);
    for (row, values) in table.values.iter_mut().enumerate() {
        for (column, value) in values.iter_mut().enumerate() {
            *value = base + 0.1 * row as f64 + 0.01 * column as f64;
        }
    }
    table
}

/// A pulse-width table over the related pin's slew alone.
fn widths(values: [f64; 3]) -> Table {
    let mut table = Table::new(vec![0.02, 0.1, 0.5], Vec::new());
    table.values = values.iter().map(|value| vec![*value]).collect();
    table
}

fn arc(related: &str, kind: Kind, rise: Option<Table>, fall: Option<Table>) -> Timing {
    let mut timing = Timing::new(related, kind);
    timing.cell_rise = rise;
    timing.cell_fall = fall;
    timing
}

fn constraint(related: &str, kind: Kind, rise: Option<Table>, fall: Option<Table>) -> Timing {
    let mut timing = Timing::new(related, kind);
    timing.rise_constraint = rise;
    timing.fall_constraint = fall;
    timing
}

fn pin(name: &str, direction: Direction, timing: Vec<Timing>) -> Pin {
    let mut pin = Pin::new(name, direction);
    pin.timing = timing;
    pin
}

fn cell(name: &str, pins: Vec<Pin>) -> Cell {
    Cell { name: name.to_string(), area: 1.0, leakage: Vec::new(), flip_flop: None, pins, physical: Vec::new() }
}

fn sample() -> Library {
    use Direction::{Input, Output};
    let corner = Corner { name: "typ_3p30V_25C".to_string(), process: "tt".to_string(), vdd: 3.3, temp: 25.0, res: "typ".to_string(), cap: "typ".to_string() };

    // inv_1 by hand: rise 0.202 and fall 0.312 at the middle
    let rise = grid([[0.101, 0.102, 0.103], [0.201, 0.202, 0.203], [0.301, 0.302, 0.303]]);
    let fall = grid([[0.111, 0.112, 0.113], [0.211, 0.312, 0.213], [0.311, 0.412, 0.313]]);
    let inverter = cell("detox_inv_1", vec![pin("A", Input, vec![]), pin("Y", Output, vec![arc("A", Kind::Combinational, Some(rise), Some(fall))])]);

    // nand2_1 in a 7 x 7 table: entry (3, 3) is 0.033 and 0.133
    let mut seven = Table::new(vec![0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0], vec![0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1]);
    for (row, values) in seven.values.iter_mut().enumerate() {
        for (column, value) in values.iter_mut().enumerate() {
            *value = 0.01 * row as f64 + 0.001 * column as f64;
        }
    }
    let mut seven_fall = seven.clone();
    seven_fall.values.iter_mut().flatten().for_each(|value| *value += 0.1);
    let nand = cell(
        "detox_nand2_1",
        vec![
            pin("A", Input, vec![]),
            pin("B", Input, vec![]),
            pin("Y", Output, vec![arc("A", Kind::Combinational, Some(seven.clone()), Some(seven_fall.clone())), arc("B", Kind::Combinational, Some(ramp(0.5)), Some(ramp(0.6)))]),
        ],
    );

    let inverter_4 = cell("detox_inv_4", vec![pin("A", Input, vec![]), pin("Y", Output, vec![arc("A", Kind::Combinational, Some(ramp(0.25)), Some(ramp(0.26)))])]);
    let nor = cell(
        "detox_nor2_1",
        vec![
            pin("A", Input, vec![]),
            pin("B", Input, vec![]),
            pin("Y", Output, vec![arc("A", Kind::Combinational, Some(ramp(0.55)), Some(ramp(0.72))), arc("B", Kind::Combinational, Some(ramp(0.45)), Some(ramp(0.65)))]),
        ],
    );
    let buffer = cell("detox_buf_2", vec![pin("A", Input, vec![]), pin("X", Output, vec![arc("A", Kind::Combinational, Some(ramp(0.7)), Some(ramp(0.8)))])]);
    let high = cell("detox_tiehi", vec![pin("HI", Output, vec![])]);
    let low = cell("detox_tielo", vec![pin("LO", Output, vec![])]);

    let flip_flop = cell(
        "detox_dfrbp_1",
        vec![
            pin("CLK", Input, vec![constraint("CLK", Kind::MinPulseWidth, Some(widths([0.41, 0.42, 0.43])), Some(widths([0.51, 0.52, 0.53])))]),
            pin("D", Input, vec![constraint("CLK", Kind::SetupRising, Some(ramp(1.0)), Some(ramp(1.2))), constraint("CLK", Kind::HoldRising, Some(ramp(-0.4)), Some(ramp(-0.3)))]),
            pin(
                "RESET_B",
                Input,
                vec![
                    constraint("CLK", Kind::RecoveryRising, Some(ramp(1.4)), None),
                    constraint("CLK", Kind::RemovalRising, Some(ramp(1.5)), None),
                    constraint("RESET_B", Kind::MinPulseWidth, None, Some(widths([0.61, 0.62, 0.63]))),
                ],
            ),
            pin("Q", Output, vec![arc("CLK", Kind::RisingEdge, Some(ramp(2.0)), Some(ramp(2.1))), arc("RESET_B", Kind::Clear, None, Some(ramp(2.2)))]),
            pin("Q_N", Output, vec![arc("CLK", Kind::RisingEdge, Some(ramp(3.0)), Some(ramp(3.1))), arc("RESET_B", Kind::Clear, Some(ramp(3.2)), None)]),
        ],
    );
    let tap = cell("detox_tap", vec![]);
    let fill = cell("detox_fill_1", vec![]);
    Library { name: "detox_typ".to_string(), corner, cells: vec![inverter, inverter_4, nand, nor, buffer, high, low, flip_flop, tap, fill] }
}

fn functions() -> Vec<CellFunction> {
    let rules = Rules::from_pdk_root().expect("kit rules");
    let sources = library::sources(Path::new("cells"), &rules).unwrap();
    sources.iter().map(|(short, subckt)| func::read(&Path::new("cells").join(format!("{short}.func")), subckt).unwrap()).collect()
}

fn cell_mut<'a>(library: &'a mut Library, name: &str) -> &'a mut Cell {
    library.cells.iter_mut().find(|cell| cell.name == name).unwrap()
}

fn pin_mut<'a>(library: &'a mut Library, cell: &str, pin: &str) -> &'a mut Pin {
    cell_mut(library, cell).pins.iter_mut().find(|entry| entry.name == pin).unwrap()
}

fn written(library: &Library) -> String {
    verilog::write(library, &functions()).unwrap_or_else(|reason| panic!("{reason}"))
}

/// The module of one cell, from its `module` line to `endmodule`.
fn module<'a>(text: &'a str, cell: &str) -> &'a str {
    let start = text.find(&format!("module {cell} (")).unwrap_or_else(|| panic!("no module {cell}"));
    let end = start + text[start..].find("endmodule").unwrap();
    &text[start..end]
}

fn run(command: &mut Command) -> String {
    let output = command.output().unwrap_or_else(|error| panic!("cannot run {command:?}: {error}"));
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "{command:?} failed:\n{text}");
    text
}

// ---------------------------------------------------------------- delays

#[test]
fn inverter_delays_are_the_hand_picked_middle_entries() {
    // Row 1 and column 1 of each 3 x 3 table: 0.202 rising, 0.312 falling
    let text = written(&sample());
    assert!(module(&text, "detox_inv_1").contains("    (A => Y) = (0.202, 0.312);\n"), "{text}");
}

#[test]
fn every_specify_entry_is_its_table_entry() {
    let text = written(&sample());
    let nand = module(&text, "detox_nand2_1");
    assert!(nand.contains("    (A => Y) = (0.033, 0.133);\n    (B => Y) = (0.61, 0.71);\n"), "{nand}");
    assert!(module(&text, "detox_buf_2").contains("    (A => X) = (0.81, 0.91);\n"), "{text}");
    let flip_flop = module(&text, "detox_dfrbp_1");
    let expected = [
        "(posedge CLK => (Q : D)) = (2.11, 2.21);",
        "(negedge RESET_B => (Q : 1'b0)) = 2.31;",
        "(posedge CLK => (Q_N : ~D)) = (3.11, 3.21);",
        "(negedge RESET_B => (Q_N : 1'b1)) = 3.31;",
        "$width(posedge CLK, 0.42);",
        "$width(negedge CLK, 0.52);",
        "$setup(posedge D, posedge CLK, 1.11);",
        "$setup(negedge D, posedge CLK, 1.31);",
        "$hold(posedge CLK, posedge D, -0.29);",
        "$hold(posedge CLK, negedge D, -0.19);",
        "$recovery(posedge RESET_B, posedge CLK, 1.51);",
        "$removal(posedge RESET_B, posedge CLK, 1.61);",
        "$width(negedge RESET_B, 0.62);",
    ];
    let block: Vec<&str> = flip_flop.lines().skip_while(|line| line.trim() != "specify").skip(1).take_while(|line| line.trim() != "endspecify").map(str::trim).collect();
    assert_eq!(block, expected, "{flip_flop}");
}

#[test]
fn arcs_in_either_order_keep_their_own_delays_and_ports_keep_the_netlist_order() {
    let mut library = sample();
    let nand = cell_mut(&mut library, "detox_nand2_1");
    nand.pins.reverse();
    let output = nand.pins.iter_mut().find(|pin| pin.name == "Y").unwrap();
    output.timing.reverse();
    let text = written(&library);
    let nand = module(&text, "detox_nand2_1");
    assert!(nand.starts_with("module detox_nand2_1 (A, B, Y);\n  input  A;\n  input  B;\n  output Y;\n"), "{nand}");
    assert!(nand.contains("    (B => Y) = (0.61, 0.71);\n    (A => Y) = (0.033, 0.133);\n"), "{nand}");
}

#[test]
fn conditional_arcs_become_state_dependent_paths() {
    let mut library = sample();
    let output = pin_mut(&mut library, "detox_nand2_1", "Y");
    output.timing[1].when = Some("A".to_string());
    let text = written(&library);
    assert!(module(&text, "detox_nand2_1").contains("    if (A) (B => Y) = (0.61, 0.71);\n"), "{text}");
}

// ---------------------------------------------------------------- modules

#[test]
fn file_and_modules_follow_the_conventions() {
    let text = written(&sample());
    assert!(text.starts_with("// Generated by `detox char`"), "{text}");
    assert!(text.contains("\n`timescale 1ns/1ps\n"), "{text}");
    assert!(text.contains("typ_3p30V_25C"), "{text}");
    assert!(text.contains("`celldefine\nmodule detox_tap ();\nendmodule\n`endcelldefine\n"), "{text}");
    assert!(text.contains("`celldefine\nmodule detox_fill_1 ();\nendmodule\n`endcelldefine\n"), "{text}");
    assert!(module(&text, "detox_tiehi").contains("assign HI = 1'b1;"), "{text}");
    assert!(module(&text, "detox_tielo").contains("assign LO = 1'b0;"), "{text}");
    assert!(!module(&text, "detox_tiehi").contains("specify"), "{text}");
    assert!(module(&text, "detox_nand2_1").contains("assign Y = ~(A & B);"), "{text}");
    let flip_flop = module(&text, "detox_dfrbp_1");
    assert!(flip_flop.starts_with("module detox_dfrbp_1 (CLK, D, RESET_B, Q, Q_N);"), "{flip_flop}");
    assert!(flip_flop.contains("  always @(posedge CLK or negedge RESET_B)\n    if (~RESET_B) IQ <= 1'b0;\n    else IQ <= D;\n"), "{flip_flop}");
    assert!(module(&text, "detox_nor2_1").contains("assign Y = ~(A | B);"), "{text}");
    for cell in ["detox_buf_2", "detox_dfrbp_1", "detox_fill_1", "detox_inv_1", "detox_inv_4", "detox_nand2_1", "detox_nor2_1", "detox_tap", "detox_tiehi", "detox_tielo"] {
        module(&text, cell);
    }
}

#[test]
fn iverilog_reads_the_models_with_and_without_specify() {
    let scratch = Scratch::new("verilog", "iverilog");
    let path = scratch.write("detox.v", &written(&sample()));
    run(Command::new("iverilog").arg("-o").arg("/dev/null").arg(&path));
    run(Command::new("iverilog").arg("-gspecify").arg("-o").arg("/dev/null").arg(&path));
}

/// A testbench that prints when each output moves, run with the specify
/// delays in force.
const BENCH: &str = r#"
module bench;
  reg A, B, CLK, D, RESET_B;
  wire Y, Y2, HI, LO, Q, Q_N;
  detox_inv_1 inverter (.A(A), .Y(Y));
  detox_nand2_1 nand2 (.A(A), .B(B), .Y(Y2));
  detox_tiehi high (.HI(HI));
  detox_tielo low (.LO(LO));
  detox_dfrbp_1 register (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
  always @(Y) $display("Y %0d %b", $realtime * 1000, Y);
  always @(Q) $display("Q %0d %b", $realtime * 1000, Q);
  always @(Q_N) $display("Q_N %0d %b", $realtime * 1000, Q_N);
  initial begin
    A = 0; B = 1; CLK = 0; D = 1; RESET_B = 1;
    #1 RESET_B = 0;
    #9 A = 1;
    #10 $display("nand %b %b", Y2, {HI, LO});
    A = 0;
    #10 RESET_B = 1;
    #10 CLK = 1;
    #10 CLK = 0;
    #10 RESET_B = 0;
    #10 $finish;
  end
endmodule
"#;

#[test]
fn simulated_delays_take_rise_and_fall_in_their_order() {
    let scratch = Scratch::new("verilog", "simulated");
    let model = scratch.write("detox.v", &written(&sample()));
    let bench = scratch.write("bench.v", &format!("`timescale 1ns/1ps\n{BENCH}"));
    let compiled = scratch.path("bench.vvp");
    run(Command::new("iverilog").arg("-gspecify").arg("-o").arg(&compiled).arg(&model).arg(&bench));
    let output = run(Command::new("vvp").arg("-n").arg(&compiled));
    let lines: Vec<&str> = output.lines().filter(|line| !line.contains("VCD") && !line.contains("finish")).collect();
    // Times in ps: A rises at 10 ns and Y falls 312 ps later, A falls at 20 ns
    // and Y rises 202 ps later; RESET_B falls at 1 and 60 ns, CLK rises at 40 ns
    let expected = [
        "Y 202 1",
        "Q 3310 0",
        "Q_N 4310 1",
        "Y 10312 0",
        "nand 0 10",
        "Y 20202 1",
        "Q 42110 1",
        "Q_N 43210 0",
        "Q 62310 0",
        "Q_N 63310 1",
    ];
    assert_eq!(lines, expected, "{output}");
}

// ---------------------------------------------------------------- refused libraries

fn refused(library: &Library) -> String {
    verilog::write(library, &functions()).expect_err("the library must be refused")
}

#[test]
fn a_missing_combinational_arc_fails() {
    let mut library = sample();
    pin_mut(&mut library, "detox_nand2_1", "Y").timing.retain(|timing| timing.related_pin != "B");
    assert_eq!(refused(&library), "detox_nand2_1: Liberty has no arc from B to Y");
}

#[test]
fn a_missing_clock_or_clear_arc_fails() {
    let mut library = sample();
    pin_mut(&mut library, "detox_dfrbp_1", "Q_N").timing.retain(|timing| timing.kind != Kind::Clear);
    assert_eq!(refused(&library), "detox_dfrbp_1: Liberty has no clear arc from RESET_B to Q_N");
    let mut library = sample();
    pin_mut(&mut library, "detox_dfrbp_1", "Q").timing.retain(|timing| timing.kind != Kind::RisingEdge);
    assert_eq!(refused(&library), "detox_dfrbp_1: Liberty has no rising_edge arc from CLK to Q");
}

#[test]
fn a_missing_cell_or_output_pin_fails() {
    let mut library = sample();
    library.cells.retain(|cell| cell.name != "detox_buf_2");
    assert!(refused(&library).contains("the Liberty of typ_3p30V_25C has no such cell"));
    let mut library = sample();
    cell_mut(&mut library, "detox_tielo").pins.clear();
    assert_eq!(refused(&library), "detox_tielo: Liberty has no output pin LO");
    let mut library = sample();
    cell_mut(&mut library, "detox_inv_1").pins.push(Pin::new("C", Direction::Input));
    assert_eq!(refused(&library), "detox_inv_1: Liberty pin C is no port of the netlist");
}

#[test]
fn a_combinational_arc_without_one_edge_fails() {
    let mut library = sample();
    pin_mut(&mut library, "detox_inv_1", "Y").timing[0].cell_fall = None;
    assert_eq!(refused(&library), "detox_inv_1: combinational arc from A to Y has no cell_fall");
    let mut library = sample();
    pin_mut(&mut library, "detox_inv_1", "Y").timing[0].cell_rise = None;
    assert_eq!(refused(&library), "detox_inv_1: combinational arc from A to Y has no cell_rise");
}

#[test]
fn an_arc_from_a_pin_the_output_ignores_fails() {
    let mut library = sample();
    let mut timing = Timing::new("D", Kind::Combinational);
    timing.sense = Some(Sense::Positive);
    timing.cell_rise = Some(ramp(0.1));
    timing.cell_fall = Some(ramp(0.1));
    pin_mut(&mut library, "detox_dfrbp_1", "Q").timing.push(timing);
    let reason = refused(&library);
    assert!(reason.contains("combinational arc from D to Q, but \"IQ\" does not depend on D"), "{reason}");
}

#[test]
fn rising_edge_arcs_of_a_falling_clock_fail() {
    let mut cells = functions();
    let flip_flop = cells.iter_mut().find(|cell| cell.cell == "detox_dfrbp_1").unwrap();
    flip_flop.flip_flop.as_mut().unwrap().clocked_on = func::Expr::parse("!CLK").unwrap();
    let reason = verilog::write(&sample(), &cells).unwrap_err();
    assert_eq!(reason, "detox_dfrbp_1: rising_edge arc from CLK to Q, but the ff is clocked on \"!CLK\"");
}

#[test]
fn a_table_one_row_short_fails() {
    let mut library = sample();
    let output = pin_mut(&mut library, "detox_buf_2", "X");
    output.timing[0].cell_rise.as_mut().unwrap().values.pop();
    let reason = refused(&library);
    assert!(reason.contains("detox_buf_2: combinational arc from A to X, cell_rise: the table's values do not match its indices"), "{reason}");
}

#[test]
fn a_conditional_constraint_fails() {
    let mut library = sample();
    pin_mut(&mut library, "detox_dfrbp_1", "D").timing[0].when = Some("RESET_B".to_string());
    let reason = refused(&library);
    assert!(reason.contains("setup_rising of D by CLK: a constraint with a when is not written"), "{reason}");
}
