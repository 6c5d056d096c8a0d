// ============================================================================
// library.rs : builds the cells and writes their views
// ============================================================================

use std::path::{Path, PathBuf};

use crate::draw::{self, Cell};
use crate::netlist::{self, Subckt};
use crate::tech::{Rules, Template};
use crate::{gds, views};

pub const PREFIX: &str = "detox_";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Writer {
    Gds21,
    Klayout,
}

/// Every source netlist under cells/, by short name.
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

/// Cells with transistors come from the generator. The tap and the filler
/// hold none and are drawn from the template by their own routines.
pub fn build_cell(short: &str, subckt: &Subckt, template: &Template) -> Result<Cell, String> {
    let cell = if !subckt.devices.is_empty() {
        draw::generate(subckt, template)?.cell
    } else {
        match short {
            "tap" => draw::tap(template),
            "fill_1" => draw::fill(template),
            _ => return Err(format!("{}: no devices, and no routine draws {short}", subckt.file)),
        }
    };
    let drawn: Vec<&String> = cell.ports.iter().map(|(name, _)| name).collect();
    let source: Vec<&String> = subckt.ports.iter().collect();
    if drawn != source {
        return Err(format!("{}: ports {:?} differ from the drawn {:?}", subckt.file, source, drawn));
    }
    Ok(cell)
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).map_err(|error| format!("{}: {error}", parent.display()))?;
    }
    std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}

pub fn report_line(cell: &Cell) -> String {
    format!(
        "{},{:.3},{:.3},{:.3},{},{},{}",
        cell.name,
        cell.width as f64 / 1000.0,
        cell.height as f64 / 1000.0,
        (cell.width * cell.height) as f64 / 1e6,
        cell.transistors,
        cell.iterations,
        cell.warnings.join("; ")
    )
}

pub fn build(cells_folder: &Path, out: &Path, only: &[String], writer: Writer) -> Result<Vec<Cell>, String> {
    let rules = Rules::from_pdk_root()?;
    let template = Template::derive(&rules)?;
    let sources = sources(cells_folder, &rules)?;
    for name in only {
        if !sources.iter().any(|(short, _)| short == short_name(name)) {
            return Err(format!("no cell {name} in {}", cells_folder.display()));
        }
    }
    let mut built = Vec::new();
    for (short, subckt) in &sources {
        if !only.is_empty() && !only.iter().any(|name| short_name(name) == short) {
            continue;
        }
        let cell = build_cell(short, subckt, &template)?;
        for warning in &cell.warnings {
            eprintln!("warning: {}: {warning}", cell.name);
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
        write(&out.join("lef").join(format!("{}.lef", cell.name)), &views::cell_lef(&cell))?;
        built.push(cell);
    }
    write(&out.join("lef").join(format!("{}.lef", views::SITE)), &views::site_lef(&template))?;
    let subckts: Vec<Subckt> = sources.into_iter().map(|(_, subckt)| subckt).collect();
    write(&out.join("cdl").join("detox.cdl"), &views::cdl(&subckts))?;
    let mut report = String::from("cell,width_um,height_um,area_um2,transistors,route_iterations,warnings\n");
    for cell in &built {
        report.push_str(&report_line(cell));
        report.push('\n');
    }
    write(&out.join("reports").join("cells.csv"), &report)?;
    Ok(built)
}
