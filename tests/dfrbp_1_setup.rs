// ============================================================================
// dfrbp_1_setup.rs : the setup bench's runner on small cases
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;

use common::{project, python, Scratch};

// ---------------------------------------------------------------- helpers

const CORNER: &str = "typ_3p30V_25C";

fn case(name: &str) -> PathBuf {
    project().join("tests").join("cases").join(name)
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// A folder of Liberty corners holding `lib` as the typical one.
fn libs(scratch: &Scratch, lib: &str) -> PathBuf {
    let folder = scratch.path("lib");
    fs::create_dir_all(folder.join(CORNER)).unwrap();
    fs::write(folder.join(CORNER).join("detox.lib"), lib).unwrap();
    folder
}

fn case_lib() -> String {
    fs::read_to_string(case("dfrbp_1_setup.lib")).unwrap()
}

fn lib_with(from: &str, to: &str) -> String {
    let original = case_lib();
    assert!(original.contains(from), "no {from:?} in dfrbp_1_setup.lib");
    original.replacen(from, to, 1)
}

/// Runs the bench as signoff does, with its environment, from the project's root.
fn bench(scratch: &Scratch, libs: &Path, netlist: &str, unset: &[&str]) -> Output {
    let folder = scratch.path("run");
    fs::create_dir_all(&folder).unwrap();
    let mut command = Command::new(python());
    command
        .current_dir(project())
        .arg(project().join("scripts").join("dfrbp_1_setup.py"))
        .arg("--libs")
        .arg(libs)
        .env("SIGNOFF_CORNER", CORNER)
        .env("SIGNOFF_VDD", "3.3")
        .env("SIGNOFF_HEADER", case("dfrbp_1_setup_header.spice"))
        .env("SIGNOFF_NETLIST", case(netlist))
        .env("SIGNOFF_DIR", &folder);
    for name in unset {
        command.env_remove(name);
    }
    command.output().unwrap_or_else(|error| panic!("cannot run {} dfrbp_1_setup.py: {error}", python()))
}

fn passes(output: &Output) -> String {
    assert_eq!(output.status.code(), Some(0), "stdout:\n{}\nstderr:\n{}", text(&output.stdout), text(&output.stderr));
    text(&output.stdout)
}

fn fails(output: &Output, says: &str) {
    let message = text(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "stdout:\n{}\nstderr:\n{message}", text(&output.stdout));
    assert!(message.contains(says), "no {says:?} in stderr:\n{message}");
    assert!(!text(&output.stdout).contains("q_end_pct"), "a failed run printed a figure:\n{}", text(&output.stdout));
}

// ---------------------------------------------------------------- figures

#[test]
fn a_captured_edge_prints_the_widened_time_and_q_at_its_rail() {
    let scratch = Scratch::new("dfrbp_1_setup", "captured");
    let out = passes(&bench(&scratch, &libs(&scratch, &case_lib()), "dfrbp_1_setup_follows.spice", &[]));
    // 85.155 ps at D and CLK slews of 2 ns, 5% later
    assert_eq!(out, "liberty_ps = 85.155\ntau_ps = 89.413\nq_end_pct = 100.00\n");
    let deck = fs::read_to_string(scratch.path("run").join("dfrbp_1_setup.sp")).unwrap();
    assert!(deck.contains(".param tau = 0.089413n\n"), "{deck}");
}

#[test]
fn a_flop_that_does_not_capture_prints_q_low() {
    let scratch = Scratch::new("dfrbp_1_setup", "missed");
    let out = passes(&bench(&scratch, &libs(&scratch, &case_lib()), "dfrbp_1_setup_stuck_low.spice", &[]));
    assert!(out.ends_with("q_end_pct = 0.00\n"), "{out}");
}

#[test]
fn the_widening_is_two_picoseconds_below_forty_and_five_percent_above() {
    let scratch = Scratch::new("dfrbp_1_setup", "widening");
    for (value, tau) in [("0.039", "41.000"), ("0.041", "43.050"), ("-0.03", "-28.000"), ("-0.1", "-95.000"), ("0", "2.000")] {
        let lib = libs(&scratch, &lib_with("0.085155", value));
        let out = passes(&bench(&scratch, &lib, "dfrbp_1_setup_follows.spice", &[]));
        assert!(out.contains(&format!("tau_ps = {tau}\n")), "{value} ns: {out}");
    }
}

#[test]
fn the_point_is_read_at_both_slews_of_two_nanoseconds() {
    // Every other entry of the setup rise table, and the fall and hold tables, move without effect
    let scratch = Scratch::new("dfrbp_1_setup", "point");
    let lib = case_lib().replace("0.266405, 0.16328, 0.085155", "0.9, 0.8, 0.085155").replace("-0.103126", "0.7");
    let out = passes(&bench(&scratch, &libs(&scratch, &lib), "dfrbp_1_setup_follows.spice", &[]));
    assert!(out.starts_with("liberty_ps = 85.155\n"), "{out}");
    let lib = lib_with("0.3, 0.2, 0.1", "0.3, 0.2, 0.5").replace("0.1, 0.2, 0.777", "0.1, 0.2, 0.6");
    let out = passes(&bench(&scratch, &libs(&scratch, &lib), "dfrbp_1_setup_follows.spice", &[]));
    assert!(out.starts_with("liberty_ps = 85.155\n"), "{out}");
}

#[test]
fn ports_on_a_continuation_line_are_read() {
    let scratch = Scratch::new("dfrbp_1_setup", "continued");
    let out = passes(&bench(&scratch, &libs(&scratch, &case_lib()), "dfrbp_1_setup_continued.spice", &[]));
    assert!(out.ends_with("q_end_pct = 100.00\n"), "{out}");
}

// ---------------------------------------------------------------- refusals

#[test]
fn q_may_stand_just_under_a_tenth_of_vdd_before_the_edge() {
    // 0.320 V passes and 0.340 V fails, against 0.33 V
    let scratch = Scratch::new("dfrbp_1_setup", "rail");
    let lib = libs(&scratch, &case_lib());
    let out = passes(&bench(&scratch, &lib, "dfrbp_1_setup_q_below_rail.spice", &[]));
    assert!(out.ends_with("q_end_pct = 9.71\n"), "{out}");
    fails(&bench(&scratch, &lib, "dfrbp_1_setup_q_above_rail.spice", &[]), "Q is 0.340206 V before the edge");
}

#[test]
fn q_high_before_the_edge_fails() {
    let scratch = Scratch::new("dfrbp_1_setup", "high_before");
    fails(&bench(&scratch, &libs(&scratch, &case_lib()), "dfrbp_1_setup_stuck_high.spice", &[]), "the first clock pulse stored no 0");
}

#[test]
fn a_liberty_that_is_missing_or_garbled_fails() {
    let scratch = Scratch::new("dfrbp_1_setup", "liberty");
    fails(&bench(&scratch, &scratch.path("nothing"), "dfrbp_1_setup_follows.spice", &[]), "no Liberty of corner typ_3p30V_25C");
    let cases = [
        (lib_with("0.085155", "nan"), "is not a number"),
        (lib_with("0.16328, 0.085155\");", "0.16328\");"), "values are not 3 by 3"),
        (case_lib().replace("index_2 (\"0.05, 0.5, 2\");\n          values (\"-0.033203", "index_2 (\"0.05, 0.5, 2.5\");\n          values (\"-0.033203"), "index_2 holds no 2 ns"),
        (lib_with("cell (detox_dfrbp_1)", "cell (detox_dfrbp_2)"), "no cell detox_dfrbp_1"),
        (lib_with("timing_type : setup_rising;", "timing_type : setup_falling;"), "0 setup_rising groups related to CLK"),
        (lib_with("timing_type : hold_rising;", "timing_type : setup_rising;"), "2 setup_rising groups related to CLK"),
        (lib_with("rise_constraint (constraint_3x3) {", "fall_power (constraint_3x3) {"), "has no rise_constraint"),
        (lib_with("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;", "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;"), "are not the constrained and related slews"),
        (lib_with("pin (D) {", "pin (DATA) {"), "has no pin D"),
        (case_lib()[..case_lib().len() / 2].to_string(), "dfrbp_1_setup"),
    ];
    for (index, (lib, says)) in cases.iter().enumerate() {
        let folder = Scratch::new("dfrbp_1_setup", &format!("liberty_{index}"));
        fails(&bench(&folder, &libs(&folder, lib), "dfrbp_1_setup_follows.spice", &[]), says);
    }
}

#[test]
fn a_netlist_with_other_ports_or_without_the_cell_fails() {
    let scratch = Scratch::new("dfrbp_1_setup", "netlist");
    let lib = libs(&scratch, &case_lib());
    fails(&bench(&scratch, &lib, "dfrbp_1_setup_ports_swapped.spice", &[]), "has ports D CLK RESET_B Q Q_N VDD VSS");
    fails(&bench(&scratch, &lib, "dfrbp_1_setup_other_cell.spice", &[]), "no .subckt detox_dfrbp_1");
    fails(&bench(&scratch, &lib, "dfrbp_1_setup_no_such_file.spice", &[]), "No such file");
}

#[test]
fn a_deck_that_ngspice_refuses_fails() {
    let scratch = Scratch::new("dfrbp_1_setup", "refused");
    fails(&bench(&scratch, &libs(&scratch, &case_lib()), "dfrbp_1_setup_unknown_call.spice", &[]), "dfrbp_1_setup.log");
}

#[test]
fn a_line_that_ngspice_ignores_fails() {
    // ngspice runs on without the resistor and exits 0, so only its warning shows the loss
    let scratch = Scratch::new("dfrbp_1_setup", "ignored");
    fails(&bench(&scratch, &libs(&scratch, &case_lib()), "dfrbp_1_setup_valueless_resistor.spice", &[]), "is not a valid resistor instance line, ignored!");
}

#[test]
fn a_run_outside_signoff_fails() {
    let scratch = Scratch::new("dfrbp_1_setup", "environment");
    let lib = libs(&scratch, &case_lib());
    fails(&bench(&scratch, &lib, "dfrbp_1_setup_follows.spice", &["SIGNOFF_DIR"]), "SIGNOFF_DIR not set");
    fails(&bench(&scratch, &lib, "dfrbp_1_setup_follows.spice", &["SIGNOFF_CORNER", "SIGNOFF_VDD"]), "SIGNOFF_CORNER, SIGNOFF_VDD not set");
}
