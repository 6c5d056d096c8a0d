// ============================================================================
// generator.rs : generated cells against their netlists and the rules
// ============================================================================

use std::path::Path;

use detox::generate;
use detox::geom::{Layer, Rect};
use detox::netlist::{self, Polarity, Subckt};
use detox::tech::{Rules, Template};

fn inv_1() -> (Template, generate::Generated) {
    let rules = Rules::from_pdk_root().unwrap();
    let template = Template::derive(&rules).unwrap();
    let subckt = netlist::read(Path::new("cells/inv_1.spice"), &rules).unwrap();
    let generated = generate::generate(&subckt, &template).unwrap();
    (template, generated)
}

#[test]
fn grid_reaches_the_top_rail_track() {
    let (template, generated) = inv_1();
    assert_eq!(generated.grid.rows.len(), template.rows + 1);
    assert_eq!(*generated.grid.rows.last().unwrap(), template.row_height);
}

#[test]
fn inv_1_fills_whole_sites() {
    let (_, generated) = inv_1();
    assert_eq!(generated.cell.width % 480, 0);
    assert_eq!(generated.cell.name, "detox_inv_1");
}

#[test]
fn shapes_keep_their_edge_margins() {
    let (template, generated) = inv_1();
    let cell = &generated.cell;
    for shape in &cell.shapes {
        let margin = match shape.layer {
            detox::geom::Layer::Activ => template.margin_activ,
            detox::geom::Layer::GatPoly => template.margin_poly,
            detox::geom::Layer::Cont => template.margin_cont,
            _ => continue,
        };
        assert!(shape.rect.x0 >= margin && shape.rect.x1 <= cell.width - margin, "{shape:?}");
    }
}

#[test]
fn pins_span_two_metal2_crossings() {
    let (template, generated) = inv_1();
    for pin in ["A", "Y"] {
        let label = generated.cell.labels.iter().find(|label| label.text == pin).expect("pin label");
        assert_eq!((label.x - template.site_width / 2) % template.site_width, 0, "{pin} is off the Metal2 tracks");
        let slot = generated.routing.nets[generated.nets.iter().position(|net| net.name == pin).unwrap()].slot.clone().unwrap();
        assert!(slot.rect.height() >= template.m1_pitch + template.via1 + 2 * template.via1_endcap);
    }
}

#[test]
fn library_cdl_comes_from_the_source_netlists() {
    let rules = Rules::from_pdk_root().unwrap();
    let sources = detox::library::sources(Path::new("cells"), &rules).unwrap();
    let subckts: Vec<netlist::Subckt> = sources.into_iter().map(|(_, subckt)| subckt).collect();
    let text = detox::views::cdl(&subckts);
    assert!(text.contains(".SUBCKT detox_inv_1 A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n"), "{text}");
    assert!(text.contains("MN Y A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1\n"), "{text}");
    assert!(text.contains("MP Y A VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=1 m=1\n"), "{text}");
    assert!(text.contains(".SUBCKT detox_tap VDD VSS\n"), "{text}");
}

#[test]
fn routes_are_drawn_as_long_rectangles() {
    let (_, generated) = inv_1();
    let output: Vec<_> = generated
        .cell
        .shapes
        .iter()
        .filter(|shape| shape.layer == detox::geom::Layer::Metal1 && shape.net.as_deref() == Some("Y"))
        .collect();
    assert!(output.len() <= 4, "{output:#?}");
}

#[test]
fn via_rows_keep_their_pads_inside_the_edge_margins() {
    let (template, generated) = inv_1();
    let grid = &generated.grid;
    let pad = template.via1 / 2 + template.m2_endcap;
    for (row, &y) in grid.rows.iter().enumerate() {
        for column in 0..grid.columns.len() {
            if grid.node(detox::grid::Plane::Metal2, row, column).is_some() {
                assert!(y - pad >= template.margin_metal2 && y + pad <= template.row_height - template.margin_metal2, "Metal2 at y = {y}");
            }
        }
    }
    assert!(grid.rows.iter().enumerate().any(|(row, _)| grid.node(detox::grid::Plane::Metal2, row, 0).is_some()));
}

#[test]
fn central_cells_generate_on_whole_sites() {
    let rules = Rules::from_pdk_root().unwrap();
    let template = Template::derive(&rules).unwrap();
    for name in ["nand2_1", "buf_2", "tiehi", "tielo"] {
        let subckt = netlist::read(Path::new(&format!("cells/{name}.spice")), &rules).unwrap();
        let generated = generate::generate(&subckt, &template).unwrap_or_else(|error| panic!("{name}: {error}"));
        assert_eq!(generated.cell.width % template.site_width, 0, "{name}");
    }
}

#[test]
fn tie_outputs_carry_no_gate_and_the_held_gate_is_routed() {
    let rules = Rules::from_pdk_root().unwrap();
    let template = Template::derive(&rules).unwrap();
    for (name, output, held) in [("tiehi", "HI", "low"), ("tielo", "LO", "high")] {
        let subckt = netlist::read(Path::new(&format!("cells/{name}.spice")), &rules).unwrap();
        assert!(subckt.devices.iter().all(|device| device.gate != output), "{name}: a gate on {output}");
        let generated = generate::generate(&subckt, &template).unwrap();
        let index = generated.nets.iter().position(|net| net.name == held).unwrap();
        let route = &generated.routing.nets[index];
        assert!(!route.edges.is_empty() && !route.vias.is_empty(), "{name}: {held} is not wired from gate to drain");
    }
}

#[test]
fn narrow_devices_sit_at_the_rail_side_of_their_bands() {
    let (template, generated) = inv_1();
    for run in &generated.placement.runs {
        match run.polarity {
            detox::netlist::Polarity::N => assert_eq!(run.y0, template.nmos_band.0),
            detox::netlist::Polarity::P => assert_eq!(run.y1, template.pmos_band.1),
        }
    }
}

fn dfrbp_1() -> (Template, generate::Generated) {
    let rules = Rules::from_pdk_root().unwrap();
    let template = Template::derive(&rules).unwrap();
    let subckt = netlist::read(Path::new("cells/dfrbp_1.spice"), &rules).unwrap();
    let generated = generate::generate(&subckt, &template).unwrap();
    (template, generated)
}

#[test]
fn dfrbp_1_fits_forty_sites_with_its_clock_phases_routed_first() {
    let (template, generated) = dfrbp_1();
    assert!(generated.cell.width <= 40 * template.site_width, "dfrbp_1 is {} nm wide", generated.cell.width);
    let first: Vec<&str> = detox::route::order(&generated.nets).iter().take(3).map(|&index| generated.nets[index].name.as_str()).collect();
    assert_eq!(first, ["CLK", "clkb", "clkp"]);
}

#[test]
fn metal2_stays_on_the_site_tracks_and_under_obs() {
    let (template, generated) = dfrbp_1();
    let metal2: Vec<_> = generated.cell.shapes.iter().filter(|shape| shape.layer == detox::geom::Layer::Metal2).collect();
    assert!(!metal2.is_empty(), "dfrbp_1 uses no Metal2");
    for shape in &metal2 {
        let centre = (shape.rect.x0 + shape.rect.x1) / 2;
        assert_eq!((centre - template.site_width / 2) % template.site_width, 0, "{shape:?} is off the tracks");
    }
    let lef = detox::views::cell_lef(&generated.cell).unwrap();
    let obs = lef.find("  OBS\n").expect("an OBS block");
    assert!(!lef[..obs].contains("LAYER Metal2"), "a pin holds Metal2");
    assert!(lef[obs..].contains("LAYER Metal2"), "Metal2 is missing from OBS");
}

// ---------------------------------------------------------------- drawn widths and areas

fn generated_case(name: &str) -> (Template, Result<generate::Generated, detox::why::Refused>) {
    let rules = Rules::from_pdk_root().unwrap();
    let template = Template::derive(&rules).unwrap();
    let subckt = netlist::read(Path::new(&format!("tests/cases/{name}.spice")), &rules).unwrap();
    let generated = generate::generate(&subckt, &template);
    (template, generated)
}

#[test]
fn the_narrow_neck_case_routes_once_its_pmos_column_stands_at_the_contacted_pitch() {
    // Its 0.3 um PMOS is clear of the N-only column's poly, so that gap is 0.83 um, not 0.86 um,
    // and the Metal1 neck of the wider placement does not arise
    let (template, generated) = generated_case("route_narrow_neck");
    let generated = generated.expect("the case routes");
    assert_eq!(detox::checks::drawn_shapes(&generated.cell, &template), Ok(()));
}

#[test]
fn a_pad_piece_under_its_area_is_grown_until_it_holds_it() {
    let (template, generated) = generated_case("route_pad_area");
    let generated = generated.expect("the case routes");
    assert_eq!(detox::checks::drawn_shapes(&generated.cell, &template), Ok(()));
}

#[test]
fn a_fill_that_leaves_a_narrow_metal1_neck_refuses_every_attempt() {
    // A listed limit: the router has no way around this neck yet, so the cell is refused, never written
    let (_, generated) = generated_case("route_narrow_neck_wide");
    let refused = generated.err().expect("the case is refused");
    assert!(refused.message.starts_with("detox_route_narrow_neck_wide: every placement failed (1 placement: "), "{}", refused.message);
    assert!(refused.message.contains("Metal1 of net A is narrower than 0.16 um"), "{}", refused.message);
    let state = refused.state.expect("a routing state");
    assert_eq!(state.attempts.len(), 3);
    assert!(state.attempts.iter().all(|attempt| attempt.outcome.starts_with("Metal1 of net A is narrower")), "{:?}", state.attempts);
}

#[test]
fn every_library_cell_keeps_its_lengths_widths_and_areas_at_its_first_placement() {
    let rules = Rules::from_pdk_root().unwrap();
    let template = Template::derive(&rules).unwrap();
    for short in ["inv_1", "inv_4", "nand2_1", "nor2_1", "buf_2", "tiehi", "tielo", "dfrbp_1"] {
        let subckt = netlist::read(Path::new(&format!("cells/{short}.spice")), &rules).unwrap();
        let generated = generate::generate(&subckt, &template).unwrap();
        assert_eq!(drawn(&generated.cell, &template).unwrap(), expected(&subckt), "{short}");
        assert_eq!(detox::checks::drawn_shapes(&generated.cell, &template), Ok(()), "{short}");
        assert_eq!(generated.cell.placement, 1, "{short}");
    }
}

// ---------------------------------------------------------------- drawn gates against the netlist

fn read(path: &str) -> (Template, Subckt) {
    let rules = Rules::from_pdk_root().unwrap();
    let template = Template::derive(&rules).unwrap();
    let subckt = netlist::read(Path::new(path), &rules).unwrap();
    (template, subckt)
}

/// Every finger of the netlist as (polarity, length, width), sorted.
fn expected(subckt: &Subckt) -> Vec<(Polarity, i64, i64)> {
    let mut fingers = Vec::new();
    for device in &subckt.devices {
        for _ in 0..device.fingers {
            fingers.push((device.polarity, device.length, device.width / device.fingers as i64));
        }
    }
    fingers.sort();
    fingers
}

/// Merged x intervals of some rectangles over one band of y.
fn intervals(rects: &[Rect], y0: i64, y1: i64) -> Vec<(i64, i64)> {
    let mut spans: Vec<(i64, i64)> = rects.iter().filter(|rect| rect.y0 <= y0 && rect.y1 >= y1).map(|rect| (rect.x0, rect.x1)).collect();
    spans.sort();
    let mut merged: Vec<(i64, i64)> = Vec::new();
    for (x0, x1) in spans {
        match merged.last_mut() {
            Some(last) if x0 <= last.1 => last.1 = last.1.max(x1),
            _ => merged.push((x0, x1)),
        }
    }
    merged
}

/// The gates that the drawn GatPoly makes over each Activ box, read as an
/// extractor reads them: poly over active must be the same x interval over
/// the whole height of the active, or the gate is refused as misshapen.
fn drawn(cell: &detox::draw::Cell, template: &Template) -> Result<Vec<(Polarity, i64, i64)>, String> {
    let poly: Vec<Rect> = cell.shapes.iter().filter(|shape| shape.layer == Layer::GatPoly).map(|shape| shape.rect).collect();
    let mut gates = Vec::new();
    for activ in cell.shapes.iter().filter(|shape| shape.layer == Layer::Activ).map(|shape| shape.rect) {
        let over: Vec<Rect> = poly.iter().filter_map(|rect| rect.intersect(&activ)).filter(|rect| rect.width() > 0 && rect.height() > 0).collect();
        let mut edges: Vec<i64> = vec![activ.y0, activ.y1];
        edges.extend(over.iter().flat_map(|rect| [rect.y0, rect.y1]));
        edges.sort();
        edges.dedup();
        let bands: Vec<Vec<(i64, i64)>> = edges.windows(2).map(|band| intervals(&over, band[0], band[1])).collect();
        if bands.windows(2).any(|pair| pair[0] != pair[1]) {
            return Err(format!("poly over the active at {activ:?} changes its shape along y"));
        }
        let polarity = if activ.y0 >= template.well_edge { Polarity::P } else { Polarity::N };
        for (x0, x1) in bands.first().cloned().unwrap_or_default() {
            gates.push((polarity, x1 - x0, activ.height()));
        }
    }
    gates.sort();
    Ok(gates)
}

fn assert_drawn_as_netlist(path: &str) -> detox::draw::Cell {
    let (template, subckt) = read(path);
    let short = subckt.name.strip_prefix("detox_").unwrap().to_string();
    let cell = detox::library::build_cell(&short, &subckt, &template).unwrap();
    assert_eq!(drawn(&cell, &template).unwrap(), expected(&subckt), "{path}");
    cell
}

// ---------------------------------------------------------------- gate lengths

#[test]
fn long_nmos_is_drawn_at_its_length() {
    let cell = assert_drawn_as_netlist("tests/cases/length_long_nmos.spice");
    assert_eq!(cell.width, 1920);
}

#[test]
fn long_pmos_is_drawn_at_its_length() {
    assert_drawn_as_netlist("tests/cases/length_long_pmos.spice");
}

#[test]
fn long_and_short_gates_in_one_cell_keep_their_lengths() {
    assert_drawn_as_netlist("tests/cases/length_long_both.spice");
}

#[test]
fn pmos_at_its_own_minimum_is_drawn_shorter_than_the_template() {
    let cell = assert_drawn_as_netlist("tests/cases/length_short_pmos.spice");
    assert_eq!(cell.width, 1440);
}

#[test]
fn length_without_a_centre_on_the_grid_is_refused() {
    let (template, subckt) = read("tests/cases/length_odd_step.spice");
    let message = detox::library::build_cell("length_odd_step", &subckt, &template).unwrap_err();
    assert!(message.contains("length_odd_step.spice:4: l = 455 nm cannot be drawn"), "{message}");
}

// ---------------------------------------------------------------- the measurement itself

#[test]
fn a_gate_widened_by_routed_poly_is_seen() {
    let (template, subckt) = read("tests/cases/length_short_pmos.spice");
    let mut cell = detox::library::build_cell("length_short_pmos", &subckt, &template).unwrap();
    let activ = cell
        .shapes
        .iter()
        .find(|shape| shape.layer == Layer::Activ && shape.rect.y0 >= template.well_edge)
        .map(|shape| shape.rect)
        .expect("the PMOS active");
    let gate = cell
        .shapes
        .iter()
        .filter(|shape| shape.layer == Layer::GatPoly && shape.rect.width() == 400)
        .map(|shape| shape.rect)
        .find(|rect| rect.y0 < activ.y0 && rect.y1 > activ.y1)
        .expect("the 0.40 um PMOS gate");

    // A 0.45 um poly wire over the lower half of the PMOS active makes that gate misshapen
    let wire = Rect::new(gate.x0 - 25, gate.y0, gate.x1 + 25, (activ.y0 + activ.y1) / 2);
    cell.shapes.push(detox::geom::Shape { layer: Layer::GatPoly, rect: wire, net: None });
    assert!(drawn(&cell, &template).unwrap_err().contains("changes its shape"));
}

#[test]
fn a_gate_drawn_at_another_length_differs_from_the_netlist() {
    let (template, subckt) = read("tests/cases/length_long_nmos.spice");
    let mut cell = detox::library::build_cell("length_long_nmos", &subckt, &template).unwrap();
    for shape in cell.shapes.iter_mut().filter(|shape| shape.layer == Layer::GatPoly && shape.rect.width() == 900) {
        shape.rect = Rect::new(shape.rect.x0 + 5, shape.rect.y0, shape.rect.x1, shape.rect.y1);
    }
    assert_ne!(drawn(&cell, &template).unwrap(), expected(&subckt));
}

// ---------------------------------------------------------------- lengths that no row cell holds

#[test]
fn a_cell_of_the_tap_distance_is_placed_and_one_site_more_is_refused() {
    let (template, subckt) = read("tests/cases/length_widest.spice");
    let placements = detox::place::placements(&subckt, &template, &[], 1).unwrap();
    assert_eq!(placements[0].width, template.tap_distance);

    let (template, subckt) = read("tests/cases/length_too_wide.spice");
    let message = detox::place::placements(&subckt, &template, &[], 1).unwrap_err();
    let expected = format!(
        "length_too_wide.spice:4: the narrowest placement is {} nm wide, over the tap distance of {} nm; the longest gate is XMN at l = 37040 nm",
        template.tap_distance + template.site_width,
        template.tap_distance
    );
    assert!(message.ends_with(&expected), "{message}");
}

#[test]
fn a_gate_longer_than_the_tap_distance_is_refused_before_placement() {
    let (template, subckt) = read("tests/cases/length_over_tap.spice");
    let message = detox::place::fingers(&subckt, &template).unwrap_err();
    assert!(message.ends_with("length_over_tap.spice:4: l = 37930 nm is longer than the tap distance of 37920 nm, so no row cell can hold it"), "{message}");
}
