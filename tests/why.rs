// ============================================================================
// why.rs : detox why on a refused, a routed and a broken state
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use detox::why::State;

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("detox-why-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn detox(arguments: &[&str], out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_detox")).args(arguments).arg("--out").arg(out).output().expect("detox runs")
}

fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).to_string()
}

fn case_folder(test: &str, case: &str) -> (PathBuf, PathBuf) {
    let folder = scratch(test);
    let cells = folder.join("cells");
    std::fs::create_dir_all(&cells).unwrap();
    std::fs::copy(format!("tests/cases/{case}.spice"), cells.join(format!("{case}.spice"))).unwrap();
    (cells, folder.join("build"))
}

#[test]
fn nets_across_a_rail_column_are_refused_and_why_names_their_contests() {
    // Five passes an attempt keep the eighteen attempts of this refusal short
    let (cells, out) = case_folder("wall", "route_wall");
    let placements = detox::place::PLACEMENTS;
    let attempts = 3 * placements;

    // Refused after every placement, with a pointer to detox why
    let built = detox(&["cells", "--cells", cells.to_str().unwrap(), "--iterations", "5"], &out);
    let error = text(&built.stderr);
    assert!(!built.status.success(), "{error}");
    let each: Vec<String> = (1..=placements).map(|rank| format!("{rank} with 15 passes")).collect();
    let summary = format!(
        "detox_route_wall: every placement failed ({placements} placements: {}; {attempts} attempts, {} passes in all)",
        each.join(", "),
        5 * attempts
    );
    assert!(error.contains(&summary), "{error}");
    assert!(error.contains("routing did not converge after 5 iterations"), "{error}");
    assert!(error.contains(&format!("`detox why detox_route_wall --out {}`", out.display())), "{error}");
    assert!(!out.join("gds/detox_route_wall.gds").exists());

    // Every attempt is listed with its placement, stacks and passes
    let why = detox(&["why", "route_wall"], &out);
    let report = text(&why.stdout);
    assert!(why.status.success(), "{}", text(&why.stderr));
    assert!(report.starts_with(&format!("detox_route_wall was refused after {placements} placements, {} passes.\n", 5 * attempts)), "{report}");
    let state = State::from_json(&std::fs::read_to_string(out.join("route/detox_route_wall.json")).unwrap()).unwrap();
    assert!(!state.routed);
    assert_eq!(state.attempts.len(), attempts);
    for (index, attempt) in state.attempts.iter().enumerate() {
        assert_eq!(attempt.placement, index / 3 + 1);
        assert_eq!(attempt.passes, 5);
        let row = format!("{:>9}  {:<11}  {:>6}  {}", attempt.placement, attempt.stacks, attempt.passes, attempt.outcome);
        assert!(report.contains(&row), "{row} missing from\n{report}");
        let placement = format!("{:>9}  {:>7}  {}", attempt.placement, attempt.pairing, attempt.order);
        assert!(report.contains(&placement), "{placement} missing from\n{report}");
    }

    // The table holds every contested node of the closest attempt
    assert!(state.closest >= 1 && state.closest <= attempts);
    assert!(report.contains(&format!("The closest attempt, number {}", state.closest)), "{report}");
    assert!(report.contains(&format!("{} nodes still over capacity", state.contests.len())), "{report}");
    assert!(state.contests.iter().any(|contest| contest.claims.len() >= 2), "no node is contested by two nets");
    for contest in &state.contests {
        let position = format!("{:.3}  {:>6.3}", contest.x as f64 / 1000.0, contest.y as f64 / 1000.0);
        assert!(report.contains(&position), "{position} missing from\n{report}");
        for claim in &contest.claims {
            assert!(["a", "b", "e", "VDD", "VSS"].iter().any(|start| claim.net.starts_with(start)), "{} is no net of the case", claim.net);
        }
    }
}

#[test]
fn wide_pmos_stack_routes_at_a_later_placement() {
    // With NMOS past what is clear of the P-only columns' poly, those gaps take 0.86 um, and the
    // first two placements do not route with any contact stack in 20 passes; the third routes
    let (cells, out) = case_folder("wide", "route_wide_stack_n");
    let built = detox(&["cells", "--cells", cells.to_str().unwrap(), "--iterations", "20"], &out);
    assert!(built.status.success(), "{}", text(&built.stderr));
    assert!(out.join("gds/detox_route_wide_stack_n.gds").exists());
    let state = State::from_json(&std::fs::read_to_string(out.join("route/detox_route_wide_stack_n.json")).unwrap()).unwrap();
    assert!(state.routed);
    let outcomes: Vec<(usize, &str, bool)> =
        state.attempts.iter().map(|attempt| (attempt.placement, attempt.stacks.as_str(), attempt.outcome == "routed")).collect();
    assert_eq!(
        outcomes,
        [
            (1, "full", false),
            (1, "rails short", false),
            (1, "all short", false),
            (2, "full", false),
            (2, "rails short", false),
            (2, "all short", false),
            (3, "full", false),
            (3, "rails short", true)
        ]
    );
    let report = std::fs::read_to_string(out.join("reports/cells.csv")).unwrap();
    assert!(report.lines().any(|line| line.starts_with("detox_route_wide_stack_n,") && line.contains(",3,rails short,")), "{report}");
    let why = text(&detox(&["why", "route_wide_stack_n"], &out).stdout);
    assert!(why.contains("8 attempts tried:"), "{why}");
    assert!(why.contains("routing did not converge after 20 iterations"), "{why}");
}

#[test]
fn wide_pmos_stack_over_clear_nmos_routes_at_its_first_placement() {
    // The 0.75 um NMOS are clear of the P-only columns' poly, so those gaps take 0.83 um and the
    // first placement routes; it needed the third while they took 0.86 um
    let (cells, out) = case_folder("wide_clear", "route_wide_stack");
    let built = detox(&["cells", "--cells", cells.to_str().unwrap(), "--iterations", "20"], &out);
    assert!(built.status.success(), "{}", text(&built.stderr));
    let report = std::fs::read_to_string(out.join("reports/cells.csv")).unwrap();
    assert!(report.lines().any(|line| line.starts_with("detox_route_wide_stack,") && line.contains(",1,full,")), "{report}");
}

#[test]
fn narrow_pmos_stack_routes_at_its_first_placement() {
    let (cells, out) = case_folder("narrow", "route_narrow_stack");
    let built = detox(&["cells", "--cells", cells.to_str().unwrap()], &out);
    assert!(built.status.success(), "{}", text(&built.stderr));
    let why = text(&detox(&["why", "route_narrow_stack"], &out).stdout);
    assert!(why.starts_with("detox_route_narrow_stack routed in ") && !why.contains("attempts tried"), "{why}");
}

#[test]
fn crossing_columns_route_with_short_stacks() {
    // This case did not route before the Euler placer, the notch fills and the short contact
    // stacks, and now routes with all stacks short, so it guards that path
    let (cells, out) = case_folder("crossing", "route_crossing");
    let built = detox(&["cells", "--cells", cells.to_str().unwrap()], &out);
    assert!(built.status.success(), "{}", text(&built.stderr));
    let report = std::fs::read_to_string(out.join("reports/cells.csv")).unwrap();
    assert!(report.lines().any(|line| line.starts_with("detox_route_crossing,") && line.contains(",all short,")), "{report}");
    let why = detox(&["why", "route_crossing"], &out);
    assert!(text(&why.stdout).starts_with("detox_route_crossing routed in "), "{}", text(&why.stdout));
}

#[test]
fn why_says_that_inv_1_routed() {
    let out = scratch("inv_1");
    let built = detox(&["cells", "--only", "inv_1"], &out);
    assert!(built.status.success(), "{}", text(&built.stderr));
    for name in ["inv_1", "detox_inv_1"] {
        let why = detox(&["why", name], &out);
        assert!(why.status.success(), "{}", text(&why.stderr));
        assert_eq!(text(&why.stdout), "detox_inv_1 routed in 1 iteration, with no node over capacity.\n");
    }
}

#[test]
fn a_missing_state_file_fails_by_name() {
    let out = scratch("missing");
    let why = detox(&["why", "inv_1"], &out);
    let error = text(&why.stderr);
    assert_eq!(why.status.code(), Some(1), "{error}");
    assert!(error.contains(&format!("{}: no routing state of detox_inv_1", out.join("route/detox_inv_1.json").display())), "{error}");
}

#[test]
fn a_garbled_state_file_fails_by_name() {
    let out = scratch("garbled");
    std::fs::create_dir_all(out.join("route")).unwrap();
    let path = out.join("route/detox_inv_1.json");
    std::fs::write(&path, "{\"generated\": \"by detox cells\",\n \"cell\": \"detox_inv_1\",\n \"rou").unwrap();
    let why = detox(&["why", "inv_1"], &out);
    let error = text(&why.stderr);
    assert_eq!(why.status.code(), Some(1), "{error}");
    assert!(error.contains(&format!("{}: garbled routing state", path.display())), "{error}");
}

#[test]
fn a_state_file_of_another_cell_fails() {
    let out = scratch("other");
    std::fs::create_dir_all(out.join("route")).unwrap();
    let routing = detox::route::Routing { nets: Vec::new(), iterations: 1 };
    std::fs::write(out.join("route/detox_inv_1.json"), State::routed("detox_nand2_1", &routing).to_json()).unwrap();
    let why = detox(&["why", "inv_1"], &out);
    let error = text(&why.stderr);
    assert_eq!(why.status.code(), Some(1), "{error}");
    assert!(error.contains("holds the state of detox_nand2_1, not of detox_inv_1"), "{error}");
}

#[test]
fn dfrbp_1_congested_by_a_low_pass_count_names_its_contests() {
    // One pass leaves the flip-flop congested in every placement; the default count routes it
    let out = scratch("dfrbp_1");
    let built = detox(&["cells", "--only", "dfrbp_1", "--iterations", "1"], &out);
    let error = text(&built.stderr);
    assert!(!built.status.success(), "{error}");
    let attempts = 3 * detox::place::PLACEMENTS;
    assert!(error.contains(&format!("detox_dfrbp_1: every placement failed ({} placements: 1 with 3 passes, ", detox::place::PLACEMENTS)), "{error}");
    assert!(error.contains(&format!("; {attempts} attempts, {attempts} passes in all)")), "{error}");
    assert!(error.contains("routing did not converge after 1 iteration"), "{error}");
    let why = detox(&["why", "dfrbp_1"], &out);
    let report = text(&why.stdout);
    assert!(why.status.success(), "{}", text(&why.stderr));
    assert!(report.starts_with(&format!("detox_dfrbp_1 was refused after {} placements, {attempts} passes.\n", detox::place::PLACEMENTS)), "{report}");
    let state = State::from_json(&std::fs::read_to_string(out.join("route/detox_dfrbp_1.json")).unwrap()).unwrap();
    assert!(!state.contests.is_empty());
    assert!(state.contests.iter().any(|contest| contest.claims.len() >= 2), "no node is contested by two nets\n{report}");
    for contest in &state.contests {
        let position = format!("{:.3}  {:>6.3}", contest.x as f64 / 1000.0, contest.y as f64 / 1000.0);
        assert!(report.contains(&position), "{position} missing from\n{report}");
        for claim in &contest.claims {
            assert!(report.contains(&claim.net), "{} missing from\n{report}", claim.net);
        }
    }
}

#[test]
fn a_pass_count_of_zero_is_refused() {
    let out = scratch("zero");
    let built = detox(&["cells", "--only", "inv_1", "--iterations", "0"], &out);
    assert!(!built.status.success());
    assert!(text(&built.stderr).contains("--iterations must be at least 1"), "{}", text(&built.stderr));
}
