// ============================================================================
// ring.rs : pad-ring block generator, io LEF and netlist reader
// ============================================================================

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::{project, python, Scratch};
use detox::geom::Rect;
use detox::ring::{self, io, netlist, pcell, rail_break};

fn io_error(case: &str) -> String {
    io::read(&Path::new("tests/cases").join(case)).expect_err("the case must be refused")
}

fn netlist_error(case: &str) -> String {
    netlist::read(&Path::new("tests/cases").join(case)).expect_err("the case must be refused")
}

/// Builds clamp_rc from one netlist case in a scratch cells folder.
fn build_case(test: &str, case: &str) -> (Scratch, Result<ring::Block, String>) {
    let scratch = Scratch::new("ring", test);
    let cells = scratch.path("cells");
    std::fs::create_dir_all(&cells).unwrap();
    std::fs::copy(Path::new("tests/cases").join(case), cells.join("clamp_rc.spice")).unwrap();
    let result = ring::build("clamp_rc", &cells, &scratch.path("build"));
    (scratch, result)
}

// ---------------------------------------------------------------- io LEF
#[test]
fn filler_rails_and_site_are_read() {
    let ring = io::read(Path::new("tests/cases/ring_io_small.lef")).unwrap();
    assert_eq!((ring.site_width, ring.height), (1000, 180000));
    assert_eq!(ring.bands("vdd", "Metal3"), [(160000, 178000)]);
    assert_eq!(ring.bands("vdd", "Metal4"), [(140000, 155800)]);
    assert_eq!(ring.band_at("vss", "Metal3", 150000), Some((140000, 158000)));
    assert_eq!(ring.band_at("vss", "Metal3", 159000), None);
}

#[test]
fn rail_short_of_the_filler_width_is_refused() {
    let message = io_error("ring_io_short_rail.lef");
    assert!(message.contains("ring_io_short_rail.lef:") && message.contains("must span its width"), "{message}");
}

#[test]
fn garbled_rail_is_refused() {
    let message = io_error("ring_io_garbled.lef");
    assert!(message.contains("7.0O0 is not a number"), "{message}");
}

#[test]
fn filler_without_a_rail_is_refused() {
    assert!(io_error("ring_io_no_vss.lef").contains("has no vss rail"));
}

#[test]
fn filler_narrower_than_the_site_is_refused() {
    assert!(io_error("ring_io_wide_site.lef").contains("is not one sg13g2_ioSite wide"));
}

#[test]
fn missing_io_lef_is_refused() {
    assert!(io_error("ring_io_absent.lef").contains("cannot read the io LEF"));
}

// ---------------------------------------------------------------- netlist
#[test]
fn clamp_netlist_is_read() {
    let netlist = netlist::read(Path::new("cells/clamp_rc.spice")).unwrap();
    assert_eq!(netlist.ports, ["vdd", "vss", "iovdd", "iovss"]);
    assert_eq!(netlist.elements.iter().filter(|element| element.model == "rppd").count(), 13);
    let clamp = netlist.elements.iter().find(|element| element.name == "XMC").unwrap();
    assert_eq!((clamp.params["w"], clamp.params["l"], clamp.params["ng"]), (336000, 450, 24));
}

#[test]
fn netlist_refusals_name_file_and_line() {
    for (case, line, words) in [
        ("ring_unknown_model.spice", 14, "names no model"),
        ("ring_off_grid.spice", 14, "not a length on the 5 nm grid"),
        ("ring_duplicate.spice", 15, "is named twice"),
        ("ring_multiplier.spice", 30, "m other than 1"),
    ] {
        let message = netlist_error(case);
        assert!(message.contains(&format!("{case}:{line}:")) && message.contains(words), "{case}: {message}");
    }
    assert!(netlist_error("ring_no_pininfo.spice").contains("no *.PININFO"));
    assert!(netlist_error("ring_absent.spice").contains("ring_absent.spice"));
}

// ---------------------------------------------------------------- floorplan
#[test]
fn clamp_abuts_the_kit_rails_at_both_sides() {
    let (_scratch, result) = build_case("abuts", "../../cells/clamp_rc.spice");
    let block = result.unwrap();
    let kit = io::read(&io::lef_path().unwrap()).unwrap();
    assert_eq!((block.width, block.height), (100 * kit.site_width, kit.height));
    for rail in &kit.rails {
        let index = ring::metal_index(&rail.layer).unwrap();
        for side in [0, block.width] {
            let covered = block.shapes.iter().any(|shape| {
                shape.rail
                    && shape.layer == ring::metal(index)
                    && shape.net.as_deref() == Some(rail.net.as_str())
                    && (shape.rect.x0 == side || shape.rect.x1 == side)
                    && shape.rect.y0 == rail.y0
                    && shape.rect.y1 == rail.y1
            });
            assert!(covered, "{} on {} at x = {side} has no rail", rail.net, rail.layer);
        }
    }
    let lef = ring::block_lef(&block);
    assert!(lef.contains("CLASS PAD POWER ;") && lef.contains("SITE sg13g2_ioSite ;") && lef.contains("SIZE 100.000 BY 180.000 ;"));
}

#[test]
fn tallest_capacitor_fits_and_one_step_more_is_refused() {
    let (_scratch, result) = build_case("tallest", "ring_tallest_cap.spice");
    result.unwrap();
    let (_scratch, result) = build_case("tall", "ring_tall_cap.spice");
    let message = result.unwrap_err();
    assert!(message.contains("taller than the iovdd bands"), "{message}");
}

#[test]
fn circuits_other_than_the_clamp_are_refused() {
    for (case, words) in [
        ("ring_cap_on_vdd.spice", "bottom plate must be on vss"),
        ("ring_broken_chain.spice", "does not reach rc"),
        ("ring_extra_device.spice", "no place for"),
        ("ring_no_reset.spice", "no dpantenna from rc to vdd"),
    ] {
        let (_scratch, result) = build_case(case.trim_end_matches(".spice"), case);
        let message = result.unwrap_err();
        assert!(message.contains(words), "{case}: {message}");
    }
}

// ---------------------------------------------------------------- PCells
#[test]
fn only_device_generators_are_asked_of_the_kit() {
    let scratch = Scratch::new("ring", "pcell");
    let request = pcell::Request { pcell: "nmosHV".to_string(), params: Vec::new() };
    let message = pcell::expand(&[request], &scratch.folder).unwrap_err();
    assert!(message.contains("not a device generator"), "{message}");
}

#[test]
fn garbled_pcell_shapes_are_refused() {
    assert!(pcell::parse("[{\"boxes\": [[1, 0, 0, 0]]}]", 1).unwrap_err().contains("garbled box"));
    assert!(pcell::parse("[]", 1).unwrap_err().contains("0 PCells came back for 1"));
    assert!(pcell::parse("{", 1).is_err());
}

// ---------------------------------------------------------------- latch-up split
#[test]
fn clamp_fingers_split_at_the_tap_distance() {
    use detox::ring::clamp::clamp_groups;
    // 24 fingers of 0.45 um on 1.1 um columns are 38.3 um wide, 20.35 um from middle to tap
    assert_eq!(clamp_groups(24, 450, 20350), Ok(1));
    assert_eq!(clamp_groups(24, 450, 20345), Ok(2));
    assert_eq!(clamp_groups(24, 450, 20000), Ok(2));
    // groups keep an even finger count, so 6 fingers go to 3 groups of 2, never 2 of 3
    assert_eq!(clamp_groups(6, 450, 5000), Ok(3));
    assert_eq!(clamp_groups(24, 450, 8000), Ok(3));
    assert!(clamp_groups(2, 450, 1000).unwrap_err().contains("no groups"));
}

#[test]
fn pcell_runs_at_once_do_not_collide() {
    // The kit's loader once shared its temporary files between runs, and one run deleted another's
    let scratch = Scratch::new("ring", "pcells_at_once");
    let runs: Vec<_> = (0..4)
        .map(|index| {
            let work = scratch.path(&format!("run{index}"));
            std::thread::spawn(move || {
                let request = pcell::Request { pcell: "rppd".to_string(), params: vec![("l".to_string(), "4u".to_string())] };
                pcell::expand(&[request], &work).map(|devices| devices.len())
            })
        })
        .collect();
    for run in runs {
        assert_eq!(run.join().unwrap(), Ok(1));
    }
}

// ---------------------------------------------------------------- io LEF sizes and blocks
#[test]
fn site_width_of_nan_is_refused() {
    let message = io_error("ring_io_nan_size.lef");
    assert!(message.contains("ring_io_nan_size.lef:4: NaN is not a number"), "{message}");
}

#[test]
fn negative_height_is_refused() {
    let message = io_error("ring_io_negative_size.lef");
    assert!(message.contains("ring_io_negative_size.lef:4: SIZE 1.00 BY -180.00 is not a positive size"), "{message}");
}

#[test]
fn port_without_its_end_is_refused() {
    let message = io_error("ring_io_open_port.lef");
    assert!(message.contains("ring_io_open_port.lef:18: PORT has no END before END iovss on line 21"), "{message}");
}

#[test]
fn io_lef_cut_off_inside_the_filler_is_refused() {
    let message = io_error("ring_io_truncated.lef");
    assert!(message.contains("ring_io_truncated.lef:7: MACRO sg13g2_Filler200 has no END sg13g2_Filler200"), "{message}");
}

// ---------------------------------------------------------------- rail-break wells
/// The generated rail break, five io sites
fn generated_gds(scratch: &Scratch) -> PathBuf {
    let cells = scratch.path("cells");
    std::fs::create_dir_all(&cells).unwrap();
    std::fs::copy("cells/rail_break.spice", cells.join("rail_break.spice")).unwrap();
    ring::build("rail_break", &cells, &scratch.path("build")).unwrap();
    scratch.path("build/gds/detox_rail_break.gds")
}

/// A block of its outline alone, because the generator refuses fewer than five sites and the
/// NWell rules see no metal
fn rail_break_gds(scratch: &Scratch, sites: i64) -> PathBuf {
    let ring = io::read(&io::lef_path().unwrap()).unwrap();
    let path = scratch.path(&format!("rail_break_{sites}.gds"));
    let outline = Rect::new(0, 0, sites * ring.site_width, ring.height);
    detox::gds::write_boxes("detox_rail_break", [(ring::BOUNDARY, outline)].into_iter(), std::iter::empty(), &path).unwrap();
    path
}

fn wells_script() -> Command {
    let mut command = Command::new(python());
    command.arg(project().join("klayout").join("rail_break_wells.py"));
    command
}

/// Success and both streams of one run of rail_break_wells.py.
fn wells(command: &mut Command) -> (bool, String) {
    let output = command.output().unwrap_or_else(|error| panic!("cannot run {}: {error}", python()));
    (output.status.success(), format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr)))
}

fn text(path: &Path) -> &str {
    path.to_str().unwrap()
}

fn nm(um: &str) -> i64 {
    (um.parse::<f64>().unwrap_or_else(|_| panic!("{um} is not a length in um")) * 1000.0).round() as i64
}

/// NW.b1 markers of the array built from one rail_break GDS.
fn markers(report: &str, block: &Path) -> usize {
    let row = report
        .lines()
        .find(|line| line.ends_with(text(block)) && line.starts_with(|first: char| first.is_ascii_digit()))
        .unwrap_or_else(|| panic!("no array of {} in\n{report}", block.display()));
    row.split_whitespace().nth(2).unwrap().parse().unwrap()
}

#[test]
fn every_pad_vdd_well_overhangs_by_the_generator_constant() {
    let (success, report) = wells(wells_script().arg("overhang"));
    assert!(success, "{report}");
    let mut vdd: BTreeMap<&str, Vec<(&str, i64)>> = BTreeMap::new();
    for line in report.lines().skip(1) {
        let columns: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(columns.len(), 6, "{line}");
        let sides = vdd.entry(columns[0]).or_default();
        if columns[2] == "vdd" {
            sides.push((columns[1], nm(columns[5])));
        }
    }
    assert!(vdd.contains_key("sg13g2_IOPadVdd"), "{report}");
    for (cell, sides) in &vdd {
        let expected = [("left", rail_break::PAD_WELL_OVERHANG), ("right", rail_break::PAD_WELL_OVERHANG)];
        assert_eq!(sides.as_slice(), expected, "{cell}\n{report}");
    }
}

#[test]
fn the_generated_rail_break_and_four_sites_clear_nw_b1_and_three_do_not() {
    let scratch = Scratch::new("ring", "wells");
    let three = rail_break_gds(&scratch, 3);
    let four = rail_break_gds(&scratch, 4);
    let generated = generated_gds(&scratch);
    let run = scratch.path("drc");
    let (success, report) = wells(
        wells_script()
            .args(["check", "--run-dir", text(&run)])
            .args(["--expect-violations", text(&three)])
            .args(["--expect-clean", text(&four)])
            .args(["--expect-clean", text(&generated)]),
    );
    assert!(success, "{report}");
    assert!(markers(&report, &three) > 0, "{report}");
    assert_eq!(markers(&report, &four), 0, "{report}");
    assert_eq!(markers(&report, &generated), 0, "{report}");

    // The good report is still in the run folder, so a run without the nwell table must not read it
    let (success, report) = wells(
        wells_script()
            .args(["check", "--run-dir", text(&run), "--table", "nowell"])
            .args(["--expect-clean", text(&four)]),
    );
    assert!(!success, "{report}");
    assert!(report.contains("the deck ran no NW.b1"), "{report}");
}

#[test]
fn wrong_expectations_fail() {
    let scratch = Scratch::new("ring", "wells_wrong");
    let three = rail_break_gds(&scratch, 3);
    let four = rail_break_gds(&scratch, 4);
    let run = scratch.path("drc");
    let (success, report) = wells(
        wells_script()
            .args(["check", "--run-dir", text(&run)])
            .args(["--expect-clean", text(&three)])
            .args(["--expect-violations", text(&four)]),
    );
    assert!(!success, "{report}");
    assert_eq!(report.lines().filter(|line| line.contains(" FAIL ")).count(), 2, "{report}");
}

#[test]
fn missing_garbled_and_kitless_inputs_fail() {
    let scratch = Scratch::new("ring", "wells_inputs");
    let run = scratch.path("drc");
    let absent = scratch.path("rail_break_absent.gds");
    let (success, report) = wells(wells_script().args(["check", "--run-dir", text(&run), "--expect-clean", text(&absent)]));
    assert!(!success && report.contains("rail_break_absent.gds: no such file"), "{report}");

    // GDS files are never committed, so the garbled stream is written here
    let garbled = scratch.write("rail_break_text.gds", "GDSII stream cut off and replaced by this line of text\n");
    let (success, report) = wells(wells_script().args(["check", "--run-dir", text(&run), "--expect-clean", text(&garbled)]));
    assert!(!success && report.contains("rail_break_text.gds: cannot read the GDS"), "{report}");

    let four = rail_break_gds(&scratch, 4);
    let nokit = scratch.path("nokit");
    let (success, report) = wells(
        wells_script()
            .env("PDK_ROOT", &nokit)
            .args(["check", "--run-dir", text(&run), "--expect-clean", text(&four)]),
    );
    assert!(!success && report.contains("PDK_ROOT must hold the ihp-sg13g2 kit"), "{report}");
    let (success, report) = wells(wells_script().env("PDK_ROOT", &nokit).arg("overhang"));
    assert!(!success && report.contains("PDK_ROOT must hold the ihp-sg13g2 kit"), "{report}");
}
