// ============================================================================
// verdicts.rs : one verdict per cell in detox cells
// ============================================================================

mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use common::{project, Scratch};
use detox::why::State;

const CUT: &str = "verdict_cut_inv_1.spice";

/// A scratch cells folder holding copies of real cells, and the output folder beside it.
fn folders(test: &str, cells: &[&str]) -> (Scratch, PathBuf, PathBuf) {
    let scratch = Scratch::new("verdicts", test);
    let folder = scratch.path("cells");
    fs::create_dir_all(&folder).unwrap();
    for cell in cells {
        fs::copy(project().join("cells").join(format!("{cell}.spice")), folder.join(format!("{cell}.spice"))).unwrap();
    }
    let out = scratch.path("build");
    (scratch, folder, out)
}

fn place_case(case: &str, folder: &Path, name: &str) {
    fs::copy(project().join("tests/cases").join(case), folder.join(format!("{name}.spice"))).unwrap();
}

fn cells(folder: &Path, out: &Path, arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_detox"))
        .arg("cells")
        .arg("--cells")
        .arg(folder)
        .arg("--out")
        .arg(out)
        .args(arguments)
        .output()
        .expect("detox runs")
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

fn read(path: &Path) -> String {
    fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

/// The paths that a built row cell leaves in the output folder.
fn views(out: &Path, cell: &str) -> [PathBuf; 4] {
    [
        out.join(format!("gds/{cell}.gds")),
        out.join(format!("lef/{cell}.lef")),
        out.join(format!("route/{cell}.json")),
        out.join(format!("cdl/{cell}.cdl")),
    ]
}

fn report_cells(out: &Path) -> Vec<String> {
    read(&out.join("reports/cells.csv")).lines().skip(2).map(|line| line.split(',').next().unwrap().to_string()).collect()
}

fn cdl_cells(out: &Path) -> Vec<String> {
    read(&out.join("cdl/detox.cdl")).lines().filter_map(|line| line.strip_prefix(".SUBCKT ")).map(|line| line.split(' ').next().unwrap().to_string()).collect()
}

// ---------------------------------------------------------------- a broken netlist
#[test]
fn only_leaves_a_broken_netlist_unread() {
    let (_scratch, folder, out) = folders("only_good", &["inv_1"]);
    place_case(CUT, &folder, "broken");
    let built = cells(&folder, &out, &["--only", "inv_1"]);
    assert!(built.status.success(), "{}", stderr(&built));
    assert_eq!(stderr(&built), "");
    for path in views(&out, "detox_inv_1") {
        assert!(path.exists(), "{} is missing", path.display());
    }
    assert_eq!(report_cells(&out), ["detox_inv_1"]);
    assert_eq!(cdl_cells(&out), ["detox_inv_1"]);
}

#[test]
fn a_broken_netlist_refuses_its_own_cell_alone() {
    let (_scratch, folder, out) = folders("broken_beside_good", &["inv_1"]);
    place_case(CUT, &folder, "broken");
    let built = cells(&folder, &out, &[]);
    let error = stderr(&built);
    assert_eq!(built.status.code(), Some(1), "{error}");
    let lines: Vec<&str> = error.lines().collect();
    assert_eq!(lines, [format!("detox: detox_broken: {}:7: garbled value l=", folder.join("broken.spice").display()), "detox: 1 cell refused: detox_broken".to_string()]);
    for path in views(&out, "detox_inv_1") {
        assert!(path.exists(), "{} is missing", path.display());
    }
    for path in views(&out, "detox_broken") {
        assert!(!path.exists(), "{} was written", path.display());
    }
    assert_eq!(report_cells(&out), ["detox_inv_1"]);
    assert_eq!(cdl_cells(&out), ["detox_inv_1"]);
}

// ---------------------------------------------------------------- stale views
#[test]
fn a_refused_cell_loses_the_views_of_an_earlier_run() {
    let (_scratch, folder, out) = folders("stale", &["inv_1", "nand2_1", "tap"]);
    let first = cells(&folder, &out, &[]);
    assert!(first.status.success(), "{}", stderr(&first));
    assert!(views(&out, "detox_inv_1").iter().all(|path| path.exists()));

    place_case(CUT, &folder, "inv_1");
    let second = cells(&folder, &out, &["--only", "inv_1"]);
    let error = stderr(&second);
    assert_eq!(second.status.code(), Some(1), "{error}");
    assert!(error.starts_with(&format!("detox: detox_inv_1: {}:7: garbled value l=\n", folder.join("inv_1.spice").display())), "{error}");
    assert!(error.ends_with("detox: 1 cell refused: detox_inv_1\n"), "{error}");
    for path in views(&out, "detox_inv_1") {
        assert!(!path.exists(), "{} outlived the refusal", path.display());
    }
    assert_eq!(report_cells(&out), ["detox_nand2_1", "detox_tap"]);
    assert_eq!(cdl_cells(&out), ["detox_nand2_1", "detox_tap"]);
    let [tap_gds, tap_lef, _, tap_cdl] = views(&out, "detox_tap");
    for path in views(&out, "detox_nand2_1").iter().chain([&tap_gds, &tap_lef, &tap_cdl]) {
        assert!(path.exists(), "{} is missing", path.display());
    }
}

#[test]
fn a_routing_refusal_writes_its_fresh_state() {
    // One pass leaves the buffer congested in every placement; the default count routes it
    let (_scratch, folder, out) = folders("routing", &["buf_2", "inv_1"]);
    let first = cells(&folder, &out, &[]);
    assert!(first.status.success(), "{}", stderr(&first));

    let second = cells(&folder, &out, &["--only", "buf_2", "--iterations", "1"]);
    let error = stderr(&second);
    assert_eq!(second.status.code(), Some(1), "{error}");
    let first_line = error.lines().next().unwrap();
    assert!(first_line.starts_with("detox: detox_buf_2: every placement failed ("), "{error}");
    assert!(first_line.contains("routing did not converge after 1 iteration"), "{error}");
    let pointer = format!("; `detox why detox_buf_2 --out {}` lists what the router left unresolved", out.display());
    assert!(first_line.ends_with(&pointer), "{error}");
    let [gds, lef, route, cdl] = views(&out, "detox_buf_2");
    for path in [gds, lef, cdl] {
        assert!(!path.exists(), "{} outlived the refusal", path.display());
    }
    let state = State::from_json(&read(&route)).unwrap();
    assert!(!state.routed && state.iterations == state.attempts.len(), "{state:?}");
    assert_eq!(report_cells(&out), ["detox_inv_1"]);
    assert_eq!(cdl_cells(&out), ["detox_inv_1"]);
}

#[test]
fn a_refused_block_loses_the_views_of_an_earlier_run() {
    let (_scratch, folder, out) = folders("block", &["clamp_rc", "inv_1"]);
    let first = cells(&folder, &out, &[]);
    assert!(first.status.success(), "{}", stderr(&first));
    assert!(out.join("gds/detox_clamp_rc.gds").exists());

    place_case("ring_unknown_model.spice", &folder, "clamp_rc");
    let second = cells(&folder, &out, &[]);
    let error = stderr(&second);
    assert_eq!(second.status.code(), Some(1), "{error}");
    assert!(error.starts_with(&format!("detox: detox_clamp_rc: {}:14: ", folder.join("clamp_rc.spice").display())), "{error}");
    assert!(error.ends_with("detox: 1 cell refused: detox_clamp_rc\n"), "{error}");
    assert!(!out.join("gds/detox_clamp_rc.gds").exists() && !out.join("lef/detox_clamp_rc.lef").exists());
    assert_eq!(report_cells(&out), ["detox_inv_1"]);
}

// ---------------------------------------------------------------- library CDL
#[test]
fn the_library_cdl_stays_whole_after_only() {
    let rows = ["buf_2", "fill_1", "inv_1", "nand2_1", "tap", "tiehi", "tielo"];
    let (_scratch, folder, out) = folders("whole_cdl", &rows);
    let full = cells(&folder, &out, &[]);
    assert!(full.status.success(), "{}", stderr(&full));
    let rules = detox::tech::Rules::from_pdk_root().unwrap();
    let subckts: Vec<_> = detox::library::sources(&folder, &rules).unwrap().into_iter().map(|(_, subckt)| subckt).collect();
    let merged = read(&out.join("cdl/detox.cdl"));
    assert_eq!(merged, detox::views::cdl(&subckts));

    let partial = cells(&folder, &out, &["--only", "nand2_1,detox_tap"]);
    assert!(partial.status.success(), "{}", stderr(&partial));
    assert_eq!(read(&out.join("cdl/detox.cdl")), merged);
}

#[test]
fn a_garbled_cell_cdl_of_another_cell_fails() {
    let (_scratch, folder, out) = folders("garbled_cdl", &["inv_1", "tap"]);
    let full = cells(&folder, &out, &[]);
    assert!(full.status.success(), "{}", stderr(&full));
    let path = out.join("cdl/detox_tap.cdl");
    let text = read(&path);
    fs::write(&path, &text[..text.len() - ".ENDS\n".len()]).unwrap();
    let partial = cells(&folder, &out, &["--only", "inv_1"]);
    let error = stderr(&partial);
    assert_eq!(partial.status.code(), Some(1), "{error}");
    assert!(error.contains(&format!("{}: holds no single whole subcircuit detox_tap", path.display())), "{error}");
}

// ---------------------------------------------------------------- refused runs
#[test]
fn a_missing_cells_folder_fails() {
    let scratch = Scratch::new("verdicts", "missing_folder");
    let folder = scratch.path("cells");
    for arguments in [&[][..], &["--only", "inv_1"][..]] {
        let built = cells(&folder, &scratch.path("build"), arguments);
        let error = stderr(&built);
        assert_eq!(built.status.code(), Some(1), "{error}");
        assert!(error.starts_with(&format!("detox: {}: ", folder.display())), "{error}");
    }
    assert!(!scratch.path("build").exists());
}

#[test]
fn an_unknown_name_in_only_fails() {
    let (_scratch, folder, out) = folders("unknown", &["inv_1"]);
    let built = cells(&folder, &out, &["--only", "inv_1,nokit_1"]);
    let error = stderr(&built);
    assert_eq!(built.status.code(), Some(1), "{error}");
    assert_eq!(error, format!("detox: no cell nokit_1 in {}\n", folder.display()));
    assert!(!out.exists(), "a refused run wrote {}", out.display());
}
