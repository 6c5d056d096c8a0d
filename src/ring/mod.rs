// ============================================================================
// ring/mod.rs : pad-ring blocks beside the kit's sg13g2_io cells
// ============================================================================

pub mod clamp;
pub mod device;
pub mod io;
pub mod netlist;
pub mod pcell;
pub mod rail_break;

use std::path::Path;

use crate::geom::Rect;
use crate::tech::Rules;

/// Cells that the block generator draws, not the row grid.
pub const BLOCKS: [&str; 2] = ["clamp_rc", "rail_break"];

pub fn is_block(short: &str) -> bool {
    BLOCKS.contains(&short)
}

// ---------------------------------------------------------------- layers
pub type Layer = (i16, i16);

pub const ACTIV: Layer = (1, 0);
pub const GATPOLY: Layer = (5, 0);
pub const CONT: Layer = (6, 0);
pub const PSD: Layer = (14, 0);
pub const NWELL: Layer = (31, 0);
pub const THICK_OXIDE: Layer = (44, 0);
pub const BOUNDARY: Layer = (189, 4);

/// The metal stack from Metal1 to TopMetal2, with the LEF names.
pub const METALS: [(&str, Layer); 7] = [
    ("Metal1", (8, 0)),
    ("Metal2", (10, 0)),
    ("Metal3", (30, 0)),
    ("Metal4", (50, 0)),
    ("Metal5", (67, 0)),
    ("TopMetal1", (126, 0)),
    ("TopMetal2", (134, 0)),
];

/// The cut above each metal of METALS.
pub const CUTS: [Layer; 6] = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)];

pub fn metal(index: usize) -> Layer {
    METALS[index].1
}

pub fn metal_index(name: &str) -> Option<usize> {
    METALS.iter().position(|(lef, _)| *lef == name)
}

// ---------------------------------------------------------------- block
#[derive(Clone, Debug, PartialEq)]
pub struct BlockShape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
    /// Part of a ring rail, and so a LEF pin shape
    pub rail: bool,
}

#[derive(Clone, Debug)]
pub struct Block {
    pub name: String,
    pub class: &'static str,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<BlockShape>,
    pub labels: Vec<(Layer, String, i64, i64)>,
    pub ports: Vec<String>,
    pub transistors: usize,
}

impl Block {
    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(BlockShape { layer, rect, net: net.map(str::to_string), rail: false });
    }

    /// A ring rail, drawn on the metal and on its pin datatype
    pub fn add_rail(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(BlockShape { layer, rect, net: Some(net.to_string()), rail: true });
        self.add((layer.0, 2), rect, Some(net));
    }
}

/// Via rules between metal `lower` and the one above: cut, space, and the
/// enclosures of the lower and upper metal.
#[derive(Clone, Copy, Debug)]
pub struct ViaRule {
    pub size: i64,
    pub space: i64,
    pub below: i64,
    pub above: i64,
}

pub fn via_rules(rules: &Rules) -> Result<[ViaRule; 6], String> {
    let stacked = |size: &str, space: &str, below: &str, above: &str| -> Result<ViaRule, String> {
        Ok(ViaRule { size: rules.get(size)?, space: rules.get(space)?, below: rules.get(below)?, above: rules.get(above)? })
    };
    // Vias in arrays take the array space and the endcap enclosure on every side, so one rule holds for any array
    let via1 = stacked("V1.a", "V1.b1", "V1.c1", "Vn.c1")?;
    let via = stacked("Vn.a", "Vn.b1", "Vn.c1", "Vn.c1")?;
    let top1 = stacked("TV1.a", "TV1.b", "TV1.c", "TV1.d")?;
    let top2 = stacked("TV2.a", "TV2.b", "TV2.c", "TV2.d")?;
    Ok([via1, via, via, via, top1, top2])
}

/// Cuts between metal `lower` and the next inside an area that both metals
/// cover, centred on the manufacturing grid. An area too small for one cut is
/// an error, never an open.
pub fn via_array(block: &mut Block, rules: &[ViaRule; 6], lower: usize, area: Rect, net: Option<&str>) -> Result<usize, String> {
    let rule = rules[lower];
    let margin = rule.below.max(rule.above);
    let inner = Rect::new(area.x0 + margin, area.y0 + margin, area.x1 - margin, area.y1 - margin);
    if inner.width() < rule.size || inner.height() < rule.size || area.x0 + margin > area.x1 - margin || area.y0 + margin > area.y1 - margin {
        return Err(format!("{}: no room for a {} cut in {:?}", block.name, METALS[lower + 1].0, area));
    }
    let pitch = rule.size + rule.space;
    let columns = (inner.width() - rule.size) / pitch + 1;
    let rows = (inner.height() - rule.size) / pitch + 1;
    let snap = |value: i64| value.div_euclid(5) * 5;
    let x_start = snap(inner.x0 + (inner.width() - (columns * pitch - rule.space)) / 2);
    let y_start = snap(inner.y0 + (inner.height() - (rows * pitch - rule.space)) / 2);
    for column in 0..columns {
        for row in 0..rows {
            let x = x_start + column * pitch;
            let y = y_start + row * pitch;
            block.add(CUTS[lower], Rect::new(x, y, x + rule.size, y + rule.size), net);
        }
    }
    Ok((columns * rows) as usize)
}

/// Metal on every layer from `from` to `to` over one area, joined by cuts.
pub fn stack(block: &mut Block, rules: &[ViaRule; 6], from: usize, to: usize, area: Rect, net: Option<&str>) -> Result<(), String> {
    for index in from..=to {
        block.add(metal(index), area, net);
    }
    for index in from..to {
        via_array(block, rules, index, area, net)?;
    }
    Ok(())
}

/// Cuts between every two layers where both carry the ring net, over the
/// x range that `span` gives for each lower layer, labelled with the block's net.
pub fn rail_patches(block: &mut Block, cuts: &[ViaRule; 6], ring: &io::Ring, ring_net: &str, net: &str, span: &dyn Fn(usize) -> (i64, i64)) -> Result<(), String> {
    for lower in 2..6 {
        let (x0, x1) = span(lower);
        for (y0, y1) in ring.bands(ring_net, METALS[lower].0) {
            for (u0, u1) in ring.bands(ring_net, METALS[lower + 1].0) {
                let (low, high) = (y0.max(u0), y1.min(u1));
                if high - low < 2000 {
                    continue;
                }
                via_array(block, cuts, lower, Rect::new(x0, low + 500, x1, high - 500), Some(net))?;
            }
        }
    }
    Ok(())
}

// ---------------------------------------------------------------- build
/// Generates one pad-ring block from its netlist and writes its GDS and LEF.
pub fn build(short: &str, cells_folder: &Path, out: &Path) -> Result<Block, String> {
    let path = cells_folder.join(format!("{short}.spice"));
    let netlist = netlist::read(&path)?;
    let expected = crate::library::full_name(short);
    if netlist.name != expected {
        return Err(format!("{}: the subcircuit must be named {expected}", path.display()));
    }
    let rules = Rules::from_pdk_root()?;
    let ring = io::read(&io::lef_path()?)?;
    let block = match short {
        "clamp_rc" => clamp::generate(&netlist, &ring, &rules, &out.join("ring").join(short))?,
        "rail_break" => rail_break::generate(&netlist, &ring, &rules)?,
        _ => return Err(format!("{}: no block generator draws {short} yet", path.display())),
    };
    if block.ports != netlist.ports {
        return Err(format!("{}: ports {:?} differ from the drawn {:?}", path.display(), netlist.ports, block.ports));
    }
    crate::library::write(&out.join("lef").join(format!("{}.lef", block.name)), &block_lef(&block))?;
    let gds = out.join("gds");
    std::fs::create_dir_all(&gds).map_err(|error| format!("{}: {error}", gds.display()))?;
    write_gds(&block, &gds.join(format!("{}.gds", block.name)))?;
    Ok(block)
}

/// The block's row of cells.csv: size and transistor count, with the
/// placer's and router's columns empty because the row grid does not draw it.
pub fn report_line(block: &Block) -> String {
    format!("{},{},,,,,,", crate::library::size_columns(&block.name, block.width, block.height), block.transistors)
}

pub fn write_gds(block: &Block, path: &Path) -> Result<(), String> {
    let boxes = block.shapes.iter().map(|shape| (shape.layer, shape.rect));
    let texts = block.labels.iter().map(|(layer, text, x, y)| (*layer, text.as_str(), *x, *y));
    crate::gds::write_boxes(&block.name, boxes, texts, path)
}

fn um(value: i64) -> String {
    format!("{:.3}", value as f64 / 1000.0)
}

/// A macro of CLASS PAD on the kit's io site. Pins are the ring rails; every
/// other metal shape is an obstruction.
pub fn block_lef(block: &Block) -> String {
    let mut text = String::from("# Generated by `detox cells`; do not edit.\nVERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n");
    text.push_str(&format!("MACRO {}\n  CLASS {} ;\n  ORIGIN 0 0 ;\n  FOREIGN {} 0 0 ;\n", block.name, block.class, block.name));
    text.push_str(&format!("  SIZE {} BY {} ;\n  SYMMETRY X Y R90 ;\n  SITE {} ;\n", um(block.width), um(block.height), io::SITE));
    let rects = |filter: &dyn Fn(&BlockShape) -> bool| {
        let mut lines = Vec::new();
        for (name, layer) in METALS {
            let mut found: Vec<Rect> = block.shapes.iter().filter(|shape| shape.layer == layer && filter(shape)).map(|shape| shape.rect).collect();
            found.sort_by_key(|rect| (rect.y0, rect.x0, rect.y1, rect.x1));
            found.dedup();
            for rect in found {
                lines.push((name, rect));
            }
        }
        lines
    };
    for port in &block.ports {
        let usage = if port.ends_with("vss") { "GROUND" } else { "POWER" };
        text.push_str(&format!("  PIN {port}\n    DIRECTION INOUT ;\n    USE {usage} ;\n"));
        for (name, rect) in rects(&|shape| shape.rail && shape.net.as_deref() == Some(port.as_str())) {
            text.push_str(&format!("    PORT\n      LAYER {name} ;\n        RECT {} {} {} {} ;\n    END\n", um(rect.x0), um(rect.y0), um(rect.x1), um(rect.y1)));
        }
        text.push_str(&format!("  END {port}\n"));
    }
    let obstructions = rects(&|shape| !shape.rail);
    if !obstructions.is_empty() {
        text.push_str("  OBS\n");
        let mut layer = "";
        for (name, rect) in obstructions {
            if name != layer {
                text.push_str(&format!("    LAYER {name} ;\n"));
                layer = name;
            }
            text.push_str(&format!("      RECT {} {} {} {} ;\n", um(rect.x0), um(rect.y0), um(rect.x1), um(rect.y1)));
        }
        text.push_str("  END\n");
    }
    text.push_str(&format!("END {}\n\nEND LIBRARY\n", block.name));
    text
}
