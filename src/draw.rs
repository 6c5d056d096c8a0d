// ============================================================================
// draw.rs : placement and routes to shapes on the kit's layers
// ============================================================================

use crate::geom::{Label, Layer, Rect, Shape};
use crate::netlist::{Direction, Polarity};
use crate::place::{self, Placement};
use crate::tech::Template;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CellClass {
    Core,
    WellTap,
    Spacer,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub class: CellClass,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub ports: Vec<(String, Direction)>,
    pub transistors: usize,
    pub iterations: usize,
    pub breaks: usize,
    pub seed: Option<u64>,
    pub restarts: usize,
    /// Rank of the routed placement in the placer's order, from 1
    pub placement: usize,
    pub stacks: Stacks,
}

/// How far contact stacks reach toward the channel. The router tries each
/// in turn, because a shorter stack frees a channel track at the cost of a
/// contact (design review D5).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Stacks {
    Full,
    RailsShort,
    AllShort,
}

pub const STACKS: [Stacks; 3] = [Stacks::Full, Stacks::RailsShort, Stacks::AllShort];

impl Stacks {
    pub fn name(self) -> &'static str {
        match self {
            Stacks::Full => "full",
            Stacks::RailsShort => "rails short",
            Stacks::AllShort => "all short",
        }
    }
}

impl Cell {
    pub(crate) fn new(name: &str, class: CellClass, width: i64, template: &Template) -> Cell {
        Cell {
            name: name.to_string(),
            class,
            width,
            height: template.row_height,
            shapes: Vec::new(),
            labels: Vec::new(),
            ports: Vec::new(),
            transistors: 0,
            iterations: 0,
            breaks: 0,
            seed: None,
            restarts: 0,
            placement: 0,
            stacks: Stacks::Full,
        }
    }

    pub(crate) fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }
}

/// Rails, wells, implant, oxide and outline that every row cell carries.
pub(crate) fn frame(cell: &mut Cell, template: &Template, implant: bool) {
    let width = cell.width;
    let height = template.row_height;
    let rail = template.rail_width / 2;
    for (net, y) in [("VSS", 0), ("VDD", height)] {
        let rect = Rect::new(0, y - rail, width, y + rail);
        cell.add(Layer::Metal1, rect, Some(net));
        cell.add(Layer::Metal1Pin, rect, Some(net));
        cell.labels.push(Label { layer: Layer::Metal1Text, text: net.to_string(), x: width / 2, y });
    }
    cell.add(Layer::NWell, Rect::new(0, template.well_edge, width, height + template.well_overhang), None);
    if implant {
        cell.add(Layer::PSd, Rect::new(0, template.well_edge, width, height + template.implant_overhang), None);
    }
    let grow = template.oxide_grow;
    cell.add(Layer::ThickGateOx, Rect::new(-grow, -grow, width + grow, height + grow), None);
    cell.add(Layer::Boundary, Rect::new(0, 0, width, height), None);
}

/// Contacts spread over a span, with the Metal1 strip that covers them.
pub(crate) fn contact_stack(template: &Template, x: i64, span: (i64, i64)) -> (Vec<Rect>, Rect) {
    let inner = (span.0 + template.cont_in_activ, span.1 - template.cont_in_activ);
    let pitch = template.cont + template.cont_space;
    let count = ((inner.1 - inner.0 - template.cont) / pitch + 1).max(1);
    let used = count * template.cont + (count - 1) * template.cont_space;
    let start = inner.0 + ((inner.1 - inner.0 - used) / 2).div_euclid(template.grid) * template.grid;
    let cuts: Vec<Rect> = (0..count)
        .map(|index| {
            let y = start + index * pitch;
            Rect::new(x - template.cont / 2, y, x + template.cont / 2, y + template.cont)
        })
        .collect();
    let half = template.m1_width.max(template.cont) / 2;
    let strip = Rect::new(x - half, start - template.m1_endcap, x + half, start + used + template.m1_endcap);
    (cuts, strip)
}

/// Active, gates and contact stacks of a placement, before routing.
pub fn devices(template: &Template, placement: &Placement, stacks: Stacks) -> Vec<Shape> {
    let mut shapes = Vec::new();
    for run in &placement.runs {
        shapes.push(Shape { layer: Layer::Activ, rect: Rect::new(run.x0, run.y0, run.x1, run.y1), net: None });
    }

    // Gates
    for gate in &placement.gates {
        for finger in [&gate.n, &gate.p].into_iter().flatten() {
            let (y0, y1) = place::activ_span(template, finger.polarity, finger.width);
            let rect = Rect::new(gate.x - finger.length / 2, y0 - template.poly_endcap, gate.x + finger.length / 2, y1 + template.poly_endcap);
            shapes.push(Shape { layer: Layer::GatPoly, rect, net: Some(gate.net.clone()) });
        }
    }

    // Source and drain contacts
    for contact in &placement.contacts {
        let rail = matches!((contact.polarity, contact.net.as_str()), (Polarity::N, "VSS") | (Polarity::P, "VDD"));
        let short = match stacks {
            Stacks::Full => false,
            Stacks::RailsShort => rail,
            Stacks::AllShort => true,
        };
        let (mut y0, mut y1) = contact.activ;
        let room = y1 - y0 - 2 * template.cont_in_activ - template.half_pitch;
        if short && room >= template.cont {
            match contact.polarity {
                Polarity::N => y1 -= template.half_pitch,
                Polarity::P => y0 += template.half_pitch,
            }
        }
        let (cuts, strip) = contact_stack(template, contact.x, (y0, y1));
        for cut in cuts {
            shapes.push(Shape { layer: Layer::Cont, rect: cut, net: Some(contact.net.clone()) });
        }
        shapes.push(Shape { layer: Layer::Metal1, rect: strip, net: Some(contact.net.clone()) });
    }
    shapes
}

pub(crate) fn trim(cell: &mut Cell, template: &Template) {
    let margin = |layer: Layer| match layer {
        Layer::Activ => Some(template.margin_activ),
        Layer::GatPoly => Some(template.margin_poly),
        Layer::Cont => Some(template.margin_cont),
        Layer::Metal1 => Some(template.margin_metal1),
        Layer::Via1 => Some(template.margin_via1),
        Layer::Metal2 => Some(template.margin_metal2),
        _ => None,
    };
    let rail = template.rail_width / 2;
    let rails = [Rect::new(0, -rail, cell.width, rail), Rect::new(0, cell.height - rail, cell.width, cell.height + rail)];
    let width = cell.width;
    let height = cell.height;
    cell.shapes.retain_mut(|shape| {
        let Some(margin) = margin(shape.layer) else { return true };
        if shape.layer == Layer::Metal1 && rails.contains(&shape.rect) {
            return true;
        }
        match shape.rect.intersect(&Rect::new(margin, margin, width - margin, height - margin)) {
            Some(rect) => {
                shape.rect = rect;
                true
            }
            None => false,
        }
    });
}

/// Joins rectangles of one net and layer that continue each other along a
/// wire, so a route is drawn as a few long rectangles and not one per step.
/// Each pass sorts the shapes once along each direction, so the cost grows
/// as n log n a pass rather than with the cube of the shape count.
pub(crate) fn merge_runs(cell: &mut Cell) {
    loop {
        let before = cell.shapes.len();
        cell.shapes = merge_along(std::mem::take(&mut cell.shapes), false);
        cell.shapes = merge_along(std::mem::take(&mut cell.shapes), true);
        if cell.shapes.len() == before {
            break;
        }
    }
}

/// One pass: shapes of one layer and net with the same span across the run
/// (x for vertical runs, y for horizontal ones) are sorted along it, and
/// each joins the next where they overlap or touch.
fn merge_along(mut shapes: Vec<Shape>, horizontal: bool) -> Vec<Shape> {
    let key = |shape: &Shape| {
        let r = shape.rect;
        let (across, along) = if horizontal { ((r.y0, r.y1), (r.x0, r.x1)) } else { ((r.x0, r.x1), (r.y0, r.y1)) };
        (shape.layer, shape.net.clone(), across, along)
    };
    shapes.sort_by_key(key);
    let mut merged: Vec<Shape> = Vec::with_capacity(shapes.len());
    for shape in shapes {
        if let Some(last) = merged.last_mut() {
            let (a, b) = (last.rect, shape.rect);
            let same = last.layer == shape.layer && last.net == shape.net;
            let joins = if horizontal {
                a.y0 == b.y0 && a.y1 == b.y1 && b.x0 <= a.x1
            } else {
                a.x0 == b.x0 && a.x1 == b.x1 && b.y0 <= a.y1
            };
            if same && joins {
                last.rect = Rect::new(a.x0.min(b.x0), a.y0.min(b.y0), a.x1.max(b.x1), a.y1.max(b.y1));
                continue;
            }
        }
        merged.push(shape);
    }
    merged
}

/// Signal pins cover all Metal1 of their net.
pub(crate) fn add_pins(cell: &mut Cell) {
    let signals: Vec<String> = cell
        .ports
        .iter()
        .filter(|(_, direction)| *direction != Direction::Supply)
        .map(|(name, _)| name.clone())
        .collect();
    let pins: Vec<Shape> = cell
        .shapes
        .iter()
        .filter(|shape| shape.layer == Layer::Metal1 && shape.net.as_ref().is_some_and(|net| signals.contains(net)))
        .map(|shape| Shape { layer: Layer::Metal1Pin, rect: shape.rect, net: shape.net.clone() })
        .collect();
    cell.shapes.extend(pins);
}

pub fn tap(template: &Template) -> Cell {
    let width = template.tap_width;
    let height = template.row_height;
    let mut cell = Cell::new("detox_tap", CellClass::WellTap, width, template);
    cell.ports = vec![("VDD".to_string(), Direction::Supply), ("VSS".to_string(), Direction::Supply)];
    frame(&mut cell, template, false);

    // NWell tie
    let ntap = Rect::new(
        template.tap_tie_inset,
        template.well_edge + template.tie_to_well,
        width - template.tap_tie_inset,
        template.tap_tie_top,
    );
    cell.add(Layer::Activ, ntap, Some("VDD"));

    // The pSD hole closes below the VDD edge. Across that edge the tap then carries the full-width
    // pSD strip of every other cell, so a tap in the neighbouring row at any site offset meets no
    // notch between two holes.
    let hole = ntap.grow(template.tap_psd_clear, template.tap_psd_clear);
    let top = height + template.implant_overhang;
    for rect in [
        Rect::new(0, template.well_edge, hole.x0, hole.y1),
        Rect::new(hole.x1, template.well_edge, width, hole.y1),
        Rect::new(hole.x0, template.well_edge, hole.x1, hole.y0),
        Rect::new(0, hole.y1, width, top),
    ] {
        if rect.width() > 0 && rect.height() > 0 {
            cell.add(Layer::PSd, rect, None);
        }
    }
    let (cuts, strip) = contact_stack(template, width / 2, (ntap.y0, ntap.y1));
    for cut in cuts {
        cell.add(Layer::Cont, cut, Some("VDD"));
    }
    cell.add(Layer::Metal1, Rect::new(strip.x0, strip.y0, strip.x1, height), Some("VDD"));

    // Substrate tie
    let ptap = Rect::new(template.ptap_inset, template.rail_margin, width - template.ptap_inset, template.well_edge - template.tie_to_well);
    cell.add(Layer::Activ, ptap, Some("VSS"));
    cell.add(Layer::PSd, ptap.grow(ptap.x0 - template.tap_psd_inset, template.tap_psd_clear), None);
    let mut x = template.site_width / 2;
    while x < width {
        let fits = x - template.cont / 2 - template.cont_in_activ >= ptap.x0 && x + template.cont / 2 + template.cont_in_activ <= ptap.x1;
        if fits {
            let (cuts, strip) = contact_stack(template, x, (ptap.y0, ptap.y1));
            for cut in cuts {
                cell.add(Layer::Cont, cut, Some("VSS"));
            }
            cell.add(Layer::Metal1, Rect::new(strip.x0, 0, strip.x1, strip.y1), Some("VSS"));
        }
        x += template.site_width;
    }
    cell
}

pub fn fill(template: &Template) -> Cell {
    let mut cell = Cell::new("detox_fill_1", CellClass::Spacer, template.site_width, template);
    cell.ports = vec![("VDD".to_string(), Direction::Supply), ("VSS".to_string(), Direction::Supply)];
    frame(&mut cell, template, true);
    cell
}

#[cfg(test)]
mod tests {
    use super::*;

    fn wire(x0: i64, y0: i64, x1: i64, y1: i64, net: &str) -> Shape {
        Shape { layer: Layer::Metal1, rect: Rect::new(x0, y0, x1, y1), net: Some(net.to_string()) }
    }

    fn merged(shapes: Vec<Shape>) -> Vec<Rect> {
        let template = Template::derive(&crate::tech::Rules::from_pdk_root().unwrap()).unwrap();
        let mut cell = Cell::new("detox_case", CellClass::Core, 4800, &template);
        cell.shapes = shapes;
        merge_runs(&mut cell);
        let mut rects: Vec<Rect> = cell.shapes.iter().map(|shape| shape.rect).collect();
        rects.sort();
        rects
    }

    #[test]
    fn steps_of_one_wire_join_in_either_order() {
        let steps = vec![wire(0, 0, 160, 290, "A"), wire(0, 210, 160, 500, "A"), wire(0, 420, 160, 710, "A"), wire(0, 630, 400, 790, "A")];
        let mut reversed = steps.clone();
        reversed.reverse();
        let expected = vec![Rect::new(0, 0, 160, 710), Rect::new(0, 630, 400, 790)];
        assert_eq!(merged(steps), expected);
        assert_eq!(merged(reversed), expected);
    }

    #[test]
    fn other_nets_widths_and_gaps_stay_apart() {
        let shapes = vec![wire(0, 0, 160, 200, "A"), wire(0, 200, 160, 400, "B"), wire(0, 400, 200, 600, "B"), wire(0, 601, 200, 800, "B")];
        assert_eq!(merged(shapes.clone()).len(), 4);
        let touching = vec![wire(0, 0, 160, 200, "A"), wire(0, 200, 160, 400, "A")];
        assert_eq!(merged(touching), vec![Rect::new(0, 0, 160, 400)]);
    }
}
