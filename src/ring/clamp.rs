// ============================================================================
// ring/clamp.rs : floorplan of the RC-triggered rail clamp
// ============================================================================

use std::path::Path;

use crate::geom::Rect;
use crate::tech::Rules;

use super::device::{self, Finger, Side};
use super::io::Ring;
use super::netlist::{Element, Netlist};
use super::pcell::{self, Request};
use super::{metal, metal_index, rail_patches, stack, via_array, via_rules, Block, ViaRule, BOUNDARY, NWELL, PSD, THICK_OXIDE};

// ---------------------------------------------------------------- floorplan
/// Block width in io sites, a design choice that holds the trigger capacitor
/// with 19 um to spare on each side for the ring rails' via patches.
pub const SITES: i64 = 100;
/// Lower layers stay this far from each side, clear of the neighbouring pads
const EDGE: i64 = 3000;
const RESISTOR_X: i64 = 6200;
const RESISTOR_Y: i64 = 8000;
const RESISTOR_PITCH: i64 = 2000;
const SUPPLY_STRAP: (i64, i64) = (3500, 4500);
/// Where the capacitor's plates leave it, as offsets from its left edge
const BOTTOM_EXIT: (i64, i64) = (10000, 20000);
const TOP_EXIT: (i64, i64) = (42000, 52000);
/// Clearance of the capacitor's plates to the ring rails that are cut for it
const WINDOW: i64 = 2000;
/// Clearance of the plate exits' islands to the rails on each side of their gap
const ISLAND: i64 = 1800;
const CLAMP_X: i64 = 9000;
const CLAMP_Y: i64 = 144000;
const DRIVER_N: (i64, i64) = (72000, 146000);
const DRIVER_P: (i64, i64) = (71000, 164000);
const DIODE: (i64, i64) = (63000, 166000);
const TAP_GAP: i64 = 1200;
const TAP: i64 = 600;
/// Via patches that join a ring net's layers, at both sides of the block
const PATCHES: [(i64, i64); 2] = [(2000, 12000), (SITES * 1000 - 12000, SITES * 1000 - 2000)];
/// Metal4 jogs that join the vdd and vss rails of Metal3 to those above
const VDD_JOGS: [i64; 3] = [20000, 46000, 72000];
const VSS_JOGS: [i64; 3] = [32000, 58000, 80000];
const JOG: i64 = 4000;
const BRIDGE: (i64, i64) = (88000, 92000);
const IOVSS_STRAP: (i64, i64) = (94000, 95000);
const RC_STRAP: (i64, i64) = (65500, 66500);
const VSS_STRAP: (i64, i64) = (33500, 34500);

struct Roles<'a> {
    /// In chain order from vdd
    resistors: Vec<&'a Element>,
    capacitor: &'a Element,
    clamp: &'a Element,
    driver_n: &'a Element,
    driver_p: &'a Element,
    reset: &'a Element,
    trigger: String,
    gate: String,
}

fn refuse(netlist: &Netlist, line: usize, message: &str) -> String {
    format!("{}:{line}: {message}", netlist.file)
}

/// Finds the clamp's parts by their connections, so that the layout follows
/// the netlist's sizes and refuses any other circuit.
fn roles(netlist: &Netlist) -> Result<Roles<'_>, String> {
    let of = |model: &str| netlist.elements.iter().filter(|element| element.model == model).collect::<Vec<_>>();
    let capacitors = of("cap_cmim");
    let [capacitor] = capacitors.as_slice() else {
        return Err(format!("{}: the clamp needs exactly one cap_cmim", netlist.file));
    };
    if capacitor.nets[1] != "vss" {
        return Err(refuse(netlist, capacitor.line, "the capacitor's bottom plate must be on vss"));
    }
    let trigger = capacitor.nets[0].clone();

    // resistor chain from vdd to the trigger node
    let mut remaining = of("rppd");
    let mut resistors = Vec::new();
    let mut node = "vdd".to_string();
    while node != trigger {
        let position = remaining
            .iter()
            .position(|resistor| resistor.nets[0] == node || resistor.nets[1] == node)
            .ok_or_else(|| format!("{}: the rppd chain from vdd does not reach {trigger}", netlist.file))?;
        let resistor = remaining.remove(position);
        if resistor.nets[2] != "vss" {
            return Err(refuse(netlist, resistor.line, "an rppd body must be on vss"));
        }
        node = if resistor.nets[0] == node { resistor.nets[1].clone() } else { resistor.nets[0].clone() };
        resistors.push(resistor);
    }
    if let Some(extra) = remaining.first() {
        return Err(refuse(netlist, extra.line, "an rppd outside the chain from vdd to the trigger node"));
    }

    let nmos = of("sg13_hv_nmos");
    let pmos = of("sg13_hv_pmos");
    let clamp = nmos
        .iter()
        .find(|device| device.nets[0] == "vdd" && device.nets[2] == "vss" && device.nets[3] == "vss")
        .ok_or_else(|| format!("{}: no sg13_hv_nmos from vdd to vss", netlist.file))?;
    let gate = clamp.nets[1].clone();
    let driver_n = driver(netlist, &nmos, &gate, &trigger, "vss")?;
    let driver_p = driver(netlist, &pmos, &gate, &trigger, "vdd")?;
    let reset = netlist
        .elements
        .iter()
        .find(|element| element.model == "dpantenna" && element.nets == [trigger.as_str(), "vdd"])
        .ok_or_else(|| format!("{}: no dpantenna from {trigger} to vdd resets the trigger", netlist.file))?;
    if nmos.len() != 2 || pmos.len() != 1 || netlist.elements.len() != resistors.len() + 5 {
        return Err(format!("{}: the clamp holds a device that the floorplan has no place for", netlist.file));
    }
    Ok(Roles { resistors, capacitor, clamp, driver_n, driver_p, reset, trigger, gate })
}

fn driver<'a>(netlist: &Netlist, devices: &[&'a Element], gate: &str, trigger: &str, source: &str) -> Result<&'a Element, String> {
    devices
        .iter()
        .find(|device| device.nets == [gate, trigger, source, source])
        .copied()
        .ok_or_else(|| format!("{}: no driver from {trigger} to {gate} on {source}", netlist.file))
}

fn um_text(nm: i64) -> String {
    format!("{}u", nm as f64 / 1000.0)
}

fn finger_of(element: &Element, file: &str) -> Result<(i64, usize, i64), String> {
    let width = element.param("w", file)?;
    let fingers = element.param("ng", file).unwrap_or(1) as usize;
    let length = element.param("l", file)?;
    if width % fingers as i64 != 0 || (width / fingers as i64) % 5 != 0 {
        return Err(format!("{file}:{}: w does not split into ng fingers on the 5 nm grid", element.line));
    }
    Ok((width / fingers as i64, fingers, length))
}

/// Column nets of a transistor whose outer columns are its source.
fn alternate<'a>(fingers: usize, source: &'a str, drain: &'a str) -> Result<Vec<&'a str>, String> {
    if fingers % 2 != 0 {
        return Err(format!("an odd finger count ({fingers}) would put a drain at the edge"));
    }
    Ok((0..=fingers).map(|index| if index % 2 == 0 { source } else { drain }).collect())
}

/// How many groups the clamp's fingers are split into, with a substrate tap
/// between groups, so that no diffusion lies farther than LU.b from a tap.
/// Every group keeps an even finger count, so that its outer columns are sources.
pub fn clamp_groups(fingers: usize, length: i64, reach: i64) -> Result<usize, String> {
    for groups in 1..=fingers / 2 {
        if fingers % groups != 0 || (fingers / groups) % 2 != 0 {
            continue;
        }
        let per = (fingers / groups) as i64;
        let width = (per + 1) * device::COLUMN + per * length;
        if width / 2 + TAP_GAP <= reach {
            return Ok(groups);
        }
    }
    Err(format!("{fingers} fingers split into no groups that keep every diffusion within {reach} nm of a tap"))
}

/// One netlist transistor as fingers whose outer columns are its source.
fn transistor(block: &mut Block, rules: &Rules, element: &Element, file: &str, at: (i64, i64, Side), gate: &str, nets: (&str, &str)) -> Result<device::Mos, String> {
    let (width, fingers, length) = finger_of(element, file)?;
    let finger = Finger { x0: at.0, y0: at.1, width, fingers, length, side: at.2 };
    let columns = alternate(fingers, nets.0, nets.1).map_err(|error| format!("{file}:{}: {error}", element.line))?;
    device::mos(block, rules, &finger, gate, &columns)
}

fn shift(rect: Rect, dx: i64, dy: i64) -> Rect {
    Rect::new(rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy)
}

// ---------------------------------------------------------------- rails
/// Rails of the Metal5 and TopMetal1 bands that the window crosses are cut
/// around the capacitor; every other rail runs the block's whole width.
fn rails(block: &mut Block, ring: &Ring, window: Rect) -> Result<(), String> {
    for rail in &ring.rails {
        let index = metal_index(&rail.layer).ok_or_else(|| format!("io LEF: unknown layer {}", rail.layer))?;
        let rect = Rect::new(0, rail.y0, block.width, rail.y1);
        let cut = (rail.layer == "Metal5" || rail.layer == "TopMetal1") && rect.intersect(&window).is_some();
        let pieces = if cut { vec![Rect::new(0, rail.y0, window.x0, rail.y1), Rect::new(window.x1, rail.y0, block.width, rail.y1)] } else { vec![rect] };
        for piece in pieces {
            block.add_rail(metal(index), piece, &rail.net);
        }
    }
    Ok(())
}

/// Jogs, bridges and a strap that join the pieces of each ring net, which the
/// kit's filler leaves apart for the pads to join.
fn rail_joins(block: &mut Block, rules: &[ViaRule; 6], ring: &Ring) -> Result<(), String> {
    let vdd_m3 = ring.bands("vdd", "Metal3")[0];
    let vss_m3 = ring.bands("vss", "Metal3")[0];
    let vdd_m4 = ring.bands("vdd", "Metal4")[0];
    let vss_m4 = ring.bands("vss", "Metal4")[0];
    // jogs stay 0.8 um from the other net's Metal4, past the wide-metal space
    let top = vss_m4.0 - 800;
    let bottom = vdd_m4.1 + 800;
    if top - vdd_m3.0 < 600 || vss_m3.1 - bottom < 600 {
        return Err("io LEF: no room for the Metal4 jogs between vdd and vss".to_string());
    }
    for x in VDD_JOGS {
        block.add(metal(3), Rect::new(x, vdd_m4.1, x + JOG, top), Some("vdd"));
        via_array(block, rules, 2, Rect::new(x, vdd_m3.0, x + JOG, top), Some("vdd"))?;
    }
    for x in VSS_JOGS {
        block.add(metal(3), Rect::new(x, bottom, x + JOG, vss_m4.0), Some("vss"));
        via_array(block, rules, 2, Rect::new(x, bottom, x + JOG, vss_m3.1), Some("vss"))?;
    }

    // bands of one ring net that lie 2 um apart
    for net in ["iovdd", "iovss"] {
        let bands = ring.bands(net, "Metal3");
        for pair in bands.windows(2) {
            if pair[1].0 - pair[0].1 <= 2000 {
                block.add(metal(2), Rect::new(BRIDGE.0, pair[0].1, BRIDGE.1, pair[1].0), Some(net));
            }
        }
    }

    // iovss below and above the iovdd bands, joined on Metal2
    let iovss = ring.bands("iovss", "Metal3");
    let (low, high) = (iovss[iovss.len() - 2], iovss[iovss.len() - 1]);
    let strap = Rect::new(IOVSS_STRAP.0, low.1 - 8000, IOVSS_STRAP.1, high.1 - 1000);
    block.add(metal(1), strap, Some("iovss"));
    via_array(block, rules, 1, Rect::new(strap.x0, low.1 - 8000, strap.x1, low.1 - 500), Some("iovss"))?;
    via_array(block, rules, 1, Rect::new(strap.x0, high.0 + 500, strap.x1, high.1 - 1000), Some("iovss"))?;
    Ok(())
}

// ---------------------------------------------------------------- generate
pub fn generate(netlist: &Netlist, ring: &Ring, rules: &Rules, work: &Path) -> Result<Block, String> {
    let roles = roles(netlist)?;
    let cuts = via_rules(rules)?;
    let file = netlist.file.as_str();
    let mut block = Block {
        name: netlist.name.clone(),
        class: "PAD POWER",
        width: SITES * ring.site_width,
        height: ring.height,
        shapes: Vec::new(),
        labels: Vec::new(),
        ports: netlist.ports.clone(),
        transistors: netlist.elements.iter().filter(|element| element.model.starts_with("sg13_hv_")).count(),
    };
    let width = block.width;
    let trigger = roles.trigger.as_str();
    let gate = roles.gate.as_str();

    // kit PCells
    let mut requests: Vec<Request> = roles
        .resistors
        .iter()
        .map(|resistor| -> Result<Request, String> {
            Ok(Request {
                pcell: "rppd".to_string(),
                params: vec![
                    ("w".to_string(), um_text(resistor.param("w", file)?)),
                    ("l".to_string(), um_text(resistor.param("l", file)?)),
                    ("b".to_string(), "0".to_string()),
                ],
            })
        })
        .collect::<Result<_, _>>()?;
    let capacitor_width = roles.capacitor.param("w", file)?;
    let capacitor_length = roles.capacitor.param("l", file)?;
    requests.push(Request {
        pcell: "cmim".to_string(),
        params: vec![("w".to_string(), um_text(capacitor_width)), ("l".to_string(), um_text(capacitor_length))],
    });
    requests.push(Request {
        pcell: "dpantenna".to_string(),
        params: vec![("w".to_string(), um_text(roles.reset.param("w", file)?)), ("l".to_string(), um_text(roles.reset.param("l", file)?))],
    });
    let devices = pcell::expand(&requests, work)?;
    let resistor_count = roles.resistors.len();

    // capacitor in the iovdd bands, whose Metal5 and TopMetal1 are cut round it
    let iovdd = ring.bands("iovdd", "Metal5");
    let (band_low, band_high) = (iovdd[0].0, iovdd[iovdd.len() - 1].1);
    let capacitor_x = (width - capacitor_width) / 2 / 5 * 5;
    let capacitor_y = ((band_low + band_high) / 2 - capacitor_length / 2) / 5 * 5;
    let mim = &devices[resistor_count];
    let plate = shift(mim.on(metal(4))[0], capacitor_x, capacitor_y);
    let top_plate = shift(mim.on(metal(5))[0], capacitor_x, capacitor_y);
    if plate.y0 < band_low || plate.y1 > band_high {
        return Err(format!("{file}:{}: the capacitor is taller than the iovdd bands ({} nm)", roles.capacitor.line, band_high - band_low));
    }
    let window = plate.grow(WINDOW, WINDOW);
    if window.x0 < PATCHES[0].1 || window.x1 > PATCHES[1].0 {
        return Err(format!("{file}:{}: the capacitor leaves no room for the rail patches", roles.capacitor.line));
    }
    for (layer, rect) in &mim.boxes {
        block.add(*layer, shift(*rect, capacitor_x, capacitor_y), None);
    }

    rails(&mut block, ring, window)?;
    // Via patches that join each ring net's layers, at both sides of the block
    for net in ["vss", "vdd", "iovss", "iovdd"] {
        for span in PATCHES {
            rail_patches(&mut block, &cuts, ring, net, net, &|_| span)?;
        }
    }
    rail_joins(&mut block, &cuts, ring)?;

    // plate exits through the gaps below and above the iovdd bands
    let m3 = |net: &str| ring.bands(net, "Metal3");
    let below = m3("iovss").iter().map(|band| band.1).filter(|&y| y <= band_low).max().ok_or("io LEF: no iovss band below iovdd")?;
    let above = m3("iovss").iter().map(|band| band.0).filter(|&y| y >= band_high).min().ok_or("io LEF: no iovss band above iovdd")?;
    let low_island = Rect::new(capacitor_x + BOTTOM_EXIT.0, below + ISLAND, capacitor_x + BOTTOM_EXIT.1, band_low - ISLAND);
    let high_island = Rect::new(capacitor_x + TOP_EXIT.0, band_high + ISLAND, capacitor_x + TOP_EXIT.1, above - ISLAND);
    block.add(metal(4), Rect::new(low_island.x0, low_island.y0, low_island.x1, plate.y0), Some("vss"));
    stack(&mut block, &cuts, 1, 4, low_island, Some("vss"))?;
    block.add(metal(5), Rect::new(high_island.x0, top_plate.y1 - 1000, high_island.x1, high_island.y1), Some(trigger));
    stack(&mut block, &cuts, 1, 5, high_island, Some(trigger))?;

    // trigger resistor, a serpentine of rppd segments
    let mut heads: Vec<(Rect, Rect)> = Vec::new();
    for (index, device) in devices[..resistor_count].iter().enumerate() {
        let x = RESISTOR_X + index as i64 * RESISTOR_PITCH;
        for (layer, rect) in &device.boxes {
            block.add(*layer, shift(*rect, x, RESISTOR_Y), None);
        }
        let mut ends: Vec<Rect> = device.on(metal(0)).into_iter().map(|rect| shift(rect, x, RESISTOR_Y)).collect();
        ends.sort_by_key(|rect| rect.y0);
        let [bottom, top] = ends.as_slice() else {
            return Err(format!("the rppd PCell drew {} Metal1 heads, not 2", ends.len()));
        };
        heads.push((*bottom, *top));
    }
    let entry = |index: usize| if index % 2 == 0 { heads[index].0 } else { heads[index].1 };
    let exit = |index: usize| if index % 2 == 0 { heads[index].1 } else { heads[index].0 };
    for index in 0..heads.len() - 1 {
        let (a, b) = (exit(index), entry(index + 1));
        block.add(metal(0), Rect::new(a.x0, a.y0, b.x1, b.y1), None);
    }
    let supply_end = entry(0);
    let trigger_end = exit(heads.len() - 1);
    let vdd_m3 = ring.bands("vdd", "Metal3")[0];
    via_array(&mut block, &cuts, 0, supply_end, Some("vdd"))?;
    block.add(metal(1), Rect::new(SUPPLY_STRAP.0, supply_end.y0, supply_end.x1, supply_end.y1), Some("vdd"));
    let strap = Rect::new(SUPPLY_STRAP.0, supply_end.y0, SUPPLY_STRAP.1, vdd_m3.1 - 1000);
    block.add(metal(1), strap, Some("vdd"));
    via_array(&mut block, &cuts, 1, Rect::new(strap.x0, vdd_m3.0 + 1000, strap.x1, strap.y1), Some("vdd"))?;
    via_array(&mut block, &cuts, 0, trigger_end, Some(trigger))?;
    block.add(metal(1), Rect::new(trigger_end.x0, trigger_end.y0, RC_STRAP.1, trigger_end.y1), Some(trigger));

    // clamp device under the vss rail, drains up to vdd on Metal2
    let vss_m3 = ring.bands("vss", "Metal3")[0];
    let (finger_width, fingers, length) = finger_of(roles.clamp, file)?;
    let groups = clamp_groups(fingers, length, rules.get("LU.b")?).map_err(|error| format!("{file}:{}: {error}", roles.clamp.line))?;
    let mut substrate_taps = Vec::new();
    let mut halves = Vec::new();
    let mut x = CLAMP_X;
    for _ in 0..groups {
        let finger = Finger { x0: x, y0: CLAMP_Y, width: finger_width, fingers: fingers / groups, length, side: Side::Below };
        let half = device::mos(&mut block, rules, &finger, gate, &alternate(fingers / groups, "vss", "vdd")?)?;
        if substrate_taps.is_empty() {
            substrate_taps.push(Rect::new(half.activ.x0 - TAP_GAP - TAP, half.activ.y0, half.activ.x0 - TAP_GAP, half.activ.y1));
        }
        let tap = Rect::new(half.activ.x1 + TAP_GAP, half.activ.y0, half.activ.x1 + TAP_GAP + TAP, half.activ.y1);
        substrate_taps.push(tap);
        x = tap.x1 + TAP_GAP;
        halves.push(half);
    }
    let last = halves.len() - 1;
    let clamp_span = Rect::new(halves[0].activ.x0, halves[0].activ.y0, halves[last].activ.x1, halves[0].activ.y1);
    let clamp_bar = Rect::new(halves[0].bar.x0, halves[0].bar.y0, halves[last].bar.x1, halves[0].bar.y1);
    if clamp_span.y1 > vss_m3.1 {
        return Err(format!("{file}:{}: the clamp's fingers reach past the vss rail", roles.clamp.line));
    }
    for (index, column) in halves.iter().flat_map(|half| half.columns.iter().enumerate()) {
        via_array(&mut block, &cuts, 0, *column, None)?;
        if index % 2 == 0 {
            block.add(metal(1), *column, Some("vss"));
            via_array(&mut block, &cuts, 1, *column, Some("vss"))?;
        } else {
            let strip = Rect::new(column.x0, column.y0, column.x1, vdd_m3.1 - 1000);
            block.add(metal(1), strip, Some("vdd"));
            via_array(&mut block, &cuts, 1, Rect::new(column.x0, vdd_m3.0 + 1000, column.x1, strip.y1), Some("vdd"))?;
        }
    }
    if substrate_taps[0].x0 < SUPPLY_STRAP.1 + 2000 {
        return Err("the clamp's left tap meets the supply strap".to_string());
    }
    block.add(THICK_OXIDE, Rect::new(substrate_taps[0].x0, clamp_bar.y0, substrate_taps[last + 1].x1, clamp_span.y1 + 300).grow(600, 600), None);
    let clamp_taps = substrate_taps.len();

    // gate driver, NMOS under vss and PMOS under vdd
    let driver_n = transistor(&mut block, rules, roles.driver_n, file, (DRIVER_N.0, DRIVER_N.1, Side::Above), trigger, ("vss", gate))?;
    let driver_p = transistor(&mut block, rules, roles.driver_p, file, (DRIVER_P.0, DRIVER_P.1, Side::Above), trigger, ("vdd", gate))?;
    if driver_p.activ.y0 < vdd_m3.0 || driver_p.activ.y1 > vdd_m3.1 || driver_n.activ.y1 > vss_m3.1 {
        return Err(format!("{file}: the gate driver does not fit under its rails"));
    }
    for (index, column) in driver_n.columns.iter().enumerate() {
        via_array(&mut block, &cuts, 0, *column, None)?;
        if index % 2 == 0 {
            block.add(metal(1), *column, Some("vss"));
            via_array(&mut block, &cuts, 1, *column, Some("vss"))?;
        }
    }
    let p_drains: Vec<Rect> = driver_p.columns.iter().skip(1).step_by(2).copied().collect();
    let drain_bar = Rect::new(p_drains[0].x0, driver_p.activ.y0 - 1600, p_drains[p_drains.len() - 1].x1, driver_p.activ.y0 - 1200);
    block.add(metal(0), drain_bar, Some(gate));
    for (index, column) in driver_p.columns.iter().enumerate() {
        if index % 2 == 0 {
            via_array(&mut block, &cuts, 0, *column, Some("vdd"))?;
            block.add(metal(1), *column, Some("vdd"));
            via_array(&mut block, &cuts, 1, *column, Some("vdd"))?;
        } else {
            block.add(metal(0), Rect::new(column.x0, drain_bar.y0, column.x1, column.y1), Some(gate));
        }
    }
    let n_drain = driver_n.columns[1];
    if n_drain.x0 < drain_bar.x0 || n_drain.x1 > drain_bar.x1 {
        return Err("the driver NMOS drain misses the PMOS drain bar".to_string());
    }
    let riser = Rect::new(n_drain.x0, n_drain.y0, n_drain.x1, drain_bar.y1);
    block.add(metal(1), riser, Some(gate));
    via_array(&mut block, &cuts, 0, Rect::new(riser.x0, drain_bar.y0, riser.x1, drain_bar.y1), Some(gate))?;
    if substrate_taps[clamp_taps - 1].x1 + 2000 > RC_STRAP.0 {
        return Err("the clamp device runs into the trigger strap".to_string());
    }
    block.add(metal(0), Rect::new(clamp_bar.x0, clamp_bar.y0, n_drain.x1, clamp_bar.y1), Some(gate));
    block.add(metal(0), Rect::new(n_drain.x0, clamp_bar.y0, n_drain.x1, n_drain.y1), Some(gate));

    substrate_taps.push(Rect::new(driver_n.activ.x0 - TAP_GAP - TAP, driver_n.activ.y0, driver_n.activ.x0 - TAP_GAP, driver_n.activ.y1));
    substrate_taps.push(Rect::new(driver_n.activ.x1 + TAP_GAP, driver_n.activ.y0, driver_n.activ.x1 + TAP_GAP + TAP, driver_n.activ.y1));
    for tap in &substrate_taps {
        let strip = device::tap(&mut block, rules, *tap, true, "vss")?;
        via_array(&mut block, &cuts, 0, strip, Some("vss"))?;
        block.add(metal(1), strip, Some("vss"));
        via_array(&mut block, &cuts, 1, strip, Some("vss"))?;
    }
    let well_taps = [
        Rect::new(driver_p.activ.x0 - TAP_GAP - TAP, driver_p.activ.y0, driver_p.activ.x0 - TAP_GAP, driver_p.activ.y1),
        Rect::new(driver_p.activ.x1 + TAP_GAP, driver_p.activ.y0, driver_p.activ.x1 + TAP_GAP + TAP, driver_p.activ.y1),
    ];
    for tap in &well_taps {
        let strip = device::tap(&mut block, rules, *tap, false, "vdd")?;
        via_array(&mut block, &cuts, 0, strip, Some("vdd"))?;
        block.add(metal(1), strip, Some("vdd"));
        via_array(&mut block, &cuts, 1, strip, Some("vdd"))?;
    }
    let well = Rect::new(well_taps[0].x0, driver_p.activ.y0, well_taps[1].x1, driver_p.bar.y1).grow(1000, 1000);
    block.add(NWELL, well, None);

    // trigger reset diode in the driver's well, left of its ThickGateOx
    let diode = &devices[resistor_count + 1];
    for (layer, rect) in &diode.boxes {
        block.add(*layer, shift(*rect, DIODE.0, DIODE.1), None);
    }
    let anode = diode.on(super::CONT).first().map(|rect| shift(*rect, DIODE.0, DIODE.1)).ok_or("the dpantenna PCell drew no contact")?;
    let diode_well = diode.on(NWELL).first().map(|rect| shift(*rect, DIODE.0, DIODE.1)).ok_or("the dpantenna PCell drew no NWell")?;
    if diode_well.x1 + 2000 > well.x0 || !(RC_STRAP.0 > diode_well.x1 && RC_STRAP.1 < well.x0) {
        return Err("the reset diode meets the driver's well or the trigger strap".to_string());
    }
    block.add(NWELL, Rect::new(diode_well.x0, diode_well.y0, well.x0, diode_well.y1), None);
    // Metal1 round the contact with its endcap, on to the trigger strap
    let wire = Rect::new(anode.x0 - 50, anode.y0 - 70, RC_STRAP.1, anode.y1 + 70);
    block.add(metal(0), wire, Some(trigger));
    via_array(&mut block, &cuts, 0, Rect::new(RC_STRAP.0, wire.y0, RC_STRAP.1, wire.y1), Some(trigger))?;
    block.add(PSD, driver_p.activ.grow(rules.get("pSD.i1")?, rules.get("pSD.i1")?), None);
    block.add(THICK_OXIDE, Rect::new(substrate_taps[clamp_taps].x0, driver_n.activ.y0, substrate_taps[clamp_taps + 1].x1, driver_n.bar.y1).grow(600, 600), None);
    block.add(THICK_OXIDE, well.grow(300, 300), None);

    // trigger node to both driver gates
    let rc_strap = Rect::new(RC_STRAP.0, trigger_end.y0, RC_STRAP.1, driver_p.bar.y1);
    block.add(metal(1), rc_strap, Some(trigger));
    for bar in [driver_n.bar, driver_p.bar] {
        let reach = Rect::new(RC_STRAP.0, bar.y0, bar.x0, bar.y1);
        block.add(metal(0), reach, Some(trigger));
        via_array(&mut block, &cuts, 0, Rect::new(RC_STRAP.0, bar.y0, RC_STRAP.1, bar.y1), Some(trigger))?;
    }
    if !(high_island.x0 <= RC_STRAP.0 && RC_STRAP.1 <= high_island.x1) {
        return Err("the trigger strap misses the capacitor's top-plate exit".to_string());
    }

    // bottom plate to the vss rail
    let vss_strap = Rect::new(VSS_STRAP.0, low_island.y0, VSS_STRAP.1, clamp_bar.y0 - 1000);
    if !(low_island.x0 <= VSS_STRAP.0 && VSS_STRAP.1 <= low_island.x1) {
        return Err("the vss strap misses the capacitor's bottom-plate exit".to_string());
    }
    block.add(metal(1), vss_strap, Some("vss"));
    via_array(&mut block, &cuts, 1, Rect::new(vss_strap.x0, vss_m3.0 + 500, vss_strap.x1, vss_strap.y1), Some("vss"))?;

    // edges, labels and outline
    for shape in &block.shapes {
        let lower = [metal(0), metal(1), super::ACTIV, super::GATPOLY, NWELL].contains(&shape.layer);
        if lower && (shape.rect.x0 < EDGE || shape.rect.x1 > width - EDGE) && !shape.rail {
            return Err(format!("{}: a shape at {:?} lies within {EDGE} nm of the side", block.name, shape.rect));
        }
    }
    for port in netlist.ports.clone() {
        let band = ring.bands(&port, "Metal3");
        let (y0, y1) = band.first().copied().ok_or_else(|| format!("io LEF: no {port} rail on Metal3"))?;
        block.labels.push(((30, 25), port.clone(), width / 2, (y0 + y1) / 2));
    }
    block.add(BOUNDARY, Rect::new(0, 0, width, block.height), None);
    Ok(block)
}
