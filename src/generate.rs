// ============================================================================
// generate.rs : netlist to routed cell, stage by stage
// ============================================================================

use std::collections::BTreeMap;

use crate::draw::{self, Cell, CellClass, Stacks};
use crate::geom::{Label, Layer, Rect};
use crate::grid::{self, Grid, Node, Plane};
use crate::netlist::{Direction, Subckt};
use crate::place::{self, Placement};
use crate::route::{self, NetSpec, RouteRules, Routing, Slot, Terminal};
use crate::tech::Template;
use crate::why::{plural, Attempt, Refused, State};

fn pin_slots(grid: &Grid, template: &Template) -> Vec<Slot> {
    let mut slots = Vec::new();
    let endcap = template.via1 / 2 + template.via1_endcap;
    for (column, kind) in grid.kinds.iter().enumerate() {
        if !kind.track {
            continue;
        }
        let x = grid.columns[column];
        for row in (0..grid.rows.len()).step_by(2) {
            let nodes: Option<Vec<Node>> = (row..row + 3).map(|r| grid.node(Plane::Metal1, r, column)).collect();
            if let Some(nodes) = nodes {
                let rect = Rect::new(
                    x - template.pin_width / 2,
                    grid.rows[row] - endcap,
                    x + template.pin_width / 2,
                    grid.rows[row + 2] + endcap,
                );
                slots.push(Slot { nodes, rect });
            }
        }
    }
    slots
}

fn nodes_in(grid: &Grid, plane: Plane, x: i64, y_range: (i64, i64)) -> Vec<Node> {
    let Some(column) = grid.columns.iter().position(|&c| c == x) else { return Vec::new() };
    (0..grid.rows.len())
        .filter(|&row| grid.rows[row] >= y_range.0 && grid.rows[row] <= y_range.1)
        .filter_map(|row| grid.node(plane, row, column))
        .collect()
}


pub struct Generated {
    pub cell: Cell,
    pub placement: Placement,
    pub grid: Grid,
    pub nets: Vec<NetSpec>,
    pub routing: Routing,
    /// Every attempt that the generator made, the routed one last
    pub attempts: Vec<Attempt>,
}

pub fn generate(subckt: &Subckt, template: &Template) -> Result<Generated, Refused> {
    generate_with(subckt, template, route::ITERATIONS)
}

/// The same, with the router's pass count set. Each placement of the
/// placer's order is routed with each contact-stack policy in turn, and the
/// cell is refused only when none of them routes.
pub fn generate_with(subckt: &Subckt, template: &Template, iterations: usize) -> Result<Generated, Refused> {
    for rail in ["VDD", "VSS"] {
        if !subckt.is_port(rail) {
            return Err(format!("{}: {} has no {rail} port", subckt.file, subckt.name).into());
        }
    }
    let clocks = clock_nets(subckt);
    let placements = place::placements(subckt, template, &clocks, place::PLACEMENTS)?;
    let mut attempts: Vec<Attempt> = Vec::new();
    let mut failures: Vec<Refused> = Vec::new();
    for (rank, placement) in placements.iter().enumerate() {
        let grid = grid::build(template, placement);
        for stacks in draw::STACKS {
            let mut record = Attempt {
                placement: rank + 1,
                pairing: placement.pairing,
                order: place::columns(placement),
                stacks: stacks.name().to_string(),
                passes: 0,
                outcome: String::new(),
            };
            match attempt(subckt, template, placement, &grid, &clocks, stacks, iterations) {
                Ok(mut generated) => {
                    generated.cell.placement = rank + 1;
                    record.passes = generated.routing.iterations;
                    record.outcome = "routed".to_string();
                    attempts.push(record);
                    generated.attempts = attempts;
                    return Ok(generated);
                }
                Err(refused) => {
                    record.passes = refused.state.as_ref().map_or(0, |state| state.iterations);
                    record.outcome = refused.message.strip_prefix(&format!("{}: ", subckt.name)).unwrap_or(&refused.message).to_string();
                    attempts.push(record);
                    failures.push(refused);
                }
            }
        }
    }
    Err(refusal(&subckt.name, placements.len(), attempts, failures))
}

/// The refusal after every attempt failed. Its routing state is that of the
/// closest attempt: fewest terminals without a node, then fewest contested
/// nodes, the earlier attempt on a tie.
pub fn refusal(cell: &str, placements: usize, attempts: Vec<Attempt>, failures: Vec<Refused>) -> Refused {
    let closest = failures
        .iter()
        .enumerate()
        .filter_map(|(index, refused)| refused.state.as_ref().map(|state| (index, state.unreached.len(), state.contests.len())))
        .min_by_key(|&(index, unreached, contests)| (unreached, contests, index))
        .map(|(index, _, _)| index);
    let index = closest.unwrap_or(0);
    let passes: usize = attempts.iter().map(|attempt| attempt.passes).sum();
    let Some(chosen) = attempts.get(index) else {
        return Refused::from(format!("{cell}: no placement to route"));
    };
    let by_placement: Vec<String> = (1..=placements)
        .map(|rank| {
            let passes: usize = attempts.iter().filter(|attempt| attempt.placement == rank).map(|attempt| attempt.passes).sum();
            format!("{rank} with {}", plural(passes, "pass"))
        })
        .collect();
    let message = format!(
        "{cell}: every placement failed ({}: {}; {}, {} in all); closest: placement {}, {} stacks: {}",
        plural(placements, "placement"),
        by_placement.join(", "),
        plural(attempts.len(), "attempt"),
        plural(passes, "pass"),
        chosen.placement,
        chosen.stacks,
        chosen.outcome
    );
    let state = closest.and_then(|index| failures[index].state.clone()).map(|mut state| {
        state.message = message.strip_prefix(&format!("{cell}: ")).unwrap_or(&message).to_string();
        state.iterations = passes;
        state.closest = index + 1;
        state.attempts = attempts;
        state
    });
    Refused { message, state }
}

/// Routes and draws one cell with one contact-stack policy.
fn attempt(
    subckt: &Subckt,
    template: &Template,
    placement: &Placement,
    grid: &Grid,
    clocks: &[String],
    stacks: Stacks,
    iterations: usize,
) -> Result<Generated, Refused> {
    let grid = grid.clone();
    let placement = placement.clone();
    let mut cell = Cell::new(&subckt.name, CellClass::Core, placement.width, template);
    cell.transistors = subckt.devices.len();
    cell.breaks = placement.breaks;
    if let place::Search::Restarts { seed, restarts } = placement.search {
        cell.seed = Some(seed);
        cell.restarts = restarts;
    }
    cell.stacks = stacks;
    for port in &subckt.ports {
        cell.ports.push((port.clone(), subckt.direction(port)));
    }
    draw::frame(&mut cell, template, true);

    // Nets of the devices
    let mut specs: BTreeMap<String, NetSpec> = BTreeMap::new();
    let spec = |name: &str| -> NetSpec {
        NetSpec { name: name.to_string(), clock: clocks.iter().any(|clock| clock == name), terminals: Vec::new(), fixed: Vec::new() }
    };
    for device in &subckt.devices {
        for net in [&device.drain, &device.gate, &device.source] {
            specs.entry(net.clone()).or_insert_with(|| spec(net));
        }
    }
    for rail in ["VDD", "VSS"] {
        specs.entry(rail.to_string()).or_insert_with(|| spec(rail));
    }

    // Gates and contact stacks are fixed shapes and terminals of their nets
    for shape in draw::devices(template, &placement, stacks) {
        if let Some(name) = &shape.net {
            let plane = match shape.layer {
                Layer::GatPoly => Some(Plane::Poly),
                Layer::Metal1 => Some(Plane::Metal1),
                _ => None,
            };
            if let Some(plane) = plane {
                let x = (shape.rect.x0 + shape.rect.x1) / 2;
                let net = specs.get_mut(name).ok_or_else(|| format!("{}: shape of unknown net {name}", subckt.file))?;
                net.fixed.push((shape.layer, shape.rect));
                net.terminals.push(Terminal::AnyOf(nodes_in(&grid, plane, x, (shape.rect.y0, shape.rect.y1))));
            }
        }
        cell.shapes.push(shape);
    }

    // Rails
    let rail = template.rail_width / 2;
    for (name, y) in [("VSS", 0), ("VDD", template.row_height)] {
        let net = specs.get_mut(name).unwrap();
        net.fixed.push((Layer::Metal1, Rect::new(0, y - rail, placement.width, y + rail)));
        let nodes: Vec<Node> = match grid.row_of(y) {
            Some(row) => (0..grid.columns.len()).filter_map(|column| grid.node(Plane::Metal1, row, column)).collect(),
            None => Vec::new(),
        };
        net.terminals.push(Terminal::AnyOf(nodes));
    }

    // Pins
    let slots = pin_slots(&grid, template);
    for port in &subckt.ports {
        if matches!(subckt.direction(port), Direction::Input | Direction::Output) {
            let net = specs.get_mut(port).ok_or_else(|| format!("{}: port {port} has no device", subckt.file))?;
            net.terminals.push(Terminal::Slots(slots.clone()));
        }
    }

    // Route
    let nets: Vec<NetSpec> = specs.into_values().collect();
    let rules = RouteRules { max_iterations: iterations, ..RouteRules::from_template(template) };
    let routing = route::route(&grid, &rules, &nets).map_err(|failure| Refused::routing(&subckt.name, &grid, &failure))?;
    cell.iterations = routing.iterations;
    for (spec, net_route) in nets.iter().zip(&routing.nets) {
        for shape in &net_route.footprints {
            cell.add(shape.layer, shape.rect, Some(&spec.name));
        }
        if let Some(slot) = &net_route.slot {
            let (x, _) = grid.xy(slot.nodes[1]);
            let y = (slot.rect.y0 + slot.rect.y1) / 2;
            cell.labels.push(Label { layer: Layer::Metal1Text, text: spec.name.clone(), x, y });
        }
    }
    // A check after routing fails the attempt with the passes that the routing took
    let after_routing = |message: String| Refused {
        state: Some(Box::new(State::failed_after_routing(&subckt.name, &routing, &message))),
        message: format!("{}: {message}", subckt.name),
    };
    crate::checks::poly_gates(&grid, &nets, &routing).map_err(after_routing)?;

    draw::merge_runs(&mut cell);
    draw::trim(&mut cell, template);
    crate::checks::drawn_shapes(&cell, template).map_err(after_routing)?;
    draw::add_pins(&mut cell);
    Ok(Generated { cell, placement, grid, nets, routing, attempts: Vec::new() })
}

/// Clock ports (names beginning with CLK) and the outputs of the inverters
/// and buffers that they drive, so that a cell's own clock phases are routed
/// first too.
pub fn clock_nets(subckt: &Subckt) -> Vec<String> {
    let mut clocks: Vec<String> = subckt.ports.iter().filter(|port| port.starts_with("CLK")).cloned().collect();
    loop {
        let found: Vec<String> = subckt
            .devices
            .iter()
            .filter(|device| clocks.contains(&device.gate) && ["VDD", "VSS"].contains(&device.source.as_str()))
            .map(|device| device.drain.clone())
            .filter(|net| !clocks.contains(net) && !["VDD", "VSS"].contains(&net.as_str()))
            .collect();
        if found.is_empty() {
            return clocks;
        }
        for net in found {
            if !clocks.contains(&net) {
                clocks.push(net);
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::grid::Plane;
    use crate::route::Unreached;
    use crate::why::{Claim, Contested};

    fn attempt(placement: usize, stacks: &str, passes: usize) -> Attempt {
        Attempt { placement, pairing: 1, order: "A B".to_string(), stacks: stacks.to_string(), passes, outcome: format!("failure {placement} {stacks}") }
    }

    /// A failed attempt's state with some unreached terminals and contested nodes.
    fn failed(unreached: usize, contests: usize) -> Refused {
        let claim = |net: &str| Claim { net: net.to_string(), mechanism: crate::route::Mechanism::Wire };
        let state = State {
            cell: "detox_case".to_string(),
            routed: false,
            iterations: 60,
            message: "routing did not converge".to_string(),
            unreached: (0..unreached).map(|terminal| Unreached { net: "VDD".to_string(), terminal, pin: false }).collect(),
            contests: (0..contests)
                .map(|index| Contested { plane: Plane::Metal1, layer: "Metal1".to_string(), x: index as i64, y: 0, claims: vec![claim("A"), claim("B")] })
                .collect(),
            attempts: Vec::new(),
            closest: 0,
        };
        Refused { message: "detox_case: routing did not converge".to_string(), state: Some(Box::new(state)) }
    }

    fn closest(failures: Vec<Refused>) -> (usize, String) {
        let attempts: Vec<Attempt> = (0..failures.len()).map(|index| attempt(index / 3 + 1, ["full", "rails short", "all short"][index % 3], 60)).collect();
        let refused = refusal("detox_case", 2, attempts, failures);
        (refused.state.expect("a routing state").closest, refused.message)
    }

    #[test]
    fn fewest_contested_nodes_is_closest_in_either_order() {
        assert_eq!(closest(vec![failed(0, 5), failed(0, 4)]).0, 2);
        assert_eq!(closest(vec![failed(0, 4), failed(0, 5)]).0, 1);
    }

    #[test]
    fn fewer_unreached_terminals_outweigh_contests() {
        assert_eq!(closest(vec![failed(1, 0), failed(0, 9)]).0, 2);
        assert_eq!(closest(vec![failed(0, 9), failed(1, 0)]).0, 1);
    }

    #[test]
    fn a_tie_keeps_the_earlier_attempt() {
        assert_eq!(closest(vec![failed(0, 3), failed(0, 3), failed(0, 3)]).0, 1);
    }

    #[test]
    fn refusal_counts_every_attempt_and_pass() {
        let failures = vec![failed(0, 7), failed(0, 2), failed(0, 6), failed(0, 8)];
        let (_, message) = closest(failures);
        assert_eq!(
            message,
            "detox_case: every placement failed (2 placements: 1 with 180 passes, 2 with 60 passes; 4 attempts, 240 passes in all); closest: placement 1, rails short stacks: failure 1 rails short"
        );
    }

    #[test]
    fn refusal_without_a_routing_state_keeps_the_first_reason() {
        let refused = refusal("detox_case", 1, vec![attempt(1, "full", 0)], vec![Refused::from("detox_case: no pin slot".to_string())]);
        assert!(refused.state.is_none());
        assert!(refused.message.contains("(1 placement: 1 with 0 passes; 1 attempt, 0 passes in all)"), "{}", refused.message);
    }
}
