// ============================================================================
// char.rs : cell specs for characterisation from netlists and functions
// ============================================================================

use std::path::Path;

use detox::char::{self, Behaviour};
use detox::liberty::Sense;
use detox::tech::Rules;

fn spec(short: &str) -> char::Spec {
    let rules = Rules::from_pdk_root().unwrap();
    let subckt = detox::netlist::read(Path::new(&format!("cells/{short}.spice")), &rules).unwrap();
    char::spec(short, &subckt, Path::new("cells"), Path::new("lef")).unwrap()
}

#[test]
fn nand2_arcs_are_negative_with_the_other_input_high() {
    let nand2 = spec("nand2_1");
    let Behaviour::Logic { arcs, .. } = &nand2.behaviour else { panic!("nand2_1 is no logic cell") };
    assert_eq!(arcs.len(), 2);
    for (arc, other) in arcs.iter().zip(["B", "A"]) {
        assert_eq!(arc.sense, Sense::Negative);
        assert_eq!(arc.sides, vec![vec![(other.to_string(), true)]]);
    }
    assert!((nand2.area - 2.4 * 6.3).abs() < 1e-9);
}

#[test]
fn buf_2_drives_two_and_follows_its_input() {
    let buffer = spec("buf_2");
    assert_eq!(buffer.drive, 2.0);
    let Behaviour::Logic { arcs, .. } = &buffer.behaviour else { panic!("buf_2 is no logic cell") };
    assert_eq!(arcs[0].sense, Sense::Positive);
    assert_eq!(arcs[0].sides, vec![Vec::<(String, bool)>::new()]);
}

#[test]
fn tie_tap_and_flip_flop_take_their_own_behaviours() {
    assert!(matches!(spec("tiehi").behaviour, Behaviour::Constant(ref outputs) if outputs == &[("HI".to_string(), true)]));
    assert!(matches!(spec("tielo").behaviour, Behaviour::Constant(ref outputs) if outputs == &[("LO".to_string(), false)]));
    assert!(matches!(spec("fill_1").behaviour, Behaviour::Physical(ref attributes) if attributes.contains(&"is_filler_cell")));
    assert!(matches!(spec("tap").behaviour, Behaviour::Physical(ref attributes) if !attributes.contains(&"is_filler_cell")));
    let Behaviour::Flop { pins, storage, .. } = spec("dfrbp_1").behaviour else { panic!("dfrbp_1 is no flip-flop") };
    assert_eq!((pins.clock.as_str(), pins.data.as_str(), pins.clear.as_str(), pins.q.as_str(), pins.q_n.as_str()), ("CLK", "D", "RESET_B", "Q", "Q_N"));
    assert_eq!(storage, ["m1", "m2", "s1", "s2"]);
}

#[test]
fn drives_come_from_the_name_and_areas_from_the_lef() {
    assert_eq!(char::drive("inv_4"), 4.0);
    assert_eq!(char::drive("tiehi"), 1.0);
    assert_eq!(char::drive("inv_0"), 1.0);
    let folder = std::env::temp_dir().join(format!("detox-char-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let garbled = folder.join("garbled.lef");
    std::fs::write(&garbled, "MACRO x\n  SIZE 1.44 BY six ;\nEND x\n").unwrap();
    assert!(char::lef_area(&garbled).unwrap_err().contains("garbled SIZE"));
    let none = folder.join("none.lef");
    std::fs::write(&none, "MACRO x\nEND x\n").unwrap();
    assert!(char::lef_area(&none).unwrap_err().contains("no SIZE"));
    assert!(char::lef_area(&folder.join("absent.lef")).unwrap_err().contains("no LEF"));
    assert!((char::lef_area(Path::new("lef/detox_inv_1.lef")).unwrap() - 1.44 * 6.3).abs() < 1e-9);
}

// ---------------------------------------------------------------- LEF refusals

fn area_error(name: &str) -> String {
    char::lef_area(&Path::new("tests/cases").join(name)).expect_err("the case must be refused")
}

fn assert_says(message: &str, says: &str) {
    assert!(message.contains(says), "no {says:?} in {message:?}");
}

#[test]
fn width_of_nan_is_refused() {
    assert_says(&area_error("lef_area_nan.lef"), "tests/cases/lef_area_nan.lef:10: garbled SIZE line 'SIZE NaN BY 6.300 ;'");
}

#[test]
fn height_of_inf_is_refused() {
    assert_says(&area_error("lef_area_inf.lef"), "tests/cases/lef_area_inf.lef:10: garbled SIZE line 'SIZE 1.440 BY inf ;'");
}

#[test]
fn negative_width_is_refused() {
    assert_says(&area_error("lef_area_negative.lef"), "tests/cases/lef_area_negative.lef:10: SIZE -1.44 BY 6.3 is not a positive size");
}

#[test]
fn lef_cut_off_after_its_size_is_refused() {
    assert_says(&area_error("lef_area_truncated.lef"), "tests/cases/lef_area_truncated.lef:6: MACRO detox_inv_1 has no END detox_inv_1");
}

#[test]
fn pin_without_its_end_is_refused() {
    assert_says(&area_error("lef_area_open_pin.lef"), "tests/cases/lef_area_open_pin.lef:13: PIN A has no END A before END detox_inv_1 on line 54");
}

#[test]
fn port_without_its_end_is_refused() {
    assert_says(&area_error("lef_area_open_port.lef"), "tests/cases/lef_area_open_port.lef:18: PORT has no END before END A on line 22");
}

#[test]
fn obs_without_its_end_is_refused() {
    assert_says(&area_error("lef_area_open_obs.lef"), "tests/cases/lef_area_open_obs.lef:55: OBS has no END before END detox_inv_1 on line 58");
}

#[test]
fn a_drive_of_inf_or_nan_is_one() {
    assert_eq!(char::drive("buf_inf"), 1.0);
    assert_eq!(char::drive("buf_nan"), 1.0);
    assert_eq!(char::drive("buf_16"), 16.0);
}
