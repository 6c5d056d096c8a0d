// ============================================================================
// netlist.rs : source netlist reader, good and bad inputs
// ============================================================================

use std::path::Path;

use detox::netlist::{self, Direction, Polarity};
use detox::tech::Rules;

fn rules() -> Rules {
    Rules::from_pdk_root().expect("kit rules")
}

fn read_error(case: &str) -> String {
    let path = Path::new("tests/cases").join(case);
    netlist::read(&path, &rules()).expect_err("the case must be refused")
}

#[test]
fn minimum_lengths_are_accepted() {
    let subckt = netlist::read(Path::new("tests/cases/netlist_good.spice"), &rules()).unwrap();
    assert_eq!(subckt.ports, ["A", "Y", "VDD", "VSS"]);
    assert_eq!(subckt.devices.len(), 2);
    assert_eq!(subckt.devices[1].polarity, Polarity::P);
    assert_eq!(subckt.devices[1].width, 1800);
    assert_eq!(subckt.devices[1].length, 400);
    assert_eq!(subckt.direction("Y"), Direction::Output);
}

#[test]
fn unknown_model_names_file_and_line() {
    let message = read_error("netlist_unknown_model.spice");
    assert!(message.contains("netlist_unknown_model.spice:3:"), "{message}");
    assert!(message.contains("unknown model nokit_nmos"), "{message}");
}

#[test]
fn unknown_parameter_names_file_and_line() {
    let message = read_error("netlist_unknown_parameter.spice");
    assert!(message.contains("netlist_unknown_parameter.spice:4:"), "{message}");
    assert!(message.contains("unknown parameter as"), "{message}");
}

#[test]
fn nmos_just_under_its_length_rule_fails() {
    let message = read_error("netlist_short_nmos.spice");
    assert!(message.contains("netlist_short_nmos.spice:3:"), "{message}");
    assert!(message.contains("445 nm is below the rule minimum of 450 nm"), "{message}");
}

#[test]
fn pmos_just_under_its_length_rule_fails() {
    let message = read_error("netlist_short_pmos.spice");
    assert!(message.contains("netlist_short_pmos.spice:4:"), "{message}");
    assert!(message.contains("395 nm is below the rule minimum of 400 nm"), "{message}");
}

#[test]
fn untouched_net_names_file_and_line() {
    let message = read_error("netlist_untouched_net.spice");
    assert!(message.contains("netlist_untouched_net.spice:2:"), "{message}");
    assert!(message.contains("net B is touched by no device"), "{message}");
}

#[test]
fn garbled_line_names_file_and_line() {
    let message = read_error("netlist_garbled.spice");
    assert!(message.contains("netlist_garbled.spice:4:"), "{message}");
    assert!(message.contains("garbled line"), "{message}");
}

#[test]
fn missing_file_fails() {
    let message = read_error("netlist_absent.spice");
    assert!(message.contains("netlist_absent.spice"), "{message}");
}

#[test]
fn every_cell_source_reads() {
    let sources = detox::library::sources(Path::new("cells"), &rules()).unwrap();
    let names: Vec<&str> = sources.iter().map(|(short, _)| short.as_str()).collect();
    assert!(names.contains(&"inv_1") && names.contains(&"tap") && names.contains(&"fill_1"), "{names:?}");
}

// ---------------------------------------------------------------- grid, pins, bodies, names

#[test]
fn length_off_the_grid_is_refused_not_rounded() {
    let message = read_error("netlist_off_grid_length.spice");
    assert!(message.contains("netlist_off_grid_length.spice:4:"), "{message}");
    assert!(message.contains("l = 449.6n is not a length on the 5 nm grid"), "{message}");
}

#[test]
fn width_off_the_grid_is_refused_not_rounded() {
    let message = read_error("netlist_off_grid_width.spice");
    assert!(message.contains("netlist_off_grid_width.spice:5:"), "{message}");
    assert!(message.contains("w = 1.8004u is not a length on the 5 nm grid"), "{message}");
}

#[test]
fn port_without_direction_names_file_and_line() {
    let message = read_error("netlist_no_direction.spice");
    assert!(message.contains("netlist_no_direction.spice:2:"), "{message}");
    assert!(message.contains("port Y has no direction in *.PININFO"), "{message}");
}

#[test]
fn subckt_without_pin_information_is_refused() {
    let message = read_error("netlist_no_pininfo.spice");
    assert!(message.contains("netlist_no_pininfo.spice:2:"), "{message}");
    assert!(message.contains("has no *.PININFO line"), "{message}");
}

#[test]
fn signal_port_given_as_supply_is_refused() {
    let message = read_error("netlist_signal_supply.spice");
    assert!(message.contains("netlist_signal_supply.spice:2:"), "{message}");
    assert!(message.contains("port Y is B"), "{message}");
}

#[test]
fn rail_given_as_input_is_refused() {
    let message = read_error("netlist_rail_input.spice");
    assert!(message.contains("netlist_rail_input.spice:2:"), "{message}");
    assert!(message.contains("port VDD is a rail and must be B"), "{message}");
}

#[test]
fn nmos_body_off_its_rail_is_refused() {
    let message = read_error("netlist_nmos_body.spice");
    assert!(message.contains("netlist_nmos_body.spice:4:"), "{message}");
    assert!(message.contains("XMNA has its body on n1; the body of sg13_hv_nmos is the VSS rail"), "{message}");
}

#[test]
fn pmos_body_off_its_rail_is_refused() {
    let message = read_error("netlist_pmos_body.spice");
    assert!(message.contains("netlist_pmos_body.spice:5:"), "{message}");
    assert!(message.contains("XMP has its body on VSS; the body of sg13_hv_pmos is the VDD rail"), "{message}");
}

#[test]
fn second_device_of_one_name_is_refused() {
    let message = read_error("netlist_duplicate_device.spice");
    assert!(message.contains("netlist_duplicate_device.spice:6:"), "{message}");
    assert!(message.contains("a second device named mn in the CDL, after line 4"), "{message}");
}

#[test]
fn names_that_meet_in_the_cdl_are_refused() {
    let message = read_error("netlist_duplicate_cdl_name.spice");
    assert!(message.contains("netlist_duplicate_cdl_name.spice:5:"), "{message}");
    assert!(message.contains("a second device named MN in the CDL, after line 4"), "{message}");
}

#[test]
fn multiplier_of_one_is_accepted() {
    let subckt = netlist::read(Path::new("tests/cases/netlist_multiplier_one.spice"), &rules()).unwrap();
    assert_eq!(subckt.devices.len(), 2);
    assert_eq!((subckt.devices[1].width, subckt.devices[1].fingers), (1800, 1));
}

#[test]
fn multiplier_of_two_is_refused() {
    let message = read_error("netlist_multiplier_two.spice");
    assert!(message.contains("netlist_multiplier_two.spice:5:"), "{message}");
    assert!(message.contains("m = 2 is not drawn"), "{message}");
}
