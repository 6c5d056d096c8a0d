// ============================================================================
// tech.rs : kit rule values and the derived row template
// ============================================================================

use std::collections::HashMap;
use std::path::{Path, PathBuf};

pub const RULE_FILE: &str = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json";
pub const TECH_LEF: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";

/// Widest NMOS and PMOS finger of the row, a design choice. The N band fits the
/// 1.5 um series NMOS of a nand2_1 (twice the inv_1 NMOS) in one finger, and the
/// P band takes the rest of a 6.30 um row.
pub const NMOS_BAND: i64 = 1500;
pub const PMOS_BAND: i64 = 2900;

pub struct Rules {
    pub file: PathBuf,
    values: HashMap<String, f64>,
    pub m1_pitch: i64,
    pub m2_pitch: i64,
    /// Average DC current density of Metal1, mA per um of width
    pub m1_current_density: f64,
}

fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

impl Rules {
    pub fn from_pdk_root() -> Result<Rules, String> {
        let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
        let root = Path::new(&root);
        Rules::load(&root.join(RULE_FILE), &root.join(TECH_LEF))
    }

    pub fn load(rule_file: &Path, tech_lef: &Path) -> Result<Rules, String> {
        let text = std::fs::read_to_string(rule_file)
            .map_err(|error| format!("{}: cannot read the rule file: {error}", rule_file.display()))?;
        let json: serde_json::Value = serde_json::from_str(&text)
            .map_err(|error| format!("{}: garbled rule file: {error}", rule_file.display()))?;
        let rules = json
            .get("drc_rules")
            .and_then(|value| value.as_object())
            .ok_or_else(|| format!("{}: no drc_rules table", rule_file.display()))?;
        let mut values = HashMap::new();
        for (name, value) in rules {
            if let Some(number) = value.as_f64() {
                values.insert(name.clone(), number);
            }
        }
        let lef = std::fs::read_to_string(tech_lef)
            .map_err(|error| format!("{}: cannot read the technology LEF: {error}", tech_lef.display()))?;
        let file = tech_lef.display().to_string();
        crate::lef::check_blocks(&lef, &file)?;
        let value = |layer: &str, keyword: &[&str]| {
            let (value, line) = lef_value(&lef, &file, layer, keyword)?.ok_or_else(|| format!("{file}: no {} for {layer}", keyword.join(" ")))?;
            if value <= 0.0 {
                return Err(format!("{file}:{line}: {} {value} of {layer} is not positive", keyword.join(" ")));
            }
            Ok(value)
        };
        let m1_pitch = nm(value("Metal1", &["PITCH"])?);
        let m2_pitch = nm(value("Metal2", &["PITCH"])?);
        let m1_current_density = value("Metal1", &["DCCURRENTDENSITY", "AVERAGE"])?;
        Ok(Rules { file: rule_file.to_path_buf(), values, m1_pitch, m2_pitch, m1_current_density })
    }

    /// An area rule in nm2, from its value in um2.
    pub fn area(&self, rule: &str) -> Result<i64, String> {
        let key = rule.replace('.', "_");
        self.values
            .get(&key)
            .map(|value| (*value * 1e6).round() as i64)
            .ok_or_else(|| format!("{}: rule {rule} is missing", self.file.display()))
    }

    /// A rule value in nm. The JSON spells Gat.a3 as Gat_a3.
    pub fn get(&self, rule: &str) -> Result<i64, String> {
        let key = rule.replace('.', "_");
        self.values
            .get(&key)
            .map(|value| nm(*value))
            .ok_or_else(|| format!("{}: rule {rule} is missing", self.file.display()))
    }
}

/// The number after a keyword inside one LAYER block of a LEF, such as
/// `PITCH 0.42` or `DCCURRENTDENSITY AVERAGE 1`, with its line. A LAYER line
/// with a semicolon names a layer inside a VIA and opens no block.
fn lef_value(lef: &str, file: &str, layer: &str, keyword: &[&str]) -> Result<Option<(f64, usize)>, String> {
    let mut inside = false;
    for (index, line) in lef.lines().enumerate() {
        let words = crate::lef::words(line);
        match words.as_slice() {
            ["LAYER", name] => inside = *name == layer,
            ["END", name, ..] if *name == layer => inside = false,
            _ if inside && words.len() > keyword.len() && words[..keyword.len()] == *keyword => {
                return crate::lef::number(words[keyword.len()], file, index + 1).map(|value| Some((value, index + 1)));
            }
            _ => {}
        }
    }
    Ok(None)
}

/// A length in um, without trailing zeros, for the derivation text.
fn v(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn round_up(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step) * step
}

/// One line of the derivation, for `detox template` and doc/template.rst.
#[derive(Clone, Debug)]
pub struct Quantity {
    pub name: &'static str,
    pub value: i64,
    pub rules: String,
}

#[derive(Clone, Debug)]
pub struct Template {
    pub grid: i64,
    pub gate_length: i64,
    pub contacted_pitch: i64,
    pub shared_pitch: i64,
    pub site_width: i64,
    pub m1_pitch: i64,
    pub half_pitch: i64,
    pub row_height: i64,
    pub rows: usize,
    pub rail_width: i64,
    pub rail_margin: i64,
    pub nmos_band: (i64, i64),
    pub pmos_band: (i64, i64),
    pub channel: i64,
    pub well_edge: i64,
    pub well_overhang: i64,
    pub implant_overhang: i64,
    pub oxide_grow: i64,

    // Contacts and wires
    pub cont: i64,
    pub cont_space: i64,
    pub cont_in_activ: i64,
    pub cont_to_gate: i64,
    pub cont_in_poly: i64,
    pub poly_cont_to_activ: i64,
    pub m1_width: i64,
    pub m1_space: i64,
    pub m1_endcap: i64,
    pub via1: i64,
    pub via1_space: i64,
    pub via1_enclosure: i64,
    pub via1_endcap: i64,
    pub m2_width: i64,
    pub m2_space: i64,
    pub m2_enclosure: i64,
    pub m2_endcap: i64,
    pub poly_space: i64,
    /// Least width of GatPoly (Gat.a)
    pub poly_min_width: i64,
    pub poly_endcap: i64,
    /// Least areas of GatPoly, Metal1 and Metal2, in nm2
    pub min_area: [i64; 3],
    pub poly_to_activ: i64,
    pub activ_space: i64,
    pub pin_width: i64,

    // Trimmed edge margins
    pub margin_activ: i64,
    pub margin_poly: i64,
    pub margin_cont: i64,
    pub margin_metal1: i64,
    pub margin_via1: i64,
    pub margin_metal2: i64,

    // Tap cell
    pub tap_width: i64,
    pub tap_tie_inset: i64,
    pub tap_psd_inset: i64,
    pub tap_psd_clear: i64,
    pub tap_tie_top: i64,
    pub ptap_inset: i64,
    pub tie_to_well: i64,
    pub tap_distance: i64,

    pub quantities: Vec<Quantity>,
}

impl Template {
    pub fn derive(rules: &Rules) -> Result<Template, String> {
        let r = |name: &str| rules.get(name);
        let grid = r("grid")?;
        let m1_pitch = rules.m1_pitch;
        let half_pitch = m1_pitch / 2;
        let mut quantities = Vec::new();
        let mut note = |name: &'static str, value: i64, rules: String| {
            quantities.push(Quantity { name, value, rules });
        };

        // Gates and pitches
        let gate_length = r("Gat.a3")?.max(r("Gat.a4")?);
        note("gate length, NMOS and PMOS", gate_length, format!("max(Gat.a3 {}, Gat.a4 {})", v(r("Gat.a3")?), v(r("Gat.a4")?)));
        let contacted_pitch = gate_length + 2 * r("Cnt.f")? + r("Cnt.a")?;
        note("contacted gate pitch", contacted_pitch, format!("L + 2 x Cnt.f {} + Cnt.a {}", v(r("Cnt.f")?), v(r("Cnt.a")?)));
        let shared_pitch = gate_length + r("Gat.b1")?;
        note("shared, uncontacted gate pitch", shared_pitch, format!("L + Gat.b1 {}", v(r("Gat.b1")?)));

        // Site and tracks
        let site_width = rules.m2_pitch;
        note("site width", site_width, format!("Metal2 pitch {} of the kit's technology LEF", v(rules.m2_pitch)));
        note("horizontal track pitch", m1_pitch, format!("Metal1 pitch {} of the kit's technology LEF", v(m1_pitch)));
        note("vertical grid step", half_pitch, "half the Metal1 pitch".to_string());

        // Rails
        let m1_width = r("M1.a")?;
        let m1_space = r("M1.b")?;
        let wide_line = r("M1.e.w")?;
        let rail_width = (2 * (2 * half_pitch - m1_width / 2 - m1_space)).min(wide_line);
        let via_landing = r("V1.a")? + 2 * r("V1.c1")?;
        if rail_width < via_landing {
            return Err(format!("{}: a rail of {rail_width} nm cannot land Via1 ({via_landing} nm)", rules.file.display()));
        }
        note(
            "Metal1 rail width",
            rail_width,
            format!(
                "min(2 x (2 x {} - M1.a {} / 2 - M1.b {}), M1.e width {}), so the second grid row stays free and M1.e does not apply; lands Via1 (V1.a + 2 x V1.c1 = {}); carries {:.2} mA at the technology LEF's {} mA/um",
                v(half_pitch),
                v(m1_width),
                v(m1_space),
                v(wide_line),
                v(via_landing),
                rail_width as f64 / 1000.0 * rules.m1_current_density,
                rules.m1_current_density
            ),
        );
        let rail_margin = rail_width / 2 + m1_space + r("M1.c1")? - r("Cnt.c")?;
        note(
            "rail to active",
            rail_margin,
            format!(
                "rail / 2 + M1.b {} + M1.c1 {} - Cnt.c {}; every N active starts and every P active ends here, so narrow devices leave the middle of the row to routing",
                v(m1_space),
                v(r("M1.c1")?),
                v(r("Cnt.c")?)
            ),
        );

        // Row height
        let channel_minimum = r("NW.d1")? + r("NW.c1")?;
        let needed = 2 * rail_margin + channel_minimum + NMOS_BAND + PMOS_BAND;
        let row_height = round_up(needed, m1_pitch);
        note(
            "row height",
            row_height,
            format!("2 x {} + NW.d1 {} + NW.c1 {} + bands {} + {}, rounded up to {}", v(rail_margin), v(r("NW.d1")?), v(r("NW.c1")?), v(NMOS_BAND), v(PMOS_BAND), v(m1_pitch)),
        );
        let nmos_band = (rail_margin, rail_margin + NMOS_BAND);
        let pmos_band = (row_height - rail_margin - PMOS_BAND, row_height - rail_margin);
        let channel = pmos_band.0 - nmos_band.1;
        note("N to P active spacing", channel, format!("what the row leaves between full bands, at least NW.d1 + NW.c1 = {}", v(channel_minimum)));
        let well_edge = nmos_band.1 + (channel / 2).div_euclid(grid) * grid;
        note("NWell and pSD edge above VSS", well_edge, "channel middle, where NW.d1, NW.c1, pSD.i1 and pSD.j1 hold".to_string());
        if well_edge - nmos_band.1 < r("NW.d1")?.max(r("pSD.j1")?) || pmos_band.0 - well_edge < r("NW.c1")?.max(r("pSD.i1")?) {
            return Err(format!("{}: the channel of {channel} nm cannot hold the well edge", rules.file.display()));
        }
        let well_overhang = (r("NW.c1")? - rail_margin).max(0);
        note("NWell past the VDD edge", well_overhang, format!("NW.c1 {} - rail to active, so a lone row keeps NW.c1", v(r("NW.c1")?)));
        let implant_overhang = (r("pSD.i1")? - rail_margin).max(0);
        note("pSD past the VDD edge", implant_overhang, format!("pSD.i1 {} - rail to active, so a free VDD edge keeps pSD.i1", v(r("pSD.i1")?)));
        let oxide_grow = r("TGO.a")?;
        note("ThickGateOx past the outline", oxide_grow, format!("TGO.a {}, so abutted cells merge under TGO.e {}", v(oxide_grow), v(r("TGO.e")?)));

        // Poly contacts
        let contact_window = r("Cnt.e")? + r("Cnt.a")? / 2;
        note(
            "poly contact centre to facing active",
            contact_window,
            format!("Cnt.e {} + Cnt.a / 2, for every active within Cnt.a / 2 + Cnt.e of the gate in x", v(r("Cnt.e")?)),
        );

        // Pins
        let pin_width = r("V1.a")? + 2 * r("V1.c")?;
        note("pin width", pin_width, format!("V1.a {} + 2 x V1.c {}, and each pin spans two Metal2 crossings", v(r("V1.a")?), v(r("V1.c")?)));

        // Margins
        let margin = |rule: &str| -> Result<i64, String> { Ok(round_up(r(rule)? / 2, grid)) };
        let margin_activ = margin("Act.b")?;
        let margin_poly = margin("Gat.b")?;
        let margin_cont = margin("Cnt.b")?;
        let margin_metal1 = margin("M1.b")?;
        let margin_via1 = margin("V1.b")?;
        let margin_metal2 = margin("Mn.b")?;
        note("edge margin, Activ", margin_activ, "Act.b / 2".to_string());
        note("edge margin, GatPoly", margin_poly, "Gat.b / 2".to_string());
        note("edge margin, Cont", margin_cont, "Cnt.b / 2".to_string());
        note("edge margin, Metal1", margin_metal1, "M1.b / 2".to_string());
        note("edge margin, Via1", margin_via1, "V1.b / 2".to_string());
        note("edge margin, Metal2", margin_metal2, "Mn.b / 2".to_string());

        // Tap cell
        let tie = r("Cnt.a")? + 2 * r("Cnt.c")?;
        let tap_tie_inset = r("NW.e1")?;
        let tap_width = round_up(2 * tap_tie_inset + tie, site_width);
        note("tap width", tap_width, format!("2 x NW.e1 {} + Cnt.a + 2 x Cnt.c, rounded up to the site", v(r("NW.e1")?)));
        let tap_psd_inset = (r("pSD.d")? - margin_activ).max(r("pSD.b")? / 2);
        note("tap pSD inset", tap_psd_inset, format!("max(pSD.d {} - Act.b / 2, pSD.b {} / 2)", v(r("pSD.d")?), v(r("pSD.b")?)));
        let ptap_inset = tap_psd_inset + r("pSD.c1")?;
        let tap_psd_clear = r("pSD.d1")?;
        let tie_to_well = r("NW.f1")?.max(r("NW.e1")?);
        let tap_tie_top = row_height - rail_margin;
        let strip = row_height + implant_overhang - tap_tie_top - tap_psd_clear;
        if strip < r("pSD.a")? {
            return Err(format!("{}: the pSD strip of {strip} nm above the tap's NWell tie is under pSD.a", rules.file.display()));
        }
        let lu = r("LU.a")?.min(r("LU.b")?);
        let tap_distance = (2 * lu - tap_width).div_euclid(site_width) * site_width;
        note("tap distance, at most", tap_distance, format!("2 x min(LU.a, LU.b) {} - tap width, rounded down to the site", v(lu)));

        Ok(Template {
            grid,
            gate_length,
            contacted_pitch,
            shared_pitch,
            site_width,
            m1_pitch,
            half_pitch,
            row_height,
            rows: (row_height / half_pitch) as usize,
            rail_width,
            rail_margin,
            nmos_band,
            pmos_band,
            channel,
            well_edge,
            well_overhang,
            implant_overhang,
            oxide_grow,
            cont: r("Cnt.a")?,
            cont_space: r("Cnt.b")?,
            cont_in_activ: r("Cnt.c")?,
            cont_to_gate: r("Cnt.f")?,
            cont_in_poly: r("Cnt.d")?,
            poly_cont_to_activ: r("Cnt.e")?,
            m1_width,
            m1_space,
            m1_endcap: r("M1.c1")?,
            via1: r("V1.a")?,
            via1_space: r("V1.b")?,
            via1_enclosure: r("V1.c")?,
            via1_endcap: r("V1.c1")?,
            m2_width: r("Mn.a")?,
            m2_space: r("Mn.b")?,
            m2_enclosure: r("Vn.c")?,
            m2_endcap: r("Vn.c1")?,
            poly_space: r("Gat.b")?,
            poly_min_width: r("Gat.a")?,
            min_area: [rules.area("Gat.e")?, rules.area("M1.d")?, rules.area("Mn.d")?],
            poly_endcap: r("Gat.c")?,
            poly_to_activ: r("Gat.d")?,
            activ_space: r("Act.b")?,
            pin_width,
            margin_activ,
            margin_poly,
            margin_cont,
            margin_metal1,
            margin_via1,
            margin_metal2,
            tap_width,
            tap_tie_inset,
            tap_psd_inset,
            tap_psd_clear,
            tap_tie_top,
            ptap_inset,
            tie_to_well,
            tap_distance,
            quantities,
        })
    }

    /// The gate length that the netlist must not undercut, per model.
    pub fn minimum_length(rules: &Rules, model: &str) -> Result<i64, String> {
        match model {
            "sg13_hv_nmos" => rules.get("Gat.a3"),
            "sg13_hv_pmos" => rules.get("Gat.a4"),
            _ => Err(format!("no length rule for model {model}")),
        }
    }

    pub fn row_y(&self, row: usize) -> i64 {
        row as i64 * self.half_pitch
    }
}

fn um(value: i64) -> String {
    format!("{:.3}", value as f64 / 1000.0)
}

pub fn table_text(template: &Template) -> String {
    let mut text = String::new();
    for quantity in &template.quantities {
        text.push_str(&format!("{:<34} {:>7} um   {}\n", quantity.name, um(quantity.value), quantity.rules));
    }
    text
}

pub fn table_rst(template: &Template) -> String {
    let mut text = String::new();
    text.push_str(".. Generated by `detox template --rst` from the kit's rule values; do not edit.\n\n");
    text.push_str("1. Row template\n===============\n\n");
    text.push_str(
        "The row template is computed by src/tech.rs from the kit's rule file and technology LEF, so a\n\
         changed rule value moves it. Values are in um, rule names are those of the SG13G2 Layout Rules.\n\
         The following table lists each quantity and the rules it comes from.\n\n",
    );
    let rows: Vec<(String, String, String)> =
        template.quantities.iter().map(|quantity| (quantity.name.to_string(), um(quantity.value), quantity.rules.clone())).collect();
    let widths = [
        rows.iter().map(|row| row.0.len()).max().unwrap_or(8).max(8),
        rows.iter().map(|row| row.1.len()).max().unwrap_or(5).max(5),
        rows.iter().map(|row| row.2.len()).max().unwrap_or(4).max(4),
    ];
    let rule = format!("{} {} {}\n", "=".repeat(widths[0]), "=".repeat(widths[1]), "=".repeat(widths[2]));
    text.push_str(&rule);
    text.push_str(&format!("{:<w0$} {:>w1$} {}\n", "quantity", "value", "from", w0 = widths[0], w1 = widths[1]));
    text.push_str(&rule);
    for row in &rows {
        text.push_str(&format!("{:<w0$} {:>w1$} {}\n", row.0, row.1, row.2, w0 = widths[0], w1 = widths[1]));
    }
    text.push_str(&rule);
    text
}
