// ============================================================================
// corner.rs : characterisation corners and their model header
// ============================================================================

use std::path::Path;

pub const LIMITS: &str = "signoff/detox.limits.toml";
pub const MODELS: &str = "ihp-sg13g2/libs.tech/ngspice/models";
pub const OSDI: &str = "ihp-sg13g2/libs.tech/ngspice/osdi";

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
}

/// Reads every [[corner]] of a limits file.
pub fn read(path: &Path) -> Result<Vec<Corner>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: cannot read the corners: {error}", path.display()))?;
    parse(&text, &path.display().to_string())
}

pub fn parse(text: &str, file: &str) -> Result<Vec<Corner>, String> {
    let table: toml::Table = text.parse().map_err(|error| format!("{file}: garbled limits file: {error}"))?;
    let entries = table.get("corner").and_then(|value| value.as_array()).ok_or_else(|| format!("{file}: no [[corner]]"))?;
    let mut corners = Vec::new();
    for (index, entry) in entries.iter().enumerate() {
        let text_of = |key: &str| entry.get(key).and_then(|value| value.as_str()).map(str::to_string);
        let number_of = |key: &str| entry.get(key).and_then(|value| value.as_float().or_else(|| value.as_integer().map(|n| n as f64)));
        let name = text_of("name").ok_or_else(|| format!("{file}: a [[corner]] without a name"))?;
        let missing = |key: &str| format!("{file}: corner {name} has no {key}");
        let process = text_of("process").ok_or_else(|| missing("process"))?;
        if !["tt", "ss", "ff", "sf", "fs"].contains(&process.as_str()) {
            return Err(format!("{file}: corner {name} has an unknown process {process}"));
        }
        // TOML reads nan and inf as floats, and neither may reach a deck
        let vdd = number_of("vdd").ok_or_else(|| missing("vdd"))?;
        let temp = number_of("temp").ok_or_else(|| missing("temp"))?;
        if !(vdd.is_finite() && vdd > 0.0) {
            return Err(format!("{file}:{}: vdd = {vdd} of corner {name} is not a positive supply", key_line(text, index, "vdd")));
        }
        if !temp.is_finite() {
            return Err(format!("{file}:{}: temp = {temp} of corner {name} is not a temperature", key_line(text, index, "temp")));
        }
        corners.push(Corner {
            vdd,
            temp,
            res: text_of("res").unwrap_or_else(|| "typ".to_string()),
            cap: text_of("cap").unwrap_or_else(|| "typ".to_string()),
            process,
            name,
        });
    }
    Ok(corners)
}

/// The line of a key in the `index`th [[corner]] of a limits file.
fn key_line(text: &str, index: usize, key: &str) -> usize {
    let mut corner = None;
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line == "[[corner]]" {
            corner = Some(corner.map_or(0, |count| count + 1));
        } else if line.starts_with('[') {
            corner = None;
        } else if corner == Some(index) && line.split('=').next().map(str::trim) == Some(key) {
            return number + 1;
        }
    }
    0
}

/// The corners that `--corner typ,slow` names, each by the start of its name.
pub fn select(corners: &[Corner], wanted: &[String]) -> Result<Vec<Corner>, String> {
    let mut chosen = Vec::new();
    for short in wanted {
        let matches: Vec<&Corner> = corners.iter().filter(|corner| corner.name == *short || corner.name.starts_with(&format!("{short}_"))).collect();
        match matches.as_slice() {
            [corner] => chosen.push((*corner).clone()),
            [] => {
                let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
                return Err(format!("no corner {short}; the limits name {}", names.join(", ")));
            }
            _ => return Err(format!("corner {short} is ambiguous")),
        }
    }
    Ok(chosen)
}

impl Corner {
    /// The model libraries of the corner, as signoff loads them, then its
    /// temperature and supply. ngspice runs at 27 C unless told otherwise.
    pub fn header(&self, pdk_root: &Path) -> String {
        let models = pdk_root.join(MODELS);
        let diode = match self.process.as_str() {
            "ss" => "ss",
            "ff" => "ff",
            _ => "tt",
        };
        let mut text = String::new();
        for (file, section) in [
            ("cornerMOSlv.lib", format!("mos_{}", self.process)),
            ("cornerMOShv.lib", format!("mos_{}", self.process)),
            ("cornerRES.lib", format!("res_{}", self.res)),
            ("cornerCAP.lib", format!("cap_{}", self.cap)),
            ("cornerHBT.lib", "hbt_typ".to_string()),
            ("cornerDIO.lib", format!("dio_{diode}")),
        ] {
            text.push_str(&format!(".lib {} {section}\n", models.join(file).display()));
        }
        text.push_str(&format!(".include {}\n", models.join("sg13g2_bondpad.lib").display()));
        text.push_str(&format!(".temp {}\n.param vdd={}\n", self.temp, self.vdd));
        text
    }
}

/// The .spiceinit beside every deck: one thread and the kit's compiled models.
pub fn spiceinit(pdk_root: &Path) -> String {
    let osdi = pdk_root.join(OSDI);
    let mut text = String::from("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n");
    for model in ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"] {
        text.push_str(&format!("osdi {}\n", osdi.join(model).display()));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS_TEXT: &str = "kind = \"cells\"\n[[corner]]\nname = \"typ_3p30V_25C\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 25\n\
        [[corner]]\nname = \"slow_3p00V_125C\"\nprocess = \"ss\"\nvdd = 3.0\ntemp = 125\nres = \"wcs\"\ncap = \"wcs\"\n";

    #[test]
    fn corners_are_read_and_chosen_by_the_start_of_their_name() {
        let corners = parse(LIMITS_TEXT, "limits").unwrap();
        let chosen = select(&corners, &["slow".to_string(), "typ".to_string()]).unwrap();
        assert_eq!(chosen[0].name, "slow_3p00V_125C");
        assert_eq!((chosen[0].vdd, chosen[0].temp, chosen[0].res.as_str()), (3.0, 125.0, "wcs"));
        assert_eq!(chosen[1].res, "typ");
    }

    #[test]
    fn an_unknown_corner_and_a_corner_without_supply_fail() {
        let corners = parse(LIMITS_TEXT, "limits").unwrap();
        assert!(select(&corners, &["nokit".to_string()]).unwrap_err().contains("no corner nokit"));
        let broken = LIMITS_TEXT.replace("vdd = 3.0\n", "");
        assert!(parse(&broken, "limits").unwrap_err().contains("corner slow_3p00V_125C has no vdd"));
        assert!(parse("[[corner]\n", "limits").unwrap_err().contains("garbled"));
    }

    #[test]
    fn the_header_loads_the_corner_libraries_and_sets_the_temperature() {
        let corners = parse(LIMITS_TEXT, "limits").unwrap();
        let header = corners[1].header(Path::new("/pdk"));
        assert!(header.contains("/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss\n"), "{header}");
        assert!(header.contains("cornerRES.lib res_wcs\n") && header.contains("cornerDIO.lib dio_ss\n"), "{header}");
        assert!(header.contains(".temp 125\n.param vdd=3\n"), "{header}");
    }
}
