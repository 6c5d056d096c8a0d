#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# clock_energy.py  flip-flop clock energy, Liberty against its bench
# -----------------------------------------------------------------------------

import argparse
import math
import sys

import liberty
from liberty import LibertyError

CELL  = "detox_dfrbp_1"
CLOCK = "CLK"
Q     = "Q"

# Edge and load of the bench, both points of the Liberty tables
SLEW_NS = 0.1
LOAD_FF = 8.0

# Largest relative difference of a Liberty figure from the bench
AGREEMENT = 0.05

# Share of vdd within which Q must stand at a rail
RAIL = 0.1

FIGURES = ["e1_pj", "e2_pj", "e3_pj", "e4_pj", "e5_pj", "e6_pj", "e7_pj", "e8_pj",
           "q_before_e1_v", "q_after_e1_v", "q_max_e2_e4_v", "q_min_e2_e4_v", "q_after_e5_v", "q_max_e6_e8_v"]
COLUMNS = ["figure", "liberty_pJ", "ngspice_pJ", "difference_pct"]


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def bench(path):
    """Figures of the bench.csv that scripts/clock_energy.rs writes, by name."""
    values = {}
    for entry in liberty.report_rows(path, ["figure", "value"]):
        name, number = entry["figure"], entry["line"]
        if name not in FIGURES:
            raise LibertyError(f"{path}:{number}: unknown figure {name!r}")
        if name in values:
            raise LibertyError(f"{path}:{number}: {name} a second time")
        values[name] = liberty.number(entry["value"], path, number, name)
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise LibertyError(f"{path}: no {', '.join(missing)}")
    return values


def levels(values, vdd, path):
    """Q must move on e1 and e5 and stand through the other edges."""
    low, high = RAIL * vdd, (1 - RAIL) * vdd
    expected = [("q_before_e1_v", "below", low), ("q_after_e1_v", "above", high), ("q_min_e2_e4_v", "above", high),
                ("q_max_e2_e4_v", "below", vdd + low), ("q_after_e5_v", "below", low), ("q_max_e6_e8_v", "below", low)]
    for name, side, limit in expected:
        value = values[name]
        held = value < limit if side == "below" else value > limit
        if not held:
            raise LibertyError(f"{path}: {name} is {value:g} V, not {side} {limit:g} V, so the bench's edges are not the ones compared")


# -----------------------------------------------------------------------------
# Liberty
# -----------------------------------------------------------------------------

def only(groups, what):
    if len(groups) != 1:
        raise LibertyError(f"{what}: {len(groups)} internal_power groups, not one")
    return groups[0]


def tables(library, power, where):
    found = []
    for kind in ("rise_power", "fall_power"):
        group = power.child(kind)
        if group is None:
            raise LibertyError(f"{power.where()} has no {kind} ({where})")
        found.append(library.table(group))
    return found


def predicted(library):
    """Energies of the bench's edges from the Liberty, in pJ: the clock pin's rise
    and fall, and each CLK to Q edge with the clock's rise added back."""
    cell = library.cell(CELL)
    if cell is None:
        raise LibertyError(f"{library.path}: no cell {CELL}")
    pins = dict(liberty.pins(cell))
    for name in (CLOCK, Q):
        if name not in pins:
            raise LibertyError(f"{cell.where()} has no pin {name}")
    units = library.units
    slew = SLEW_NS * 1e-9 / units.time
    load = LOAD_FF * 1e-15 / units.capacitance
    scale = units.energy * 1e12

    clock = only([power for power in pins[CLOCK].children("internal_power") if not power.value("when")],
                 f"{pins[CLOCK].where()} without a when")
    clock_rise, clock_fall = (table.at(slew, load) * scale for table in tables(library, clock, "the clock pin"))
    arc = only([power for power in pins[Q].children("internal_power") if power.value("related_pin") == CLOCK],
               f"{pins[Q].where()} related to {CLOCK}")
    q_rise, q_fall = (table.at(slew, load) * scale for table in tables(library, arc, f"{CLOCK} to {Q}"))
    return {"clock_rise": clock_rise, "clock_fall": clock_fall,
            "q_rise_with_clock": q_rise + clock_rise, "q_fall_with_clock": q_fall + clock_rise}


def measured(values, vdd):
    """The same energies from the bench, in pJ. The clock edges that move no output are
    the mean of data held high and low; a CLK to Q edge loses the charge of its rising load."""
    charge = LOAD_FF * 1e-15 * vdd * vdd * 1e12
    return {"clock_rise": (values["e3_pj"] + values["e7_pj"]) / 2,
            "clock_fall": (values["e4_pj"] + values["e8_pj"]) / 2,
            "q_rise_with_clock": values["e1_pj"] - charge,
            "q_fall_with_clock": values["e5_pj"] - charge}


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def compare(ours, reference):
    """Rows of the report and the figures that differ by more than AGREEMENT. A figure
    that is not a finite positive number never agrees."""
    rows, failures = [], []
    for name in ("clock_rise", "clock_fall", "q_rise_with_clock", "q_fall_with_clock"):
        written, simulated = ours[name], reference[name]
        if not all(math.isfinite(value) and value > 0 for value in (written, simulated)):
            failures.append(f"{name}: liberty {written} pJ, ngspice {simulated} pJ, not both positive")
            rows.append([name, str(written), str(simulated), ""])
            continue
        difference = (written - simulated) / simulated
        if not abs(difference) <= AGREEMENT:
            failures.append(f"{name} differs by {difference:+.1%}, over {AGREEMENT:.0%}")
        # A difference that rounds to zero prints without a sign of its own
        percent = f"{difference * 100:+.2f}".replace("-0.00", "+0.00")
        rows.append([name, f"{written:.6f}", f"{simulated:.6f}", percent])
    return rows, failures


def report(options):
    library = liberty.read(options.lib)
    vdd = library.group.number("nom_voltage")
    if vdd is None or not vdd > 0:
        raise LibertyError(f"{library.path}: no positive nom_voltage")
    values = bench(options.bench)
    levels(values, vdd, options.bench)
    rows, failures = compare(predicted(library), measured(values, vdd))

    lines = [
        f"# Generated by scripts/clock_energy.py (make clock-energy) from {options.lib} and the ngspice run of benches/clock_energy.sp; do not edit.",
        f"# {CELL} at an edge of {SLEW_NS:g} ns with {LOAD_FF:g} fF on Q and Q_N. clock_rise and clock_fall are the clock pin's internal power against edges that move no output,",
        f"# the mean of data held high and low. q_rise_with_clock and q_fall_with_clock add the clock's rise to the {CLOCK} to {Q} power and stand against a whole edge less its load's charge.",
        f"# Each Liberty figure may differ from the bench by at most {AGREEMENT:.0%}.",
    ]
    text = "\n".join(lines) + "\n" + "".join(",".join(row) + "\n" for row in [COLUMNS] + rows)
    liberty.write(options.out, text)
    for row in rows:
        print(f"{row[0]:18} liberty {row[1]} pJ, ngspice {row[2]} pJ, {row[3]}%")
    if failures:
        raise LibertyError(f"{options.out}: " + "; ".join(failures))
    return 0


def main(arguments):
    parser = argparse.ArgumentParser(prog="clock_energy.py", description="Hold the flip-flop's clock energy in the Liberty to its ngspice bench.")
    parser.add_argument("--lib", required=True, help="the detox Liberty of the typical corner")
    parser.add_argument("--bench", required=True, help="the bench.csv that scripts/clock_energy.rs writes")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    try:
        return report(options)
    except LibertyError as error:
        print(f"clock_energy.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
