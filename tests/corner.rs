// ============================================================================
// corner.rs : corners of the limits file and their refusals
// ============================================================================

use std::path::Path;

use detox::corner;

fn corner_error(name: &str) -> String {
    corner::read(&Path::new("tests/cases").join(name)).expect_err("the case must be refused")
}

#[test]
fn both_corners_are_read() {
    let corners = corner::read(Path::new("tests/cases/corner_good.toml")).unwrap();
    assert_eq!(corners.len(), 2);
    assert_eq!((corners[1].vdd, corners[1].temp), (3.0, 125.0));
}

#[test]
fn supply_of_nan_is_refused() {
    let message = corner_error("corner_nan_vdd.toml");
    assert!(message.contains("corner_nan_vdd.toml:13: vdd = NaN of corner slow_3p00V_125C is not a positive supply"), "{message}");
}

#[test]
fn temperature_of_inf_is_refused() {
    let message = corner_error("corner_inf_temp.toml");
    assert!(message.contains("corner_inf_temp.toml:8: temp = inf of corner typ_3p30V_25C is not a temperature"), "{message}");
}

#[test]
fn negative_supply_is_refused() {
    let message = corner_error("corner_negative_vdd.toml");
    assert!(message.contains("corner_negative_vdd.toml:13: vdd = -3 of corner slow_3p00V_125C is not a positive supply"), "{message}");
}
