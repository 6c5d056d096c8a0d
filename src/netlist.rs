// ============================================================================
// netlist.rs : reader for the cells' source subcircuits
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use crate::tech::{Rules, Template};

pub const MODELS: [&str; 2] = ["sg13_hv_nmos", "sg13_hv_pmos"];
const PARAMETERS: [&str; 4] = ["w", "l", "ng", "m"];

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Polarity {
    N,
    P,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Supply,
}

#[derive(Clone, Debug)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub model: String,
    pub polarity: Polarity,
    pub width: i64,
    pub length: i64,
    pub fingers: u32,
    pub line: usize,
}

impl Device {
    /// The name that the CDL gives the device: leading X dropped, M added where missing.
    pub fn cdl_name(&self) -> String {
        let name = self.name.trim_start_matches(['X', 'x']);
        if name.starts_with(['M', 'm']) {
            name.to_string()
        } else {
            format!("M{name}")
        }
    }
}

#[derive(Clone, Debug)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub directions: BTreeMap<String, Direction>,
    pub devices: Vec<Device>,
    pub file: String,
    pub line: usize,
}

impl Subckt {
    /// The reader refuses a port without a direction, so every port has one.
    pub fn direction(&self, port: &str) -> Direction {
        self.directions.get(port).copied().unwrap_or(Direction::Supply)
    }

    pub fn is_port(&self, net: &str) -> bool {
        self.ports.iter().any(|port| port == net)
    }
}

/// A SPICE number with an optional scale suffix, in nm for lengths.
pub fn parse_metres(text: &str) -> Option<f64> {
    let text = text.trim().to_ascii_lowercase();
    let split = text.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(text.len());
    let (number, suffix) = text.split_at(split);
    let value: f64 = number.parse().ok()?;
    let scale = match suffix {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        _ => return None,
    };
    Some(value * scale)
}

fn error(file: &str, line: usize, message: impl AsRef<str>) -> String {
    format!("{file}:{line}: {}", message.as_ref())
}

pub fn read(path: &Path, rules: &Rules) -> Result<Subckt, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|reason| format!("{file}: cannot read the netlist: {reason}"))?;
    parse(&text, &file, rules)
}

pub fn parse(text: &str, file: &str, rules: &Rules) -> Result<Subckt, String> {
    // Join continuation lines, keeping the first line's number
    let mut statements: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = raw.trim();
        if let Some(rest) = trimmed.strip_prefix('+') {
            match statements.last_mut() {
                Some(last) => {
                    last.1.push(' ');
                    last.1.push_str(rest);
                }
                None => return Err(error(file, number, "continuation line with nothing to continue")),
            }
        } else {
            statements.push((number, trimmed.to_string()));
        }
    }

    let mut subckt: Option<Subckt> = None;
    let mut ended = false;
    for (number, statement) in statements {
        let lower = statement.to_ascii_lowercase();
        if let Some(info) = lower.strip_prefix("*.pininfo") {
            let current = subckt.as_mut().ok_or_else(|| error(file, number, "*.PININFO before .subckt"))?;
            let original = &statement[statement.len() - info.len()..];
            for item in original.split_whitespace() {
                let (pin, kind) = item.split_once(':').ok_or_else(|| error(file, number, format!("garbled pin info '{item}'")))?;
                let direction = match kind.to_ascii_uppercase().as_str() {
                    "I" => Direction::Input,
                    "O" => Direction::Output,
                    "B" => Direction::Supply,
                    _ => return Err(error(file, number, format!("unknown pin direction '{kind}'"))),
                };
                current.directions.insert(pin.to_string(), direction);
            }
            continue;
        }
        if statement.is_empty() || statement.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = statement.split_whitespace().collect();
        if lower.starts_with(".subckt") {
            if subckt.is_some() {
                return Err(error(file, number, "a second .subckt; one cell a file"));
            }
            if words.len() < 2 {
                return Err(error(file, number, ".subckt without a name"));
            }
            subckt = Some(Subckt {
                name: words[1].to_string(),
                ports: words[2..].iter().map(|word| word.to_string()).collect(),
                directions: BTreeMap::new(),
                devices: Vec::new(),
                file: file.to_string(),
                line: number,
            });
        } else if lower.starts_with(".ends") {
            if subckt.is_none() {
                return Err(error(file, number, ".ends without .subckt"));
            }
            ended = true;
        } else if lower.starts_with('x') || lower.starts_with('m') {
            let current = subckt.as_mut().ok_or_else(|| error(file, number, "device outside a .subckt"))?;
            if ended {
                return Err(error(file, number, "device after .ends"));
            }
            let device = parse_device(&words, file, number, rules)?;
            // The CDL drops the X of a subcircuit call, so XMN and MN are one name there
            if let Some(first) = current.devices.iter().find(|other| other.cdl_name().eq_ignore_ascii_case(&device.cdl_name())) {
                return Err(error(file, number, format!("a second device named {} in the CDL, after line {}", device.cdl_name(), first.line)));
            }
            current.devices.push(device);
        } else {
            return Err(error(file, number, format!("garbled line '{statement}'")));
        }
    }

    let subckt = subckt.ok_or_else(|| format!("{file}: no .subckt"))?;
    if !ended {
        return Err(error(file, subckt.line, format!(".subckt {} has no .ends", subckt.name)));
    }

    // Pin directions
    if subckt.directions.is_empty() {
        return Err(error(file, subckt.line, format!(".subckt {} has no *.PININFO line", subckt.name)));
    }
    for port in &subckt.ports {
        let rail = port == "VDD" || port == "VSS";
        match subckt.directions.get(port) {
            None => return Err(error(file, subckt.line, format!("port {port} has no direction in *.PININFO"))),
            Some(Direction::Supply) if !rail => {
                return Err(error(file, subckt.line, format!("port {port} is B, which only VDD and VSS may be in a row cell")))
            }
            Some(Direction::Input | Direction::Output) if rail => {
                return Err(error(file, subckt.line, format!("port {port} is a rail and must be B in *.PININFO")))
            }
            _ => {}
        }
    }
    for port in subckt.directions.keys() {
        if !subckt.is_port(port) {
            return Err(error(file, subckt.line, format!("pin info names {port}, which is no port")));
        }
    }
    if !subckt.devices.is_empty() {
        for port in &subckt.ports {
            let touched = subckt
                .devices
                .iter()
                .any(|device| [&device.drain, &device.gate, &device.source, &device.body].contains(&port));
            if !touched {
                return Err(error(file, subckt.line, format!("net {port} is touched by no device")));
            }
        }
    }
    Ok(subckt)
}

fn parse_device(words: &[&str], file: &str, number: usize, rules: &Rules) -> Result<Device, String> {
    if words.len() < 6 {
        return Err(error(file, number, format!("device {} needs four nets and a model", words[0])));
    }
    let model = words[5].to_string();
    let polarity = match model.as_str() {
        "sg13_hv_nmos" => Polarity::N,
        "sg13_hv_pmos" => Polarity::P,
        _ => return Err(error(file, number, format!("unknown model {model}; expected one of {}", MODELS.join(", ")))),
    };
    let mut values: BTreeMap<String, String> = BTreeMap::new();
    for word in &words[6..] {
        let (key, value) = word.split_once('=').ok_or_else(|| error(file, number, format!("garbled parameter '{word}'")))?;
        let key = key.to_ascii_lowercase();
        if !PARAMETERS.contains(&key.as_str()) {
            return Err(error(file, number, format!("unknown parameter {key}")));
        }
        values.insert(key, value.to_string());
    }
    // A length off the manufacturing grid is refused, never rounded onto it
    let grid = rules.get("grid")?;
    let length_of = |key: &str| -> Result<i64, String> {
        let text = values.get(key).ok_or_else(|| error(file, number, format!("parameter {key} is missing")))?;
        let metres = parse_metres(text).ok_or_else(|| error(file, number, format!("garbled value {key}={text}")))?;
        let nanometres = metres * 1e9;
        let rounded = nanometres.round();
        if !nanometres.is_finite() || (nanometres - rounded).abs() > 1e-6 || rounded as i64 % grid != 0 {
            return Err(error(file, number, format!("{key} = {text} is not a length on the {grid} nm grid")));
        }
        Ok(rounded as i64)
    };
    let width = length_of("w")?;
    let length = length_of("l")?;
    let fingers: u32 = values
        .get("ng")
        .ok_or_else(|| error(file, number, "parameter ng is missing"))?
        .parse()
        .map_err(|_| error(file, number, "garbled value of ng"))?;
    let minimum = Template::minimum_length(rules, &model)?;
    if length < minimum {
        return Err(error(file, number, format!("l = {length} nm is below the rule minimum of {minimum} nm for {model}")));
    }
    if width <= 0 || fingers == 0 {
        return Err(error(file, number, "w and ng must be positive"));
    }
    if let Some(text) = values.get("m") {
        match text.parse::<u32>() {
            Ok(1) => {}
            Ok(count) if count > 1 => {
                return Err(error(
                    file,
                    number,
                    format!("m = {count} is not drawn; write the parallel devices as fingers (ng) or as devices of their own"),
                ))
            }
            _ => return Err(error(file, number, format!("garbled value m={text}"))),
        }
    }
    let rail = match polarity {
        Polarity::N => "VSS",
        Polarity::P => "VDD",
    };
    if words[4] != rail {
        return Err(error(file, number, format!("{} has its body on {}; the body of {model} is the {rail} rail", words[0], words[4])));
    }
    Ok(Device {
        name: words[0].to_string(),
        drain: words[1].to_string(),
        gate: words[2].to_string(),
        source: words[3].to_string(),
        body: words[4].to_string(),
        model,
        polarity,
        width,
        length,
        fingers,
        line: number,
    })
}
