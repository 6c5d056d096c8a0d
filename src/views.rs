// ============================================================================
// views.rs : LEF abstracts and library CDL
// ============================================================================

use std::collections::BTreeSet;

use crate::draw::{Cell, CellClass};
use crate::geom::{Layer, Rect};
use crate::netlist::{Direction, Subckt};
use crate::tech::Template;

pub const SITE: &str = "detox_site";

fn um(value: i64) -> String {
    format!("{:.3}", value as f64 / 1000.0)
}

fn header() -> String {
    "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n".to_string()
}

pub fn site_lef(template: &Template) -> String {
    let mut text = header();
    text.push_str("UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n");
    text.push_str(&format!("SITE {SITE}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"));
    text.push_str(&format!("  SIZE {} BY {} ;\nEND {SITE}\n\nEND LIBRARY\n", um(template.site_width), um(template.row_height)));
    text
}

fn rect_lines(rects: &BTreeSet<(Layer, Rect)>, indent: &str) -> String {
    let mut text = String::new();
    let mut layer = None;
    for (shape_layer, rect) in rects {
        let name = shape_layer.lef_name().unwrap();
        if layer != Some(name) {
            text.push_str(&format!("{indent}LAYER {name} ;\n"));
            layer = Some(name);
        }
        text.push_str(&format!("{indent}  RECT {} {} {} {} ;\n", um(rect.x0), um(rect.y0), um(rect.x1), um(rect.y1)));
    }
    text
}

pub fn cell_lef(cell: &Cell) -> String {
    let class = match cell.class {
        CellClass::Core => "CORE",
        CellClass::WellTap => "CORE WELLTAP",
        CellClass::Spacer => "CORE SPACER",
    };
    let metal = |layer: Layer| matches!(layer, Layer::Metal1 | Layer::Metal2);
    let mut text = header();
    text.push_str(&format!("MACRO {}\n  CLASS {class} ;\n  ORIGIN 0 0 ;\n  FOREIGN {} 0 0 ;\n", cell.name, cell.name));
    text.push_str(&format!("  SIZE {} BY {} ;\n  SYMMETRY X Y ;\n  SITE {SITE} ;\n", um(cell.width), um(cell.height)));
    let port_names: Vec<&String> = cell.ports.iter().map(|(name, _)| name).collect();
    for (name, direction) in &cell.ports {
        let (lef_direction, usage) = match (direction, name.as_str()) {
            (Direction::Input, _) => ("INPUT", "SIGNAL"),
            (Direction::Output, _) => ("OUTPUT", "SIGNAL"),
            (Direction::Supply, "VSS") => ("INOUT", "GROUND"),
            (Direction::Supply, _) => ("INOUT", "POWER"),
        };
        text.push_str(&format!("  PIN {name}\n    DIRECTION {lef_direction} ;\n    USE {usage} ;\n"));
        if *direction == Direction::Supply {
            text.push_str("    SHAPE ABUTMENT ;\n");
        }
        let rects: BTreeSet<(Layer, Rect)> = cell
            .shapes
            .iter()
            .filter(|shape| metal(shape.layer) && shape.net.as_deref() == Some(name.as_str()))
            .map(|shape| (shape.layer, shape.rect))
            .collect();
        text.push_str("    PORT\n");
        text.push_str(&rect_lines(&rects, "      "));
        text.push_str(&format!("    END\n  END {name}\n"));
    }
    let obstructions: BTreeSet<(Layer, Rect)> = cell
        .shapes
        .iter()
        .filter(|shape| metal(shape.layer) && !shape.net.as_ref().is_some_and(|net| port_names.contains(&net)))
        .map(|shape| (shape.layer, shape.rect))
        .collect();
    if !obstructions.is_empty() {
        text.push_str("  OBS\n");
        text.push_str(&rect_lines(&obstructions, "    "));
        text.push_str("  END\n");
    }
    text.push_str(&format!("END {}\n\nEND LIBRARY\n", cell.name));
    text
}

fn metres(nm: i64) -> String {
    format!("{}u", nm as f64 / 1000.0)
}

pub fn cdl(subckts: &[Subckt]) -> String {
    let mut text = String::from("* detox.cdl : written by `detox cells` from cells/*.spice\n");
    for subckt in subckts {
        text.push_str(&format!("\n.SUBCKT {} {}\n", subckt.name, subckt.ports.join(" ")));
        let info: Vec<String> = subckt
            .ports
            .iter()
            .map(|port| {
                let kind = match subckt.direction(port) {
                    Direction::Input => "I",
                    Direction::Output => "O",
                    Direction::Supply => "B",
                };
                format!("{port}:{kind}")
            })
            .collect();
        text.push_str(&format!("*.PININFO {}\n", info.join(" ")));
        for device in &subckt.devices {
            let name = device.name.trim_start_matches(['X', 'x']);
            let prefix = if name.starts_with(['M', 'm']) { "" } else { "M" };
            text.push_str(&format!(
                "{prefix}{name} {} {} {} {} {} w={} l={} ng={} m=1\n",
                device.drain,
                device.gate,
                device.source,
                device.body,
                device.model,
                metres(device.width),
                metres(device.length),
                device.fingers
            ));
        }
        text.push_str(".ENDS\n");
    }
    text
}
