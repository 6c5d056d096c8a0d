// ============================================================================
// gate_length.rs : drawn gate lengths against the netlist's
// ============================================================================

use std::path::Path;

use detox::geom::{Layer, Rect};
use detox::netlist::{self, Polarity, Subckt};
use detox::tech::{Rules, Template};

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

// ---------------------------------------------------------------- lengths drawn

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
fn library_cells_keep_the_template_length() {
    for short in ["inv_1", "nand2_1", "buf_2", "tiehi", "tielo", "dfrbp_1"] {
        assert_drawn_as_netlist(&format!("cells/{short}.spice"));
    }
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
