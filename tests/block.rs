// -----------------------------------------------------------------------------
// block.rs  Block cell check and figures on small cases
// -----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;

use common::{project, python, Scratch};

// -----------------------------------------------------------------------------
// Helpers
// -----------------------------------------------------------------------------

const TYPICAL: &str = "typ_3p30V_25C";
const SLOW: &str = "slow_3p00V_125C";

fn case(name: &str) -> PathBuf {
    project().join("tests").join("cases").join(name)
}

fn read(path: &Path) -> String {
    fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

fn block(arguments: &[&dyn AsRef<std::ffi::OsStr>]) -> Output {
    let mut command = Command::new(python());
    command.arg(project().join("scripts").join("block.py"));
    for argument in arguments {
        command.arg(argument);
    }
    command
        .output()
        .unwrap_or_else(|error| panic!("cannot run {} block.py: {error}", python()))
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn assert_fails(output: &Output, says: &str) {
    let message = stderr(output);
    assert_eq!(output.status.code(), Some(1), "stderr:\n{message}");
    assert!(message.contains(says), "no {says:?} in stderr:\n{message}");
}

// A case file with each piece of text replaced, written to the scratch folder.
fn edited(scratch: &Scratch, name: &str, edits: &[(&str, &str)]) -> PathBuf {
    let mut text = read(&case(name));
    for (from, to) in edits {
        assert!(text.contains(from), "{name} holds no {from:?}");
        text = text.replacen(from, to, 1);
    }
    scratch.write(name, &text)
}

// A number as Python's general format prints it (304.0 as 304)
fn general(value: &str) -> &str {
    if value.contains('.') {
        value.trim_end_matches('0').trim_end_matches('.')
    } else {
        value
    }
}

fn check(def: &Path, lef: &Path) -> Output {
    block(&[&"check", &"--def", &def, &"--lef", &lef])
}

// The DEF case without the components of one cell, its count lowered to match.
fn without(scratch: &Scratch, cells: &[&str]) -> PathBuf {
    let text = read(&case("block_small_def.txt"));
    let mut removed = 0;
    let mut lines = Vec::new();
    for line in text.lines() {
        if cells.iter().any(|cell| line.contains(&format!(" {cell} "))) {
            removed += 1;
        } else {
            lines.push(line.to_string());
        }
    }
    assert!(removed > 0, "no component of {cells:?}");
    let text = lines.join("\n").replace("COMPONENTS 54 ;", &format!("COMPONENTS {} ;", 54 - removed));
    scratch.write("block_small_def.txt", &text)
}

/// The flow folders of a block: results with the DEF, logs with the metrics,
/// the router and Yosys logs, each from its case unless given.
struct Flow {
    results: PathBuf,
    logs: PathBuf,
}

fn flow(scratch: &Scratch, def: Option<&Path>, metrics: Option<&Path>, route: Option<&Path>) -> Flow {
    let results = scratch.path("results");
    let logs = scratch.path("logs");
    fs::create_dir_all(&results).unwrap();
    fs::create_dir_all(&logs).unwrap();
    let copies = [
        (def.map(Path::to_path_buf).unwrap_or_else(|| case("block_small_def.txt")), results.join("6_final.def")),
        (metrics.map(Path::to_path_buf).unwrap_or_else(|| case("block_report.json")), logs.join("6_report.json")),
        (route.map(Path::to_path_buf).unwrap_or_else(|| case("block_route_log.txt")), logs.join("5_2_route.log")),
        (case("block_yosys_log.txt"), logs.join("1_2_yosys.log")),
    ];
    for (from, to) in copies {
        fs::copy(&from, &to).unwrap_or_else(|error| panic!("cannot copy {}: {error}", from.display()));
    }
    Flow { results, logs }
}

fn report_with(flow: &Flow, sta: &Path, typical: &Path, slow: &Path, out: &Path) -> Output {
    let typical = format!("{TYPICAL}={}", typical.display());
    let slow = format!("{SLOW}={}", slow.display());
    block(&[
        &"report", &"--results", &flow.results, &"--logs", &flow.logs, &"--lef", &case("block_cells.lef"),
        &"--design", &"block", &"--corner", &typical, &"--corner", &slow, &"--sta-output", &sta, &"--out", &out,
    ])
}

fn report(flow: &Flow, sta: &Path, out: &Path) -> Output {
    report_with(flow, sta, &case("block_typ.lib"), &case("block_slow.lib"), out)
}

fn table(output: &Output, out: &Path) -> Vec<String> {
    assert_eq!(output.status.code(), Some(0), "stderr:\n{}", stderr(output));
    read(out).lines().map(str::to_string).collect()
}

fn row<'a>(lines: &'a [String], prefix: &str) -> &'a str {
    let found: Vec<&String> = lines.iter().filter(|line| line.starts_with(prefix)).collect();
    assert_eq!(found.len(), 1, "rows of {prefix} in:\n{}", lines.join("\n"));
    found[0]
}

// The sta case with the two paths of one block in the other order.
fn swapped(scratch: &Scratch, begin: &str) -> PathBuf {
    let text = read(&case("block_sta.txt"));
    let start = text.find(begin).unwrap_or_else(|| panic!("no {begin:?}")) + begin.len();
    let end = start + text[start..].find("\nend\n").expect("no end line") + 1;
    let paths: Vec<&str> = text[start..end].split_inclusive("\n\n\n").collect();
    assert_eq!(paths.len(), 2, "paths of {begin:?}");
    let text = format!("{}{}{}{}", &text[..start], paths[1], paths[0], &text[end..]);
    scratch.write("block_sta.txt", &text)
}

// -----------------------------------------------------------------------------
// Cell check
// -----------------------------------------------------------------------------

#[test]
fn check_passes_with_every_cell() {
    let output = check(&case("block_small_def.txt"), &case("block_cells.lef"));
    assert_eq!(output.status.code(), Some(0), "stderr:\n{}", stderr(&output));
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(
        text.contains("detox_tap 4, detox_inv_1 2, detox_dfrbp_1 1, detox_fill_1 47"),
        "stdout:\n{text}"
    );
}

#[test]
fn check_fails_without_the_first_cell() {
    let scratch = Scratch::new("block", "without_the_first_cell");
    let def = without(&scratch, &["detox_tap"]);
    assert_fails(&check(&def, &case("block_cells.lef")), "no instance of detox_tap of");
}

#[test]
fn check_fails_without_the_last_cell() {
    let scratch = Scratch::new("block", "without_the_last_cell");
    let def = without(&scratch, &["detox_fill_1"]);
    assert_fails(&check(&def, &case("block_cells.lef")), "no instance of detox_fill_1 of");
}

#[test]
fn check_names_every_missing_cell() {
    let scratch = Scratch::new("block", "every_missing_cell");
    let def = without(&scratch, &["detox_tap", "detox_fill_1"]);
    assert_fails(&check(&def, &case("block_cells.lef")), "no instance of detox_tap, detox_fill_1 of");
}

#[test]
fn check_fails_on_a_cell_outside_the_lef() {
    let scratch = Scratch::new("block", "cell_outside_the_lef");
    let def = edited(&scratch, "block_small_def.txt", &[("- u_inv1 detox_inv_1 ", "- u_inv1 detox_nor2_1 ")]);
    assert_fails(&check(&def, &case("block_cells.lef")), "instance u_inv1 is a detox_nor2_1");
}

#[test]
fn check_fails_on_a_garbled_def() {
    let scratch = Scratch::new("block", "garbled_def");

    // Cut off inside the components
    let text = read(&case("block_small_def.txt"));
    let cut = text.find("- FILLER_1_3 ").expect("no FILLER_1_3");
    let def = scratch.write("cut.def", &text[..cut + 20]);
    assert_fails(&check(&def, &case("block_cells.lef")), "no COMPONENTS section closed by END COMPONENTS");

    // One component more declared than written
    let def = edited(&scratch, "block_small_def.txt", &[("COMPONENTS 54 ;", "COMPONENTS 55 ;")]);
    assert_fails(&check(&def, &case("block_cells.lef")), "COMPONENTS declares 55 entries and holds 54");

    // A component without its cell
    let def = edited(&scratch, "block_small_def.txt", &[("- u_dff detox_dfrbp_1 + PLACED", "- u_dff + PLACED")]);
    assert_fails(&check(&def, &case("block_cells.lef")), "component u_dff names no cell");
}

#[test]
fn check_fails_on_a_missing_file() {
    assert_fails(&check(&case("block_missing.def"), &case("block_cells.lef")), "block_missing.def: No such file");
    assert_fails(&check(&case("block_small_def.txt"), &case("block_missing.lef")), "block_missing.lef: No such file");
}

#[test]
fn check_fails_on_an_unclosed_macro() {
    let scratch = Scratch::new("block", "unclosed_macro");
    let lef = edited(&scratch, "block_cells.lef", &[("END detox_fill_1\n", "")]);
    assert_fails(&check(&case("block_small_def.txt"), &lef), "MACRO detox_fill_1 closed by END LIBRARY");
}

// -----------------------------------------------------------------------------
// Figures
// -----------------------------------------------------------------------------

#[test]
fn report_gives_every_figure_with_its_run() {
    let scratch = Scratch::new("block", "every_figure");
    let out = scratch.path("block.csv");
    let lines = table(&report(&flow(&scratch, None, None, None), &case("block_sta.txt"), &out), &out);

    assert!(lines[0].starts_with("# Generated by scripts/block.py report"), "first line: {}", lines[0]);
    assert!(
        lines[1].starts_with("# run: OpenROAD-flow-scripts with OpenROAD 26Q2 and Yosys 0.69+post, design block, OR_SEED 1, NUM_CORES 2, finished "),
        "second line: {}",
        lines[1]
    );

    // Two rows of 50 sites of 0.48 by 6.3 um: 302.40 um2. Taps 4 x 1.92, dfrbp_1 14.88
    // and inv_1 2 x 1.44 um wide make 25.44 x 6.3 = 160.272 um2, a utilisation of 0.5300.
    assert!(row(&lines, "core_area,").starts_with("core_area,,302.40,um2,"));
    assert!(row(&lines, "utilisation,").starts_with("utilisation,,0.5300,,160.27 um2"));
    assert_eq!(row(&lines, "instances,detox_fill_1,"), "instances,detox_fill_1,47,,");
    assert_eq!(row(&lines, "instances,total,"), "instances,total,54,,");

    // Endcaps at 4.80 and 26.88 um in both rows
    assert!(row(&lines, "tap_pitch,").starts_with("tap_pitch,,22.08,um,"));

    // n1 runs 50 um up Metal2 and 30 um along Metal3, n2 20 um along Metal3 with extensions
    assert!(row(&lines, "wire_length,").starts_with("wire_length,,100.0,um,"));

    // The least slack of each block; fmax = 1 / (10 - 9.4157) ns = 1711.4 MHz
    assert!(row(&lines, "setup_slack,typ_3p30V_25C,").starts_with("setup_slack,typ_3p30V_25C,6.6982,ns,core.counter[3]$_DFFE_PN0P_ to count[3]; detox_dfrbp_1 CLK to Q 0.6500 ns against cell_rise 0.6500 ns"));
    assert!(row(&lines, "hold_slack,typ_3p30V_25C,").starts_with("hold_slack,typ_3p30V_25C,0.3628,ns,"));
    assert!(row(&lines, "setup_slack,slow_3p00V_125C,").starts_with("setup_slack,slow_3p00V_125C,6.0431,ns,"));
    assert!(row(&lines, "hold_slack,slow_3p00V_125C,").starts_with("hold_slack,slow_3p00V_125C,0.5439,ns,"));
    assert!(row(&lines, "reg_to_reg_setup_slack,").contains(",9.4157,ns,"));
    assert!(row(&lines, "fmax_reg_to_reg,").starts_with("fmax_reg_to_reg,typ_3p30V_25C,1711.4,MHz,"));
}

#[test]
fn report_fails_on_a_missing_line() {
    let scratch = Scratch::new("block", "missing_line");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block.csv");
    let cases = [
        ("period 10.0000\n", "no period line"),
        ("\ndone\n", "no done line"),
        ("worst slow_3p00V_125C min 0.5439\n", "no worst min slack of slow_3p00V_125C"),
        ("                                 9.1168   slack (MET)\n", "is not complete"),
    ];
    for (line, says) in cases {
        let sta = edited(&scratch, "block_sta.txt", &[(line, if line.starts_with('\n') { "\n" } else { "" })]);
        assert_fails(&report(&flow, &sta, &out), says);
        assert!(!out.exists(), "{} was written", out.display());
    }

    // A block of paths cut off before its end line
    let text = read(&case("block_sta.txt"));
    let cut = text.rfind("\nend\n").expect("no end line");
    let sta = scratch.write("block_sta.txt", &format!("{}\ndone\n", &text[..cut]));
    assert_fails(&report(&flow, &sta, &out), "paths have no end line");
}

#[test]
fn report_fails_on_an_unparsed_line() {
    let scratch = Scratch::new("block", "unparsed_line");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block.csv");

    let sta = edited(&scratch, "block_sta.txt", &[("period 10.0000\n", "period 10.0000\nWarning: no liberty cell\n")]);
    assert_fails(&report(&flow, &sta, &out), "unparsed line 'Warning: no liberty cell'");

    // A line in a path table whose time is not a number
    let sta = edited(&scratch, "block_sta.txt", &[("    1.3018 ^ count[3] (out)", "    1.30x8 ^ count[3] (out)")]);
    assert_fails(&report(&flow, &sta, &out), "'1.30x8' is not a number");

    let sta = edited(&scratch, "block_sta.txt", &[("Path Group: asynchronous\n", "Path Group: asynchronous\nSlack: 8.05\n")]);
    assert_fails(&report(&flow, &sta, &out), "unparsed line 'Slack: 8.05'");
    assert!(!out.exists(), "{} was written", out.display());
}

#[test]
fn report_fails_on_a_missing_file() {
    let scratch = Scratch::new("block", "missing_file");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block.csv");
    assert_fails(&report(&flow, &case("block_sta_missing.txt"), &out), "block_sta_missing.txt: No such file");

    fs::remove_file(flow.logs.join("6_report.json")).unwrap();
    assert_fails(&report(&flow, &case("block_sta.txt"), &out), "6_report.json: No such file");
    assert!(!out.exists(), "{} was written", out.display());
}

#[test]
fn timing_run_fails_on_a_missing_netlist() {
    // The results hold a DEF alone, so flow/block_figures.tcl cannot read 6_final.v
    let scratch = Scratch::new("block", "missing_netlist");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block.csv");
    let typical = format!("{TYPICAL}={}", case("block_typ.lib").display());
    let output = block(&[
        &"report", &"--results", &flow.results, &"--logs", &flow.logs, &"--lef", &case("block_cells.lef"),
        &"--design", &"block", &"--corner", &typical, &"--out", &out,
    ]);
    assert_fails(&output, "6_final.v");
    assert!(!out.exists(), "{} was written", out.display());
}

// -----------------------------------------------------------------------------
// Worst slack
// -----------------------------------------------------------------------------

#[test]
fn worst_setup_slack_is_the_least_in_either_order() {
    let scratch = Scratch::new("block", "worst_setup_either_order");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block.csv");

    // The case lists the recovery path (8.0519 ns) before the output path (6.6982 ns)
    let lines = table(&report(&flow, &case("block_sta.txt"), &out), &out);
    assert!(row(&lines, "setup_slack,typ_3p30V_25C,").starts_with("setup_slack,typ_3p30V_25C,6.6982,ns,"));

    let sta = swapped(&scratch, "begin typ_3p30V_25C max all\n");
    assert!(read(&sta).find("6.6982   slack").unwrap() < read(&sta).find("8.0519   slack").unwrap());
    let lines = table(&report(&flow, &sta, &out), &out);
    assert!(row(&lines, "setup_slack,typ_3p30V_25C,").starts_with("setup_slack,typ_3p30V_25C,6.6982,ns,"));
}

#[test]
fn worst_hold_slack_is_the_least_in_either_order() {
    let scratch = Scratch::new("block", "worst_hold_either_order");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block.csv");

    // The removal path (1.7772 ns) comes before the hold path (0.5439 ns)
    let lines = table(&report(&flow, &case("block_sta.txt"), &out), &out);
    assert!(row(&lines, "hold_slack,slow_3p00V_125C,").starts_with("hold_slack,slow_3p00V_125C,0.5439,ns,"));

    let sta = swapped(&scratch, "begin slow_3p00V_125C min all\n");
    let lines = table(&report(&flow, &sta, &out), &out);
    assert!(row(&lines, "hold_slack,slow_3p00V_125C,").starts_with("hold_slack,slow_3p00V_125C,0.5439,ns,"));
}

#[test]
fn least_path_must_match_opensta_worst_slack() {
    let scratch = Scratch::new("block", "least_against_worst");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block.csv");

    // 0.1 ps apart passes, 0.2 ps fails
    let sta = edited(&scratch, "block_sta.txt", &[("worst typ_3p30V_25C max 6.6982", "worst typ_3p30V_25C max 6.6983")]);
    table(&report(&flow, &sta, &out), &out);
    let sta = edited(&scratch, "block_sta.txt", &[("worst typ_3p30V_25C max 6.6982", "worst typ_3p30V_25C max 6.6984")]);
    assert_fails(&report(&flow, &sta, &out), "the least max path slack 6.6982 ns is not OpenSTA's worst_slack 6.6984 ns");
}

// -----------------------------------------------------------------------------
// Slack arithmetic
// -----------------------------------------------------------------------------

#[test]
fn setup_slack_is_required_less_arrival() {
    let scratch = Scratch::new("block", "setup_slack_arithmetic");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block.csv");

    // 10.4851 - 2.4332 = 8.0519 ns; 0.2 ps off passes, 0.3 ps fails
    let sta = edited(&scratch, "block_sta.txt", &[("8.0519   slack (MET)", "8.0521   slack (MET)")]);
    table(&report(&flow, &sta, &out), &out);
    let sta = edited(&scratch, "block_sta.txt", &[("8.0519   slack (MET)", "8.0522   slack (MET)")]);
    assert_fails(&report(&flow, &sta, &out), "slack 8.0522 ns is not required - arrival = 8.0519 ns");

    // The other sense, arrival less required
    let sta = edited(&scratch, "block_sta.txt", &[("   8.0519   slack (MET)", "  -8.0519   slack (VIOLATED)")]);
    assert_fails(&report(&flow, &sta, &out), "slack -8.0519 ns is not required - arrival = 8.0519 ns");
}

#[test]
fn hold_slack_is_arrival_less_required() {
    let scratch = Scratch::new("block", "hold_slack_arithmetic");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block.csv");

    // 1.0171 - 0.6543 = 0.3628 ns; required less arrival would be -0.3628 ns
    let sta = edited(&scratch, "block_sta.txt", &[("   0.3628   slack (MET)", "  -0.3628   slack (VIOLATED)")]);
    assert_fails(&report(&flow, &sta, &out), "slack -0.3628 ns is not arrival - required = 0.3628 ns");
}

// -----------------------------------------------------------------------------
// First arc against Liberty
// -----------------------------------------------------------------------------

const TYPICAL_Q: &str = "   0.0300    0.2345    0.6500    1.1268 ^ core.counter[3]$_DFFE_PN0P_/Q";

#[test]
fn first_arc_agrees_within_two_percent() {
    let scratch = Scratch::new("block", "first_arc_limits");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block.csv");

    // cell_rise is 0.65 ns at 0.3 ns and 0.03 pF: 0.6628 is +1.97%, 0.6633 +2.05%,
    // 0.6372 -1.97% and 0.6367 -2.05%
    for (delay, passes) in [("0.6628", true), ("0.6633", false), ("0.6372", true), ("0.6367", false)] {
        let edit = TYPICAL_Q.replace("0.6500", delay);
        let sta = edited(&scratch, "block_sta.txt", &[(TYPICAL_Q, &edit)]);
        let output = report(&flow, &sta, &out);
        if passes {
            table(&output, &out);
        } else {
            assert_fails(&output, &format!("detox_dfrbp_1 CLK to Q (cell_rise) at 0.3000 ns and 0.0300 pF, report against Liberty: {} ns against 0.65 ns", general(delay)));
        }
    }
}

#[test]
fn first_arc_of_the_other_edge_fails() {
    let scratch = Scratch::new("block", "first_arc_other_edge");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block.csv");

    // A falling Q reads cell_fall, 0.52 ns at the same point
    let edit = TYPICAL_Q.replace(" ^ ", " v ");
    let sta = edited(&scratch, "block_sta.txt", &[(TYPICAL_Q, &edit)]);
    assert_fails(&report(&flow, &sta, &out), "(cell_fall) at 0.3000 ns and 0.0300 pF, report against Liberty: 0.65 ns against 0.52 ns differs by +25.00%");
}

#[test]
fn first_arc_of_the_other_corner_fails() {
    let scratch = Scratch::new("block", "first_arc_other_corner");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block.csv");
    let output = report_with(&flow, &case("block_sta.txt"), &case("block_slow.lib"), &case("block_typ.lib"), &out);
    assert_fails(&output, "0.65 ns against 0.975 ns differs by -33.33%");
}

// -----------------------------------------------------------------------------
// Area, utilisation and wire length against OpenROAD
// -----------------------------------------------------------------------------

fn with_metric(scratch: &Scratch, from: &str, to: &str) -> (Flow, PathBuf) {
    let metrics = edited(scratch, "block_report.json", &[(from, to)]);
    let flow = flow(scratch, None, Some(&metrics), None);
    (flow, scratch.path("block.csv"))
}

#[test]
fn core_area_agrees_within_half_a_percent() {
    // 302.40 um2 against 303.9 is -0.49%, 304.0 -0.53%, 300.9 +0.50% and 300.8 +0.53%
    for (value, passes) in [("303.9", true), ("304.0", false), ("300.9", true), ("300.8", false)] {
        let scratch = Scratch::new("block", &format!("core_area_{value}"));
        let (flow, out) = with_metric(&scratch, "\"finish__design__core__area\": 302.4", &format!("\"finish__design__core__area\": {value}"));
        let output = report(&flow, &case("block_sta.txt"), &out);
        if passes {
            table(&output, &out);
        } else {
            assert_fails(&output, &format!("core area, rows of the DEF against OpenROAD's design__core__area: 302.4 um2 against {} um2", general(value)));
        }
    }
}

#[test]
fn utilisation_agrees_within_half_a_percent() {
    // 0.5300 against 0.5326 is -0.49%, 0.5327 -0.51%, 0.5274 +0.49% and 0.5273 +0.51%
    for (value, passes) in [("0.5326", true), ("0.5327", false), ("0.5274", true), ("0.5273", false)] {
        let scratch = Scratch::new("block", &format!("utilisation_{value}"));
        let (flow, out) = with_metric(&scratch, "\"finish__design__instance__utilization\": 0.53", &format!("\"finish__design__instance__utilization\": {value}"));
        let output = report(&flow, &case("block_sta.txt"), &out);
        if passes {
            table(&output, &out);
        } else {
            assert_fails(&output, &format!("against OpenROAD's design__instance__utilization: 0.53 against {} differs", general(value)));
        }
    }
}

#[test]
fn instance_count_must_match_openroad() {
    let scratch = Scratch::new("block", "instance_count");
    let (flow, out) = with_metric(&scratch, "\"finish__design__instance__count__stdcell\": 7", "\"finish__design__instance__count__stdcell\": 8");
    assert_fails(&report(&flow, &case("block_sta.txt"), &out), "7 instances but fill in the DEF, against OpenROAD's design__instance__count__stdcell of 8");
}

#[test]
fn repeated_or_missing_metric_fails() {
    let scratch = Scratch::new("block", "repeated_metric");
    let (flow, out) = with_metric(&scratch, "\"finish__design__rows\": 2", "\"finish__design__core__area\": 302.4");
    assert_fails(&report(&flow, &case("block_sta.txt"), &out), "finish__design__core__area appears more than once");

    let scratch = Scratch::new("block", "missing_metric");
    let (flow, out) = with_metric(&scratch, "\"finish__design__core__area\": 302.4,", "");
    assert_fails(&report(&flow, &case("block_sta.txt"), &out), "no number finish__design__core__area");
}

#[test]
fn wire_length_agrees_within_one_percent() {
    // 100 um of the DEF against 101.01 is -0.99990%, 101.02 -1.0097%, 99.01 +0.99990%, 99.00 +1.0101%
    for (value, passes) in [("101.01", true), ("101.02", false), ("99.01", true), ("99.00", false)] {
        let scratch = Scratch::new("block", &format!("wire_{value}"));
        let route = edited(&scratch, "block_route_log.txt", &[("Total wire length = 100 um.", &format!("Total wire length = {value} um."))]);
        let flow = flow(&scratch, None, None, Some(&route));
        let out = scratch.path("block.csv");
        let output = report(&flow, &case("block_sta.txt"), &out);
        if passes {
            table(&output, &out);
        } else {
            assert_fails(&output, &format!("wire length, routed segments of the DEF against the detailed router's total: 100 um against {} um", general(value)));
        }
    }
}

#[test]
fn route_with_violations_fails() {
    let scratch = Scratch::new("block", "route_violations");
    let route = edited(&scratch, "block_route_log.txt", &[("Number of violations = 0.", "Number of violations = 2.")]);
    let flow = flow(&scratch, None, None, Some(&route));
    let out = scratch.path("block.csv");
    assert_fails(&report(&flow, &case("block_sta.txt"), &out), "the detailed router ends with 2 violations");
}

#[test]
fn taps_stay_within_the_template_distance() {
    // The right endcap of the second row moved to 42.72 um is 37.92 um from the left one, at
    // the limit; at 43.20 um it is one site past it
    for (column, passes) in [("42720", true), ("43200", false)] {
        let scratch = Scratch::new("block", &format!("tap_pitch_{column}"));
        let def = edited(&scratch, "block_small_def.txt", &[("FIXED ( 26880 12600 ) S", &format!("FIXED ( {column} 12600 ) S"))]);
        let flow = flow(&scratch, Some(&def), None, None);
        let out = scratch.path("block.csv");
        let output = report(&flow, &case("block_sta.txt"), &out);
        if passes {
            assert!(row(&table(&output, &out), "tap_pitch,").starts_with("tap_pitch,,37.92,um,"));
        } else {
            assert_fails(&output, "taps 38.40 um apart in the row at y = 12.6 um, over the template's 37.92 um");
        }
    }
}

#[test]
fn row_with_one_tap_fails() {
    // Without its right endcap the second row holds one tap; the metrics follow the DEF
    let scratch = Scratch::new("block", "row_with_one_tap");
    let text = read(&case("block_small_def.txt"));
    let def = scratch.write(
        "block_small_def.txt",
        &text
            .lines()
            .filter(|line| !line.contains("ENDCAP_ROW_1_Right"))
            .collect::<Vec<_>>()
            .join("\n")
            .replace("COMPONENTS 54 ;", "COMPONENTS 53 ;"),
    );
    let metrics = edited(&scratch, "block_report.json", &[
        ("\"finish__design__instance__count__stdcell\": 7", "\"finish__design__instance__count__stdcell\": 6"),
        ("\"finish__design__instance__utilization\": 0.53", "\"finish__design__instance__utilization\": 0.49"),
    ]);
    let flow = flow(&scratch, Some(&def), Some(&metrics), None);
    let out = scratch.path("block.csv");
    assert_fails(&report(&flow, &case("block_sta.txt"), &out), "the row at y = 12.6 um has fewer than two taps (1)");
}

#[test]
fn driver_with_loads_and_no_parasitics_fails() {
    let scratch = Scratch::new("block", "unannotated_driver");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block.csv");
    let sta = edited(&scratch, "block_sta.txt", &[("core.lfsr[7]$_DFFE_PN0P_/Q_N 1", "core.lfsr[7]$_DFFE_PN0P_/Q_N 2")]);
    assert_fails(&report(&flow, &sta, &out), "drivers with loads but no parasitics in 6_final.spef: core.lfsr[7]$_DFFE_PN0P_/Q_N");
}

// -----------------------------------------------------------------------------
// Comparison
// -----------------------------------------------------------------------------

#[test]
fn comparison_counts_alike_on_both_sides() {
    // The one-corner case stands for both blocks, so every ratio is 1
    let scratch = Scratch::new("block", "comparison");
    let flow = flow(&scratch, None, None, None);
    let out = scratch.path("block_comparison.csv");
    let output = block(&[
        &"compare", &"--results", &flow.results, &"--logs", &flow.logs, &"--lef", &case("block_cells.lef"),
        &"--design", &"block", &"--corner-name", &TYPICAL, &"--lib", &case("block_typ.lib"),
        &"--sta-output", &case("block_sta_one.txt"),
        &"--kit-results", &flow.results, &"--kit-logs", &flow.logs, &"--kit-lef", &case("block_cells.lef"),
        &"--kit-design", &"block", &"--kit-corner-name", &TYPICAL, &"--kit-lib", &case("block_typ.lib"),
        &"--kit-sta-output", &case("block_sta_one.txt"), &"--out", &out,
    ]);
    let lines = table(&output, &out);
    assert!(lines[1].starts_with("# detox run: OpenROAD-flow-scripts with OpenROAD 26Q2"), "line: {}", lines[1]);
    assert!(lines[2].starts_with("# kit run: OpenROAD-flow-scripts with OpenROAD 26Q2"), "line: {}", lines[2]);
    assert!(row(&lines, "core_area,").starts_with("core_area,302.40,302.40,um2,1.000,"));
    assert!(row(&lines, "cells,").starts_with("cells,3,3,,1.000,"));
    assert!(row(&lines, "tap_cells,").starts_with("tap_cells,4,4,,1.000,"));
    assert!(row(&lines, "fill_cells,").starts_with("fill_cells,47,47,,1.000,"));
    assert!(row(&lines, "fmax_reg_to_reg,").starts_with("fmax_reg_to_reg,1711.4,1711.4,MHz,1.000,"));

    // The two-corner output names its corner on every path, which a one-corner run must not
    let output = block(&[
        &"compare", &"--results", &flow.results, &"--logs", &flow.logs, &"--lef", &case("block_cells.lef"),
        &"--design", &"block", &"--corner-name", &TYPICAL, &"--lib", &case("block_typ.lib"),
        &"--sta-output", &case("block_sta.txt"),
        &"--kit-results", &flow.results, &"--kit-logs", &flow.logs, &"--kit-lef", &case("block_cells.lef"),
        &"--kit-design", &"block", &"--kit-corner-name", &TYPICAL, &"--kit-lib", &case("block_typ.lib"),
        &"--kit-sta-output", &case("block_sta_one.txt"), &"--out", &scratch.path("other.csv"),
    ]);
    assert_fails(&output, "a Corner line in a run of one corner");
}

// -----------------------------------------------------------------------------
// Numbers and sections of the flow's files
// -----------------------------------------------------------------------------

#[test]
fn metric_of_nan_fails() {
    let scratch = Scratch::new("block", "metric_nan");
    let flow = flow(&scratch, None, Some(&case("block_report_nan.json")), None);
    let out = scratch.path("block.csv");
    assert_fails(&report(&flow, &case("block_sta.txt"), &out), "6_report.json:5: NaN is not a number");
    assert!(!out.exists(), "{} was written", out.display());
}

#[test]
fn garbled_router_total_fails() {
    let scratch = Scratch::new("block", "garbled_router_total");
    let route = edited(&scratch, "block_route_log.txt", &[("Total wire length = 100 um.", "Total wire length = 1.0.0 um.")]);
    let flow = flow(&scratch, None, None, Some(&route));
    let out = scratch.path("block.csv");
    assert_fails(&report(&flow, &case("block_sta.txt"), &out), "5_2_route.log:8: Total wire length line '1.0.0' is not a number");
}

#[test]
fn coordinate_with_an_underscore_fails() {
    // Python's int() reads 40_000 as 40000
    let scratch = Scratch::new("block", "coordinate_underscore");
    let def = edited(&scratch, "block_small_def.txt", &[("( 40000 * )", "( 40_000 * )")]);
    let flow = flow(&scratch, Some(&def), None, None);
    let out = scratch.path("block.csv");
    assert_fails(&report(&flow, &case("block_sta.txt"), &out), "6_final.def:70: net n1 has the coordinate '40_000'");
}

#[test]
fn unclosed_section_names_its_line() {
    let scratch = Scratch::new("block", "unclosed_section");
    let text = read(&case("block_small_def.txt"));
    let cut = text.find("- FILLER_1_3 ").expect("no FILLER_1_3");
    let def = scratch.write("cut.def", &text[..cut + 20]);
    assert_fails(&check(&def, &case("block_cells.lef")), "cut.def:13: no COMPONENTS section closed by END COMPONENTS");
}
