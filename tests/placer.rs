// ============================================================================
// placer.rs : Euler-path order, breaks, fingers and mixed gate pitch
// ============================================================================

use std::path::Path;

use detox::netlist::{self, Polarity, Subckt};
use detox::place::{self, Arrangement, Pitches, Placement, Search};
use detox::tech::{Rules, Template};

fn setup(path: &str) -> (Template, Subckt) {
    let rules = Rules::from_pdk_root().unwrap();
    let template = Template::derive(&rules).unwrap();
    let subckt = netlist::read(Path::new(path), &rules).unwrap();
    (template, subckt)
}

fn placed(path: &str) -> (Template, Placement) {
    let (template, subckt) = setup(path);
    let placement = place::place(&subckt, &template, &[]).unwrap();
    (template, placement)
}

fn runs(placement: &Placement, polarity: Polarity) -> usize {
    placement.runs.iter().filter(|run| run.polarity == polarity).count()
}

// ---------------------------------------------------------------- chains

#[test]
fn nand2_is_one_n_chain_and_one_p_chain() {
    let (_, placement) = placed("cells/nand2_1.spice");
    assert_eq!(runs(&placement, Polarity::N), 1);
    assert_eq!(runs(&placement, Polarity::P), 1);
    assert_eq!(placement.breaks, 0);
    assert_eq!(placement.search, Search::Exhaustive);
}

#[test]
fn nand2_series_node_has_no_contact() {
    let (_, placement) = placed("cells/nand2_1.spice");
    assert!(placement.contacts.iter().all(|contact| contact.net != "n1"), "{:?}", placement.contacts);
    let n_contacts = placement.contacts.iter().filter(|contact| contact.polarity == Polarity::N).count();
    let p_contacts = placement.contacts.iter().filter(|contact| contact.polarity == Polarity::P).count();
    assert_eq!((n_contacts, p_contacts), (2, 3));
}

#[test]
fn star_without_common_path_takes_the_least_breaks() {
    let (template, subckt) = setup("tests/cases/place_star.spice");
    let placement = place::place(&subckt, &template, &[]).unwrap();
    // The P side is a star of three fingers on VDD, so it needs two runs at least
    assert_eq!(placement.breaks, 1);
    assert_eq!(runs(&placement, Polarity::N), 1);
    assert_eq!(runs(&placement, Polarity::P), 2);

    // The netlist's own order breaks both sides
    let fingers = place::fingers(&subckt, &template).unwrap();
    let pairs = place::pairs(&fingers);
    let naive = place::score(&pairs, &subckt, Pitches::from_template(&template), &[0, 1, 2]);
    assert_eq!(naive.breaks, 2);
}

fn arrangement(order: Vec<usize>, breaks: usize, extent: i64) -> Arrangement {
    let flips = vec![(0, 0); order.len()];
    Arrangement { order, flips, breaks, extent, cut: 0, wire: 0 }
}

#[test]
fn fewest_breaks_ranks_first_in_both_orders() {
    let fewer = arrangement(vec![1, 0], 1, 4000);
    let more = arrangement(vec![0, 1], 2, 3000);
    assert_eq!(place::rank(vec![fewer.clone(), more.clone()]), [fewer.clone(), more.clone()]);
    assert_eq!(place::rank(vec![more.clone(), fewer.clone()]), [fewer, more]);
}

#[test]
fn equal_breaks_rank_the_narrower_first_in_both_orders() {
    let narrow = arrangement(vec![1, 0], 1, 3000);
    let wide = arrangement(vec![0, 1], 1, 3005);
    assert_eq!(place::rank(vec![narrow.clone(), wide.clone()]), [narrow.clone(), wide.clone()]);
    assert_eq!(place::rank(vec![wide.clone(), narrow.clone()]), [narrow, wide]);
}

#[test]
fn no_candidate_ranks_to_nothing() {
    assert!(place::rank(Vec::new()).is_empty());
}

#[test]
fn nine_pairs_use_fixed_seed_restarts() {
    let (_, first) = placed("tests/cases/place_nine_inverters.spice");
    let (_, second) = placed("tests/cases/place_nine_inverters.spice");
    assert_eq!(first.search, Search::Restarts { seed: place::SEED, restarts: place::RESTARTS });
    // Inverters share only a rail, so a run holds two of them at most: five runs a side
    assert_eq!(first.breaks, 8);
    assert_eq!(place::describe(&first), place::describe(&second));
}

// ---------------------------------------------------------------- fingers

#[test]
fn fingers_of_one_device_share_their_diffusion() {
    let (_, placement) = placed("cells/buf_2.spice");
    assert_eq!(placement.breaks, 0);
    assert_eq!(placement.gates.len(), 3);
    let output_n = placement.contacts.iter().filter(|c| c.net == "X" && c.polarity == Polarity::N).count();
    assert_eq!(output_n, 1, "both X fingers drain into one contact");
    for gate in placement.gates.iter().filter(|gate| gate.net == "n1") {
        assert_eq!(gate.n.as_ref().unwrap().width, 750);
        assert_eq!(gate.p.as_ref().unwrap().width, 1800);
    }
}

#[test]
fn a_finger_wider_than_its_band_is_refused() {
    let (template, subckt) = setup("tests/cases/place_wide_finger.spice");
    let error = place::place(&subckt, &template, &[]).unwrap_err();
    assert!(error.contains("XMP has fingers of 3600 nm, over its band of 2900 nm; raise ng"), "{error}");
}

// ---------------------------------------------------------------- gate pitch

#[test]
fn nand2_gates_sit_at_the_contacted_pitch() {
    let (template, placement) = placed("cells/nand2_1.spice");
    assert_eq!(placement.pitches, [template.contacted_pitch]);
    assert_eq!(template.contacted_pitch, 830);
    assert!(placement.width <= 2400, "nand2_1 is {} nm wide", placement.width);
}

#[test]
fn c_element_gates_sit_at_the_uncontacted_pitch() {
    let (template, placement) = placed("tests/cases/place_c_element.spice");
    assert_eq!(placement.pitches, [template.shared_pitch]);
    assert_eq!(template.shared_pitch, 700);
    assert!(placement.contacts.iter().all(|contact| contact.net != "nx" && contact.net != "px"));
}

// ---------------------------------------------------------------- placements after the first

#[test]
fn placements_come_best_first_and_each_once() {
    let (template, subckt) = setup("tests/cases/route_wide_stack.spice");
    let all = place::placements(&subckt, &template, &[], place::PLACEMENTS).unwrap();
    assert_eq!(all.len(), place::PLACEMENTS);
    assert_eq!(place::describe(&all[0]), place::describe(&place::place(&subckt, &template, &[]).unwrap()));
    let signatures: std::collections::BTreeSet<Vec<String>> = all.iter().map(place::signature).collect();
    assert_eq!(signatures.len(), all.len());
    let breaks: Vec<usize> = all.iter().map(|placement| placement.breaks).collect();
    assert!(breaks.windows(2).all(|pair| pair[0] <= pair[1]), "{breaks:?}");
}

#[test]
fn a_limit_of_two_gives_the_first_two() {
    let (template, subckt) = setup("tests/cases/route_wide_stack.spice");
    let all = place::placements(&subckt, &template, &[], place::PLACEMENTS).unwrap();
    let two = place::placements(&subckt, &template, &[], 2).unwrap();
    assert_eq!(two.iter().map(place::describe).collect::<Vec<_>>(), all[..2].iter().map(place::describe).collect::<Vec<_>>());
}

#[test]
fn a_lone_inverter_has_one_placement() {
    let (template, subckt) = setup("cells/inv_1.spice");
    assert_eq!(place::placements(&subckt, &template, &[], place::PLACEMENTS).unwrap().len(), 1);
}

#[test]
fn a_mirror_image_has_the_same_signature() {
    let (_, placement) = placed("cells/nand2_1.spice");
    let mut mirrored = placement.clone();
    mirrored.gates.reverse();
    for gate in &mut mirrored.gates {
        for finger in [&mut gate.n, &mut gate.p].into_iter().flatten() {
            std::mem::swap(&mut finger.source, &mut finger.drain);
        }
    }
    assert_eq!(place::signature(&mirrored), place::signature(&placement));
    mirrored.gates.swap(0, 1);
    assert_ne!(place::signature(&mirrored), place::signature(&placement));
}

#[test]
fn the_other_pairing_gives_reset_b_other_partners() {
    let (template, subckt) = setup("cells/dfrbp_1.spice");
    let fingers = place::fingers(&subckt, &template).unwrap();
    let partners = |pairs: Vec<place::Pair>| -> Vec<(String, String)> {
        pairs
            .into_iter()
            .filter(|pair| pair.gate == "RESET_B")
            .filter_map(|pair| Some((pair.n?.device, pair.p?.device)))
            .collect()
    };
    assert_eq!(partners(place::pairs(&fingers)), [("XMN5".to_string(), "XMP5".to_string()), ("XMN12".to_string(), "XMP11".to_string())]);
    assert_eq!(partners(place::pairs_reversed(&fingers)), [("XMN5".to_string(), "XMP11".to_string()), ("XMN12".to_string(), "XMP5".to_string())]);
    assert_eq!(place::pairs_reversed(&fingers).len(), place::pairs(&fingers).len());
}

// ---------------------------------------------------------------- a column without a device on one side

/// The gaps of a placement, each less the growth of long gates beside it.
fn base_gaps(path: &str) -> (i64, Vec<i64>) {
    let (template, placement) = placed(path);
    let grow: Vec<i64> = placement.gates.iter().map(|gate| {
        let longest = [&gate.n, &gate.p].into_iter().flatten().map(|finger| finger.length).max().unwrap();
        (longest - template.gate_length).max(0) / 2
    }).collect();
    let gaps = placement.pitches.iter().enumerate().map(|(index, pitch)| pitch - grow[index] - grow[index + 1]).collect();
    (placement.width, gaps)
}

#[test]
fn a_device_clear_of_the_other_columns_poly_takes_the_contacted_pitch() {
    // N band 1.5 um less half a gate and Gat.d: 1.205 um; P band 2.9 um: 2.605 um
    let rules = Rules::from_pdk_root().unwrap();
    let pitches = Pitches::from_template(&Template::derive(&rules).unwrap());
    assert_eq!((pitches.clear_n, pitches.clear_p, pitches.open), (1205, 2605, 860));
    for (case, width, gaps) in [
        ("place_open_n_clear", 3840, vec![830, 830, 830]),
        ("place_open_n_past", 4320, vec![830, 860, 830]),
        ("place_open_p_clear", 3840, vec![830, 830, 830]),
        ("place_open_p_past", 4320, vec![830, 860, 830]),
    ] {
        assert_eq!(base_gaps(&format!("tests/cases/{case}.spice")), (width, gaps), "{case}");
    }
}

#[test]
fn a_longer_gate_of_the_cell_narrows_what_is_clear() {
    // 0.55 um PMOS gates reach 0.05 um further, so 1.155 um of NMOS is the most that is clear
    assert_eq!(base_gaps("tests/cases/place_open_long_clear.spice").1, [830, 830, 830]);
    assert_eq!(base_gaps("tests/cases/place_open_long_past.spice").1, [830, 860, 830]);
    assert_eq!(base_gaps("cells/nor2_1.spice"), (3840, vec![830, 830, 830]));
}
