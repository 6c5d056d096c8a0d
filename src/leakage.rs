// ============================================================================
// leakage.rs : standby power of combinational and held cell states
// ============================================================================

use std::collections::HashMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::spice::{self, Session};

/// Options of every leakage deck, so that femtoampere currents are resolved.
pub const OPTIONS: &str = ".option abstol=1e-15 gmin=1e-15";

/// Largest time step of a writing transient (s). The transient only has to
/// find the state, because its leakage is read at DC.
pub const STEP: f64 = 20e-12;

/// Storage nodes and outputs must lie within this fraction of vdd from a rail.
pub const RAIL_BAND: f64 = 0.1;

// ---------------------------------------------------------------- cell and state

/// A cell under test: its extracted netlist and the direction of its ports.
#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    nodes: Vec<String>,
}

impl Cell {
    /// Reads the subcircuit `name` of a netlist. Every port is VDD, VSS, an
    /// input or an output, because an input taken for an output would float
    /// and an operating point with a floating gate converges without a word.
    pub fn read(netlist: &Path, name: &str, inputs: &[&str], outputs: &[&str]) -> Result<Cell, String> {
        let text = std::fs::read_to_string(netlist).map_err(|error| format!("{}: cannot read the netlist of {name}: {error}", netlist.display()))?;
        let netlist = netlist.canonicalize().map_err(|error| format!("{}: {error}", netlist.display()))?;
        let file = netlist.display().to_string();
        let ports = spice::subckt_ports(&text, name).map_err(|error| format!("{file}: {error}"))?;
        spice::check_values(&text, &file)?;
        for port in ["VDD", "VSS"].iter().chain(inputs).chain(outputs) {
            if !ports.iter().any(|known| known == port) {
                return Err(format!("{file}: {name} has no port {port}"));
            }
        }
        for port in &ports {
            let roles = [port == "VDD" || port == "VSS", inputs.contains(&port.as_str()), outputs.contains(&port.as_str())];
            match roles.iter().filter(|role| **role).count() {
                0 => return Err(format!("{file}: port {port} of {name} is given as neither input nor output")),
                1 => {}
                _ => return Err(format!("{file}: port {port} of {name} is given more than one direction")),
            }
        }
        let nodes = subckt_nodes(&text, name, &file)?;
        let owned = |pins: &[&str]| pins.iter().map(|pin| pin.to_string()).collect();
        Ok(Cell { name: name.to_string(), netlist, ports, inputs: owned(inputs), outputs: owned(outputs), nodes })
    }

    /// Every node of the subcircuit, ports first.
    fn nodes(&self) -> Vec<String> {
        let mut all = self.ports.clone();
        all.extend(self.nodes.iter().filter(|node| !self.ports.contains(node)).cloned());
        all
    }

    /// The deck net of a port, or the hierarchical name of an inner node.
    fn net(&self, node: &str) -> String {
        if self.ports.iter().any(|port| port == node) {
            match node {
                "VSS" => "0".to_string(),
                _ => node.to_ascii_lowercase(),
            }
        } else {
            format!("xdut.{}", node.to_ascii_lowercase())
        }
    }
}

/// Input levels of a state and the output levels it must show.
#[derive(Clone, Debug, PartialEq)]
pub struct State {
    pub inputs: Vec<(String, bool)>,
    pub outputs: Vec<(String, bool)>,
}

impl State {
    /// The Liberty `when` of the state, inputs then outputs.
    pub fn when(&self) -> String {
        let terms: Vec<String> = self.inputs.iter().chain(&self.outputs).map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") }).collect();
        terms.join("&")
    }

    /// A short name for the deck files, such as CLK0_D1_RESET_B1_Q1.
    fn label(&self) -> String {
        let levels: Vec<String> = self.inputs.iter().chain(self.outputs.iter().take(1)).map(|(pin, high)| format!("{pin}{}", u8::from(*high))).collect();
        if levels.is_empty() {
            "held".to_string()
        } else {
            levels.join("_")
        }
    }
}

/// The writing sequence of a held state: PWL points (s, V) of every input,
/// ending at the state's input levels, and the length of the transient (s).
#[derive(Clone, Debug, PartialEq)]
pub struct Sequence {
    pub state: State,
    pub waves: Vec<(String, Vec<(f64, f64)>)>,
    pub stop: f64,
}

/// Leakage of a held state (nW) at its DC operating point and at the end of
/// its writing transient, with the node voltages (V) of the operating point.
#[derive(Clone, Debug)]
pub struct Held {
    pub leakage: f64,
    pub transient_end: f64,
    pub voltages: Vec<(String, f64)>,
}

// ---------------------------------------------------------------- combinational state

/// Leakage (nW) of a combinational state: the power that the supply and
/// every input source deliver at an operating point. Outputs named in the
/// state are confirmed at their rails.
pub fn combinational(session: &mut Session, cell: &Cell, state: &State) -> Result<f64, String> {
    let vdd = session.corner.vdd;
    let deck = format!("leak_{}_{}", short(&cell.name), state.label());
    let levels = levels(cell, state, vdd)?;
    let sources: Vec<(String, String)> = levels.iter().map(|(port, volts)| (port.clone(), format!("dc {volts}"))).collect();
    let (mut body, supplies) = circuit(cell, &sources, vdd)?;

    let outputs: Vec<String> = state.outputs.iter().map(|(pin, _)| pin.clone()).collect();
    let probes = probes(cell, &outputs);
    body.push_str(".control\nop\n");
    body.push_str(&prints(&supplies, &probes, ""));
    body.push_str(".endc\n");
    let log = session.run(&deck, &body, 1).map_err(|error| format!("{}: {error}", cell.name))?;
    let values = printed(&log, &session.path(&format!("{deck}.log")).display().to_string())?;

    let voltages = voltages(&values, &probes).map_err(|error| format!("{}: {deck}: {error}", cell.name))?;
    check_outputs(&cell.name, &state.outputs, &voltages, vdd, &format!("at the operating point of {deck}"))?;
    total(&values, supplies.len(), vdd).map_err(|error| format!("{}: {deck}: {error}", cell.name))
}

// ---------------------------------------------------------------- held state

/// Leakage of a held state. The state is written by a gear transient, and
/// its leakage is read at an operating point started by nodeset from the
/// transient's final node voltages, because the transient's end still
/// carries the tails of switched nodes and a plain operating point leaves a
/// cross-coupled pair at its metastable point. The outputs must reach their
/// rails at both ends, and no storage node may lie between 10% and 90% of
/// vdd at the operating point.
///
/// A pair that the sequence never sets still leaves its metastable point
/// within about 1 ns of a gear transient, by rounding alone, so the write is
/// run a second time from the opposite storage state (.ic) and every
/// storage node must end on the same side of vdd/2 both times.
pub fn held(session: &mut Session, cell: &Cell, sequence: &Sequence, storage: &[String]) -> Result<Held, String> {
    let vdd = session.corner.vdd;
    let state = &sequence.state;
    let deck = format!("leak_{}_{}", short(&cell.name), state.label());
    let levels = levels(cell, state, vdd)?;
    let nodes = cell.nodes();
    if storage.is_empty() {
        return Err(format!("{}: a held state needs its storage nodes", cell.name));
    }
    for node in storage {
        if !nodes.contains(node) {
            return Err(format!("{}: storage node {node} is not a node of the netlist", cell.name));
        }
    }
    if let Some((pin, _)) = sequence.waves.iter().find(|(pin, _)| !levels.iter().any(|(port, _)| port == pin)) {
        return Err(format!("{}: the writing sequence drives {pin}, which the state does not set", cell.name));
    }
    let mut waves = Vec::new();
    for (port, volts) in &levels {
        let points = sequence.waves.iter().find(|(name, _)| name == port).map(|(_, points)| points.as_slice()).unwrap_or(&[]);
        waves.push((port.clone(), pwl(&cell.name, port, points, *volts, sequence.stop)?));
    }
    let free: Vec<String> = nodes.iter().filter(|node| !is_driven(cell, node)).cloned().collect();
    let probes = probes(cell, &free);

    // writing transient
    let written = format!("{deck}_write");
    let (values, sources) = write(session, cell, &waves, &probes, sequence.stop, &[], &written)?;
    let finals = voltages(&values, &probes).map_err(|error| format!("{}: {written}: {error}", cell.name))?;
    check_outputs(&cell.name, &state.outputs, &finals, vdd, &format!("at the end of {written}"))?;
    let transient_end = total(&values, sources, vdd).map_err(|error| format!("{}: {written}: {error}", cell.name))?;

    // same write from the opposite storage state
    let level = |node: &String| finals.iter().find(|(name, _)| name == node).map(|(_, volts)| *volts).unwrap_or(f64::NAN);
    let opposite: Vec<(String, f64)> = storage.iter().map(|node| (node.clone(), if level(node) > vdd / 2.0 { 0.0 } else { vdd })).collect();
    let rewritten = format!("{deck}_rewrite");
    let (values, _) = write(session, cell, &waves, &probes, sequence.stop, &opposite, &rewritten)?;
    let again = voltages(&values, &probes).map_err(|error| format!("{}: {rewritten}: {error}", cell.name))?;
    for node in storage {
        let other = again.iter().find(|(name, _)| name == node).map(|(_, volts)| *volts).unwrap_or(f64::NAN);
        if (level(node) > vdd / 2.0) != (other > vdd / 2.0) {
            return Err(format!(
                "{}: storage node {node} ends at {:.3} V in {written} and at {other:.3} V in {rewritten}, which starts from the opposite state, so the sequence does not set it",
                cell.name,
                level(node)
            ));
        }
    }

    // operating point from the written state
    let dc: Vec<(String, String)> = levels.iter().map(|(port, volts)| (port.clone(), format!("dc {volts}"))).collect();
    let (mut body, supplies) = circuit(cell, &dc, vdd)?;
    for (node, volts) in &finals {
        let _ = writeln!(body, ".nodeset v({})={volts:e}", cell.net(node));
    }
    body.push_str(".control\nop\n");
    body.push_str(&prints(&supplies, &probes, ""));
    body.push_str(".endc\n");
    let hold = format!("{deck}_hold");
    let log = session.run(&hold, &body, 1).map_err(|error| format!("{}: {error}", cell.name))?;
    let values = printed(&log, &session.path(&format!("{hold}.log")).display().to_string())?;
    let voltages = voltages(&values, &probes).map_err(|error| format!("{}: {hold}: {error}", cell.name))?;
    for node in storage {
        let volts = voltages.iter().find(|(name, _)| name == node).map(|(_, volts)| *volts).unwrap_or(f64::NAN);
        if !at_rail(volts, vdd) {
            return Err(format!(
                "{}: {hold}: storage node {node} at {volts:.3} V lies between 10% and 90% of vdd ({vdd} V), so the state was not held",
                cell.name
            ));
        }
    }
    check_outputs(&cell.name, &state.outputs, &voltages, vdd, &format!("at the operating point of {hold}"))?;
    let leakage = total(&values, supplies.len(), vdd).map_err(|error| format!("{}: {hold}: {error}", cell.name))?;
    Ok(Held { leakage, transient_end, voltages })
}

/// One gear transient of a writing sequence, from the operating point of
/// its first input levels with the given nodes held there (.ic). Returns
/// the printed values at its end and the number of sources.
fn write(
    session: &mut Session,
    cell: &Cell,
    waves: &[(String, String)],
    probes: &[(String, String)],
    stop: f64,
    start: &[(String, f64)],
    name: &str,
) -> Result<(HashMap<String, f64>, usize), String> {
    let (mut body, supplies) = circuit(cell, waves, session.corner.vdd)?;
    for (node, volts) in start {
        let _ = writeln!(body, ".ic v({})={volts}", cell.net(node));
    }
    let _ = writeln!(body, ".option method=gear\n.control\ntran {STEP:e} {stop:e}");
    body.push_str(&prints(&supplies, probes, "[length(time)-1]"));
    body.push_str(".endc\n");
    let log = session.run(name, &body, 1).map_err(|error| format!("{}: {error}", cell.name))?;
    Ok((printed(&log, &session.path(&format!("{name}.log")).display().to_string())?, supplies.len()))
}

/// The storage nodes that a .func file names on its `storage :` line.
pub fn storage(func: &str, file: &str) -> Result<Vec<String>, String> {
    let line = func.lines().find(|line| line.trim_start().starts_with("storage")).ok_or_else(|| format!("{file}: no storage line"))?;
    let (_, list) = line.split_once(':').ok_or_else(|| format!("{file}: garbled storage line"))?;
    let list = list.trim().strip_suffix(';').ok_or_else(|| format!("{file}: storage line without its closing ;"))?;
    let nodes: Vec<String> = list.split_whitespace().map(str::to_string).collect();
    if nodes.is_empty() {
        return Err(format!("{file}: storage line names no node"));
    }
    Ok(nodes)
}

// ---------------------------------------------------------------- dfrbp_1 states

/// The twelve states of dfrbp_1 that can be written. With RESET_B low Q is
/// 0, so four of the sixteen combinations of D, CLK, RESET_B and Q are left
/// out.
pub fn dfrbp_1_states() -> Vec<State> {
    let mut states = Vec::new();
    for reset_b in [false, true] {
        for clk in [false, true] {
            for d in [false, true] {
                for q in [false, true] {
                    if q && !reset_b {
                        continue;
                    }
                    let inputs = vec![("CLK".to_string(), clk), ("D".to_string(), d), ("RESET_B".to_string(), reset_b)];
                    states.push(State { inputs, outputs: vec![("Q".to_string(), q), ("Q_N".to_string(), !q)] });
                }
            }
        }
    }
    states
}

/// The writing sequence of a dfrbp_1 state: reset with D at Q, release
/// RESET_B unless the state holds it low, clock Q in, then bring CLK and D
/// to their final levels.
pub fn dfrbp_1_sequence(state: &State, vdd: f64) -> Result<Sequence, String> {
    let level = |pins: &[(String, bool)], pin: &str| pins.iter().find(|(name, _)| name == pin).map(|(_, high)| *high).ok_or_else(|| format!("dfrbp_1 state {} has no {pin}", state.when()));
    let (clk, d, reset_b) = (level(&state.inputs, "CLK")?, level(&state.inputs, "D")?, level(&state.inputs, "RESET_B")?);
    let (q, q_n) = (level(&state.outputs, "Q")?, level(&state.outputs, "Q_N")?);
    if state.inputs.len() != 3 || state.outputs.len() != 2 {
        return Err(format!("dfrbp_1 state {} names other pins", state.when()));
    }
    if q == q_n || (q && !reset_b) {
        return Err(format!("dfrbp_1 state {} cannot be written", state.when()));
    }

    let edge = 100e-12;
    let volts = |high: bool| if high { vdd } else { 0.0 };
    let step = |start: bool, points: &[(f64, bool)]| {
        let mut wave = vec![(0.0, volts(start))];
        let mut now = start;
        for &(time, high) in points {
            if high != now {
                wave.push((time, volts(now)));
                wave.push((time + edge, volts(high)));
                now = high;
            }
        }
        wave
    };
    let waves = vec![
        ("CLK".to_string(), step(false, &[(2e-9, true), (4e-9, clk)])),
        ("D".to_string(), step(q, &[(5e-9, d)])),
        ("RESET_B".to_string(), step(false, &[(1e-9, reset_b)])),
    ];
    Ok(Sequence { state: state.clone(), waves, stop: 8e-9 })
}

// ---------------------------------------------------------------- deck parts

/// The cell name without the library prefix.
fn short(cell: &str) -> &str {
    cell.strip_prefix("detox_").unwrap_or(cell)
}

/// The level (V) of every input named in the state, in the state's order.
fn levels(cell: &Cell, state: &State, vdd: f64) -> Result<Vec<(String, f64)>, String> {
    let mut levels = Vec::new();
    for (pin, high) in &state.inputs {
        if !cell.inputs.contains(pin) {
            return Err(format!("{}: the state sets {pin}, which is no input of the cell", cell.name));
        }
        levels.push((pin.clone(), if *high { vdd } else { 0.0 }));
    }
    for (pin, _) in &state.outputs {
        if !cell.outputs.contains(pin) {
            return Err(format!("{}: the state expects {pin}, which is no output of the cell", cell.name));
        }
    }
    Ok(levels)
}

/// The PWL source text of one input, checked to rise in time within the
/// transient and to end at the state's level.
fn pwl(cell: &str, port: &str, points: &[(f64, f64)], level: f64, stop: f64) -> Result<String, String> {
    let Some(last) = points.last() else {
        return Err(format!("{cell}: the writing sequence has no waveform for input {port}"));
    };
    if points.windows(2).any(|pair| pair[1].0 <= pair[0].0) || points[0].0 < 0.0 || last.0 >= stop {
        return Err(format!("{cell}: the waveform of input {port} must rise in time from 0 and end before {stop:e} s"));
    }
    if !((last.1 - level).abs() <= 1e-6) {
        return Err(format!("{cell}: the waveform of input {port} ends at {} V, not at its final level {level} V", last.1));
    }
    let values: Vec<String> = points.iter().map(|(time, volts)| format!("{time:e} {volts}")).collect();
    Ok(format!("pwl({})", values.join(" ")))
}

/// The netlist, the supply, one source for each given input and the
/// checked instance. Returns the deck text and the (source, net) pairs.
fn circuit(cell: &Cell, inputs: &[(String, String)], vdd: f64) -> Result<(String, Vec<(String, String)>), String> {
    let nets: Vec<(String, String)> = cell.ports.iter().map(|port| (port.clone(), cell.net(port))).collect();
    let mut supplies = vec![("vvdd".to_string(), "vdd".to_string())];
    let mut body = format!("{OPTIONS}\n.include {}\nvvdd vdd 0 dc {vdd}\n", cell.netlist.display());
    for (port, value) in inputs {
        let net = cell.net(port);
        let source = format!("vin_{net}");
        let _ = writeln!(body, "{source} {net} 0 {value}");
        supplies.push((source, net));
    }
    let driven: Vec<String> = supplies.iter().map(|(_, net)| net.clone()).collect();
    body.push_str(&spice::instance(&cell.ports, &cell.name, &nets, &driven, &cell.inputs)?);
    body.push('\n');
    Ok((body, supplies))
}

/// Nodes whose voltage no source sets: the inner nodes and the outputs.
fn is_driven(cell: &Cell, node: &str) -> bool {
    node == "VDD" || node == "VSS" || cell.inputs.iter().any(|input| input == node)
}

/// (node, vector) pairs for the voltages to be printed.
fn probes(cell: &Cell, nodes: &[String]) -> Vec<(String, String)> {
    nodes.iter().map(|node| (node.clone(), format!("v({})", cell.net(node)))).collect()
}

/// Control lines that print the power (W) of every source as lkp0.. and the
/// voltage of every probe as lkn0.., each taken at `index`.
fn prints(supplies: &[(String, String)], probes: &[(String, String)], index: &str) -> String {
    let mut text = String::new();
    let mut names = Vec::new();
    for (number, (source, net)) in supplies.iter().enumerate() {
        let _ = writeln!(text, "let lkp{number} = (-v({net})*i({source})){index}");
        names.push(format!("lkp{number}"));
    }
    for (number, (_, vector)) in probes.iter().enumerate() {
        let _ = writeln!(text, "let lkn{number} = ({vector}){index}");
        names.push(format!("lkn{number}"));
    }
    for chunk in names.chunks(8) {
        let _ = writeln!(text, "print {}", chunk.join(" "));
    }
    text
}

/// The lkp and lkn values that a log printed. ngspice prints nan for a
/// diverged node and Rust reads it as a number, so only finite values pass.
pub fn printed(log: &str, file: &str) -> Result<HashMap<String, f64>, String> {
    let mut values = HashMap::new();
    for (index, line) in log.lines().enumerate() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        if !(name.starts_with("lkp") || name.starts_with("lkn")) || !name[3..].chars().all(|c| c.is_ascii_digit()) {
            continue;
        }
        let value = value
            .trim()
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .ok_or_else(|| format!("{file}:{}: garbled value of {name}: {}", index + 1, value.trim()))?;
        values.insert(name.to_string(), value);
    }
    Ok(values)
}

fn value(values: &HashMap<String, f64>, name: &str) -> Result<f64, String> {
    values.get(name).copied().ok_or_else(|| format!("the log printed no {name}"))
}

fn voltages(values: &HashMap<String, f64>, probes: &[(String, String)]) -> Result<Vec<(String, f64)>, String> {
    probes.iter().enumerate().map(|(number, (node, _))| Ok((node.clone(), value(values, &format!("lkn{number}"))?))).collect()
}

/// The power (nW) that all sources deliver. A total below the resolution of
/// abstol (1 fA a source at vdd) means a wrong deck, so it fails.
fn total(values: &HashMap<String, f64>, sources: usize, vdd: f64) -> Result<f64, String> {
    let mut watts = 0.0;
    for number in 0..sources {
        watts += value(values, &format!("lkp{number}"))?;
    }
    let resolution = sources as f64 * vdd * 1e-15;
    if !(watts >= -resolution) {
        return Err(format!("the sources absorb {watts:e} W, more than the {resolution:e} W that abstol resolves"));
    }
    Ok(watts * 1e9)
}

/// True for a voltage within 10% of vdd from either rail.
pub fn at_rail(volts: f64, vdd: f64) -> bool {
    volts <= RAIL_BAND * vdd || volts >= (1.0 - RAIL_BAND) * vdd
}

/// Every expected output within 10% of vdd from its own rail.
fn check_outputs(cell: &str, outputs: &[(String, bool)], voltages: &[(String, f64)], vdd: f64, place: &str) -> Result<(), String> {
    for (pin, high) in outputs {
        let volts = voltages.iter().find(|(node, _)| node == pin).map(|(_, volts)| *volts).ok_or_else(|| format!("{cell}: no voltage of output {pin} {place}"))?;
        let reached = if *high { volts >= (1.0 - RAIL_BAND) * vdd } else { volts <= RAIL_BAND * vdd };
        if !reached {
            return Err(format!("{cell}: output {pin} at {volts:.3} V {place}, not at its expected level {}", u8::from(*high)));
        }
    }
    Ok(())
}

// ---------------------------------------------------------------- netlist nodes

/// The nodes of a subcircuit's elements (X, M, C, R, D lines), ground left
/// out. Any other element fails, so that no node escapes the nodeset.
fn subckt_nodes(text: &str, name: &str, file: &str) -> Result<Vec<String>, String> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if let Some(rest) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, previous)) => {
                    previous.push(' ');
                    previous.push_str(rest);
                }
                None => return Err(format!("{file}:{}: continuation without a line", number + 1)),
            }
        } else if !line.is_empty() && !line.starts_with('*') {
            lines.push((number + 1, line.to_string()));
        }
    }

    let start = lines
        .iter()
        .position(|(_, line)| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name
        })
        .ok_or_else(|| format!("{file}: no .subckt {name}"))?;
    let mut nodes: Vec<String> = Vec::new();
    for (number, line) in &lines[start + 1..] {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0].to_ascii_lowercase();
        if first.starts_with(".ends") {
            return Ok(nodes);
        }
        let count = match first.chars().next() {
            Some('x') => words.iter().position(|word| word.contains('=')).unwrap_or(words.len()).saturating_sub(2),
            Some('m') => 4,
            Some('c' | 'r' | 'd') => 2,
            _ => return Err(format!("{file}:{number}: unparsed line in {name}: {line}")),
        };
        if count == 0 || words.len() < count + 2 {
            return Err(format!("{file}:{number}: unparsed line in {name}: {line}"));
        }
        for node in &words[1..=count] {
            if *node != "0" && !nodes.iter().any(|known| known == node) {
                nodes.push(node.to_string());
            }
        }
    }
    Err(format!("{file}: .subckt {name} has no .ends"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_rail_bands_end_at_ten_and_ninety_percent() {
        assert!(at_rail(0.329, 3.3) && at_rail(2.971, 3.3));
        assert!(!at_rail(0.331, 3.3) && !at_rail(2.969, 3.3) && !at_rail(f64::NAN, 3.3));
        let voltages = vec![("Q".to_string(), 2.971), ("Q_N".to_string(), 0.331)];
        assert!(check_outputs("ff", &[("Q".to_string(), true)], &voltages, 3.3, "here").is_ok());
        let low = check_outputs("ff", &[("Q_N".to_string(), false)], &voltages, 3.3, "here").unwrap_err();
        assert!(low.contains("output Q_N at 0.331 V here, not at its expected level 0"), "{low}");
        assert!(check_outputs("ff", &[("Q".to_string(), false)], &voltages, 3.3, "here").is_err());
        assert!(check_outputs("ff", &[("QX".to_string(), false)], &voltages, 3.3, "here").unwrap_err().contains("no voltage of output QX"));
    }

    #[test]
    fn the_total_sums_every_source_and_refuses_absorbed_power() {
        let log = "Circuit: x\nlkp0 = 2.9591179767e-13\nlkp1 = -1.0000000000e-15\nlkn0 = 3.2999999998e+00\n";
        let values = printed(log, "x.log").unwrap();
        assert!((total(&values, 2, 3.3).unwrap() - 2.9491179767e-4).abs() < 1e-12);
        let values = printed("lkp0 = -6.0e-15\nlkp1 = -0.7e-15\n", "x.log").unwrap();
        assert!(total(&values, 2, 3.3).unwrap_err().contains("absorb"));
        let values = printed("lkp0 = -6.0e-15\nlkp1 = -0.5e-15\n", "x.log").unwrap();
        assert!(total(&values, 2, 3.3).is_ok());
        assert!(total(&values, 3, 3.3).unwrap_err().contains("no lkp2"));
        assert!(printed("lkn0 = 3.3V\n", "x.log").unwrap_err().contains("garbled value of lkn0"));
    }

    #[test]
    fn the_storage_line_must_name_its_nodes() {
        let func = "ff (IQ, IQN) {\n}\nstorage : m1 m2 s1 s2 ;\n";
        assert_eq!(storage(func, "f").unwrap(), ["m1", "m2", "s1", "s2"]);
        assert!(storage("ff (IQ, IQN) {\n}\n", "f").unwrap_err().contains("no storage line"));
        assert!(storage("storage : ;\n", "f").unwrap_err().contains("names no node"));
        assert!(storage("storage : m1 m2\n", "f").unwrap_err().contains("closing"));
    }

    #[test]
    fn nodes_are_read_from_every_element_and_unknown_elements_fail() {
        let text = "* x\n.subckt cell A Y VDD VSS\nX0 Y A n1 VSS sg13_hv_nmos w=0.75u\n+ l=0.45u\nX1 n1 A VSS VSS sg13_hv_nmos\nCw0 Y n2 1f\nR0 n2 0 1e15\n.ends cell\n";
        assert_eq!(subckt_nodes(text, "cell", "f").unwrap(), ["Y", "A", "n1", "VSS", "n2"]);
        let unknown = text.replace("R0 n2 0 1e15", "L0 n2 0 1n");
        assert!(subckt_nodes(&unknown, "cell", "f").unwrap_err().contains("f:7: unparsed line in cell: L0"));
        assert!(subckt_nodes(&text.replace(".ends cell\n", ""), "cell", "f").unwrap_err().contains("has no .ends"));
        assert!(subckt_nodes(text, "other", "f").is_err());
    }

    #[test]
    fn twelve_states_of_dfrbp_1_are_written_and_none_holds_q_in_reset() {
        let states = dfrbp_1_states();
        assert_eq!(states.len(), 12);
        for (index, state) in states.iter().enumerate() {
            assert!(!states[..index].contains(state));
            assert!(!state.when().contains("!RESET_B&Q&"), "{}", state.when());
            let sequence = dfrbp_1_sequence(state, 3.3).unwrap();
            for (pin, high) in &state.inputs {
                let wave = &sequence.waves.iter().find(|(name, _)| name == pin).unwrap().1;
                assert_eq!(wave.last().unwrap().1, if *high { 3.3 } else { 0.0 }, "{pin} of {}", state.when());
                assert!(wave.last().unwrap().0 < sequence.stop);
            }
        }
        assert_eq!(states[11].when(), "CLK&D&RESET_B&Q&!Q_N");
        let mut unreachable = states[0].clone();
        unreachable.outputs = vec![("Q".to_string(), true), ("Q_N".to_string(), false)];
        assert!(dfrbp_1_sequence(&unreachable, 3.3).unwrap_err().contains("cannot be written"));
        let mut missing = states[0].clone();
        missing.inputs.pop();
        assert!(dfrbp_1_sequence(&missing, 3.3).unwrap_err().contains("has no RESET_B"));
    }

    #[test]
    fn a_waveform_must_end_at_its_level_inside_the_transient() {
        assert_eq!(pwl("c", "A", &[(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 3.3)], 3.3, 2e-9).unwrap(), "pwl(0e0 0 1e-9 0 1.1e-9 3.3)");
        assert!(pwl("c", "A", &[(0.0, 0.0)], 3.3, 2e-9).unwrap_err().contains("not at its final level"));
        assert!(pwl("c", "A", &[(0.0, 0.0), (2e-9, 0.0)], 0.0, 2e-9).is_err());
        assert!(pwl("c", "A", &[(1e-9, 0.0), (1e-9, 3.3)], 3.3, 2e-9).is_err());
        assert!(pwl("c", "A", &[], 3.3, 2e-9).unwrap_err().contains("no waveform for input A"));
    }
}
