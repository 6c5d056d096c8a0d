// ============================================================================
// clamp.rs : clamp_rc trigger resistor and capacitor against hand values
// ============================================================================

mod common;

use std::path::PathBuf;

use common::{project, Scratch};
use detox::corner;
use detox::spice::Session;

const DIE_LIMITS: &str = "signoff/die.limits.toml";

// ---------------------------------------------------------------- kit constants
// rppd subcircuit and r3_cmc model
const RPPD_WIDTH_OFFSET: f64 = 0.006e-6;
const RPPD_MODEL_XW: f64 = 0.006e-6;
const RPPD_END_OHM_M: f64 = 35e-6;
const RPPD_TC1: f64 = 170e-6;
const RPPD_TC2: f64 = 0.4e-6;
const RPPD_END_TC1: f64 = -950e-6;
const MODEL_TNOM: f64 = 27.0;

// cap_cmim edge capacitance
const CMIM_EDGE_F_PER_UM: f64 = 40e-18;

/// Sheet resistance (ohm/sq) and area capacitance (F/um2) of each of the
/// kit's resistor and capacitor corners.
fn passives(res: &str, cap: &str) -> (f64, f64) {
    let sheet = match res {
        "typ" => 260.0,
        "bcs" => 234.0,
        "wcs" => 286.0,
        other => panic!("no rppd sheet resistance for res {other}"),
    };
    let area = match cap {
        "typ" => 1.5e-15,
        "bcs" => 0.9 * 1.5e-15,
        "wcs" => 1.1 * 1.5e-15,
        other => panic!("no cmim area capacitance for cap {other}"),
    };
    (sheet, area)
}

/// One rppd segment: the body over the width that the subcircuit and the
/// model each widen by 0.006 um, plus an end resistance at each end.
fn rppd_ohm(sheet: f64, width: f64, length: f64, temp: f64) -> f64 {
    let rise = temp - MODEL_TNOM;
    let body = sheet * length / (width + RPPD_WIDTH_OFFSET + RPPD_MODEL_XW) * (1.0 + RPPD_TC1 * rise + RPPD_TC2 * rise * rise);
    let ends = 2.0 * RPPD_END_OHM_M / width * (1.0 + RPPD_END_TC1 * rise);
    body + ends
}

fn cmim_farad(area: f64, width_um: f64, length_um: f64) -> f64 {
    area * width_um * length_um + CMIM_EDGE_F_PER_UM * 2.0 * (width_um + length_um)
}

fn session(scratch: &Scratch, short: &str) -> Session {
    let corners = corner::read(&project().join(DIE_LIMITS)).unwrap();
    let chosen = corner::select(&corners, &[short.to_string()]).unwrap();
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()));
    Session::new(&scratch.folder, &chosen[0], &pdk_root).unwrap()
}

fn value(log: &str, name: &str) -> f64 {
    let prefix = format!("{name} = ");
    let line = log.lines().find(|line| line.starts_with(&prefix)).unwrap_or_else(|| panic!("no {name} in the log"));
    line[prefix.len()..].trim().parse().unwrap_or_else(|_| panic!("garbled {name}: {line}"))
}

// ---------------------------------------------------------------- passives
/// A clamp segment, a short segment where the ends weigh 6%, and the
/// trigger capacitor, at the typical corner and at the fast corner with
/// best-case resistors and capacitors at -40 C. A 10% sheet or capacitance
/// corner, a lost end resistance or a missing temperature term each fail.
#[test]
fn rppd_and_cmim_match_the_kit_constants_at_typical_and_best_case() {
    let deck = "vlong long 0 1\nxlong long 0 0 rppd w=0.5u l=48u\n\
                vshort short 0 1\nxshort short 0 0 rppd w=0.5u l=4u\n\
                vcap top 0 dc 0 ac 1\nxcap top 0 cap_cmim w=62u l=50u\n\
                .control\nop\nlet long_ohm = 1 / -i(vlong)\nlet short_ohm = 1 / -i(vshort)\n\
                echo \"long_ohm = $&long_ohm\"\necho \"short_ohm = $&short_ohm\"\n\
                ac lin 1 1k 1k\nlet cap_farad = -imag(i(vcap)) / (2 * pi * 1e3)\necho \"cap_farad = $&cap_farad\"\n.endc\n";
    for short in ["typ", "fast"] {
        let scratch = Scratch::new("clamp", short);
        let mut session = session(&scratch, short);
        let (sheet, area) = passives(&session.corner.res, &session.corner.cap);
        let temp = session.corner.temp;
        let log = session.run("passives", deck, 2).unwrap();
        let cases = [
            ("long_ohm", rppd_ohm(sheet, 0.5e-6, 48e-6, temp)),
            ("short_ohm", rppd_ohm(sheet, 0.5e-6, 4e-6, temp)),
            ("cap_farad", cmim_farad(area, 62.0, 50.0)),
        ];
        for (name, hand) in cases {
            let simulated = value(&log, name);
            let error = simulated / hand - 1.0;
            assert!(error.abs() < 0.002, "{short}: {name} {simulated:.6e} against {hand:.6e} by hand ({:+.3}%)", 100.0 * error);
        }
    }
}

/// The hand formula itself: a best-case sheet, a lost end or one width
/// offset fewer moves a clamp segment by more than the tolerance above.
#[test]
fn the_hand_formula_tells_the_corners_and_terms_apart() {
    let typical = rppd_ohm(260.0, 0.5e-6, 48e-6, 27.0);
    assert!((typical - 24515.0).abs() < 0.5, "{typical}");
    assert!(rppd_ohm(234.0, 0.5e-6, 48e-6, 27.0) / typical < 0.99);
    let short = rppd_ohm(260.0, 0.5e-6, 4e-6, 27.0);
    assert!((short - 140.0) / short > 0.06);
    let one_offset = 260.0 * 48e-6 / (0.5e-6 + RPPD_WIDTH_OFFSET) + 2.0 * RPPD_END_OHM_M / 0.5e-6;
    assert!(one_offset / typical - 1.0 > 0.01, "{one_offset}");
    assert!(cmim_farad(0.9 * 1.5e-15, 62.0, 50.0) / cmim_farad(1.5e-15, 62.0, 50.0) < 0.91);
}
