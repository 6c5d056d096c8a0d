// ============================================================================
// route.rs : negotiated-congestion router over the symbolic grid
// ============================================================================

use std::cmp::Ordering;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap, HashMap, HashSet};

use crate::geom::{norm, Layer, Rect};
use crate::grid::{Grid, Node, Plane};
use crate::tech::Template;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Wire,
    Pad,
    Fixed,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Mechanism {
    Wire,
    Spacing,
    ViaPad,
}

impl Mechanism {
    pub fn name(self) -> &'static str {
        match self {
            Mechanism::Wire => "its own wire",
            Mechanism::Spacing => "spacing",
            Mechanism::ViaPad => "a via-pad keep-out",
        }
    }
}

#[derive(Clone, Debug)]
pub struct Footprint {
    pub layer: Layer,
    pub rect: Rect,
    pub kind: Kind,
    pub nodes: Vec<Node>,
}

#[derive(Clone, Debug)]
pub struct Slot {
    pub nodes: Vec<Node>,
    pub rect: Rect,
}

#[derive(Clone, Debug)]
pub enum Terminal {
    AnyOf(Vec<Node>),
    Slots(Vec<Slot>),
}

impl Terminal {
    fn nodes(&self) -> Vec<Node> {
        match self {
            Terminal::AnyOf(nodes) => nodes.clone(),
            Terminal::Slots(slots) => slots.iter().flat_map(|slot| slot.nodes.clone()).collect(),
        }
    }
}

#[derive(Clone, Debug)]
pub struct NetSpec {
    pub name: String,
    pub clock: bool,
    pub terminals: Vec<Terminal>,
    pub fixed: Vec<(Layer, Rect)>,
}

#[derive(Clone, Debug, Default)]
pub struct NetRoute {
    pub edges: Vec<(Node, Node)>,
    pub vias: Vec<(Node, Node)>,
    pub slot: Option<Slot>,
    pub footprints: Vec<Footprint>,
}

#[derive(Clone, Debug)]
pub struct Routing {
    pub nets: Vec<NetRoute>,
    pub iterations: usize,
}

#[derive(Clone, Debug)]
pub struct Contest {
    pub layer: Layer,
    pub node: Node,
    pub claims: Vec<(String, Mechanism)>,
}

/// A terminal with no node to route to, counted from 1 in its net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Unreached {
    pub net: String,
    pub terminal: usize,
    pub pin: bool,
}

impl Unreached {
    pub fn problem(&self) -> &'static str {
        if self.pin {
            "has no open pin slot"
        } else {
            "has no grid node"
        }
    }

    pub fn describe(&self) -> String {
        format!("net {}: terminal {} {}", self.net, self.terminal, self.problem())
    }
}

/// The last iteration of a routing that failed.
#[derive(Clone, Debug)]
pub struct Failure {
    pub message: String,
    pub iterations: usize,
    pub unreached: Vec<Unreached>,
    pub contests: Vec<Contest>,
    pub routes: Vec<NetRoute>,
}

impl Failure {
    fn at(iterations: usize, message: String) -> Failure {
        Failure { message, iterations, unreached: Vec::new(), contests: Vec::new(), routes: Vec::new() }
    }
}

/// Rip-up and reroute passes before a cell is refused, unless `--iterations` sets another count.
pub const ITERATIONS: usize = 60;

/// Widths, spacings and pads of the router, in nm.
#[derive(Clone, Debug)]
pub struct RouteRules {
    pub width: [i64; 3],
    pub spacing: [i64; 3],
    pub cont: i64,
    pub cont_space: i64,
    pub cont_poly_pad: (i64, i64),
    pub cont_metal1_pad: (i64, i64),
    pub via1: i64,
    pub via1_space: i64,
    pub via1_metal1_pad: (i64, i64),
    pub via1_metal2_pad: (i64, i64),
    pub min_area: [i64; 3],
    pub grid: i64,
    pub cost: [f64; 3],
    pub via_cost: f64,
    pub turn_cost: f64,
    pub unit: i64,
    pub max_iterations: usize,
}

impl RouteRules {
    pub fn from_template(template: &Template) -> RouteRules {
        RouteRules {
            width: [template.gate_length, template.m1_width, template.m2_width],
            spacing: [template.poly_space, template.m1_space, template.m2_space],
            cont: template.cont,
            cont_space: template.cont_space,
            cont_poly_pad: (template.gate_length, template.cont + 2 * template.cont_in_poly),
            cont_metal1_pad: (template.m1_width.max(template.cont), template.cont + 2 * template.m1_endcap),
            via1: template.via1,
            via1_space: template.via1_space,
            via1_metal1_pad: (template.via1 + 2 * template.via1_enclosure, template.via1 + 2 * template.via1_endcap),
            via1_metal2_pad: (template.m2_width.max(template.via1 + 2 * template.m2_enclosure), template.via1 + 2 * template.m2_endcap),
            min_area: template.min_area,
            grid: template.grid,
            cost: [1.0, 1.0, 4.0],
            via_cost: 4.0,
            turn_cost: 2.0,
            unit: template.half_pitch,
            max_iterations: ITERATIONS,
        }
    }

    pub fn width_of(&self, layer: Layer) -> i64 {
        match layer {
            Layer::GatPoly => self.width[0],
            Layer::Metal1 => self.width[1],
            Layer::Metal2 => self.width[2],
            _ => 0,
        }
    }

    pub fn spacing_of(&self, layer: Layer) -> i64 {
        match layer {
            Layer::GatPoly => self.spacing[0],
            Layer::Metal1 => self.spacing[1],
            Layer::Metal2 => self.spacing[2],
            Layer::Cont => self.cont_space,
            Layer::Via1 => self.via1_space,
            _ => 0,
        }
    }
}

pub fn layer_name(layer: Layer) -> &'static str {
    match layer {
        Layer::GatPoly => "GatPoly",
        Layer::Metal1 => "Metal1",
        Layer::Metal2 => "Metal2",
        Layer::Cont => "Cont",
        Layer::Via1 => "Via1",
        _ => "other",
    }
}

pub fn plane_layer(plane: Plane) -> Layer {
    match plane {
        Plane::Poly => Layer::GatPoly,
        Plane::Metal1 => Layer::Metal1,
        Plane::Metal2 => Layer::Metal2,
    }
}

/// Whether two shapes of different nets on one layer are closer than the
/// spacing rule, and by what mechanism the first one claims the second.
pub fn keep_out(own: &Footprint, other: &Rect, spacing: i64) -> Option<Mechanism> {
    let (dx, dy) = own.rect.separation(other);
    if dx == 0 && dy == 0 {
        return Some(Mechanism::Wire);
    }
    if norm(dx, dy) < spacing as f64 {
        return Some(if own.kind == Kind::Pad { Mechanism::ViaPad } else { Mechanism::Spacing });
    }
    None
}

/// The shapes that one step of a route adds.
pub fn step_shapes(grid: &Grid, rules: &RouteRules, from: Node, to: Node, via: bool) -> Vec<Footprint> {
    let (xa, ya) = grid.xy(from);
    let (xb, yb) = grid.xy(to);
    if !via {
        let plane = grid.plane(from);
        let column_width = grid.kinds[grid.coords(from).2].poly_width;
        let width = if plane == Plane::Poly && column_width > 0 { column_width } else { rules.width[plane.index()] };
        let half = width / 2;
        let rect = Rect::new(xa.min(xb) - half, ya.min(yb) - half, xa.max(xb) + half, ya.max(yb) + half);
        return vec![Footprint { layer: plane_layer(plane), rect, kind: Kind::Wire, nodes: vec![from, to] }];
    }
    let lower = grid.plane(from).min(grid.plane(to));
    let pad = |layer: Layer, size: (i64, i64)| Footprint {
        layer,
        rect: Rect::centred(xa, ya, size.0, size.1),
        kind: Kind::Pad,
        nodes: vec![from, to],
    };
    match lower {
        Plane::Poly => vec![
            pad(Layer::Cont, (rules.cont, rules.cont)),
            pad(Layer::GatPoly, rules.cont_poly_pad),
            pad(Layer::Metal1, rules.cont_metal1_pad),
        ],
        _ => vec![
            pad(Layer::Via1, (rules.via1, rules.via1)),
            pad(Layer::Metal1, rules.via1_metal1_pad),
            pad(Layer::Metal2, rules.via1_metal2_pad),
        ],
    }
}

#[derive(PartialEq)]
struct Entry {
    cost: f64,
    node: Node,
    heading: u8,
}

impl Eq for Entry {}

impl Ord for Entry {
    fn cmp(&self, other: &Self) -> Ordering {
        other.cost.total_cmp(&self.cost).then_with(|| other.node.cmp(&self.node)).then_with(|| other.heading.cmp(&self.heading))
    }
}

impl PartialOrd for Entry {
    fn partial_cmp(&self, other: &Self) -> Option<Ordering> {
        Some(self.cmp(other))
    }
}

/// Shapes binned by layer and by a square of the cell, so that a keep-out
/// test looks only at the shapes nearby.
struct ShapeIndex {
    shapes: Vec<(usize, Footprint)>,
    bins: HashMap<(Layer, i64, i64), Vec<usize>>,
}

const BIN: i64 = 1000;

impl ShapeIndex {
    fn new(shapes: Vec<(usize, Footprint)>) -> ShapeIndex {
        let mut bins: HashMap<(Layer, i64, i64), Vec<usize>> = HashMap::new();
        for (index, (_, shape)) in shapes.iter().enumerate() {
            for bx in shape.rect.x0.div_euclid(BIN)..=shape.rect.x1.div_euclid(BIN) {
                for by in shape.rect.y0.div_euclid(BIN)..=shape.rect.y1.div_euclid(BIN) {
                    bins.entry((shape.layer, bx, by)).or_default().push(index);
                }
            }
        }
        ShapeIndex { shapes, bins }
    }

    /// Every shape on the layer within `reach` of the rectangle, some more than once.
    fn near(&self, layer: Layer, rect: &Rect, reach: i64) -> impl Iterator<Item = &(usize, Footprint)> {
        let (x0, x1) = ((rect.x0 - reach).div_euclid(BIN), (rect.x1 + reach).div_euclid(BIN));
        let (y0, y1) = ((rect.y0 - reach).div_euclid(BIN), (rect.y1 + reach).div_euclid(BIN));
        (x0..=x1)
            .flat_map(move |bx| (y0..=y1).map(move |by| (bx, by)))
            .filter_map(move |(bx, by)| self.bins.get(&(layer, bx, by)))
            .flatten()
            .map(|&index| &self.shapes[index])
    }
}

struct Context<'a> {
    grid: &'a Grid,
    rules: &'a RouteRules,
    fixed: &'a ShapeIndex,
    routed: ShapeIndex,
    history: &'a [f64],
    present: f64,
}

impl Context<'_> {
    fn blocked(&self, net: usize, shapes: &[Footprint]) -> bool {
        shapes.iter().any(|shape| {
            let spacing = self.rules.spacing_of(shape.layer);
            self.fixed
                .near(shape.layer, &shape.rect, spacing)
                .any(|(owner, other)| *owner != net && keep_out(other, &shape.rect, spacing).is_some())
        })
    }

    fn occupancy(&self, net: usize, shapes: &[Footprint]) -> usize {
        let mut owners = BTreeSet::new();
        for shape in shapes {
            let spacing = self.rules.spacing_of(shape.layer);
            for (owner, other) in self.routed.near(shape.layer, &shape.rect, spacing) {
                if *owner != net && keep_out(other, &shape.rect, spacing).is_some() {
                    owners.insert(*owner);
                }
            }
        }
        owners.len()
    }

    fn slot_cost(&self, net: usize, slot: &Slot) -> f64 {
        let shape = [Footprint { layer: Layer::Metal1, rect: slot.rect, kind: Kind::Wire, nodes: Vec::new() }];
        let history: f64 = slot.nodes.iter().map(|&node| self.history[node]).sum();
        (1.0 + history) * (1.0 + self.present * self.occupancy(net, &shape) as f64) - 1.0
    }

    fn step_cost(&self, net: usize, from: Node, to: Node, via: bool) -> Option<f64> {
        let shapes = step_shapes(self.grid, self.rules, from, to, via);
        if self.blocked(net, &shapes) {
            return None;
        }
        let base = if via {
            self.rules.via_cost
        } else {
            let (xa, ya) = self.grid.xy(from);
            let (xb, yb) = self.grid.xy(to);
            let length = ((xa - xb).abs() + (ya - yb).abs()) as f64 / self.rules.unit as f64;
            self.rules.cost[self.grid.plane(from).index()] * length
        };
        let occupancy = self.occupancy(net, &shapes) as f64;
        Some((base + self.history[to]) * (1.0 + self.present * occupancy))
    }

    fn heuristic(&self, node: Node, targets: &[(i64, i64)]) -> f64 {
        let (x, y) = self.grid.xy(node);
        let cheapest = self.rules.cost.iter().cloned().fold(f64::MAX, f64::min);
        targets
            .iter()
            .map(|(tx, ty)| ((x - tx).abs() + (y - ty).abs()) as f64 / self.rules.unit as f64 * cheapest)
            .fold(f64::MAX, f64::min)
    }

    /// A* from every node of the tree to the nearest target. The state holds
    /// the heading of the last step, so that a turn on one plane costs extra
    /// and a wire keeps to its track rather than stepping between close columns.
    fn search(&self, net: usize, tree: &HashSet<Node>, targets: &HashMap<Node, f64>) -> Option<Vec<(Node, bool)>> {
        const START: u8 = 0;
        const ACROSS: u8 = 1;
        const ALONG: u8 = 2;
        const CUT: u8 = 3;
        let target_xy: Vec<(i64, i64)> = targets.keys().map(|&node| self.grid.xy(node)).collect();
        let mut best: HashMap<(Node, u8), f64> = HashMap::new();
        let mut came: HashMap<(Node, u8), ((Node, u8), bool)> = HashMap::new();
        let mut heap = BinaryHeap::new();
        let mut starts: Vec<Node> = tree.iter().copied().collect();
        starts.sort();
        for node in starts {
            best.insert((node, START), 0.0);
            heap.push(Entry { cost: self.heuristic(node, &target_xy), node, heading: START });
        }
        while let Some(Entry { node, heading, .. }) = heap.pop() {
            if targets.contains_key(&node) {
                let mut path = vec![(node, false)];
                let mut current = (node, heading);
                while let Some(&(previous, via)) = came.get(&current) {
                    path.last_mut().unwrap().1 = via;
                    path.push((previous.0, false));
                    current = previous;
                }
                path.reverse();
                return Some(path);
            }
            let cost = best[&(node, heading)];
            let (_, row, _) = self.grid.coords(node);
            for (next, via) in self.grid.neighbours(node) {
                let Some(step) = self.step_cost(net, node, next, via) else { continue };
                let next_heading = if via { CUT } else if self.grid.coords(next).1 == row { ACROSS } else { ALONG };
                let turn = matches!((heading, next_heading), (ACROSS, ALONG) | (ALONG, ACROSS));
                let total = cost + step + if turn { self.rules.turn_cost } else { 0.0 } + targets.get(&next).copied().unwrap_or(0.0);
                if best.get(&(next, next_heading)).is_none_or(|&known| total < known - 1e-12) {
                    best.insert((next, next_heading), total);
                    came.insert((next, next_heading), ((node, heading), via));
                    heap.push(Entry { cost: total + self.heuristic(next, &target_xy), node: next, heading: next_heading });
                }
            }
        }
        None
    }
}

fn fixed_footprints(nets: &[NetSpec]) -> Vec<(usize, Footprint)> {
    let mut fixed = Vec::new();
    for (index, net) in nets.iter().enumerate() {
        for (layer, rect) in &net.fixed {
            fixed.push((index, Footprint { layer: *layer, rect: *rect, kind: Kind::Fixed, nodes: Vec::new() }));
        }
    }
    fixed
}

/// A terminal as the router sees it: pin slots that a fixed shape of
/// another net blocks are dropped.
fn open_terminal(context: &Context, index: usize, terminal: &Terminal) -> Terminal {
    match terminal {
        Terminal::Slots(slots) => Terminal::Slots(
            slots
                .iter()
                .filter(|slot| {
                    let shape = Footprint { layer: Layer::Metal1, rect: slot.rect, kind: Kind::Wire, nodes: Vec::new() };
                    !context.blocked(index, &[shape])
                })
                .cloned()
                .collect(),
        ),
        other => other.clone(),
    }
}

/// Every terminal that has nothing to route to, before any net is routed.
fn unreached(context: &Context, nets: &[NetSpec]) -> Vec<Unreached> {
    let mut found = Vec::new();
    for (index, spec) in nets.iter().enumerate() {
        for (number, terminal) in spec.terminals.iter().enumerate() {
            if open_terminal(context, index, terminal).nodes().is_empty() {
                found.push(Unreached { net: spec.name.clone(), terminal: number + 1, pin: matches!(terminal, Terminal::Slots(_)) });
            }
        }
    }
    found
}

fn route_net(context: &Context, index: usize, spec: &NetSpec) -> Result<NetRoute, String> {
    let mut route = NetRoute::default();
    let mut remaining: Vec<(usize, Terminal)> =
        spec.terminals.iter().enumerate().map(|(number, terminal)| (number, open_terminal(context, index, terminal))).collect();

    // Start from a fixed terminal where there is one
    remaining.sort_by_key(|(number, terminal)| (matches!(terminal, Terminal::Slots(_)), *number));
    if remaining.is_empty() {
        return Ok(route);
    }

    let mut tree: HashSet<Node> = HashSet::new();
    let (_, first) = remaining.remove(0);
    match first {
        Terminal::AnyOf(nodes) => tree.extend(nodes),
        Terminal::Slots(slots) => {
            let slot = slots[0].clone();
            tree.extend(slot.nodes.iter().copied());
            route.slot = Some(slot);
        }
    }

    while !remaining.is_empty() {
        // A pin slot costs what its own strip meets, so the search weighs it like a step
        let mut targets: HashMap<Node, f64> = HashMap::new();
        let mut chosen: HashMap<Node, (f64, Slot)> = HashMap::new();
        for (_, terminal) in &remaining {
            match terminal {
                Terminal::AnyOf(nodes) => targets.extend(nodes.iter().map(|&node| (node, 0.0))),
                Terminal::Slots(slots) => {
                    for slot in slots {
                        let cost = context.slot_cost(index, slot);
                        for &node in &slot.nodes {
                            if chosen.get(&node).is_none_or(|(known, _)| cost < *known) {
                                chosen.insert(node, (cost, slot.clone()));
                            }
                        }
                    }
                }
            }
        }
        for (&node, (cost, _)) in &chosen {
            let entry = targets.entry(node).or_insert(*cost);
            *entry = entry.min(*cost);
        }
        let path = context
            .search(index, &tree, &targets)
            .ok_or_else(|| format!("net {} cannot reach terminal {}", spec.name, remaining[0].0 + 1))?;
        for pair in path.windows(2) {
            let from = pair[0].0;
            let (to, via) = pair[1];
            if via {
                route.vias.push((from, to));
            } else {
                route.edges.push((from, to));
            }
        }
        let end = path.last().unwrap().0;
        tree.extend(path.iter().map(|step| step.0));
        let position = remaining.iter().position(|(_, terminal)| terminal.nodes().contains(&end)).unwrap();
        let (_, terminal) = remaining.remove(position);
        match terminal {
            Terminal::AnyOf(nodes) => tree.extend(nodes),
            Terminal::Slots(_) => {
                let slot = chosen.remove(&end).expect("a slot holds the end node").1;
                tree.extend(slot.nodes.iter().copied());
                route.slot = Some(slot);
            }
        }
    }

    for &(from, to) in &route.edges {
        route.footprints.extend(step_shapes(context.grid, context.rules, from, to, false));
    }
    for &(from, to) in &route.vias {
        route.footprints.extend(step_shapes(context.grid, context.rules, from, to, true));
    }
    if let Some(slot) = &route.slot {
        route.footprints.push(Footprint { layer: Layer::Metal1, rect: slot.rect, kind: Kind::Wire, nodes: slot.nodes.clone() });
    }
    let own: Vec<Footprint> = context.fixed.shapes.iter().filter(|(owner, _)| *owner == index).map(|(_, shape)| shape.clone()).collect();
    fill_notches(context.rules, &mut route.footprints, &own);
    fix_areas(context, index, &mut route.footprints, &own);
    fill_notches(context.rules, &mut route.footprints, &own);
    Ok(route)
}

/// Area of the union of rectangles, by coordinate compression.
pub fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|rect| [rect.x0, rect.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|rect| [rect.y0, rect.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let mut area = 0;
    for x in xs.windows(2) {
        for y in ys.windows(2) {
            let covered = rects.iter().any(|rect| rect.x0 <= x[0] && rect.x1 >= x[1] && rect.y0 <= y[0] && rect.y1 >= y[1]);
            if covered {
                area += (x[1] - x[0]) * (y[1] - y[0]);
            }
        }
    }
    area
}

/// Groups of rectangles that touch or overlap, each as indices.
pub fn pieces(rects: &[Rect]) -> Vec<Vec<usize>> {
    let mut group: Vec<usize> = (0..rects.len()).collect();
    fn root(group: &mut [usize], mut index: usize) -> usize {
        while group[index] != index {
            group[index] = group[group[index]];
            index = group[index];
        }
        index
    }
    for a in 0..rects.len() {
        for b in a + 1..rects.len() {
            if rects[a].separation(&rects[b]) == (0, 0) {
                let (ra, rb) = (root(&mut group, a), root(&mut group, b));
                group[ra.max(rb)] = ra.min(rb);
            }
        }
    }
    let mut result: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for index in 0..rects.len() {
        let top = root(&mut group, index);
        result.entry(top).or_default().push(index);
    }
    result.into_values().collect()
}

/// Lengthens a routed shape of each Metal1 or Metal2 piece of the net that
/// is under the layer's least area, up or down its column, whichever meets
/// fewer other nets.
fn fix_areas(context: &Context, net: usize, footprints: &mut Vec<Footprint>, fixed: &[Footprint]) {
    let rules = context.rules;
    for (layer, minimum) in [(Layer::Metal1, rules.min_area[1]), (Layer::Metal2, rules.min_area[2])] {
        for _ in 0..4 {
            let mut members: Vec<(Rect, Option<usize>)> =
                footprints.iter().enumerate().filter(|(_, shape)| shape.layer == layer).map(|(index, shape)| (shape.rect, Some(index))).collect();
            members.extend(fixed.iter().filter(|shape| shape.layer == layer).map(|shape| (shape.rect, None)));
            let rects: Vec<Rect> = members.iter().map(|member| member.0).collect();
            let mut added = Vec::new();
            for piece in pieces(&rects) {
                let area = union_area(&piece.iter().map(|&index| rects[index]).collect::<Vec<_>>());
                let Some(owner) = piece.iter().find_map(|&index| members[index].1) else { continue };
                if area >= minimum {
                    continue;
                }
                let shape = &footprints[owner];
                let estimate = (minimum - area + shape.rect.width() - 1) / shape.rect.width();
                let estimate = (estimate + rules.grid - 1) / rules.grid * rules.grid;

                // The piece may already cover the first steps past the shape's edge, so each
                // extension grows until the piece holds the least area
                let piece_rects: Vec<Rect> = piece.iter().map(|&index| rects[index]).collect();
                let extend = |make: &dyn Fn(i64) -> Rect| -> Rect {
                    let mut grow = estimate;
                    loop {
                        let rect = make(grow);
                        let mut with = piece_rects.clone();
                        with.push(rect);
                        if union_area(&with) >= minimum || grow >= 8 * estimate {
                            return rect;
                        }
                        grow += rules.grid;
                    }
                };
                let candidates = [
                    extend(&|grow| Rect::new(shape.rect.x0, shape.rect.y1, shape.rect.x1, shape.rect.y1 + grow)),
                    extend(&|grow| Rect::new(shape.rect.x0, shape.rect.y0 - grow, shape.rect.x1, shape.rect.y0)),
                ];
                let cost = |rect: &Rect| {
                    let probe = [Footprint { layer, rect: *rect, kind: Kind::Wire, nodes: Vec::new() }];
                    (context.blocked(net, &probe), context.occupancy(net, &probe))
                };
                let rect = if cost(&candidates[1]) < cost(&candidates[0]) { candidates[1] } else { candidates[0] };
                added.push(Footprint { layer, rect, kind: Kind::Wire, nodes: shape.nodes.clone() });
            }
            if added.is_empty() {
                break;
            }
            footprints.extend(added);
        }
    }
}

/// The rectangle that closes the gap between two shapes of one net that lie
/// closer than the spacing, so the deck sees no notch. Shapes side by side
/// get the gap between their facing edges. Shapes that meet at a diagonal,
/// or touch at a corner only, get a block that overlaps each by `overlap`
/// in both directions, so the three join along edges.
pub fn notch_fill(a: &Rect, b: &Rect, spacing: i64, overlap: i64) -> Option<Rect> {
    let across_x = a.x1.min(b.x1) - a.x0.max(b.x0);
    let across_y = a.y1.min(b.y1) - a.y0.max(b.y0);
    let (dx, dy) = (across_x.min(0).abs(), across_y.min(0).abs());
    if (across_x > 0 && across_y >= 0) || (across_y > 0 && across_x >= 0) || norm(dx, dy) >= spacing as f64 {
        return None;
    }
    if across_x > 0 {
        let (y0, y1) = if a.y1 < b.y0 { (a.y1, b.y0) } else { (b.y1, a.y0) };
        return Some(Rect::new(a.x0.max(b.x0), y0, a.x1.min(b.x1), y1));
    }
    if across_y > 0 {
        let (x0, x1) = if a.x1 < b.x0 { (a.x1, b.x0) } else { (b.x1, a.x0) };
        return Some(Rect::new(x0, a.y0.max(b.y0), x1, a.y1.min(b.y1)));
    }
    let (left, right) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
    let (lower, upper) = if a.y1 <= b.y0 { (a, b) } else { (b, a) };
    Some(Rect::new(left.x1 - overlap, lower.y1 - overlap, right.x0 + overlap, upper.y0 + overlap))
}

/// Adds fills between the net's own shapes until no facing gap is left.
fn fill_notches(rules: &RouteRules, footprints: &mut Vec<Footprint>, fixed: &[Footprint]) {
    for _ in 0..4 {
        let mut added = Vec::new();
        let shapes: Vec<&Footprint> = footprints.iter().chain(fixed).collect();
        for (i, a) in shapes.iter().enumerate() {
            if !matches!(a.layer, Layer::GatPoly | Layer::Metal1 | Layer::Metal2) {
                continue;
            }
            for b in shapes.iter().skip(i + 1) {
                if a.layer != b.layer {
                    continue;
                }
                let Some(rect) = notch_fill(&a.rect, &b.rect, rules.spacing_of(a.layer), rules.width_of(a.layer) / 2) else { continue };
                let covered = shapes.iter().chain(added.iter().collect::<Vec<_>>().iter()).any(|shape| {
                    shape.layer == a.layer && shape.rect.x0 <= rect.x0 && shape.rect.x1 >= rect.x1 && shape.rect.y0 <= rect.y0 && shape.rect.y1 >= rect.y1
                });
                if !covered {
                    let nodes = a.nodes.iter().chain(&b.nodes).copied().collect();
                    added.push(Footprint { layer: a.layer, rect, kind: Kind::Wire, nodes });
                }
            }
        }
        if added.is_empty() {
            break;
        }
        footprints.extend(added);
    }
}

/// Every pair of shapes of two nets that breaks a spacing, as contested
/// nodes. A node on one shape is claimed by that net's own wire, and by the
/// other net through whatever brings its shape too close: an overlap of its
/// own wire, the spacing of its wire, or a via pad.
fn contests(rules: &RouteRules, nets: &[NetSpec], routes: &[NetRoute], fixed: &[(usize, Footprint)]) -> Result<Vec<Contest>, String> {
    let mut shapes: Vec<(usize, &Footprint)> = fixed.iter().map(|(owner, shape)| (*owner, shape)).collect();
    for (owner, route) in routes.iter().enumerate() {
        shapes.extend(route.footprints.iter().map(|shape| (owner, shape)));
    }
    let mut found: BTreeSet<(Node, usize, usize)> = BTreeSet::new();
    let mut result = Vec::new();
    for (i, (owner_a, a)) in shapes.iter().enumerate() {
        for (owner_b, b) in shapes.iter().skip(i + 1) {
            if a.layer != b.layer {
                continue;
            }
            let spacing = rules.spacing_of(a.layer);
            if owner_a == owner_b {
                // Shapes of one net must touch or keep the spacing, or the deck sees a notch
                let (dx, dy) = a.rect.separation(&b.rect);
                if (dx > 0 || dy > 0) && norm(dx, dy) < spacing as f64 && !bridged(&shapes, *owner_a, a, b) {
                    for &node in a.nodes.iter().chain(b.nodes.iter()) {
                        if found.insert((node, *owner_a, *owner_a)) {
                            result.push(Contest {
                                layer: a.layer,
                                node,
                                claims: vec![(nets[*owner_a].name.clone(), Mechanism::Spacing)],
                            });
                        }
                    }
                }
                continue;
            }
            let Some(by_a) = keep_out(a, &b.rect, spacing) else { continue };
            if a.kind == Kind::Fixed && b.kind == Kind::Fixed {
                return Err(format!(
                    "fixed {} shapes of nets {} and {} are too close",
                    layer_name(a.layer),
                    nets[*owner_a].name,
                    nets[*owner_b].name
                ));
            }
            let (net_a, net_b) = (&nets[*owner_a].name, &nets[*owner_b].name);
            let by_b = keep_out(b, &a.rect, spacing).unwrap_or(by_a);
            let on_a = a.nodes.iter().map(|&node| (node, vec![(net_a.clone(), Mechanism::Wire), (net_b.clone(), by_b)]));
            let on_b = b.nodes.iter().map(|&node| (node, vec![(net_a.clone(), by_a), (net_b.clone(), Mechanism::Wire)]));
            for (node, claims) in on_a.chain(on_b) {
                if found.insert((node, (*owner_a).min(*owner_b), (*owner_a).max(*owner_b))) {
                    result.push(Contest { layer: a.layer, node, claims });
                }
            }
        }
    }
    Ok(result)
}

/// Whether one more shape of the net fills the gap between two of its shapes.
fn bridged(shapes: &[(usize, &Footprint)], owner: usize, a: &Footprint, b: &Footprint) -> bool {
    let span = |a0: i64, a1: i64, b0: i64, b1: i64| if a1 < b0 { (a1, b0) } else if b1 < a0 { (b1, a0) } else { (a0.max(b0), a1.min(b1)) };
    let (x0, x1) = span(a.rect.x0, a.rect.x1, b.rect.x0, b.rect.x1);
    let (y0, y1) = span(a.rect.y0, a.rect.y1, b.rect.y0, b.rect.y1);
    shapes.iter().any(|(other, shape)| {
        *other == owner && shape.layer == a.layer && shape.rect.x0 <= x0 && shape.rect.x1 >= x1 && shape.rect.y0 <= y0 && shape.rect.y1 >= y1
    })
}

pub fn describe(grid: &Grid, contest: &Contest) -> String {
    let (plane, _, _) = grid.coords(contest.node);
    let (x, y) = grid.xy(contest.node);
    let claims: Vec<String> = contest.claims.iter().map(|(net, mechanism)| format!("{net} ({})", mechanism.name())).collect();
    format!("{} node at ({:.3}, {:.3}) um claimed by {}", plane.name(), x as f64 / 1000.0, y as f64 / 1000.0, claims.join(" and "))
}

/// Clock nets first, by priority order alone, then the rest in their given order.
pub fn order(nets: &[NetSpec]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..nets.len()).collect();
    order.sort_by_key(|&index| (!nets[index].clock, index));
    order
}

/// Negotiated congestion: every net is ripped up and rerouted each
/// iteration until no node is claimed twice or the count runs out.
pub fn route(grid: &Grid, rules: &RouteRules, nets: &[NetSpec]) -> Result<Routing, Failure> {
    let order = order(nets);
    let fixed = fixed_footprints(nets);
    let mut history = vec![0.0; grid.len()];
    let mut present = 0.5;

    // Terminals without a node
    let fixed_index = ShapeIndex::new(fixed.clone());
    let empty = Context { grid, rules, fixed: &fixed_index, routed: ShapeIndex::new(Vec::new()), history: &history, present };
    let missing = unreached(&empty, nets);
    if !missing.is_empty() {
        let message = missing.iter().map(Unreached::describe).collect::<Vec<_>>().join("; ");
        return Err(Failure { unreached: missing, ..Failure::at(0, message) });
    }

    let mut routes: Vec<NetRoute> = vec![NetRoute::default(); nets.len()];
    let mut last = Vec::new();
    for iteration in 1..=rules.max_iterations {
        for &index in &order {
            routes[index] = NetRoute::default();
            let routed = routes
                .iter()
                .enumerate()
                .flat_map(|(owner, route)| route.footprints.iter().map(move |shape| (owner, shape.clone())))
                .collect();
            let context = Context { grid, rules, fixed: &fixed_index, routed: ShapeIndex::new(routed), history: &history, present };
            routes[index] = route_net(&context, index, &nets[index]).map_err(|message| Failure::at(iteration, message))?;
        }
        let found = contests(rules, nets, &routes, &fixed).map_err(|message| Failure::at(iteration, message))?;
        if found.is_empty() {
            return Ok(Routing { nets: routes, iterations: iteration });
        }
        for contest in &found {
            history[contest.node] += 1.0;
        }
        present *= 1.6;
        last = found;
    }
    let passes = if rules.max_iterations == 1 { "1 iteration".to_string() } else { format!("{} iterations", rules.max_iterations) };
    let message = format!("routing did not converge after {passes}: {}", describe(grid, &last[0]));
    Err(Failure { contests: last, routes, ..Failure::at(rules.max_iterations, message) })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::grid::ColumnKind;

    const SPACING: i64 = 180;

    fn rules(max_iterations: usize) -> RouteRules {
        RouteRules {
            width: [100, 100, 100],
            spacing: [100, 100, 100],
            cont: 50,
            cont_space: 50,
            cont_poly_pad: (100, 100),
            cont_metal1_pad: (100, 100),
            via1: 50,
            via1_space: 50,
            via1_metal1_pad: (100, 100),
            via1_metal2_pad: (100, 100),
            min_area: [0, 0, 0],
            grid: 5,
            cost: [1.0, 1.0, 1.0],
            via_cost: 1.0,
            turn_cost: 0.0,
            unit: 1000,
            max_iterations,
        }
    }

    /// Three by three Metal1 nodes, 1 um apart.
    fn small_grid() -> Grid {
        let mut grid = Grid::new(vec![0, 1000, 2000], vec![ColumnKind::default(); 3], vec![0, 1000, 2000]);
        for row in 0..3 {
            for column in 0..3 {
                grid.set(Plane::Metal1, row, column);
            }
        }
        grid
    }

    fn net(grid: &Grid, name: &str, ends: [(usize, usize); 2]) -> NetSpec {
        NetSpec {
            name: name.to_string(),
            clock: false,
            terminals: ends
                .iter()
                .map(|&(row, column)| Terminal::AnyOf(vec![grid.node(Plane::Metal1, row, column).unwrap()]))
                .collect(),
            fixed: Vec::new(),
        }
    }

    fn wire(rect: Rect) -> Footprint {
        Footprint { layer: Layer::Metal1, rect, kind: Kind::Wire, nodes: Vec::new() }
    }

    #[test]
    fn diagonal_just_inside_the_rule_conflicts() {
        // Euclidean 169.7 nm is under the rule, Manhattan 240 nm is over it
        let own = wire(Rect::new(0, 0, 100, 100));
        let other = Rect::new(220, 220, 320, 320);
        assert_eq!(keep_out(&own, &other, SPACING), Some(Mechanism::Spacing));
    }

    #[test]
    fn diagonal_just_outside_the_rule_is_free() {
        // Euclidean 183.8 nm
        let own = wire(Rect::new(0, 0, 100, 100));
        let other = Rect::new(230, 230, 330, 330);
        assert_eq!(keep_out(&own, &other, SPACING), None);
    }

    #[test]
    fn straight_spacing_limit_in_both_orders() {
        let own = wire(Rect::new(0, 0, 100, 100));
        assert_eq!(keep_out(&own, &Rect::new(279, 0, 379, 100), SPACING), Some(Mechanism::Spacing));
        assert_eq!(keep_out(&own, &Rect::new(280, 0, 380, 100), SPACING), None);
        let other = wire(Rect::new(279, 0, 379, 100));
        assert_eq!(keep_out(&other, &own.rect, SPACING), Some(Mechanism::Spacing));
    }

    #[test]
    fn overlap_is_the_own_wire_and_pads_keep_out_as_pads() {
        let own = wire(Rect::new(0, 0, 100, 100));
        assert_eq!(keep_out(&own, &Rect::new(50, 50, 150, 150), SPACING), Some(Mechanism::Wire));
        let pad = Footprint { kind: Kind::Pad, ..wire(Rect::new(0, 0, 100, 100)) };
        assert_eq!(keep_out(&pad, &Rect::new(200, 0, 300, 100), SPACING), Some(Mechanism::ViaPad));
    }

    #[test]
    fn facing_gap_just_under_the_spacing_is_filled_in_both_orders() {
        let a = Rect::new(0, 0, 100, 300);
        let b = Rect::new(279, 100, 379, 200);
        assert_eq!(notch_fill(&a, &b, SPACING, 50), Some(Rect::new(100, 100, 279, 200)));
        assert_eq!(notch_fill(&b, &a, SPACING, 50), Some(Rect::new(100, 100, 279, 200)));
        let c = Rect::new(50, 479, 80, 600);
        assert_eq!(notch_fill(&a, &c, SPACING, 50), Some(Rect::new(50, 300, 80, 479)));
    }

    #[test]
    fn diagonal_gap_and_corner_touch_get_an_overlapping_block_in_both_orders() {
        let a = Rect::new(0, 0, 100, 300);
        let b = Rect::new(150, 350, 250, 450);
        assert_eq!(notch_fill(&a, &b, SPACING, 50), Some(Rect::new(50, 250, 200, 400)));
        assert_eq!(notch_fill(&b, &a, SPACING, 50), Some(Rect::new(50, 250, 200, 400)));
        let upper_left = Rect::new(-200, 400, -50, 500);
        assert_eq!(notch_fill(&a, &upper_left, SPACING, 50), Some(Rect::new(-100, 250, 50, 450)));
        let corner = Rect::new(100, 300, 200, 400);
        assert_eq!(notch_fill(&a, &corner, SPACING, 50), Some(Rect::new(50, 250, 150, 350)));
    }

    #[test]
    fn gap_at_the_spacing_and_shapes_sharing_an_edge_get_no_fill() {
        let a = Rect::new(0, 0, 100, 300);
        assert_eq!(notch_fill(&a, &Rect::new(280, 100, 380, 200), SPACING, 50), None);
        assert_eq!(notch_fill(&a, &Rect::new(100, 100, 200, 200), SPACING, 50), None);
        assert_eq!(notch_fill(&a, &Rect::new(228, 428, 328, 528), SPACING, 50), None);
        assert_eq!(notch_fill(&a, &Rect::new(50, 100, 80, 200), SPACING, 50), None);
    }

    #[test]
    fn union_area_counts_overlaps_once() {
        assert_eq!(union_area(&[Rect::new(0, 0, 100, 100), Rect::new(50, 0, 150, 100)]), 15000);
        assert_eq!(union_area(&[Rect::new(0, 0, 100, 100), Rect::new(200, 0, 300, 100)]), 20000);
        assert_eq!(union_area(&[]), 0);
    }

    #[test]
    fn touching_shapes_form_one_piece_and_gaps_split_them() {
        let rects = [Rect::new(0, 0, 100, 100), Rect::new(300, 0, 400, 100), Rect::new(100, 50, 200, 60)];
        assert_eq!(pieces(&rects), vec![vec![0, 2], vec![1]]);
    }

    fn area_context<'a>(grid: &'a Grid, rules: &'a RouteRules, fixed: &'a ShapeIndex, history: &'a [f64]) -> Context<'a> {
        Context { grid, rules, fixed, routed: ShapeIndex::new(Vec::new()), history, present: 1.0 }
    }

    fn pad(rect: Rect) -> Footprint {
        Footprint { layer: Layer::Metal1, rect, kind: Kind::Pad, nodes: Vec::new() }
    }

    #[test]
    fn a_piece_just_under_the_least_area_is_lengthened_and_one_at_it_is_not() {
        let grid = small_grid();
        let history = vec![0.0; grid.len()];
        let fixed = ShapeIndex::new(Vec::new());
        let mut rules = rules(4);
        rules.min_area = [0, 10_000, 0];
        let context = area_context(&grid, &rules, &fixed, &history);
        let mut at_limit = vec![pad(Rect::new(0, 0, 100, 100))];
        fix_areas(&context, 0, &mut at_limit, &[]);
        assert_eq!(at_limit.len(), 1);
        rules.min_area = [0, 10_001, 0];
        let context = area_context(&grid, &rules, &fixed, &history);
        let mut under = vec![pad(Rect::new(0, 0, 100, 100))];
        fix_areas(&context, 0, &mut under, &[]);
        assert_eq!(under.len(), 2);
        assert_eq!(under[1].rect, Rect::new(0, 100, 100, 105));
    }

    #[test]
    fn growth_past_what_the_piece_already_covers_reaches_the_area() {
        // A wide pad covers the owner wire and stands 55 nm past its ends, as a Via1 pad past a
        // contact strip does, so growth from the wire's own edge first adds nothing
        let grid = small_grid();
        let history = vec![0.0; grid.len()];
        let fixed = ShapeIndex::new(Vec::new());
        let mut rules = rules(4);
        rules.min_area = [0, 50_000, 0];
        let context = area_context(&grid, &rules, &fixed, &history);
        let wire = Footprint { kind: Kind::Wire, ..pad(Rect::new(0, 55, 100, 155)) };
        let mut shapes = vec![wire, pad(Rect::new(-50, 0, 150, 210))];
        fix_areas(&context, 0, &mut shapes, &[]);
        let area = |shapes: &[Footprint]| union_area(&shapes.iter().map(|shape| shape.rect).collect::<Vec<_>>());
        assert_eq!(shapes[2].rect, Rect::new(0, 155, 100, 290));
        assert_eq!(area(&shapes), 50_000);
    }

    #[test]
    fn a_short_piece_grows_away_from_another_net_in_both_places() {
        let grid = small_grid();
        let history = vec![0.0; grid.len()];
        let mut rules = rules(4);
        rules.min_area = [0, 20_000, 0];
        for (other, expected) in [(Rect::new(0, 150, 100, 250), Rect::new(0, -100, 100, 0)), (Rect::new(0, -150, 100, -50), Rect::new(0, 100, 100, 200))] {
            let fixed = ShapeIndex::new(vec![(1, Footprint { layer: Layer::Metal1, rect: other, kind: Kind::Fixed, nodes: Vec::new() })]);
            let context = area_context(&grid, &rules, &fixed, &history);
            let mut shapes = vec![pad(Rect::new(0, 0, 100, 100))];
            fix_areas(&context, 0, &mut shapes, &[]);
            assert_eq!(shapes[1].rect, expected, "beside {other:?}");
        }
    }

    /// Turns along the search's path from the lower left to the upper right
    /// corner, where history makes both L-shaped paths dearer by 0.5.
    fn turns_with(turn_cost: f64) -> usize {
        let grid = small_grid();
        let mut rules = rules(4);
        rules.turn_cost = turn_cost;
        let mut history = vec![0.0; grid.len()];
        history[grid.node(Plane::Metal1, 0, 2).unwrap()] = 0.5;
        history[grid.node(Plane::Metal1, 2, 0).unwrap()] = 0.5;
        let fixed = ShapeIndex::new(Vec::new());
        let context = area_context(&grid, &rules, &fixed, &history);
        let start = HashSet::from([grid.node(Plane::Metal1, 0, 0).unwrap()]);
        let target = HashMap::from([(grid.node(Plane::Metal1, 2, 2).unwrap(), 0.0)]);
        let path = context.search(0, &start, &target).unwrap();
        let across: Vec<bool> = path.windows(2).map(|pair| grid.coords(pair[0].0).1 == grid.coords(pair[1].0).1).collect();
        across.windows(2).filter(|pair| pair[0] != pair[1]).count()
    }

    #[test]
    fn a_turn_cost_keeps_a_route_from_stepping_in_a_staircase() {
        assert_eq!(turns_with(0.0), 3);
        assert_eq!(turns_with(2.0), 1);
    }

    #[test]
    fn a_pin_slot_next_to_another_net_is_passed_over() {
        let grid = small_grid();
        let node = |row, column| grid.node(Plane::Metal1, row, column).unwrap();
        // Both slots reach right towards column 2, where B runs from row 0 to row 1 only
        let slot = |row: usize| Slot { nodes: vec![node(row, 1)], rect: Rect::new(950, row as i64 * 1000 - 50, 1960, row as i64 * 1000 + 50) };
        let wire = net(&grid, "B", [(0, 2), (1, 2)]);
        let pin = NetSpec {
            name: "A".to_string(),
            clock: false,
            terminals: vec![Terminal::AnyOf(vec![node(1, 1)]), Terminal::Slots(vec![slot(0), slot(2)])],
            fixed: Vec::new(),
        };
        let routing = route(&grid, &rules(4), &[wire, pin]).unwrap();
        assert_eq!(routing.iterations, 1);
        assert_eq!(routing.nets[1].slot.as_ref().unwrap().nodes, vec![node(2, 1)]);
    }

    #[test]
    fn contested_node_is_resolved_by_rerouting() {
        let grid = small_grid();
        let nets = vec![net(&grid, "A", [(1, 0), (1, 2)]), net(&grid, "B", [(0, 1), (1, 1)])];
        let routing = route(&grid, &rules(10), &nets).expect("resolvable");
        assert!(routing.iterations > 1, "the first pass must have collided");
        let middle = grid.node(Plane::Metal1, 1, 1).unwrap();
        assert!(routing.nets[0].edges.iter().all(|&(a, b)| a != middle && b != middle));
    }

    #[test]
    fn crossing_nets_stop_at_the_iteration_limit() {
        let grid = small_grid();
        let nets = vec![net(&grid, "A", [(1, 0), (1, 2)]), net(&grid, "B", [(0, 1), (2, 1)])];
        let failure = route(&grid, &rules(4), &nets).expect_err("the nets must cross");
        assert!(failure.message.contains("did not converge after 4 iterations"), "{}", failure.message);
        assert!(failure.message.contains("Metal1 node at ("), "{}", failure.message);
        let middle = grid.node(Plane::Metal1, 1, 1).unwrap();
        let contest = failure.contests.iter().find(|contest| contest.node == middle).expect("the middle node is contested");
        let claims: Vec<(&str, Mechanism)> = contest.claims.iter().map(|(name, mechanism)| (name.as_str(), *mechanism)).collect();
        assert_eq!(claims, [("A", Mechanism::Wire), ("B", Mechanism::Wire)]);
        assert_eq!(failure.iterations, 4);
    }

    #[test]
    fn a_via_pad_beside_a_wire_claims_by_its_keep_out() {
        let grid = small_grid();
        let node = |row, column| grid.node(Plane::Metal1, row, column).unwrap();
        let nets = vec![net(&grid, "A", [(0, 0), (0, 1)]), net(&grid, "B", [(1, 1), (1, 1)])];
        let a = Footprint { nodes: vec![node(0, 0), node(0, 1)], ..wire(Rect::new(0, -50, 1000, 50)) };
        let b = Footprint { kind: Kind::Pad, nodes: vec![node(1, 1)], ..wire(Rect::new(950, 70, 1050, 170)) };
        let routes = vec![
            NetRoute { footprints: vec![a], ..NetRoute::default() },
            NetRoute { footprints: vec![b], ..NetRoute::default() },
        ];
        let found = contests(&rules(4), &nets, &routes, &[]).unwrap();
        let claims = |node: Node| {
            let contest = found.iter().find(|contest| contest.node == node).expect("contested");
            contest.claims.iter().map(|(name, mechanism)| (name.as_str(), *mechanism)).collect::<Vec<_>>()
        };
        assert_eq!(claims(node(0, 0)), [("A", Mechanism::Wire), ("B", Mechanism::ViaPad)]);
        assert_eq!(claims(node(1, 1)), [("A", Mechanism::Spacing), ("B", Mechanism::Wire)]);
    }

    #[test]
    fn terminals_without_a_node_are_refused_before_routing() {
        let grid = small_grid();
        let mut a = net(&grid, "A", [(0, 0), (0, 2)]);
        a.terminals.push(Terminal::AnyOf(Vec::new()));
        let mut b = net(&grid, "B", [(2, 0), (2, 2)]);
        b.terminals.push(Terminal::Slots(Vec::new()));
        let failure = route(&grid, &rules(4), &[a, b]).expect_err("two terminals have no node");
        assert_eq!(
            failure.unreached,
            [
                Unreached { net: "A".to_string(), terminal: 3, pin: false },
                Unreached { net: "B".to_string(), terminal: 3, pin: true }
            ]
        );
        assert_eq!(failure.message, "net A: terminal 3 has no grid node; net B: terminal 3 has no open pin slot");
        assert_eq!(failure.iterations, 0);
        assert!(failure.contests.is_empty());
    }

    #[test]
    fn a_pin_whose_every_slot_is_blocked_is_unreached() {
        let grid = small_grid();
        let node = |row, column| grid.node(Plane::Metal1, row, column).unwrap();
        let slot = Slot { nodes: vec![node(0, 1), node(1, 1)], rect: Rect::new(950, -50, 1050, 1050) };
        let mut a = net(&grid, "A", [(0, 0), (2, 0)]);
        a.terminals.push(Terminal::Slots(vec![slot.clone()]));
        let mut b = net(&grid, "B", [(2, 2), (1, 2)]);
        b.fixed.push((Layer::Metal1, Rect::new(1100, 400, 1200, 600)));
        let failure = route(&grid, &rules(4), &[a.clone(), b.clone()]).expect_err("the slot is within spacing of B");
        assert_eq!(failure.unreached, [Unreached { net: "A".to_string(), terminal: 3, pin: true }]);

        // The same shape one spacing away leaves the slot open
        b.fixed[0].1 = Rect::new(1150, 400, 1250, 600);
        route(&grid, &rules(4), &[a, b]).expect("the slot is open");
    }

    #[test]
    fn clock_nets_are_routed_first() {
        let grid = small_grid();
        let mut nets = vec![net(&grid, "A", [(0, 0), (0, 2)]), net(&grid, "CLK", [(2, 0), (2, 2)]), net(&grid, "B", [(1, 0), (1, 2)])];
        nets[1].clock = true;
        assert_eq!(order(&nets), [1, 0, 2]);
    }

    #[test]
    fn unreachable_terminal_fails_at_once() {
        let mut grid = Grid::new(vec![0, 1000, 2000], vec![ColumnKind::default(); 3], vec![0]);
        grid.set(Plane::Metal1, 0, 0);
        grid.set(Plane::Metal1, 0, 2);
        let nets = vec![net(&grid, "A", [(0, 0), (0, 2)])];
        let failure = route(&grid, &rules(4), &nets).expect_err("no path");
        assert!(failure.message.contains("net A cannot reach terminal 2"), "{}", failure.message);
    }
}
