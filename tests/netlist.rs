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
