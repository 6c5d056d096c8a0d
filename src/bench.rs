// ============================================================================
// bench.rs : transient runs of one extracted cell and their measures
// ============================================================================

use std::path::{Path, PathBuf};

use crate::spice::{self, Data, Session};

/// Simulator options of every transient, as signoff's own arcs runs use
/// them, so that both simulate the same way.
pub const OPTIONS: &str = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15";

/// Share of the full swing that a slew spans (20% to 80%).
pub const SLEW_SPAN: f64 = 0.6;

/// An extracted cell under test.
#[derive(Clone, Debug)]
pub struct Dut {
    pub name: String,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub vdd: f64,
}

impl Dut {
    pub fn read(name: &str, netlist: &Path, inputs: &[String], outputs: &[String], vdd: f64) -> Result<Dut, String> {
        let text = std::fs::read_to_string(netlist).map_err(|error| format!("{}: no extracted netlist of {name}: {error}", netlist.display()))?;
        let ports = spice::subckt_ports(&text, name).map_err(|error| format!("{}: {error}", netlist.display()))?;
        spice::check_values(&text, &netlist.display().to_string())?;
        let netlist = netlist.canonicalize().map_err(|error| format!("{}: {error}", netlist.display()))?;
        Ok(Dut { name: name.to_string(), netlist, ports, inputs: inputs.to_vec(), outputs: outputs.to_vec(), vdd })
    }

    /// The deck's net of a port: its name in lower case, the supplies as vdd and vss.
    pub fn net(port: &str) -> String {
        port.to_ascii_lowercase()
    }

    /// The instance line of the cell, with the supplies on vdd and vss and
    /// a source on each of the `driven` inputs.
    pub fn instance(&self, driven: &[&String]) -> Result<String, String> {
        let nets: Vec<(String, String)> = self.ports.iter().map(|port| (port.clone(), Dut::net(port))).collect();
        let mut sources = vec!["vdd".to_string(), "vss".to_string()];
        sources.extend(driven.iter().map(|port| Dut::net(port)));
        spice::instance(&self.ports, &self.name, &nets, &sources, &self.inputs)
    }
}

/// A piecewise-linear waveform, times in s and levels in V.
pub type Wave = Vec<(f64, f64)>;

/// A level held from the start.
pub fn level(value: f64) -> Wave {
    vec![(0.0, value)]
}

/// A straight ramp whose 20% to 80% time is `slew`, starting at `start`.
pub fn ramp(start: f64, slew: f64, from: f64, to: f64) -> Wave {
    vec![(0.0, from), (start, from), (start + slew / SLEW_SPAN, to)]
}

/// Appends a ramp to a waveform that has settled at its last level.
pub fn then(mut wave: Wave, start: f64, slew: f64, to: f64) -> Wave {
    let from = wave.last().map(|point| point.1).unwrap_or(0.0);
    let last = wave.last().map(|point| point.0).unwrap_or(0.0);
    assert!(start > last, "ramps of a waveform must follow each other");
    wave.push((start, from));
    wave.push((start + slew / SLEW_SPAN, to));
    wave
}

/// One transient: a waveform on every input, a load on every output.
#[derive(Clone, Debug)]
pub struct Stimulus {
    pub inputs: Vec<(String, Wave)>,
    pub loads: Vec<(String, f64)>,
    pub stop: f64,
}

fn pwl(wave: &Wave, stop: f64) -> String {
    let mut points: Vec<String> = wave.iter().map(|(time, value)| format!("{time:.6e} {value}")).collect();
    let last = wave.last().map(|point| point.1).unwrap_or(0.0);
    points.push(format!("{:.6e} {last}", (stop * 10.0).max(1.0)));
    points.join(" ")
}

/// Runs every stimulus of a batch in one ngspice process and returns the
/// data of each: time, each input and output voltage, the VDD current and
/// each input current.
pub fn run(session: &mut Session, dut: &Dut, name: &str, stimuli: &[Stimulus]) -> Result<Vec<Data>, String> {
    run_from(session, dut, name, stimuli, &[])
}

/// The same, each transient starting from an operating point that the
/// nodeset lines guide to a stored state.
pub fn run_from(session: &mut Session, dut: &Dut, name: &str, stimuli: &[Stimulus], nodeset: &[String]) -> Result<Vec<Data>, String> {
    let first = stimuli.first().ok_or_else(|| format!("{}: an empty batch {name}", dut.name))?;
    let driven: Vec<&String> = first.inputs.iter().map(|(port, _)| port).collect();
    let instance = dut.instance(&driven)?;

    let mut body = format!(".include \"{}\"\n{instance}\nvvdd vdd 0 {}\nvvss vss 0 0\n", dut.netlist.display(), dut.vdd);
    for (port, wave) in &first.inputs {
        body.push_str(&format!("v{0} {0} 0 pwl({1})\n", Dut::net(port), pwl(wave, first.stop)));
    }
    for output in &dut.outputs {
        body.push_str(&format!("c{0} {0} 0 1e-18\n", Dut::net(output)));
    }
    body.push_str(&format!(".option {OPTIONS} abstol={:e}\n", dut.vdd * 1e-9));
    for line in nodeset {
        body.push_str(line);
        body.push('\n');
    }

    let mut vectors: Vec<String> = dut.inputs.iter().chain(&dut.outputs).map(|port| format!("v({})", Dut::net(port))).collect();
    vectors.push("i(vvdd)".to_string());
    vectors.extend(first.inputs.iter().map(|(port, _)| format!("i(v{})", Dut::net(port))));
    body.push_str(".control\nset wr_singlescale\nset wr_vecnames\n");
    body.push_str(&format!("save {}\n", vectors.join(" ")));
    for (index, stimulus) in stimuli.iter().enumerate() {
        for (port, wave) in &stimulus.inputs {
            let points: Vec<String> = pwl(wave, stimulus.stop).split(' ').map(str::to_string).collect();
            body.push_str(&format!("alter @v{}[pwl] = [ {} ]\n", Dut::net(port), points.join(" ")));
        }
        for output in &dut.outputs {
            let load = stimulus.loads.iter().find(|(port, _)| port == output).map(|(_, load)| *load).unwrap_or(1e-18);
            body.push_str(&format!("alter c{} = {load:e}\n", Dut::net(output)));
        }
        let step = stimulus.stop / 500.0;
        body.push_str(&format!("tran {step:e} {:e} 0 {:e}\n", stimulus.stop, stimulus.stop / 50.0));
        body.push_str(&format!("wrdata {name}.{index}.txt {}\n", vectors.join(" ")));
        if stimuli.len() == 1 {
            body.push_str(&format!("wrnodev {}.nodes\n", name.to_ascii_lowercase()));
        }
        body.push_str("destroy all\n");
    }
    body.push_str("quit\n.endc\n");
    session.run(name, &body, stimuli.len())?;
    (0..stimuli.len()).map(|index| Data::read(&session.path(&format!("{name}.{index}.txt")))).collect()
}

/// Runs one stimulus to its end and returns the voltage of every node
/// there as nodeset lines, so that later runs start from that state.
pub fn prepare(session: &mut Session, dut: &Dut, name: &str, stimulus: &Stimulus) -> Result<Vec<String>, String> {
    let mut single = vec![stimulus.clone()];
    single[0].loads.clear();
    let _ = run(session, dut, name, &single)?;
    // ngspice writes the file name of wrnodev in lower case
    let nodes = session.path(&format!("{}.nodes", name.to_ascii_lowercase()));
    // A second, short deck would lose the state, so the nodes are written by the same run
    let text = std::fs::read_to_string(&nodes).map_err(|error| format!("{}: no node voltages: {error}", nodes.display()))?;
    let lines = nodesets(&text, &nodes.display().to_string(), &dut.outputs)?;
    if lines.is_empty() {
        return Err(format!("{}: no node of {} to start from", nodes.display(), dut.name));
    }
    Ok(lines)
}

/// The nodeset lines of the cell's inner nodes and outputs from a file that
/// wrnodev wrote. Every voltage must be a finite number, because a nan would
/// only be refused by the next deck, far from this file.
pub fn nodesets(text: &str, file: &str, outputs: &[String]) -> Result<Vec<String>, String> {
    let mut lines = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let Some(rest) = line.strip_prefix(".ic ") else { continue };
        let (node, value) = rest.split_once('=').ok_or_else(|| format!("{file}:{}: garbled line '{line}'", index + 1))?;
        let (node, value) = (node.trim(), value.trim());
        if !value.parse::<f64>().is_ok_and(|volts| volts.is_finite()) {
            return Err(format!("{file}:{}: {node} = {value} is not a voltage", index + 1));
        }
        // Sources set their own nodes; only the cell's nodes are guided
        if node.starts_with("v(xdut.") || outputs.iter().any(|output| node == format!("v({})", Dut::net(output))) {
            lines.push(format!(".nodeset {node}={value}"));
        }
    }
    Ok(lines)
}

// ---------------------------------------------------------------- measures

/// Delay from the input's 50% to the output's 50% and the output's 20% to
/// 80% time, in s, for the first output edge after `after`.
pub fn delay_and_slew(data: &Data, input: &str, input_rising: bool, output: &str, output_rising: bool, vdd: f64, after: f64) -> Result<(f64, f64), String> {
    let time = data.time();
    let driving = data.column(&format!("v({})", Dut::net(input)))?;
    let driven = data.column(&format!("v({})", Dut::net(output)))?;
    let edge = |rising: bool| if rising { "rise" } else { "fall" };
    let start = spice::crossing(&time, &driving, 0.5 * vdd, input_rising, after)
        .ok_or_else(|| format!("{input} does not {} after {:.3} ns", edge(input_rising), after * 1e9))?;
    // A slow input can drive its output past 50% before it reaches 50% itself
    let middle = spice::crossing(&time, &driven, 0.5 * vdd, output_rising, after)
        .ok_or_else(|| format!("{output} does not {} after {input}", edge(output_rising)))?;
    let (first, second) = if output_rising { (0.2, 0.8) } else { (0.8, 0.2) };
    let low = spice::crossing(&time, &driven, first * vdd, output_rising, after)
        .ok_or_else(|| format!("{output} never passes {}% of vdd", (first * 100.0) as i32))?;
    let high = spice::crossing(&time, &driven, second * vdd, output_rising, middle)
        .ok_or_else(|| format!("{output} does not reach {}% of vdd", (second * 100.0) as i32))?;
    Ok((middle - start, high - low))
}

/// Energy that VDD delivers over a window, in J.
pub fn supply_energy(data: &Data, vdd: f64, from: f64, to: f64) -> Result<f64, String> {
    let time = data.time();
    let current = data.column("i(vvdd)")?;
    // A source's current flows into its positive node, so the supply delivers -i
    Ok(-vdd * spice::integral(&time, &current, from, to))
}

/// Charge that an input's source delivers over a window, in C.
pub fn input_charge(data: &Data, input: &str, from: f64, to: f64) -> Result<f64, String> {
    let time = data.time();
    let current = data.column(&format!("i(v{})", Dut::net(input)))?;
    Ok(-spice::integral(&time, &current, from, to))
}

/// The level of a node at the end of a run.
pub fn final_level(data: &Data, port: &str) -> Result<f64, String> {
    let values = data.column(&format!("v({})", Dut::net(port)))?;
    Ok(*values.last().expect("data has rows"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_ramp_spans_its_slew_over_sixty_percent_of_the_swing() {
        let wave = ramp(1e-9, 60e-12, 0.0, 3.3);
        assert_eq!(wave.len(), 3);
        assert_eq!((wave[0], wave[1]), ((0.0, 0.0), (1e-9, 0.0)));
        assert!((wave[2].0 - 1.1e-9).abs() < 1e-18 && wave[2].1 == 3.3, "{wave:?}");
        let both = then(wave, 2e-9, 120e-12, 0.0);
        assert_eq!(both[3], (2e-9, 3.3));
        assert!((both[4].0 - 2.2e-9).abs() < 1e-18);
    }

    fn data(rows: &[[f64; 3]]) -> Data {
        Data { names: vec!["time".into(), "v(a)".into(), "v(y)".into()], rows: rows.iter().map(|row| row.to_vec()).collect() }
    }

    #[test]
    fn delay_and_slew_are_read_at_fifty_and_between_twenty_and_eighty_percent() {
        // A falls through 50% at 1.5 ns; Y rises linearly from 2 to 4 ns
        let rows = [[0.0, 1.0, 0.0], [1e-9, 1.0, 0.0], [2e-9, 0.0, 0.0], [4e-9, 0.0, 1.0], [5e-9, 0.0, 1.0]];
        let (delay, slew) = delay_and_slew(&data(&rows), "A", false, "Y", true, 1.0, 0.0).unwrap();
        assert!((delay - 1.5e-9).abs() < 1e-15, "{delay}");
        assert!((slew - 1.2e-9).abs() < 1e-15, "{slew}");
        assert!(delay_and_slew(&data(&rows), "A", true, "Y", true, 1.0, 0.0).unwrap_err().contains("A does not rise"));
        assert!(delay_and_slew(&data(&rows), "A", false, "Y", false, 1.0, 0.0).unwrap_err().contains("Y does not fall"));
    }
}
