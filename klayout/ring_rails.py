#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ring_rails.py  Ring nets continuous side to side and apart
# -----------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db

METALS = [
    ("Metal1", (8, 0)),
    ("Metal2", (10, 0)),
    ("Metal3", (30, 0)),
    ("Metal4", (50, 0)),
    ("Metal5", (67, 0)),
    ("TopMetal1", (126, 0)),
    ("TopMetal2", (134, 0)),
]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXT = 25
BOUNDARY = (189, 4)


class RailError(Exception):
    pass


def load(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RailError(f"{path}: cannot read the GDS ({str(error).splitlines()[0]})")
    cell = layout.cell(name) if name else layout.top_cell()
    if cell is None:
        raise RailError(f"{path}: no cell {name}")
    return layout, cell


def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = []
    for name, (layer, datatype) in METALS:
        metal = l2n.make_layer(layout.layer(layer, datatype), name)
        l2n.connect(metal)
        metals.append(metal)
    for index, (layer, datatype) in enumerate(CUTS):
        cut = l2n.make_layer(layout.layer(layer, datatype), f"cut{index}")
        l2n.connect(cut)
        l2n.connect(metals[index], cut)
        l2n.connect(cut, metals[index + 1])
    l2n.extract_netlist()
    return l2n, metals


def labels(layout, cell):
    found = []
    for index, (name, (layer, _)) in enumerate(METALS):
        for purpose in (TEXT, 0, 2):
            layer_index = layout.find_layer(layer, purpose)
            if layer_index is None:
                continue
            for shape in cell.shapes(layer_index).each():
                if shape.is_text():
                    found.append((shape.text.string, index, shape.text.trans.disp))
    return found


def sides(layout, cell):
    boundary = layout.find_layer(*BOUNDARY)
    box = db.Region(cell.begin_shapes_rec(boundary)).bbox() if boundary is not None else db.Box()
    if box.empty():
        box = cell.bbox()
    return box.left, box.right


def check(path, name, ports):
    layout, cell = load(path, name)
    l2n, metals = extract(layout, cell)
    left, right = sides(layout, cell)
    texts = labels(layout, cell)
    problems = []
    nets = {}
    for port in ports:
        placed = [(index, point) for text, index, point in texts if text == port]
        if not placed:
            problems.append(f"{port}: no label on metal in {cell.name}")
            continue
        for index, point in placed:
            net = l2n.probe_net(metals[index], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
            if net is None:
                problems.append(f"{port}: the label at ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um is on no {METALS[index][0]}")
                continue
            nets.setdefault(port, set()).add(net.cluster_id)
            reach = db.Box()
            for metal in metals:
                reach += l2n.shapes_of_net(net, metal, True).bbox()
            if reach.left > left:
                problems.append(f"{port}: the net ends {(reach.left - left) * layout.dbu:.3f} um short of the left side")
            if reach.right < right:
                problems.append(f"{port}: the net ends {(right - reach.right) * layout.dbu:.3f} um short of the right side")
    for port, clusters in nets.items():
        if len(clusters) > 1:
            problems.append(f"{port}: its labels lie on {len(clusters)} separate nets")
    owners = {}
    for port, clusters in nets.items():
        for cluster in clusters:
            owners.setdefault(cluster, []).append(port)
    for shared in owners.values():
        if len(shared) > 1:
            problems.append(f"{' and '.join(sorted(shared))} are one net")
    return cell.name, problems


def main(arguments):
    parser = argparse.ArgumentParser(description="Check that ring nets run side to side and stay apart.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="")
    parser.add_argument("--ports", default="vdd,vss,iovdd,iovss")
    options = parser.parse_args(arguments)
    ports = [port for port in options.ports.split(",") if port]
    if not ports:
        print("ring_rails.py: no ports to check", file=sys.stderr)
        return 2
    try:
        name, problems = check(options.gds, options.cell, ports)
    except RailError as error:
        print(f"ring_rails.py: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"FAIL {name}: {problem}")
    if problems:
        return 1
    print(f"PASS {name}: {', '.join(ports)} each run side to side on one net of their own")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
