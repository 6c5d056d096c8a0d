// ============================================================================
// writers.rs : gds21 against klayout.db, compared by XOR
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use detox::library::{self, Writer};

fn python() -> String {
    std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".to_string())
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("detox-writers-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn xor(a: &Path, b: &Path) -> Output {
    Command::new(python()).arg("klayout/gds_xor.py").arg(a).arg(b).output().expect("python")
}

#[test]
fn both_writers_give_the_same_inv_1() {
    let first = scratch("gds21");
    let second = scratch("klayout");
    let only = vec!["inv_1".to_string()];
    for (folder, writer) in [(&first, Writer::Gds21), (&second, Writer::Klayout)] {
        let outcome = library::build(Path::new("cells"), folder, &only, writer).unwrap();
        assert!(outcome.refused.is_empty(), "{:?}", outcome.refused);
    }
    let output = xor(&first.join("gds/detox_inv_1.gds"), &second.join("gds/detox_inv_1.gds"));
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{text}");
    assert!(text.contains("gds xor: 0 layers differ"), "{text}");
}

#[test]
fn xor_finds_a_dropped_shape() {
    let folder = scratch("dropped");
    let only = vec!["inv_1".to_string()];
    let outcome = library::build(Path::new("cells"), &folder, &only, Writer::Gds21).unwrap();
    assert!(outcome.refused.is_empty(), "{:?}", outcome.refused);
    let rules = detox::tech::Rules::from_pdk_root().unwrap();
    let template = detox::tech::Template::derive(&rules).unwrap();
    let subckt = detox::netlist::read(Path::new("cells/inv_1.spice"), &rules).unwrap();
    let mut cell = detox::library::build_cell("inv_1", &subckt, &template).unwrap();
    let index = cell.shapes.iter().position(|shape| shape.layer == detox::geom::Layer::Cont).unwrap();
    cell.shapes.remove(index);
    let changed = folder.join("changed.gds");
    detox::gds::write_gds21(&cell, &changed).unwrap();
    let output = xor(&folder.join("gds/detox_inv_1.gds"), &changed);
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(!output.status.success(), "{text}");
    assert!(text.contains("layer 6/0: 1 pieces differ"), "{text}");
}

#[test]
fn xor_of_a_missing_file_fails() {
    let folder = scratch("missing");
    let output = xor(&folder.join("absent.gds"), &folder.join("absent.gds"));
    assert!(!output.status.success());
}
