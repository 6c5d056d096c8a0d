// ============================================================================
// place.rs : Euler-path column order, mixed gate pitch, x positions
// ============================================================================

use std::collections::BTreeMap;

use crate::netlist::{Polarity, Subckt};
use crate::tech::Template;

/// Pairs up to this count are ordered by trying every permutation.
pub const EXHAUSTIVE_PAIRS: usize = 8;
pub const SEED: u64 = 1;
pub const RESTARTS: usize = 64;
/// Placements that the generator routes, best first, before it refuses a cell.
pub const PLACEMENTS: usize = 6;

/// One finger of a device, drawn as one gate over its own width.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finger {
    pub device: String,
    pub polarity: Polarity,
    pub gate: String,
    pub source: String,
    pub drain: String,
    pub width: i64,
    pub length: i64,
}

/// An N and a P finger on one gate net, placed in one gate column.
#[derive(Clone, Debug)]
pub struct Pair {
    pub gate: String,
    pub n: Option<Finger>,
    pub p: Option<Finger>,
}

impl Pair {
    fn side(&self, polarity: Polarity) -> Option<&Finger> {
        match polarity {
            Polarity::N => self.n.as_ref(),
            Polarity::P => self.p.as_ref(),
        }
    }
}

#[derive(Clone, Debug)]
pub struct GateColumn {
    pub x: i64,
    pub net: String,
    pub n: Option<Finger>,
    pub p: Option<Finger>,
    pub clock: bool,
}

/// A contacted source or drain: one contact stack on one side.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Contact {
    pub x: i64,
    pub polarity: Polarity,
    pub net: String,
    pub activ: (i64, i64),
}

/// A continuous active region of one polarity.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Run {
    pub polarity: Polarity,
    pub x0: i64,
    pub x1: i64,
    pub y0: i64,
    pub y1: i64,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Search {
    Exhaustive,
    Restarts { seed: u64, restarts: usize },
}

/// Columns keep their own x positions, because a shared, uncontacted
/// diffusion sits closer than a contacted one.
#[derive(Clone, Debug)]
pub struct Placement {
    pub width: i64,
    pub gates: Vec<GateColumn>,
    pub contacts: Vec<Contact>,
    pub runs: Vec<Run>,
    pub pitches: Vec<i64>,
    pub breaks: usize,
    pub search: Search,
    /// 1 for the fingers paired in netlist order, 2 for the other pairing
    pub pairing: usize,
}

/// A finger's active sits at the rail side of its band, so that narrow
/// devices leave the middle of the row to the routing.
pub fn activ_span(template: &Template, polarity: Polarity, width: i64) -> (i64, i64) {
    match polarity {
        Polarity::N => (template.nmos_band.0, template.nmos_band.0 + width),
        Polarity::P => (template.pmos_band.1 - width, template.pmos_band.1),
    }
}

fn round_up(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step) * step
}

// ---------------------------------------------------------------- fingers and pairs

/// Splits each device into its fingers, alternating source and drain, so
/// that neighbouring fingers of one device can share a diffusion.
pub fn fingers(subckt: &Subckt, template: &Template) -> Result<Vec<Finger>, String> {
    let mut result = Vec::new();
    for device in &subckt.devices {
        let count = device.fingers as i64;
        if device.width % (count * template.grid) != 0 {
            return Err(format!(
                "{}:{}: w = {} nm does not split into {count} fingers on the {} nm grid",
                subckt.file, device.line, device.width, template.grid
            ));
        }
        // A gate longer than the tap distance fits in no row cell, and is refused before a grid is built for it
        if device.length > template.tap_distance {
            return Err(format!(
                "{}:{}: l = {} nm is longer than the tap distance of {} nm, so no row cell can hold it",
                subckt.file, device.line, device.length, template.tap_distance
            ));
        }

        // Gates are centred on the grid, so a length must split into two halves on it
        if device.length % (2 * template.grid) != 0 {
            return Err(format!(
                "{}:{}: l = {} nm cannot be drawn; a gate centred on the {} nm grid needs a length in steps of {} nm",
                subckt.file,
                device.line,
                device.length,
                template.grid,
                2 * template.grid
            ));
        }
        let width = device.width / count;
        let band = match device.polarity {
            Polarity::N => template.nmos_band,
            Polarity::P => template.pmos_band,
        };
        if width > band.1 - band.0 {
            return Err(format!(
                "{}:{}: {} has fingers of {width} nm, over its band of {} nm; raise ng",
                subckt.file,
                device.line,
                device.name,
                band.1 - band.0
            ));
        }
        for index in 0..count {
            let (source, drain) = if index % 2 == 0 { (&device.source, &device.drain) } else { (&device.drain, &device.source) };
            result.push(Finger {
                device: if count == 1 { device.name.clone() } else { format!("{}.{}", device.name, index + 1) },
                polarity: device.polarity,
                gate: device.gate.clone(),
                source: source.clone(),
                drain: drain.clone(),
                width,
                length: device.length,
            });
        }
    }
    Ok(result)
}

/// Pairs each N finger with the next unused P finger of the same gate net,
/// in netlist order. A finger with no partner has a column of its own.
pub fn pairs(fingers: &[Finger]) -> Vec<Pair> {
    let mut used = vec![false; fingers.len()];
    let mut result = Vec::new();
    for (index, finger) in fingers.iter().enumerate() {
        if used[index] {
            continue;
        }
        used[index] = true;
        let partner = (index + 1..fingers.len())
            .find(|&other| !used[other] && fingers[other].polarity != finger.polarity && fingers[other].gate == finger.gate);
        let partner = partner.map(|other| {
            used[other] = true;
            fingers[other].clone()
        });
        let (n, p) = match finger.polarity {
            Polarity::N => (Some(finger.clone()), partner),
            Polarity::P => (partner, Some(finger.clone())),
        };
        result.push(Pair { gate: finger.gate.clone(), n, p });
    }
    result
}

/// The other pairing: each N finger takes the last unused P finger of its
/// gate net, so that gates with several fingers meet other partners.
pub fn pairs_reversed(fingers: &[Finger]) -> Vec<Pair> {
    let mut used = vec![false; fingers.len()];
    let mut result = Vec::new();
    for (index, finger) in fingers.iter().enumerate() {
        if used[index] || finger.polarity != Polarity::N {
            continue;
        }
        used[index] = true;
        let partner = (0..fingers.len())
            .rev()
            .find(|&other| !used[other] && fingers[other].polarity == Polarity::P && fingers[other].gate == finger.gate);
        let partner = partner.map(|other| {
            used[other] = true;
            fingers[other].clone()
        });
        result.push(Pair { gate: finger.gate.clone(), n: Some(finger.clone()), p: partner });
    }
    for (index, finger) in fingers.iter().enumerate() {
        if !used[index] {
            result.push(Pair { gate: finger.gate.clone(), n: None, p: Some(finger.clone()) });
        }
    }
    result
}

// ---------------------------------------------------------------- gaps between columns

/// Distances that set the gate pitch, in nm.
#[derive(Clone, Copy, Debug)]
pub struct Pitches {
    pub contacted: i64,
    pub shared: i64,
    pub poly: i64,
    /// Gate centre to the end of a contacted active
    pub end: i64,
    pub activ_space: i64,
    /// Gate centre to a neighbouring active on a side where it has no device
    pub open: i64,
    /// The widest N and P device whose active ends Gat.d short of where the
    /// poly of a column without a device on that side can reach, so that
    /// such a column may stand at the contacted pitch beside it
    pub clear_n: i64,
    pub clear_p: i64,
    pub gate_length: i64,
}

impl Pitches {
    pub fn from_template(template: &Template) -> Pitches {
        let contact_to_gate = template.cont / 2 + template.cont_to_gate + template.gate_length / 2;
        let edge_to_contact = template.cont_in_activ + template.cont / 2;
        let end = contact_to_gate + edge_to_contact;
        Pitches {
            contacted: template.contacted_pitch,
            shared: template.shared_pitch,
            poly: template.gate_length + template.poly_space,
            end,
            activ_space: template.activ_space,
            open: end + template.poly_to_activ + template.gate_length / 2,
            clear_n: clear(template.nmos_band, template),
            clear_p: clear(template.pmos_band, template),
            gate_length: template.gate_length,
        }
    }
}

/// A column with no device on a side routes its poly no closer to that side's
/// rail than the band's inner edge, less half the widest gate, so a device up
/// to this width keeps Gat.d from that poly whatever their x.
fn clear(band: (i64, i64), template: &Template) -> i64 {
    band.1 - band.0 - template.gate_length / 2 - template.poly_to_activ
}

/// One side of a column after orientation, with nets as numbers.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Side {
    left: usize,
    right: usize,
    width: i64,
}

/// What lies between two neighbouring gates on one side.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Gap {
    Shared { contacted: bool },
    Break,
    /// A device beside a column without one on this side, and its width
    Open { width: i64 },
    Empty,
}

struct Problem {
    pitches: Pitches,
    /// sides[pair][flip] for N and P; flip 1 swaps left and right
    n: Vec<Option<[Side; 2]>>,
    p: Vec<Option<[Side; 2]>>,
    /// Nets that may sit in an uncontacted shared diffusion
    internal: Vec<bool>,
    /// Net numbers of each pair's gate, for the wire estimate
    gate_net: Vec<usize>,
    /// Nets that reach their rail inside the column and cross no gap
    rail: Vec<bool>,
}

fn gap(a: Option<Side>, b: Option<Side>, internal: &[bool]) -> Gap {
    match (a, b) {
        (Some(a), Some(b)) if a.right == b.left && a.width == b.width => Gap::Shared { contacted: !internal[a.right] },
        (Some(_), Some(_)) => Gap::Break,
        (Some(side), None) | (None, Some(side)) => Gap::Open { width: side.width },
        (None, None) => Gap::Empty,
    }
}

fn gap_pitch(gap: Gap, pitches: &Pitches, clear: i64) -> i64 {
    match gap {
        Gap::Shared { contacted: true } => pitches.contacted,
        Gap::Shared { contacted: false } => pitches.shared,
        Gap::Break => 2 * pitches.end + pitches.activ_space,
        Gap::Open { width } if width <= clear => pitches.contacted,
        Gap::Open { .. } => pitches.open,
        Gap::Empty => 0,
    }
}

/// A new run starts on a side where the previous column has no device or breaks.
fn starts_run(gap: Gap, present: bool) -> usize {
    match gap {
        Gap::Break => 1,
        Gap::Open { .. } if present => 1,
        _ => 0,
    }
}

fn flips(options: &Option<[Side; 2]>) -> Vec<(usize, Option<Side>)> {
    match options {
        Some(sides) if sides[0] == sides[1] => vec![(0, Some(sides[0]))],
        Some(sides) => vec![(0, Some(sides[0])), (1, Some(sides[1]))],
        None => vec![(0, None)],
    }
}

impl Problem {
    fn new(pairs: &[Pair], subckt: &Subckt, mut pitches: Pitches) -> Problem {
        // Routed poly is no wider than its column's shortest gate, so a longer gate reaches further
        let longest = pairs.iter().flat_map(|pair| [&pair.n, &pair.p]).flatten().map(|finger| finger.length).max().unwrap_or(0);
        let reach = (longest - pitches.gate_length).max(0) / 2;
        pitches.clear_n -= reach;
        pitches.clear_p -= reach;

        let mut names: BTreeMap<String, usize> = BTreeMap::new();
        let mut number = |name: &str| {
            let next = names.len();
            *names.entry(name.to_string()).or_insert(next)
        };
        let mut n = Vec::new();
        let mut p = Vec::new();
        let mut gate_net = Vec::new();
        for pair in pairs {
            gate_net.push(number(&pair.gate));
            for (polarity, list) in [(Polarity::N, &mut n), (Polarity::P, &mut p)] {
                list.push(pair.side(polarity).map(|finger| {
                    let source = number(&finger.source);
                    let drain = number(&finger.drain);
                    [Side { left: source, right: drain, width: finger.width }, Side { left: drain, right: source, width: finger.width }]
                }));
            }
        }

        // An internal net is no port and no gate, and has exactly two diffusion ends on one side
        let mut internal = vec![false; names.len()];
        for (name, &index) in &names {
            if subckt.is_port(name) || pairs.iter().any(|pair| &pair.gate == name) {
                continue;
            }
            let mut ends: BTreeMap<Polarity, usize> = BTreeMap::new();
            for pair in pairs {
                for polarity in [Polarity::N, Polarity::P] {
                    if let Some(finger) = pair.side(polarity) {
                        let count = [&finger.source, &finger.drain].iter().filter(|net| **net == name).count();
                        *ends.entry(polarity).or_default() += count;
                    }
                }
            }
            let sides: Vec<usize> = ends.values().copied().filter(|&count| count > 0).collect();
            internal[index] = sides == [2];
        }
        let mut rail = vec![false; names.len()];
        for name in ["VDD", "VSS"] {
            if let Some(&index) = names.get(name) {
                rail[index] = true;
            }
        }
        Problem { pitches, n, p, internal, gate_net, rail }
    }

    fn sides_present(&self) -> usize {
        self.n.iter().any(Option::is_some) as usize + self.p.iter().any(Option::is_some) as usize
    }
}

/// An order of the pairs with the flip of each side that makes it best.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Arrangement {
    pub order: Vec<usize>,
    pub flips: Vec<(usize, usize)>,
    pub breaks: usize,
    pub extent: i64,
    pub cut: usize,
    pub wire: i64,
}

impl Arrangement {
    /// Fewest breaks first, then the narrowest, then the fewest nets across
    /// the busiest gap, then the shortest wiring.
    fn quality(&self) -> (usize, i64, usize, i64) {
        (self.breaks, self.extent, self.cut, self.wire)
    }
}

/// Arrangements best first, whatever their order; equal ones by their order
/// of pairs, so that the ranking repeats exactly.
pub fn rank(mut candidates: Vec<Arrangement>) -> Vec<Arrangement> {
    candidates.sort_by(|a, b| (a.quality(), &a.order).cmp(&(b.quality(), &b.order)));
    candidates
}

/// Least breaks and then least extent over every flip of one order, by
/// dynamic programming over the columns.
fn evaluate(problem: &Problem, order: &[usize]) -> Arrangement {
    let pitches = &problem.pitches;
    type State = ((usize, i64), Vec<(usize, usize)>);
    let mut states: Vec<(usize, usize, Option<Side>, Option<Side>, State)> = Vec::new();
    let first = order[0];
    for (flip_n, side_n) in flips(&problem.n[first]) {
        for (flip_p, side_p) in flips(&problem.p[first]) {
            let runs = side_n.is_some() as usize + side_p.is_some() as usize;
            states.push((flip_n, flip_p, side_n, side_p, ((runs, 2 * pitches.end), vec![(flip_n, flip_p)])));
        }
    }
    for &pair in &order[1..] {
        let mut next: Vec<(usize, usize, Option<Side>, Option<Side>, State)> = Vec::new();
        for (flip_n, side_n) in flips(&problem.n[pair]) {
            for (flip_p, side_p) in flips(&problem.p[pair]) {
                let mut best: Option<State> = None;
                for (_, _, previous_n, previous_p, (cost, path)) in &states {
                    let gap_n = gap(*previous_n, side_n, &problem.internal);
                    let gap_p = gap(*previous_p, side_p, &problem.internal);
                    let runs = starts_run(gap_n, side_n.is_some()) + starts_run(gap_p, side_p.is_some());
                    let pitch = gap_pitch(gap_n, pitches, pitches.clear_n).max(gap_pitch(gap_p, pitches, pitches.clear_p)).max(pitches.poly);
                    let total = (cost.0 + runs, cost.1 + pitch);
                    if best.as_ref().is_none_or(|(known, _)| total < *known) {
                        let mut path = path.clone();
                        path.push((flip_n, flip_p));
                        best = Some((total, path));
                    }
                }
                next.push((flip_n, flip_p, side_n, side_p, best.expect("a previous state")));
            }
        }
        states = next;
    }
    let (_, _, _, _, ((runs, extent), flips)) =
        states.into_iter().min_by(|a, b| (a.4 .0, &a.4 .1).cmp(&(b.4 .0, &b.4 .1))).expect("at least one state");
    let mut arrangement =
        Arrangement { order: order.to_vec(), flips, breaks: runs.saturating_sub(problem.sides_present()), extent, cut: 0, wire: 0 };
    (arrangement.cut, arrangement.wire) = wiring(problem, &arrangement);
    arrangement
}

/// The most signal nets that cross one gap between columns, and the sum over
/// nets of the distance between their first and last column, in column
/// positions, as tie-breaks for routability.
fn wiring(problem: &Problem, arrangement: &Arrangement) -> (usize, i64) {
    let mut span: BTreeMap<usize, (i64, i64)> = BTreeMap::new();
    let mut touch = |net: usize, position: i64| {
        let entry = span.entry(net).or_insert((position, position));
        entry.0 = entry.0.min(position);
        entry.1 = entry.1.max(position);
    };
    for (position, (&pair, &(flip_n, flip_p))) in arrangement.order.iter().zip(&arrangement.flips).enumerate() {
        let position = position as i64;
        touch(problem.gate_net[pair], position);
        for (options, flip) in [(&problem.n[pair], flip_n), (&problem.p[pair], flip_p)] {
            if let Some(sides) = options {
                if !problem.internal[sides[flip].left] {
                    touch(sides[flip].left, position);
                }
                if !problem.internal[sides[flip].right] {
                    touch(sides[flip].right, position);
                }
            }
        }
    }
    let mut crossing = vec![0; arrangement.order.len()];
    for (&net, &(low, high)) in &span {
        if !problem.rail[net] {
            for gap in low..high {
                crossing[gap as usize] += 1;
            }
        }
    }
    (crossing.into_iter().max().unwrap_or(0), span.values().map(|(low, high)| high - low).sum())
}

// ---------------------------------------------------------------- order search

/// A small fixed-seed generator (SplitMix64), so restarts repeat exactly.
struct Random(u64);

impl Random {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    fn below(&mut self, limit: usize) -> usize {
        (self.next() % limit as u64) as usize
    }
}

fn next_permutation(order: &mut [usize]) -> bool {
    let Some(pivot) = (1..order.len()).rev().find(|&i| order[i - 1] < order[i]) else { return false };
    let swap = (pivot..order.len()).rev().find(|&j| order[j] > order[pivot - 1]).unwrap();
    order.swap(pivot - 1, swap);
    order[pivot..].reverse();
    true
}

/// Every order but mirrored ones, best first.
fn exhaustive(problem: &Problem, count: usize) -> Vec<Arrangement> {
    let mut order: Vec<usize> = (0..count).collect();
    let mut candidates = Vec::new();
    loop {
        // A reversed order is the same row mirrored, so only one of the two is tried
        if count < 2 || order[0] < order[count - 1] {
            candidates.push(evaluate(problem, &order));
        }
        if !next_permutation(&mut order) {
            break;
        }
    }
    rank(candidates)
}

/// Random orders improved by moving one pair at a time; the end point of
/// every restart, best first.
fn restarts(problem: &Problem, count: usize, seed: u64, restarts: usize) -> Vec<Arrangement> {
    let mut random = Random(seed);
    let mut candidates: Vec<Arrangement> = Vec::new();
    for _ in 0..restarts {
        let mut order: Vec<usize> = (0..count).collect();
        for i in (1..count).rev() {
            order.swap(i, random.below(i + 1));
        }
        let mut current = evaluate(problem, &order);
        loop {
            let mut improved = false;
            for from in 0..count {
                for to in 0..count {
                    if from == to {
                        continue;
                    }
                    let mut moved = current.order.clone();
                    let pair = moved.remove(from);
                    moved.insert(to, pair);
                    let candidate = evaluate(problem, &moved);
                    if (candidate.quality(), &candidate.order) < (current.quality(), &current.order) {
                        current = candidate;
                        improved = true;
                    }
                }
            }
            if !improved {
                break;
            }
        }
        candidates.push(current);
    }
    rank(candidates)
}

/// The best flips and the cost of one given order.
pub fn score(pairs: &[Pair], subckt: &Subckt, pitches: Pitches, order: &[usize]) -> Arrangement {
    evaluate(&Problem::new(pairs, subckt, pitches), order)
}

/// Orders of the pairs, best first: exhaustive up to EXHAUSTIVE_PAIRS, else restarts.
fn ranked(problem: &Problem, count: usize) -> (Vec<Arrangement>, Search) {
    if count <= EXHAUSTIVE_PAIRS {
        (exhaustive(problem, count), Search::Exhaustive)
    } else {
        (restarts(problem, count, SEED, RESTARTS), Search::Restarts { seed: SEED, restarts: RESTARTS })
    }
}

/// The order of the pairs: exhaustive up to EXHAUSTIVE_PAIRS, else restarts.
pub fn arrange(pairs: &[Pair], subckt: &Subckt, pitches: Pitches) -> (Arrangement, Search) {
    let (candidates, search) = ranked(&Problem::new(pairs, subckt, pitches), pairs.len());
    (candidates.into_iter().next().expect("at least one order"), search)
}

// ---------------------------------------------------------------- placement

/// The best placement of the search.
pub fn place(subckt: &Subckt, template: &Template, clock_nets: &[String]) -> Result<Placement, String> {
    Ok(placements(subckt, template, clock_nets, 1)?.remove(0))
}

/// Up to `limit` placements in the placer's order: both pairings of the
/// fingers ranked together by breaks, extent, crossing nets and wiring,
/// the netlist's pairing first on a tie. Placements that draw the same
/// columns, or their mirror image, count once.
pub fn placements(subckt: &Subckt, template: &Template, clock_nets: &[String], limit: usize) -> Result<Vec<Placement>, String> {
    let fingers = fingers(subckt, template)?;
    if fingers.is_empty() {
        return Err(format!("{}: {} has no devices to place", subckt.file, subckt.name));
    }
    let pitches = Pitches::from_template(template);
    let pairings = [pairs(&fingers), pairs_reversed(&fingers)];
    let mut candidates: Vec<(usize, Arrangement, Search)> = Vec::new();
    for (pairing, pairs) in pairings.iter().enumerate() {
        let (ranked, search) = ranked(&Problem::new(pairs, subckt, pitches), pairs.len());
        candidates.extend(ranked.into_iter().map(|arrangement| (pairing, arrangement, search.clone())));
    }
    candidates.sort_by(|(pairing_a, a, _), (pairing_b, b, _)| (a.quality(), pairing_a).cmp(&(b.quality(), pairing_b)));

    // A placement wider than the tap distance would leave its middle too far from the ties of LU.a and LU.b
    let mut result: Vec<Placement> = Vec::new();
    let mut seen = std::collections::BTreeSet::new();
    let mut narrowest = i64::MAX;
    for (pairing, arrangement, search) in candidates {
        let placement = build(&pairings[pairing], subckt, template, clock_nets, pitches, &arrangement, search, pairing + 1);
        narrowest = narrowest.min(placement.width);
        if placement.width <= template.tap_distance && seen.insert(signature(&placement)) {
            result.push(placement);
            if result.len() == limit {
                break;
            }
        }
    }
    if result.is_empty() {
        let longest = subckt.devices.iter().max_by_key(|device| (device.length, std::cmp::Reverse(device.line))).expect("devices to place");
        return Err(format!(
            "{}:{}: the narrowest placement is {} nm wide, over the tap distance of {} nm; the longest gate is {} at l = {} nm",
            subckt.file, longest.line, narrowest, template.tap_distance, longest.name, longest.length
        ));
    }
    Ok(result)
}

/// Each column as its gate net and the source and drain of its N and P
/// sides, as `detox why` lists a placement: A(Y|VSS,VDD|Y).
pub fn columns(placement: &Placement) -> String {
    let side = |finger: &Option<Finger>| finger.as_ref().map_or("-".to_string(), |f| format!("{}|{}", f.source, f.drain));
    placement.gates.iter().map(|gate| format!("{}({},{})", gate.net, side(&gate.n), side(&gate.p))).collect::<Vec<_>>().join(" ")
}

/// The columns of a placement as text, the same for its mirror image.
pub fn signature(placement: &Placement) -> Vec<String> {
    let side = |finger: &Option<Finger>, flip: bool| match finger {
        Some(f) if flip => format!("{}|{}|{}|{}", f.drain, f.source, f.width, f.length),
        Some(f) => format!("{}|{}|{}|{}", f.source, f.drain, f.width, f.length),
        None => "-".to_string(),
    };
    let column = |gate: &GateColumn, flip: bool| format!("{} {} {}", gate.net, side(&gate.n, flip), side(&gate.p, flip));
    let forward: Vec<String> = placement.gates.iter().map(|gate| column(gate, false)).collect();
    let mirrored: Vec<String> = placement.gates.iter().rev().map(|gate| column(gate, true)).collect();
    forward.min(mirrored)
}

#[allow(clippy::too_many_arguments)]
fn build(
    pairs: &[Pair],
    subckt: &Subckt,
    template: &Template,
    clock_nets: &[String],
    pitches: Pitches,
    arrangement: &Arrangement,
    search: Search,
    pairing: usize,
) -> Placement {
    let problem = Problem::new(pairs, subckt, pitches);

    // Oriented sides, in column order
    let columns: Vec<(Pair, Option<Side>, Option<Side>)> = arrangement
        .order
        .iter()
        .zip(&arrangement.flips)
        .map(|(&index, &(flip_n, flip_p))| {
            let mut pair = pairs[index].clone();
            if flip_n == 1 {
                if let Some(finger) = pair.n.as_mut() {
                    std::mem::swap(&mut finger.source, &mut finger.drain);
                }
            }
            if flip_p == 1 {
                if let Some(finger) = pair.p.as_mut() {
                    std::mem::swap(&mut finger.source, &mut finger.drain);
                }
            }
            (pair, problem.n[index].map(|sides| sides[flip_n]), problem.p[index].map(|sides| sides[flip_p]))
        })
        .collect();

    // A column longer than the template's gate pushes its neighbours and its contacts out by half the excess
    let grow: Vec<i64> = columns
        .iter()
        .map(|(pair, _, _)| {
            let longest = [&pair.n, &pair.p].into_iter().flatten().map(|finger| finger.length).max().unwrap_or(template.gate_length);
            (longest - template.gate_length).max(0) / 2
        })
        .collect();

    // Gate positions from the pitch of every gap
    let mut gaps: Vec<(Gap, Gap)> = Vec::new();
    let mut pitches_used = Vec::new();
    let mut xs = vec![0];
    for (index, window) in columns.windows(2).enumerate() {
        let gap_n = gap(window[0].1, window[1].1, &problem.internal);
        let gap_p = gap(window[0].2, window[1].2, &problem.internal);
        let pitch = gap_pitch(gap_n, &pitches, problem.pitches.clear_n).max(gap_pitch(gap_p, &pitches, problem.pitches.clear_p)).max(pitches.poly) + grow[index] + grow[index + 1];
        gaps.push((gap_n, gap_p));
        pitches_used.push(pitch);
        xs.push(xs.last().unwrap() + pitch);
    }
    let last = columns.len() - 1;
    let extent = xs.last().unwrap() + 2 * pitches.end + grow[0] + grow[last];
    let width = round_up(extent + 2 * template.margin_activ, template.site_width);
    let left = ((width - extent) / 2).div_euclid(template.grid) * template.grid;
    let shift = left + pitches.end + grow[0];
    for x in &mut xs {
        *x += shift;
    }

    // Gates
    let gates: Vec<GateColumn> = columns
        .iter()
        .zip(&xs)
        .map(|((pair, _, _), &x)| GateColumn {
            x,
            net: pair.gate.clone(),
            n: pair.n.clone(),
            p: pair.p.clone(),
            clock: clock_nets.contains(&pair.gate),
        })
        .collect();

    // Runs and contacts, side by side
    let mut runs = Vec::new();
    let mut contacts = Vec::new();
    let grid = template.grid;
    for polarity in [Polarity::N, Polarity::P] {
        let finger = |index: usize| gates[index].side(polarity);
        let mut start: Option<usize> = None;
        for index in 0..gates.len() {
            let Some(current) = finger(index) else { continue };
            let joined = index > 0 && matches!(side_gap(&gaps, index - 1, polarity), Gap::Shared { .. });
            if !joined {
                start = Some(index);
                contacts.push(Contact {
                    x: gates[index].x - pitches.contacted / 2 - grow[index],
                    polarity,
                    net: current.source.clone(),
                    activ: activ_span(template, polarity, current.width),
                });
            }
            let continues = index + 1 < gates.len() && matches!(side_gap(&gaps, index, polarity), Gap::Shared { .. });
            if continues {
                if let Gap::Shared { contacted: true } = side_gap(&gaps, index, polarity) {
                    let middle = (gates[index].x + grow[index] + gates[index + 1].x - grow[index + 1]) / 2;
                    contacts.push(Contact {
                        x: middle.div_euclid(grid) * grid,
                        polarity,
                        net: current.drain.clone(),
                        activ: activ_span(template, polarity, current.width),
                    });
                }
            } else {
                contacts.push(Contact {
                    x: gates[index].x + pitches.contacted / 2 + grow[index],
                    polarity,
                    net: current.drain.clone(),
                    activ: activ_span(template, polarity, current.width),
                });
                let first = start.take().expect("a run start");
                let (y0, y1) = activ_span(template, polarity, current.width);
                runs.push(Run { polarity, x0: gates[first].x - pitches.end - grow[first], x1: gates[index].x + pitches.end + grow[index], y0, y1 });
            }
        }
    }

    Placement { width, gates, contacts, runs, pitches: pitches_used, breaks: arrangement.breaks, search, pairing }
}

fn side_gap(gaps: &[(Gap, Gap)], index: usize, polarity: Polarity) -> Gap {
    match polarity {
        Polarity::N => gaps[index].0,
        Polarity::P => gaps[index].1,
    }
}

impl GateColumn {
    pub fn side(&self, polarity: Polarity) -> Option<&Finger> {
        match polarity {
            Polarity::N => self.n.as_ref(),
            Polarity::P => self.p.as_ref(),
        }
    }
}

/// Nets of every column, for tests and reports: gate, then N and P sides.
pub fn describe(placement: &Placement) -> Vec<String> {
    let mut text = Vec::new();
    for gate in &placement.gates {
        let side = |finger: &Option<Finger>| finger.as_ref().map(|f| format!("{}|{}", f.source, f.drain)).unwrap_or_else(|| "-".to_string());
        text.push(format!("{} N {} P {}", gate.net, side(&gate.n), side(&gate.p)));
    }
    text
}
