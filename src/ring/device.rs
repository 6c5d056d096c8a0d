// ============================================================================
// ring/device.rs : thick-oxide fingers and taps of the pad-ring blocks
// ============================================================================

use crate::geom::Rect;
use crate::tech::Rules;

use super::{metal, Block, ACTIV, CONT, GATPOLY, PSD};

/// Width of a diffusion column between two gates, a design choice: a 0.80 um
/// strip holds two columns of Via1, carries up to 19 mA of the clamp's
/// fast-edge current on each of its 12 drains, and stays 0.75 um from the next.
pub const COLUMN: i64 = 1100;
pub const STRIP: i64 = 800;
/// Gap between the diffusion's edge and the gate bar
pub const BAR_GAP: i64 = 500;
pub const BAR: i64 = 420;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Below,
    Above,
}

#[derive(Clone, Debug)]
pub struct Mos {
    pub activ: Rect,
    /// Metal1 strip of each diffusion column, left to right
    pub columns: Vec<Rect>,
    /// Metal1 over the poly bar that joins the gates
    pub bar: Rect,
}

pub struct Finger {
    pub x0: i64,
    pub y0: i64,
    pub width: i64,
    pub fingers: usize,
    pub length: i64,
    pub side: Side,
}

fn contacts_along(block: &mut Block, rules: &Rules, x: i64, span: (i64, i64), net: &str) -> Result<Rect, String> {
    let size = rules.get("Cnt.a")?;
    let space = rules.get("Cnt.b1")?;
    let inset = rules.get("Cnt.c")?.max(100);
    let (y0, y1) = (span.0 + inset, span.1 - inset);
    let count = ((y1 - y0 - size) / (size + space) + 1).max(1);
    for index in 0..count {
        let y = y0 + index * (size + space);
        block.add(CONT, Rect::new(x - size / 2, y, x + size / 2, y + size), Some(net));
    }
    let top = y0 + count * (size + space) - space;
    let strip = Rect::new(x - STRIP / 2, y0 - 50, x + STRIP / 2, top + 50);
    block.add(metal(0), strip, Some(net));
    Ok(strip)
}

/// A multi-finger thick-oxide transistor with vertical gates. Column nets
/// alternate as the caller gives them, and the gates meet in a poly bar on
/// one side, contacted over each gate.
pub fn mos(block: &mut Block, rules: &Rules, finger: &Finger, gate: &str, column_nets: &[&str]) -> Result<Mos, String> {
    if column_nets.len() != finger.fingers + 1 {
        return Err(format!("{}: {} fingers need {} column nets", block.name, finger.fingers, finger.fingers + 1));
    }
    let pitch = COLUMN + finger.length;
    let width = (finger.fingers as i64 + 1) * COLUMN + finger.fingers as i64 * finger.length;
    let activ = Rect::new(finger.x0, finger.y0, finger.x0 + width, finger.y0 + finger.width);
    block.add(ACTIV, activ, None);

    let mut columns = Vec::new();
    for (index, net) in column_nets.iter().enumerate() {
        let x = finger.x0 + index as i64 * pitch + COLUMN / 2;
        columns.push(contacts_along(block, rules, x, (activ.y0, activ.y1), net)?);
    }

    let endcap = rules.get("Gat.c")?.max(300);
    let (bar_y0, bar_y1, far) = match finger.side {
        Side::Below => (activ.y0 - BAR_GAP - BAR, activ.y0 - BAR_GAP, activ.y1 + endcap),
        Side::Above => (activ.y1 + BAR_GAP, activ.y1 + BAR_GAP + BAR, activ.y0 - endcap),
    };
    let first = finger.x0 + COLUMN;
    let last = finger.x0 + (finger.fingers as i64 - 1) * pitch + COLUMN + finger.length;
    let size = rules.get("Cnt.a")?;
    for index in 0..finger.fingers as i64 {
        let x = finger.x0 + COLUMN + index * pitch;
        let (y0, y1) = match finger.side {
            Side::Below => (bar_y0, far),
            Side::Above => (far, bar_y1),
        };
        block.add(GATPOLY, Rect::new(x, y0, x + finger.length, y1), Some(gate));
        let centre = x + finger.length / 2;
        let middle = (bar_y0 + bar_y1) / 2;
        block.add(CONT, Rect::new(centre - size / 2, middle - size / 2, centre + size / 2, middle + size / 2), Some(gate));
    }
    block.add(GATPOLY, Rect::new(first, bar_y0, last, bar_y1), Some(gate));
    let bar = Rect::new(first, bar_y0, last, bar_y1);
    block.add(metal(0), bar, Some(gate));
    Ok(Mos { activ, columns, bar })
}

/// A substrate or well tie: Activ with a column of contacts and its Metal1
/// strip, with pSD for a substrate tie.
pub fn tap(block: &mut Block, rules: &Rules, activ: Rect, substrate: bool, net: &str) -> Result<Rect, String> {
    block.add(ACTIV, activ, Some(net));
    if substrate {
        block.add(PSD, activ.grow(rules.get("pSD.c")?, rules.get("pSD.c")?), None);
    }
    contacts_along(block, rules, (activ.x0 + activ.x1) / 2, (activ.y0, activ.y1), net)
}
