// ============================================================================
// spice.rs : ngspice data, node voltages and refused decks
// ============================================================================

mod common;

use std::path::{Path, PathBuf};

use common::{project, Scratch};
use detox::spice::{Data, Session};
use detox::{bench, corner, fo4};

fn case(name: &str) -> PathBuf {
    project().join("tests/cases").join(name)
}

fn read(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap_or_else(|error| panic!("cannot read {name}: {error}"))
}

fn session(scratch: &Scratch) -> Session {
    let corners = corner::read(&project().join(corner::LIMITS)).unwrap();
    let typical = corner::select(&corners, &["typ".to_string()]).unwrap();
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()));
    Session::new(&scratch.folder, &typical[0], &pdk_root).unwrap()
}

// ---------------------------------------------------------------- simulation data

#[test]
fn simulation_data_is_read() {
    let data = Data::read(&case("spice_data_good.txt")).unwrap();
    assert_eq!(data.rows.len(), 4);
    assert_eq!(data.column("v(x)").unwrap()[2], 3.2999999998);
}

#[test]
fn simulation_data_with_nan_is_refused() {
    let message = Data::read(&case("spice_data_nan.txt")).unwrap_err();
    assert!(message.contains("spice_data_nan.txt:4: garbled simulation data"), "{message}");
}

#[test]
fn simulation_data_with_inf_is_refused() {
    let message = Data::read(&case("spice_data_inf.txt")).unwrap_err();
    assert!(message.contains("spice_data_inf.txt:3: garbled simulation data"), "{message}");
}

// ---------------------------------------------------------------- node voltages

fn outputs() -> Vec<String> {
    vec!["Q".to_string(), "Q_N".to_string()]
}

#[test]
fn node_voltages_give_the_nodesets_of_the_cell() {
    let lines = bench::nodesets(&read("bench_nodes_good.txt"), "bench_nodes_good.txt", &outputs()).unwrap();
    assert!(lines.contains(&".nodeset v(xdut.m2)=3.29992".to_string()), "{lines:?}");
    assert!(lines.contains(&".nodeset v(q)=3.29995".to_string()), "{lines:?}");
    assert!(!lines.iter().any(|line| line.contains("v(clk)")), "{lines:?}");
}

#[test]
fn node_voltage_of_nan_is_refused() {
    let message = bench::nodesets(&read("bench_nodes_nan.txt"), "bench_nodes_nan.txt", &outputs()).unwrap_err();
    assert_eq!(message, "bench_nodes_nan.txt:6: v(xdut.m2) = nan is not a voltage");
}

#[test]
fn garbled_node_voltage_is_refused() {
    let message = bench::nodesets(&read("bench_nodes_garbled.txt"), "bench_nodes_garbled.txt", &outputs()).unwrap_err();
    assert_eq!(message, "bench_nodes_garbled.txt:21: v(q) = 3.3O is not a voltage");
}

// ---------------------------------------------------------------- refused decks

/// Runs the FO4 chain on a netlist case, which ngspice must refuse.
fn refusal(test: &str, name: &str) -> String {
    let scratch = Scratch::new("spice", test);
    let mut session = session(&scratch);
    let message = fo4::run(&mut session, &case(name)).expect_err("ngspice must refuse the case");
    let log = scratch.path("char").join(&session.corner.name).join("fo4_chain.log");
    assert!(message.contains(&log.canonicalize().unwrap().display().to_string()), "no log in {message}");
    message
}

#[test]
fn width_that_is_not_a_number_names_the_netlist() {
    let message = refusal("bad_width", "spice_bad_width.spice");
    let netlist = case("spice_bad_width.spice").canonicalize().unwrap();
    assert!(message.contains(&format!("ngspice refuses {}:4 (Undefined parameter [abc])", netlist.display())), "{message}");
}

#[test]
fn garbled_capacitance_names_the_netlist() {
    let message = refusal("garbled_cap", "spice_garbled_cap.spice");
    let netlist = case("spice_garbled_cap.spice").canonicalize().unwrap();
    assert!(message.contains(&format!("ngspice refuses {}:9 (unknown parameter (x2.117e)", netlist.display())), "{message}");
}

#[test]
fn refusal_outside_the_inputs_names_every_input() {
    let inputs = vec![Path::new("/nokit/inv.spice").to_path_buf()];
    let log = "Netlist line no. 3:\nUndefined parameter [abc]\n";
    assert_eq!(detox::spice::culprit(log, &inputs, true), "; the deck reads /nokit/inv.spice");
    assert_eq!(detox::spice::culprit("doAnalyses: TRAN:  Timestep too small\n", &inputs, false), "");
}

// ---------------------------------------------------------------- netlist values

#[test]
fn plain_values_are_read_and_partial_ones_refused() {
    for good in ["8.922e-17", "1.8u", "0.612p", "0", ".5", "5.", "1E-3", "2meg", "-1.5e+3", "4.28U"] {
        assert!(detox::spice::plain_value(good), "{good} was refused");
    }
    for bad in ["5,8e-17", "1.2.3f", "5.8e-1O7", "1.8x", "", "nan", "inf", "e5", "1.8um", "abc", ".", "1e", "--1"] {
        assert!(!detox::spice::plain_value(bad), "{bad} was read");
    }
}

#[test]
fn a_value_that_ngspice_would_read_in_part_is_refused_with_its_line() {
    let netlist = case("spice_comma_cap.spice");
    let error = bench::Dut::read("detox_inv_1", &netlist, &["A".to_string()], &["Y".to_string()], 3.3).unwrap_err();
    assert!(error.ends_with("spice_comma_cap.spice:9: Cw4 has the value '2,117e-16', which is not a plain number"), "{error}");
    let error = detox::leakage::Cell::read(&netlist, "detox_inv_1", &["A"], &["Y"]).err().expect("the leakage reader read a comma");
    assert!(error.contains("spice_comma_cap.spice:9: Cw4"), "{error}");
    let width = bench::Dut::read("detox_inv_1", &case("spice_bad_width.spice"), &["A".to_string()], &["Y".to_string()], 3.3).unwrap_err();
    assert!(width.contains("spice_bad_width.spice:4: X1 has the value 'abc'"), "{width}");
    assert!(detox::spice::check_values("Cw0 A VDD\n", "cut").unwrap_err().contains("cut:1: Cw0 has no value"));
}

#[test]
fn the_cell_netlists_hold_plain_values() {
    for entry in std::fs::read_dir(project().join("cells")).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|extension| extension == "spice") {
            let text = std::fs::read_to_string(&path).unwrap();
            detox::spice::check_values(&text, &path.display().to_string()).unwrap();
        }
    }
    detox::spice::check_values(&read("spice_garbled_cap.spice").replace("x2.117e-16", "2.117e-16"), "inv").unwrap();
}

// ---------------------------------------------------------------- echoed figures

#[test]
fn echoed_figures_are_named_by_their_words() {
    let log = "Circuit: x\n@@ energy 2 0.512577\n@@ level q_after_e1 3.3\nnoise\n";
    let figures = detox::spice::echoed(log, "bench.log").unwrap();
    assert_eq!(figures, vec![("energy_2".to_string(), 0.512577), ("level_q_after_e1".to_string(), 3.3)]);
}

#[test]
fn echoed_figures_that_are_not_finite_twice_or_garbled_fail() {
    for (log, says) in [
        ("@@ energy 2 nan\n", "bench.log:1: energy_2 of 'nan' is not a finite number"),
        ("@@ energy 2 inf\n", "energy_2 of 'inf'"),
        ("@@ energy 2 1e999\n", "energy_2 of '1e999'"),
        ("@@ energy 2 0.51x\n", "energy_2 of '0.51x'"),
        ("@@ energy 2 0.5\n@@ energy 2 0.6\n", "bench.log:2: energy_2 is printed twice"),
        ("@@ 0.5\n", "bench.log:1: garbled result line"),
    ] {
        let error = detox::spice::echoed(log, "bench.log").unwrap_err();
        assert!(error.contains(says), "{error}");
    }
}
