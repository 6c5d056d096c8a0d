// ============================================================================
// grid.rs : symbolic routing grid of one cell
// ============================================================================

use crate::netlist::Polarity;
use crate::place::Placement;
use crate::tech::Template;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Plane {
    Poly,
    Metal1,
    Metal2,
}

pub const PLANES: [Plane; 3] = [Plane::Poly, Plane::Metal1, Plane::Metal2];

impl Plane {
    pub fn index(self) -> usize {
        match self {
            Plane::Poly => 0,
            Plane::Metal1 => 1,
            Plane::Metal2 => 2,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Plane::Poly => "GatPoly",
            Plane::Metal1 => "Metal1",
            Plane::Metal2 => "Metal2",
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct ColumnKind {
    pub gate: bool,
    pub contact: bool,
    pub track: bool,
    /// Width of routed GatPoly in a gate column, or 0 for the router's own
    pub poly_width: i64,
}

/// Columns follow the placement and the site's Metal2 tracks, rows the
/// half-pitch vertical grid from the VSS rail track to the VDD rail track.
#[derive(Clone, Debug)]
pub struct Grid {
    pub columns: Vec<i64>,
    pub kinds: Vec<ColumnKind>,
    pub rows: Vec<i64>,
    exists: Vec<bool>,
    cut: Vec<bool>,
}

pub type Node = usize;

impl Grid {
    pub fn new(columns: Vec<i64>, kinds: Vec<ColumnKind>, rows: Vec<i64>) -> Grid {
        let size = 3 * columns.len() * rows.len();
        Grid { columns, kinds, rows, exists: vec![false; size], cut: vec![false; size] }
    }

    pub fn node(&self, plane: Plane, row: usize, column: usize) -> Option<Node> {
        if row >= self.rows.len() || column >= self.columns.len() {
            return None;
        }
        let index = (plane.index() * self.rows.len() + row) * self.columns.len() + column;
        self.exists[index].then_some(index)
    }

    pub fn coords(&self, node: Node) -> (Plane, usize, usize) {
        let column = node % self.columns.len();
        let rest = node / self.columns.len();
        (PLANES[rest / self.rows.len()], rest % self.rows.len(), column)
    }

    pub fn xy(&self, node: Node) -> (i64, i64) {
        let (_, row, column) = self.coords(node);
        (self.columns[column], self.rows[row])
    }

    pub fn plane(&self, node: Node) -> Plane {
        self.coords(node).0
    }

    pub fn set(&mut self, plane: Plane, row: usize, column: usize) {
        let index = (plane.index() * self.rows.len() + row) * self.columns.len() + column;
        self.exists[index] = true;
    }

    /// Allows a cut from this node to the plane above.
    pub fn allow_cut(&mut self, plane: Plane, row: usize, column: usize) {
        let index = (plane.index() * self.rows.len() + row) * self.columns.len() + column;
        self.cut[index] = true;
    }

    pub fn cut_allowed(&self, node: Node) -> bool {
        self.cut[node]
    }

    pub fn len(&self) -> usize {
        self.exists.len()
    }

    pub fn is_empty(&self) -> bool {
        self.exists.iter().all(|exists| !exists)
    }

    pub fn row_of(&self, y: i64) -> Option<usize> {
        self.rows.iter().position(|&row| row == y)
    }

    /// Wire steps on one plane and cut steps between planes.
    pub fn neighbours(&self, node: Node) -> Vec<(Node, bool)> {
        let (plane, row, column) = self.coords(node);
        let mut next = Vec::new();
        let horizontal = plane == Plane::Metal1;
        if row > 0 {
            next.extend(self.node(plane, row - 1, column).map(|n| (n, false)));
        }
        next.extend(self.node(plane, row + 1, column).map(|n| (n, false)));
        if horizontal {
            if column > 0 {
                next.extend(self.node(plane, row, column - 1).map(|n| (n, false)));
            }
            next.extend(self.node(plane, row, column + 1).map(|n| (n, false)));
        }
        match plane {
            Plane::Poly => {
                if self.cut_allowed(node) {
                    next.extend(self.node(Plane::Metal1, row, column).map(|n| (n, true)));
                }
            }
            Plane::Metal1 => {
                if let Some(below) = self.node(Plane::Poly, row, column) {
                    if self.cut_allowed(below) {
                        next.push((below, true));
                    }
                }
                if self.cut_allowed(node) {
                    next.extend(self.node(Plane::Metal2, row, column).map(|n| (n, true)));
                }
            }
            Plane::Metal2 => {
                if let Some(below) = self.node(Plane::Metal1, row, column) {
                    if self.cut_allowed(below) {
                        next.push((below, true));
                    }
                }
            }
        }
        next
    }
}

pub fn build(template: &Template, placement: &Placement) -> Grid {
    // Columns
    let mut columns: Vec<(i64, ColumnKind)> = Vec::new();
    let mut add = |x: i64, update: &dyn Fn(&mut ColumnKind)| {
        if let Some(entry) = columns.iter_mut().find(|entry| entry.0 == x) {
            update(&mut entry.1);
        } else {
            let mut kind = ColumnKind::default();
            update(&mut kind);
            columns.push((x, kind));
        }
    };
    // Routed poly is no wider than the shortest gate of its column, so that it never lengthens a gate
    for gate in &placement.gates {
        let shortest = [&gate.n, &gate.p].into_iter().flatten().map(|finger| finger.length).min().unwrap_or(template.gate_length);
        let width = shortest.min(template.gate_length);
        add(gate.x, &|kind| {
            kind.gate = true;
            kind.poly_width = width;
        });
    }
    for contact in &placement.contacts {
        add(contact.x, &|kind| kind.contact = true);
    }
    let mut track = template.site_width / 2;
    while track < placement.width {
        add(track, &|kind| kind.track = true);
        track += template.site_width;
    }
    columns.sort_by_key(|entry| entry.0);

    // Rows, up to and including the top-rail track
    let rows = template.rows;
    let ys: Vec<i64> = (0..=rows).map(|row| template.row_y(row)).collect();

    let mut grid = Grid::new(
        columns.iter().map(|entry| entry.0).collect(),
        columns.iter().map(|entry| entry.1).collect(),
        ys.clone(),
    );

    let channel = (template.nmos_band.1, template.pmos_band.0);
    // Via1 and its Metal2 pad must sit inside the trimmed edge margins, or the trim would cut their enclosure
    let via_low = (template.margin_metal2 + template.via1 / 2 + template.m2_endcap)
        .max(template.margin_metal1 + template.via1 / 2 + template.via1_endcap)
        .max(template.margin_via1 + template.via1 / 2);
    let via_high = template.row_height - via_low;
    for (column, (x, kind)) in columns.iter().enumerate() {
        for (row, &y) in ys.iter().enumerate() {
            grid.set(Plane::Metal1, row, column);
            if kind.track && y >= via_low && y <= via_high {
                grid.set(Plane::Metal2, row, column);
                grid.allow_cut(Plane::Metal1, row, column);
            }
            if kind.gate {
                let gate = placement.gates.iter().find(|gate| gate.x == *x).expect("gate column");
                let low = gate.n.as_ref().map(|_| template.nmos_band.0).unwrap_or(channel.0);
                let high = gate.p.as_ref().map(|_| template.pmos_band.1).unwrap_or(channel.1);
                let (cut_low, cut_high) = cut_range(template, placement, *x);
                if y > low && y < high {
                    grid.set(Plane::Poly, row, column);
                    if y >= cut_low && y <= cut_high {
                        grid.allow_cut(Plane::Poly, row, column);
                    }
                }
            }
        }
    }
    grid
}

/// The rows where a poly contact at a gate column keeps Cnt.e from every
/// active that it faces in x: above the highest N active and below the
/// lowest P active within reach of the contact.
fn cut_range(template: &Template, placement: &Placement, x: i64) -> (i64, i64) {
    let reach = template.cont / 2 + template.poly_cont_to_activ;
    let facing = |run: &&crate::place::Run| run.x0 < x + reach && run.x1 > x - reach;
    let low = placement.runs.iter().filter(|run| run.polarity == Polarity::N).filter(facing).map(|run| run.y1).max().unwrap_or(template.nmos_band.1);
    let high = placement.runs.iter().filter(|run| run.polarity == Polarity::P).filter(facing).map(|run| run.y0).min().unwrap_or(template.pmos_band.0);
    let margin = template.poly_cont_to_activ + template.cont / 2;
    (low + margin, high - margin)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::place::{Run, Search};
    use crate::tech::Rules;

    fn placement(runs: Vec<Run>) -> Placement {
        Placement { width: 4800, gates: Vec::new(), contacts: Vec::new(), runs, pitches: Vec::new(), breaks: 0, search: Search::Exhaustive, pairing: 1 }
    }

    fn run(polarity: Polarity, x0: i64, x1: i64, y0: i64, y1: i64) -> Run {
        Run { polarity, x0, x1, y0, y1 }
    }

    #[test]
    fn a_poly_contact_keeps_cnt_e_from_the_actives_that_face_it() {
        let template = Template::derive(&Rules::from_pdk_root().unwrap()).unwrap();
        let margin = template.poly_cont_to_activ + template.cont / 2;
        let reach = template.cont / 2 + template.poly_cont_to_activ;
        let x = 2000;

        // The higher N active and the lower P active that face the contact set its range
        let runs = vec![
            run(Polarity::N, 1000, 3000, 310, 1060),
            run(Polarity::N, 1500, 2500, 310, 1810),
            run(Polarity::P, 1000, 3000, 4190, 5990),
            run(Polarity::P, 1500, 2500, 3090, 5990),
        ];
        assert_eq!(cut_range(&template, &placement(runs), x), (1810 + margin, 3090 - margin));

        // An active just out of reach in x does not count, and one just inside does
        let beside = |x1| vec![run(Polarity::N, 0, x1, 310, 1810), run(Polarity::N, 1900, 4000, 310, 1060)];
        assert_eq!(cut_range(&template, &placement(beside(x - reach)), x).0, 1060 + margin);
        assert_eq!(cut_range(&template, &placement(beside(x - reach + 5)), x).0, 1810 + margin);
    }
}
