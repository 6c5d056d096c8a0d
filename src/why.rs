// ============================================================================
// why.rs : a cell's last routing state, its file and table
// ============================================================================

use std::collections::BTreeMap;

use serde_json::Value;

use crate::grid::{Grid, Plane, PLANES};
use crate::route::{layer_name, Contest, Failure, Mechanism, Routing, Unreached};

const LAYERS: [&str; 5] = ["GatPoly", "Metal1", "Metal2", "Cont", "Via1"];

fn key(mechanism: Mechanism) -> &'static str {
    match mechanism {
        Mechanism::Wire => "wire",
        Mechanism::Spacing => "spacing",
        Mechanism::ViaPad => "via_pad",
    }
}

fn label(mechanism: Mechanism) -> &'static str {
    match mechanism {
        Mechanism::Wire => "own wire",
        Mechanism::Spacing => "spacing to its wire",
        Mechanism::ViaPad => "via-pad keep-out",
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Claim {
    pub net: String,
    pub mechanism: Mechanism,
}

/// A node still over capacity, with x and y in nm.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Contested {
    pub plane: Plane,
    pub layer: String,
    pub x: i64,
    pub y: i64,
    pub claims: Vec<Claim>,
}

/// One placement routed with one contact-stack policy.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Attempt {
    /// Rank in the placer's order, from 1
    pub placement: usize,
    /// 1 for the fingers paired in netlist order, 2 for the other pairing
    pub pairing: usize,
    /// Columns in order, each as its gate and the nets of its N and P sides
    pub order: String,
    pub stacks: String,
    pub passes: usize,
    /// "routed", or why the attempt failed
    pub outcome: String,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct State {
    pub cell: String,
    pub routed: bool,
    pub iterations: usize,
    pub message: String,
    pub unreached: Vec<Unreached>,
    pub contests: Vec<Contested>,
    /// Every attempt of the generator, where it made more than one
    pub attempts: Vec<Attempt>,
    /// The attempt, from 1, whose terminals and contests are listed, or 0
    pub closest: usize,
}

/// A cell that the generator refused, with the router's state where it ran.
#[derive(Clone, Debug)]
pub struct Refused {
    pub message: String,
    pub state: Option<Box<State>>,
}

impl From<String> for Refused {
    fn from(message: String) -> Refused {
        Refused { message, state: None }
    }
}

impl std::fmt::Display for Refused {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        formatter.write_str(&self.message)
    }
}

impl Refused {
    pub fn routing(cell: &str, grid: &Grid, failure: &Failure) -> Refused {
        Refused { message: format!("{cell}: {}", failure.message), state: Some(Box::new(State::failed(cell, grid, failure))) }
    }
}

/// Ranks the claims of one net on one node, most direct first.
fn rank(mechanism: Mechanism) -> usize {
    match mechanism {
        Mechanism::Wire => 0,
        Mechanism::ViaPad => 1,
        Mechanism::Spacing => 2,
    }
}

/// Contests of one node and layer merged, each net once with its most
/// direct claim.
pub fn contested(grid: &Grid, contests: &[Contest]) -> Vec<Contested> {
    let mut merged: BTreeMap<(usize, i64, i64, &'static str), BTreeMap<String, Mechanism>> = BTreeMap::new();
    for contest in contests {
        let (x, y) = grid.xy(contest.node);
        let claims = merged.entry((grid.plane(contest.node).index(), x, y, layer_name(contest.layer))).or_default();
        for (net, mechanism) in &contest.claims {
            let held = claims.entry(net.clone()).or_insert(*mechanism);
            if rank(*mechanism) < rank(*held) {
                *held = *mechanism;
            }
        }
    }
    merged
        .into_iter()
        .map(|((plane, x, y, layer), claims)| Contested {
            plane: PLANES[plane],
            layer: layer.to_string(),
            x,
            y,
            claims: claims.into_iter().map(|(net, mechanism)| Claim { net, mechanism }).collect(),
        })
        .collect()
}

/// A count with its noun, plural where the count is not one (pass, passes).
pub fn plural(count: usize, word: &str) -> String {
    let ending = if count == 1 {
        ""
    } else if word.ends_with('s') {
        "es"
    } else {
        "s"
    };
    format!("{count} {word}{ending}")
}

fn um(nm: i64) -> String {
    format!("{:.3}", nm as f64 / 1000.0)
}

fn quoted(text: &str) -> String {
    Value::String(text.to_string()).to_string()
}

// ---------------------------------------------------------------- reading
fn field<'a>(object: &'a Value, name: &str) -> Result<&'a Value, String> {
    object.get(name).ok_or_else(|| format!("no field {name}"))
}

fn text(object: &Value, name: &str) -> Result<String, String> {
    field(object, name)?.as_str().map(str::to_string).ok_or_else(|| format!("field {name} is not a string"))
}

fn count(object: &Value, name: &str) -> Result<usize, String> {
    field(object, name)?.as_u64().map(|value| value as usize).ok_or_else(|| format!("field {name} is not a count"))
}

fn list<'a>(object: &'a Value, name: &str) -> Result<&'a Vec<Value>, String> {
    field(object, name)?.as_array().ok_or_else(|| format!("field {name} is not a list"))
}

fn nm(object: &Value, name: &str) -> Result<i64, String> {
    let value = field(object, name)?.as_f64().ok_or_else(|| format!("field {name} is not a number"))?;
    Ok((value * 1000.0).round() as i64)
}

fn read_claim(value: &Value) -> Result<Claim, String> {
    let mechanism = match text(value, "mechanism")?.as_str() {
        "wire" => Mechanism::Wire,
        "spacing" => Mechanism::Spacing,
        "via_pad" => Mechanism::ViaPad,
        other => return Err(format!("unknown mechanism {other}")),
    };
    Ok(Claim { net: text(value, "net")?, mechanism })
}

fn read_contested(value: &Value) -> Result<Contested, String> {
    let plane_name = text(value, "plane")?;
    let plane = *PLANES.iter().find(|plane| plane.name() == plane_name).ok_or_else(|| format!("unknown plane {plane_name}"))?;
    let layer = text(value, "layer")?;
    if !LAYERS.contains(&layer.as_str()) {
        return Err(format!("unknown layer {layer}"));
    }
    let claims = list(value, "claims")?.iter().map(read_claim).collect::<Result<Vec<_>, _>>()?;
    if claims.is_empty() {
        return Err(format!("the {plane_name} node at x {} um has no claim", um(nm(value, "x_um")?)));
    }
    Ok(Contested { plane, layer, x: nm(value, "x_um")?, y: nm(value, "y_um")?, claims })
}

fn read_unreached(value: &Value) -> Result<Unreached, String> {
    let pin = field(value, "pin")?.as_bool().ok_or("field pin is not true or false")?;
    Ok(Unreached { net: text(value, "net")?, terminal: count(value, "terminal")?, pin })
}

fn read_attempt(value: &Value) -> Result<Attempt, String> {
    let placement = count(value, "placement")?;
    if placement == 0 {
        return Err("placements count from 1".to_string());
    }
    let pairing = count(value, "pairing")?;
    if !(1..=2).contains(&pairing) {
        return Err(format!("pairing {pairing} is neither 1 nor 2"));
    }
    Ok(Attempt {
        placement,
        pairing,
        order: text(value, "order")?,
        stacks: text(value, "stacks")?,
        passes: count(value, "passes")?,
        outcome: text(value, "outcome")?,
    })
}

// ---------------------------------------------------------------- table
/// Columns padded to their widest entry; numbers are right-aligned.
fn table(header: &[&str], rows: &[Vec<String>], right: &[bool]) -> String {
    let mut widths: Vec<usize> = header.iter().map(|name| name.len()).collect();
    for row in rows {
        for (width, entry) in widths.iter_mut().zip(row) {
            *width = (*width).max(entry.len());
        }
    }
    let line = |entries: Vec<&str>| {
        let padded: Vec<String> = entries
            .iter()
            .zip(&widths)
            .zip(right)
            .map(|((entry, &width), &right)| if right { format!("{entry:>width$}") } else { format!("{entry:<width$}") })
            .collect();
        padded.join("  ").trim_end().to_string() + "\n"
    };
    let mut text = line(header.to_vec());
    text += &line(widths.iter().map(|&width| "-".repeat(width)).collect::<Vec<_>>().iter().map(String::as_str).collect());
    for row in rows {
        text += &line(row.iter().map(String::as_str).collect());
    }
    text
}

impl State {
    pub fn routed(cell: &str, routing: &Routing) -> State {
        State {
            cell: cell.to_string(),
            routed: true,
            iterations: routing.iterations,
            message: String::new(),
            unreached: Vec::new(),
            contests: Vec::new(),
            attempts: Vec::new(),
            closest: 0,
        }
    }

    /// Keeps the attempts only where there was more than one.
    pub fn with_attempts(mut self, attempts: &[Attempt]) -> State {
        if attempts.len() > 1 {
            self.attempts = attempts.to_vec();
        }
        self
    }

    /// A cell that routed and then failed a check of its routes or shapes.
    pub fn failed_after_routing(cell: &str, routing: &Routing, message: &str) -> State {
        State { routed: false, message: message.to_string(), ..State::routed(cell, routing) }
    }

    pub fn failed(cell: &str, grid: &Grid, failure: &Failure) -> State {
        State {
            cell: cell.to_string(),
            routed: false,
            iterations: failure.iterations,
            message: failure.message.clone(),
            unreached: failure.unreached.clone(),
            contests: contested(grid, &failure.contests),
            attempts: Vec::new(),
            closest: 0,
        }
    }

    /// One JSON object, written by hand so that its first line says what wrote it.
    pub fn to_json(&self) -> String {
        let unreached: Vec<String> = self
            .unreached
            .iter()
            .map(|entry| format!("  {{\"net\": {}, \"terminal\": {}, \"pin\": {}}}", quoted(&entry.net), entry.terminal, entry.pin))
            .collect();
        let contests: Vec<String> = self
            .contests
            .iter()
            .map(|contest| {
                let claims: Vec<String> = contest
                    .claims
                    .iter()
                    .map(|claim| format!("{{\"net\": {}, \"mechanism\": \"{}\"}}", quoted(&claim.net), key(claim.mechanism)))
                    .collect();
                format!(
                    "  {{\"plane\": \"{}\", \"layer\": \"{}\", \"x_um\": {}, \"y_um\": {}, \"claims\": [{}]}}",
                    contest.plane.name(),
                    contest.layer,
                    um(contest.x),
                    um(contest.y),
                    claims.join(", ")
                )
            })
            .collect();
        let attempts: Vec<String> = self
            .attempts
            .iter()
            .map(|attempt| {
                format!(
                    "  {{\"placement\": {}, \"pairing\": {}, \"order\": {}, \"stacks\": {}, \"passes\": {}, \"outcome\": {}}}",
                    attempt.placement,
                    attempt.pairing,
                    quoted(&attempt.order),
                    quoted(&attempt.stacks),
                    attempt.passes,
                    quoted(&attempt.outcome)
                )
            })
            .collect();
        let block = |entries: Vec<String>| if entries.is_empty() { "[]".to_string() } else { format!("[\n{}\n ]", entries.join(",\n")) };
        format!(
            "{{\"generated\": \"by detox cells, the router's last iteration, read by detox why\",\n \"cell\": {},\n \"routed\": {},\n \"iterations\": {},\n \"message\": {},\n \"attempts\": {},\n \"closest\": {},\n \"unreached\": {},\n \"contests\": {}}}\n",
            quoted(&self.cell),
            self.routed,
            self.iterations,
            quoted(&self.message),
            block(attempts),
            self.closest,
            block(unreached),
            block(contests)
        )
    }

    pub fn from_json(source: &str) -> Result<State, String> {
        let value: Value = serde_json::from_str(source).map_err(|error| format!("not a routing state: {error}"))?;
        let routed = field(&value, "routed")?.as_bool().ok_or("field routed is not true or false")?;
        let state = State {
            cell: text(&value, "cell")?,
            routed,
            iterations: count(&value, "iterations")?,
            message: text(&value, "message")?,
            unreached: list(&value, "unreached")?.iter().map(read_unreached).collect::<Result<_, _>>()?,
            contests: list(&value, "contests")?.iter().map(read_contested).collect::<Result<_, _>>()?,
            attempts: list(&value, "attempts")?.iter().map(read_attempt).collect::<Result<_, _>>()?,
            closest: count(&value, "closest")?,
        };
        if state.closest > state.attempts.len() {
            return Err(format!("closest attempt {} of {}", state.closest, state.attempts.len()));
        }
        if state.routed && (!state.unreached.is_empty() || !state.contests.is_empty()) {
            return Err("a routed cell lists contested nodes or unreached terminals".to_string());
        }
        if !state.routed && state.message.is_empty() {
            return Err("a cell that did not route has no message".to_string());
        }
        Ok(state)
    }

    /// What `detox why` prints.
    pub fn report(&self) -> String {
        let tried = if self.attempts.is_empty() {
            String::new()
        } else {
            let rows: Vec<Vec<String>> = self
                .attempts
                .iter()
                .map(|attempt| vec![attempt.placement.to_string(), attempt.stacks.clone(), attempt.passes.to_string(), attempt.outcome.clone()])
                .collect();
            let attempts = table(&["placement", "stacks", "passes", "outcome"], &rows, &[true, false, true, false]);
            let mut placements: Vec<Vec<String>> = Vec::new();
            for attempt in &self.attempts {
                if placements.last().is_none_or(|row| row[0] != attempt.placement.to_string()) {
                    placements.push(vec![attempt.placement.to_string(), attempt.pairing.to_string(), attempt.order.clone()]);
                }
            }
            let placements = table(&["placement", "pairing", "columns: gate(N source|drain,P source|drain)"], &placements, &[true, true, false]);
            format!("\n{} tried:\n\n{attempts}\nTheir placements:\n\n{placements}", plural(self.attempts.len(), "attempt"))
        };
        if self.routed {
            return format!("{} routed in {}, with no node over capacity.\n{tried}", self.cell, plural(self.iterations, "iteration"));
        }
        let mut text = if !self.attempts.is_empty() {
            let placements = self.attempts.iter().map(|attempt| attempt.placement).max().unwrap_or(0);
            let passes = if self.iterations == 1 { "1 pass".to_string() } else { format!("{} passes", self.iterations) };
            format!("{} was refused after {}, {}.\n{}\n{tried}", self.cell, plural(placements, "placement"), passes, self.message)
        } else if self.iterations == 0 {
            format!("{} was refused before routing.\n{}\n", self.cell, self.message)
        } else {
            format!("{} did not route after {}.\n{}\n", self.cell, plural(self.iterations, "iteration"), self.message)
        };
        if self.closest > 0 && (!self.unreached.is_empty() || !self.contests.is_empty()) {
            let attempt = &self.attempts[self.closest - 1];
            text += &format!("\nThe closest attempt, number {} (placement {}, {} stacks), left:\n", self.closest, attempt.placement, attempt.stacks);
        }
        if !self.unreached.is_empty() {
            text += &format!("\n{} with nothing to route to:\n\n", plural(self.unreached.len(), "terminal"));
            let rows: Vec<Vec<String>> = self
                .unreached
                .iter()
                .map(|entry| vec![entry.net.clone(), entry.terminal.to_string(), entry.problem().to_string()])
                .collect();
            text += &table(&["net", "terminal", "problem"], &rows, &[false, true, false]);
        }
        if !self.contests.is_empty() {
            text += &format!("\n{} still over capacity:\n\n", plural(self.contests.len(), "node"));
            let mut rows = Vec::new();
            for contest in &self.contests {
                for (index, claim) in contest.claims.iter().enumerate() {
                    let node = if index == 0 {
                        vec![contest.plane.name().to_string(), um(contest.x), um(contest.y), contest.layer.clone()]
                    } else {
                        vec![String::new(); 4]
                    };
                    rows.push([node, vec![claim.net.clone(), label(claim.mechanism).to_string()]].concat());
                }
            }
            text += &table(&["plane", "x (um)", "y (um)", "layer", "net", "claims it by"], &rows, &[false, true, true, false, false, false]);
            if self.contests.iter().any(|contest| contest.claims.len() == 1) {
                text += "\nA node that one net claims alone lies in a notch between two shapes of that net.\n";
            }
        }
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Layer;
    use crate::grid::ColumnKind;

    fn grid() -> Grid {
        let mut grid = Grid::new(vec![0, 480], vec![ColumnKind::default(); 2], vec![0, 210]);
        for row in 0..2 {
            for column in 0..2 {
                grid.set(Plane::Metal1, row, column);
            }
        }
        grid
    }

    fn failure(grid: &Grid) -> Failure {
        let node = grid.node(Plane::Metal1, 1, 1).unwrap();
        let contest = |claims: Vec<(&str, Mechanism)>| Contest {
            layer: Layer::Metal1,
            node,
            claims: claims.into_iter().map(|(net, mechanism)| (net.to_string(), mechanism)).collect(),
        };
        Failure {
            message: "routing did not converge after 40 iterations".to_string(),
            iterations: 40,
            unreached: vec![Unreached { net: "VDD".to_string(), terminal: 2, pin: false }],
            contests: vec![
                contest(vec![("B", Mechanism::ViaPad), ("A", Mechanism::Wire)]),
                contest(vec![("A", Mechanism::Spacing), ("C", Mechanism::Spacing)]),
                contest(vec![("C", Mechanism::Wire), ("A", Mechanism::Spacing)]),
                contest(vec![("B", Mechanism::Spacing), ("C", Mechanism::Spacing)]),
            ],
            routes: Vec::new(),
        }
    }

    #[test]
    fn contests_of_one_node_merge_to_each_net_at_its_most_direct_claim() {
        let grid = grid();
        let merged = contested(&grid, &failure(&grid).contests);
        assert_eq!(merged.len(), 1);
        assert_eq!((merged[0].x, merged[0].y, merged[0].plane), (480, 210, Plane::Metal1));
        let claims: Vec<(&str, Mechanism)> = merged[0].claims.iter().map(|claim| (claim.net.as_str(), claim.mechanism)).collect();
        assert_eq!(claims, [("A", Mechanism::Wire), ("B", Mechanism::ViaPad), ("C", Mechanism::Wire)]);
    }

    #[test]
    fn state_survives_its_own_file() {
        let grid = grid();
        let state = State::failed("detox_case", &grid, &failure(&grid));
        let text = state.to_json();
        assert!(text.lines().next().unwrap().contains("generated"), "{text}");
        assert_eq!(State::from_json(&text).unwrap(), state);
    }

    #[test]
    fn report_names_nodes_nets_and_mechanisms() {
        let grid = grid();
        let report = State::failed("detox_case", &grid, &failure(&grid)).report();
        assert!(report.contains("detox_case did not route after 40 iterations."), "{report}");
        assert!(report.contains("Metal1   0.480   0.210  Metal1  A    own wire"), "{report}");
        assert!(report.contains("B    via-pad keep-out"), "{report}");
        assert!(report.contains("C    own wire"), "{report}");
        assert!(report.contains("VDD         2  has no grid node"), "{report}");
    }

    fn attempts() -> Vec<Attempt> {
        ["full", "rails short"]
            .iter()
            .enumerate()
            .map(|(index, stacks)| Attempt {
                placement: 1,
                pairing: 1,
                order: "A B".to_string(),
                stacks: stacks.to_string(),
                passes: 40 + index,
                outcome: format!("outcome \"{index}\""),
            })
            .collect()
    }

    #[test]
    fn attempts_survive_the_file_and_are_listed() {
        let grid = grid();
        let mut state = State::failed("detox_case", &grid, &failure(&grid));
        state.attempts = attempts();
        state.closest = 2;
        state.iterations = 81;
        assert_eq!(State::from_json(&state.to_json()).unwrap(), state);
        let report = state.report();
        assert!(report.starts_with("detox_case was refused after 1 placement, 81 passes.\n"), "{report}");
        assert!(report.contains("        1  rails short      41  outcome \"1\""), "{report}");
        assert!(report.contains("        1        1  A B"), "{report}");
        assert!(report.contains("The closest attempt, number 2 (placement 1, rails short stacks), left:"), "{report}");
    }

    #[test]
    fn one_routed_attempt_is_not_listed() {
        let routing = Routing { nets: Vec::new(), iterations: 2 };
        let one = State::routed("detox_inv_1", &routing).with_attempts(&attempts()[..1]);
        assert!(one.attempts.is_empty());
        let two = State::routed("detox_inv_1", &routing).with_attempts(&attempts());
        assert!(two.report().contains("2 attempts tried:"), "{}", two.report());
    }

    #[test]
    fn garbled_attempts_are_refused() {
        let grid = grid();
        let mut state = State::failed("detox_case", &grid, &failure(&grid));
        state.attempts = attempts();
        state.closest = 2;
        let good = state.to_json();
        let cases = [
            (good.replace("\"closest\": 2", "\"closest\": 3"), "closest attempt 3 of 2"),
            (good.replace("\"placement\": 1,", "\"placement\": 0,"), "placements count from 1"),
            (good.replace("\"pairing\": 1,", "\"pairing\": 3,"), "pairing 3 is neither 1 nor 2"),
            (good.replace("\"passes\": 41", "\"passes\": -41"), "field passes is not a count"),
            (good.replace(" \"closest\": 2,\n", ""), "no field closest"),
        ];
        for (text, expected) in cases {
            let error = State::from_json(&text).expect_err(expected);
            assert!(error.contains(expected), "{error}");
        }
    }

    #[test]
    fn routed_state_says_so() {
        let routing = Routing { nets: Vec::new(), iterations: 1 };
        let state = State::routed("detox_inv_1", &routing);
        assert_eq!(state.report(), "detox_inv_1 routed in 1 iteration, with no node over capacity.\n");
        assert_eq!(State::from_json(&state.to_json()).unwrap(), state);
    }

    #[test]
    fn garbled_states_are_refused() {
        let grid = grid();
        let good = State::failed("detox_case", &grid, &failure(&grid)).to_json();
        let cases = [
            (good[..good.len() / 2].to_string(), "not a routing state"),
            (good.replace("\"via_pad\"", "\"magic\""), "unknown mechanism magic"),
            (good.replace("\"plane\": \"Metal1\"", "\"plane\": \"Metal9\""), "unknown plane Metal9"),
            (good.replace("\"iterations\": 40", "\"iterations\": -1"), "field iterations is not a count"),
            (good.replace(" \"cell\": \"detox_case\",\n", ""), "no field cell"),
            (good.replace("\"routed\": false", "\"routed\": true"), "a routed cell lists"),
        ];
        for (text, expected) in cases {
            let error = State::from_json(&text).expect_err(expected);
            assert!(error.contains(expected), "{error}");
        }
    }
}
