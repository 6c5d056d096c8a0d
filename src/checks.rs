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

    /// One poly column of six nodes; gates sit on nodes 0, 2 and 4.
    fn column() -> (Grid, Vec<Node>) {
        let mut grid = Grid::new(vec![0], vec![ColumnKind::default()], (0..6).map(|row| row * 1000).collect());
        for row in 0..6 {
            grid.set(Plane::Poly, row, 0);
        }
        let nodes = (0..6).map(|row| grid.node(Plane::Poly, row, 0).unwrap()).collect();
        (grid, nodes)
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
