// ============================================================================
// inventory.rs : first-release parts against configurations and pending rows
// ============================================================================

use std::collections::BTreeSet;
use std::path::Path;

pub const CELLS: [&str; 12] = [
    "inv_1", "inv_4", "buf_2", "nand2_1", "nor2_1", "dfrbp_1", "tiehi", "tielo", "tap", "fill_1", "clamp_rc", "rail_break",
];
pub const FAULTS: [&str; 3] = ["exclusive_top_rail", "manhattan_keep_out", "swapped_d_reset_b"];

#[derive(Debug, Default)]
pub struct Inventory {
    pub configured_cells: BTreeSet<String>,
    pub configured_faults: BTreeSet<String>,
    pub release_rows: BTreeSet<String>,
}

/// Reads the pending list: one key and a reason a row.
pub fn parse_pending(text: &str, file: &str) -> Result<BTreeSet<String>, String> {
    let mut keys = BTreeSet::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let mut words = line.splitn(2, char::is_whitespace);
        let key = words.next().unwrap();
        let reason = words.next().map(str::trim).unwrap_or("");
        if !key.contains(':') || reason.is_empty() {
            return Err(format!("{file}:{}: a row needs a key NAME:CHECK and a reason", index + 1));
        }
        if let Some(rest) = key.strip_prefix("release:") {
            keys.insert(rest.to_string());
        }
    }
    Ok(keys)
}

/// Reads the cells and faults that one configuration lists.
pub fn parse_configuration(text: &str, file: &str, inventory: &mut Inventory) -> Result<(), String> {
    let value: toml::Table = text.parse().map_err(|error| format!("{file}: garbled configuration: {error}"))?;
    let mut cells: Vec<String> = Vec::new();
    if let Some(list) = value.get("library").and_then(|library| library.get("cells")).and_then(|cells| cells.as_array()) {
        cells.extend(list.iter().filter_map(|cell| cell.as_str().map(str::to_string)));
    }
    if let Some(entries) = value.get("cell").and_then(|cell| cell.as_array()) {
        cells.extend(entries.iter().filter_map(|entry| entry.get("name").and_then(|name| name.as_str()).map(str::to_string)));
    }
    for cell in cells {
        inventory.configured_cells.insert(cell.strip_prefix("detox_").unwrap_or(&cell).to_string());
    }
    if let Some(entries) = value.get("fault").and_then(|fault| fault.as_array()) {
        for entry in entries {
            let name = entry
                .get("name")
                .and_then(|name| name.as_str())
                .ok_or_else(|| format!("{file}: a [[fault]] without a name"))?;
            inventory.configured_faults.insert(name.to_string());
        }
    }
    Ok(())
}

pub fn read(signoff: &Path) -> Result<Inventory, String> {
    let pending = signoff.join("pending");
    let text = std::fs::read_to_string(&pending).map_err(|error| format!("{}: {error}", pending.display()))?;
    let mut inventory = Inventory { release_rows: parse_pending(&text, &pending.display().to_string())?, ..Default::default() };
    let mut found = false;
    let entries = std::fs::read_dir(signoff).map_err(|error| format!("{}: {error}", signoff.display()))?;
    let mut paths: Vec<_> = entries.filter_map(|entry| entry.ok().map(|entry| entry.path())).collect();
    paths.sort();
    for path in paths {
        let name = path.file_name().unwrap().to_string_lossy().to_string();
        if name.ends_with(".toml") && !name.ends_with(".limits.toml") {
            let text = std::fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
            parse_configuration(&text, &path.display().to_string(), &mut inventory)?;
            found = true;
        }
    }
    if !found {
        return Err(format!("{}: no signoff configuration", signoff.display()));
    }
    Ok(inventory)
}

fn tally(kind: &str, names: &[&str], configured: &BTreeSet<String>, rows: &BTreeSet<String>, found: &mut Vec<String>) {
    for name in names {
        match (configured.contains(*name), rows.contains(&format!("{kind}:{name}"))) {
            (false, false) => found.push(format!("{kind} {name} is neither configured nor on a release: row")),
            (true, true) => found.push(format!("{kind} {name} is configured and still on a release: row")),
            _ => {}
        }
    }
}

/// Every part of the first release is either configured or on a release row, never both.
pub fn problems(inventory: &Inventory) -> Vec<String> {
    let mut found = Vec::new();
    tally("cell", &CELLS, &inventory.configured_cells, &inventory.release_rows, &mut found);
    tally("fault", &FAULTS, &inventory.configured_faults, &inventory.release_rows, &mut found);
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    fn complete() -> Inventory {
        let mut inventory = Inventory::default();
        for cell in CELLS {
            inventory.release_rows.insert(format!("cell:{cell}"));
        }
        for fault in FAULTS {
            inventory.release_rows.insert(format!("fault:{fault}"));
        }
        inventory
    }

    #[test]
    fn complete_inventory_has_no_problem() {
        assert!(problems(&complete()).is_empty());
    }

    #[test]
    fn missing_cell_is_found() {
        let mut inventory = complete();
        inventory.release_rows.remove("cell:nor2_1");
        assert_eq!(problems(&inventory), vec!["cell nor2_1 is neither configured nor on a release: row"]);
    }

    #[test]
    fn configured_cell_on_release_row_is_found() {
        let mut inventory = complete();
        inventory.configured_cells.insert("inv_1".to_string());
        assert_eq!(problems(&inventory), vec!["cell inv_1 is configured and still on a release: row"]);
    }

    #[test]
    fn missing_fault_is_found() {
        let mut inventory = complete();
        inventory.release_rows.remove("fault:manhattan_keep_out");
        assert_eq!(problems(&inventory).len(), 1);
    }

    #[test]
    fn pending_row_without_reason_fails() {
        assert!(parse_pending("release:cell:inv_4\n", "pending").unwrap_err().contains("pending:1"));
    }

    #[test]
    fn garbled_configuration_fails() {
        let mut inventory = Inventory::default();
        assert!(parse_configuration("[library\ncells = [", "bad.toml", &mut inventory).is_err());
    }

    #[test]
    fn configuration_cells_lose_their_prefix() {
        let mut inventory = Inventory::default();
        let text = "[library]\ncells = [\"detox_inv_1\"]\n[[fault]]\nname = \"exclusive_top_rail\"\n";
        parse_configuration(text, "detox.toml", &mut inventory).unwrap();
        assert!(inventory.configured_cells.contains("inv_1"));
        assert!(inventory.configured_faults.contains("exclusive_top_rail"));
    }
}
