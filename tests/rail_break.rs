// ============================================================================
// rail_break.rs : the vdd cut of the pad ring
// ============================================================================

mod common;

use std::path::Path;

use common::Scratch;
use detox::ring::{self, io, netlist, rail_break};
use detox::tech::Rules;

fn kit() -> (io::Ring, Rules) {
    (io::read(&io::lef_path().unwrap()).unwrap(), Rules::from_pdk_root().unwrap())
}

fn source() -> netlist::Netlist {
    netlist::read(Path::new("cells/rail_break.spice")).unwrap()
}

#[test]
fn the_kit_sets_five_sites_by_its_top_metal_stubs() {
    let (ring, rules) = kit();
    let (sites, reason) = rail_break::sites(&ring, &rules).unwrap();
    assert_eq!(sites, 5, "{reason}");
    assert_eq!(reason, "2 x 1640 nm stubs + TopMetal1 space 1640 nm = 4920 nm, so 5 io sites");
    let layers: Vec<usize> = rail_break::cut_layers(&ring, &rules).unwrap().iter().map(|layer| layer.index).collect();
    assert_eq!(layers, [2, 3, 4, 5], "vdd runs on Metal3 to TopMetal1");
}

#[test]
fn the_block_cuts_vdd_and_runs_the_other_rails_through() {
    let scratch = Scratch::new("rail_break", "block");
    let cells = scratch.path("cells");
    std::fs::create_dir_all(&cells).unwrap();
    std::fs::copy("cells/rail_break.spice", cells.join("rail_break.spice")).unwrap();
    let block = ring::build("rail_break", &cells, &scratch.path("build")).unwrap();
    assert_eq!((block.width, block.height, block.class, block.transistors), (5000, 180000, "PAD SPACER", 0));

    // every rail of a through net spans the block, every vdd stub touches one side only
    for shape in block.shapes.iter().filter(|shape| shape.rail) {
        let net = shape.net.as_deref().unwrap();
        match net {
            "vdd_left" => assert!(shape.rect.x0 == 0 && shape.rect.x1 == 1640, "{shape:?}"),
            "vdd_right" => assert!(shape.rect.x0 == 3360 && shape.rect.x1 == 5000, "{shape:?}"),
            _ => assert!(shape.rect.x0 == 0 && shape.rect.x1 == 5000, "{shape:?}"),
        }
    }
    let lef = std::fs::read_to_string(scratch.path("build/lef/detox_rail_break.lef")).unwrap();
    for line in ["  CLASS PAD SPACER ;", "  SIZE 5.000 BY 180.000 ;", "  SITE sg13g2_ioSite ;", "  PIN vdd_left", "  PIN vdd_right", "  PIN iovss"] {
        assert!(lef.contains(&format!("{line}\n")), "no {line:?} in\n{lef}");
    }
    assert!(!lef.contains("  PIN vdd\n"), "{lef}");
}

#[test]
fn a_block_too_narrow_for_its_stubs_is_refused() {
    let (ring, rules) = kit();
    let error = rail_break::draw(&source(), &ring, &rules, 4).unwrap_err();
    assert_eq!(error, "detox_rail_break: TopMetal1 stubs of 1640 nm leave less than 1640 nm in 4000 nm");
    assert!(rail_break::draw(&source(), &ring, &rules, 5).is_ok());
    assert!(rail_break::draw(&source(), &ring, &rules, 0).unwrap_err().contains("0 io sites"));
}

#[test]
fn a_device_or_other_ports_are_refused() {
    let (ring, rules) = kit();
    let device = netlist::read(Path::new("tests/cases/rail_break_device.spice")).unwrap();
    assert!(rail_break::draw(&device, &ring, &rules, 5).unwrap_err().ends_with("rail_break_device.spice:5: a rail break holds no device"));
    let ports = netlist::read(Path::new("tests/cases/rail_break_ports.spice")).unwrap();
    assert!(rail_break::draw(&ports, &ring, &rules, 5).unwrap_err().contains("must be iovdd iovss vdd_left vdd_right vss"));
}
