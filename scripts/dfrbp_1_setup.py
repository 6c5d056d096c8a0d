#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# dfrbp_1_setup.py  dfrbp_1 setup with D rising, from a clocked flop
# -----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys

import liberty
from liberty import LibertyError

CELL  = "detox_dfrbp_1"
DATA  = "D"
CLOCK = "CLK"

# Port order that the bench's instance assumes
PORTS = ["CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS"]

# D and CLK slews of the checked point, in ns
SLEW_NS = 2.0

# The Liberty's value is widened to the safe side by the larger of these
WIDEN_SHARE = 0.05
WIDEN_NS    = 0.002

# Share of vdd under which Q stands low before the measured edge
RAIL = 0.1

BODY = "benches/dfrbp_1_setup.sp"
ENVIRONMENT = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
LEVEL = re.compile(r"^@@ (q_before|q_end) (\S+)$")

# Log text that voids a run, though ngspice exits 0 after it: spice::FAILURES of the
# characterisation, and every warning
FAILURES = ("singular matrix", "gmin stepping failed", "source stepping failed", "transient op started",
            "timestep too small", "simulation(s) aborted", "error", "failed!", "no such vector", "ignored")


# -----------------------------------------------------------------------------
# Liberty
# -----------------------------------------------------------------------------

def setup_rise(library):
    """The setup_rising rise_constraint of D at both slews, in ns."""
    cell = library.cell(CELL)
    if cell is None:
        raise LibertyError(f"{library.path}: no cell {CELL}")
    pins = dict(liberty.pins(cell))
    if DATA not in pins:
        raise LibertyError(f"{cell.where()} has no pin {DATA}")
    found = [timing for timing in pins[DATA].children("timing")
             if timing.value("timing_type") == "setup_rising" and timing.value("related_pin") == CLOCK]
    if len(found) != 1:
        raise LibertyError(f"{pins[DATA].where()}: {len(found)} setup_rising groups related to {CLOCK}, not one")
    group = found[0].child("rise_constraint")
    if group is None:
        raise LibertyError(f"{found[0].where()} has no rise_constraint")
    table = library.table(group)
    if table.variables != ["constrained_pin_transition", "related_pin_transition"]:
        raise LibertyError(f"{group.where()}: variables {', '.join(table.variables)} are not the constrained and related slews")
    slew = SLEW_NS * 1e-9 / library.units.time
    indices = []
    for number, axis in enumerate(table.axes, start=1):
        hits = [index for index, value in enumerate(axis) if abs(value - slew) <= 1e-9 * slew]
        if not hits:
            raise LibertyError(f"{group.where()}: index_{number} holds no {SLEW_NS:g} ns")
        indices.append(hits[0])
    return table.values[indices[0]][indices[1]] * library.units.time * 1e9


def widened(value):
    """A setup time moved to the safe side, later, by 5% of itself or 2 ps."""
    return value + max(WIDEN_SHARE * abs(value), WIDEN_NS)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def ports(path):
    """Ports of the cell's subcircuit in a netlist, continuation lines joined."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == CELL:
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                words += more[1:].split()
            return [word for word in words[2:] if "=" not in word]
    raise LibertyError(f"{path}: no .subckt {CELL}")


def deck(header, netlist, tau, body):
    return (f"dfrbp_1_setup : D rises {tau * 1e3:.3f} ps before CLK into a flop that stored a 0\n"
            f".include {header}\n.include {netlist}\n.param tau = {tau:.6f}n\n{body}")


def levels(log, path):
    """Q before the edge and at the end, in V, from the bench's echo lines."""
    found = {}
    for line in log.splitlines():
        match = LEVEL.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise LibertyError(f"{path}: {name} printed twice")
        found[name] = liberty.number(text, path, 0, name)
    missing = [name for name in ("q_before", "q_end") if name not in found]
    if missing:
        raise LibertyError(f"{path}: the bench printed no {', '.join(missing)}")
    return found["q_before"], found["q_end"]


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def run(options):
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise LibertyError(f"{', '.join(missing)} not set; signoff runs this bench")
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = liberty.number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD", 0, "vdd")
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    path = os.path.join(options.libs, corner, "detox.lib")
    if not os.path.isfile(path):
        raise LibertyError(f"{path}: no Liberty of corner {corner}")
    value = setup_rise(liberty.read(path))
    tau = widened(value)

    order = ports(netlist)
    if order != PORTS:
        raise LibertyError(f"{netlist}: {CELL} has ports {' '.join(order)}, and the bench wires {' '.join(PORTS)}")
    with open(options.body) as handle:
        body = handle.read()
    deck_path = os.path.join(folder, "dfrbp_1_setup.sp")
    with open(deck_path, "w") as handle:
        handle.write(deck(os.environ["SIGNOFF_HEADER"], netlist, tau, body))

    log_path = os.path.join(folder, "dfrbp_1_setup.log")
    try:
        result = subprocess.run([options.ngspice, "-b", deck_path], capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise LibertyError(f"{deck_path}: ngspice did not run: {error}")
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise LibertyError(f"{log_path}: ngspice exited with {result.returncode}")
    voiding = [line for line in log.splitlines()
               if line.strip().lower().startswith("warning") or any(text in line.lower() for text in FAILURES)]
    if voiding:
        raise LibertyError(f"{log_path}: {voiding[0].strip()}")
    q_before, q_end = levels(log, log_path)
    if not q_before < RAIL * vdd:
        raise LibertyError(f"{log_path}: Q is {q_before:g} V before the edge, so the first clock pulse stored no 0")

    print(f"liberty_ps = {value * 1e3:.3f}")
    print(f"tau_ps = {tau * 1e3:.3f}")
    print(f"q_end_pct = {100 * q_end / vdd:.2f}")


def main(arguments):
    parser = argparse.ArgumentParser(description="dfrbp_1 setup with D rising at the Liberty's value, from a clocked flop")
    parser.add_argument("--libs", required=True, help="folder of the Liberty corners, each CORNER/detox.lib")
    parser.add_argument("--body", default=BODY, help="the bench's deck below its title and includes")
    parser.add_argument("--ngspice", default="ngspice")
    options = parser.parse_args(arguments)
    try:
        run(options)
    except (LibertyError, OSError) as error:
        print(f"dfrbp_1_setup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
