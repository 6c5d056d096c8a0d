// ============================================================================
// library.rs : builds the cells and writes their views
// ============================================================================

use std::path::{Path, PathBuf};

use crate::draw::{self, Cell};
use crate::generate;
use crate::netlist::{self, Subckt};
use crate::tech::{Rules, Template};
use crate::why::{Refused, State};
use crate::{gds, views};

pub const PREFIX: &str = "detox_";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Writer {
    Gds21,
    Klayout,
}

/// Short names of every netlist in the cells folder, row cells and pad-ring
/// blocks alike, in the order of their file names. Nothing is read.
pub fn netlists(folder: &Path) -> Result<Vec<String>, String> {
    let entries = std::fs::read_dir(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let mut paths: Vec<PathBuf> = entries
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|extension| extension == "spice"))
        .collect();
    paths.sort();
    Ok(paths.iter().map(|path| path.file_stem().unwrap().to_string_lossy().to_string()).collect())
}

/// One row cell's source netlist, whose subcircuit carries the prefixed name.
pub fn source(folder: &Path, short: &str, rules: &Rules) -> Result<Subckt, String> {
    let path = folder.join(format!("{short}.spice"));
    let subckt = netlist::read(&path, rules)?;
    if subckt.name != format!("{PREFIX}{short}") {
        return Err(format!("{}: the subcircuit must be named {PREFIX}{short}", path.display()));
    }
    Ok(subckt)
}

/// Every row cell's source netlist under cells/, by short name, failing at
/// the first that does not read. The pad-ring blocks are read by their own
/// generator.
pub fn sources(folder: &Path, rules: &Rules) -> Result<Vec<(String, Subckt)>, String> {
    let mut result = Vec::new();
    for short in netlists(folder)? {
        if !crate::ring::is_block(&short) {
            let subckt = source(folder, &short, rules)?;
            result.push((short, subckt));
        }
    }
    Ok(result)
}

pub fn short_name(name: &str) -> &str {
    name.strip_prefix(PREFIX).unwrap_or(name)
}

pub fn full_name(name: &str) -> String {
    format!("{PREFIX}{}", short_name(name))
}

/// Where `detox cells` leaves the router's last state of a cell.
pub fn state_path(out: &Path, cell: &str) -> PathBuf {
    out.join("route").join(format!("{cell}.json"))
}

/// Cells with transistors come from the generator, which also gives the
/// router's state. The tap and the filler hold none and are drawn from the
/// template by their own routines.
fn generate_cell(short: &str, subckt: &Subckt, template: &Template, iterations: usize) -> Result<(Cell, Option<State>), Refused> {
    let (cell, state) = if !subckt.devices.is_empty() {
        let generated = generate::generate_with(subckt, template, iterations)?;
        let state = State::routed(&generated.cell.name, &generated.routing).with_attempts(&generated.attempts);
        (generated.cell, Some(state))
    } else {
        let cell = match short {
            "tap" => draw::tap(template),
            "fill_1" => draw::fill(template),
            _ => return Err(format!("{}: no devices, and no routine draws {short}", subckt.file).into()),
        };
        (cell, None)
    };
    let drawn: Vec<&String> = cell.ports.iter().map(|(name, _)| name).collect();
    let source: Vec<&String> = subckt.ports.iter().collect();
    if drawn != source {
        return Err(format!("{}: ports {:?} differ from the drawn {:?}", subckt.file, source, drawn).into());
    }
    Ok((cell, state))
}

pub fn build_cell(short: &str, subckt: &Subckt, template: &Template) -> Result<Cell, String> {
    generate_cell(short, subckt, template, crate::route::ITERATIONS).map(|(cell, _)| cell).map_err(|refused| refused.message)
}

/// The table of `detox why` for one cell.
pub fn why(out: &Path, name: &str) -> Result<String, String> {
    let cell = full_name(name);
    let path = state_path(out, &cell);
    let text = std::fs::read_to_string(&path)
        .map_err(|error| format!("{}: no routing state of {cell} ({error}); `detox cells` writes it for every generated cell", path.display()))?;
    let state = State::from_json(&text).map_err(|error| format!("{}: garbled routing state: {error}", path.display()))?;
    if state.cell != cell {
        return Err(format!("{}: holds the state of {}, not of {cell}", path.display(), state.cell));
    }
    Ok(state.report())
}

/// Writes a file, making its folder first.
pub fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|error| format!("{}: {error}", parent.display()))?;
    }
    std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}

/// Name, width, height and area, the first columns of cells.csv.
pub fn size_columns(name: &str, width: i64, height: i64) -> String {
    format!("{name},{:.3},{:.3},{:.3}", width as f64 / 1000.0, height as f64 / 1000.0, (width * height) as f64 / 1e6)
}

pub fn report_line(cell: &Cell) -> String {
    let transistors = cell.transistors > 0;
    format!(
        "{},{},{},{},{},{},{},{}",
        size_columns(&cell.name, cell.width, cell.height),
        cell.transistors,
        if transistors { cell.breaks.to_string() } else { String::new() },
        cell.seed.map(|seed| seed.to_string()).unwrap_or_default(),
        if cell.seed.is_some() { cell.restarts.to_string() } else { String::new() },
        if transistors { cell.placement.to_string() } else { String::new() },
        if transistors { cell.stacks.name() } else { "" },
        cell.iterations
    )
}

// ---------------------------------------------------------------- build
/// The cells that one run of `detox cells` wrote, and the cells it refused
/// by full name with the reason.
#[derive(Debug, Default)]
pub struct Outcome {
    pub built: Vec<Cell>,
    pub refused: Vec<(String, String)>,
}

pub fn build(cells_folder: &Path, out: &Path, only: &[String], writer: Writer) -> Result<Outcome, String> {
    build_with(cells_folder, out, only, writer, crate::route::ITERATIONS)
}

/// The same, with the router's pass count set. Each listed cell is read,
/// generated and written on its own, and a refused one loses the views that
/// an earlier run left. A missing cells folder or an unknown name in `only`
/// stops the run before any cell.
pub fn build_with(cells_folder: &Path, out: &Path, only: &[String], writer: Writer, iterations: usize) -> Result<Outcome, String> {
    let rules = Rules::from_pdk_root()?;
    let template = Template::derive(&rules)?;
    let names = netlists(cells_folder)?;
    for name in only {
        if !names.iter().any(|short| short == short_name(name)) {
            return Err(format!("no cell {name} in {}", cells_folder.display()));
        }
    }
    let listed: Vec<&str> = names.iter().map(String::as_str).filter(|short| only.is_empty() || only.iter().any(|name| short_name(name) == *short)).collect();
    let mut outcome = Outcome::default();

    // row cells
    for short in listed.iter().filter(|short| !crate::ring::is_block(short)) {
        match row_cell(cells_folder, out, short, &rules, &template, writer, iterations) {
            Ok(cell) => outcome.built.push(cell),
            Err(reason) => refuse(out, short, reason, &mut outcome)?,
        }
    }
    write(&out.join("lef").join(format!("{}.lef", views::SITE)), &views::site_lef(&template))?;

    // pad-ring blocks, from their own generator
    let mut block_rows = Vec::new();
    for short in listed.iter().filter(|short| crate::ring::is_block(short)) {
        match crate::ring::build(short, cells_folder, out) {
            Ok(block) => {
                let row = crate::ring::report_line(&block);
                println!("{row}");
                block_rows.push(row);
            }
            Err(reason) => refuse(out, short, reason, &mut outcome)?,
        }
    }
    write(&out.join("doc").join("template.rst"), &crate::tech::table_rst(&template))?;

    // library CDL and cells.csv
    let mut cdl = String::from(views::CDL_TITLE);
    for short in names.iter().filter(|short| !crate::ring::is_block(short)) {
        let path = cdl_path(out, &full_name(short));
        if path.exists() {
            let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
            cdl.push_str(cdl_entry(&text, &full_name(short)).map_err(|error| format!("{}: {error}", path.display()))?);
        }
    }
    write(&out.join("cdl").join("detox.cdl"), &cdl)?;
    let report_path = out.join("reports").join("cells.csv");
    let kept_names: Vec<String> =
        names.iter().map(|short| full_name(short)).filter(|name| !outcome.refused.iter().any(|(refused, _)| refused == name)).collect();
    let kept = if only.is_empty() { String::new() } else { std::fs::read_to_string(&report_path).unwrap_or_default() };
    write(&report_path, &report(&kept, &outcome.built, &block_rows, &kept_names))?;
    Ok(outcome)
}

/// Reads, generates and writes one row cell, or gives the reason it was
/// refused. Its routing state is written last, so that after a refusal the
/// state file exists only when the router ran and failed.
fn row_cell(cells_folder: &Path, out: &Path, short: &str, rules: &Rules, template: &Template, writer: Writer, iterations: usize) -> Result<Cell, String> {
    let name = full_name(short);
    let state_file = state_path(out, &name);
    remove(&state_file)?;
    let subckt = source(cells_folder, short, rules)?;
    let (cell, state) = match generate_cell(short, &subckt, template, iterations) {
        Ok(result) => result,
        Err(Refused { message, state: None }) => return Err(message),
        Err(Refused { message, state: Some(state) }) => {
            write(&state_file, &state.to_json())?;
            let folder = if out == Path::new("build") { String::new() } else { format!(" --out {}", out.display()) };
            return Err(format!("{message}; `detox why {name}{folder}` lists what the router left unresolved"));
        }
    };

    // views
    let gds_path = out.join("gds").join(format!("{name}.gds"));
    std::fs::create_dir_all(out.join("gds")).map_err(|error| error.to_string())?;
    match writer {
        Writer::Gds21 => gds::write_gds21(&cell, &gds_path)?,
        Writer::Klayout => {
            std::fs::create_dir_all(out.join("shapes")).map_err(|error| error.to_string())?;
            gds::write_klayout(&cell, &shapes_path(out, &name), &gds_path)?
        }
    }
    write(&out.join("lef").join(format!("{name}.lef")), &views::cell_lef(&cell)?)?;
    write(&cdl_path(out, &name), &cell_cdl(&subckt))?;
    if let Some(state) = &state {
        write(&state_file, &state.to_json())?;
    }
    Ok(cell)
}

/// Records a refused cell under its full name and removes the views that
/// an earlier run left of it. The routing state is left to the row cell.
fn refuse(out: &Path, short: &str, reason: String, outcome: &mut Outcome) -> Result<(), String> {
    let name = full_name(short);
    for path in [out.join("gds").join(format!("{name}.gds")), out.join("lef").join(format!("{name}.lef")), shapes_path(out, &name), cdl_path(out, &name)] {
        remove(&path)?;
    }
    let reason = if reason.starts_with(&format!("{name}:")) { reason } else { format!("{name}: {reason}") };
    outcome.refused.push((name, reason));
    Ok(())
}

fn remove(path: &Path) -> Result<(), String> {
    match std::fs::remove_file(path) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => Err(format!("{}: {error}", path.display())),
        _ => Ok(()),
    }
}

fn shapes_path(out: &Path, cell: &str) -> PathBuf {
    out.join("shapes").join(format!("{cell}.json"))
}

// ---------------------------------------------------------------- cdl
/// One cell's CDL, from which the library CDL is assembled.
pub fn cdl_path(out: &Path, cell: &str) -> PathBuf {
    out.join("cdl").join(format!("{cell}.cdl"))
}

pub fn cell_cdl(subckt: &Subckt) -> String {
    format!("* {}.cdl : written by `detox cells` from {}\n{}", subckt.name, subckt.file, views::subckt_cdl(subckt))
}

/// The subcircuit of one cell's CDL, which must hold the cell's title and
/// its one whole subcircuit. The library CDL joins these under its title.
pub fn cdl_entry<'a>(text: &'a str, cell: &str) -> Result<&'a str, String> {
    let (title, body) = text.split_once('\n').unwrap_or((text, ""));
    if !title.starts_with(&format!("* {cell}.cdl : ")) {
        return Err(format!("opens with {title:?}, not with the title of {cell}"));
    }
    if !body.starts_with(&format!("\n.SUBCKT {cell} ")) {
        return Err(format!("does not open with the subcircuit {cell}"));
    }
    if body.matches(".SUBCKT ").count() != 1 || body.matches(".ENDS").count() != 1 || !body.ends_with("\n.ENDS\n") {
        return Err(format!("holds no single whole subcircuit {cell}"));
    }
    Ok(body)
}

pub const REPORT_HEADER: &str = "cell,width_um,height_um,area_um2,transistors,breaks,seed,restarts,placement,stacks,route_iterations";

/// cells.csv from the cells just built and, after `--only`, the rows of an
/// earlier report for the cells that were not rebuilt this time.
pub fn report(earlier: &str, built: &[Cell], blocks: &[String], names: &[String]) -> String {
    let mut rows: std::collections::BTreeMap<String, String> = std::collections::BTreeMap::new();
    for line in earlier.lines() {
        let cell = line.split(',').next().unwrap_or("");
        if names.iter().any(|name| name == cell) {
            rows.insert(cell.to_string(), line.to_string());
        }
    }
    for cell in built {
        rows.insert(cell.name.clone(), report_line(cell));
    }
    for row in blocks {
        rows.insert(row.split(',').next().unwrap_or("").to_string(), row.clone());
    }
    let mut text = format!("# Generated by `detox cells`; do not edit.\n{REPORT_HEADER}\n");
    for row in rows.values() {
        text.push_str(row);
        text.push('\n');
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::draw::CellClass;

    fn cell(name: &str, width: i64) -> Cell {
        Cell {
            name: name.to_string(),
            class: CellClass::Core,
            width,
            height: 6300,
            shapes: Vec::new(),
            labels: Vec::new(),
            ports: Vec::new(),
            transistors: 2,
            iterations: 1,
            breaks: 0,
            seed: None,
            restarts: 0,
            placement: 1,
            stacks: crate::draw::Stacks::Full,
        }
    }

    const EARLIER: &str = "# Generated by `detox cells`; do not edit.\n\
        cell,width_um,height_um,area_um2,transistors,breaks,seed,restarts,placement,stacks,route_iterations\n\
        detox_fill_1,0.480,6.300,3.024,0,,,,,,0\n\
        detox_inv_1,1.440,6.300,9.072,2,0,,,1,full,1\n\
        detox_old_1,0.960,6.300,6.048,2,0,,,1,full,1\n";

    #[test]
    fn only_keeps_the_rows_of_cells_not_rebuilt() {
        let names = ["detox_fill_1", "detox_inv_1"].map(str::to_string);
        let text = report(EARLIER, &[cell("detox_inv_1", 1920)], &[], &names);
        let rows: Vec<&str> = text.lines().skip(2).collect();
        assert_eq!(rows, ["detox_fill_1,0.480,6.300,3.024,0,,,,,,0", "detox_inv_1,1.920,6.300,12.096,2,0,,,1,full,1"]);
    }

    #[test]
    fn a_full_build_starts_from_nothing() {
        let names = ["detox_inv_1".to_string()];
        let text = report("", &[cell("detox_inv_1", 1440)], &[], &names);
        assert_eq!(text.lines().count(), 3);
        assert!(text.lines().nth(1) == Some(REPORT_HEADER));
    }

    #[test]
    fn a_refused_cell_loses_its_earlier_row() {
        let names = ["detox_fill_1", "detox_old_1"].map(str::to_string);
        let text = report(EARLIER, &[], &[], &names);
        let rows: Vec<&str> = text.lines().skip(2).collect();
        assert_eq!(rows, ["detox_fill_1,0.480,6.300,3.024,0,,,,,,0", "detox_old_1,0.960,6.300,6.048,2,0,,,1,full,1"]);
    }

    // ---------------------------------------------------------------- cell CDL
    const INV_1: &str = "* detox_inv_1.cdl : written by `detox cells` from cells/inv_1.spice\n\
        \n\
        .SUBCKT detox_inv_1 A Y VDD VSS\n\
        *.PININFO A:I Y:O VDD:B VSS:B\n\
        MN Y A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1\n\
        MP Y A VDD VDD sg13_hv_pmos w=1.8u l=0.45u ng=1 m=1\n\
        .ENDS\n";

    #[test]
    fn a_cell_cdl_gives_its_subcircuit_without_the_title() {
        let body = cdl_entry(INV_1, "detox_inv_1").unwrap();
        assert!(body.starts_with("\n.SUBCKT detox_inv_1 A Y VDD VSS\n"), "{body}");
        assert!(body.ends_with("m=1\n.ENDS\n"), "{body}");
    }

    #[test]
    fn a_cell_cdl_under_another_name_fails() {
        let error = cdl_entry(INV_1, "detox_nand2_1").unwrap_err();
        assert!(error.contains("not with the title of detox_nand2_1"), "{error}");
        let retitled = INV_1.replacen("* detox_inv_1.cdl", "* detox_nand2_1.cdl", 1);
        let error = cdl_entry(&retitled, "detox_nand2_1").unwrap_err();
        assert!(error.contains("does not open with the subcircuit detox_nand2_1"), "{error}");
    }

    #[test]
    fn a_cut_or_doubled_cell_cdl_fails() {
        let cut = &INV_1[..INV_1.len() - ".ENDS\n".len()];
        let doubled = format!("{INV_1}{}", &INV_1[INV_1.find('\n').unwrap() + 1..]);
        let trailing = format!("{INV_1}MX Y A VSS VSS sg13_hv_nmos w=0.75u l=0.45u ng=1 m=1\n");
        for text in [cut, doubled.as_str(), trailing.as_str(), "", "* detox_inv_1.cdl : written by `detox cells`\n"] {
            assert!(cdl_entry(text, "detox_inv_1").is_err(), "{text:?} was read");
        }
    }
}
