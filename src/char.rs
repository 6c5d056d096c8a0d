// ============================================================================
// char.rs : Liberty of the row cells at each corner, from extracted netlists
// ============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::bench::{self, Dut, Stimulus};
use crate::corner::Corner;
use crate::flop::{self, Constraint, EdgeTables};
use crate::library::write;
use crate::liberty::{self, Direction, Kind, Pin, Power, Sense, Table, Timing};
use crate::spice::Session;

// ---------------------------------------------------------------- grid

/// Table axes, in s and F. Loads are those of a drive-1 output and scale
/// with the drive in the cell's name.
#[derive(Clone, Debug)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub constraint_slews: Vec<f64>,
}

impl Grid {
    pub fn standard() -> Grid {
        Grid {
            slews: [20.0, 50.0, 100.0, 200.0, 500.0, 1000.0, 2000.0].iter().map(|ps| ps * 1e-12).collect(),
            loads: [1.0, 3.0, 8.0, 20.0, 50.0, 100.0, 200.0].iter().map(|ff| ff * 1e-15).collect(),
            constraint_slews: [50.0, 500.0, 2000.0].iter().map(|ps| ps * 1e-12).collect(),
        }
    }

    pub fn loads_for(&self, drive: f64) -> Vec<f64> {
        self.loads.iter().map(|load| load * drive).collect()
    }
}

/// Time for a combinational output to settle after its input edge, in s.
pub fn settle(load: f64, drive: f64) -> f64 {
    1.5e-9 + load / drive * 60e3
}

// ---------------------------------------------------------------- cells

/// One delay arc of a combinational output: the input, its sense, and the
/// levels of the other inputs under which the output follows it.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    pub sides: Vec<Vec<(String, bool)>>,
}

#[derive(Clone, Debug)]
pub enum Behaviour {
    /// Tap and filler: area and leakage only
    Physical(Vec<&'static str>),
    /// Tie cells: each output and its constant
    Constant(Vec<(String, bool)>),
    /// Combinational cells: the function of each output and every arc
    Logic { functions: Vec<(String, String)>, arcs: Vec<Arc> },
    /// A rising-edge flip-flop with an active-low clear
    Flop { pins: flop::Pins, state: liberty::FlipFlop, functions: Vec<(String, String)>, storage: Vec<String> },
}

/// What the characteriser needs of one cell.
#[derive(Clone, Debug)]
pub struct Spec {
    pub name: String,
    pub area: f64,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub drive: f64,
    pub behaviour: Behaviour,
}

/// Every input state of a cell, in the order of its inputs.
pub fn states(inputs: &[String]) -> Vec<Vec<(String, bool)>> {
    (0..1usize << inputs.len())
        .map(|bits| inputs.iter().enumerate().map(|(index, input)| (input.clone(), bits >> (inputs.len() - 1 - index) & 1 == 1)).collect())
        .collect()
}

/// A state as a Liberty `when`: A&!B.
pub fn when(state: &[(String, bool)]) -> String {
    state.iter().map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

// ---------------------------------------------------------------- combinational

struct Point {
    delay: f64,
    slew: f64,
    energy: f64,
    charge: f64,
}

/// One edge of one input over the whole table with the other inputs held,
/// every run starting from the operating point of the held levels.
fn edge_table(session: &mut Session, dut: &Dut, arc: &Arc, side: &[(String, bool)], rising: bool, grid: &Grid, drive: f64, leakage: f64) -> Result<Vec<Point>, String> {
    let vdd = dut.vdd;
    let output_rising = if arc.sense == Sense::Negative { !rising } else { rising };
    let loads = grid.loads_for(drive);
    let mut stimuli = Vec::new();
    for &slew in &grid.slews {
        for &load in &loads {
            let mut inputs: Vec<(String, bench::Wave)> = vec![(arc.input.clone(), bench::ramp(flop::START, slew, if rising { 0.0 } else { vdd }, if rising { vdd } else { 0.0 }))];
            inputs.extend(side.iter().map(|(pin, high)| (pin.clone(), bench::level(if *high { vdd } else { 0.0 }))));
            stimuli.push(Stimulus { inputs, loads: vec![(arc.output.clone(), load)], stop: flop::START + slew / bench::SLEW_SPAN + settle(load, drive) });
        }
    }
    let tag = if side.is_empty() { String::new() } else { format!("_{}", when(side).replace('&', "_").replace('!', "n")) };
    let name = format!("{}_{}_to_{}{tag}_{}", dut.name, arc.input, arc.output, if rising { "rise" } else { "fall" });
    let runs = bench::run(session, dut, &name, &stimuli)?;
    let mut points = Vec::new();
    for (index, run) in runs.iter().enumerate() {
        let load = loads[index % loads.len()];
        let stop = stimuli[index].stop;
        let (delay, slew) = bench::delay_and_slew(run, &arc.input, rising, &arc.output, output_rising, vdd, 0.0)
            .map_err(|error| format!("{name} at point {index}: {error}"))?;
        let mut energy = bench::supply_energy(run, vdd, 0.0, stop)? - leakage * stop;
        if output_rising {
            energy -= load * vdd * vdd;
        }
        let charge = bench::input_charge(run, &arc.input, 0.0, stop)?;
        points.push(Point { delay, slew, energy, charge });
    }
    Ok(points)
}

fn table_of(grid: &Grid, loads: &[f64], points: &[Point], value: impl Fn(&Point) -> f64) -> Table {
    let mut table = Table::new(grid.slews.iter().map(|slew| slew * 1e9).collect(), loads.iter().map(|load| load * 1e12).collect());
    for (index, point) in points.iter().enumerate() {
        table.values[index / loads.len()][index % loads.len()] = value(point);
    }
    table
}

/// The slowest side state at every point, as the arc's `when`-less table must be.
fn slowest(mut candidates: Vec<Vec<Point>>) -> Vec<Point> {
    let mut best = candidates.remove(0);
    for candidate in candidates {
        for (known, point) in best.iter_mut().zip(candidate) {
            if point.delay > known.delay {
                *known = point;
            }
        }
    }
    best
}

fn logic_pins(session: &mut Session, spec: &Spec, dut: &Dut, functions: &[(String, String)], arcs: &[Arc], grid: &Grid, leakage: f64) -> Result<Vec<Pin>, String> {
    let vdd = dut.vdd;
    let loads = grid.loads_for(spec.drive);
    let mut charges: BTreeMap<String, (Vec<f64>, Vec<f64>)> = BTreeMap::new();
    let mut outputs: Vec<Pin> = Vec::new();
    for (name, function) in functions {
        let mut pin = Pin::new(name, Direction::Output);
        pin.function = Some(function.clone());
        pin.max_capacitance = loads.last().map(|load| load * 1e12);
        outputs.push(pin);
    }
    for arc in arcs {
        let mut edges = Vec::new();
        for rising in [true, false] {
            let mut candidates = Vec::new();
            for side in &arc.sides {
                candidates.push(edge_table(session, dut, arc, side, rising, grid, spec.drive, leakage)?);
            }
            let points = slowest(candidates);
            let entry = charges.entry(arc.input.clone()).or_default();
            let charge = points[0].charge.abs() / vdd;
            if rising { entry.0.push(charge) } else { entry.1.push(charge) }
            edges.push((rising, points));
        }
        let pin = outputs.iter_mut().find(|pin| pin.name == arc.output).ok_or_else(|| format!("{}: arc to unknown output {}", spec.name, arc.output))?;
        let mut timing = Timing::new(&arc.input, Kind::Combinational);
        timing.sense = Some(arc.sense);
        let mut power = Power { related_pin: Some(arc.input.clone()), when: None, rise: None, fall: None };
        for (rising, points) in &edges {
            let output_rising = if arc.sense == Sense::Negative { !rising } else { *rising };
            let delay = table_of(grid, &loads, points, |point| point.delay * 1e9);
            let slew = table_of(grid, &loads, points, |point| point.slew * 1e9);
            let energy = table_of(grid, &loads, points, |point| point.energy * 1e12);
            if output_rising {
                timing.cell_rise = Some(delay);
                timing.rise_transition = Some(slew);
                power.rise = Some(energy);
            } else {
                timing.cell_fall = Some(delay);
                timing.fall_transition = Some(slew);
                power.fall = Some(energy);
            }
        }
        pin.timing.push(timing);
        pin.power.push(power);
    }
    let mut pins = Vec::new();
    for input in &spec.inputs {
        let mut pin = Pin::new(input, Direction::Input);
        let (rise, fall) = charges.get(input).cloned().unwrap_or_default();
        let mean = |values: &[f64]| if values.is_empty() { 0.0 } else { values.iter().sum::<f64>() / values.len() as f64 };
        let (rise, fall) = (mean(&rise) * 1e12, mean(&fall) * 1e12);
        pin.capacitance = Some(((rise + fall) / 2.0, rise, fall));
        pin.max_transition = grid.slews.last().map(|slew| slew * 1e9);
        pins.push(pin);
    }
    pins.extend(outputs);
    Ok(pins)
}

// ---------------------------------------------------------------- flip-flop

fn edge_timing(related: &str, kind: Kind, sense: Sense, rise: Option<&EdgeTables>, fall: Option<&EdgeTables>) -> Timing {
    let mut timing = Timing::new(related, kind);
    timing.sense = Some(sense);
    if let Some(tables) = rise {
        timing.cell_rise = Some(tables.delay.clone());
        timing.rise_transition = Some(tables.slew.clone());
    }
    if let Some(tables) = fall {
        timing.cell_fall = Some(tables.delay.clone());
        timing.fall_transition = Some(tables.slew.clone());
    }
    timing
}

/// A constraint table over constrained by related slews, each search
/// started from the neighbouring point's result.
fn constraint_table(session: &mut Session, dut: &Dut, pins: &flop::Pins, constraint: Constraint, grid: &Grid) -> Result<Table, String> {
    let slews = &grid.constraint_slews;
    let ns: Vec<f64> = slews.iter().map(|slew| slew * 1e9).collect();
    let mut table = Table::new(ns.clone(), ns);
    let mut previous: Option<f64> = None;
    for (row, &constrained) in slews.iter().enumerate() {
        for (column, &related) in slews.iter().enumerate() {
            let bracket = match previous {
                Some(value) => (value - 0.2e-9, value + 0.2e-9),
                None => (-1.0e-9, 1.5e-9),
            };
            let value = flop::constraint(session, dut, pins, constraint, constrained, related, bracket)?;
            table.values[row][column] = value * 1e9;
            previous = Some(value);
        }
    }
    Ok(table)
}

fn width_table(session: &mut Session, dut: &Dut, pins: &flop::Pins, high: bool, grid: &Grid) -> Result<Table, String> {
    let slews = &grid.constraint_slews;
    let mut table = Table::new(slews.iter().map(|slew| slew * 1e9).collect(), Vec::new());
    let mut previous: Option<f64> = None;
    for (row, &slew) in slews.iter().enumerate() {
        // A pulse is never shorter than nothing
        let bracket = match previous {
            Some(value) => ((value - 0.2e-9).max(0.0), value + 0.2e-9),
            None => (0.0, 2.0e-9),
        };
        let value = flop::constraint(session, dut, pins, Constraint::Width(high), slew, slew, bracket)?;
        table.values[row][0] = value * 1e9;
        previous = Some(value);
    }
    Ok(table)
}

fn flop_pins(session: &mut Session, spec: &Spec, dut: &Dut, pins: &flop::Pins, functions: &[(String, String)], grid: &Grid, leakage: f64) -> Result<Vec<Pin>, String> {
    let loads = grid.loads_for(spec.drive);
    let [mut q_rise, mut q_fall, q_n_rise, q_n_fall] = flop::clock_arcs(session, dut, pins, &grid.slews, &loads, leakage)?;
    let [clear_q, clear_q_n] = flop::clear_arcs(session, dut, pins, &grid.slews, &loads, leakage)?;

    // Clock pin energy, which the CLK to Q arcs then leave out
    let (clock_rise, clock_fall) = flop::clock_energy(session, dut, pins, &grid.slews, loads[0], leakage)?;
    for tables in [&mut q_rise, &mut q_fall] {
        for (row, values) in tables.energy.values.iter_mut().enumerate() {
            for value in values.iter_mut() {
                *value -= clock_rise[row] * 1e12;
            }
        }
    }

    let function_of = |name: &str| functions.iter().find(|(pin, _)| pin == name).map(|(_, function)| function.clone());
    let mut q = Pin::new(&pins.q, Direction::Output);
    q.function = function_of(&pins.q);
    q.max_capacitance = loads.last().map(|load| load * 1e12);
    q.timing.push(edge_timing(&pins.clock, Kind::RisingEdge, Sense::Non, Some(&q_rise), Some(&q_fall)));
    q.timing.push(edge_timing(&pins.clear, Kind::Clear, Sense::Positive, None, Some(&clear_q)));
    q.power.push(Power { related_pin: Some(pins.clock.clone()), when: None, rise: Some(q_rise.energy.clone()), fall: Some(q_fall.energy.clone()) });
    q.power.push(Power { related_pin: Some(pins.clear.clone()), when: None, rise: None, fall: Some(clear_q.energy.clone()) });
    let mut q_n = Pin::new(&pins.q_n, Direction::Output);
    q_n.function = function_of(&pins.q_n);
    q_n.max_capacitance = q.max_capacitance;
    q_n.timing.push(edge_timing(&pins.clock, Kind::RisingEdge, Sense::Non, Some(&q_n_rise), Some(&q_n_fall)));
    q_n.timing.push(edge_timing(&pins.clear, Kind::Preset, Sense::Negative, Some(&clear_q_n), None));

    let mut data = Pin::new(&pins.data, Direction::Input);
    let mut setup = Timing::new(&pins.clock, Kind::SetupRising);
    setup.rise_constraint = Some(constraint_table(session, dut, pins, Constraint::Setup(true), grid)?);
    setup.fall_constraint = Some(constraint_table(session, dut, pins, Constraint::Setup(false), grid)?);
    let mut hold = Timing::new(&pins.clock, Kind::HoldRising);
    hold.rise_constraint = Some(constraint_table(session, dut, pins, Constraint::Hold(true), grid)?);
    hold.fall_constraint = Some(constraint_table(session, dut, pins, Constraint::Hold(false), grid)?);
    data.timing = vec![setup, hold];

    let mut clear = Pin::new(&pins.clear, Direction::Input);
    let mut recovery = Timing::new(&pins.clock, Kind::RecoveryRising);
    recovery.rise_constraint = Some(constraint_table(session, dut, pins, Constraint::Recovery, grid)?);
    let mut removal = Timing::new(&pins.clock, Kind::RemovalRising);
    removal.rise_constraint = Some(constraint_table(session, dut, pins, Constraint::Removal, grid)?);
    clear.timing = vec![recovery, removal];

    let mut clock = Pin::new(&pins.clock, Direction::Input);
    clock.clock = true;
    clock.power.push(clock_power(&grid.slews, &clock_rise, &clock_fall));
    let mut width = Timing::new(&pins.clock, Kind::MinPulseWidth);
    width.rise_constraint = Some(width_table(session, dut, pins, true, grid)?);
    width.fall_constraint = Some(width_table(session, dut, pins, false, grid)?);
    clock.timing = vec![width];

    for pin in [&mut clock, &mut data, &mut clear] {
        pin.capacitance = Some(flop_capacitance(session, dut, pins, &pin.name)?);
        pin.max_transition = grid.slews.last().map(|slew| slew * 1e9);
    }
    Ok(vec![clock, data, clear, q, q_n])
}

/// The clock pin's internal power over its slew, in pJ, from edges in J.
pub fn clock_power(slews: &[f64], rise: &[f64], fall: &[f64]) -> Power {
    let table = |energies: &[f64]| {
        let mut table = Table::new(slews.iter().map(|slew| slew * 1e9).collect(), Vec::new());
        for (row, energy) in energies.iter().enumerate() {
            table.values[row][0] = energy * 1e12;
        }
        table
    };
    Power { related_pin: None, when: None, rise: Some(table(rise)), fall: Some(table(fall)) }
}

/// Charge over swing of one input of the flip-flop, toggled after the clear
/// has been released (or, for the clear, toggled itself) with the clock and
/// data low, so that no output moves.
fn flop_capacitance(session: &mut Session, dut: &Dut, pins: &flop::Pins, input: &str) -> Result<(f64, f64, f64), String> {
    const SLEW: f64 = 50e-12;
    const TOGGLE: f64 = 1.5e-9;
    const STOP: f64 = 3.5e-9;
    let vdd = dut.vdd;
    let mut results = Vec::new();
    for rising in [true, false] {
        let mut inputs = Vec::new();
        for port in [&pins.clock, &pins.data, &pins.clear] {
            let wave = if port == input {
                let (from, to) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
                if port == &pins.clear && !rising {
                    // The clear starts low to set the state, is released, then falls
                    bench::then(bench::ramp(0.3e-9, SLEW, 0.0, vdd), TOGGLE, SLEW, 0.0)
                } else {
                    bench::ramp(TOGGLE, SLEW, from, to)
                }
            } else if port == &pins.clear {
                bench::ramp(0.3e-9, SLEW, 0.0, vdd)
            } else {
                bench::level(0.0)
            };
            inputs.push((port.clone(), wave));
        }
        let stimulus = Stimulus { inputs, loads: Vec::new(), stop: STOP };
        let name = format!("{}_{input}_charge_{}", dut.name, if rising { "rise" } else { "fall" });
        let runs = bench::run(session, dut, &name, &[stimulus])?;
        let charge = bench::input_charge(&runs[0], input, TOGGLE - 0.1e-9, STOP)?.abs();
        results.push(charge / vdd * 1e12);
    }
    Ok(((results[0] + results[1]) / 2.0, results[0], results[1]))
}

// ---------------------------------------------------------------- leakage

/// Currents under the operating point's absolute tolerance are noise, so a
/// leakage below that current times vdd is written as zero (the tie cells,
/// whose only path holds no voltage, read a few fW of either sign).
pub const CURRENT_RESOLUTION: f64 = 1e-15;

pub fn resolved(picowatts: f64, vdd: f64) -> f64 {
    if picowatts.abs() < CURRENT_RESOLUTION * vdd * 1e12 { 0.0 } else { picowatts }
}

fn leakage_cell(dut: &Dut) -> Result<crate::leakage::Cell, String> {
    let inputs: Vec<&str> = dut.inputs.iter().map(String::as_str).collect();
    let outputs: Vec<&str> = dut.outputs.iter().map(String::as_str).collect();
    crate::leakage::Cell::read(&dut.netlist, &dut.name, &inputs, &outputs)
}

/// Leakage of a combinational or constant cell in each input state, pW,
/// with each output confirmed at the rail that its function gives.
fn logic_leakage(session: &mut Session, dut: &Dut, inputs: &[String], functions: &[(String, String)]) -> Result<Vec<(String, f64)>, String> {
    let cell = leakage_cell(dut)?;
    let mut parsed = Vec::new();
    for (pin, text) in functions {
        parsed.push((pin.clone(), crate::func::Expr::parse(text)?));
    }
    let mut result = Vec::new();
    for state in states(inputs) {
        let assignment = crate::func::Assignment(state.clone());
        let mut outputs = Vec::new();
        for (pin, expression) in &parsed {
            outputs.push((pin.clone(), expression.eval(&assignment)?));
        }
        let nanowatts = crate::leakage::combinational(session, &cell, &crate::leakage::State { inputs: state.clone(), outputs })?;
        result.push((when(&state), resolved(nanowatts * 1e3, dut.vdd)));
    }
    Ok(result)
}

/// Leakage of every reachable held state of the flip-flop, pW.
fn flop_leakage(session: &mut Session, dut: &Dut, pins: &flop::Pins, storage: &[String]) -> Result<Vec<(String, f64)>, String> {
    let expected = flop::Pins { clock: "CLK".into(), data: "D".into(), clear: "RESET_B".into(), q: "Q".into(), q_n: "Q_N".into() };
    if [&pins.clock, &pins.data, &pins.clear, &pins.q, &pins.q_n] != [&expected.clock, &expected.data, &expected.clear, &expected.q, &expected.q_n] {
        return Err(format!("{}: held states are written for the pins of dfrbp_1 only", dut.name));
    }
    let cell = leakage_cell(dut)?;
    let mut result = Vec::new();
    for state in crate::leakage::dfrbp_1_states() {
        let sequence = crate::leakage::dfrbp_1_sequence(&state, dut.vdd)?;
        let held = crate::leakage::held(session, &cell, &sequence, storage)?;
        result.push((state.when(), resolved(held.leakage * 1e3, dut.vdd)));
    }
    Ok(result)
}

// ---------------------------------------------------------------- a corner

/// Characterises every cell at one corner and returns its library and the
/// count of ngspice analyses of each cell.
pub fn corner(out: &Path, corner: &Corner, specs: &[Spec], extracted: &Path, pdk_root: &Path, grid: &Grid) -> Result<(liberty::Library, Vec<(String, usize)>), String> {
    let mut session = Session::new(out, corner, pdk_root)?;
    let mut cells = Vec::new();
    let mut counts = Vec::new();
    for spec in specs {
        let before = session.runs;
        eprintln!("{}: {} ...", corner.name, spec.name);
        let netlist: PathBuf = extracted.join(format!("{}.spice", spec.name));
        let dut = Dut::read(&spec.name, &netlist, &spec.inputs, &spec.outputs, corner.vdd)?;
        let cell = characterise(&mut session, spec, &dut, grid).map_err(|error| format!("{} at {}: {error}", spec.name, corner.name))?;
        counts.push((spec.name.clone(), session.runs - before));
        eprintln!("{}: {} done, {} ngspice runs", corner.name, spec.name, session.runs - before);
        cells.push(cell);
    }
    let name = format!("detox_{}", corner.name);
    Ok((liberty::Library { name, corner: corner.clone(), cells }, counts))
}

fn characterise(session: &mut Session, spec: &Spec, dut: &Dut, grid: &Grid) -> Result<liberty::Cell, String> {
    let mut cell = liberty::Cell { name: spec.name.clone(), area: spec.area, leakage: Vec::new(), flip_flop: None, pins: Vec::new(), physical: Vec::new() };
    match &spec.behaviour {
        Behaviour::Physical(attributes) => {
            cell.physical = attributes.clone();
            cell.leakage = logic_leakage(session, dut, &[], &[])?;
        }
        Behaviour::Constant(outputs) => {
            let functions: Vec<(String, String)> = outputs.iter().map(|(pin, value)| (pin.clone(), if *value { "1" } else { "0" }.to_string())).collect();
            cell.leakage = logic_leakage(session, dut, &[], &functions)?;
            for (name, value) in outputs {
                let mut pin = Pin::new(name, Direction::Output);
                pin.function = Some(if *value { "1" } else { "0" }.to_string());
                cell.pins.push(pin);
            }
        }
        Behaviour::Logic { functions, arcs } => {
            cell.leakage = logic_leakage(session, dut, &spec.inputs, functions)?;
            let leakage = mean_watts(&cell.leakage);
            cell.pins = logic_pins(session, spec, dut, functions, arcs, grid, leakage)?;
        }
        Behaviour::Flop { pins, state, functions, storage } => {
            cell.flip_flop = Some(state.clone());
            cell.leakage = flop_leakage(session, dut, pins, storage)?;
            let leakage = mean_watts(&cell.leakage);
            cell.pins = flop_pins(session, spec, dut, pins, functions, grid, leakage)?;
        }
    }
    Ok(cell)
}

fn mean_watts(leakage: &[(String, f64)]) -> f64 {
    if leakage.is_empty() {
        0.0
    } else {
        leakage.iter().map(|(_, picowatts)| picowatts).sum::<f64>() / leakage.len() as f64 * 1e-12
    }
}

// ---------------------------------------------------------------- specs

/// The drive of a cell from its name (inv_4 drives four), one for a cell without.
pub fn drive(name: &str) -> f64 {
    name.rsplit('_').next().and_then(|last| last.parse::<f64>().ok()).filter(|drive| drive.is_finite() && *drive > 0.0).unwrap_or(1.0)
}

/// The area of a cell from its LEF's SIZE line, in um2. Every block of the
/// LEF must be closed, so that a file cut off after its SIZE is refused.
pub fn lef_area(path: &Path) -> Result<f64, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| format!("{file}: no LEF: {error}"))?;
    crate::lef::check_blocks(&text, &file)?;
    let mut area = None;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let words = crate::lef::words(line);
        if words.first() != Some(&"SIZE") {
            continue;
        }
        if area.is_some() {
            return Err(format!("{file}:{number}: a second SIZE"));
        }
        let garbled = || format!("{file}:{number}: garbled SIZE line '{}'", line.trim());
        let ["SIZE", width, "BY", height, ";"] = words.as_slice() else { return Err(garbled()) };
        let width = crate::lef::number(width, &file, number).map_err(|_| garbled())?;
        let height = crate::lef::number(height, &file, number).map_err(|_| garbled())?;
        if !(width > 0.0 && height > 0.0) {
            return Err(format!("{file}:{number}: SIZE {width} BY {height} is not a positive size"));
        }
        area = Some(width * height);
    }
    area.ok_or_else(|| format!("{file}: no SIZE"))
}

fn single_pin(expression: &crate::func::Expr, inverted: bool, file: &str, role: &str) -> Result<String, String> {
    use crate::func::Expr;
    match (expression, inverted) {
        (Expr::Pin(pin), false) => Ok(pin.clone()),
        (Expr::Not(inner), true) => match inner.as_ref() {
            Expr::Pin(pin) => Ok(pin.clone()),
            _ => Err(format!("{file}: the {role} must be one pin, inverted")),
        },
        _ => Err(format!("{file}: the {role} must be one pin{}", if inverted { ", inverted" } else { "" })),
    }
}

/// What the characteriser needs of a cell, from its source netlist, its
/// function file and its LEF.
pub fn spec(short: &str, subckt: &crate::netlist::Subckt, cells: &Path, lef: &Path) -> Result<Spec, String> {
    use crate::func::{self, Expr};
    let function = func::read(&cells.join(format!("{short}.func")), subckt)?;
    let area = lef_area(&lef.join(format!("{}.lef", subckt.name)))?;
    let outputs: Vec<String> = function.outputs.iter().map(|(pin, _)| pin.clone()).collect();
    let file = cells.join(format!("{short}.func")).display().to_string();
    let behaviour = if outputs.is_empty() {
        let mut attributes = vec!["dont_use", "dont_touch"];
        if short.starts_with("fill") {
            attributes.push("is_filler_cell");
        }
        Behaviour::Physical(attributes)
    } else if let Some(flip_flop) = &function.flip_flop {
        let clock = single_pin(&flip_flop.clocked_on, false, &file, "clocked_on")?;
        let data = single_pin(&flip_flop.next_state, false, &file, "next_state")?;
        let clear = match &flip_flop.clear {
            Some(clear) => single_pin(clear, true, &file, "clear")?,
            None => return Err(format!("{file}: a flip-flop without an active-low clear is not characterised yet")),
        };
        let state_of = |name: &str| function.outputs.iter().find(|(_, expression)| *expression == Expr::pin(name)).map(|(pin, _)| pin.clone());
        let q = state_of(&flip_flop.state.0).ok_or_else(|| format!("{file}: no output follows {}", flip_flop.state.0))?;
        let q_n = state_of(&flip_flop.state.1).ok_or_else(|| format!("{file}: no output follows {}", flip_flop.state.1))?;
        Behaviour::Flop {
            pins: flop::Pins { clock, data, clear, q, q_n },
            state: flip_flop.liberty(),
            functions: function.outputs.iter().map(|(pin, expression)| (pin.clone(), expression.to_string())).collect(),
            storage: function.storage.clone(),
        }
    } else if function.inputs.is_empty() {
        let mut constants = Vec::new();
        for (pin, expression) in &function.outputs {
            match expression {
                Expr::Constant(value) => constants.push((pin.clone(), *value)),
                _ => return Err(format!("{file}: output {pin} of a cell without inputs must be a constant")),
            }
        }
        Behaviour::Constant(constants)
    } else {
        let mut arcs = Vec::new();
        for (output, expression) in &function.outputs {
            for input in &function.inputs {
                let sides = func::sensitizing(expression, input, &function.inputs)?;
                if sides.is_empty() {
                    continue;
                }
                let sense = func::unateness(expression, input, &function.inputs)?;
                let sides = sides.into_iter().map(|side| side.0.into_iter().filter(|(pin, _)| pin != input).collect()).collect();
                arcs.push(Arc { input: input.clone(), output: output.clone(), sense, sides });
            }
        }
        Behaviour::Logic { functions: function.outputs.iter().map(|(pin, expression)| (pin.clone(), expression.to_string())).collect(), arcs }
    };
    Ok(Spec { name: subckt.name.clone(), area, inputs: function.inputs.clone(), outputs, drive: drive(short), behaviour })
}

// ---------------------------------------------------------------- the command

pub struct Request {
    pub out: PathBuf,
    pub cells: PathBuf,
    pub limits: PathBuf,
    pub corners: Vec<String>,
    pub only: Vec<String>,
}

/// Characterises the cells at each corner, one worker a corner side by
/// side, and writes OUT/lib/CORNER/detox.lib, OUT/verilog/detox.v (from
/// the typical corner) and OUT/char/runs.csv.
pub fn run(request: &Request) -> Result<(), String> {
    let rules = crate::tech::Rules::from_pdk_root()?;
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?);
    let corners = crate::corner::select(&crate::corner::read(&request.limits)?, &request.corners)?;
    let sources = crate::library::sources(&request.cells, &rules)?;
    let mut specs = Vec::new();
    let mut functions = Vec::new();
    for (short, subckt) in &sources {
        if !request.only.is_empty() && !request.only.iter().any(|name| crate::library::short_name(name) == short) {
            continue;
        }
        specs.push(spec(short, subckt, &request.cells, &request.out.join("lef"))?);
        functions.push(crate::func::read(&request.cells.join(format!("{short}.func")), subckt)?);
    }
    let grid = Grid::standard();
    let extracted = request.out.join("extracted");

    let results: Vec<Result<(liberty::Library, Vec<(String, usize)>), String>> = std::thread::scope(|scope| {
        let workers: Vec<_> = corners
            .iter()
            .map(|corner| {
                let (specs, grid, extracted, pdk_root, out) = (&specs, &grid, &extracted, &pdk_root, &request.out);
                scope.spawn(move || self::corner(out, corner, specs, extracted, pdk_root, grid))
            })
            .collect();
        workers.into_iter().map(|worker| worker.join().unwrap_or_else(|_| Err("a corner's worker panicked".to_string()))).collect()
    });

    // Nothing is written unless every corner succeeded, and the outputs of an earlier run that
    // this one would have replaced are removed, so that no two generations stand side by side
    let mut libraries = Vec::new();
    let mut failures = Vec::new();
    for (corner, result) in corners.iter().zip(results) {
        match result {
            Ok(library) => libraries.push((corner, library)),
            Err(error) => failures.push(format!("{}: {error}", corner.name)),
        }
    }
    let outputs = outputs(&request.out, &corners);
    if !failures.is_empty() {
        let mut removed = Vec::new();
        for path in &outputs {
            if path.exists() {
                std::fs::remove_file(path).map_err(|error| format!("{}: {error}", path.display()))?;
                removed.push(path.display().to_string());
            }
        }
        let removed = if removed.is_empty() { "no earlier output was there to remove".to_string() } else { format!("removed the earlier {}", removed.join(", ")) };
        return Err(format!("{} of {} failed, so nothing was written and {removed}\n{}", crate::why::plural(failures.len(), "corner"), corners.len(), failures.join("\n")));
    }

    let mut report = String::from("# Generated by `detox char`: ngspice analyses of each cell and corner\ncorner,cell,runs\n");
    let mut typical = None;
    for (corner, (library, counts)) in libraries {
        write(&request.out.join("lib").join(&corner.name).join("detox.lib"), &liberty::write(&library))?;
        for (cell, runs) in counts {
            report.push_str(&format!("{},{cell},{runs}\n", corner.name));
        }
        if corner.process == "tt" {
            typical = Some(library);
        }
    }
    write(&request.out.join("char").join("runs.csv"), &report)?;
    if let Some(library) = typical {
        write(&request.out.join("verilog").join("detox.v"), &crate::verilog::write(&library, &functions)?)?;
    }
    Ok(())
}

/// The files that a run at these corners writes: each corner's Liberty, the run counts, and the
/// Verilog when a typical corner is among them.
pub fn outputs(out: &Path, corners: &[Corner]) -> Vec<PathBuf> {
    let mut paths: Vec<PathBuf> = corners.iter().map(|corner| out.join("lib").join(&corner.name).join("detox.lib")).collect();
    paths.push(out.join("char").join("runs.csv"));
    if corners.iter().any(|corner| corner.process == "tt") {
        paths.push(out.join("verilog").join("detox.v"));
    }
    paths
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn states_count_up_from_all_low_with_the_first_input_most_significant() {
        let inputs = ["A".to_string(), "B".to_string()];
        let all = states(&inputs);
        assert_eq!(all.len(), 4);
        assert_eq!(when(&all[0]), "!A&!B");
        assert_eq!(when(&all[1]), "!A&B");
        assert_eq!(when(&all[3]), "A&B");
        assert_eq!(states(&[]), vec![Vec::<(String, bool)>::new()]);
    }

    #[test]
    fn leakage_under_the_current_tolerance_is_zero_and_above_it_is_kept() {
        assert_eq!(resolved(-0.000028, 3.3), 0.0);
        assert_eq!(resolved(0.0032, 3.3), 0.0);
        assert_eq!(resolved(0.0034, 3.3), 0.0034);
        assert_eq!(resolved(-0.0034, 3.3), -0.0034);
    }

    #[test]
    fn decks_of_the_largest_load_and_slew_stay_under_twenty_nanoseconds() {
        let grid = Grid::standard();
        let stop = flop::START + grid.slews.last().unwrap() / bench::SLEW_SPAN + settle(*grid.loads.last().unwrap(), 1.0);
        assert!(stop < 20e-9, "{stop}");
    }
}
