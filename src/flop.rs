// ============================================================================
// flop.rs : clock, clear and constraint benches of a flip-flop
// ============================================================================

use crate::bench::{self, Dut, Stimulus, SLEW_SPAN};
use crate::liberty::Table;
use crate::spice::Session;

/// The roles of a rising-edge flip-flop's pins, with an active-low clear.
#[derive(Clone, Debug)]
pub struct Pins {
    pub clock: String,
    pub data: String,
    pub clear: String,
    pub q: String,
    pub q_n: String,
}

/// Edges that only prepare a state are fast and lie well before the
/// measured one, which starts at EDGE.
const PREPARE_SLEW: f64 = 50e-12;
const RELEASE: f64 = 0.3e-9;
const CAPTURE: f64 = 0.8e-9;
const CAPTURE_END: f64 = 1.6e-9;
const DATA_CHANGE: f64 = 2.0e-9;
pub const EDGE: f64 = 2.8e-9;

/// Time after the measured edge for the outputs to settle, in s, for a
/// load in F. Decks of the flip-flop stay under 20 ns.
pub fn settle(load: f64) -> f64 {
    1.5e-9 + load * 50e3
}

fn ramp_time(slew: f64) -> f64 {
    slew / SLEW_SPAN
}

/// Results of one measured edge: delay and slew of both outputs, and the
/// energy drawn from VDD over the run less that charged into a rising load.
#[derive(Clone, Copy, Debug, Default)]
pub struct Edge {
    pub q: (f64, f64),
    pub q_n: (f64, f64),
    pub energy: f64,
}

/// Tables of one output edge, slew by load, in ns and pJ.
#[derive(Clone, Debug)]
pub struct EdgeTables {
    pub delay: Table,
    pub slew: Table,
    pub energy: Table,
}

fn empty(slews: &[f64], loads: &[f64]) -> EdgeTables {
    let ns: Vec<f64> = slews.iter().map(|slew| slew * 1e9).collect();
    let pf: Vec<f64> = loads.iter().map(|load| load * 1e12).collect();
    EdgeTables { delay: Table::new(ns.clone(), pf.clone()), slew: Table::new(ns.clone(), pf.clone()), energy: Table::new(ns, pf) }
}

// ---------------------------------------------------------------- clock to output

/// The start of a measured edge in a run that begins from a stored state.
pub const START: f64 = 50e-12;

/// Stored states before a measured edge: data held at `data` with Q the
/// opposite (for the clock edge), or Q high with the clock held at `clock`
/// (for the clear). Each is written by one slow run whose end state
/// starts every run of its table.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum State {
    BeforeClock { data: bool },
    BeforeClear { clock: bool },
}

fn writing(pins: &Pins, vdd: f64, state: State) -> Stimulus {
    let high = vdd;
    let release = bench::ramp(RELEASE, PREPARE_SLEW, 0.0, high);
    let pulse = bench::ramp(CAPTURE, PREPARE_SLEW, 0.0, high);
    let pulse_back = bench::then(pulse.clone(), CAPTURE_END, PREPARE_SLEW, 0.0);
    let (clock, data) = match state {
        State::BeforeClock { data: true } => (bench::level(0.0), bench::level(high)),
        State::BeforeClock { data: false } => (pulse_back, bench::ramp(DATA_CHANGE, PREPARE_SLEW, high, 0.0)),
        State::BeforeClear { clock: true } => (pulse, bench::level(high)),
        State::BeforeClear { clock: false } => (pulse_back, bench::level(high)),
    };
    Stimulus {
        inputs: vec![(pins.clock.clone(), clock), (pins.data.clone(), data), (pins.clear.clone(), release)],
        loads: Vec::new(),
        stop: EDGE,
    }
}

/// The measured edge from a stored state: the clock rises, or the clear falls.
fn edge(pins: &Pins, vdd: f64, state: State, slew: f64, load: f64) -> Stimulus {
    let high = vdd;
    let (clock, data, clear) = match state {
        State::BeforeClock { data } => (bench::ramp(START, slew, 0.0, high), bench::level(if data { high } else { 0.0 }), bench::level(high)),
        State::BeforeClear { clock } => (bench::level(if clock { high } else { 0.0 }), bench::level(high), bench::ramp(START, slew, high, 0.0)),
    };
    Stimulus {
        inputs: vec![(pins.clock.clone(), clock), (pins.data.clone(), data), (pins.clear.clone(), clear)],
        loads: vec![(pins.q.clone(), load), (pins.q_n.clone(), load)],
        stop: START + ramp_time(slew) + settle(load),
    }
}

fn measure(data: &crate::spice::Data, pins: &Pins, related: &str, related_rising: bool, q_rising: bool, vdd: f64, load: f64, leakage: f64, stop: f64) -> Result<Edge, String> {
    let q = bench::delay_and_slew(data, related, related_rising, &pins.q, q_rising, vdd, 0.0)?;
    let q_n = bench::delay_and_slew(data, related, related_rising, &pins.q_n, !q_rising, vdd, 0.0)?;
    // One of the two outputs rises and charges its load from VDD
    let energy = bench::supply_energy(data, vdd, 0.0, stop)? - leakage * stop - load * vdd * vdd;
    Ok(Edge { q, q_n, energy })
}

/// Runs the table of one stored state and returns the edge of every point,
/// slew by load.
fn table_runs(session: &mut Session, dut: &Dut, pins: &Pins, state: State, slews: &[f64], loads: &[f64], leakage: f64, name: &str) -> Result<Vec<Edge>, String> {
    let nodeset = bench::prepare(session, dut, &format!("{name}_write"), &writing(pins, dut.vdd, state))?;
    let mut stimuli = Vec::new();
    for &slew in slews {
        for &load in loads {
            stimuli.push(edge(pins, dut.vdd, state, slew, load));
        }
    }
    let runs = bench::run_from(session, dut, name, &stimuli, &nodeset)?;
    let (related, related_rising, q_rising) = match state {
        State::BeforeClock { data } => (&pins.clock, true, data),
        State::BeforeClear { .. } => (&pins.clear, false, false),
    };
    let mut edges = Vec::new();
    for (index, run) in runs.iter().enumerate() {
        let (row, column) = (index / loads.len(), index % loads.len());
        let edge = measure(run, pins, related, related_rising, q_rising, dut.vdd, loads[column], leakage, stimuli[index].stop)
            .map_err(|error| format!("{name} at slew {:.3} ns, load {:.4} pF: {error}", slews[row] * 1e9, loads[column] * 1e12))?;
        edges.push(edge);
    }
    Ok(edges)
}

fn fill(tables: &mut [EdgeTables], edges: &[Edge], loads: usize, q_table: usize, q_n_table: usize) {
    for (index, edge) in edges.iter().enumerate() {
        let (row, column) = (index / loads, index % loads);
        for (table, (delay, slew)) in [(q_table, edge.q), (q_n_table, edge.q_n)] {
            tables[table].delay.values[row][column] = delay * 1e9;
            tables[table].slew.values[row][column] = slew * 1e9;
            tables[table].energy.values[row][column] = edge.energy * 1e12;
        }
    }
}

/// Clock-to-output tables: Q rising and Q_N falling with data high, and Q
/// falling and Q_N rising with data low. `leakage` in W is taken off the
/// energy. Returns (q rise, q fall, q_n rise, q_n fall).
pub fn clock_arcs(session: &mut Session, dut: &Dut, pins: &Pins, slews: &[f64], loads: &[f64], leakage: f64) -> Result<[EdgeTables; 4], String> {
    let mut tables = [empty(slews, loads), empty(slews, loads), empty(slews, loads), empty(slews, loads)];
    for data in [true, false] {
        let name = format!("{}_{}_to_{}_{}", dut.name, pins.clock, pins.q, if data { "rise" } else { "fall" });
        let edges = table_runs(session, dut, pins, State::BeforeClock { data }, slews, loads, leakage, &name)?;
        let (q_table, q_n_table) = if data { (0, 3) } else { (1, 2) };
        fill(&mut tables, &edges, loads.len(), q_table, q_n_table);
    }
    Ok(tables)
}

/// Clear-to-output tables (Q falling, Q_N rising), each point the slower
/// of the clock held low and held high. Returns (q fall, q_n rise).
pub fn clear_arcs(session: &mut Session, dut: &Dut, pins: &Pins, slews: &[f64], loads: &[f64], leakage: f64) -> Result<[EdgeTables; 2], String> {
    let mut best: Vec<Edge> = Vec::new();
    for clock in [false, true] {
        let name = format!("{}_{}_to_{}_clock_{}", dut.name, pins.clear, pins.q, if clock { "high" } else { "low" });
        let edges = table_runs(session, dut, pins, State::BeforeClear { clock }, slews, loads, leakage, &name)?;
        if best.is_empty() {
            best = edges;
        } else {
            for (known, edge) in best.iter_mut().zip(edges) {
                if edge.q.0 > known.q.0 {
                    *known = edge;
                }
            }
        }
    }
    let mut tables = [empty(slews, loads), empty(slews, loads)];
    fill(&mut tables, &best, loads.len(), 0, 1);
    Ok(tables)
}

// ---------------------------------------------------------------- clock alone

/// Largest excursion of a held output from its rail, as a share of vdd,
/// before a clock edge counts as moving it.
pub const HELD_SWING: f64 = 0.1;

/// Energy of clock edges that move no output, in J at each slew, each the
/// mean of data and Q held low and held high. Q and Q_N carry `load`, and
/// `leakage` in W is taken off. Returns (clock rising, clock falling).
pub fn clock_energy(session: &mut Session, dut: &Dut, pins: &Pins, slews: &[f64], load: f64, leakage: f64) -> Result<(Vec<f64>, Vec<f64>), String> {
    let mut rise = vec![0.0; slews.len()];
    let mut fall = vec![0.0; slews.len()];
    for falling in [false, true] {
        for data in [false, true] {
            let name = format!("{}_{}_{}_{}_held", dut.name, pins.clock, if falling { "fall" } else { "rise" }, if data { "high" } else { "low" });
            let stimuli: Vec<Stimulus> = slews.iter().map(|&slew| held_edge(pins, dut.vdd, data, falling, slew, load)).collect();
            let runs = bench::run(session, dut, &name, &stimuli)?;
            for (index, run) in runs.iter().enumerate() {
                let at = || format!("{name} at slew {:.3} ns", slews[index] * 1e9);
                held(run, &pins.q, data, dut.vdd, EDGE).map_err(|error| format!("{}: {error}", at()))?;
                held(run, &pins.q_n, !data, dut.vdd, EDGE).map_err(|error| format!("{}: {error}", at()))?;
                let stop = stimuli[index].stop;
                let energy = bench::supply_energy(run, dut.vdd, EDGE, stop)? - leakage * (stop - EDGE);
                let target = if falling { &mut fall } else { &mut rise };
                target[index] += energy / 2.0;
            }
        }
    }
    Ok((rise, fall))
}

/// One run that stores data in Q by a clock pulse, then moves the clock at
/// EDGE with data held. Unlike the arcs' runs it does not start from an
/// operating point, because the clock's energy depends on the charge that
/// the last edge left on the stack nodes, which an operating point resets
/// to its leakage level (5% more energy on a rising edge at the typical corner).
fn held_edge(pins: &Pins, vdd: f64, data: bool, falling: bool, slew: f64, load: f64) -> Stimulus {
    let pulse = bench::ramp(CAPTURE, PREPARE_SLEW, 0.0, vdd);
    let clock = if falling {
        bench::then(pulse, EDGE, slew, 0.0)
    } else {
        bench::then(bench::then(pulse, CAPTURE_END, PREPARE_SLEW, 0.0), EDGE, slew, vdd)
    };
    Stimulus {
        inputs: vec![
            (pins.clock.clone(), clock),
            (pins.data.clone(), bench::level(if data { vdd } else { 0.0 })),
            (pins.clear.clone(), bench::ramp(RELEASE, PREPARE_SLEW, 0.0, vdd)),
        ],
        loads: vec![(pins.q.clone(), load), (pins.q_n.clone(), load)],
        stop: EDGE + ramp_time(slew) + settle(load),
    }
}

/// Fails when an output that should hold its level leaves its rail by
/// more than HELD_SWING of vdd at any point after `from`.
pub fn held(data: &crate::spice::Data, port: &str, high: bool, vdd: f64, from: f64) -> Result<(), String> {
    let values = data.column(&format!("v({})", Dut::net(port)))?;
    let rail = if high { vdd } else { 0.0 };
    let after: Vec<f64> = data.time().iter().zip(&values).filter(|(time, _)| **time >= from).map(|(_, value)| *value).collect();
    if after.is_empty() || after.iter().any(|value| !value.is_finite()) {
        return Err(format!("{port} has no finite level after {:.3} ns", from * 1e9));
    }
    let worst = after.iter().map(|value| (value - rail).abs()).fold(0.0, f64::max);
    if worst > HELD_SWING * vdd {
        return Err(format!("{port} leaves its {} rail by {worst:.3} V, so the clock edge moved it", if high { "high" } else { "low" }));
    }
    Ok(())
}

// ---------------------------------------------------------------- constraints

/// The constraints of the flip-flop, each a search for the least time at
/// which the cell still works.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Constraint {
    /// Data rises (true) or falls before the clock edge
    Setup(bool),
    /// Data rises (true) or falls after the clock edge
    Hold(bool),
    /// Clear released before the clock edge
    Recovery,
    /// Clear released after the clock edge
    Removal,
    /// Clock high (true) or low pulse
    Width(bool),
}

impl Constraint {
    pub fn name(self) -> &'static str {
        match self {
            Constraint::Setup(true) => "setup_rise",
            Constraint::Setup(false) => "setup_fall",
            Constraint::Hold(true) => "hold_rise",
            Constraint::Hold(false) => "hold_fall",
            Constraint::Recovery => "recovery",
            Constraint::Removal => "removal",
            Constraint::Width(true) => "width_high",
            Constraint::Width(false) => "width_low",
        }
    }
}

/// Bisection steps of one search, and how far a search may widen its
/// bracket when an end does not hold.
pub const STEPS: usize = 8;
pub const WIDENINGS: usize = 3;

/// A cell works when every output that should move has passed 50% within
/// 10% more than its reference delay and ends within 10% of its rail, and
/// every output that should stand never crosses 50% of the swing.
pub const PUSH_OUT: f64 = 0.10;

/// Options of the searches: the gear method without the tight charge and
/// truncation tolerances of the arcs, because a search only decides pass
/// or fail and runs four times faster so.
const SEARCH_OPTIONS: &str = "noinit klu method=gear reltol=1e-3";

/// One search deck's waveforms and measures. Times are linear in tau:
/// the related edge's 50% point is edge + edge_per_tau x tau and the run
/// stops at stop + stop_per_tau x tau.
struct Search {
    sources: Vec<String>,
    edge: f64,
    edge_per_tau: f64,
    stop: f64,
    stop_per_tau: f64,
    /// Q moves (Some(rising)) or stands (None) after the related edge
    q_moves: Option<bool>,
    q_final_high: bool,
    reference_tau: f64,
}

fn pwl_line(port: &str, points: &[(String, f64)]) -> String {
    let text: Vec<(String, String)> = points.iter().map(|(time, value)| (time.clone(), value.to_string())).collect();
    pwl_text(port, &text)
}

/// A PWL source whose times and levels may both be expressions of tau.
fn pwl_text(port: &str, points: &[(String, String)]) -> String {
    let text: Vec<String> = points.iter().map(|(time, value)| format!("{{{time}}} {{{value}}}")).collect();
    let last = points.last().map(|point| point.1.clone()).unwrap_or_else(|| "0".to_string());
    format!("v{0} {0} 0 pwl({1} 1 {{{last}}})", Dut::net(port), text.join(" "))
}

/// A pulse from `base` to the other rail whose 50% points lie tau apart,
/// starting at `start` with ramps of `ramp`. Under a ramp's length the pulse
/// is a triangle that turns back before the rail.
fn pulse(start: f64, ramp: f64, base: f64, vdd: f64) -> Vec<(String, String)> {
    let peak = format!("min({ramp:e}, ({ramp:e} + tau) / 2)");
    let level = if base == 0.0 { format!("{vdd} * {peak} / {ramp:e}") } else { format!("{vdd} - {vdd} * {peak} / {ramp:e}") };
    vec![
        ("0".to_string(), base.to_string()),
        (format!("{start:e}"), base.to_string()),
        (format!("{start:e} + {peak}"), level.clone()),
        (format!("{start:e} + max(tau, {peak} + 1e-15)"), level),
        (format!("{start:e} + {ramp:e} + tau"), base.to_string()),
    ]
}

/// Every search deck starts as a flop in use does: a first clock pulse
/// from CAPTURE to CAPTURE_END stores the opposite of what the measured edge
/// must store (for the clear's searches while RESET_B is low), and data then
/// moves at DATA_CHANGE to its level at the measured edge. The cleared flop
/// without that pulse holds the master's stack nodes at their leakage level,
/// from which the master keeps a late rising D that a clocked flop loses.
/// Nothing measured starts before QUIET.
const QUIET: f64 = 2.5e-9;

/// Largest time, either way, that a search deck holds without its
/// constrained edge moving into the first pulse.
pub const ROOM: f64 = 3.0e-9;

/// The 50% point of the measured clock edge of a constraint search whose
/// constrained edge is a ramp of `constrained_ramp`, in s.
fn search_middle(constrained_ramp: f64) -> f64 {
    QUIET + ROOM + constrained_ramp / 2.0
}

fn search_setup(pins: &Pins, vdd: f64, constraint: Constraint, constrained_slew: f64, related_slew: f64) -> Search {
    let high = vdd;
    let rc = ramp_time(related_slew);
    let dc = ramp_time(constrained_slew);
    let fast = ramp_time(PREPARE_SLEW);
    let middle = search_middle(dc);
    let t = |value: f64| format!("{value:e}");

    // First pulse, then the measured clock edge
    let first_pulse = vec![(t(0.0), 0.0), (t(CAPTURE), 0.0), (t(CAPTURE + fast), high), (t(CAPTURE_END), high), (t(CAPTURE_END + fast), 0.0)];
    let mut clock_edge = first_pulse.clone();
    clock_edge.extend([(t(middle - rc / 2.0), 0.0), (t(middle + rc / 2.0), high)]);
    let release = vec![(t(0.0), 0.0), (t(RELEASE), 0.0), (t(RELEASE + fast), high)];

    // Data as the first pulse stores it, moved at DATA_CHANGE when the measured edge wants the other level
    let stored = |level: f64, at_edge: f64| {
        let mut points = vec![(t(0.0), level)];
        if level != at_edge {
            points.extend([(t(DATA_CHANGE), level), (t(DATA_CHANGE + fast), at_edge)]);
        }
        points
    };

    // The constrained edge's 50% lies tau before (sign -) or after (+) the clock's 50%
    let moving = |mut points: Vec<(String, f64)>, sign: &str, to: f64| {
        let from = points.last().map(|point| point.1).unwrap_or(0.0);
        points.push((format!("{middle:e} {sign} tau - {:e}", dc / 2.0), from));
        points.push((format!("{middle:e} {sign} tau + {:e}", dc / 2.0), to));
        points
    };
    let stop = middle + rc / 2.0 + settle(0.0) + 1e-9;
    let mut search = Search {
        sources: Vec::new(),
        edge: middle,
        edge_per_tau: 0.0,
        stop,
        stop_per_tau: 0.0,
        q_moves: Some(true),
        q_final_high: true,
        reference_tau: 1.5e-9,
    };
    let (clock, data, clear) = match constraint {
        // Q stored low, data rises tau before the measured edge
        Constraint::Setup(true) => (clock_edge, moving(stored(0.0, 0.0), "-", high), release),
        // Q stored high, data falls tau before the measured edge
        Constraint::Setup(false) => {
            search.q_moves = Some(false);
            search.q_final_high = false;
            search.reference_tau = 0.7e-9;
            (clock_edge, moving(stored(high, high), "-", 0.0), release)
        }
        // Q stored high, data low at the measured edge, which must store the low and keep it while data rises tau after it
        Constraint::Hold(true) => {
            search.q_moves = Some(false);
            search.q_final_high = false;
            (clock_edge, moving(stored(high, 0.0), "+", high), release)
        }
        // Q stored low, data high at the measured edge and falling tau after it
        Constraint::Hold(false) => (clock_edge, moving(stored(0.0, high), "+", 0.0), release),
        // The first pulse comes while the clear holds Q low, and the clear is released tau before the measured edge
        Constraint::Recovery => (clock_edge, stored(high, high), moving(vec![(t(0.0), 0.0)], "-", high)),
        // The same, released tau after the measured edge, so Q stays low
        Constraint::Removal => {
            search.q_moves = None;
            search.q_final_high = false;
            (clock_edge, stored(high, high), moving(vec![(t(0.0), 0.0)], "+", high))
        }
        // Q stored low, data high, and a pulse of tau from QUIET captures it at its rising edge
        Constraint::Width(true) => {
            search.edge = QUIET + rc / 2.0;
            search.stop = QUIET + rc + settle(0.0) + 1e-9;
            search.stop_per_tau = 1.0;
            search.reference_tau = 2.0e-9;
            let mut clock: Vec<(String, String)> = first_pulse.iter().map(|(time, value)| (time.clone(), value.to_string())).collect();
            clock.extend(pulse(QUIET, rc, 0.0, high).into_iter().skip(1));
            search.sources = vec![pwl_text(&pins.clock, &clock), pwl_line(&pins.data, &stored(0.0, high)), pwl_line(&pins.clear, &release)];
            return search;
        }
        // Q stored low by a rising edge that leaves the clock high, data high, and the master takes it
        // in a low pulse of tau from QUIET, whose rising end moves Q
        Constraint::Width(false) => {
            search.edge = QUIET + rc / 2.0;
            search.edge_per_tau = 1.0;
            search.stop = QUIET + rc + settle(0.0) + 1e-9;
            search.stop_per_tau = 1.0;
            search.reference_tau = 2.0e-9;
            let mut clock = vec![(t(0.0), "0".to_string()), (t(CAPTURE), "0".to_string()), (t(CAPTURE + fast), high.to_string())];
            clock.extend(pulse(QUIET, rc, high, high).into_iter().skip(1));
            search.sources = vec![pwl_text(&pins.clock, &clock), pwl_line(&pins.data, &stored(0.0, high)), pwl_line(&pins.clear, &release)];
            return search;
        }
    };
    search.sources = vec![pwl_line(&pins.clock, &clock), pwl_line(&pins.data, &data), pwl_line(&pins.clear, &clear)];
    search
}

/// Searches one constraint at one pair of slews in one ngspice session:
/// a reference run at a generous time, both ends of the bracket, then
/// STEPS bisections. Returns the least time found to work, in s.
pub fn constraint(session: &mut Session, dut: &Dut, pins: &Pins, constraint: Constraint, constrained_slew: f64, related_slew: f64, bracket: (f64, f64)) -> Result<f64, String> {
    let search = search_setup(pins, dut.vdd, constraint, constrained_slew, related_slew);
    let name = format!("{}_{}_{:.0}_{:.0}", dut.name, constraint.name(), constrained_slew * 1e12, related_slew * 1e12);
    let (mut low, mut high) = bracket;
    let floor = if matches!(constraint, Constraint::Width(_)) { 0.0 } else { f64::NEG_INFINITY };
    for _ in 0..=WIDENINGS {
        if floor < 0.0 && (low < -ROOM || high > ROOM) {
            return Err(format!("{name}: the bracket from {:.3} to {:.3} ns leaves the deck's room of {:.1} ns either way", low * 1e9, high * 1e9, ROOM * 1e9));
        }
        match run_search(session, dut, pins, &search, &name, low, high)? {
            Outcome::Found(value) => return Ok(value),
            Outcome::HighFails => high += (high - low).max(0.5e-9),
            Outcome::LowWorks if low <= floor => return Err(format!("{name}: the cell works with a pulse of nothing")),
            Outcome::LowWorks => low = (low - (high - low).max(0.5e-9)).max(floor),
        }
    }
    Err(format!("{name}: no bracket from {:.3} to {:.3} ns holds a failing and a working time", low * 1e9, high * 1e9))
}

#[derive(Debug)]
enum Outcome {
    Found(f64),
    HighFails,
    LowWorks,
}

/// Control lines that run the cell at the tau in the const vector `mid`
/// and leave the verdict in the const vector `pass`.
fn trial(search: &Search, q: &str, vdd: f64) -> String {
    let half = 0.5 * vdd;
    let mut text = format!(
        "let tstop = {stop:e} + {stop_per:e} * mid\nlet tedge = {edge:e} + {edge_per:e} * mid\nlet tcheck = tedge + {push} * delay\n\
         set tstop_text = \"$&tstop\"\nset tcheck_text = \"$&tcheck\"\nset tau_text = \"$&mid\"\n\
         alterparam tau = $tau_text\nreset\ntran 2e-12 $tstop_text 0 2e-11\nlet qend = {q}[length({q}) - 1]\nset qend_text = \"$&qend\"\n",
        stop = search.stop,
        stop_per = search.stop_per_tau,
        edge = search.edge,
        edge_per = search.edge_per_tau,
        push = 1.0 + PUSH_OUT,
    );
    let rail = if search.q_final_high { format!("qe > {}", 0.9 * vdd) } else { format!("qe < {}", 0.1 * vdd) };
    match search.q_moves {
        Some(rising) => {
            let past = if rising { format!("qc > {half}") } else { format!("qc < {half}") };
            text.push_str(&format!(
                "meas tran qcheck find {q} at=$tcheck_text\nset qcheck_text = \"$&qcheck\"\nsetplot const\ndestroy all\n\
                 let qc = $qcheck_text\nlet qe = $qend_text\nlet pass = 0\nif {past}\n  if {rail}\n    let pass = 1\n  end\nend\n"
            ));
        }
        None => {
            let (extreme, side) = if search.q_final_high { ("min", format!("qp > {half}")) } else { ("max", format!("qp < {half}")) };
            text.push_str(&format!(
                "meas tran qpeak {extreme} {q} from={QUIET:e} to=$tstop_text\nset qpeak_text = \"$&qpeak\"\nsetplot const\ndestroy all\n\
                 let qp = $qpeak_text\nlet qe = $qend_text\nlet pass = 0\nif {side}\n  if {rail}\n    let pass = 1\n  end\nend\n"
            ));
        }
    }
    text.push_str("echo \"@@ tau $&mid works $&pass\"\n");
    text
}

fn run_search(session: &mut Session, dut: &Dut, pins: &Pins, search: &Search, name: &str, low: f64, high: f64) -> Result<Outcome, String> {
    let vdd = dut.vdd;
    let instance = dut.instance(&[&pins.clock, &pins.data, &pins.clear])?;
    let q = format!("v({})", Dut::net(&pins.q));

    let mut body = format!(".param tau={:e}\n.include \"{}\"\n{instance}\nvvdd vdd 0 {vdd}\nvvss vss 0 0\n", search.reference_tau, dut.netlist.display());
    for line in &search.sources {
        body.push_str(line);
        body.push('\n');
    }
    for output in &dut.outputs {
        body.push_str(&format!("c{0} {0} 0 1e-15\n", Dut::net(output)));
    }
    body.push_str(&format!(".option {SEARCH_OPTIONS} abstol={:e}\n.control\n", vdd * 1e-9));

    // Reference: the delay of the related edge at a generous time
    body.push_str(&format!("let mid = {:e}\nlet delay = 0\n", search.reference_tau));
    match search.q_moves {
        Some(rising) => body.push_str(&format!(
            "let tstop = {stop:e} + {stop_per:e} * mid\nlet tedge = {edge:e} + {edge_per:e} * mid\nset tstop_text = \"$&tstop\"\nset tedge_text = \"$&tedge\"\n\
             alterparam tau = {tau:e}\nreset\ntran 2e-12 $tstop_text 0 2e-11\nmeas tran tq when {q}={half} {edge_kind}=1 from=$tedge_text\n\
             set tq_text = \"$&tq\"\nsetplot const\ndestroy all\nlet delay = $tq_text - tedge\necho \"@@ reference $&delay\"\n",
            stop = search.stop,
            stop_per = search.stop_per_tau,
            edge = search.edge,
            edge_per = search.edge_per_tau,
            tau = search.reference_tau,
            half = 0.5 * vdd,
            edge_kind = if rising { "rise" } else { "fall" },
        )),
        None => {
            body.push_str(&trial(search, &q, vdd));
            body.push_str("if pass = 0\n  echo \"@@ reference fails\"\n  quit\nend\n");
        }
    }

    // Both ends, then the bisection
    body.push_str(&format!("let low = {low:e}\nlet high = {high:e}\nlet mid = high\n"));
    body.push_str(&trial(search, &q, vdd));
    body.push_str("if pass = 0\n  echo \"@@ high fails\"\n  quit\nend\nlet mid = low\n");
    body.push_str(&trial(search, &q, vdd));
    body.push_str(&format!("if pass = 1\n  echo \"@@ low works\"\n  quit\nend\nlet step = 0\nwhile step < {STEPS}\n  let mid = (low + high) / 2\n"));
    body.push_str(&trial(search, &q, vdd));
    body.push_str("  if pass = 1\n    let high = mid\n  else\n    let low = mid\n  end\n  let step = step + 1\nend\necho \"@@ found $&high\"\nquit\n.endc\n");

    let log = session.run(name, &body, 3 + STEPS)?;
    outcome(&log, name, search.reference_tau).map_err(|error| format!("{}: {error}", session.path(&format!("{name}.log")).display()))
}

/// The verdict that a search's log prints. A time that is not a finite
/// number is refused.
fn outcome(log: &str, name: &str, reference_tau: f64) -> Result<Outcome, String> {
    for line in log.lines() {
        let line = line.trim();
        if let Some(value) = line.strip_prefix("@@ found ") {
            let value: f64 = value.trim().parse().ok().filter(|value: &f64| value.is_finite()).ok_or_else(|| format!("{name}: garbled result line '{line}'"))?;
            return Ok(Outcome::Found(value));
        }
        if line == "@@ high fails" {
            return Ok(Outcome::HighFails);
        }
        if line == "@@ low works" {
            return Ok(Outcome::LowWorks);
        }
        if line == "@@ reference fails" {
            return Err(format!("{name}: the cell does not work at the reference time of {:.3} ns", reference_tau * 1e9));
        }
    }
    Err(format!("{name}: the search printed no result"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn decks_of_the_largest_load_stay_under_twenty_nanoseconds() {
        let stop = START + ramp_time(2e-9) + settle(0.2e-12);
        assert!(stop < 20e-9, "{stop}");
    }

    fn run(q: &[f64]) -> crate::spice::Data {
        let rows = q.iter().enumerate().map(|(index, value)| vec![index as f64 * 1e-9, *value]).collect();
        crate::spice::Data { names: vec!["time".into(), "v(q)".into()], rows }
    }

    #[test]
    fn a_held_output_may_leave_its_rail_by_a_tenth_of_vdd_after_the_edge() {
        // 10% of 3.3 V is 0.33 V; the first point lies before the edge at 1 ns
        assert!(held(&run(&[0.0, 3.3, 2.98, 3.3]), "Q", true, 3.3, 1e-9).is_ok());
        assert!(held(&run(&[0.0, 3.3, 2.96, 3.3]), "Q", true, 3.3, 1e-9).unwrap_err().contains("Q leaves its high rail by 0.340 V"));
        assert!(held(&run(&[3.3, 0.0, 0.32, 0.0]), "Q", false, 3.3, 1e-9).is_ok());
        assert!(held(&run(&[3.3, 0.0, 0.34, 0.0]), "Q", false, 3.3, 1e-9).unwrap_err().contains("low rail by 0.340 V"));
        assert!(held(&run(&[0.0, 0.0, 0.34, 0.0]), "Q", false, 3.3, 1e-9).is_err());
        assert!(held(&run(&[0.0, 3.3, f64::NAN, 3.3]), "Q", true, 3.3, 1e-9).unwrap_err().contains("no finite level"));
        assert!(held(&run(&[0.0, 3.3]), "Q", true, 3.3, 5e-9).unwrap_err().contains("no finite level after 5.000 ns"));
        assert!(held(&run(&[3.3]), "Q_N", true, 3.3, 0.0).is_err());
    }

    // ------------------------------------------------------------ search decks

    /// Value of a deck expression of numbers, tau, + - * /, min and max.
    fn evaluate(text: &str, tau: f64) -> f64 {
        fn sum(chars: &[char], at: &mut usize, tau: f64) -> f64 {
            let mut value = product(chars, at, tau);
            while *at < chars.len() && (chars[*at] == '+' || chars[*at] == '-') {
                let sign = chars[*at];
                *at += 1;
                let next = product(chars, at, tau);
                value = if sign == '+' { value + next } else { value - next };
            }
            value
        }
        fn product(chars: &[char], at: &mut usize, tau: f64) -> f64 {
            let mut value = atom(chars, at, tau);
            while *at < chars.len() && (chars[*at] == '*' || chars[*at] == '/') {
                let operator = chars[*at];
                *at += 1;
                let next = atom(chars, at, tau);
                value = if operator == '*' { value * next } else { value / next };
            }
            value
        }
        fn atom(chars: &[char], at: &mut usize, tau: f64) -> f64 {
            let rest: String = chars[*at..].iter().collect();
            if chars[*at] == '(' {
                *at += 1;
                let value = sum(chars, at, tau);
                *at += 1;
                return value;
            }
            for (name, pick) in [("min(", f64::min as fn(f64, f64) -> f64), ("max(", f64::max)] {
                if rest.starts_with(name) {
                    *at += name.len();
                    let first = sum(chars, at, tau);
                    *at += 1;
                    let second = sum(chars, at, tau);
                    *at += 1;
                    return pick(first, second);
                }
            }
            if rest.starts_with("tau") {
                *at += 3;
                return tau;
            }
            let bytes = rest.as_bytes();
            let mut end = 0;
            while end < bytes.len() && (bytes[end].is_ascii_digit() || bytes[end] == b'.') {
                end += 1;
            }
            if end < bytes.len() && bytes[end] == b'e' {
                end += 1;
                if end < bytes.len() && (bytes[end] == b'-' || bytes[end] == b'+') {
                    end += 1;
                }
                while end < bytes.len() && bytes[end].is_ascii_digit() {
                    end += 1;
                }
            }
            *at += end;
            rest[..end].parse().unwrap_or_else(|_| panic!("no number at '{rest}'"))
        }
        let chars: Vec<char> = text.chars().filter(|c| !c.is_whitespace()).collect();
        let mut at = 0;
        let value = sum(&chars, &mut at, tau);
        assert_eq!(at, chars.len(), "unread text in '{text}'");
        value
    }

    /// The PWL points of a search deck's source for `port`, at one tau.
    fn wave(search: &Search, port: &str, tau: f64) -> Vec<(f64, f64)> {
        let line = search.sources.iter().find(|line| line.starts_with(&format!("v{} ", Dut::net(port)))).unwrap_or_else(|| panic!("no source of {port}"));
        let inner = &line[line.find("pwl(").unwrap() + 4..line.len() - 1];
        let items: Vec<&str> = inner.split(['{', '}']).map(str::trim).filter(|item| !item.is_empty()).collect();
        items.chunks(2).map(|pair| (evaluate(&pair[0].replace(' ', ""), tau), evaluate(pair[1], tau))).filter(|point| point.0 < 0.5).collect()
    }

    fn level(points: &[(f64, f64)], time: f64) -> f64 {
        let after = points.iter().position(|point| point.0 > time).unwrap_or(points.len());
        if after == 0 {
            return points[0].1;
        }
        if after == points.len() {
            return points[after - 1].1;
        }
        let ((t0, v0), (t1, v1)) = (points[after - 1], points[after]);
        v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    }

    fn pins() -> Pins {
        Pins { clock: "CLK".into(), data: "D".into(), clear: "RESET_B".into(), q: "Q".into(), q_n: "Q_N".into() }
    }

    const ALL: [Constraint; 8] = [
        Constraint::Setup(true),
        Constraint::Setup(false),
        Constraint::Hold(true),
        Constraint::Hold(false),
        Constraint::Recovery,
        Constraint::Removal,
        Constraint::Width(true),
        Constraint::Width(false),
    ];

    #[test]
    fn the_evaluator_reads_the_forms_of_the_decks() {
        assert_eq!(evaluate("2.5e-9 + max(tau, min(1e-10, (1e-10 + tau) / 2) + 1e-15)", 3e-10), 2.5e-9 + 3e-10);
        assert_eq!(evaluate("3.3 - 3.3 * 1e-10 / 2e-10", 0.0), 3.3 - 3.3 * 0.5);
        assert_eq!(evaluate("5e-9 - tau - 8.333333e-11", 1e-9), 5e-9 - 1e-9 - 8.333333e-11);
    }

    #[test]
    fn every_search_stores_the_opposite_state_by_a_first_clock_pulse() {
        let vdd = 3.3;
        let fast = ramp_time(PREPARE_SLEW);
        for constraint in ALL {
            for slew in [50e-12, 2e-9] {
                let search = search_setup(&pins(), vdd, constraint, slew, slew);
                let clock = wave(&search, "CLK", 1e-9);
                let data = wave(&search, "D", 1e-9);
                let clear = wave(&search, "RESET_B", 1e-9);
                let name = constraint.name();
                assert_eq!(level(&clock, CAPTURE - 1e-12), 0.0, "{name}: clock before the first pulse");
                assert_eq!(level(&clock, CAPTURE + fast), vdd, "{name}: the first pulse");
                if constraint != Constraint::Width(false) {
                    assert_eq!(level(&clock, CAPTURE_END + fast), 0.0, "{name}: the first pulse's end");
                }
                // What the first pulse stores is the opposite of Q after the measured edge
                let stored_high = match constraint {
                    Constraint::Recovery | Constraint::Removal => {
                        assert_eq!(level(&clear, CAPTURE_END), 0.0, "{name}: the clear during the first pulse");
                        false
                    }
                    _ => {
                        assert_eq!(level(&clear, CAPTURE), vdd, "{name}: the clear during the first pulse");
                        level(&data, CAPTURE + fast) == vdd
                    }
                };
                match search.q_moves {
                    Some(_) => assert_ne!(stored_high, search.q_final_high, "{name}: the first pulse stores the final state"),
                    None => assert!(!stored_high && !search.q_final_high, "{name}: Q stands low throughout"),
                }
            }
        }
    }

    #[test]
    fn no_search_edge_reaches_back_into_the_first_pulse() {
        let vdd = 3.3;
        let fast = ramp_time(PREPARE_SLEW);
        for constraint in ALL {
            let taus = if matches!(constraint, Constraint::Width(_)) { vec![0.0, ROOM] } else { vec![-ROOM, 0.0, ROOM] };
            for constrained in [50e-12, 0.5e-9, 2e-9] {
                for related in [50e-12, 0.5e-9, 2e-9] {
                    let search = search_setup(&pins(), vdd, constraint, constrained, related);
                    for &tau in &taus {
                        for port in ["CLK", "D", "RESET_B"] {
                            let points = wave(&search, port, tau);
                            let at = format!("{} {port} at {:.0} / {:.0} ps, tau {:.1} ns", constraint.name(), constrained * 1e12, related * 1e12, tau * 1e9);
                            assert!(points.windows(2).all(|pair| pair[1].0 > pair[0].0), "{at}: times do not rise: {points:?}");
                            let quiet = level(&points, QUIET - 1e-12);
                            for time in [CAPTURE_END + fast + 0.1e-9, DATA_CHANGE + fast, (DATA_CHANGE + QUIET) / 2.0] {
                                if port != "D" || time > DATA_CHANGE {
                                    assert_eq!(level(&points, time), quiet, "{at}: moves at {:.3} ns", time * 1e9);
                                }
                            }
                        }
                    }
                }
            }
        }
    }

    #[test]
    fn a_search_result_must_be_a_finite_time() {
        assert!(matches!(outcome("x\n@@ found 1.25e-10\n", "setup", 1e-9), Ok(Outcome::Found(value)) if value == 1.25e-10));
        for garbled in ["nan", "NaN", "inf", "-inf", "1.2e-10x", "1e999"] {
            let error = outcome(&format!("@@ found {garbled}\n"), "setup", 1e-9).err().unwrap_or_else(|| panic!("{garbled} was read"));
            assert!(error.contains("garbled result line"), "{error}");
        }
        assert!(matches!(outcome("@@ high fails\n", "setup", 1e-9), Ok(Outcome::HighFails)));
        assert!(outcome("@@ reference fails\n", "setup", 1e-9).unwrap_err().contains("reference time of 1.000 ns"));
        assert!(outcome("nothing\n", "setup", 1e-9).unwrap_err().contains("printed no result"));
        assert!(outcome("@@ found \n", "setup", 1e-9).unwrap_err().contains("printed no result"));
    }
}
