// ============================================================================
// tech.rs : rule file reader and row template
// ============================================================================

use std::path::{Path, PathBuf};

use detox::tech::{Rules, Template, RULE_FILE, TECH_LEF};

fn kit(path: &str) -> PathBuf {
    Path::new(&std::env::var("PDK_ROOT").expect("PDK_ROOT")).join(path)
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("detox-tech-{}-{name}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

#[test]
fn template_fits_the_row() {
    let template = Template::derive(&Rules::from_pdk_root().unwrap()).unwrap();
    assert!(template.row_height <= 6300, "row height {}", template.row_height);
    assert_eq!(template.row_height % template.m1_pitch, 0);
    assert_eq!(template.site_width, 480);
    assert_eq!(template.contacted_pitch, 830);
    assert_eq!(template.shared_pitch, 700);
    assert!(template.channel >= 1240);
    assert!(template.tap_distance <= 38000);
    assert!(template.rail_width <= 300, "a wider rail falls under M1.e");
    assert!(template.rail_width >= 290, "the rail must land Via1 with its endcaps");
}

#[test]
fn missing_rule_file_is_named() {
    let absent = scratch("absent").join("rules.json");
    let message = Rules::load(&absent, &kit(TECH_LEF)).err().unwrap();
    assert!(message.contains("rules.json") && message.contains("cannot read"), "{message}");
}

#[test]
fn garbled_rule_file_is_named() {
    let path = scratch("garbled").join("rules.json");
    std::fs::write(&path, "{\"drc_rules\": {\"grid\": 0.005,").unwrap();
    let message = Rules::load(&path, &kit(TECH_LEF)).err().unwrap();
    assert!(message.contains("rules.json") && message.contains("garbled"), "{message}");
}

#[test]
fn missing_rule_is_named_with_its_file() {
    let text = std::fs::read_to_string(kit(RULE_FILE)).unwrap();
    let mut json: serde_json::Value = serde_json::from_str(&text).unwrap();
    json["drc_rules"].as_object_mut().unwrap().remove("Gat_a3");
    let path = scratch("missing").join("rules.json");
    std::fs::write(&path, json.to_string()).unwrap();
    let rules = Rules::load(&path, &kit(TECH_LEF)).unwrap();
    let message = Template::derive(&rules).err().unwrap();
    assert!(message.contains("rules.json") && message.contains("rule Gat.a3 is missing"), "{message}");
}

#[test]
fn missing_track_pitch_is_named() {
    let path = scratch("lef").join("tech.lef");
    std::fs::write(&path, "LAYER Metal1\n  WIDTH 0.16 ;\nEND Metal1\n").unwrap();
    let message = Rules::load(&kit(RULE_FILE), &path).err().unwrap();
    assert!(message.contains("tech.lef") && message.contains("no PITCH for Metal1"), "{message}");
}

#[test]
fn missing_current_density_is_named() {
    let path = scratch("density").join("tech.lef");
    std::fs::write(&path, "LAYER Metal1\n  PITCH 0.42 ;\nEND Metal1\nLAYER Metal2\n  PITCH 0.48 ;\nEND Metal2\n").unwrap();
    let message = Rules::load(&kit(RULE_FILE), &path).err().unwrap();
    assert!(message.contains("tech.lef") && message.contains("no DCCURRENTDENSITY AVERAGE for Metal1"), "{message}");
}

#[test]
fn current_density_comes_from_the_technology_lef() {
    let rules = Rules::from_pdk_root().unwrap();
    assert!((rules.m1_current_density - 1.0).abs() < 1e-9, "{}", rules.m1_current_density);
}

/// The kit's rule file with one rule value replaced, loaded as Rules.
fn with_rule(name: &str, rule: &str, value: f64) -> Rules {
    let text = std::fs::read_to_string(kit(RULE_FILE)).unwrap();
    let mut json: serde_json::Value = serde_json::from_str(&text).unwrap();
    json["drc_rules"][rule] = serde_json::json!(value);
    let path = scratch(name).join("rules.json");
    std::fs::write(&path, json.to_string()).unwrap();
    Rules::load(&path, &kit(TECH_LEF)).unwrap()
}

#[test]
fn tap_psd_strip_holds_psd_width() {
    // strip above the NWell tie is pSD.i1 0.40 - pSD.d1 0.03 = 0.37 um
    let template = Template::derive(&with_rule("strip_fits", "pSD_a", 0.37)).unwrap();
    assert_eq!(template.tap_tie_top, template.row_height - template.rail_margin);
    let message = Template::derive(&with_rule("strip_narrow", "pSD_a", 0.38)).err().unwrap();
    assert!(message.contains("rules.json") && message.contains("370 nm") && message.contains("pSD.a"), "{message}");
}

fn case(name: &str) -> PathBuf {
    Path::new("tests/cases").join(name)
}

fn tech_error(name: &str) -> String {
    Rules::load(&kit(RULE_FILE), &case(name)).err().expect("the case must be refused")
}

#[test]
fn small_technology_lef_is_read() {
    let rules = Rules::load(&kit(RULE_FILE), &case("tech_small.lef")).unwrap();
    assert_eq!((rules.m1_pitch, rules.m2_pitch, rules.m1_current_density), (420, 480, 1.0));
}

#[test]
fn pitch_of_nan_is_refused() {
    let message = tech_error("tech_pitch_nan.lef");
    assert!(message.contains("tech_pitch_nan.lef:14: nan is not a number"), "{message}");
}

#[test]
fn negative_pitch_is_refused() {
    let message = tech_error("tech_negative_pitch.lef");
    assert!(message.contains("tech_negative_pitch.lef:4: PITCH -0.42 of Metal1 is not positive"), "{message}");
}

#[test]
fn layer_cut_off_after_its_pitch_is_refused() {
    let message = tech_error("tech_open_layer.lef");
    assert!(message.contains("tech_open_layer.lef:12: LAYER Metal2 has no END Metal2"), "{message}");
}
