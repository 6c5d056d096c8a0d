// ============================================================================
// spice.rs : ngspice runs of one corner, their logs and data
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::Command;

use crate::corner::{self, Corner};

/// Log lines that void a run. ngspice exits 0 after each of them, and
/// after an instance line that it ignores runs on without the device.
pub const FAILURES: [&str; 10] = [
    "singular matrix",
    "gmin stepping failed",
    "source stepping failed",
    "transient op started",
    "timestep too small",
    "simulation(s) aborted",
    "error",
    "failed!",
    "no such vector",
    "ignored",
];

/// The worker of one corner: its folder, header and count of ngspice runs.
pub struct Session {
    pub folder: PathBuf,
    pub corner: Corner,
    header: String,
    pub runs: usize,
}

impl Session {
    pub fn new(out: &Path, corner: &Corner, pdk_root: &Path) -> Result<Session, String> {
        let folder = out.join("char").join(&corner.name);
        std::fs::create_dir_all(&folder).map_err(|error| format!("{}: {error}", folder.display()))?;
        let init = folder.join(".spiceinit");
        std::fs::write(&init, corner::spiceinit(pdk_root)).map_err(|error| format!("{}: {error}", init.display()))?;
        let folder = folder.canonicalize().map_err(|error| format!("{}: {error}", folder.display()))?;
        Ok(Session { folder, corner: corner.clone(), header: corner.header(pdk_root), runs: 0 })
    }

    pub fn path(&self, name: &str) -> PathBuf {
        self.folder.join(name)
    }

    /// Writes NAME.sp (title, corner header, then the body), runs ngspice on
    /// it in the corner's folder, keeps its output in NAME.log and fails on
    /// any line of FAILURES. `analyses` is the number of analyses that the
    /// deck holds, for the run count.
    pub fn run(&mut self, name: &str, body: &str, analyses: usize) -> Result<String, String> {
        let deck = self.path(&format!("{name}.sp"));
        let log = self.path(&format!("{name}.log"));
        let text = format!("* {name} at {}\n{}{body}\n.end\n", self.corner.name, self.header);
        std::fs::write(&deck, text).map_err(|error| format!("{}: {error}", deck.display()))?;
        let output = Command::new("ngspice")
            .arg("-b")
            .arg(&deck)
            .current_dir(&self.folder)
            .output()
            .map_err(|error| format!("cannot run ngspice on {}: {error}", deck.display()))?;
        let mut transcript = String::from_utf8_lossy(&output.stdout).to_string();
        transcript.push_str(&String::from_utf8_lossy(&output.stderr));
        std::fs::write(&log, &transcript).map_err(|error| format!("{}: {error}", log.display()))?;
        self.runs += analyses;
        let reason = if !output.status.success() {
            format!("ngspice exited with {}", output.status)
        } else if let Some(line) = failure(&transcript) {
            line
        } else {
            return Ok(transcript);
        };
        let inputs = inputs(body, &self.folder);
        Err(format!("{}: {reason}{}", log.display(), culprit(&transcript, &inputs, !output.status.success())))
    }
}

// ---------------------------------------------------------------- refused inputs

/// The files that a deck body includes, then the files that those include,
/// each once. Relative names are read from the including file's folder.
fn inputs(body: &str, folder: &Path) -> Vec<PathBuf> {
    let mut found: Vec<PathBuf> = Vec::new();
    let mut pending = vec![(body.to_string(), folder.to_path_buf())];
    while let Some((text, folder)) = pending.pop() {
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            let [keyword, name, ..] = words.as_slice() else { continue };
            if ![".include", ".inc", ".lib"].contains(&keyword.to_ascii_lowercase().as_str()) {
                continue;
            }
            let path = folder.join(name.trim_matches(|c| c == '"' || c == '\''));
            if found.contains(&path) {
                continue;
            }
            if let Ok(included) = std::fs::read_to_string(&path) {
                pending.push((included, path.parent().map(Path::to_path_buf).unwrap_or_default()));
            }
            found.push(path);
        }
    }
    found
}

/// A netlist line that ngspice names in a refusal: the file when it says
/// so, the line number, a word of the refused value and the message.
struct Clue {
    file: Option<PathBuf>,
    line: usize,
    word: Option<String>,
    message: String,
}

fn between<'a>(text: &'a str, open: &str, close: &str) -> Option<&'a str> {
    let start = text.find(open)? + open.len();
    let end = start + text[start..].find(close)?;
    Some(&text[start..end])
}

fn clues(log: &str) -> Vec<Clue> {
    let lines: Vec<&str> = log.lines().map(str::trim).collect();
    let after = |index: usize, count: usize| lines.get(index + count).copied().unwrap_or("");
    let mut clues = Vec::new();
    for (index, line) in lines.iter().enumerate() {
        // Netlist line no. 7: / Undefined parameter [abc], or a Formula() error with |w|=|1.8uu3|
        if let Some(number) = line.strip_prefix("Netlist line no. ").and_then(|rest| rest.trim_end_matches(':').parse::<usize>().ok()) {
            let message = after(index, 1).to_string();
            let formula = (2..=4).map(|count| after(index, count)).find_map(|text| between(text, ": |", "|").zip(between(text, "|=|", "|")));
            let word = between(&message, "[", "]").map(str::to_string).or_else(|| formula.map(|(name, value)| format!("{name}={value}")));
            clues.push(Clue { file: None, line: number, word, message });
        }
        // Error on line 8 or its substitute: / the card / unknown parameter (abc)
        if let Some(number) = line.strip_prefix("Error on line ").and_then(|rest| rest.split_whitespace().next()).and_then(|word| word.parse::<usize>().ok()) {
            let message = after(index, 2).to_string();
            let word = between(&message, "(", ")").map(str::to_string);
            clues.push(Clue { file: None, line: number, word, message });
        }
        // in line no. 1 from file "/path/inc.spice
        if let Some(path) = line.split("from file \"").nth(1) {
            let number = between(line, "line no. ", " ").and_then(|word| word.parse::<usize>().ok()).unwrap_or(0);
            let message = if index > 0 { lines[index - 1].to_string() } else { String::new() };
            clues.push(Clue { file: Some(PathBuf::from(path.trim_end_matches('"'))), line: number, word: None, message });
        }
    }
    clues
}

/// True for a line that holds the refused value. ngspice quotes a value up
/// to its exponent's sign (x2.117e of x2.117e-16), so a value may begin a word.
fn holds(text: &str, word: &str) -> bool {
    let (text, word) = (text.to_ascii_lowercase(), word.to_ascii_lowercase());
    if word.contains('=') {
        return text.split_whitespace().any(|piece| piece == word);
    }
    text.split(|c: char| c.is_whitespace() || c == '=').any(|piece| piece.starts_with(&word))
}

/// The input file and line that a refusal points to, for the error message.
/// ngspice gives the number of the refused line but not its file, so each
/// input is searched for the refused value at that line, then anywhere.
/// When no input holds it and ngspice stopped on the netlist, every input is
/// named instead.
pub fn culprit(log: &str, inputs: &[PathBuf], stopped: bool) -> String {
    let clues = clues(log);
    let texts: Vec<(&PathBuf, String)> = inputs.iter().filter_map(|path| std::fs::read_to_string(path).ok().map(|text| (path, text))).collect();
    let named = |path: &Path, line: usize, message: &str| format!("; ngspice refuses {}:{line} ({message})", path.display());
    for clue in &clues {
        if let Some(file) = &clue.file {
            return named(file, clue.line, &clue.message);
        }
        for (path, text) in &texts {
            let Some(line) = text.lines().nth(clue.line.wrapping_sub(1)) else { continue };
            let fits = match &clue.word {
                Some(word) => holds(line, word),
                None => texts.len() == 1,
            };
            if fits {
                return named(path, clue.line, &clue.message);
            }
        }
    }
    // Later clues follow from the first, such as the model lines that lack its value
    if let Some((clue, word)) = clues.iter().find_map(|clue| clue.word.as_ref().map(|word| (clue, word))) {
        for (path, text) in &texts {
            if let Some(index) = text.lines().position(|line| holds(line, word)) {
                return named(path, index + 1, &clue.message);
            }
        }
    }
    if (stopped || !clues.is_empty()) && !inputs.is_empty() {
        let names: Vec<String> = inputs.iter().map(|path| path.display().to_string()).collect();
        return format!("; the deck reads {}", names.join(", "));
    }
    String::new()
}

/// The first line of a log that voids the run.
pub fn failure(log: &str) -> Option<String> {
    log.lines().find(|line| {
        let lower = line.to_ascii_lowercase();
        FAILURES.iter().any(|pattern| lower.contains(pattern))
    }).map(|line| line.trim().to_string())
}

/// Columns of a file that wrdata wrote with wr_singlescale and wr_vecnames.
#[derive(Clone, Debug)]
pub struct Data {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Data {
    pub fn read(path: &Path) -> Result<Data, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: no simulation data: {error}", path.display()))?;
        Data::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, file: &str) -> Result<Data, String> {
        let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line)).filter(|(_, line)| !line.trim().is_empty());
        let names: Vec<String> = lines.next().ok_or_else(|| format!("{file}: empty simulation data"))?.1.split_whitespace().map(str::to_string).collect();
        let mut rows = Vec::new();
        for (number, line) in lines {
            // A run that diverges writes nan, which Rust would read as a number
            let row: Option<Vec<f64>> = line.split_whitespace().map(|word| word.parse::<f64>().ok().filter(|value| value.is_finite())).collect();
            let row = row.ok_or_else(|| format!("{file}:{number}: garbled simulation data"))?;
            if row.len() != names.len() {
                return Err(format!("{file}:{number}: {} values under {} names", row.len(), names.len()));
            }
            rows.push(row);
        }
        if rows.len() < 2 {
            return Err(format!("{file}: fewer than two time points"));
        }
        Ok(Data { names, rows })
    }

    pub fn column(&self, name: &str) -> Result<Vec<f64>, String> {
        let index = self.names.iter().position(|known| known.eq_ignore_ascii_case(name)).ok_or_else(|| format!("no vector {name} in the data"))?;
        Ok(self.rows.iter().map(|row| row[index]).collect())
    }

    pub fn time(&self) -> Vec<f64> {
        self.rows.iter().map(|row| row[0]).collect()
    }
}

/// The first time after `after` at which a waveform crosses a level in the
/// given direction, linearly interpolated.
pub fn crossing(time: &[f64], values: &[f64], level: f64, rising: bool, after: f64) -> Option<f64> {
    for index in 1..time.len() {
        if time[index] < after {
            continue;
        }
        let (a, b) = (values[index - 1], values[index]);
        let crosses = if rising { a < level && b >= level } else { a > level && b <= level };
        if crosses {
            let fraction = (level - a) / (b - a);
            return Some(time[index - 1] + fraction * (time[index] - time[index - 1]));
        }
    }
    None
}

/// Trapezoidal integral of a waveform between two times.
pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> f64 {
    let mut total = 0.0;
    for index in 1..time.len() {
        let (t0, t1) = (time[index - 1].max(from), time[index].min(to));
        if t1 <= t0 {
            continue;
        }
        let at = |t: f64| {
            let span = time[index] - time[index - 1];
            let fraction = if span > 0.0 { (t - time[index - 1]) / span } else { 0.0 };
            values[index - 1] + fraction * (values[index] - values[index - 1])
        };
        total += 0.5 * (at(t0) + at(t1)) * (t1 - t0);
    }
    total
}

/// A bench deck as the body of a session's run: the includes first, then the
/// deck without its title line and its .end, which the session writes itself.
pub fn deck_body(deck: &Path, includes: &[&Path]) -> Result<String, String> {
    let text = std::fs::read_to_string(deck).map_err(|error| format!("{}: {error}", deck.display()))?;
    let mut lines: Vec<&str> = text.lines().skip(1).collect();
    while lines.last().is_some_and(|line| line.trim().is_empty()) {
        lines.pop();
    }
    if !lines.last().is_some_and(|line| line.trim().eq_ignore_ascii_case(".end")) {
        return Err(format!("{}: the deck does not end with .end", deck.display()));
    }
    lines.pop();
    let mut body = String::new();
    for include in includes {
        let path = include.canonicalize().map_err(|error| format!("{}: {error}", include.display()))?;
        body.push_str(&format!(".include \"{}\"\n", path.display()));
    }
    body.push_str(&lines.join("\n"));
    body.push('\n');
    Ok(body)
}

/// The figures that a deck echoes as "@@ WORD... VALUE", each named by its
/// words joined with underscores ("@@ energy 2 0.51" is energy_2). A value
/// that is not a finite number and a name printed twice are refused.
pub fn echoed(log: &str, file: &str) -> Result<Vec<(String, f64)>, String> {
    let mut found: Vec<(String, f64)> = Vec::new();
    for (index, line) in log.lines().enumerate() {
        let Some(rest) = line.trim().strip_prefix("@@ ") else { continue };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let [name @ .., text] = words.as_slice() else { continue };
        if name.is_empty() {
            return Err(format!("{file}:{}: garbled result line '{}'", index + 1, line.trim()));
        }
        let name = name.join("_");
        let value = text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| format!("{file}:{}: {name} of '{text}' is not a finite number", index + 1))?;
        if found.iter().any(|(known, _)| *known == name) {
            return Err(format!("{file}:{}: {name} is printed twice", index + 1));
        }
        found.push((name, value));
    }
    Ok(found)
}

/// A SPICE number as the extractor writes it: digits, an optional exponent
/// and an optional scale (1.8u, 8.922e-17, 0.612p). ngspice reads the start
/// of a value and drops the rest without a word (5,8e-17 as 8e-17, 1.8x as
/// 1.8), so anything else is refused before it reaches a deck.
pub fn plain_value(text: &str) -> bool {
    let lower = text.to_ascii_lowercase();
    let body = ["meg", "f", "p", "n", "u", "m", "k", "g", "t"].iter().find_map(|scale| lower.strip_suffix(scale)).unwrap_or(&lower);
    let body = body.strip_prefix(['+', '-']).unwrap_or(body);
    let (mantissa, exponent) = match body.split_once('e') {
        Some((mantissa, exponent)) => (mantissa, Some(exponent.strip_prefix(['+', '-']).unwrap_or(exponent))),
        None => (body, None),
    };
    let digits = |part: &str| !part.is_empty() && part.bytes().all(|byte| byte.is_ascii_digit());
    let mantissa_ok = match mantissa.split_once('.') {
        Some((whole, fraction)) => (digits(whole) || whole.is_empty()) && (digits(fraction) || fraction.is_empty()) && !(whole.is_empty() && fraction.is_empty()),
        None => digits(mantissa),
    };
    mantissa_ok && exponent.is_none_or(digits)
}

/// Refuses a device value or parameter of a netlist that is not a plain
/// number, with file and line: the value of every C, R and L and each
/// key=value of every X and M line.
pub fn check_values(text: &str, file: &str) -> Result<(), String> {
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        let kind = first.chars().next().map(|letter| letter.to_ascii_uppercase());
        let values: Vec<&str> = match kind {
            Some('C' | 'R' | 'L') => words.get(3).into_iter().copied().collect(),
            Some('X' | 'M') => words.iter().filter_map(|word| word.split_once('=').map(|(_, value)| value)).collect(),
            _ => continue,
        };
        if matches!(kind, Some('C' | 'R' | 'L')) && values.is_empty() {
            return Err(format!("{file}:{}: {first} has no value", index + 1));
        }
        if let Some(bad) = values.iter().find(|value| !plain_value(value)) {
            return Err(format!("{file}:{}: {first} has the value '{bad}', which is not a plain number", index + 1));
        }
    }
    Ok(())
}

/// The port list of a subcircuit in a netlist.
pub fn subckt_ports(netlist: &str, name: &str) -> Result<Vec<String>, String> {
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name {
            return Ok(words[2..].iter().map(|word| word.to_string()).collect());
        }
    }
    Err(format!("no .subckt {name}"))
}

/// The instance line of a cell under test, checked against the subcircuit's
/// own port list: every port is connected by name, every input is driven.
/// An open input runs silently in a transient started with uic, and a port
/// slip shows in no log, so both are refused here.
pub fn instance(ports: &[String], cell: &str, nets: &[(String, String)], driven: &[String], inputs: &[String]) -> Result<String, String> {
    let mut line = format!("xdut");
    for port in ports {
        let net = nets
            .iter()
            .find(|(name, _)| name == port)
            .map(|(_, net)| net.clone())
            .ok_or_else(|| format!("{cell}: port {port} of the extracted netlist has no net in the deck"))?;
        line.push(' ');
        line.push_str(&net);
    }
    for (name, _) in nets {
        if !ports.contains(name) {
            return Err(format!("{cell}: the deck connects {name}, which the extracted netlist has no port for"));
        }
    }
    for input in inputs {
        let net = &nets.iter().find(|(name, _)| name == input).ok_or_else(|| format!("{cell}: input {input} is not connected"))?.1;
        if !driven.contains(net) {
            return Err(format!("{cell}: input {input} (net {net}) is driven by no source in the deck"));
        }
    }
    line.push(' ');
    line.push_str(cell);
    Ok(line)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_failure_of_the_log_voids_the_run() {
        for line in [
            "Warning: singular matrix:  check node a",
            "Warning: Dynamic gmin stepping failed",
            "Warning: source stepping failed",
            "Note: Transient op started",
            "doAnalyses: TRAN:  Timestep too small",
            "Error: measure  tx  when(WHEN) : out of interval",
            "Warning: 'r1 b a' is not a valid resistor instance line, ignored!",
        ] {
            assert!(failure(&format!("Circuit: x\n{line}\nNo. of Data Rows : 2\n")).is_some(), "{line}");
        }
        assert_eq!(failure("Circuit: x\nUsing KLU as Direct Linear Solver\nNo. of Data Rows : 152\n"), None);
    }

    #[test]
    fn crossings_are_interpolated_in_both_directions() {
        let time = [0.0, 1.0, 2.0, 3.0];
        let rise = [0.0, 0.0, 2.0, 2.0];
        assert_eq!(crossing(&time, &rise, 1.0, true, 0.0), Some(1.5));
        assert_eq!(crossing(&time, &rise, 1.0, false, 0.0), None);
        let fall = [2.0, 2.0, 0.0, 0.0];
        assert_eq!(crossing(&time, &fall, 0.5, false, 0.0), Some(1.75));
        assert_eq!(crossing(&time, &fall, 0.5, false, 2.5), None);
    }

    #[test]
    fn an_integral_covers_only_its_window() {
        let time = [0.0, 1.0, 2.0];
        let values = [0.0, 2.0, 2.0];
        assert!((integral(&time, &values, 0.0, 2.0) - 3.0).abs() < 1e-12);
        assert!((integral(&time, &values, 0.5, 1.5) - 1.75).abs() < 1e-12);
    }

    #[test]
    fn simulation_data_must_be_whole() {
        let good = Data::parse("time v(a)\n0 0\n1e-9 3.3\n", "run.txt").unwrap();
        assert_eq!(good.column("v(a)").unwrap(), [0.0, 3.3]);
        assert!(good.column("v(b)").is_err());
        assert!(Data::parse("time v(a)\n0 0\n1e-9\n", "run.txt").unwrap_err().contains("1 values under 2 names"));
        assert!(Data::parse("time v(a)\n0 x\n1e-9 1\n", "run.txt").unwrap_err().contains("garbled"));
        assert!(Data::parse("", "run.txt").is_err());
    }

    #[test]
    fn an_instance_must_follow_the_ports_and_drive_every_input() {
        let netlist = "* x\n.subckt detox_inv_1 A Y VDD VSS\nX0 Y A VSS VSS sg13_hv_nmos\n.ends\n";
        let ports = subckt_ports(netlist, "detox_inv_1").unwrap();
        let nets: Vec<(String, String)> = [("Y", "y"), ("A", "a"), ("VDD", "vdd"), ("VSS", "vss")].iter().map(|(p, n)| (p.to_string(), n.to_string())).collect();
        let driven = ["a".to_string(), "vdd".to_string(), "vss".to_string()];
        let inputs = ["A".to_string()];
        assert_eq!(instance(&ports, "detox_inv_1", &nets, &driven, &inputs).unwrap(), "xdut a y vdd vss detox_inv_1");
        let open = instance(&ports, "detox_inv_1", &nets, &driven[1..], &inputs).unwrap_err();
        assert!(open.contains("input A (net a) is driven by no source"), "{open}");
        let short = instance(&ports, "detox_inv_1", &nets[1..], &driven, &inputs).unwrap_err();
        assert!(short.contains("port Y of the extracted netlist has no net"), "{short}");
        assert!(subckt_ports(netlist, "detox_nand2_1").is_err());
    }
}
