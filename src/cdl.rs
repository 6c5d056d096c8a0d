// ============================================================================
// cdl.rs : SPICE netlist of the kit's io library from its CDL
// ============================================================================

use std::path::Path;

use crate::spice::plain_value;

pub const KIT_CDL: &str = "ihp-sg13g2/libs.ref/sg13g2_io/cdl/sg13g2_io.cdl";
pub const NETLIST: &str = "build/io/sg13g2_io.spice";

// ---------------------------------------------------------------- device models

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Kind {
    Mos,
    Diode,
    Resistor,
    Tie,
}

impl Kind {
    fn terminals(self) -> usize {
        match self {
            Kind::Mos => 4,
            Kind::Diode | Kind::Tie => 2,
            Kind::Resistor => 3,
        }
    }

    /// Area and perimeter that the CDL gives beside w and l, which the
    /// model computes from w and l itself.
    fn derived(self) -> Option<(&'static str, &'static str)> {
        match self {
            Kind::Diode => Some(("a", "p")),
            Kind::Tie => Some(("a", "perim")),
            Kind::Mos | Kind::Resistor => None,
        }
    }
}

/// A device of the CDL and the kit's ngspice subcircuit that it becomes.
/// `kept` lists the CDL parameters that the subcircuit declares, in the
/// order written.
pub struct Model {
    pub cdl: &'static str,
    pub name: &'static str,
    pub library: &'static str,
    pub kind: Kind,
    pub kept: &'static [&'static str],
}

const MOS: &[&str] = &["w", "l", "ng", "m"];

pub const MODELS: [Model; 8] = [
    Model { cdl: "sg13_lv_nmos", name: "sg13_lv_nmos", library: "sg13g2_moslv_mod.lib", kind: Kind::Mos,      kept: MOS },
    Model { cdl: "sg13_lv_pmos", name: "sg13_lv_pmos", library: "sg13g2_moslv_mod.lib", kind: Kind::Mos,      kept: MOS },
    Model { cdl: "sg13_hv_nmos", name: "sg13_hv_nmos", library: "sg13g2_moshv_mod.lib", kind: Kind::Mos,      kept: MOS },
    Model { cdl: "sg13_hv_pmos", name: "sg13_hv_pmos", library: "sg13g2_moshv_mod.lib", kind: Kind::Mos,      kept: MOS },
    Model { cdl: "dantenna",     name: "dantenna",     library: "diodes.lib",           kind: Kind::Diode,    kept: &["w", "l"] },
    Model { cdl: "dpantenna",    name: "dpantenna",    library: "diodes.lib",           kind: Kind::Diode,    kept: &["w", "l"] },
    Model { cdl: "res_rppd",     name: "rppd",         library: "resistors_mod.lib",    kind: Kind::Resistor, kept: &["w", "l", "b", "ps", "trise", "m"] },
    Model { cdl: "ptap1",        name: "ptap1",        library: "resistors_mod.lib",    kind: Kind::Tie,      kept: &["r", "w", "l"] },
];

fn model(kind: Kind, cdl: &str) -> Option<&'static Model> {
    MODELS.iter().find(|model| model.kind == kind && model.cdl == cdl)
}

// Header statements of the CDL that need nothing in SPICE
const HEADER: [&str; 8] = ["BIPOLAR", "RESI", "RESVAL", "CAPVAL", "DIOPERI", "DIOAREA", "EQUATION", "PIN"];

// A derived area or perimeter may differ from w and l by this rounding
const DERIVED_TOLERANCE: f64 = 1e-3;

// ---------------------------------------------------------------- library

#[derive(Clone, Debug, PartialEq)]
pub struct Element {
    pub name: String,
    pub nets: Vec<String>,
    pub cell: String,
    pub parameters: Vec<(String, String)>,
    pub device: bool,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub pininfo: Option<String>,
    pub elements: Vec<Element>,
    pub line: usize,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Library {
    pub globals: Vec<String>,
    pub subckts: Vec<Subckt>,
}

impl Library {
    pub fn devices(&self) -> usize {
        self.subckts.iter().map(|subckt| subckt.elements.iter().filter(|element| element.device).count()).sum()
    }

    pub fn calls(&self) -> usize {
        self.subckts.iter().map(|subckt| subckt.elements.iter().filter(|element| !element.device).count()).sum()
    }

    fn add_globals(&mut self, nets: &[&str]) {
        for net in nets {
            if !self.globals.iter().any(|known| known == net) {
                self.globals.push(net.to_string());
            }
        }
    }

    pub fn subckt(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|subckt| subckt.name == name)
    }

    /// The SPICE netlist, headed by the name of the CDL it was read from.
    pub fn spice(&self, source: &str) -> String {
        let mut text = format!("* {source} as SPICE, written by detox io-netlist\n");
        // The CDL declares sub! global in a comment. Without .global, ngspice gives every
        // subcircuit a floating substrate of its own.
        if !self.globals.is_empty() {
            text.push_str(&format!(".global {}\n", self.globals.join(" ")));
        }
        for subckt in &self.subckts {
            text.push('\n');
            let mut head = vec![".subckt", subckt.name.as_str()];
            head.extend(subckt.ports.iter().map(String::as_str));
            text.push_str(&head.join(" "));
            text.push('\n');
            if let Some(pininfo) = &subckt.pininfo {
                text.push_str(pininfo);
                text.push('\n');
            }
            for element in &subckt.elements {
                let mut words = vec![element.name.clone()];
                words.extend(element.nets.iter().cloned());
                words.push(element.cell.clone());
                words.extend(element.parameters.iter().map(|(key, value)| format!("{key}={value}")));
                text.push_str(&words.join(" "));
                text.push('\n');
            }
            text.push_str(&format!(".ends {}\n", subckt.name));
        }
        text
    }
}

fn error(file: &str, line: usize, message: impl AsRef<str>) -> String {
    format!("{file}:{line}: {}", message.as_ref())
}

// ---------------------------------------------------------------- reader

pub fn read(path: &Path) -> Result<Library, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|reason| format!("{file}: cannot read the CDL: {reason}"))?;
    parse(&text, &file)
}

/// Lines with their continuations joined, each with the number of its
/// first line. Blank lines and plain comments are dropped, and `*.`
/// statements are kept, since a `+` line can continue *.GLOBAL.
fn statements(text: &str, file: &str) -> Result<Vec<(usize, String)>, String> {
    let mut joined: Vec<(usize, String)> = Vec::new();
    let mut continuable = false;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let line = line.trim();
        if let Some(rest) = line.strip_prefix('+') {
            match joined.last_mut() {
                Some((_, statement)) if continuable => {
                    statement.push(' ');
                    statement.push_str(rest.trim());
                }
                _ => return Err(error(file, number, "a continuation line without a line to continue")),
            }
            continue;
        }
        let directive = line.strip_prefix("*.").is_some_and(|rest| rest.starts_with(|c: char| c.is_ascii_alphabetic()));
        continuable = directive || !(line.is_empty() || line.starts_with('*'));
        if continuable {
            joined.push((number, line.to_string()));
        }
    }
    Ok(joined)
}

pub fn parse(text: &str, file: &str) -> Result<Library, String> {
    let mut library = Library::default();
    let mut open: Option<Subckt> = None;
    let mut mega = false;

    for (number, statement) in statements(text, file)? {
        let words: Vec<&str> = statement.split_whitespace().collect();
        let first = words[0];

        // Header and pin statements
        if let Some(name) = first.strip_prefix("*.") {
            match name.to_ascii_uppercase().as_str() {
                "GLOBAL" if words.len() > 1 => library.add_globals(&words[1..]),
                "PININFO" => match open.as_mut() {
                    Some(subckt) => subckt.pininfo = Some(statement.clone()),
                    None => return Err(error(file, number, "*.PININFO outside a subcircuit")),
                },
                "SCALE" => {
                    if words.len() != 2 || !words[1].eq_ignore_ascii_case("METER") {
                        return Err(error(file, number, format!("'{statement}' is read only as *.SCALE METER")));
                    }
                }
                "MEGA" => mega = true,
                upper if HEADER.contains(&upper) => {}
                _ => return Err(error(file, number, format!("unknown statement {first}"))),
            }
            continue;
        }

        // Subcircuits
        if first.starts_with('.') {
            match first.to_ascii_uppercase().as_str() {
                ".SUBCKT" => {
                    if let Some(subckt) = &open {
                        return Err(error(file, number, format!(".SUBCKT inside {}, opened at line {}", subckt.name, subckt.line)));
                    }
                    let Some(name) = words.get(1) else {
                        return Err(error(file, number, ".SUBCKT without a name"));
                    };
                    if let Some(known) = library.subckt(name) {
                        return Err(error(file, number, format!("a second {name}; the first is at line {}", known.line)));
                    }
                    if let Some(word) = words[2..].iter().find(|word| word.contains('=') || word.starts_with('$')) {
                        return Err(error(file, number, format!("the subcircuit parameter {word} is not read")));
                    }
                    let ports = words[2..].iter().map(|port| port.to_string()).collect();
                    open = Some(Subckt { name: name.to_string(), ports, pininfo: None, elements: Vec::new(), line: number });
                }
                ".ENDS" => {
                    let Some(subckt) = open.take() else {
                        return Err(error(file, number, ".ENDS without a .SUBCKT"));
                    };
                    if let Some(name) = words.get(1).filter(|name| **name != subckt.name) {
                        return Err(error(file, number, format!(".ENDS {name} closes {}", subckt.name)));
                    }
                    library.subckts.push(subckt);
                }
                ".PARAM" if words.len() == 1 => {}
                ".PARAM" => return Err(error(file, number, "a .PARAM with values is not read")),
                ".GLOBAL" if words.len() > 1 => library.add_globals(&words[1..]),
                _ => return Err(error(file, number, format!("unknown statement {first}"))),
            }
            continue;
        }

        // Elements
        let Some(subckt) = open.as_mut() else {
            return Err(error(file, number, format!("{first} outside a subcircuit")));
        };
        let element = element(&words, mega).map_err(|message| error(file, number, message))?;
        let element = Element { line: number, ..element };
        if let Some(known) = subckt.elements.iter().find(|known| known.name.eq_ignore_ascii_case(&element.name)) {
            return Err(error(file, number, format!("{first} repeats the name {} of line {} in {}", known.name, known.line, subckt.name)));
        }
        subckt.elements.push(element);
    }

    if let Some(subckt) = open {
        return Err(error(file, subckt.line, format!("{} has no .ENDS", subckt.name)));
    }
    calls(&library, file)?;
    Ok(library)
}

/// Every call names a subcircuit of the file and gives it one net a port.
fn calls(library: &Library, file: &str) -> Result<(), String> {
    for subckt in &library.subckts {
        for element in subckt.elements.iter().filter(|element| !element.device) {
            let Some(callee) = library.subckt(&element.cell) else {
                return Err(error(file, element.line, format!("unknown device model or subcircuit {}", element.cell)));
            };
            if callee.ports.len() != element.nets.len() {
                return Err(error(file, element.line, format!(
                    "{} gives {} nets to {}, which has {} ports",
                    element.name, element.nets.len(), callee.name, callee.ports.len()
                )));
            }
        }
    }
    Ok(())
}

// ---------------------------------------------------------------- elements

/// The words of one element, sorted into nets, parameters and the CDL's
/// `$` extensions.
struct Words<'a> {
    positional: Vec<&'a str>,
    slash: Option<usize>,
    parameters: Vec<(String, &'a str)>,
    body: Option<&'a str>,
    resistor_model: Option<&'a str>,
}

fn sort_words<'a>(words: &[&'a str]) -> Result<Words<'a>, String> {
    let mut sorted = Words { positional: Vec::new(), slash: None, parameters: Vec::new(), body: None, resistor_model: None };
    let mut named = false;
    for word in &words[1..] {
        if let Some(rest) = word.strip_prefix('$') {
            named = true;
            if let Some(net) = rest.strip_prefix("SUB=").filter(|net| !net.is_empty()) {
                sorted.body = Some(net);
            } else if let Some(name) = rest.strip_prefix('[').and_then(|inner| inner.strip_suffix(']')).filter(|name| !name.is_empty()) {
                sorted.resistor_model = Some(name);
            } else {
                return Err(format!("unknown $ parameter {word}"));
            }
        } else if word.contains('=') {
            named = true;
            let (key, value) = word.split_once('=').unwrap_or_default();
            let key_ok = !key.is_empty() && key.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
            if !key_ok || value.is_empty() || value.contains('=') {
                return Err(format!("garbled parameter {word}"));
            }
            let key = key.to_ascii_lowercase();
            if sorted.parameters.iter().any(|(known, _)| *known == key) {
                return Err(format!("the parameter {key} is given twice"));
            }
            sorted.parameters.push((key, value));
        } else if named {
            return Err(format!("{word} after the parameters"));
        } else if *word == "/" {
            if sorted.slash.is_some() {
                return Err("a second /".to_string());
            }
            sorted.slash = Some(sorted.positional.len());
        } else {
            sorted.positional.push(word);
        }
    }
    Ok(sorted)
}

fn element(words: &[&str], mega: bool) -> Result<Element, String> {
    let name = words[0];
    let letter = name.chars().next().unwrap_or(' ').to_ascii_uppercase();
    if !"MDRX".contains(letter) {
        return Err(format!("unknown element kind {letter} ({name})"));
    }
    let sorted = sort_words(words)?;
    if letter != 'R' && (sorted.body.is_some() || sorted.resistor_model.is_some()) {
        let word = words.iter().find(|word| word.starts_with('$')).copied().unwrap_or_default();
        return Err(format!("unknown $ parameter {word} on {name}"));
    }
    if letter != 'X' && sorted.slash.is_some() {
        return Err(format!("a / in {name}, which is no call"));
    }
    match letter {
        'R' => resistor(name, &sorted, mega),
        'X' => call(name, &sorted, mega),
        _ => {
            let kind = if letter == 'M' { Kind::Mos } else { Kind::Diode };
            let terminals = kind.terminals();
            if sorted.positional.len() != terminals + 1 {
                return Err(format!("{name} needs {terminals} nets and a model"));
            }
            let cdl = sorted.positional[terminals];
            let model = model(kind, cdl).ok_or_else(|| format!("unknown device model {cdl}"))?;
            device(name, &sorted.positional[..terminals], model, &sorted.parameters, mega)
        }
    }
}

/// An R line with its body from $SUB and its model from $[...]; the
/// resistance that it gives follows from the model and is not written.
fn resistor(name: &str, sorted: &Words, mega: bool) -> Result<Element, String> {
    let (ends, value) = match sorted.positional.as_slice() {
        [first, second] => ([*first, *second], None),
        [first, second, value] => ([*first, *second], Some(*value)),
        _ => return Err(format!("{name} needs two nets and a value")),
    };
    if let Some(value) = value.filter(|value| !plain_value(value)) {
        return Err(format!("the value {value} of {name} is not a number"));
    }
    let cdl = sorted.resistor_model.ok_or_else(|| format!("{name} has no $[model], and an ideal resistor is not read"))?;
    let body = sorted.body.ok_or_else(|| format!("{name} has no $SUB body"))?;
    let model = model(Kind::Resistor, cdl).ok_or_else(|| format!("unknown device model {cdl}"))?;
    device(name, &[ends[0], ends[1], body], model, &sorted.parameters, mega)
}

/// An X line, with or without the `/` before the cell: a tie of the kit
/// or a call of a subcircuit, which takes no parameters.
fn call(name: &str, sorted: &Words, mega: bool) -> Result<Element, String> {
    let (nets, cell) = match sorted.slash {
        Some(at) if sorted.positional.len() == at + 1 => (&sorted.positional[..at], sorted.positional[at]),
        Some(_) => return Err(format!("{name} needs exactly one cell after /")),
        None => match sorted.positional.split_last() {
            Some((cell, nets)) => (nets, *cell),
            None => return Err(format!("{name} names no cell")),
        },
    };
    if let Some(model) = model(Kind::Tie, cell) {
        if nets.len() != Kind::Tie.terminals() {
            return Err(format!("{name} needs {} nets and a model", Kind::Tie.terminals()));
        }
        return device(name, nets, model, &sorted.parameters, mega);
    }
    if let Some((key, _)) = sorted.parameters.first() {
        return Err(format!("the parameter {key} on a call of {cell}"));
    }
    Ok(Element {
        name: name.to_string(),
        nets: nets.iter().map(|net| net.to_string()).collect(),
        cell: cell.to_string(),
        parameters: Vec::new(),
        device: false,
        line: 0,
    })
}

/// A device as an instance of the model's subcircuit, with the kept
/// parameters in the model's order. A device without w and l is refused,
/// and so is a parameter that the model does not declare, but for `m` of
/// 1 and an area and perimeter that agree with w and l.
fn device(name: &str, nets: &[&str], model: &Model, given: &[(String, &str)], mega: bool) -> Result<Element, String> {
    let value_of = |key: &str| given.iter().find(|(known, _)| known == key).map(|(_, value)| *value);
    for (key, value) in given {
        if !plain_value(value) {
            return Err(format!("{key}={value} of {name} is not a number"));
        }
        // Under *.MEGA the CDL reads M as mega, where ngspice reads milli
        if mega && value.ends_with('M') {
            return Err(format!("{key}={value} of {name} is mega under *.MEGA and milli in ngspice"));
        }
    }
    for key in ["w", "l"] {
        if value_of(key).is_none() {
            return Err(format!("{name} has no {key}"));
        }
    }

    let derived = model.kind.derived();
    for (key, value) in given {
        if model.kept.contains(&key.as_str()) {
            continue;
        }
        if key == "m" {
            if number(value) != Some(1.0) {
                return Err(format!("m={value} of {name}, whose model {} has no m", model.name));
            }
            continue;
        }
        let Some((area, _)) = derived.filter(|(area, perimeter)| key == area || key == perimeter) else {
            return Err(format!("unknown parameter {key} of {}", model.cdl));
        };
        let width = value_of("w").and_then(number).unwrap_or(f64::NAN);
        let length = value_of("l").and_then(number).unwrap_or(f64::NAN);
        let expected = if key == area { width * length } else { 2.0 * (width + length) };
        let given_value = number(value).unwrap_or(f64::NAN);
        let agrees = (given_value / expected - 1.0).abs() <= DERIVED_TOLERANCE;
        if !agrees {
            let what = if key == area { "w l" } else { "2 (w + l)" };
            return Err(format!("{key}={value} of {name} differs from {what} = {expected:.4e}"));
        }
    }

    let parameters = model.kept.iter()
        .filter_map(|key| value_of(key).map(|value| (key.to_string(), value.to_string())))
        .collect();
    let name = if model.kind == Kind::Tie { name.to_string() } else { format!("X{name}") };
    Ok(Element {
        name,
        nets: nets.iter().map(|net| net.to_string()).collect(),
        cell: model.name.to_string(),
        parameters,
        device: true,
        line: 0,
    })
}

/// A plain SPICE number with its scale.
pub fn number(text: &str) -> Option<f64> {
    if !plain_value(text) {
        return None;
    }
    let lower = text.to_ascii_lowercase();
    for (suffix, scale) in [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)] {
        if let Some(body) = lower.strip_suffix(suffix) {
            return body.parse::<f64>().ok().map(|value| value * scale);
        }
    }
    lower.parse().ok()
}

// ---------------------------------------------------------------- writer

/// Reads the CDL and writes its SPICE netlist through a temporary file.
/// A refused CDL removes the netlist that an earlier run left, so that
/// no stale view is read in its place.
pub fn write(cdl: &Path, out: &Path) -> Result<Library, String> {
    let library = match read(cdl) {
        Ok(library) => library,
        Err(message) => {
            let _ = std::fs::remove_file(out);
            return Err(message);
        }
    };
    let source = cdl.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_else(|| cdl.display().to_string());
    if let Some(folder) = out.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        std::fs::create_dir_all(folder).map_err(|reason| format!("{}: {reason}", folder.display()))?;
    }
    let partial = out.with_extension("partial");
    std::fs::write(&partial, library.spice(&source)).map_err(|reason| format!("{}: {reason}", partial.display()))?;
    std::fs::rename(&partial, out).map_err(|reason| format!("{}: {reason}", out.display()))?;
    Ok(library)
}
