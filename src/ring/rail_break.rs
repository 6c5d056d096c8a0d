// ============================================================================
// ring/rail_break.rs : vdd cut of the pad ring
// ============================================================================

use crate::geom::Rect;
use crate::tech::Rules;

use super::io::Ring;
use super::netlist::Netlist;
use super::{metal, metal_index, rail_patches, via_array, via_rules, Block, ViaRule, BOUNDARY, METALS};

// ---------------------------------------------------------------- rules
/// NWell of the vdd guard band that every kit pad carries past each of its
/// sides (y 166.23 to 167.77 um), in nm. The two pads beside a cut hold their
/// bands on different nets, but the kit's deck joins them by their common
/// label, so NW.b1 between them is kept here.
pub const PAD_WELL_OVERHANG: i64 = 620;

/// The ring net that the block cuts, and its two ends
pub const CUT_NET: &str = "vdd";
pub const ENDS: [&str; 2] = ["vdd_left", "vdd_right"];
/// The nets that run through
pub const THROUGH: [&str; 3] = ["vss", "iovdd", "iovss"];

/// Metal4 jogs keep this far from the other net's Metal4, past the wide-metal space
const JOG_CLEARANCE: i64 = 800;
/// Bridges and straps of the lower layers stay this far from the sides
const INSET: i64 = 1500;

/// Width and space of one layer that carries the cut net.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct LayerRule {
    pub index: usize,
    pub width: i64,
    pub space: i64,
}

/// Minimum width and the space that holds between two wide rails of a
/// metal of METALS, by its index.
pub fn layer_rule(rules: &Rules, index: usize) -> Result<LayerRule, String> {
    let (width, space) = match METALS[index].0 {
        "Metal2" | "Metal3" | "Metal4" | "Metal5" => (rules.get("Mn.a")?, rules.get("Mn.b")?.max(rules.get("Mn.f")?)),
        "TopMetal1" => (rules.get("TM1.a")?, rules.get("TM1.b")?),
        "TopMetal2" => (rules.get("TM2.a")?, rules.get("TM2.b")?),
        other => return Err(format!("no rail rules for {other}")),
    };
    Ok(LayerRule { index, width, space })
}

// ---------------------------------------------------------------- width
/// The block's width in nm and what sets it, from the layers of the cut net.
/// Each end keeps a stub on every cut layer, as wide as the widest of their
/// minimum widths and of the landings of the cuts between them, and the
/// stubs stand each layer's space apart. The two pads' guard bands must
/// stand NW.b1 apart.
pub fn width(layers: &[LayerRule], cuts: &[ViaRule; 6], well_space: i64, overhang: i64, site: i64) -> Result<(i64, String), String> {
    if layers.is_empty() {
        return Err(format!("the ring has no {CUT_NET} rail to cut"));
    }
    if site <= 0 {
        return Err(format!("an io site of {site} nm"));
    }
    let stub = stub_width(layers, cuts);
    let mut need = well_space + 2 * overhang;
    let mut reason = format!("NW.b1 {well_space} nm + 2 x {overhang} nm of pad NWell = {need} nm");
    for layer in layers {
        let across = 2 * stub + layer.space;
        if across > need {
            need = across;
            reason = format!("2 x {stub} nm stubs + {} space {} nm = {across} nm", METALS[layer.index].0, layer.space);
        }
    }
    let sites = (need + site - 1) / site;
    Ok((sites * site, format!("{reason}, so {sites} io sites")))
}

/// The stub of every cut layer holds the widest minimum width of those
/// layers and an array of each cut between two of them
pub fn stub_width(layers: &[LayerRule], cuts: &[ViaRule; 6]) -> i64 {
    let mut width = layers.iter().map(|layer| layer.width).max().unwrap_or(0);
    for layer in layers {
        if layers.iter().any(|other| other.index == layer.index + 1) {
            let rule = &cuts[layer.index];
            width = width.max(rule.size + 2 * rule.below.max(rule.above));
        }
    }
    (width + 4) / 5 * 5
}

/// The layers of the cut net in the kit's filler, with their rules.
pub fn cut_layers(ring: &Ring, rules: &Rules) -> Result<Vec<LayerRule>, String> {
    let mut layers = Vec::new();
    for (index, (name, _)) in METALS.iter().enumerate() {
        if !ring.bands(CUT_NET, name).is_empty() {
            layers.push(layer_rule(rules, index)?);
        }
    }
    Ok(layers)
}

/// The least width of the block in io sites, with its reason.
pub fn sites(ring: &Ring, rules: &Rules) -> Result<(i64, String), String> {
    let (width, reason) = width(&cut_layers(ring, rules)?, &via_rules(rules)?, rules.get("NW.b1")?, PAD_WELL_OVERHANG, ring.site_width)?;
    Ok((width / ring.site_width, reason))
}

// ---------------------------------------------------------------- generate
pub fn generate(netlist: &Netlist, ring: &Ring, rules: &Rules) -> Result<Block, String> {
    let (sites, _) = sites(ring, rules)?;
    draw(netlist, ring, rules, sites)
}

/// The block at a given number of io sites, whether or not that many hold
/// the rules, so that a narrower cut can be judged against them.
pub fn draw(netlist: &Netlist, ring: &Ring, rules: &Rules, sites: i64) -> Result<Block, String> {
    let mut expected: Vec<String> = ENDS.iter().chain(THROUGH.iter()).map(|net| net.to_string()).collect();
    let mut ports = netlist.ports.clone();
    expected.sort();
    ports.sort();
    if ports != expected {
        return Err(format!("{}: the ports of {} must be {}", netlist.file, netlist.name, expected.join(" ")));
    }
    if let Some(element) = netlist.elements.first() {
        return Err(format!("{}:{}: a rail break holds no device", netlist.file, element.line));
    }
    if sites < 1 {
        return Err(format!("{}: a rail break of {sites} io sites", netlist.name));
    }
    let cuts = via_rules(rules)?;
    let width = sites * ring.site_width;
    let mut block = Block {
        name: netlist.name.clone(),
        class: "PAD SPACER",
        width,
        height: ring.height,
        shapes: Vec::new(),
        labels: Vec::new(),
        ports: netlist.ports.clone(),
        transistors: 0,
    };

    // rails that run through, and a stub of the cut net at each side
    let layers = cut_layers(ring, rules)?;
    let stub = stub_width(&layers, &cuts);
    for rail in &ring.rails {
        let index = metal_index(&rail.layer).ok_or_else(|| format!("io LEF: unknown layer {}", rail.layer))?;
        if rail.net == CUT_NET {
            let layer = layers.iter().find(|layer| layer.index == index).expect("a layer of the cut net");
            if 2 * stub + layer.space > width {
                return Err(format!("{}: {} stubs of {stub} nm leave less than {} nm in {width} nm", block.name, rail.layer, layer.space));
            }
            for (net, x0) in [(ENDS[0], 0), (ENDS[1], width - stub)] {
                block.add_rail(metal(index), Rect::new(x0, rail.y0, x0 + stub, rail.y1), net);
            }
        } else {
            block.add_rail(metal(index), Rect::new(0, rail.y0, width, rail.y1), &rail.net);
        }
    }

    // every net joined through its layers, the stubs' cuts a cut space in from the outer side
    for (index, net) in ENDS.iter().enumerate() {
        let side = |lower: usize| {
            let inset = (cuts[lower].space - cuts[lower].below.max(cuts[lower].above)).max(0);
            if index == 0 { (inset, stub) } else { (width - stub, width - inset) }
        };
        rail_patches(&mut block, &cuts, ring, CUT_NET, net, &side)?;
    }
    for net in THROUGH {
        rail_patches(&mut block, &cuts, ring, net, net, &|_| (INSET, width - INSET))?;
    }
    joins(&mut block, &cuts, ring, &layers, rules.get("Mn.b")? + 100)?;

    // labels and outline
    for port in netlist.ports.clone() {
        let (ring_net, x) = match ENDS.iter().position(|end| *end == port) {
            Some(0) => (CUT_NET, stub / 2),
            Some(_) => (CUT_NET, width - stub / 2),
            None => (port.as_str(), width / 2),
        };
        let (y0, y1) = ring.bands(ring_net, "Metal3").first().copied().ok_or_else(|| format!("io LEF: no {ring_net} rail on Metal3"))?;
        block.labels.push(((30, 25), port.clone(), x, (y0 + y1) / 2));
    }
    block.add(BOUNDARY, Rect::new(0, 0, width, block.height), None);
    Ok(block)
}

/// Jogs, bridges and a strap that join the pieces of each net which the
/// kit's filler leaves for the pads to join.
fn joins(block: &mut Block, cuts: &[ViaRule; 6], ring: &Ring, layers: &[LayerRule], jog_space: i64) -> Result<(), String> {
    let band = |net: &str, layer: &str| ring.bands(net, layer).first().copied().ok_or_else(|| format!("io LEF: no {net} rail on {layer}"));
    let (vdd_m3, vss_m3, vdd_m4, vss_m4) = (band("vdd", "Metal3")?, band("vss", "Metal3")?, band("vdd", "Metal4")?, band("vss", "Metal4")?);
    let width = block.width;
    let stub = stub_width(layers, cuts);

    // vdd: Metal4 jogs up into each stub's Metal3
    let top = vss_m4.0 - JOG_CLEARANCE;
    if top - vdd_m3.0 < 600 {
        return Err("io LEF: no room for a Metal4 jog from vdd's Metal4 to its Metal3".to_string());
    }
    let inset = layer_rule_of(layers, 3).map(|layer| layer.space).unwrap_or(JOG_CLEARANCE);
    for (net, x0, x1) in [(ENDS[0], inset, stub), (ENDS[1], width - stub, width - inset)] {
        block.add(metal(3), Rect::new(x0, vdd_m4.1, x1, top), Some(net));
        via_array(block, cuts, 2, Rect::new(x0, vdd_m3.0, x1, top), Some(net))?;
    }

    // vss: a Metal4 jog down into its Metal3, between the stubs. It runs beside the
    // stubs for less than the wide-metal run length, so the plain space holds there.
    let (x0, x1) = (stub + jog_space, width - stub - jog_space);
    let bottom = vss_m3.0.max(vdd_m4.1 + JOG_CLEARANCE);
    if x1 - x0 < 300 || vss_m3.1 - bottom < 600 {
        return Err(format!("{}: no room for the vss jog between the {CUT_NET} stubs", block.name));
    }
    block.add(metal(3), Rect::new(x0, bottom, x1, vss_m4.0), Some("vss"));
    via_array(block, cuts, 2, Rect::new(x0, bottom, x1, vss_m3.1), Some("vss"))?;

    // bands of one net that lie 2 um apart, bridged on Metal3
    let (inner0, inner1) = (INSET, width - INSET);
    for net in ["iovdd", "iovss"] {
        for pair in ring.bands(net, "Metal3").windows(2) {
            if pair[1].0 - pair[0].1 <= 2000 {
                block.add(metal(2), Rect::new(inner0, pair[0].1, inner1, pair[1].0), Some(net));
            }
        }
    }

    // iovss below and above the iovdd bands, joined on Metal2
    let iovss = ring.bands("iovss", "Metal3");
    if iovss.len() < 2 {
        return Err("io LEF: iovss needs a band below and above iovdd".to_string());
    }
    let (low, high) = (iovss[iovss.len() - 2], iovss[iovss.len() - 1]);
    let strap = Rect::new(inner0, low.0 + 500, inner1, high.1 - 500);
    block.add(metal(1), strap, Some("iovss"));
    via_array(block, cuts, 1, Rect::new(strap.x0, low.0 + 500, strap.x1, low.1 - 500), Some("iovss"))?;
    via_array(block, cuts, 1, Rect::new(strap.x0, high.0 + 500, strap.x1, high.1 - 500), Some("iovss"))?;
    Ok(())
}

fn layer_rule_of(layers: &[LayerRule], index: usize) -> Option<&LayerRule> {
    layers.iter().find(|layer| layer.index == index)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CUT: ViaRule = ViaRule { size: 190, space: 220, below: 50, above: 50 };
    const TOP_CUT: ViaRule = ViaRule { size: 420, space: 420, below: 100, above: 420 };
    const CUTS: [ViaRule; 6] = [CUT, CUT, CUT, CUT, TOP_CUT, TOP_CUT];

    fn thin() -> Vec<LayerRule> {
        vec![LayerRule { index: 2, width: 200, space: 600 }, LayerRule { index: 3, width: 200, space: 600 }]
    }

    fn with_top(space: i64) -> Vec<LayerRule> {
        let mut layers = thin();
        layers.push(LayerRule { index: 4, width: 200, space: 600 });
        layers.push(LayerRule { index: 5, width: 1640, space });
        layers
    }

    #[test]
    fn the_wells_set_the_width_of_thin_stubs_and_round_up_to_whole_sites() {
        // NW.b1 1800 nm + 2 x overhang against 2 x 290 nm stubs + 600 nm
        assert_eq!(stub_width(&thin(), &CUTS), 290);
        assert_eq!(width(&thin(), &CUTS, 1800, 600, 1000).unwrap().0, 3000);
        assert_eq!(width(&thin(), &CUTS, 1800, 601, 1000).unwrap().0, 4000);
        let (width, reason) = width(&thin(), &CUTS, 1800, 620, 1000).unwrap();
        assert_eq!(width, 4000);
        assert_eq!(reason, "NW.b1 1800 nm + 2 x 620 nm of pad NWell = 3040 nm, so 4 io sites");
    }

    #[test]
    fn the_widest_layer_sets_the_stubs_and_its_space_the_gap() {
        // TopMetal1 stubs of 1640 nm: 2 x 1640 + 1720 fills 5 sites, 1725 needs a sixth
        assert_eq!(stub_width(&with_top(1640), &CUTS), 1640);
        assert_eq!(width(&with_top(1720), &CUTS, 1800, 620, 1000).unwrap().0, 5000);
        assert_eq!(width(&with_top(1725), &CUTS, 1800, 620, 1000).unwrap().0, 6000);
        let (width, reason) = width(&with_top(1640), &CUTS, 1800, 620, 1000).unwrap();
        assert_eq!(width, 5000);
        assert_eq!(reason, "2 x 1640 nm stubs + TopMetal1 space 1640 nm = 4920 nm, so 5 io sites");
    }

    #[test]
    fn the_order_of_the_layers_does_not_change_the_width() {
        let mut reversed = with_top(1725);
        reversed.reverse();
        assert_eq!(width(&reversed, &CUTS, 1800, 620, 1000).unwrap(), width(&with_top(1725), &CUTS, 1800, 620, 1000).unwrap());
        let mut wide_space = thin();
        wide_space[0].space = 3000;
        let mut swapped = wide_space.clone();
        swapped.reverse();
        assert_eq!(width(&wide_space, &CUTS, 1800, 620, 1000).unwrap().0, 4000);
        assert_eq!(width(&swapped, &CUTS, 1800, 620, 1000).unwrap().0, 4000);
    }

    #[test]
    fn a_stub_holds_the_landing_of_a_cut_only_between_two_cut_layers() {
        // The top cut lands 1260 nm, but only when TopMetal1 carries the net too
        let lone = vec![LayerRule { index: 4, width: 200, space: 600 }];
        assert_eq!(stub_width(&lone, &CUTS), 200);
        let pair = vec![LayerRule { index: 4, width: 200, space: 600 }, LayerRule { index: 5, width: 200, space: 600 }];
        assert_eq!(stub_width(&pair, &CUTS), 1260);
    }

    #[test]
    fn no_layer_or_no_site_is_refused() {
        assert!(width(&[], &CUTS, 1800, 620, 1000).unwrap_err().contains("no vdd rail to cut"));
        assert!(width(&thin(), &CUTS, 1800, 620, 0).unwrap_err().contains("an io site of 0 nm"));
    }
}
