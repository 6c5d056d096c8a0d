// -----------------------------------------------------------------------------
// ring_rails.rs  Ring-net continuity check on the shape cases
// -----------------------------------------------------------------------------

mod common;

use common::{project, run_script, Scratch};

/// Writes one shape case to GDS and checks it; the exit code and both streams.
fn check_case(test: &str, name: &str) -> (Option<i32>, String) {
    let scratch = Scratch::new("ring_rails", test);
    let gds = scratch.path(&format!("{name}.gds"));
    let case = project().join("tests").join("cases").join(format!("{name}.json"));
    let written = run_script("write_gds.py", &[&case, &gds]);
    assert!(written.status.success(), "write_gds.py failed on {name}: {}", String::from_utf8_lossy(&written.stderr));
    let output = run_script("ring_rails.py", &[&gds]);
    (output.status.code(), format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr)))
}

#[test]
fn rails_joined_through_a_via_pass() {
    let (code, text) = check_case("good", "ring_rails_good");
    assert_eq!(code, Some(0), "{text}");
    assert!(text.contains("PASS ring_case"), "{text}");
}

#[test]
fn one_grid_step_short_of_either_side_fails() {
    let (code, text) = check_case("right", "ring_rails_short_right");
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("iovdd: the net ends 0.005 um short of the right side"), "{text}");
    let (code, text) = check_case("left", "ring_rails_short_left");
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("iovdd: the net ends 0.005 um short of the left side"), "{text}");
}

#[test]
fn missing_via_cuts_the_rail() {
    let (code, text) = check_case("gap", "ring_rails_gap");
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("vdd: the net ends 8.000 um short of the right side"), "{text}");
}

#[test]
fn two_ports_on_one_net_fail() {
    let (code, text) = check_case("shorted", "ring_rails_shorted");
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("vdd and vss are one net"), "{text}");
}

#[test]
fn missing_and_split_labels_fail() {
    let (code, text) = check_case("no_label", "ring_rails_no_label");
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("iovss: no label on metal"), "{text}");
    let (code, text) = check_case("split", "ring_rails_split");
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("iovss: its labels lie on 2 separate nets"), "{text}");
}

#[test]
fn missing_and_garbled_gds_fail() {
    let scratch = Scratch::new("ring_rails", "garbled");
    let output = run_script("ring_rails.py", &[&scratch.path("absent.gds")]);
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stderr).contains("cannot read the GDS"));
    let garbled = scratch.write("garbled.gds", "not a GDS stream\n");
    let output = run_script("ring_rails.py", &[&garbled]);
    assert_eq!(output.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&output.stderr).contains("cannot read the GDS"));
}
