// -----------------------------------------------------------------------------
// ring_sample.rs  Ring sample script on good and broken inputs
// -----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;

use common::{project, python, Scratch};

// -----------------------------------------------------------------------------
// Helpers
// -----------------------------------------------------------------------------

fn case(name: &str) -> PathBuf {
    project().join("tests").join("cases").join(name)
}

fn script(script: &str) -> Command {
    let mut command = Command::new(python());
    command.arg(project().join("klayout").join(script));
    command
}

fn run(command: &mut Command) -> Output {
    command
        .output()
        .unwrap_or_else(|error| panic!("cannot run {}: {error}", python()))
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn write_gds(scratch: &Scratch, shapes: &Path) -> PathBuf {
    write_gds_as(scratch, shapes, "detox_clamp_rc.gds")
}

fn write_gds_as(scratch: &Scratch, shapes: &Path, name: &str) -> PathBuf {
    let gds = scratch.path(name);
    let output = run(script("write_gds.py").arg(shapes).arg(&gds));
    assert!(
        output.status.success(),
        "write_gds.py failed on {}: {}",
        shapes.display(),
        stderr(&output)
    );
    gds
}

fn stand_in(scratch: &Scratch) -> PathBuf {
    write_gds(scratch, &case("ring_sample_rails.json"))
}

/// The rail break's stand-in, 5 um wide, in the folder of the sample
fn break_stand_in(sample: &Path) -> PathBuf {
    let gds = sample.with_file_name("detox_rail_break.gds");
    if !gds.exists() {
        fs::create_dir_all(gds.parent().unwrap()).unwrap();
        let output = run(script("write_gds.py").arg(case("ring_sample_break.json")).arg(&gds));
        assert!(output.status.success(), "write_gds.py failed on ring_sample_break.json: {}", stderr(&output));
    }
    gds
}

fn sample(clamp_gds: &Path, clamp_lef: &Path, output: &Path) -> Command {
    let break_gds = break_stand_in(output);
    sample_with(clamp_gds, clamp_lef, &break_gds, &case("ring_sample_break.lef"), output)
}

fn sample_with(clamp_gds: &Path, clamp_lef: &Path, break_gds: &Path, break_lef: &Path, output: &Path) -> Command {
    let mut command = script("ring_sample.py");
    command
        .arg("--clamp-gds")
        .arg(clamp_gds)
        .arg("--clamp-lef")
        .arg(clamp_lef)
        .arg("--break-gds")
        .arg(break_gds)
        .arg("--break-lef")
        .arg(break_lef)
        .arg("--output")
        .arg(output);
    command
}

fn assert_rejected(output: &Output, sample: &Path, reason: &str) {
    let message = stderr(output);
    assert_eq!(
        output.status.code(),
        Some(1),
        "stdout:\n{}\nstderr:\n{message}",
        stdout(output)
    );
    assert!(
        message.starts_with("ring_sample.py: "),
        "stderr:\n{message}"
    );
    assert!(message.contains(reason), "no {reason:?} in:\n{message}");
    assert!(!sample.exists(), "{} was written", sample.display());
}

fn assert_lef_rejected(name: &str, reason: &str) {
    let scratch = Scratch::new("ring-sample", name);
    let gds = stand_in(&scratch);
    let output_gds = scratch.path("detox_ring_sample.gds");
    let output = run(&mut sample(&gds, &case(name), &output_gds));
    assert_rejected(&output, &output_gds, reason);
}

fn assert_line(report: &str, line: &str) {
    assert!(
        report.lines().any(|candidate| candidate == line),
        "no line {line:?} in:\n{report}"
    );
}

// -----------------------------------------------------------------------------
// Good sample
// -----------------------------------------------------------------------------

#[test]
fn stand_in_abuts_both_pads() {
    let scratch = Scratch::new("ring-sample", "stand_in_abuts_both_pads");
    let gds = stand_in(&scratch);
    let output_gds = scratch.path("ring").join("detox_ring_sample.gds");
    let output = run(&mut sample(
        &gds,
        &case("ring_sample_clamp.lef"),
        &output_gds,
    ));
    let report = stdout(&output);

    assert!(output.status.success(), "stderr:\n{}", stderr(&output));
    assert_line(&report, "sg13g2_IOPadVdd    x =    0.000 um");
    assert_line(&report, "detox_clamp_rc     x =   80.000 um");
    assert_line(&report, "detox_rail_break   x =   90.000 um");
    assert_line(&report, "detox_clamp_rc     x =   95.000 um");
    assert_line(&report, "sg13g2_IOPadVss    x =  105.000 um");
    assert_line(&report, "label vss          (92.5, 149) um on Metal3");
    assert_line(&report, "label iovdd        (92.5, 78.75) um on Metal3");
    assert_line(&report, "label iovss        (92.5, 19.75) um on Metal3");
    assert_line(&report, "label vdd_left     (85, 169) um on Metal3");
    assert_line(&report, "label vdd_right    (100, 169) um on Metal3");
    assert!(report.contains("\ndetox_ring_sample: 185 by 180 um, "), "{report}");
    assert!(output_gds.exists());
}

#[test]
fn failed_run_removes_old_sample() {
    let scratch = Scratch::new("ring-sample", "failed_run_removes_old_sample");
    let gds = stand_in(&scratch);
    let output_gds = scratch.path("detox_ring_sample.gds");
    let first = run(&mut sample(
        &gds,
        &case("ring_sample_clamp.lef"),
        &output_gds,
    ));
    assert!(first.status.success(), "stderr:\n{}", stderr(&first));
    assert!(output_gds.exists());

    let second = run(&mut sample(
        &gds,
        &case("ring_sample_half_site.lef"),
        &output_gds,
    ));
    assert_rejected(&second, &output_gds, "not a whole number of 1 um io sites");
}

// -----------------------------------------------------------------------------
// Broken clamp LEF
// -----------------------------------------------------------------------------

#[test]
fn lef_without_size_fails() {
    assert_lef_rejected("ring_sample_no_size.lef", "detox_clamp_rc has no SIZE");
}

#[test]
fn lef_with_garbled_size_fails() {
    assert_lef_rejected(
        "ring_sample_garbled_size.lef",
        "detox_clamp_rc has a garbled SIZE '10.000 BY'",
    );
}

#[test]
fn width_off_the_site_grid_fails() {
    assert_lef_rejected(
        "ring_sample_half_site.lef",
        "detox_clamp_rc is 10.5 um wide, not a whole number of 1 um io sites",
    );
}

#[test]
fn height_off_the_site_fails() {
    assert_lef_rejected(
        "ring_sample_short.lef",
        "detox_clamp_rc is 179 um tall, the io site 180 um",
    );
}

#[test]
fn unclosed_macro_fails() {
    assert_lef_rejected(
        "ring_sample_unclosed.lef",
        "no MACRO detox_clamp_rc with its END line",
    );
}

#[test]
fn missing_lef_fails() {
    assert_lef_rejected(
        "ring_sample_missing.lef",
        "ring_sample_missing.lef: No such file or directory",
    );
}

// -----------------------------------------------------------------------------
// Broken clamp GDS
// -----------------------------------------------------------------------------

#[test]
fn missing_gds_fails() {
    let scratch = Scratch::new("ring-sample", "missing_gds_fails");
    let output_gds = scratch.path("detox_ring_sample.gds");
    let output = run(&mut sample(
        &scratch.path("absent.gds"),
        &case("ring_sample_clamp.lef"),
        &output_gds,
    ));
    assert_rejected(&output, &output_gds, "absent.gds: no such file");
}

#[test]
fn garbled_gds_fails() {
    let scratch = Scratch::new("ring-sample", "garbled_gds_fails");
    let gds = scratch.write("detox_clamp_rc.gds", "not a stream file\n");
    let output_gds = scratch.path("detox_ring_sample.gds");
    let output = run(&mut sample(
        &gds,
        &case("ring_sample_clamp.lef"),
        &output_gds,
    ));
    assert_rejected(&output, &output_gds, "unreadable GDS");
}

#[test]
fn gds_without_clamp_cell_fails() {
    let scratch = Scratch::new("ring-sample", "gds_without_clamp_cell_fails");
    let gds = write_gds(&scratch, &case("rails_inverter.json"));
    let output_gds = scratch.path("detox_ring_sample.gds");
    let output = run(&mut sample(
        &gds,
        &case("ring_sample_clamp.lef"),
        &output_gds,
    ));
    assert_rejected(&output, &output_gds, "no cell detox_clamp_rc");
}

#[test]
fn clamp_without_vdd_rail_fails() {
    let scratch = Scratch::new("ring-sample", "clamp_without_vdd_rail_fails");
    let rails = fs::read_to_string(case("ring_sample_rails.json")).expect("ring_sample_rails.json");
    let cut: String = rails
        .lines()
        .filter(|line| !line.contains("[ 30, 0, 0, 160000"))
        .map(|line| format!("{line}\n"))
        .collect();
    assert_eq!(
        cut.lines().count() + 1,
        rails.lines().count(),
        "the Metal3 vdd rail is not one line of ring_sample_rails.json"
    );
    let shapes = scratch.write("ring_no_vdd.json", &cut);
    let gds = write_gds(&scratch, &shapes);
    let output_gds = scratch.path("detox_ring_sample.gds");
    let output = run(&mut sample(
        &gds,
        &case("ring_sample_clamp.lef"),
        &output_gds,
    ));
    assert_rejected(
        &output,
        &output_gds,
        "no Metal3 under the vdd_left label at (85, 169) um",
    );
}

// -----------------------------------------------------------------------------
// Kit
// -----------------------------------------------------------------------------

#[test]
fn unknown_kit_fails() {
    let scratch = Scratch::new("ring-sample", "unknown_kit_fails");
    let gds = stand_in(&scratch);
    let output_gds = scratch.path("detox_ring_sample.gds");
    let output = run(sample(&gds, &case("ring_sample_clamp.lef"), &output_gds)
        .env("PDK_ROOT", scratch.path("nokit")));
    assert_rejected(
        &output,
        &output_gds,
        "nokit/ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef: No such file or directory",
    );
}

// -----------------------------------------------------------------------------
// Rail break
// -----------------------------------------------------------------------------

#[test]
fn rail_break_off_the_site_grid_fails() {
    let scratch = Scratch::new("ring-sample", "rail_break_off_the_site_grid_fails");
    let gds = stand_in(&scratch);
    let output_gds = scratch.path("detox_ring_sample.gds");
    let break_gds = break_stand_in(&output_gds);
    let output = run(&mut sample_with(&gds, &case("ring_sample_clamp.lef"), &break_gds, &case("ring_sample_break_half.lef"), &output_gds));
    assert_rejected(&output, &output_gds, "detox_rail_break is 5.5 um wide, not a whole number of 1 um io sites");
}

#[test]
fn missing_or_wrong_rail_break_gds_fails() {
    let scratch = Scratch::new("ring-sample", "missing_or_wrong_rail_break_gds_fails");
    let gds = stand_in(&scratch);
    let output_gds = scratch.path("detox_ring_sample.gds");
    let output = run(&mut sample_with(&gds, &case("ring_sample_clamp.lef"), &scratch.path("absent.gds"), &case("ring_sample_break.lef"), &output_gds));
    assert_rejected(&output, &output_gds, "rail break GDS");
    let output = run(&mut sample_with(&gds, &case("ring_sample_clamp.lef"), &gds, &case("ring_sample_break.lef"), &output_gds));
    assert_rejected(&output, &output_gds, "no cell detox_rail_break");
}

#[test]
fn rail_break_without_its_vss_rail_fails() {
    let scratch = Scratch::new("ring-sample", "rail_break_without_its_vss_rail_fails");
    let gds = stand_in(&scratch);
    let rails = fs::read_to_string(case("ring_sample_break.json")).expect("ring_sample_break.json");
    let cut: String = rails.lines().filter(|line| !line.contains("[ 30, 0, 0, 140000")).map(|line| format!("{line}\n")).collect();
    assert_eq!(cut.lines().count() + 1, rails.lines().count(), "the Metal3 vss rail is not one line of ring_sample_break.json");
    let shapes = scratch.write("break_no_vss.json", &cut);
    let break_gds = write_gds_as(&scratch, &shapes, "break_no_vss.gds");
    let output_gds = scratch.path("detox_ring_sample.gds");
    let output = run(&mut sample_with(&gds, &case("ring_sample_clamp.lef"), &break_gds, &case("ring_sample_break.lef"), &output_gds));
    assert_rejected(&output, &output_gds, "no Metal3 under the vss label at (92.5, 149) um");
}
