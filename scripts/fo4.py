#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# fo4.py  FO4 delay of inv_1 from Liberty and ngspice
# -----------------------------------------------------------------------------

import argparse
import math
import re
import sys

import liberty
from liberty import LibertyError

CELL       = "detox_inv_1"
KIT_CELL   = "sg13g2_inv_1"
FANOUT     = 4
START_NS   = 0.1
TOLERANCE  = 0.01e-12
ITERATIONS = 100

# Largest relative difference of the prediction from the ngspice chain
# (the specification's tolerance for the ring prediction)
AGREEMENT = 0.10

COLUMNS = ["source", "cell", "rise_ps", "fall_ps", "mean_ps", "rise_slew_ps", "fall_slew_ps", "load_fF"]
CHAIN_COLUMNS = ["corner", "stages", "stage", "rise_ps", "fall_ps", "rise_slew_ps", "fall_slew_ps"]
FIGURES = ["rise_ps", "fall_ps", "mean_ps", "rise_slew_ps", "fall_slew_ps"]

# A figure as the reports write it, since float() also takes nan, inf and 1_0
FIGURE = re.compile(r"^[0-9]+(\.[0-9]+)?$")


class Fo4:
    def __init__(self, rise, fall, rise_slew, fall_slew, load, iterations):
        self.rise = rise
        self.fall = fall
        self.rise_slew = rise_slew
        self.fall_slew = fall_slew
        self.load = load
        self.iterations = iterations

    @property
    def mean(self):
        return (self.rise + self.fall) / 2


# -----------------------------------------------------------------------------
# Liberty prediction
# -----------------------------------------------------------------------------

def predict(library, name):
    """Each stage drives FANOUT inputs of the same cell, and its input slew is
    the output slew of the stage before, of the opposite edge. The slews are
    iterated from START_NS until neither moves by more than TOLERANCE."""
    cell = library.cell(name)
    if cell is None:
        raise LibertyError(f"{library.path}: no cell {name}")
    pins = liberty.pins(cell)
    inputs = [(pin, group) for pin, group in pins if liberty.direction(group) == "input"]
    outputs = [(pin, group) for pin, group in pins if liberty.direction(group) == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise LibertyError(f"{cell.where()} is not an inverter: {len(inputs)} inputs and {len(outputs)} outputs")
    (input_name, input_pin), (output_name, output_pin) = inputs[0], outputs[0]
    capacitance = input_pin.number("capacitance")
    if capacitance is None:
        raise LibertyError(f"{input_pin.where()} has no capacitance")

    arcs = [timing for timing in liberty.delay_arcs(output_pin) if timing.value("related_pin") == input_name]
    if len(arcs) != 1:
        raise LibertyError(f"{output_pin.where()} has {len(arcs)} delay arcs from {input_name}, not one")
    timing = arcs[0]
    if timing.value("timing_sense") != "negative_unate":
        raise LibertyError(f"{timing.where()} is not negative_unate, so {name} cannot form an inverter chain")
    tables = {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        group = timing.child(kind)
        if group is None:
            raise LibertyError(f"{timing.where()} has no {kind}")
        tables[kind] = library.table(group)

    units = library.units
    load = FANOUT * capacitance
    tolerance = TOLERANCE / units.time
    rise_slew = fall_slew = START_NS * 1e-9 / units.time
    for iteration in range(1, ITERATIONS + 1):
        # A rising output follows a falling input, whose slew is a fall slew
        rise = tables["cell_rise"].at(fall_slew, load)
        fall = tables["cell_fall"].at(rise_slew, load)
        next_rise_slew = tables["rise_transition"].at(fall_slew, load)
        next_fall_slew = tables["fall_transition"].at(rise_slew, load)
        moved = max(abs(next_rise_slew - rise_slew), abs(next_fall_slew - fall_slew))
        rise_slew, fall_slew = next_rise_slew, next_fall_slew
        if moved < tolerance:
            # Delays of the converged slews
            rise = tables["cell_rise"].at(fall_slew, load)
            fall = tables["cell_fall"].at(rise_slew, load)
            return Fo4(rise * units.time, fall * units.time, rise_slew * units.time, fall_slew * units.time,
                       load * units.capacitance, iteration)
    raise LibertyError(f"{cell.where()}: the FO4 slews did not settle within {TOLERANCE * 1e12:g} ps in {ITERATIONS} iterations")


def row(source, cell, figures):
    return [source, cell, f"{figures.rise * 1e12:.1f}", f"{figures.fall * 1e12:.1f}", f"{figures.mean * 1e12:.1f}",
            f"{figures.rise_slew * 1e12:.1f}", f"{figures.fall_slew * 1e12:.1f}",
            "" if figures.load is None else f"{figures.load * 1e15:.2f}"]


# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------

def value(path, entry, column):
    """A figure in s; zero, a negative figure and anything but a plain number fail."""
    text = entry[column]
    if not FIGURE.match(text) or not 0 < float(text) < math.inf:
        raise LibertyError(f"{path}:{entry['line']}: {column} {text!r} of {entry.get('source', 'the chain')} is not a number above zero")
    return float(text) * 1e-12


def count(path, entry, column):
    text = entry[column]
    if not re.fullmatch(r"[1-9][0-9]*", text):
        raise LibertyError(f"{path}:{entry['line']}: {column} {text!r} of the chain is not a count")
    return int(text)


def chain(path):
    rows = liberty.report_rows(path, CHAIN_COLUMNS)
    if len(rows) != 1:
        raise LibertyError(f"{path}: holds {len(rows)} chain rows, not one")
    entry = rows[0]
    if not entry["corner"]:
        raise LibertyError(f"{path}:{entry['line']}: the chain names no corner")
    if count(path, entry, "stage") > count(path, entry, "stages"):
        raise LibertyError(f"{path}:{entry['line']}: stage {entry['stage']} lies past the {entry['stages']} stages of the chain")
    return Fo4(value(path, entry, "rise_ps"), value(path, entry, "fall_ps"), value(path, entry, "rise_slew_ps"),
               value(path, entry, "fall_slew_ps"), None, None), entry


def report(options):
    library = liberty.read(options.lib)
    kit = liberty.read_kit(options.kit_lib)
    ours = predict(library, CELL)
    theirs = predict(kit, KIT_CELL)
    simulated, entry = chain(options.chain)

    lines = [
        f"# Generated by scripts/fo4.py (make fo4) from {options.lib}, the kit's {kit.name} and the ngspice chain of scripts/fo4_chain.rs; do not edit.",
        f"# liberty: each stage drives {FANOUT} inputs of the cell, its input slew is the previous stage's output slew, iterated until both slews move by less than {TOLERANCE * 1e12:g} ps.",
        f"# ngspice: {entry['stages']} extracted {CELL} in a chain, each output loaded by {FANOUT} {CELL} inputs whose side loads drive {FANOUT} more, at {entry['corner']}, measured at stage {entry['stage']}.",
        f"# mean is the mean of rise and fall. The liberty and ngspice rows of {CELL} may differ by at most {AGREEMENT:.0%}.",
    ]
    rows = [COLUMNS, row("liberty", CELL, ours), row("ngspice", CELL, simulated), row("kit_liberty", KIT_CELL, theirs)]
    text = "\n".join(lines) + "\n" + "".join(",".join(values) + "\n" for values in rows)
    liberty.write(options.out, text)
    return 0


def check(options):
    """Recomputes the Liberty prediction and holds it within AGREEMENT of the
    ngspice row of the report, for rise, fall and their mean. Each limit is
    written so that a NaN fails it."""
    library = liberty.read(options.lib)
    ours = predict(library, CELL)
    entries = liberty.report_rows(options.report, COLUMNS)
    rows = {}
    for entry in entries:
        if entry["source"] in rows:
            raise LibertyError(f"{options.report}:{entry['line']}: a second {entry['source']} row")
        for column in FIGURES:
            value(options.report, entry, column)
        if entry["load_fF"]:
            value(options.report, entry, "load_fF")
        rows[entry["source"]] = entry
    for source in ("liberty", "ngspice"):
        if source not in rows:
            raise LibertyError(f"{options.report}: no {source} row")
    simulated = rows["ngspice"]
    failures = []
    for edge, predicted in (("rise", ours.rise), ("fall", ours.fall), ("mean", ours.mean)):
        reference = value(options.report, simulated, f"{edge}_ps")
        written = value(options.report, rows["liberty"], f"{edge}_ps")
        difference = (predicted - reference) / reference
        print(f"{edge}: liberty {predicted * 1e12:.1f} ps, ngspice {reference * 1e12:.1f} ps, {difference:+.1%}")
        if not abs(difference) <= AGREEMENT:
            failures.append(f"{edge} differs by {difference:+.1%}, over {AGREEMENT:.0%}")
        # The report's own Liberty row must come from the same file
        if not abs(written - predicted) <= 0.05e-12:
            failures.append(f"the report's liberty {edge} of {written * 1e12:.1f} ps is not {predicted * 1e12:.1f} ps from {options.lib}; run make fo4")
    # Each figure is rounded to 0.1 ps, so their mean may be 0.1 ps off
    mean = (value(options.report, simulated, "rise_ps") + value(options.report, simulated, "fall_ps")) / 2
    if not abs(value(options.report, simulated, "mean_ps") - mean) <= 0.1e-12 + 1e-18:
        failures.append("the ngspice mean is not the mean of its rise and fall")
    if failures:
        raise LibertyError(f"{options.report}: " + "; ".join(failures))
    return 0


def show(options):
    figures = predict(liberty.read(options.lib), options.cell)
    print(",".join(COLUMNS))
    print(",".join(row("liberty", options.cell, figures)))
    print(f"iterations,{figures.iterations}")
    return 0


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="fo4.py", description="FO4 delay of inv_1 from Liberty and from the ngspice chain.")
    commands = parser.add_subparsers(dest="command", required=True)

    predict_command = commands.add_parser("predict", help="print the Liberty prediction of one inverter")
    predict_command.add_argument("--lib", required=True)
    predict_command.add_argument("--cell", default=CELL)
    predict_command.set_defaults(run=show)

    report_command = commands.add_parser("report", help="write the FO4 report")
    report_command.add_argument("--lib", required=True, help="the detox Liberty of the typical corner")
    report_command.add_argument("--kit-lib", help="the kit's typical Liberty (default: $PDK_ROOT/" + liberty.KIT_LIB + ")")
    report_command.add_argument("--chain", required=True, help="the chain.csv that scripts/fo4_chain.rs writes")
    report_command.add_argument("--out", required=True)
    report_command.set_defaults(run=report)

    check_command = commands.add_parser("check", help="hold the Liberty prediction to the report's ngspice row")
    check_command.add_argument("--lib", required=True)
    check_command.add_argument("--report", required=True)
    check_command.set_defaults(run=check)

    options = parser.parse_args(arguments)
    try:
        return options.run(options)
    except LibertyError as error:
        print(f"fo4.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
