// ============================================================================
// leakage.rs : held and combinational leakage runs at the typical corner
// ============================================================================

mod common;

use std::path::{Path, PathBuf};

use common::{project, Scratch};
use detox::corner;
use detox::leakage::{self, Cell, Sequence, State};
use detox::spice::Session;

fn session(scratch: &Scratch) -> Session {
    let corners = corner::read(&project().join(corner::LIMITS)).unwrap();
    let typical = corner::select(&corners, &["typ".to_string()]).unwrap();
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()));
    Session::new(&scratch.folder, &typical[0], &pdk_root).unwrap()
}

fn case(name: &str) -> PathBuf {
    project().join("tests/cases").join(name)
}

fn levels(pins: &[(&str, bool)]) -> Vec<(String, bool)> {
    pins.iter().map(|(pin, high)| (pin.to_string(), *high)).collect()
}

fn decks(folder: &Path) -> usize {
    std::fs::read_dir(folder).unwrap().filter(|entry| entry.as_ref().unwrap().path().extension().is_some_and(|ext| ext == "sp")).count()
}

// ---------------------------------------------------------------- held states

/// The bench's write of Q=1: reset to 2 ns, D high, one CLK pulse from 5 ns.
fn bench_write(vdd: f64) -> Sequence {
    Sequence {
        state: State { inputs: levels(&[("CLK", false), ("D", true), ("RB", true)]), outputs: levels(&[("Q", true)]) },
        waves: vec![
            ("CLK".to_string(), vec![(0.0, 0.0), (5e-9, 0.0), (5.1e-9, vdd), (10e-9, vdd), (10.1e-9, 0.0)]),
            ("D".to_string(), vec![(0.0, vdd)]),
            ("RB".to_string(), vec![(0.0, 0.0), (2e-9, 0.0), (2.1e-9, vdd)]),
        ],
        stop: 20e-9,
    }
}

fn bench_flip_flop(scratch: &Scratch) -> (Session, leakage::Held) {
    let mut session = session(scratch);
    let cell = Cell::read(&case("leak_bench_ff.spice"), "detox_bench_ff", &["CLK", "D", "RB"], &["Q"]).unwrap();
    let storage = leakage::storage(&std::fs::read_to_string(case("leak_bench_ff.func")).unwrap(), "leak_bench_ff.func").unwrap();
    let sequence = bench_write(session.corner.vdd);
    let held = leakage::held(&mut session, &cell, &sequence, &storage).unwrap();
    (session, held)
}

#[test]
fn a_latch_with_no_way_to_set_it_fails_the_storage_check() {
    let scratch = Scratch::new("leakage", "latch");
    let mut session = session(&scratch);
    let cell = Cell::read(&case("leak_latch_no_set.spice"), "detox_latch_no_set", &[], &["Q"]).unwrap();
    let sequence = Sequence { state: State { inputs: vec![], outputs: vec![] }, waves: vec![], stop: 2e-9 };
    let message = leakage::held(&mut session, &cell, &sequence, &["Q".to_string(), "qb".to_string()]).unwrap_err();
    assert!(message.contains("storage node Q ends at") && message.contains("so the sequence does not set it"), "{message}");
    assert_eq!(session.runs, 2);
}

#[test]
fn a_storage_node_held_mid_rail_by_a_fight_fails_at_the_operating_point() {
    let scratch = Scratch::new("leakage", "fight");
    let mut session = session(&scratch);
    let vdd = session.corner.vdd;
    let cell = Cell::read(&case("leak_latch_fight.spice"), "detox_latch_fight", &["R", "E"], &["Q"]).unwrap();
    let sequence = Sequence {
        state: State { inputs: levels(&[("R", false), ("E", true)]), outputs: vec![] },
        waves: vec![
            ("R".to_string(), vec![(0.0, vdd), (0.5e-9, vdd), (0.6e-9, 0.0)]),
            ("E".to_string(), vec![(0.0, 0.0), (1e-9, 0.0), (1.1e-9, vdd)]),
        ],
        stop: 2e-9,
    };
    let message = leakage::held(&mut session, &cell, &sequence, &["Q".to_string(), "qb".to_string()]).unwrap_err();
    assert!(message.contains("_hold: storage node Q at 2.5") && message.contains("between 10% and 90% of vdd"), "{message}");
    assert_eq!(session.runs, 3);
}

#[test]
fn the_bench_flip_flop_holds_q_with_its_stack_nodes_mid_rail() {
    let scratch = Scratch::new("leakage", "bench");
    let (session, held) = bench_flip_flop(&scratch);
    let vdd = session.corner.vdd;
    let mid: Vec<&(String, f64)> = held.voltages.iter().filter(|(_, volts)| !leakage::at_rail(*volts, vdd)).collect();
    let names: Vec<&str> = mid.iter().map(|(node, _)| node.as_str()).collect();
    assert!(names.contains(&"p1") && names.contains(&"p4"), "mid-rail nodes {mid:?}");
    assert!(mid.iter().all(|(node, _)| ["p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4", "n2r", "n4r"].contains(&node.as_str())), "{mid:?}");
    assert!(held.leakage > 0.0 && held.leakage < 0.1, "{} nW", held.leakage);
    assert_eq!(session.runs, 3);
}

#[test]
fn the_end_of_the_writing_transient_differs_from_the_dc_reading() {
    let scratch = Scratch::new("leakage", "tails");
    let (_, held) = bench_flip_flop(&scratch);
    assert!(
        held.transient_end > 10.0 * held.leakage,
        "transient end {:.6} nW against {:.6} nW at DC",
        held.transient_end,
        held.leakage
    );
}

#[test]
fn a_state_whose_output_is_not_reached_fails() {
    let scratch = Scratch::new("leakage", "unreached");
    let mut session = session(&scratch);
    let cell = Cell::read(&project().join("cells/dfrbp_1.spice"), "detox_dfrbp_1", &["CLK", "D", "RESET_B"], &["Q", "Q_N"]).unwrap();
    let storage = leakage::storage(&std::fs::read_to_string(project().join("cells/dfrbp_1.func")).unwrap(), "dfrbp_1.func").unwrap();
    let state = State { inputs: levels(&[("CLK", false), ("D", true), ("RESET_B", true)]), outputs: levels(&[("Q", false), ("Q_N", true)]) };
    let mut sequence = leakage::dfrbp_1_sequence(&state, session.corner.vdd).unwrap();
    sequence.state.outputs = levels(&[("Q", true), ("Q_N", false)]);
    let message = leakage::held(&mut session, &cell, &sequence, &storage).unwrap_err();
    assert!(message.contains("output Q at") && message.contains("_write, not at its expected level 1"), "{message}");
    assert_eq!(session.runs, 1);
}

#[test]
fn dfrbp_1_holds_a_reset_state_and_a_clocked_state() {
    let scratch = Scratch::new("leakage", "dfrbp");
    let mut session = session(&scratch);
    let cell = Cell::read(&project().join("cells/dfrbp_1.spice"), "detox_dfrbp_1", &["CLK", "D", "RESET_B"], &["Q", "Q_N"]).unwrap();
    let storage = leakage::storage(&std::fs::read_to_string(project().join("cells/dfrbp_1.func")).unwrap(), "dfrbp_1.func").unwrap();
    let wanted = ["!CLK&D&!RESET_B&!Q&Q_N", "CLK&!D&RESET_B&Q&!Q_N"];
    for state in leakage::dfrbp_1_states().iter().filter(|state| wanted.contains(&state.when().as_str())) {
        let sequence = leakage::dfrbp_1_sequence(state, session.corner.vdd).unwrap();
        let held = leakage::held(&mut session, &cell, &sequence, &storage).unwrap_or_else(|error| panic!("{}: {error}", state.when()));
        assert!(held.leakage > 0.0 && held.leakage < 1.0, "{}: {} nW", state.when(), held.leakage);
    }
    assert_eq!(session.runs, 6);
}

// ---------------------------------------------------------------- deck faults

#[test]
fn a_deck_with_an_open_input_is_refused_before_ngspice_runs() {
    let scratch = Scratch::new("leakage", "open");
    let mut session = session(&scratch);
    let cell = Cell::read(&project().join("cells/nand2_1.spice"), "detox_nand2_1", &["A", "B"], &["Y"]).unwrap();
    let state = State { inputs: levels(&[("A", true)]), outputs: vec![] };
    let message = leakage::combinational(&mut session, &cell, &state).unwrap_err();
    assert!(message.contains("input B (net b) is driven by no source"), "{message}");
    assert_eq!((session.runs, decks(&session.folder)), (0, 0));
}

#[test]
fn an_operating_point_with_a_floating_node_fails_by_its_log() {
    let scratch = Scratch::new("leakage", "floating");
    let mut session = session(&scratch);
    let cell = Cell::read(&case("leak_floating_node.spice"), "detox_floating_node", &["A"], &["Y"]).unwrap();
    let state = State { inputs: levels(&[("A", false)]), outputs: vec![] };
    let message = leakage::combinational(&mut session, &cell, &state).unwrap_err();
    assert!(message.contains("leak_floating_node_A0.log: "), "{message}");
    assert_eq!(session.runs, 1);
}

#[test]
fn a_missing_or_cut_off_netlist_an_unplaced_port_and_an_unknown_storage_node_are_refused() {
    let cut = Cell::read(&case("leak_cut_off.spice"), "detox_cut_off", &["A"], &["Y"]).unwrap_err();
    assert!(cut.contains("has no .ends"), "{cut}");
    assert!(Cell::read(&case("leak_nokit.spice"), "detox_nokit", &["A"], &["Y"]).unwrap_err().contains("cannot read"));
    let inverter = project().join("cells/inv_1.spice");
    let unknown = Cell::read(&inverter, "detox_inv_1", &["A", "B"], &["Y"]).unwrap_err();
    assert!(unknown.contains("detox_inv_1 has no port B"), "{unknown}");
    let forgotten = Cell::read(&inverter, "detox_inv_1", &[], &["Y"]).unwrap_err();
    assert!(forgotten.contains("port A of detox_inv_1 is given as neither input nor output"), "{forgotten}");
    assert!(Cell::read(&inverter, "detox_inv_1", &["A"], &["Y", "A"]).unwrap_err().contains("more than one direction"));

    let scratch = Scratch::new("leakage", "unknown");
    let mut session = session(&scratch);
    let cell = Cell::read(&project().join("cells/dfrbp_1.spice"), "detox_dfrbp_1", &["CLK", "D", "RESET_B"], &["Q", "Q_N"]).unwrap();
    let state = &leakage::dfrbp_1_states()[0];
    let sequence = leakage::dfrbp_1_sequence(state, session.corner.vdd).unwrap();
    let message = leakage::held(&mut session, &cell, &sequence, &["m1".to_string(), "m9".to_string()]).unwrap_err();
    assert!(message.contains("storage node m9 is not a node of the netlist"), "{message}");
    assert!(leakage::held(&mut session, &cell, &sequence, &[]).unwrap_err().contains("needs its storage nodes"));
    assert_eq!((session.runs, decks(&session.folder)), (0, 0));
}

// ---------------------------------------------------------------- hand calculation

/// In each state of an inverter one device is off with vdd across it and
/// the other is on with no voltage across it, so the state's leakage is
/// the off device's current times vdd. The gate of the on device and the
/// junctions at its rail carry no current, so the two figures may differ by
/// 5% at most. That is well inside the factor of 2 to be caught, and the
/// NMOS and PMOS figures lie a factor of 4.5 apart at the typical corner, so
/// a swapped input level fails too. The single devices are written as the
/// cell's netlist writes them, because pre_layout=0 (which Magic's netlist
/// sets) halves the PMOS off current through its gate overlap.
#[test]
fn the_inverter_leakage_is_the_off_current_of_one_device_times_vdd() {
    let scratch = Scratch::new("leakage", "hand");
    let mut session = session(&scratch);
    let vdd = session.corner.vdd;
    let cell = Cell::read(&project().join("cells/inv_1.spice"), "detox_inv_1", &["A"], &["Y"]).unwrap();
    let devices = [(false, "nmos", "xoff d 0 0 0 sg13_hv_nmos w=0.75u l=0.45u ng=1"), (true, "pmos", "xoff 0 d d d sg13_hv_pmos w=1.8u l=0.45u ng=1")];
    for (high, kind, device) in devices {
        let state = State { inputs: levels(&[("A", high)]), outputs: levels(&[("Y", !high)]) };
        let leakage = leakage::combinational(&mut session, &cell, &state).unwrap();
        let deck = format!("{}\nvd d 0 dc {vdd}\n{device}\n.control\nop\nlet ioff = -i(vd)\nprint ioff\n.endc\n", leakage::OPTIONS);
        let log = session.run(&format!("{kind}_off"), &deck, 1).unwrap();
        let line = log.lines().find(|line| line.starts_with("ioff = ")).expect("ioff in the log");
        let off: f64 = line["ioff = ".len()..].trim().parse().unwrap();
        let hand = off * vdd * 1e9;
        let ratio = leakage / hand;
        assert!((0.95..=1.05).contains(&ratio), "inv_1 at A={} {leakage:.6} nW against {hand:.6} nW from the {kind} off current {off:e} A", u8::from(high));
    }
    assert_eq!(session.runs, 4);
}

// ---------------------------------------------------------------- printed values

#[test]
fn printed_values_are_read_from_the_log() {
    let log = std::fs::read_to_string(case("leak_log_good.txt")).unwrap();
    let values = leakage::printed(&log, "leak_log_good.txt").unwrap();
    assert_eq!(values["lkn0"], 3.9277821324e-10);
    assert_eq!(values.len(), 3);
}

#[test]
fn printed_nan_is_refused() {
    let log = std::fs::read_to_string(case("leak_log_nan.txt")).unwrap();
    assert_eq!(leakage::printed(&log, "leak_log_nan.txt").unwrap_err(), "leak_log_nan.txt:14: garbled value of lkn0: nan");
}

#[test]
fn printed_inf_is_refused() {
    let log = std::fs::read_to_string(case("leak_log_inf.txt")).unwrap();
    assert_eq!(leakage::printed(&log, "leak_log_inf.txt").unwrap_err(), "leak_log_inf.txt:13: garbled value of lkp1: inf");
}
