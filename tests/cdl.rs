// ============================================================================
// cdl.rs : CDL reader on small cases and on the kit
// ============================================================================

mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use common::{project, Scratch};
use detox::cdl::{self, MODELS};
use detox::corner;
use detox::spice::{self, Session};

const DIE_LIMITS: &str = "signoff/die.limits.toml";
const MODEL_FOLDER: &str = "ihp-sg13g2/libs.tech/ngspice/models";
const KIT_SPICE: &str = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi";

fn case(name: &str) -> PathBuf {
    project().join("tests").join("cases").join(name)
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
}

fn io_netlist(arguments: &[&Path]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_detox"));
    command.arg("io-netlist");
    for pair in arguments.chunks(2) {
        command.arg(pair[0]).arg(pair[1]);
    }
    command
}

fn run(command: &mut Command) -> Output {
    command.output().expect("detox runs")
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

// ---------------------------------------------------------------- small cases

const SMALL_SPICE: &str = "\
* cdl_small.cdl as SPICE, written by detox io-netlist
.global sub!

.subckt small_tie tie
*.PININFO tie:B
XR0 tie sub! ptap1 r=169.45m w=74.075u l=74.075u
.ends small_tie

.subckt small_pad pad gate iovdd iovss
*.PININFO pad:B gate:I iovdd:B iovss:B
XMN0<1> pad gate iovss sub! sg13_hv_nmos w=4.4u l=600.0n ng=1 m=1
XMP0 pad gate iovdd iovdd sg13_hv_pmos w=266.4u l=600.0n ng=40 m=1
XMN1 gate pad iovss iovss sg13_lv_nmos w=3.93u l=130.00n ng=1 m=1
XDD0 sub! gate dantenna w=480n l=480n
XDD1 gate iovdd dpantenna w=780.00n l=780.00n
XRR0 pad core sub! rppd w=1u l=2u b=0 ps=180n trise=0.0 m=1
XRR1 core gate iovdd rppd w=500n l=12.9u b=0 ps=180n trise=0.0 m=1
XI0 iovss small_tie
XI1 iovdd small_tie
.ends small_pad
";

#[test]
fn every_line_kind_converts_to_its_instance() {
    let library = cdl::read(&case("cdl_small.cdl")).unwrap();
    assert_eq!(library.spice("cdl_small.cdl"), SMALL_SPICE);
    assert_eq!((library.devices(), library.calls()), (8, 2));
    let pad = library.subckt("small_pad").unwrap();
    let lines: Vec<(&str, usize)> = pad.elements.iter().map(|element| (element.name.as_str(), element.line)).collect();
    assert_eq!(lines[6], ("XRR1", 23), "a continued line keeps the number of its first line");
}

#[test]
fn refused_cases_name_file_and_line() {
    let cases = [
        ("cdl_garbled.cdl", 17, "MN0<1> needs 4 nets and a model"),
        ("cdl_garbled_value.cdl", 18, "w=266,4u of MP0 is not a number"),
        ("cdl_lone_continuation.cdl", 25, "a continuation line without a line to continue"),
        ("cdl_mega_suffix.cdl", 12, "r=169.45M of XR0 is mega under *.MEGA"),
        ("cdl_no_sub.cdl", 22, "RR0 has no $SUB body"),
        ("cdl_unknown_call.cdl", 25, "unknown device model or subcircuit nokit_tie"),
        ("cdl_unknown_dollar.cdl", 22, "unknown $ parameter $LDD"),
        ("cdl_unknown_kind.cdl", 20, "unknown element kind C"),
        ("cdl_unknown_model.cdl", 17, "unknown device model nokit_nmos"),
        ("cdl_unknown_parameter.cdl", 17, "unknown parameter nrd of sg13_hv_nmos"),
        ("cdl_wrong_area.cdl", 20, "a=307.2f of DD0 differs from w l"),
    ];
    for (name, line, reason) in cases {
        let message = cdl::read(&case(name)).expect_err(name);
        assert!(message.contains(&format!("{name}:{line}: ")), "{name}: {message}");
        assert!(message.contains(reason), "{name}: no {reason:?} in {message}");
    }
}

#[test]
fn a_missing_cdl_fails() {
    let message = cdl::read(&case("cdl_missing.cdl")).unwrap_err();
    assert!(message.contains("cdl_missing.cdl: cannot read the CDL"), "{message}");
}

#[test]
fn the_command_writes_the_netlist_and_a_refusal_leaves_none() {
    let scratch = Scratch::new("cdl", "command");
    let out = scratch.path("io").join("sg13g2_io.spice");

    // Good CDL
    let output = run(&mut io_netlist(&[Path::new("--cdl"), &case("cdl_small.cdl"), Path::new("--out"), &out]));
    assert!(output.status.success(), "{}", stderr(&output));
    assert_eq!(std::fs::read_to_string(&out).unwrap(), SMALL_SPICE);
    assert!(!out.with_extension("partial").exists());

    // Refused CDL after the good run
    let output = run(&mut io_netlist(&[Path::new("--cdl"), &case("cdl_no_sub.cdl"), Path::new("--out"), &out]));
    assert!(!output.status.success());
    assert!(stderr(&output).contains("cdl_no_sub.cdl:22: RR0 has no $SUB body"), "{}", stderr(&output));
    assert!(!out.exists(), "the netlist of the good run is left");

    // Missing CDL, and a kit root that does not exist
    scratch.write("io/sg13g2_io.spice", SMALL_SPICE);
    let output = run(&mut io_netlist(&[Path::new("--cdl"), &case("cdl_missing.cdl"), Path::new("--out"), &out]));
    assert!(!output.status.success());
    assert!(stderr(&output).contains("cannot read the CDL"), "{}", stderr(&output));
    assert!(!out.exists());
    let nokit = scratch.path("nokit");
    let output = run(io_netlist(&[Path::new("--out"), &out]).env("PDK_ROOT", &nokit));
    assert!(!output.status.success());
    assert!(stderr(&output).contains(&nokit.join(cdl::KIT_CDL).display().to_string()), "{}", stderr(&output));
    let output = run(io_netlist(&[Path::new("--out"), &out]).env_remove("PDK_ROOT"));
    assert!(stderr(&output).contains("PDK_ROOT is not set"), "{}", stderr(&output));
    assert!(!out.exists());
}

// ---------------------------------------------------------------- kit models

/// The parameter names that a subcircuit of the kit's ngspice models
/// declares on its .subckt line and the .param lines that follow.
fn declared(library: &Path, name: &str) -> Vec<String> {
    let text = std::fs::read_to_string(library).unwrap_or_else(|error| panic!("{}: {error}", library.display()));
    let mut lines = text.lines().map(str::trim).skip_while(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        !(words.len() > 1 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name)
    });
    let mut names = Vec::new();
    let mut take = |line: &str| {
        names.extend(line.split_whitespace().filter_map(|word| word.split_once('=')).map(|(key, _)| key.trim().to_ascii_lowercase()));
    };
    take(lines.next().unwrap_or_else(|| panic!("no .subckt {name} in {}", library.display())));
    for line in lines {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with('+') || lower.starts_with(".param") {
            take(line);
        } else if !(line.is_empty() || line.starts_with('*')) {
            break;
        }
    }
    names
}

#[test]
fn every_kept_parameter_is_declared_by_the_kit_model() {
    for model in &MODELS {
        let declared = declared(&pdk_root().join(MODEL_FOLDER).join(model.library), model.name);
        for key in model.kept {
            assert!(declared.iter().any(|name| name == key), "{} does not declare {key}: {declared:?}", model.name);
        }
    }
    assert!(!declared(&pdk_root().join(MODEL_FOLDER).join("diodes.lib"), "dantenna").contains(&"m".to_string()));
}

// ---------------------------------------------------------------- kit io library

#[derive(Debug)]
struct Instance {
    cell: String,
    parameters: BTreeMap<String, String>,
}

/// Subcircuits of a SPICE netlist with their ports and X instances.
fn subckts(text: &str) -> BTreeMap<String, (Vec<String>, Vec<Instance>)> {
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        match line.strip_prefix('+') {
            Some(rest) => lines.last_mut().expect("a line to continue").push_str(&format!(" {rest}")),
            None => lines.push(line.to_string()),
        }
    }
    let mut found = BTreeMap::new();
    let mut open: Option<(String, Vec<String>, Vec<Instance>)> = None;
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|word| word.to_ascii_lowercase()).as_deref() {
            Some(".subckt") => open = Some((words[1].to_string(), words[2..].iter().map(|port| port.to_string()).collect(), Vec::new())),
            Some(".ends") => {
                let (name, ports, instances) = open.take().expect("an open subcircuit");
                found.insert(name, (ports, instances));
            }
            Some(first) if first.starts_with('x') => {
                let positional: Vec<&str> = words.iter().copied().filter(|word| !word.contains('=')).collect();
                let parameters = words.iter().filter_map(|word| word.split_once('='))
                    .map(|(key, value)| (key.to_ascii_lowercase(), value.to_string())).collect();
                let instances = &mut open.as_mut().expect("an instance in a subcircuit").2;
                instances.push(Instance { cell: positional.last().unwrap().to_string(), parameters });
            }
            _ => {}
        }
    }
    found
}

/// Micrometres of a size, as the spice view (0.6um) or the CDL (600.0n) writes it.
fn micrometres(text: &str) -> f64 {
    let text = text.strip_suffix("um").map(|body| format!("{body}u")).unwrap_or_else(|| text.to_string());
    cdl::number(&text).unwrap_or_else(|| panic!("garbled size {text}")) * 1e6
}

/// Devices of a flattened cell by kind and size, a MOS counted finger by finger.
fn devices(library: &BTreeMap<String, (Vec<String>, Vec<Instance>)>, cell: &str, counts: &mut BTreeMap<String, f64>) {
    for instance in &library[cell].1 {
        if library.contains_key(&instance.cell) {
            devices(library, &instance.cell, counts);
            continue;
        }
        let size = |key: &str| micrometres(&instance.parameters[key]);
        let count = |key: &str| instance.parameters.get(key).map_or(1.0, |value| cdl::number(value).unwrap());
        let (key, number) = match instance.cell.as_str() {
            model if model.starts_with("sg13_") => {
                let fingers = count("ng");
                (format!("{model} w={:.3} l={:.3}", size("w") / fingers, size("l")), count("m") * fingers)
            }
            model @ ("dantenna" | "dpantenna") => {
                let (small, large) = (size("w").min(size("l")), size("w").max(size("l")));
                (format!("{model} {small:.2} x {large:.2}"), count("m"))
            }
            "rppd" => {
                let bends = instance.parameters.get("b").map_or(0.0, |value| cdl::number(value).unwrap());
                (format!("rppd w={:.3} l={:.3} b={bends}", size("w"), size("l")), count("m"))
            }
            other => (other.to_string(), 1.0),
        };
        *counts.entry(key).or_insert(0.0) += number;
    }
}

// The spice view draws every output clamp's gate diode 0.48 x 0.64 um, where the CDL
// and the GDS give each clamp its own size
const GATE_DIODES: [(&str, &str); 7] = [
    ("sg13g2_Clamp_N43N43D4R", "dantenna 0.48 x 0.48"),
    ("sg13g2_Clamp_N2N2D",     "dantenna 0.78 x 0.78"),
    ("sg13g2_Clamp_N8N8D",     "dantenna 0.78 x 0.78"),
    ("sg13g2_Clamp_N15N15D",   "dantenna 0.78 x 0.78"),
    ("sg13g2_Clamp_P2N2D",     "dpantenna 0.48 x 0.48"),
    ("sg13g2_Clamp_P8N8D",     "dpantenna 0.48 x 0.48"),
    ("sg13g2_Clamp_P15N15D",   "dpantenna 0.78 x 0.78"),
];

// The ptap1 ties of each pad cell, which the spice view leaves out, and the clamps
// whose gate diodes differ
const PADS: [(&str, f64, &[&str]); 15] = [
    ("sg13g2_IOPadAnalog",      7.0,  &[]),
    ("sg13g2_IOPadIOVdd",       4.0,  &["sg13g2_Clamp_N43N43D4R"]),
    ("sg13g2_IOPadIOVss",       2.0,  &[]),
    ("sg13g2_IOPadIn",          6.0,  &[]),
    ("sg13g2_IOPadInOut4mA",    14.0, &["sg13g2_Clamp_N2N2D", "sg13g2_Clamp_P2N2D"]),
    ("sg13g2_IOPadInOut16mA",   14.0, &["sg13g2_Clamp_N8N8D", "sg13g2_Clamp_P8N8D"]),
    ("sg13g2_IOPadInOut30mA",   14.0, &["sg13g2_Clamp_N15N15D", "sg13g2_Clamp_P15N15D"]),
    ("sg13g2_IOPadOut4mA",      8.0,  &["sg13g2_Clamp_N2N2D", "sg13g2_Clamp_P2N2D"]),
    ("sg13g2_IOPadOut16mA",     8.0,  &["sg13g2_Clamp_N8N8D", "sg13g2_Clamp_P8N8D"]),
    ("sg13g2_IOPadOut30mA",     8.0,  &["sg13g2_Clamp_N15N15D", "sg13g2_Clamp_P15N15D"]),
    ("sg13g2_IOPadTriOut4mA",   12.0, &["sg13g2_Clamp_N2N2D", "sg13g2_Clamp_P2N2D"]),
    ("sg13g2_IOPadTriOut16mA",  12.0, &["sg13g2_Clamp_N8N8D", "sg13g2_Clamp_P8N8D"]),
    ("sg13g2_IOPadTriOut30mA",  12.0, &["sg13g2_Clamp_N15N15D", "sg13g2_Clamp_P15N15D"]),
    ("sg13g2_IOPadVdd",         4.0,  &["sg13g2_Clamp_N43N43D4R"]),
    ("sg13g2_IOPadVss",         4.0,  &[]),
];

#[test]
fn pad_cells_hold_the_devices_of_the_kit_spice_view_but_for_ties_and_gate_diodes() {
    let scratch = Scratch::new("cdl", "spice_view");
    let out = scratch.path("sg13g2_io.spice");
    cdl::write(&pdk_root().join(cdl::KIT_CDL), &out).unwrap();
    let converted = subckts(&std::fs::read_to_string(&out).unwrap());
    let view = subckts(&std::fs::read_to_string(pdk_root().join(KIT_SPICE)).unwrap());

    let pads: Vec<&String> = converted.keys().filter(|name| name.starts_with("sg13g2_IOPad") && view.contains_key(*name)).collect();
    let mut listed: Vec<&str> = PADS.iter().map(|(name, _, _)| *name).collect();
    listed.sort();
    assert_eq!(pads, listed);

    for (pad, ties, clamps) in PADS {
        let (mut from_cdl, mut from_view) = (BTreeMap::new(), BTreeMap::new());
        devices(&converted, pad, &mut from_cdl);
        devices(&view, pad, &mut from_view);

        // Expected differences
        assert_eq!(from_cdl.remove("ptap1"), Some(ties), "{pad}");
        for clamp in clamps {
            let (_, diode) = GATE_DIODES.iter().find(|(name, _)| name == clamp).unwrap();
            let drawn = if diode.starts_with("dantenna") { "dantenna 0.48 x 0.64" } else { "dpantenna 0.48 x 0.64" };
            for (counts, key) in [(&mut from_cdl, *diode), (&mut from_view, drawn)] {
                let count = counts.get_mut(key).unwrap_or_else(|| panic!("{pad}: no {key}"));
                *count -= 1.0;
                if *count == 0.0 {
                    counts.remove(key);
                }
            }
        }
        assert_eq!(from_cdl, from_view, "{pad}");

        let mut ports = (converted[pad].0.clone(), view[pad].0.clone());
        ports.0.sort();
        ports.1.sort();
        assert_eq!(ports.0, ports.1, "{pad}");
    }
}

#[test]
fn the_kit_cdl_converts_whole() {
    let library = cdl::read(&pdk_root().join(cdl::KIT_CDL)).unwrap();
    assert_eq!(library.globals, ["sub!"]);
    assert_eq!((library.subckts.len(), library.devices(), library.calls()), (46, 325, 108));
    assert_eq!(library.subckt("sg13g2_IOPadVdd").unwrap().ports, ["iovdd", "iovss", "vdd", "vss"]);
}

/// sg13g2_IOPadVdd at rest on 3.3 V: the RC trigger holds the clamp's gate
/// low, so vdd draws only leakage. Without .global sub! every subcircuit
/// would hold a floating substrate of its own, and the matrix is singular.
#[test]
fn iopadvdd_rests_in_ngspice_from_the_converted_view() {
    let scratch = Scratch::new("cdl", "ngspice");
    let out = scratch.path("sg13g2_io.spice");
    cdl::write(&pdk_root().join(cdl::KIT_CDL), &out).unwrap();
    let corners = corner::read(&project().join(DIE_LIMITS)).unwrap();
    let typical = corner::select(&corners, &["typ".to_string()]).unwrap();
    let mut session = Session::new(&scratch.folder, &typical[0], &pdk_root()).unwrap();
    let deck = format!(
        ".include {}\nvsub sub! 0 0\nviovdd iovdd 0 {{vdd}}\nviovss iovss 0 0\nvvdd vdd 0 {{vdd}}\nvvss vss 0 0\n\
         xpad iovdd iovss vdd vss sg13g2_IOPadVdd\n\
         .control\nop\nlet vdd_current = -i(vvdd)\nlet clamp_gate = v(xpad.net2)\n\
         echo \"@@ vdd_current $&vdd_current\"\necho \"@@ clamp_gate $&clamp_gate\"\n.endc\n",
        out.display()
    );
    let log = session.run("iopadvdd_op", &deck, 1).unwrap();
    let figures: BTreeMap<String, f64> = spice::echoed(&log, "iopadvdd_op.log").unwrap().into_iter().collect();
    assert_eq!(typical[0].vdd, 3.3);
    assert!(figures["clamp_gate"].abs() < 0.01, "{figures:?}");
    assert!(figures["vdd_current"] > 0.0 && figures["vdd_current"] < 1e-6, "{figures:?}");
}

/// The same operating point from the kit's spice view, whose rppd bodies hang on
/// a sub! node of their own subcircuit: ngspice reports a singular matrix and
/// failed gmin steppings, lands on microamperes by source stepping, and the
/// session refuses the run instead of giving a figure.
#[test]
fn iopadvdd_from_the_kit_spice_view_fails_its_operating_point() {
    let scratch = Scratch::new("cdl", "spice_view_op");
    let corners = corner::read(&project().join(DIE_LIMITS)).unwrap();
    let typical = corner::select(&corners, &["typ".to_string()]).unwrap();
    let mut session = Session::new(&scratch.folder, &typical[0], &pdk_root()).unwrap();
    let view = pdk_root().join("ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi");
    let deck = format!(
        ".include {}\nviovdd iovdd 0 {{vdd}}\nviovss iovss 0 0\nvvdd vdd 0 {{vdd}}\nvvss vss 0 0\n\
         xpad vss vdd iovss iovdd sg13g2_IOPadVdd\n.options gmin=1e-15 abstol=1e-15\n\
         .control\nop\nlet vdd_current = -i(vvdd)\necho \"@@ vdd_current $&vdd_current\"\n.endc\n",
        view.display()
    );
    let error = session.run("spice_view_op", &deck, 1).unwrap_err();
    let lower = error.to_ascii_lowercase();
    assert!(lower.contains("singular matrix") || lower.contains("gmin stepping failed"), "{error}");
    assert!(error.contains("spice_view_op.log"), "{error}");
}
