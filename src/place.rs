// ============================================================================
// place.rs : N/P column pairing and x positions
// ============================================================================

use crate::netlist::{Device, Polarity, Subckt};
use crate::tech::Template;

/// One side (N or P) of a diffusion column: the net and the device widths
/// on either side, which bound the contact stack.
#[derive(Clone, Debug)]
pub struct DiffusionSide {
    pub net: String,
    pub activ: (i64, i64),
}

#[derive(Clone, Debug)]
pub struct DiffusionColumn {
    pub x: i64,
    pub n: Option<DiffusionSide>,
    pub p: Option<DiffusionSide>,
    pub contacted: bool,
}

#[derive(Clone, Debug)]
pub struct GateColumn {
    pub x: i64,
    pub net: String,
    pub n: Option<Device>,
    pub p: Option<Device>,
    pub clock: bool,
}

/// A continuous active region of one polarity.
#[derive(Clone, Debug)]
pub struct Run {
    pub polarity: Polarity,
    pub x0: i64,
    pub x1: i64,
    pub y0: i64,
    pub y1: i64,
}

/// Columns are kept with their own x positions, because a shared,
/// uncontacted diffusion sits closer than a contacted one.
#[derive(Clone, Debug)]
pub struct Placement {
    pub width: i64,
    pub diffusions: Vec<DiffusionColumn>,
    pub gates: Vec<GateColumn>,
    pub runs: Vec<Run>,
}

pub fn activ_span(template: &Template, device: &Device) -> (i64, i64) {
    match device.polarity {
        Polarity::N => (template.nmos_band.1 - device.width, template.nmos_band.1),
        Polarity::P => (template.pmos_band.0, template.pmos_band.0 + device.width),
    }
}

fn round_up(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step) * step
}

pub fn place(subckt: &Subckt, template: &Template, clock_nets: &[String]) -> Result<Placement, String> {
    // Pair N and P devices by gate net
    let mut pairs: Vec<(Option<Device>, Option<Device>)> = Vec::new();
    let mut used = vec![false; subckt.devices.len()];
    for (index, device) in subckt.devices.iter().enumerate() {
        if used[index] {
            continue;
        }
        used[index] = true;
        if device.fingers != 1 {
            return Err(format!("{}: {} has ng = {}; folded devices are not placed yet", subckt.file, device.name, device.fingers));
        }
        let band = match device.polarity {
            Polarity::N => template.nmos_band,
            Polarity::P => template.pmos_band,
        };
        if device.width > band.1 - band.0 {
            return Err(format!("{}: {} is {} nm wide, over its band of {} nm", subckt.file, device.name, device.width, band.1 - band.0));
        }
        let partner = (index + 1..subckt.devices.len())
            .find(|&other| !used[other] && subckt.devices[other].polarity != device.polarity && subckt.devices[other].gate == device.gate);
        let partner = partner.map(|other| {
            used[other] = true;
            subckt.devices[other].clone()
        });
        match device.polarity {
            Polarity::N => pairs.push((Some(device.clone()), partner)),
            Polarity::P => pairs.push((partner, Some(device.clone()))),
        }
    }

    // One run per pair: diffusion, gate, diffusion
    let edge_to_contact = template.cont_in_activ + template.cont / 2;
    let contact_to_gate = template.cont / 2 + template.cont_to_gate + template.gate_length / 2;
    let mut diffusions = Vec::new();
    let mut gates = Vec::new();
    let mut runs = Vec::new();
    let mut x = 0;
    for (nmos, pmos) in &pairs {
        let left = x + edge_to_contact;
        let gate = left + contact_to_gate;
        let right = gate + contact_to_gate;
        let end = right + edge_to_contact;
        let side = |device: &Option<Device>, net: fn(&Device) -> &String| {
            device.as_ref().map(|device| DiffusionSide { net: net(device).clone(), activ: activ_span(template, device) })
        };
        diffusions.push(DiffusionColumn { x: left, n: side(nmos, |d| &d.source), p: side(pmos, |d| &d.source), contacted: true });
        diffusions.push(DiffusionColumn { x: right, n: side(nmos, |d| &d.drain), p: side(pmos, |d| &d.drain), contacted: true });
        let net = nmos.as_ref().or(pmos.as_ref()).map(|device| device.gate.clone()).unwrap_or_default();
        gates.push(GateColumn { x: gate, clock: clock_nets.contains(&net), net, n: nmos.clone(), p: pmos.clone() });
        for device in [nmos, pmos].into_iter().flatten() {
            let (y0, y1) = activ_span(template, device);
            runs.push(Run { polarity: device.polarity, x0: x, x1: end, y0, y1 });
        }
        x = end + template.activ_space;
    }
    let extent = x - template.activ_space;

    // Centre the runs in the narrowest whole number of sites
    let width = round_up(extent + 2 * template.margin_activ, template.site_width);
    let offset = ((width - extent) / 2).div_euclid(template.grid) * template.grid;
    for column in &mut diffusions {
        column.x += offset;
    }
    for column in &mut gates {
        column.x += offset;
    }
    for run in &mut runs {
        run.x0 += offset;
        run.x1 += offset;
    }
    Ok(Placement { width, diffusions, gates, runs })
}
