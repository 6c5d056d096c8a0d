// ============================================================================
// clock_energy.rs : clock energy of the Liberty against its bench
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;

use common::{project, python, Scratch};

// ---------------------------------------------------------------- helpers

fn case(name: &str) -> PathBuf {
    project().join("tests").join("cases").join(name)
}

fn report(lib: &Path, bench: &Path, out: &Path) -> Output {
    Command::new(python())
        .arg(project().join("scripts").join("clock_energy.py"))
        .args(["--lib".as_ref(), lib.as_os_str(), "--bench".as_ref(), bench.as_os_str(), "--out".as_ref(), out.as_os_str()])
        .output()
        .unwrap_or_else(|error| panic!("cannot run {} clock_energy.py: {error}", python()))
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

fn passes(scratch: &Scratch, lib: &Path, bench: &Path) -> String {
    let out = scratch.path("report.csv");
    let output = report(lib, bench, &out);
    assert_eq!(output.status.code(), Some(0), "stdout:\n{}\nstderr:\n{}", text(&output.stdout), text(&output.stderr));
    fs::read_to_string(out).unwrap()
}

fn fails(scratch: &Scratch, lib: &Path, bench: &Path, says: &str) {
    let output = report(lib, bench, &scratch.path("report.csv"));
    let message = text(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "stdout:\n{}\nstderr:\n{message}", text(&output.stdout));
    assert!(message.contains(says), "no {says:?} in stderr:\n{message}");
}

// The case bench with some figures replaced, in the scratch folder
fn bench_with(scratch: &Scratch, changes: &[(&str, &str)]) -> PathBuf {
    let mut lines: Vec<String> = fs::read_to_string(case("clock_energy_bench.csv")).unwrap().lines().map(str::to_string).collect();
    for (name, value) in changes {
        let line = lines.iter_mut().find(|line| line.starts_with(&format!("{name},"))).unwrap_or_else(|| panic!("no {name} in the case bench"));
        *line = format!("{name},{value}");
    }
    scratch.write("bench.csv", &(lines.join("\n") + "\n"))
}

fn lib_with(scratch: &Scratch, from: &str, to: &str) -> PathBuf {
    let original = fs::read_to_string(case("clock_energy.lib")).unwrap();
    assert!(original.contains(from), "no {from:?} in clock_energy.lib");
    scratch.write("case.lib", &original.replacen(from, to, 1))
}

// ---------------------------------------------------------------- agreement

#[test]
fn agreeing_figures_pass_with_every_row_written() {
    let scratch = Scratch::new("clock_energy", "agree");
    let written = passes(&scratch, &case("clock_energy.lib"), &case("clock_energy_bench.csv"));
    for row in ["clock_rise,0.160000,0.160000,+0.00", "clock_fall,0.220000,0.220000,+0.00", "q_rise_with_clock,0.460000,0.460000,+0.00", "q_fall_with_clock,0.410000,0.410000,+0.00"] {
        assert!(written.contains(row), "no {row} in\n{written}");
    }
}

#[test]
fn a_clock_rise_just_past_five_percent_fails_on_either_side() {
    // The clock's rise is the mean of e3 and e7 (0.16 pJ in the Liberty)
    let scratch = Scratch::new("clock_energy", "limit");
    let lib = case("clock_energy.lib");
    for (mean, verdict) in [(0.16 / 1.051, false), (0.16 / 1.049, true), (0.16 / 0.949, false), (0.16 / 0.951, true)] {
        let e3 = format!("{}", mean + 0.01);
        let e7 = format!("{}", mean - 0.01);
        // The CLK to Q edges carry the clock's rise, so they move with it
        let e1 = format!("{}", 0.30 + mean + 0.08712);
        let e5 = format!("{}", 0.25 + mean + 0.08712);
        let bench = bench_with(&scratch, &[("e3_pj", &e3), ("e7_pj", &e7), ("e1_pj", &e1), ("e5_pj", &e5)]);
        if verdict {
            passes(&scratch, &lib, &bench);
        } else {
            fails(&scratch, &lib, &bench, "clock_rise differs by");
        }
    }
}

#[test]
fn swapped_clock_edges_fail() {
    let scratch = Scratch::new("clock_energy", "swapped");
    let bench = bench_with(&scratch, &[("e3_pj", "0.21"), ("e7_pj", "0.23"), ("e4_pj", "0.17"), ("e8_pj", "0.15")]);
    fails(&scratch, &case("clock_energy.lib"), &bench, "clock_rise differs by -27.3%, over 5%; clock_fall differs by +37.5%");
}

#[test]
fn a_clock_to_q_energy_off_by_two_fails() {
    // The Liberty's CLK to Q rise of 0.30 pJ doubled in the bench
    let scratch = Scratch::new("clock_energy", "double");
    let bench = bench_with(&scratch, &[("e1_pj", "0.84712")]);
    fails(&scratch, &case("clock_energy.lib"), &bench, "q_rise_with_clock differs by -39.5%");
}

#[test]
fn a_clock_to_q_energy_that_keeps_the_clock_fails() {
    // A Liberty whose arc still holds the clock's 0.16 pJ, counted twice once the pin adds it
    let scratch = Scratch::new("clock_energy", "twice");
    let lib = lib_with(&scratch, "values (\"0.28, 0.29, 0.31\", \"0.29, 0.30, 0.32\", \"0.31, 0.32, 0.34\");", "values (\"0.44, 0.45, 0.47\", \"0.45, 0.46, 0.48\", \"0.47, 0.48, 0.50\");");
    fails(&scratch, &lib, &case("clock_energy_bench.csv"), "q_rise_with_clock differs by +34.8%");
}

// ---------------------------------------------------------------- refusals

#[test]
fn non_numbers_in_the_bench_fail() {
    let scratch = Scratch::new("clock_energy", "nan");
    for value in ["nan", "NaN", "inf", "-inf", "0.16x", ""] {
        let bench = bench_with(&scratch, &[("e3_pj", value)]);
        fails(&scratch, &case("clock_energy.lib"), &bench, "e3_pj");
    }
}

#[test]
fn a_missing_garbled_or_incomplete_bench_fails() {
    let scratch = Scratch::new("clock_energy", "garbled");
    let lib = case("clock_energy.lib");
    fails(&scratch, &lib, &scratch.path("absent.csv"), "absent.csv");
    let original = fs::read_to_string(case("clock_energy_bench.csv")).unwrap();
    let three = scratch.write("three.csv", &original.replace("e2_pj,0.2", "e2_pj,0.2,0.3"));
    fails(&scratch, &lib, &three, "3 values, not 2");
    let short = scratch.write("short.csv", &original.replace("e8_pj,0.23\n", ""));
    fails(&scratch, &lib, &short, "no e8_pj");
    let twice = scratch.write("twice.csv", &(original.clone() + "e8_pj,0.23\n"));
    fails(&scratch, &lib, &twice, "e8_pj a second time");
    let header = scratch.write("header.csv", &original.replace("figure,value", "name,value"));
    fails(&scratch, &lib, &header, "the header is not figure,value");
}

#[test]
fn a_q_that_does_not_move_as_the_bench_expects_fails() {
    let scratch = Scratch::new("clock_energy", "levels");
    let lib = case("clock_energy.lib");
    fails(&scratch, &lib, &bench_with(&scratch, &[("q_after_e1_v", "2.9")]), "q_after_e1_v is 2.9 V, not above 2.97 V");
    fails(&scratch, &lib, &bench_with(&scratch, &[("q_max_e6_e8_v", "0.34")]), "q_max_e6_e8_v is 0.34 V, not below 0.33 V");
    passes(&scratch, &lib, &bench_with(&scratch, &[("q_max_e6_e8_v", "0.32")]));
}

#[test]
fn a_liberty_without_clock_power_fails() {
    let scratch = Scratch::new("clock_energy", "liberty");
    let bench = case("clock_energy_bench.csv");
    let without = lib_with(&scratch, "      clock : true;\n      capacitance : 0.005;\n      internal_power () {", "      clock : true;\n      capacitance : 0.005;\n      internal_power () {\n        when : \"D\";");
    fails(&scratch, &without, &bench, "0 internal_power groups, not one");
    let no_fall = lib_with(&scratch, "        fall_power (energy_3) {\n          index_1 (\"0.05, 0.1, 0.2\");\n          values (\"0.21, 0.22, 0.24\");\n        }\n", "");
    fails(&scratch, &no_fall, &bench, "has no fall_power (the clock pin)");
    fails(&scratch, &lib_with(&scratch, "nom_voltage : 3.3;", ""), &bench, "no positive nom_voltage");
    fails(&scratch, &lib_with(&scratch, "cell (detox_dfrbp_1)", "cell (detox_dfrbp_2)"), &bench, "no cell detox_dfrbp_1");
}
