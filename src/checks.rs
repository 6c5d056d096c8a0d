// ============================================================================
// checks.rs : post-route check of gates per poly net
// ============================================================================

use std::collections::{BTreeMap, HashMap};

use crate::draw::Cell;
use crate::geom::{Layer, Rect};
use crate::grid::{Grid, Node, Plane};
use crate::route::{NetSpec, Routing, Terminal};
use crate::tech::Template;

pub const MAX_GATES_PER_POLY: usize = 2;

fn find(parent: &mut HashMap<Node, Node>, node: Node) -> Node {
    let mut root = node;
    while let Some(&up) = parent.get(&root) {
        if up == root {
            break;
        }
        root = up;
    }
    parent.insert(node, root);
    root
}

fn join(parent: &mut HashMap<Node, Node>, a: Node, b: Node) {
    parent.entry(a).or_insert(a);
    parent.entry(b).or_insert(b);
    let root_a = find(parent, a);
    let root_b = find(parent, b);
    if root_a != root_b {
        parent.insert(root_a, root_b);
    }
}

/// Counts the gates that each connected piece of routed GatPoly joins. A gate
/// is the poly terminal of one device; its own nodes are one piece already.
pub fn count_poly_gates(grid: &Grid, gates: &[Vec<Node>], poly_edges: &[(Node, Node)]) -> Vec<usize> {
    let mut parent: HashMap<Node, Node> = HashMap::new();
    for nodes in gates {
        for pair in nodes.windows(2) {
            join(&mut parent, pair[0], pair[1]);
        }
        if let Some(&node) = nodes.first() {
            parent.entry(node).or_insert(node);
        }
    }
    for &(a, b) in poly_edges {
        if grid.plane(a) == Plane::Poly && grid.plane(b) == Plane::Poly {
            join(&mut parent, a, b);
        }
    }
    let mut counts: HashMap<Node, usize> = HashMap::new();
    for nodes in gates {
        if let Some(&node) = nodes.first() {
            let root = find(&mut parent, node);
            *counts.entry(root).or_default() += 1;
        }
    }
    let mut result: Vec<usize> = counts.into_values().collect();
    result.sort();
    result
}

pub fn poly_gates(grid: &Grid, nets: &[NetSpec], routing: &Routing) -> Result<(), String> {
    for (spec, route) in nets.iter().zip(&routing.nets) {
        let gates: Vec<Vec<Node>> = spec
            .terminals
            .iter()
            .filter_map(|terminal| match terminal {
                Terminal::AnyOf(nodes) if nodes.first().is_some_and(|&node| grid.plane(node) == Plane::Poly) => Some(nodes.clone()),
                _ => None,
            })
            .collect();
        let worst = count_poly_gates(grid, &gates, &route.edges).into_iter().max().unwrap_or(0);
        if worst > MAX_GATES_PER_POLY {
            return Err(format!("poly net {} connects {worst} gates, over the limit of {MAX_GATES_PER_POLY}", spec.name));
        }
    }
    Ok(())
}

// ---------------------------------------------------------------- drawn widths and areas

/// Points of a union of rectangles, in nm, where it is narrower than
/// `width`: points that no square of side `width - 1` inside the union
/// covers. The union is opened by that square on a grid of its own edges
/// and the edges moved by the side, where the opening's edges all lie.
/// Coordinates are doubled so that every cell has a whole centre.
pub fn narrow_points(rects: &[Rect], width: i64) -> Vec<(i64, i64)> {
    let rects: Vec<Rect> = rects.iter().filter(|rect| rect.width() > 0 && rect.height() > 0).copied().collect();
    if rects.is_empty() {
        return Vec::new();
    }
    let side = 2 * (width - 1);
    let doubled: Vec<Rect> = rects.iter().map(|r| Rect::new(2 * r.x0, 2 * r.y0, 2 * r.x1, 2 * r.y1)).collect();
    let edges = |pick: &dyn Fn(&Rect) -> [i64; 2]| -> Vec<i64> {
        let mut values: Vec<i64> = doubled.iter().flat_map(pick).collect();
        values.sort_unstable();
        values.dedup();
        values
    };
    let xs = edges(&|r| [r.x0, r.x1]);
    let ys = edges(&|r| [r.y0, r.y1]);

    // Uncovered cells of the union's own grid, as a prefix sum
    let mut missing = vec![vec![0i64; ys.len()]; xs.len()];
    for i in 0..xs.len() - 1 {
        for j in 0..ys.len() - 1 {
            let covered = doubled.iter().any(|r| r.x0 <= xs[i] && r.x1 >= xs[i + 1] && r.y0 <= ys[j] && r.y1 >= ys[j + 1]);
            missing[i + 1][j + 1] = missing[i][j + 1] + missing[i + 1][j] - missing[i][j] + i64::from(!covered);
        }
    }
    let inside = |x0: i64, y0: i64, x1: i64, y1: i64| -> bool {
        if x0 < xs[0] || y0 < ys[0] || x1 > xs[xs.len() - 1] || y1 > ys[ys.len() - 1] {
            return false;
        }
        let low_x = xs.partition_point(|&x| x <= x0).max(1) - 1;
        let high_x = xs.partition_point(|&x| x < x1);
        let low_y = ys.partition_point(|&y| y <= y0).max(1) - 1;
        let high_y = ys.partition_point(|&y| y < y1);
        missing[high_x][high_y] - missing[low_x][high_y] - missing[high_x][low_y] + missing[low_x][low_y] == 0
    };

    // The finer grid
    let refine = |values: &[i64]| -> Vec<i64> {
        let mut finer: Vec<i64> = values.iter().flat_map(|&v| [v - side, v, v + side]).collect();
        finer.sort_unstable();
        finer.dedup();
        finer
    };
    let fx = refine(&xs);
    let fy = refine(&ys);
    let centre = |values: &[i64], index: usize| (values[index] + values[index + 1]) / 2;

    // Squares inside the union, by their lower left corners, marked on the cells they cover
    let mut cover = vec![vec![0i64; fy.len()]; fx.len()];
    for i in 0..fx.len() - 1 {
        for j in 0..fy.len() - 1 {
            let (qx, qy) = (centre(&fx, i), centre(&fy, j));
            if !inside(qx, qy, qx + side, qy + side) {
                continue;
            }
            let (x0, x1) = (fx.partition_point(|&x| x < fx[i]), fx.partition_point(|&x| x < fx[i + 1] + side));
            let (y0, y1) = (fy.partition_point(|&y| y < fy[j]), fy.partition_point(|&y| y < fy[j + 1] + side));
            cover[x0][y0] += 1;
            cover[x1.min(fx.len() - 1)][y0] -= 1;
            cover[x0][y1.min(fy.len() - 1)] -= 1;
            cover[x1.min(fx.len() - 1)][y1.min(fy.len() - 1)] += 1;
        }
    }
    for i in 0..fx.len() {
        for j in 0..fy.len() {
            let left = if i > 0 { cover[i - 1][j] } else { 0 };
            let below = if j > 0 { cover[i][j - 1] } else { 0 };
            let corner = if i > 0 && j > 0 { cover[i - 1][j - 1] } else { 0 };
            cover[i][j] += left + below - corner;
        }
    }

    // Cells of the union that no square covers
    let mut found = Vec::new();
    for i in 0..fx.len() - 1 {
        for j in 0..fy.len() - 1 {
            let (px, py) = (centre(&fx, i), centre(&fy, j));
            let in_union = doubled.iter().any(|r| r.x0 < px && r.x1 > px && r.y0 < py && r.y1 > py);
            if in_union && cover[i][j] == 0 {
                found.push((px / 2, py / 2));
            }
        }
    }
    found
}

/// Shapes of one net and routing layer, after trimming, that the kit's
/// deck would refuse for their width (M1.a, Mn.a, Gat.a) or area (M1.d,
/// Mn.d): the first such place, with the net and the layer.
pub fn drawn_shapes(cell: &Cell, template: &Template) -> Result<(), String> {
    let layers = [
        (Layer::GatPoly, "GatPoly", template.poly_min_width, template.min_area[0]),
        (Layer::Metal1, "Metal1", template.m1_width, template.min_area[1]),
        (Layer::Metal2, "Metal2", template.m2_width, template.min_area[2]),
    ];
    let mut nets: BTreeMap<(Layer, &str), Vec<Rect>> = BTreeMap::new();
    for shape in &cell.shapes {
        if let Some(net) = &shape.net {
            if layers.iter().any(|(layer, ..)| *layer == shape.layer) {
                nets.entry((shape.layer, net.as_str())).or_default().push(shape.rect);
            }
        }
    }
    let um = |nm: i64| nm as f64 / 1000.0;
    for (layer, name, width, area) in layers {
        for ((shape_layer, net), rects) in &nets {
            if *shape_layer != layer {
                continue;
            }
            if let Some(&(x, y)) = narrow_points(rects, width).first() {
                return Err(format!("{name} of net {net} is narrower than {} um at ({:.3}, {:.3}) um", um(width), um(x), um(y)));
            }
            for piece in crate::route::pieces(rects) {
                let members: Vec<Rect> = piece.iter().map(|&index| rects[index]).collect();
                let held = crate::route::union_area(&members);
                if held < area {
                    let first = members[0];
                    return Err(format!(
                        "{name} of net {net} has a piece of {:.4} um2 at ({:.3}, {:.3}) um, under the least area of {:.4} um2",
                        held as f64 / 1e6,
                        um(first.x0),
                        um(first.y0),
                        area as f64 / 1e6
                    ));
                }
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::grid::ColumnKind;
    use crate::route::NetRoute;

    /// One poly column of six nodes; gates sit on nodes 0, 2 and 4.
    fn column() -> (Grid, Vec<Node>) {
        let mut grid = Grid::new(vec![0], vec![ColumnKind::default()], (0..6).map(|row| row * 1000).collect());
        for row in 0..6 {
            grid.set(Plane::Poly, row, 0);
        }
        let nodes = (0..6).map(|row| grid.node(Plane::Poly, row, 0).unwrap()).collect();
        (grid, nodes)
    }

    /// A routed net whose terminals are the gates on the given rows, joined
    /// by poly from the first gate to the last.
    fn routed_net(grid: &Grid, name: &str, column: usize, gate_rows: &[usize]) -> (NetSpec, NetRoute) {
        let node = |row: usize| grid.node(Plane::Poly, row, column).unwrap();
        let terminals = gate_rows.iter().map(|&row| Terminal::AnyOf(vec![node(row)])).collect();
        let low = *gate_rows.iter().min().unwrap();
        let high = *gate_rows.iter().max().unwrap();
        let edges = (low..high).map(|row| (node(row), node(row + 1))).collect();
        let spec = NetSpec { name: name.to_string(), clock: false, terminals, fixed: Vec::new() };
        (spec, NetRoute { edges, ..NetRoute::default() })
    }

    /// Two poly columns of six nodes each.
    fn two_columns() -> Grid {
        let mut grid = Grid::new(vec![0, 1000], vec![ColumnKind::default(); 2], (0..6).map(|row| row * 1000).collect());
        for column in 0..2 {
            for row in 0..6 {
                grid.set(Plane::Poly, row, column);
            }
        }
        grid
    }

    fn check(grid: &Grid, nets: Vec<(NetSpec, NetRoute)>) -> Result<(), String> {
        let (specs, routes): (Vec<NetSpec>, Vec<NetRoute>) = nets.into_iter().unzip();
        poly_gates(grid, &specs, &Routing { nets: routes, iterations: 1 })
    }

    #[test]
    fn routed_net_of_two_gates_passes_the_check() {
        let grid = two_columns();
        assert_eq!(check(&grid, vec![routed_net(&grid, "A", 0, &[0, 5])]), Ok(()));
    }

    #[test]
    fn routed_net_of_three_gates_is_refused() {
        let grid = two_columns();
        let error = check(&grid, vec![routed_net(&grid, "A", 0, &[0, 2, 5])]).unwrap_err();
        assert_eq!(error, "poly net A connects 3 gates, over the limit of 2");
    }

    #[test]
    fn net_over_the_limit_is_found_in_either_order() {
        let grid = two_columns();
        let nets = || (routed_net(&grid, "A", 0, &[0, 5]), routed_net(&grid, "B", 1, &[0, 2, 4]));
        let (two, three) = nets();
        assert!(check(&grid, vec![two, three]).unwrap_err().contains("poly net B connects 3 gates"));
        let (two, three) = nets();
        assert!(check(&grid, vec![three, two]).unwrap_err().contains("poly net B connects 3 gates"));
    }

    #[test]
    fn three_gates_in_two_poly_pieces_pass() {
        // Gates on rows 0 and 2 are joined in poly; the gate on row 5 reaches them through metal
        let grid = two_columns();
        let (spec, mut route) = routed_net(&grid, "A", 0, &[0, 2, 5]);
        route.edges.truncate(2);
        assert_eq!(check(&grid, vec![(spec, route)]), Ok(()));
    }

    // ---------------------------------------------------------------- widths and areas

    #[test]
    fn a_wire_at_the_width_passes_and_five_nm_less_fails() {
        assert!(narrow_points(&[Rect::new(0, 0, 160, 1000)], 160).is_empty());
        assert!(!narrow_points(&[Rect::new(0, 0, 155, 1000)], 160).is_empty());
    }

    #[test]
    fn an_l_of_two_wires_passes_in_either_order() {
        let a = Rect::new(0, 0, 160, 1000);
        let b = Rect::new(0, 840, 1000, 1000);
        assert!(narrow_points(&[a, b], 160).is_empty());
        assert!(narrow_points(&[b, a], 160).is_empty());
    }

    #[test]
    fn a_neck_between_two_pads_is_found_in_either_order() {
        // Pads 105 nm apart joined by a fill that overlaps both by only 65 nm in y
        let left = Rect::new(0, 0, 210, 290);
        let right = Rect::new(315, 225, 475, 525);
        let fill = Rect::new(210, 225, 315, 290);
        for rects in [[left, fill, right], [right, fill, left]] {
            let points = narrow_points(&rects, 160);
            assert!(!points.is_empty());
            assert!(points.iter().all(|&(x, y)| x > 0 && x < 475 && y > 0 && y < 525), "{points:?}");
            assert!(points.iter().any(|&(x, y)| x > 210 && x < 315 && y > 225 && y < 290), "{points:?}");
        }

        // The same fill at 160 nm across is no neck
        let fill = Rect::new(210, 130, 315, 290);
        let right = Rect::new(315, 130, 475, 525);
        assert!(narrow_points(&[left, fill, right], 160).is_empty());
    }

    #[test]
    fn nothing_is_never_narrow() {
        assert!(narrow_points(&[], 160).is_empty());
        assert!(narrow_points(&[Rect::new(0, 0, 0, 100)], 160).is_empty());
    }

    fn cell_of(shapes: Vec<(Layer, Rect, &str)>) -> Cell {
        let template = Template::derive(&crate::tech::Rules::from_pdk_root().unwrap()).unwrap();
        let mut cell = Cell::new("detox_case", crate::draw::CellClass::Core, 4800, &template);
        for (layer, rect, net) in shapes {
            cell.add(layer, rect, Some(net));
        }
        cell
    }

    #[test]
    fn a_metal1_piece_just_under_its_area_fails_and_one_at_it_passes() {
        let template = Template::derive(&crate::tech::Rules::from_pdk_root().unwrap()).unwrap();
        assert_eq!(template.min_area[1], 90_000);
        let at = cell_of(vec![(Layer::Metal1, Rect::new(0, 0, 200, 450), "Y")]);
        assert_eq!(drawn_shapes(&at, &template), Ok(()));
        let under = cell_of(vec![(Layer::Metal1, Rect::new(0, 0, 200, 445), "Y")]);
        let error = drawn_shapes(&under, &template).unwrap_err();
        assert_eq!(error, "Metal1 of net Y has a piece of 0.0890 um2 at (0.000, 0.000) um, under the least area of 0.0900 um2");
    }

    #[test]
    fn a_narrow_metal1_neck_fails_and_another_net_beside_it_does_not_widen_it() {
        let template = Template::derive(&crate::tech::Rules::from_pdk_root().unwrap()).unwrap();
        let neck = vec![
            (Layer::Metal1, Rect::new(0, 0, 210, 500), "Y"),
            (Layer::Metal1, Rect::new(210, 225, 315, 290), "Y"),
            (Layer::Metal1, Rect::new(315, 225, 475, 700), "Y"),
            (Layer::Metal1, Rect::new(215, 300, 415, 800), "A"),
        ];
        let error = drawn_shapes(&cell_of(neck), &template).unwrap_err();
        assert!(error.starts_with("Metal1 of net Y is narrower than 0.16 um at (0.2"), "{error}");
    }

    #[test]
    fn two_gates_on_one_poly_net_pass() {
        let (grid, n) = column();
        let counts = count_poly_gates(&grid, &[vec![n[0]], vec![n[2]]], &[(n[0], n[1]), (n[1], n[2])]);
        assert_eq!(counts, [2]);
    }

    #[test]
    fn three_gates_on_one_poly_net_exceed_the_limit() {
        let (grid, n) = column();
        let edges: Vec<(Node, Node)> = (0..4).map(|i| (n[i], n[i + 1])).collect();
        let counts = count_poly_gates(&grid, &[vec![n[0]], vec![n[2]], vec![n[4]]], &edges);
        assert_eq!(counts.iter().max(), Some(&3));
    }

    #[test]
    fn worst_piece_is_found_in_both_orders() {
        let (grid, n) = column();
        let gates = [vec![n[0]], vec![n[2]], vec![n[3]], vec![n[5]]];
        let low_first = count_poly_gates(&grid, &gates, &[(n[2], n[3]), (n[3], n[4]), (n[4], n[5])]);
        let high_first = count_poly_gates(&grid, &gates, &[(n[0], n[1]), (n[1], n[2]), (n[2], n[3])]);
        assert_eq!(low_first.iter().max(), Some(&3));
        assert_eq!(high_first.iter().max(), Some(&3));
    }
}
