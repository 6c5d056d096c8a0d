// ============================================================================
// ring/netlist.rs : reader for the pad-ring blocks' source netlists
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

/// Models a block may hold, with their terminal counts.
pub const MODELS: [(&str, usize); 5] = [("sg13_hv_nmos", 4), ("sg13_hv_pmos", 4), ("rppd", 3), ("cap_cmim", 2), ("dpantenna", 2)];

#[derive(Clone, Debug, PartialEq)]
pub struct Element {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    /// Parameters in nm, or a bare count for ng and m
    pub params: BTreeMap<String, i64>,
    pub line: usize,
}

#[derive(Clone, Debug)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
    pub file: String,
}

impl Element {
    pub fn param(&self, key: &str, file: &str) -> Result<i64, String> {
        self.params.get(key).copied().ok_or_else(|| format!("{file}:{}: {} has no {key}", self.line, self.name))
    }
}

pub fn read(path: &Path) -> Result<Netlist, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse(&text, &path.display().to_string())
}

fn length(value: &str) -> Option<i64> {
    let (number, scale) = match value.chars().last()? {
        'u' => (&value[..value.len() - 1], 1000.0),
        'n' => (&value[..value.len() - 1], 1.0),
        _ => return None,
    };
    let nm = number.parse::<f64>().ok()? * scale;
    // off the 5 nm grid is refused, not rounded
    ((nm - nm.round()).abs() < 1e-6 && (nm.round() as i64) % 5 == 0 && nm > 0.0).then_some(nm.round() as i64)
}

pub fn parse(text: &str, file: &str) -> Result<Netlist, String> {
    let mut netlist: Option<Netlist> = None;
    let mut directions = false;
    let mut ended = false;
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let line = raw.trim();
        let error = |message: &str| format!("{file}:{number}: {message}");
        if line.is_empty() || (line.starts_with('*') && !line.starts_with("*.PININFO")) {
            continue;
        }
        if ended {
            return Err(error("text after .ends"));
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let lower = words[0].to_ascii_lowercase();
        if lower == ".subckt" {
            if netlist.is_some() || words.len() < 3 {
                return Err(error("one .subckt with a name and ports is expected"));
            }
            netlist = Some(Netlist {
                name: words[1].to_string(),
                ports: words[2..].iter().map(|word| word.to_string()).collect(),
                elements: Vec::new(),
                file: file.to_string(),
            });
            continue;
        }
        let current = netlist.as_mut().ok_or_else(|| error("a line before .subckt"))?;
        if words[0] == "*.PININFO" {
            for entry in &words[1..] {
                let (port, direction) = entry.split_once(':').ok_or_else(|| error("a pin direction must read NAME:DIR"))?;
                if !current.ports.iter().any(|known| known == port) {
                    return Err(error(&format!("{port} is not a port")));
                }
                if !["I", "O", "B"].contains(&direction) {
                    return Err(error(&format!("{port} has an unknown direction {direction}")));
                }
            }
            directions = true;
            continue;
        }
        if lower == ".ends" {
            ended = true;
            continue;
        }
        if !words[0].starts_with(['X', 'x']) {
            return Err(error(&format!("{} is not a subcircuit instance", words[0])));
        }
        let model_index = words.iter().position(|word| MODELS.iter().any(|(model, _)| model == word));
        let model_index = model_index.ok_or_else(|| error(&format!("{} names no model of a pad-ring block", words[0])))?;
        let model = words[model_index];
        let terminals = MODELS.iter().find(|(name, _)| *name == model).unwrap().1;
        if model_index != terminals + 1 {
            return Err(error(&format!("{} needs {terminals} nets before {model}", words[0])));
        }
        if current.elements.iter().any(|element| element.name == words[0]) {
            return Err(error(&format!("{} is named twice", words[0])));
        }
        let mut params = BTreeMap::new();
        for word in &words[model_index + 1..] {
            let (key, value) = word.split_once('=').ok_or_else(|| error(&format!("garbled parameter {word}")))?;
            let parsed = match key {
                "w" | "l" => length(value).ok_or_else(|| error(&format!("{key}={value} is not a length on the 5 nm grid")))?,
                "ng" | "m" => value.parse::<i64>().ok().filter(|count| *count >= 1).ok_or_else(|| error(&format!("{key}={value} is not a count")))?,
                _ => return Err(error(&format!("unknown parameter {key}"))),
            };
            params.insert(key.to_string(), parsed);
        }
        if params.get("m").is_some_and(|count| *count != 1) {
            return Err(error("m other than 1 is not drawn"));
        }
        current.elements.push(Element {
            name: words[0].to_string(),
            nets: words[1..model_index].iter().map(|word| word.to_string()).collect(),
            model: model.to_string(),
            params,
            line: number,
        });
    }
    let netlist = netlist.ok_or_else(|| format!("{file}: no .subckt"))?;
    if !ended {
        return Err(format!("{file}: no .ends"));
    }
    if !directions {
        return Err(format!("{file}: no *.PININFO line"));
    }
    Ok(netlist)
}
