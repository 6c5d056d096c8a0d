// ============================================================================
// gds.rs : GDS through gds21, and shape files for KLayout
// ============================================================================

use std::path::Path;
use std::process::Command;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::draw::Cell;
use crate::geom::Rect;

pub fn write_gds21(cell: &Cell, path: &Path) -> Result<(), String> {
    let boxes = cell.shapes.iter().map(|shape| (shape.layer.gds(), shape.rect));
    let texts = cell.labels.iter().map(|label| (label.layer.gds(), label.text.as_str(), label.x, label.y));
    write_boxes(&cell.name, boxes, texts, path)
}

/// One GDS structure of rectangles and texts, in nm, through gds21.
pub fn write_boxes<'a>(
    name: &str,
    boxes: impl Iterator<Item = ((i16, i16), Rect)>,
    texts: impl Iterator<Item = ((i16, i16), &'a str, i64, i64)>,
    path: &Path,
) -> Result<(), String> {
    let mut library = GdsLibrary::new("detox");
    library.units = GdsUnits::new(1e-3, 1e-9);
    let mut structure = GdsStruct::new(name.to_string());
    for ((layer, datatype), r) in boxes {
        let points = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
        let xy = points.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect();
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }));
    }
    for ((layer, texttype), text, x, y) in texts {
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: text.to_string(),
            layer,
            texttype,
            xy: GdsPoint::new(x as i32, y as i32),
            ..Default::default()
        }));
    }
    library.structs.push(structure);
    library.save(path).map_err(|error| format!("{}: cannot write GDS: {error:?}", path.display()))
}

pub fn shapes_json(cell: &Cell) -> String {
    let boxes: Vec<serde_json::Value> = cell
        .shapes
        .iter()
        .map(|shape| {
            let (layer, datatype) = shape.layer.gds();
            serde_json::json!([layer, datatype, shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1])
        })
        .collect();
    let texts: Vec<serde_json::Value> = cell
        .labels
        .iter()
        .map(|label| {
            let (layer, datatype) = label.layer.gds();
            serde_json::json!([layer, datatype, label.text, label.x, label.y])
        })
        .collect();
    serde_json::json!({ "cell": cell.name, "boxes": boxes, "texts": texts }).to_string()
}

/// The same shapes through klayout.db, by klayout/write_gds.py.
pub fn write_klayout(cell: &Cell, shapes: &Path, path: &Path) -> Result<(), String> {
    std::fs::write(shapes, shapes_json(cell)).map_err(|error| format!("{}: {error}", shapes.display()))?;
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".to_string());
    let script = Path::new("klayout/write_gds.py");
    if !script.exists() {
        return Err(format!("{} is missing; run detox from the project's root", script.display()));
    }
    let status = Command::new(&python)
        .arg(script)
        .arg(shapes)
        .arg(path)
        .status()
        .map_err(|error| format!("cannot run {python}: {error}"))?;
    if !status.success() {
        return Err(format!("{} failed on {}", script.display(), shapes.display()));
    }
    Ok(())
}
