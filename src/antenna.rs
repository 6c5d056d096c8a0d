// ============================================================================
// antenna.rs : gate and diffusion areas of each net
// ============================================================================

use std::collections::{BTreeMap, BTreeSet};

use crate::draw::Cell;
use crate::geom::{Layer, Rect};

/// Drawn areas on one net, in nm².
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Areas {
    pub gate: i64,
    pub diffusion: i64,
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Piece {
    Outside,
    Gate,
    Diffusion,
}

/// Gate area is GatPoly over Activ, on the net of the poly. Diffusion is
/// Activ outside GatPoly, cut into connected regions, and each region is on
/// the net of the contacts that land on it. A region without contacts is an
/// uncontacted shared diffusion, whose net is no port, and is left out.
pub fn areas(cell: &Cell) -> Result<BTreeMap<String, Areas>, String> {
    let on = |layer: Layer| cell.shapes.iter().filter(move |shape| shape.layer == layer);
    let activ: Vec<Rect> = on(Layer::Activ).map(|shape| shape.rect).collect();
    let poly: Vec<(Rect, Option<&str>)> = on(Layer::GatPoly).map(|shape| (shape.rect, shape.net.as_deref())).collect();
    let contacts: Vec<(Rect, Option<&str>)> = on(Layer::Cont).map(|shape| (shape.rect, shape.net.as_deref())).collect();

    // Pieces between every edge of Activ and GatPoly
    let edges = |along_x: bool| {
        let mut values: Vec<i64> = activ
            .iter()
            .chain(poly.iter().map(|(rect, _)| rect))
            .flat_map(|rect| if along_x { [rect.x0, rect.x1] } else { [rect.y0, rect.y1] })
            .collect();
        values.sort_unstable();
        values.dedup();
        values
    };
    let (xs, ys) = (edges(true), edges(false));
    let columns = xs.len().saturating_sub(1);
    let rows = ys.len().saturating_sub(1);
    let piece_rect = |column: usize, row: usize| Rect::new(xs[column], ys[row], xs[column + 1], ys[row + 1]);

    // Gates
    let mut result: BTreeMap<String, Areas> = BTreeMap::new();
    let mut pieces = vec![Piece::Outside; columns * rows];
    for column in 0..columns {
        for row in 0..rows {
            let rect = piece_rect(column, row);
            if !activ.iter().any(|shape| shape.intersect(&rect).is_some()) {
                continue;
            }
            let nets: BTreeSet<Option<&str>> = poly.iter().filter(|(shape, _)| shape.intersect(&rect).is_some()).map(|(_, net)| *net).collect();
            pieces[column * rows + row] = match nets.len() {
                0 => Piece::Diffusion,
                1 => {
                    let Some(net) = nets.first().copied().flatten() else {
                        return Err(format!("{}: a gate at {rect:?} has no net", cell.name));
                    };
                    result.entry(net.to_string()).or_default().gate += rect.width() * rect.height();
                    Piece::Gate
                }
                _ => return Err(format!("{}: gates of {nets:?} overlap on Activ at {rect:?}", cell.name)),
            };
        }
    }

    // Diffusion regions
    let mut seen = vec![false; pieces.len()];
    for start in 0..pieces.len() {
        if pieces[start] != Piece::Diffusion || seen[start] {
            continue;
        }
        let mut region = Vec::new();
        let mut pending = vec![start];
        seen[start] = true;
        while let Some(index) = pending.pop() {
            region.push(index);
            let (column, row) = (index / rows, index % rows);
            let mut neighbours = Vec::new();
            if column > 0 {
                neighbours.push(index - rows);
            }
            if column + 1 < columns {
                neighbours.push(index + rows);
            }
            if row > 0 {
                neighbours.push(index - 1);
            }
            if row + 1 < rows {
                neighbours.push(index + 1);
            }
            for next in neighbours {
                if pieces[next] == Piece::Diffusion && !seen[next] {
                    seen[next] = true;
                    pending.push(next);
                }
            }
        }
        let mut nets: BTreeSet<Option<&str>> = BTreeSet::new();
        let mut area = 0;
        for &index in &region {
            let rect = piece_rect(index / rows, index % rows);
            area += rect.width() * rect.height();
            nets.extend(contacts.iter().filter(|(shape, _)| shape.intersect(&rect).is_some()).map(|(_, net)| *net));
        }
        match nets.len() {
            0 => {}
            1 => {
                let Some(net) = nets.first().copied().flatten() else {
                    return Err(format!("{}: a diffusion contact has no net", cell.name));
                };
                result.entry(net.to_string()).or_default().diffusion += area;
            }
            _ => return Err(format!("{}: one diffusion holds contacts of {nets:?}", cell.name)),
        }
    }
    Ok(result)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::draw::{CellClass, Stacks};
    use crate::geom::Shape;

    fn device(extra_poly: &str) -> Cell {
        let shape = |layer: Layer, rect: Rect, net: Option<&str>| Shape { layer, rect, net: net.map(str::to_string) };
        let shapes = vec![
            shape(Layer::Activ, Rect::new(0, 0, 1000, 500), None),
            shape(Layer::GatPoly, Rect::new(400, -100, 600, 600), Some("A")),
            shape(Layer::GatPoly, Rect::new(450, 200, 550, 900), Some(extra_poly)),
            shape(Layer::Cont, Rect::new(100, 100, 260, 260), Some("VSS")),
            shape(Layer::Cont, Rect::new(740, 100, 900, 260), Some("Y")),
        ];
        Cell {
            name: "detox_case".to_string(),
            class: CellClass::Core,
            width: 1000,
            height: 6300,
            shapes,
            labels: Vec::new(),
            ports: Vec::new(),
            transistors: 1,
            iterations: 0,
            breaks: 0,
            seed: None,
            restarts: 0,
            placement: 1,
            stacks: Stacks::Full,
        }
    }

    #[test]
    fn overlapping_poly_of_one_net_counts_once() {
        let areas = areas(&device("A")).unwrap();
        assert_eq!(areas["A"], Areas { gate: 200 * 500, diffusion: 0 });
        assert_eq!(areas["VSS"].diffusion, 400 * 500);
        assert_eq!(areas["Y"].diffusion, 400 * 500);
    }

    #[test]
    fn poly_of_two_nets_on_one_gate_fails() {
        assert!(areas(&device("B")).unwrap_err().contains("overlap on Activ"));
    }
}
