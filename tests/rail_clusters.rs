// -----------------------------------------------------------------------------
// rail_clusters.rs  Rail cluster check on the shape cases
// -----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Output;

mod common;

use common::{project, run_script, Scratch};

// -----------------------------------------------------------------------------
// Helpers
// -----------------------------------------------------------------------------

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn case(name: &str) -> PathBuf {
    project()
        .join("tests")
        .join("cases")
        .join(format!("{name}.json"))
}

fn write_case(scratch: &Scratch, name: &str) -> PathBuf {
    let gds = scratch.path(&format!("{name}.gds"));
    let output = run_script("write_gds.py", &[&case(name), &gds]);
    assert!(
        output.status.success(),
        "write_gds.py failed on {name}: {}",
        stderr(&output)
    );
    gds
}

fn cdl(name: &str) -> PathBuf {
    project()
        .join("tests")
        .join("cases")
        .join(format!("{name}.cdl"))
}

fn check_against(netlist: &Path, gds: &[&Path]) -> (Option<i32>, String) {
    let mut arguments: Vec<&Path> = vec![Path::new("--cdl"), netlist];
    arguments.extend_from_slice(gds);
    let output = run_script("rail_clusters.py", &arguments);
    (output.status.code(), stdout(&output))
}

fn check(gds: &[&Path]) -> (Option<i32>, String) {
    check_against(&cdl("rails"), gds)
}

fn assert_fails_on(name: &str, rails: &[&str]) {
    let scratch = Scratch::new("rail-clusters", name);
    let gds = write_case(&scratch, name);
    let (code, report) = check(&[&gds]);

    assert_eq!(code, Some(1), "report:\n{report}");
    for rail in rails {
        assert_line(
            &report,
            &format!("RAIL CLUSTER FAIL: {name} {rail} cluster reaches no transistor source or drain"),
        );
    }
    assert_eq!(last_line(&report), "rail clusters: 0 passed, 1 failed");
}

fn assert_cdl_rejected(scratch: &Scratch, netlist: &Path, reason: &str) {
    let gds = write_case(scratch, "rails_inverter");
    let (code, report) = check_against(netlist, &[&gds]);

    assert_eq!(code, Some(1), "report:\n{report}");
    assert!(
        report.lines().any(|line| line.starts_with("RAIL CLUSTER FAIL:")
            && line.contains(&netlist.display().to_string())
            && line.contains(reason)),
        "no failure with {reason:?} in:\n{report}"
    );
    assert!(!report.contains("cluster reaches"), "report:\n{report}");
    assert_eq!(last_line(&report), "rail clusters: 0 passed, 1 failed");
}

fn assert_failures(name: &str, failures: &[&str]) -> String {
    let scratch = Scratch::new("rail-clusters", name);
    let gds = write_case(&scratch, name);
    let (code, report) = check(&[&gds]);

    assert_eq!(code, Some(1), "report:\n{report}");
    let found: Vec<&str> = report
        .lines()
        .filter(|line| line.starts_with("RAIL CLUSTER FAIL:"))
        .collect();
    let expected: Vec<String> = failures
        .iter()
        .map(|failure| format!("RAIL CLUSTER FAIL: {name} {failure}"))
        .collect();
    assert_eq!(found, expected, "report:\n{report}");
    assert_eq!(last_line(&report), "rail clusters: 0 passed, 1 failed");
    report
}

/// Runs the check on one passing case, each rail reaching one source or drain.
fn assert_passes(test: &str, name: &str) {
    let scratch = Scratch::new("rail-clusters", test);
    let gds = write_case(&scratch, name);
    let (code, report) = check(&[&gds]);

    assert_eq!(code, Some(0), "report:\n{report}");
    for rail in ["VDD", "VSS"] {
        assert_line(&report, &format!("{name} {rail}: cluster reaches 1 source/drain regions"));
    }
    assert_eq!(last_line(&report), "rail clusters: 1 passed, 0 failed");
}

fn last_line(report: &str) -> &str {
    report.lines().last().unwrap_or("")
}

fn assert_line(report: &str, line: &str) {
    assert!(
        report.lines().any(|candidate| candidate == line),
        "no line {line:?} in:\n{report}"
    );
}

fn assert_shape_file_rejected(scratch: &Scratch, shapes: &Path) {
    let gds = scratch.path("rejected.gds");
    let output = run_script("write_gds.py", &[shapes, &gds]);
    let message = stderr(&output);

    assert_eq!(output.status.code(), Some(1), "stderr:\n{message}");
    assert_eq!(message.lines().count(), 1, "stderr:\n{message}");
    assert!(
        message.contains(&shapes.display().to_string()),
        "stderr:\n{message}"
    );
    assert!(!gds.exists());
}

// -----------------------------------------------------------------------------
// Rail clusters
// -----------------------------------------------------------------------------

#[test]
fn inverter_rails_reach_sources() {
    assert_passes("inverter_rails_reach_sources", "rails_inverter");
}

#[test]
fn cut_vdd_source_fails() {
    let scratch = Scratch::new("rail-clusters", "cut_vdd_source_fails");
    let gds = write_case(&scratch, "rails_cut_vdd");
    let (code, report) = check(&[&gds]);

    assert_eq!(code, Some(1), "report:\n{report}");
    assert_line(
        &report,
        "RAIL CLUSTER FAIL: rails_cut_vdd VDD cluster reaches no transistor source or drain",
    );
    assert_line(
        &report,
        "rails_cut_vdd VSS: cluster reaches 1 source/drain regions",
    );
    assert_eq!(last_line(&report), "rail clusters: 0 passed, 1 failed");
}

#[test]
fn missing_vdd_label_fails() {
    let scratch = Scratch::new("rail-clusters", "missing_vdd_label_fails");
    let gds = write_case(&scratch, "rails_no_label");
    let (code, report) = check(&[&gds]);

    assert_eq!(code, Some(1), "report:\n{report}");
    assert!(
        report
            .lines()
            .any(|line| line.starts_with("RAIL CLUSTER FAIL: rails_no_label")
                && line.contains("no VDD label")
                && line.contains(&gds.display().to_string())),
        "report:\n{report}"
    );
    assert_eq!(last_line(&report), "rail clusters: 0 passed, 1 failed");
}

#[test]
fn cell_without_devices_does_not_apply() {
    let scratch = Scratch::new("rail-clusters", "cell_without_devices_does_not_apply");
    let gds = write_case(&scratch, "rails_no_transistor");
    let (code, report) = check(&[&gds]);

    assert_eq!(code, Some(0), "report:\n{report}");
    assert_line(
        &report,
        "rails_no_transistor: no device in its CDL subcircuit, the rail check does not apply",
    );
    assert_eq!(last_line(&report), "rail clusters: 1 passed, 0 failed");
}

// -----------------------------------------------------------------------------
// Device recognition
// -----------------------------------------------------------------------------

/// An inverter without transistors: both rails reach nothing, and all its nets are one
const NO_TRANSISTOR: [&str; 5] = [
    "VDD cluster reaches no transistor source or drain",
    "VSS cluster reaches no transistor source or drain",
    "VDD and VSS are one cluster",
    "VDD and Y are one cluster",
    "VSS and Y are one cluster",
];

#[test]
fn deleted_gate_fails_both_rails_and_joins_them() {
    assert_failures("rails_no_gate", &NO_TRANSISTOR);
}

#[test]
fn deleted_psd_fails_vdd() {
    assert_fails_on("rails_no_psd", &["VDD"]);
}

#[test]
fn deleted_nwell_fails_vdd() {
    assert_fails_on("rails_no_nwell", &["VDD"]);
}

#[test]
fn thin_oxide_gates_fail_both_rails() {
    assert_fails_on("rails_no_thick_oxide", &["VDD", "VSS"]);
}

#[test]
fn short_gate_fails_both_rails_and_joins_them() {
    assert_failures("rails_short_gate", &NO_TRANSISTOR);
}

#[test]
fn pmos_stub_fails_vdd() {
    let report = assert_failures("rails_stub_pmos", &["VDD and Y are one cluster"]);
    assert_line(
        &report,
        "rails_stub_pmos VSS: cluster reaches 1 source/drain regions",
    );
}

#[test]
fn nmos_stub_fails_vss() {
    let report = assert_failures("rails_stub_nmos", &["VSS and Y are one cluster"]);
    assert_line(
        &report,
        "rails_stub_nmos VDD: cluster reaches 1 source/drain regions",
    );
}

#[test]
fn gate_ending_on_activ_edge_passes() {
    assert_passes("gate_ending_on_activ_edge_passes", "rails_gate_at_edge");
}

#[test]
fn drain_on_gate_corner_fails_vss() {
    let report = assert_failures(
        "rails_corner_gate",
        &["VSS cluster reaches no transistor source or drain"],
    );
    assert_line(
        &report,
        "rails_corner_gate VDD: cluster reaches 1 source/drain regions",
    );
}

#[test]
fn vdd_on_nmos_source_passes() {
    let scratch = Scratch::new("rail-clusters", "vdd_on_nmos_source_passes");
    let gds = write_case(&scratch, "rails_vdd_nmos");
    let (code, report) = check(&[&gds]);

    assert_eq!(code, Some(0), "report:\n{report}");
    assert_line(
        &report,
        "rails_vdd_nmos VDD: cluster reaches 1 source/drain regions",
    );
    assert_eq!(last_line(&report), "rail clusters: 1 passed, 0 failed");
}

// -----------------------------------------------------------------------------
// Shorts
// -----------------------------------------------------------------------------

#[test]
fn strap_between_rails_fails() {
    let report = assert_failures("rails_strap", &["VDD and VSS are one cluster"]);
    assert_line(
        &report,
        "rails_strap VDD: cluster reaches 2 source/drain regions",
    );
    assert_line(
        &report,
        "rails_strap VSS: cluster reaches 2 source/drain regions",
    );
}

// -----------------------------------------------------------------------------
// Source netlist
// -----------------------------------------------------------------------------

#[test]
fn cell_missing_from_cdl_fails() {
    let scratch = Scratch::new("rail-clusters", "cell_missing_from_cdl_fails");
    let gds = write_case(&scratch, "rails_unlisted");
    let (code, report) = check(&[&gds]);

    assert_eq!(code, Some(1), "report:\n{report}");
    assert!(
        report.lines().any(|line| line.starts_with("RAIL CLUSTER FAIL: rails_unlisted")
            && line.contains("no subcircuit rails_unlisted")),
        "report:\n{report}"
    );
    assert_eq!(last_line(&report), "rail clusters: 0 passed, 1 failed");
}

#[test]
fn missing_cdl_fails() {
    let scratch = Scratch::new("rail-clusters", "missing_cdl_fails");
    let netlist = scratch.path("absent.cdl");
    assert_cdl_rejected(&scratch, &netlist, "unreadable CDL");
}

#[test]
fn garbled_cdl_fails() {
    let scratch = Scratch::new("rail-clusters", "garbled_cdl_fails");
    assert_cdl_rejected(&scratch, &cdl("rails_garbled"), "device MP has 4 fields");
}

#[test]
fn cdl_without_ends_fails() {
    let scratch = Scratch::new("rail-clusters", "cdl_without_ends_fails");
    let netlist = scratch.path("open.cdl");
    fs::write(&netlist, ".SUBCKT rails_inverter A Y VDD VSS\nMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n")
        .expect("cannot write CDL");
    assert_cdl_rejected(&scratch, &netlist, "rails_inverter has no .ENDS");
}

#[test]
fn cdl_with_unparsed_line_fails() {
    let scratch = Scratch::new("rail-clusters", "cdl_with_unparsed_line_fails");
    let netlist = scratch.path("unparsed.cdl");
    fs::write(&netlist, ".SUBCKT rails_inverter A Y VDD VSS\n= A Y\n.ENDS\n")
        .expect("cannot write CDL");
    assert_cdl_rejected(&scratch, &netlist, "line 2: unparsed line");
}

#[test]
fn empty_cdl_fails() {
    let scratch = Scratch::new("rail-clusters", "empty_cdl_fails");
    let netlist = scratch.path("empty.cdl");
    fs::write(&netlist, "* no subcircuit\n").expect("cannot write CDL");
    assert_cdl_rejected(&scratch, &netlist, "no subcircuit");
}

#[test]
fn run_without_cdl_fails() {
    let scratch = Scratch::new("rail-clusters", "run_without_cdl_fails");
    let gds = write_case(&scratch, "rails_inverter");
    let output = run_script("rail_clusters.py", &[&gds]);

    assert_eq!(output.status.code(), Some(1), "stdout:\n{}", stdout(&output));
    assert!(stderr(&output).starts_with("usage:"), "stderr:\n{}", stderr(&output));
}

#[test]
fn missing_gds_fails() {
    let scratch = Scratch::new("rail-clusters", "missing_gds_fails");
    let gds = scratch.path("absent.gds");
    let (code, report) = check(&[&gds]);

    assert_eq!(code, Some(1), "report:\n{report}");
    assert!(
        report
            .lines()
            .any(|line| line.starts_with("RAIL CLUSTER FAIL:")
                && line.contains(&gds.display().to_string())),
        "report:\n{report}"
    );
    assert_eq!(last_line(&report), "rail clusters: 0 passed, 1 failed");
}

#[test]
fn repeated_gds_passes() {
    let scratch = Scratch::new("rail-clusters", "repeated_gds_passes");
    let gds = write_case(&scratch, "rails_inverter");
    let (code, report) = check(&[&gds, &gds]);

    assert_eq!(code, Some(0), "report:\n{report}");
    assert_eq!(last_line(&report), "rail clusters: 2 passed, 0 failed");
}

#[test]
fn one_failing_cell_fails_the_run() {
    let scratch = Scratch::new("rail-clusters", "one_failing_cell_fails_the_run");
    let passing = write_case(&scratch, "rails_inverter");
    let failing = write_case(&scratch, "rails_cut_vdd");
    let (code, report) = check(&[&passing, &failing]);

    assert_eq!(code, Some(1), "report:\n{report}");
    assert_eq!(last_line(&report), "rail clusters: 1 passed, 1 failed");
}

// -----------------------------------------------------------------------------
// Shape file reader
// -----------------------------------------------------------------------------

#[test]
fn garbled_shape_file_is_rejected() {
    let scratch = Scratch::new("rail-clusters", "garbled_shape_file_is_rejected");
    assert_shape_file_rejected(&scratch, &case("rails_garbled"));
}

#[test]
fn missing_shape_file_is_rejected() {
    let scratch = Scratch::new("rail-clusters", "missing_shape_file_is_rejected");
    assert_shape_file_rejected(&scratch, &scratch.path("absent.json"));
}

#[test]
fn box_with_five_fields_is_rejected() {
    let scratch = Scratch::new("rail-clusters", "box_with_five_fields_is_rejected");
    let shapes = scratch.path("short_box.json");
    fs::write(
        &shapes,
        r#"{"cell": "short_box", "boxes": [[8, 0, 0, 0, 480]], "texts": []}"#,
    )
    .expect("cannot write shape file");
    assert_shape_file_rejected(&scratch, &shapes);
}

#[test]
fn fractional_coordinate_is_rejected() {
    let scratch = Scratch::new("rail-clusters", "fractional_coordinate_is_rejected");
    let shapes = scratch.path("fractional.json");
    fs::write(
        &shapes,
        r#"{"cell": "fractional", "boxes": [[8, 0, 0, 0, 480, 440.5]], "texts": []}"#,
    )
    .expect("cannot write shape file");
    assert_shape_file_rejected(&scratch, &shapes);
}

// -----------------------------------------------------------------------------
// Generated cells
// -----------------------------------------------------------------------------

#[test]
fn generated_cells_against_their_cdl() {
    let scratch = Scratch::new("rail-clusters", "generated_cells");
    let only = ["inv_1", "tap", "fill_1"].map(str::to_string);
    let outcome = detox::library::build(&project().join("cells"), &scratch.folder, &only, detox::library::Writer::Gds21).expect("cells build");
    assert!(outcome.refused.is_empty(), "{:?}", outcome.refused);
    let inv_1 = scratch.path("gds/detox_inv_1.gds");
    let tap = scratch.path("gds/detox_tap.gds");
    let fill_1 = scratch.path("gds/detox_fill_1.gds");
    let (code, report) = check_against(&scratch.path("cdl/detox.cdl"), &[&inv_1, &tap, &fill_1]);

    assert_eq!(code, Some(0), "report:\n{report}");
    assert_line(&report, "detox_inv_1 VDD: cluster reaches 1 source/drain regions");
    assert_line(&report, "detox_inv_1 VSS: cluster reaches 1 source/drain regions");
    assert_line(&report, "detox_tap: no device in its CDL subcircuit, the rail check does not apply");
    assert_line(&report, "detox_fill_1: no device in its CDL subcircuit, the rail check does not apply");
    assert_eq!(last_line(&report), "rail clusters: 3 passed, 0 failed");
}
