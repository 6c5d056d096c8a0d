// ============================================================================
// checks.rs : post-route check of gates per poly net
// ============================================================================

use std::collections::HashMap;

use crate::grid::{Grid, Node, Plane};
use crate::route::{NetSpec, Routing, Terminal};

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
