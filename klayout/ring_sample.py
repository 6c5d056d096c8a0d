#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ring_sample.py  Two ring segments of kit pads, clamps and a cut
# -----------------------------------------------------------------------------

import argparse
import os
import re
import sys

import klayout.db as db

TOP       = "detox_ring_sample"
CLAMP     = "detox_clamp_rc"
BREAK     = "detox_rail_break"
PAD_VDD   = "sg13g2_IOPadVdd"
PAD_VSS   = "sg13g2_IOPadVss"
FILLER    = "sg13g2_Filler200"
SITE      = "sg13g2_ioSite"
PORTS     = ("vdd", "vss", "iovdd", "iovss")

# The cut's two vdd ends, each labelled on its own segment
SEGMENTS  = ("vdd_left", "vdd_right")

METAL3       = (30, 0)
METAL3_LABEL = (30, 25)


class RingError(Exception):
    pass


# -----------------------------------------------------------------------------
# LEF
# -----------------------------------------------------------------------------

def read_text(path, what):
    try:
        with open(path, encoding="utf-8", errors="replace") as file:
            return file.read()
    except OSError as error:
        raise RingError(f"{what} {path}: {error.strerror or error}")


def block(text, kind, name, path):
    match = re.search(rf"^\s*{kind}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text, re.M | re.S)
    if not match:
        raise RingError(f"{path}: no {kind} {name} with its END line")
    return match[1]


def size(text, name, path):
    found = re.findall(r"^\s*SIZE\s+(.*?)\s*;?\s*$", text, re.M)
    if not found:
        raise RingError(f"{path}: {name} has no SIZE")
    if len(found) > 1:
        raise RingError(f"{path}: {name} has {len(found)} SIZE lines")
    match = re.fullmatch(r"(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)", found[0])
    if not match:
        raise RingError(f"{path}: {name} has a garbled SIZE '{found[0]}'")
    return micrometres(match[1]), micrometres(match[2])


def micrometres(word):
    return round(float(word) * 1000)


def metal3_rails(macro, path):
    rails = {}
    for pin, body in re.findall(r"^\s*PIN\s+(\w+)\s*$(.*?)^\s*END\s+\1\s*$", macro, re.M | re.S):
        match = re.search(r"LAYER\s+Metal3\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body)
        if match:
            rails[pin] = (micrometres(match[2]), micrometres(match[4]))
    missing = [port for port in PORTS if port not in rails]
    if missing:
        raise RingError(f"{path}: {FILLER} has no Metal3 rail for {', '.join(missing)}")
    return rails


def read_kit_lef(path):
    text = read_text(path, "kit LEF")
    site_width, site_height = size(block(text, "SITE", SITE, path), SITE, path)
    pads = {name: size(block(text, "MACRO", name, path), name, path) for name in (PAD_VDD, PAD_VSS)}
    for name, (_, height) in pads.items():
        if height != site_height:
            raise RingError(f"{path}: {name} is {height / 1000:g} um tall, the site {site_height / 1000:g} um")
    rails = metal3_rails(block(text, "MACRO", FILLER, path), path)
    return site_width, site_height, pads, rails


def read_block_lef(path, name, site_width, site_height):
    text = read_text(path, f"{name} LEF")
    width, height = size(block(text, "MACRO", name, path), name, path)
    if height != site_height:
        raise RingError(f"{path}: {name} is {height / 1000:g} um tall, the io site {site_height / 1000:g} um")
    if width <= 0 or width % site_width:
        raise RingError(f"{path}: {name} is {width / 1000:g} um wide, not a whole number of {site_width / 1000:g} um io sites")
    return width


# -----------------------------------------------------------------------------
# GDS
# -----------------------------------------------------------------------------

def read_gds(path, names, what):
    if not os.path.isfile(path):
        raise RingError(f"{what} {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RingError(f"{what} {path}: unreadable GDS ({str(error).splitlines()[0]})")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise RingError(f"{what} {path}: database unit {layout.dbu} um, 0.001 um is needed")
    missing = [name for name in names if not layout.has_cell(name)]
    if missing:
        raise RingError(f"{what} {path}: no cell {', '.join(missing)}")
    return layout


def place(layout, top, source, name, x):
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, 0)))
    print(f"{name:<18} x = {x / 1000:8.3f} um")
    return cell


def label(layout, top, rails, port, net, x):
    """A text of `net` on the Metal3 rail of the ring port `port` at x."""
    metal = db.Region(top.begin_shapes_rec(layout.layer(*METAL3))).merged()
    bottom, upper = rails[port]
    point = db.Point(x, (bottom + upper) // 2)
    if not metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
        raise RingError(f"no Metal3 under the {net} label at ({point.x / 1000:g}, {point.y / 1000:g}) um")
    top.shapes(layout.layer(*METAL3_LABEL)).insert(db.Text(net, db.Trans(point)))
    print(f"label {net:<12} ({point.x / 1000:g}, {point.y / 1000:g}) um on Metal3")


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def kit_path(given, *parts):
    if given:
        return given
    if not os.environ.get("PDK_ROOT"):
        raise RingError("PDK_ROOT is not set, and no kit file is given")
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_io", *parts)


def build(options):
    # A failed run leaves no stale sample behind
    if os.path.exists(options.output):
        os.remove(options.output)
    options.kit_lef = kit_path(options.kit_lef, "lef", "sg13g2_io.lef")
    options.kit_gds = kit_path(options.kit_gds, "gds", "sg13g2_io.gds")

    site_width, site_height, pads, rails = read_kit_lef(options.kit_lef)
    clamp_width = read_block_lef(options.clamp_lef, CLAMP, site_width, site_height)
    break_width = read_block_lef(options.break_lef, BREAK, site_width, site_height)
    kit = read_gds(options.kit_gds, (PAD_VDD, PAD_VSS), "kit GDS")
    clamp = read_gds(options.clamp_gds, (CLAMP,), "clamp GDS")
    cut = read_gds(options.break_gds, (BREAK,), "rail break GDS")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)

    # Abutted pads and blocks, no gap to fill
    left_clamp = pads[PAD_VDD][0]
    cut_x = left_clamp + clamp_width
    right_clamp = cut_x + break_width
    pad_x = right_clamp + clamp_width
    place(layout, top, kit, PAD_VDD, 0)
    clamp_cell = place(layout, top, clamp, CLAMP, left_clamp)
    place(layout, top, cut, BREAK, cut_x)
    top.insert(db.CellInstArray(clamp_cell.cell_index(), db.Trans(right_clamp, 0)))
    print(f"{CLAMP:<18} x = {right_clamp / 1000:8.3f} um")
    place(layout, top, kit, PAD_VSS, pad_x)

    for port in PORTS:
        if port != "vdd":
            label(layout, top, rails, port, port, cut_x + break_width // 2)
    label(layout, top, rails, "vdd", SEGMENTS[0], left_clamp + clamp_width // 2)
    label(layout, top, rails, "vdd", SEGMENTS[1], right_clamp + clamp_width // 2)

    folder = os.path.dirname(options.output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(options.output)
    width = pad_x + pads[PAD_VSS][0]
    print(f"{TOP}: {width / 1000:g} by {site_height / 1000:g} um, {options.output}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="ring_sample.py")
    parser.add_argument("--clamp-gds", default="build/gds/detox_clamp_rc.gds")
    parser.add_argument("--clamp-lef", default="build/lef/detox_clamp_rc.lef")
    parser.add_argument("--break-gds", default="build/gds/detox_rail_break.gds")
    parser.add_argument("--break-lef", default="build/lef/detox_rail_break.lef")
    parser.add_argument("--kit-gds")
    parser.add_argument("--kit-lef")
    parser.add_argument("--output", default="build/ring/detox_ring_sample.gds")
    options = parser.parse_args(arguments)

    try:
        build(options)
    except RingError as error:
        print(f"ring_sample.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
