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

/// Every row cell's source netlist under cells/, by short name. The pad-ring
/// blocks are read by their own generator.
pub fn sources(folder: &Path, rules: &Rules) -> Result<Vec<(String, Subckt)>, String> {
    let entries = std::fs::read_dir(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let mut paths: Vec<PathBuf> = entries
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|extension| extension == "spice"))
        .collect();
    paths.sort();
    let mut result = Vec::new();
    for path in paths {
        let short = path.file_stem().unwrap().to_string_lossy().to_string();
        if crate::ring::is_block(&short) {
            continue;
        }
        let subckt = netlist::read(&path, rules)?;
        if subckt.name != format!("{PREFIX}{short}") {
            return Err(format!("{}: the subcircuit must be named {PREFIX}{short}", path.display()));
        }
        result.push((short, subckt));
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
pub(crate) fn write(path: &Path, text: &str) -> Result<(), String> {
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
        "{},{},{},{},{},{},{}",
        size_columns(&cell.name, cell.width, cell.height),
        cell.transistors,
        if transistors { cell.breaks.to_string() } else { String::new() },
        cell.seed.map(|seed| seed.to_string()).unwrap_or_default(),
        if cell.seed.is_some() { cell.restarts.to_string() } else { String::new() },
        if transistors { cell.stacks.name() } else { "" },
        cell.iterations
    )
}

pub fn build(cells_folder: &Path, out: &Path, only: &[String], writer: Writer) -> Result<Vec<Cell>, String> {
    build_with(cells_folder, out, only, writer, crate::route::ITERATIONS)
}

/// The same, with the router's pass count set.
pub fn build_with(cells_folder: &Path, out: &Path, only: &[String], writer: Writer, iterations: usize) -> Result<Vec<Cell>, String> {
    let rules = Rules::from_pdk_root()?;
    let template = Template::derive(&rules)?;
    let sources = sources(cells_folder, &rules)?;
    let blocks = crate::ring::present(cells_folder);
    for name in only {
        if !blocks.contains(&short_name(name)) && !sources.iter().any(|(short, _)| short == short_name(name)) {
            return Err(format!("no cell {name} in {}", cells_folder.display()));
        }
    }
    let mut built = Vec::new();
    for (short, subckt) in &sources {
        if !only.is_empty() && !only.iter().any(|name| short_name(name) == short) {
            continue;
        }
        // A state left from an earlier build must not outlive this one
        let state_file = state_path(out, &subckt.name);
        match std::fs::remove_file(&state_file) {
            Err(error) if error.kind() != std::io::ErrorKind::NotFound => return Err(format!("{}: {error}", state_file.display())),
            _ => {}
        }
        let (cell, state) = match generate_cell(short, subckt, &template, iterations) {
            Ok(result) => result,
            Err(Refused { message, state: None }) => return Err(message),
            Err(Refused { message, state: Some(state) }) => {
                write(&state_file, &state.to_json())?;
                let folder = if out == Path::new("build") { String::new() } else { format!(" --out {}", out.display()) };
                return Err(format!("{message}; `detox why {}{folder}` lists what the router left unresolved", subckt.name));
            }
        };
        if let Some(state) = &state {
            write(&state_file, &state.to_json())?;
        }
        let gds_path = out.join("gds").join(format!("{}.gds", cell.name));
        std::fs::create_dir_all(out.join("gds")).map_err(|error| error.to_string())?;
        match writer {
            Writer::Gds21 => gds::write_gds21(&cell, &gds_path)?,
            Writer::Klayout => {
                std::fs::create_dir_all(out.join("shapes")).map_err(|error| error.to_string())?;
                gds::write_klayout(&cell, &out.join("shapes").join(format!("{}.json", cell.name)), &gds_path)?
            }
        }
        write(&out.join("lef").join(format!("{}.lef", cell.name)), &views::cell_lef(&cell)?)?;
        built.push(cell);
    }
    write(&out.join("lef").join(format!("{}.lef", views::SITE)), &views::site_lef(&template))?;

    // pad-ring blocks, from their own generator
    let mut block_rows = Vec::new();
    for short in &blocks {
        if only.is_empty() || only.iter().any(|name| short_name(name) == *short) {
            let block = crate::ring::build(short, cells_folder, out)?;
            let row = crate::ring::report_line(&block);
            println!("{row}");
            block_rows.push(row);
        }
    }
    write(&out.join("doc").join("template.rst"), &crate::tech::table_rst(&template))?;
    let subckts: Vec<Subckt> = sources.into_iter().map(|(_, subckt)| subckt).collect();
    write(&out.join("cdl").join("detox.cdl"), &views::cdl(&subckts))?;
    let report_path = out.join("reports").join("cells.csv");
    let mut names: Vec<String> = subckts.iter().map(|subckt| subckt.name.clone()).collect();
    names.extend(blocks.iter().map(|short| full_name(short)));
    let kept = if only.is_empty() { String::new() } else { std::fs::read_to_string(&report_path).unwrap_or_default() };
    write(&report_path, &report(&kept, &built, &block_rows, &names))?;
    Ok(built)
}

pub const REPORT_HEADER: &str = "cell,width_um,height_um,area_um2,transistors,breaks,seed,restarts,stacks,route_iterations";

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
            stacks: crate::draw::Stacks::Full,
        }
    }

    const EARLIER: &str = "# Generated by `detox cells`; do not edit.\n\
        cell,width_um,height_um,area_um2,transistors,breaks,seed,restarts,stacks,route_iterations\n\
        detox_fill_1,0.480,6.300,3.024,0,,,,,0\n\
        detox_inv_1,1.440,6.300,9.072,2,0,,,full,1\n\
        detox_old_1,0.960,6.300,6.048,2,0,,,full,1\n";

    #[test]
    fn only_keeps_the_rows_of_cells_not_rebuilt() {
        let names = ["detox_fill_1", "detox_inv_1"].map(str::to_string);
        let text = report(EARLIER, &[cell("detox_inv_1", 1920)], &[], &names);
        let rows: Vec<&str> = text.lines().skip(2).collect();
        assert_eq!(rows, ["detox_fill_1,0.480,6.300,3.024,0,,,,,0", "detox_inv_1,1.920,6.300,12.096,2,0,,,full,1"]);
    }

    #[test]
    fn a_full_build_starts_from_nothing() {
        let names = ["detox_inv_1".to_string()];
        let text = report("", &[cell("detox_inv_1", 1440)], &[], &names);
        assert_eq!(text.lines().count(), 3);
        assert!(text.lines().nth(1) == Some(REPORT_HEADER));
    }
}
