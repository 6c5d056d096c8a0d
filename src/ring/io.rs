// ============================================================================
// ring/io.rs : ring rails and site from the kit's sg13g2_io LEF
// ============================================================================

use std::path::{Path, PathBuf};

pub const IO_LEF: &str = "ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef";
pub const FILLER: &str = "sg13g2_Filler200";
pub const SITE: &str = "sg13g2_ioSite";

/// One ring rail: a net on one layer over a band of y, in nm.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Rail {
    pub net: String,
    pub layer: String,
    pub y0: i64,
    pub y1: i64,
}

#[derive(Clone, Debug)]
pub struct Ring {
    pub site_width: i64,
    pub height: i64,
    pub rails: Vec<Rail>,
}

pub fn lef_path() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    Ok(Path::new(&root).join(IO_LEF))
}

pub fn read(path: &Path) -> Result<Ring, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: cannot read the io LEF: {error}", path.display()))?;
    parse(&text, &path.display().to_string())
}

fn nm(word: &str, file: &str, line: usize) -> Result<i64, String> {
    crate::lef::number(word, file, line).map(|value| (value * 1000.0).round() as i64)
}

fn size(width: &str, height: &str, file: &str, line: usize) -> Result<(i64, i64), String> {
    let (x, y) = (nm(width, file, line)?, nm(height, file, line)?);
    if x <= 0 || y <= 0 {
        return Err(format!("{file}:{line}: SIZE {width} BY {height} is not a positive size"));
    }
    Ok((x, y))
}

/// The site's size and the filler's power pins. Every pin rectangle must
/// span the filler's whole width, because the block draws it as a rail.
pub fn parse(text: &str, file: &str) -> Result<Ring, String> {
    crate::lef::check_blocks(text, file)?;
    let lines: Vec<(usize, Vec<&str>)> = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line.split(|c: char| c.is_whitespace() || c == ';').filter(|word| !word.is_empty()).collect()))
        .collect();

    // site
    let mut site = None;
    let mut inside_site = false;
    for (number, words) in &lines {
        match words.as_slice() {
            // a macro's own SITE line only names the site
            ["MACRO", ..] => break,
            ["SITE", name] if *name == SITE => inside_site = true,
            ["END", name] if *name == SITE => inside_site = false,
            ["SIZE", width, "BY", height] if inside_site => site = Some(size(width, height, file, *number)?),
            ["SIZE", ..] if inside_site => return Err(format!("{file}:{number}: garbled SIZE")),
            _ => {}
        }
    }
    let (site_width, height) = site.ok_or_else(|| format!("{file}: no SITE {SITE} with a SIZE"))?;

    // filler pins
    let mut inside_macro = false;
    let mut macro_width = None;
    let mut pin: Option<String> = None;
    let mut layer: Option<String> = None;
    let mut rails = Vec::new();
    for (number, words) in &lines {
        match words.as_slice() {
            ["MACRO", name] => inside_macro = *name == FILLER,
            ["END", name] if inside_macro && *name == FILLER => inside_macro = false,
            _ if !inside_macro => {}
            ["SIZE", width, "BY", height] => macro_width = Some(size(width, height, file, *number)?.0),
            ["SIZE", ..] => return Err(format!("{file}:{number}: garbled SIZE")),
            ["PIN", name] => pin = Some(name.to_string()),
            ["END", name] if pin.as_deref() == Some(*name) => pin = None,
            ["LAYER", name] => layer = Some(name.to_string()),
            ["RECT", x0, y0, x1, y1] if pin.is_some() => {
                let width = macro_width.ok_or_else(|| format!("{file}:{number}: a pin rectangle before the SIZE of {FILLER}"))?;
                let (x0, y0, x1, y1) = (nm(x0, file, *number)?, nm(y0, file, *number)?, nm(x1, file, *number)?, nm(y1, file, *number)?);
                if x0 != 0 || x1 != width || y1 <= y0 {
                    return Err(format!("{file}:{number}: a rail of {FILLER} must span its width of {width} nm"));
                }
                let layer = layer.clone().ok_or_else(|| format!("{file}:{number}: a RECT without a LAYER"))?;
                rails.push(Rail { net: pin.clone().unwrap(), layer, y0, y1 });
            }
            ["RECT", ..] if pin.is_some() => return Err(format!("{file}:{number}: garbled RECT")),
            _ => {}
        }
    }
    if rails.is_empty() {
        return Err(format!("{file}: no MACRO {FILLER} with power pins"));
    }
    if macro_width != Some(site_width) {
        return Err(format!("{file}: {FILLER} is not one {SITE} wide"));
    }
    for net in ["vss", "vdd", "iovss", "iovdd"] {
        if !rails.iter().any(|rail| rail.net == net) {
            return Err(format!("{file}: {FILLER} has no {net} rail"));
        }
    }
    rails.sort_by(|a, b| (&a.layer, a.y0).cmp(&(&b.layer, b.y0)));
    Ok(Ring { site_width, height, rails })
}

impl Ring {
    /// Rails of one net on one layer, lowest first.
    pub fn bands(&self, net: &str, layer: &str) -> Vec<(i64, i64)> {
        self.rails.iter().filter(|rail| rail.net == net && rail.layer == layer).map(|rail| (rail.y0, rail.y1)).collect()
    }

    /// The one band of a net on a layer that holds y.
    pub fn band_at(&self, net: &str, layer: &str, y: i64) -> Option<(i64, i64)> {
        self.bands(net, layer).into_iter().find(|&(y0, y1)| y0 <= y && y <= y1)
    }
}
