// -----------------------------------------------------------------------------
// ring_rails.rs  Ring-net continuity check on shape cases and rail_break
// -----------------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::Output;

use common::{project, run_script, Scratch};

/// The check of rail_break, after the GDS
const BLOCK: [&str; 6] = ["--cell", "detox_rail_break", "--ports", "vss,iovdd,iovss", "--ends", "vdd_left=left,vdd_right=right"];
/// The check of the shape cases with two ends
const ENDS: [&str; 4] = ["--ports", "vss", "--ends", "vdd_left=left,vdd_right=right"];
/// Every metal of the ring rails, drawing and pin
const RAIL_LAYERS: &str = "30/0,30/2,50/0,50/2,67/0,67/2,126/0,126/2,134/0,134/2";

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn check(gds: &Path, options: &[&str]) -> (Option<i32>, String) {
    let mut arguments = vec![gds];
    arguments.extend(options.iter().map(Path::new));
    let output = run_script("ring_rails.py", &arguments);
    (output.status.code(), text(&output))
}

/// Writes one shape case to GDS and checks it; the exit code and both streams.
fn check_case(test: &str, name: &str, options: &[&str]) -> (Option<i32>, String) {
    let scratch = Scratch::new("ring_rails", test);
    let gds = scratch.path(&format!("{name}.gds"));
    let case = project().join("tests").join("cases").join(format!("{name}.json"));
    let written = run_script("write_gds.py", &[&case, &gds]);
    assert!(written.status.success(), "write_gds.py failed on {name}: {}", String::from_utf8_lossy(&written.stderr));
    check(&gds, options)
}

/// Generates detox_rail_break into the scratch folder; its GDS.
fn rail_break(scratch: &Scratch) -> PathBuf {
    let out = scratch.path("build");
    let block = detox::ring::build("rail_break", &project().join("cells"), &out).unwrap_or_else(|error| panic!("rail_break: {error}"));
    out.join("gds").join(format!("{}.gds", block.name))
}

/// Edits the generated block with edit_gds.py and checks the variant.
fn check_variant(test: &str, edits: &[&str]) -> (Option<i32>, String) {
    let scratch = Scratch::new("ring_rails", test);
    let gds = rail_break(&scratch);
    let variant = scratch.path("variant.gds");
    let mut arguments = vec![gds.as_path(), variant.as_path()];
    arguments.extend(edits.iter().map(Path::new));
    let edited = run_script("edit_gds.py", &arguments);
    assert!(edited.status.success(), "edit_gds.py failed: {}", text(&edited));
    check(&variant, &BLOCK)
}

// ---------------------------------------------------------------- shape cases
#[test]
fn rails_joined_through_a_via_pass() {
    let (code, text) = check_case("good", "ring_rails_good", &[]);
    assert_eq!(code, Some(0), "{text}");
    assert!(text.contains("PASS ring_case"), "{text}");
}

#[test]
fn one_grid_step_short_of_either_side_fails() {
    let (code, text) = check_case("right", "ring_rails_short_right", &[]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("iovdd: the net ends 0.005 um short of the right side"), "{text}");
    let (code, text) = check_case("left", "ring_rails_short_left", &[]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("iovdd: the net ends 0.005 um short of the left side"), "{text}");
}

#[test]
fn missing_via_cuts_the_rail() {
    let (code, text) = check_case("gap", "ring_rails_gap", &[]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("vdd: the net ends 8.000 um short of the right side"), "{text}");
}

#[test]
fn two_ports_on_one_net_fail() {
    let (code, text) = check_case("shorted", "ring_rails_shorted", &[]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("vdd and vss are one net"), "{text}");
}

#[test]
fn missing_and_split_labels_fail() {
    let (code, text) = check_case("no_label", "ring_rails_no_label", &[]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("iovss: no label on metal"), "{text}");
    let (code, text) = check_case("split", "ring_rails_split", &[]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("iovss: its labels lie on 2 separate nets"), "{text}");
}

#[test]
fn missing_and_garbled_gds_fail() {
    let scratch = Scratch::new("ring_rails", "garbled");
    let absent = scratch.path("absent.gds");
    let garbled = scratch.write("garbled.gds", "not a GDS stream\n");
    for gds in [&absent, &garbled] {
        for options in [&[][..], &BLOCK[..]] {
            let (code, text) = check(gds, options);
            assert_eq!(code, Some(1), "{text}");
            assert!(text.contains("cannot read the GDS"), "{text}");
        }
    }
}

// ---------------------------------------------------------------- ends
#[test]
fn ends_at_their_own_sides_pass() {
    let (code, text) = check_case("ends", "ring_rails_ends", &ENDS);
    assert_eq!(code, Some(0), "{text}");
    assert!(text.contains("vdd_left reaches the left side only, vdd_right reaches the right side only"), "{text}");
    assert!(text.contains("all 4 rail shapes on port nets"), "{text}");
}

#[test]
fn end_one_grid_step_short_of_the_far_side_passes_and_at_it_fails() {
    let (code, text) = check_case("longest", "ring_rails_end_longest", &ENDS);
    assert_eq!(code, Some(0), "{text}");
    let (code, text) = check_case("long", "ring_rails_end_long", &ENDS);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("vdd_left: the net reaches the right side"), "{text}");
}

#[test]
fn end_one_grid_step_short_of_its_own_side_fails() {
    let (code, text) = check_case("end_short", "ring_rails_end_short", &ENDS);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("vdd_right: the net ends 0.005 um short of the right side"), "{text}");
}

#[test]
fn rail_joined_to_no_port_fails() {
    let (code, text) = check_case("stub_apart", "ring_rails_stub_apart", &ENDS);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("Metal4: the rail piece from (0.000, 2.000) to (4.000, 3.000) um joins no port"), "{text}");
}

#[test]
fn rail_one_grid_step_past_its_metal_fails() {
    let (code, text) = check_case("pin_over", "ring_rails_pin_over", &ENDS);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("Metal3: the rail piece from (9.000, 2.000) to (9.005, 3.000) um has no drawn Metal3 under it"), "{text}");
}

#[test]
fn garbled_ends_are_refused() {
    let scratch = Scratch::new("ring_rails", "garbled_ends");
    let gds = scratch.path("ends.gds");
    let written = run_script("write_gds.py", &[&project().join("tests/cases/ring_rails_ends.json"), &gds]);
    assert!(written.status.success(), "{}", text(&written));
    for (ends, words) in [
        ("vdd_left=top", "give a port and its side"),
        ("vdd_left", "give a port and its side"),
        ("=left", "give a port and its side"),
        ("vss=left", "vss is named twice"),
        ("vdd_left=left,vdd_left=right", "vdd_left is named twice"),
    ] {
        let (code, text) = check(&gds, &["--ports", "vss", "--ends", ends]);
        assert_eq!(code, Some(2), "{ends}: {text}");
        assert!(text.contains(words), "{ends}: {text}");
    }
}

// ---------------------------------------------------------------- rail_break
#[test]
fn generated_rail_break_passes() {
    let scratch = Scratch::new("ring_rails", "rail_break");
    let (code, text) = check(&rail_break(&scratch), &BLOCK);
    assert_eq!(code, Some(0), "{text}");
    assert!(text.contains("PASS detox_rail_break"), "{text}");
    assert!(text.contains("all 37 rail shapes on port nets"), "{text}");
}

#[test]
fn bridged_vdd_cut_fails() {
    let (code, text) = check_variant("bridged", &["--add", "30/0,30/2", "1640,160000,3360,178000"]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("vdd_left and vdd_right are one net"), "{text}");
    assert!(text.contains("vdd_left: the net reaches the right side"), "{text}");
}

#[test]
fn stub_without_its_cuts_fails() {
    let (code, text) = check_variant("stub_cuts", &["--cut", "49/0,66/0,125/0", "0,140000,1640,178000"]);
    assert_eq!(code, Some(1), "{text}");
    for layer in ["Metal4: the rail piece from (0.000, 140.000) to (1.640, 155.800)", "Metal5: the rail piece from (0.000, 140.000) to (1.640, 158.000)", "TopMetal1: the rail piece from (0.000, 140.000) to (1.640, 158.000)"] {
        assert!(text.contains(&format!("{layer} um joins no port")), "{text}");
    }
}

#[test]
fn vss_broken_beside_its_jog_fails() {
    let (code, text) = check_variant("vss_broken", &["--cut", "30/0,30/2", "3100,140000,3300,158000"]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("Metal3: the rail piece from (3.300, 140.000) to (5.000, 158.000) um joins no port"), "{text}");
}

#[test]
fn iovss_band_left_unjoined_fails() {
    let (code, text) = check_variant("no_strap", &["--cut", "10/0", "0,0,5000,180000"]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("Metal3: the rail piece from (0.000, 126.000) to (5.000, 134.000) um joins no port"), "{text}");
    assert!(text.contains("TopMetal2: the rail piece from (0.000, 127.500) to (5.000, 132.500) um joins no port"), "{text}");
    let (code, text) = check_variant("no_bridge", &["--cut", "30/0", "1500,32500,3500,34500"]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("Metal3: the rail piece from (0.000, 34.500) to (5.000, 60.000) um joins no port"), "{text}");
}

#[test]
fn iovdd_one_grid_step_short_of_a_side_fails() {
    let (code, text) = check_variant("iovdd_short", &["--cut", RAIL_LAYERS, "4995,66000,5000,119000"]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("iovdd: the net ends 0.005 um short of the right side"), "{text}");
}

#[test]
fn missing_label_fails() {
    let (code, text) = check_variant("no_end_label", &["--drop-text", "vdd_right"]);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("vdd_right: no label on metal in detox_rail_break"), "{text}");
    assert!(text.contains("Metal3: the rail piece from (3.360, 160.000) to (5.000, 178.000) um joins no port"), "{text}");
}

#[test]
fn edit_that_changes_nothing_is_refused() {
    let scratch = Scratch::new("ring_rails", "empty_edit");
    let gds = rail_break(&scratch);
    let variant = scratch.path("variant.gds");
    for (edits, words) in [
        (&["--cut", "10/0", "0,0,1000,1000"][..], "touches no shape"),
        (&["--drop-text", "vdd"][..], "no text vdd"),
        (&["--cut", "30/0", "0,0,0,1000"][..], "the box is empty"),
    ] {
        let mut arguments = vec![gds.as_path(), variant.as_path()];
        arguments.extend(edits.iter().map(Path::new));
        let output = run_script("edit_gds.py", &arguments);
        assert_eq!(output.status.code(), Some(1), "{}", text(&output));
        assert!(text(&output).contains(words), "{}", text(&output));
    }
}
