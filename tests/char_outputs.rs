// ============================================================================
// char_outputs.rs : outputs of one characterisation run, all or none
// ============================================================================

mod common;

use std::fs;
use std::path::{Path, PathBuf};

use common::{project, Scratch};
use detox::char::{self, Request};

// The tie cell's source netlist stands in for its extraction, so the run
// takes one operating point a corner
fn prepared(scratch: &Scratch) -> PathBuf {
    let out = scratch.path("out");
    for folder in ["lef", "extracted"] {
        fs::create_dir_all(out.join(folder)).unwrap();
    }
    fs::copy(project().join("lef/detox_tiehi.lef"), out.join("lef/detox_tiehi.lef")).unwrap();
    fs::copy(project().join("cells/tiehi.spice"), out.join("extracted/detox_tiehi.spice")).unwrap();
    out
}

fn request(out: &Path, limits: &Path) -> Request {
    Request {
        out: out.to_path_buf(),
        cells: project().join("cells"),
        limits: limits.to_path_buf(),
        corners: vec!["typ".to_string(), "slow".to_string()],
        only: vec!["tiehi".to_string()],
    }
}

fn plant(out: &Path, relative: &str) -> PathBuf {
    let path = out.join(relative);
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    fs::write(&path, "earlier run\n").unwrap();
    path
}

#[test]
fn a_failed_corner_writes_nothing_and_removes_the_earlier_outputs() {
    let scratch = Scratch::new("char_outputs", "failed");
    let out = prepared(&scratch);
    let earlier: Vec<PathBuf> = ["lib/typ_3p30V_25C/detox.lib", "lib/slow_3p00V_125C/detox.lib", "char/runs.csv", "verilog/detox.v"]
        .iter()
        .map(|relative| plant(&out, relative))
        .collect();
    let other = plant(&out, "lib/fast_3p60V_m40C/detox.lib");

    let error = char::run(&request(&out, &project().join("tests/cases/char_slow_fails.toml"))).unwrap_err();
    assert!(error.starts_with("1 corner of 2 failed, so nothing was written and removed the earlier "), "{error}");
    assert!(error.contains("\nslow_3p00V_125C: "), "{error}");
    for path in &earlier {
        assert!(!path.exists(), "{} stands after a failed run", path.display());
        assert!(error.contains(&path.display().to_string()), "{error}");
    }
    assert!(other.exists(), "a corner that the run did not name was removed");
}

#[test]
fn a_failed_corner_with_no_earlier_outputs_says_so() {
    let scratch = Scratch::new("char_outputs", "nothing");
    let out = prepared(&scratch);
    let error = char::run(&request(&out, &project().join("tests/cases/char_slow_fails.toml"))).unwrap_err();
    assert!(error.contains("no earlier output was there to remove"), "{error}");
    assert!(!out.join("lib").exists() && !out.join("verilog").exists(), "a failed run wrote a view");
}

#[test]
fn every_corner_passing_writes_every_output() {
    let scratch = Scratch::new("char_outputs", "passed");
    let out = prepared(&scratch);
    plant(&out, "lib/slow_3p00V_125C/detox.lib");
    char::run(&request(&out, &project().join("signoff/detox.limits.toml"))).unwrap();
    for relative in ["lib/typ_3p30V_25C/detox.lib", "lib/slow_3p00V_125C/detox.lib"] {
        let text = fs::read_to_string(out.join(relative)).unwrap();
        assert!(text.contains("cell (detox_tiehi)"), "{relative}: {text}");
    }
    let runs = fs::read_to_string(out.join("char/runs.csv")).unwrap();
    assert!(runs.contains("typ_3p30V_25C,detox_tiehi,") && runs.contains("slow_3p00V_125C,detox_tiehi,"), "{runs}");
    assert!(fs::read_to_string(out.join("verilog/detox.v")).unwrap().contains("module detox_tiehi"));
}
