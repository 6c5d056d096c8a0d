// -----------------------------------------------------------------------------
// rail_clusters.rs  Rail cluster check on the shape cases
// -----------------------------------------------------------------------------

use std::env;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

// -----------------------------------------------------------------------------
// Helpers
// -----------------------------------------------------------------------------

fn python() -> String {
    env::var("PYTHON_EXE")
        .ok()
        .filter(|name| !name.is_empty())
        .unwrap_or_else(|| "python3".to_string())
}

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

struct Scratch {
    folder: PathBuf,
}

impl Scratch {
    fn new(test: &str) -> Scratch {
        let folder = env::temp_dir().join(format!(
            "detox-rail-clusters-{}-{}",
            std::process::id(),
            test
        ));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder)
            .unwrap_or_else(|error| panic!("cannot create {}: {error}", folder.display()));
        Scratch { folder }
    }

    fn path(&self, name: &str) -> PathBuf {
        self.folder.join(name)
    }
}

impl Drop for Scratch {
    // Keep the folder after a failed test so that its GDS can be opened.
    fn drop(&mut self) {
        if !std::thread::panicking() {
            let _ = fs::remove_dir_all(&self.folder);
        }
    }
}

fn run_script(script: &str, arguments: &[&Path]) -> Output {
    Command::new(python())
        .arg(project().join("klayout").join(script))
        .args(arguments)
        .output()
        .unwrap_or_else(|error| panic!("cannot run {} {script}: {error}", python()))
}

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

fn check(gds: &[&Path]) -> (Option<i32>, String) {
    let output = run_script("rail_clusters.py", gds);
    (output.status.code(), stdout(&output))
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
    let scratch = Scratch::new("inverter_rails_reach_sources");
    let gds = write_case(&scratch, "rails_inverter");
    let (code, report) = check(&[&gds]);

    assert_eq!(code, Some(0), "report:\n{report}");
    assert_line(
        &report,
        "rails_inverter VDD: cluster reaches 1 source/drain regions",
    );
    assert_line(
        &report,
        "rails_inverter VSS: cluster reaches 1 source/drain regions",
    );
    assert_eq!(last_line(&report), "rail clusters: 1 passed, 0 failed");
}

#[test]
fn cut_vdd_source_fails() {
    let scratch = Scratch::new("cut_vdd_source_fails");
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
    let scratch = Scratch::new("missing_vdd_label_fails");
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
fn cell_without_transistor_passes() {
    let scratch = Scratch::new("cell_without_transistor_passes");
    let gds = write_case(&scratch, "rails_no_transistor");
    let (code, report) = check(&[&gds]);

    assert_eq!(code, Some(0), "report:\n{report}");
    assert_line(
        &report,
        "rails_no_transistor: no transistor, the rail check does not apply",
    );
    assert_eq!(last_line(&report), "rail clusters: 1 passed, 0 failed");
}

#[test]
fn missing_gds_fails() {
    let scratch = Scratch::new("missing_gds_fails");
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
    let scratch = Scratch::new("repeated_gds_passes");
    let gds = write_case(&scratch, "rails_inverter");
    let (code, report) = check(&[&gds, &gds]);

    assert_eq!(code, Some(0), "report:\n{report}");
    assert_eq!(last_line(&report), "rail clusters: 2 passed, 0 failed");
}

#[test]
fn one_failing_cell_fails_the_run() {
    let scratch = Scratch::new("one_failing_cell_fails_the_run");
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
    let scratch = Scratch::new("garbled_shape_file_is_rejected");
    assert_shape_file_rejected(&scratch, &case("rails_garbled"));
}

#[test]
fn missing_shape_file_is_rejected() {
    let scratch = Scratch::new("missing_shape_file_is_rejected");
    assert_shape_file_rejected(&scratch, &scratch.path("absent.json"));
}

#[test]
fn box_with_five_fields_is_rejected() {
    let scratch = Scratch::new("box_with_five_fields_is_rejected");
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
    let scratch = Scratch::new("fractional_coordinate_is_rejected");
    let shapes = scratch.path("fractional.json");
    fs::write(
        &shapes,
        r#"{"cell": "fractional", "boxes": [[8, 0, 0, 0, 480, 440.5]], "texts": []}"#,
    )
    .expect("cannot write shape file");
    assert_shape_file_rejected(&scratch, &shapes);
}

#[test]
fn generated_inv_1_rails_reach_sources() {
    let scratch = Scratch::new("generated_inv_1");
    let only = vec!["inv_1".to_string()];
    detox::library::build(&project().join("cells"), &scratch.folder, &only, detox::library::Writer::Gds21)
        .expect("inv_1 builds");
    let gds = scratch.path("gds/detox_inv_1.gds");
    let (code, report) = check(&[&gds]);

    assert_eq!(code, Some(0), "report:\n{report}");
    assert_line(&report, "detox_inv_1 VDD: cluster reaches 1 source/drain regions");
    assert_line(&report, "detox_inv_1 VSS: cluster reaches 1 source/drain regions");
}
