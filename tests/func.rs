// ============================================================================
// func.rs : function files of the cells, good and bad inputs
// ============================================================================

use std::path::Path;

use detox::func::{self, CellFunction, Expr};
use detox::liberty;
use detox::netlist::{self, Subckt};
use detox::tech::Rules;

fn subckt(cell: &str) -> Subckt {
    let rules = Rules::from_pdk_root().expect("kit rules");
    netlist::read(&Path::new("cells").join(format!("{cell}.spice")), &rules).unwrap()
}

fn function(cell: &str) -> CellFunction {
    func::read(&Path::new("cells").join(format!("{cell}.func")), &subckt(cell)).unwrap_or_else(|reason| panic!("{reason}"))
}

fn case(name: &str, cell: &str) -> Result<CellFunction, String> {
    func::read(&Path::new("tests/cases").join(name), &subckt(cell))
}

fn refused(name: &str, cell: &str) -> String {
    case(name, cell).expect_err("the case must be refused")
}

fn expr(text: &str) -> Expr {
    Expr::parse(text).unwrap()
}

// ---------------------------------------------------------------- cells

#[test]
fn combinational_cells_read_their_functions() {
    for (cell, output, text) in [("inv_1", "Y", "!A"), ("inv_4", "Y", "!A"), ("nand2_1", "Y", "!(A&B)"), ("nor2_1", "Y", "!(A|B)"), ("buf_2", "X", "A"), ("tiehi", "HI", "1"), ("tielo", "LO", "0")] {
        let read = function(cell);
        assert_eq!(read.outputs, vec![(output.to_string(), expr(text))], "{cell}");
        assert_eq!(read.output(output).unwrap().to_string(), text, "{cell}");
        assert!(read.flip_flop.is_none() && read.storage.is_empty(), "{cell}");
    }
    let nand = function("nand2_1");
    assert_eq!(nand.cell, "detox_nand2_1");
    assert_eq!(nand.ports, ["A", "B", "Y"]);
    assert_eq!(nand.inputs, ["A", "B"]);
    assert!(function("tiehi").inputs.is_empty());
}

#[test]
fn flip_flop_reads_its_group_outputs_and_storage() {
    let read = function("dfrbp_1");
    assert_eq!(read.ports, ["CLK", "D", "RESET_B", "Q", "Q_N"]);
    assert_eq!(read.inputs, ["CLK", "D", "RESET_B"]);
    assert_eq!(read.outputs, vec![("Q".to_string(), expr("IQ")), ("Q_N".to_string(), expr("IQN"))]);
    assert_eq!(read.storage, ["m1", "m2", "s1", "s2"]);
    let flip_flop = read.flip_flop.unwrap();
    assert_eq!(flip_flop.state, ("IQ".to_string(), "IQN".to_string()));
    assert_eq!(flip_flop.clocked_on, expr("CLK"));
    assert_eq!(flip_flop.next_state, expr("D"));
    assert_eq!(flip_flop.clear, Some(expr("!RESET_B")));
    let written = flip_flop.liberty();
    assert_eq!(
        written,
        liberty::FlipFlop { state: ("IQ".to_string(), "IQN".to_string()), clocked_on: "CLK".to_string(), next_state: "D".to_string(), clear: Some("!RESET_B".to_string()) }
    );
}

#[test]
fn cells_without_outputs_need_no_file() {
    for cell in ["tap", "fill_1"] {
        assert!(!Path::new("cells").join(format!("{cell}.func")).exists());
        let read = function(cell);
        assert!(read.ports.is_empty() && read.outputs.is_empty() && read.flip_flop.is_none(), "{cell}");
    }
}

#[test]
fn a_cell_with_outputs_and_no_file_fails() {
    let reason = func::read(Path::new("tests/cases/func_missing.func"), &subckt("inv_1")).unwrap_err();
    assert!(reason.starts_with("tests/cases/func_missing.func: cannot read the function file of detox_inv_1"), "{reason}");
}

#[test]
fn groups_in_either_order_give_the_same_cell() {
    let reordered = case("func_pin_order.func", "dfrbp_1").unwrap();
    let original = function("dfrbp_1");
    assert_eq!(reordered.outputs, original.outputs);
    assert_eq!(reordered.flip_flop, original.flip_flop);
    assert_eq!(reordered.storage, ["s2", "s1", "m2", "m1"]);
}

// ---------------------------------------------------------------- refused files

#[test]
fn unknown_key_in_a_group_names_file_and_line() {
    let reason = refused("func_unknown_key.func", "dfrbp_1");
    assert!(reason.starts_with("tests/cases/func_unknown_key.func:7: unknown key preset in the ff group"), "{reason}");
}

#[test]
fn unknown_top_level_key_names_file_and_line() {
    let reason = refused("func_unknown_group.func", "nand2_1");
    assert!(reason.starts_with("tests/cases/func_unknown_group.func:5: unknown key direction"), "{reason}");
}

#[test]
fn garbled_line_names_file_and_line_after_a_long_comment() {
    let reason = refused("func_garbled_line.func", "nand2_1");
    assert!(reason.starts_with("tests/cases/func_garbled_line.func:6: garbled line: expected ':'"), "{reason}");
}

#[test]
fn garbled_expression_names_file_and_line() {
    let reason = refused("func_garbled_expression.func", "nand2_1");
    assert!(reason.starts_with("tests/cases/func_garbled_expression.func:5: garbled expression \"!(A&B\""), "{reason}");
}

#[test]
fn function_of_an_unknown_pin_names_file_and_line() {
    let reason = refused("func_unknown_pin.func", "nand2_1");
    assert!(reason.starts_with("tests/cases/func_unknown_pin.func:4: \"!(A&C)\" names C, which is no pin of detox_nand2_1"), "{reason}");
}

#[test]
fn state_without_ff_group_is_an_unknown_pin() {
    let reason = refused("func_state_without_ff.func", "inv_1");
    assert!(reason.starts_with("tests/cases/func_state_without_ff.func:4: \"IQ\" names IQ, which is no pin of detox_inv_1"), "{reason}");
}

#[test]
fn clock_on_a_state_is_refused() {
    let reason = refused("func_clock_on_state.func", "dfrbp_1");
    assert!(reason.starts_with("tests/cases/func_clock_on_state.func:5: \"IQ\" names IQ, which may not appear there"), "{reason}");
}

#[test]
fn group_for_an_input_is_refused() {
    let reason = refused("func_not_output.func", "nand2_1");
    assert!(reason.starts_with("tests/cases/func_not_output.func:5: pin (A) is no output of detox_nand2_1"), "{reason}");
}

#[test]
fn output_without_function_is_refused() {
    let reason = refused("func_no_function.func", "nand2_1");
    assert!(reason.contains("func_no_function.func: output Y of detox_nand2_1 has no function"), "{reason}");
}

#[test]
fn ff_group_without_next_state_is_refused() {
    let reason = refused("func_no_next_state.func", "dfrbp_1");
    assert!(reason.starts_with("tests/cases/func_no_next_state.func:4: the ff group has no next_state"), "{reason}");
}

#[test]
fn storage_node_that_is_no_net_is_refused() {
    let reason = refused("func_unknown_storage.func", "dfrbp_1");
    assert!(reason.starts_with("tests/cases/func_unknown_storage.func:11: storage node m3 is no net of detox_dfrbp_1"), "{reason}");
}

#[test]
fn unclosed_comment_names_its_first_line() {
    let reason = refused("func_unclosed_comment.func", "inv_1");
    assert!(reason.starts_with("tests/cases/func_unclosed_comment.func:5: comment is not closed"), "{reason}");
}

#[test]
fn a_function_file_of_another_cell_is_refused() {
    let reason = func::read(Path::new("cells/inv_1.func"), &subckt("buf_2")).unwrap_err();
    assert!(reason.starts_with("cells/inv_1.func:4: pin (Y) is no output of detox_buf_2"), "{reason}");
}
