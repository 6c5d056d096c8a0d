#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ring_rails.py  Ring nets continuous, apart and holding every rail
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
PIN = 2
TEXT = 25
BOUNDARY = (189, 4)
SIDES = ("left", "right")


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


def um(value, layout):
    return f"{value * layout.dbu:.3f}"


def reach(l2n, metals, net):
    box = db.Box()
    for metal in metals:
        box += l2n.shapes_of_net(net, metal, True).bbox()
    return box


def loose_rails(layout, cell, l2n, metals, nets):
    # Rail shapes are taken from the cell itself and not from its subcells, because
    # the kit's pads carry pin shapes of their own device nets on the same datatype.
    problems = []
    count = 0
    for index, (name, (layer, datatype)) in enumerate(METALS):
        pin_layer = layout.find_layer(layer, PIN)
        if pin_layer is None:
            continue
        rails = db.Region(cell.shapes(pin_layer))
        count += rails.count()
        owned = db.Region()
        for net in nets:
            owned += l2n.shapes_of_net(net, metals[index], True)
        drawn_layer = layout.find_layer(layer, datatype)
        drawn = db.Region(cell.begin_shapes_rec(drawn_layer)) if drawn_layer is not None else db.Region()
        loose = rails - owned
        for pieces, verdict in ((loose & drawn, "joins no port"), (loose - drawn, f"has no drawn {name} under it")):
            for polygon in pieces.each():
                box = polygon.bbox()
                corners = f"({um(box.left, layout)}, {um(box.bottom, layout)}) to ({um(box.right, layout)}, {um(box.top, layout)}) um"
                problems.append(f"{name}: the rail piece from {corners} {verdict}")
    return problems, count


def check(path, name, ports, ends):
    layout, cell = load(path, name)
    l2n, metals = extract(layout, cell)
    left, right = sides(layout, cell)
    texts = labels(layout, cell)
    problems = []
    nets = {}
    found = {}
    for port in ports + list(ends):
        placed = [(index, point) for text, index, point in texts if text == port]
        if not placed:
            problems.append(f"{port}: no label on metal in {cell.name}")
            continue
        for index, point in placed:
            net = l2n.probe_net(metals[index], db.DPoint(point.x * layout.dbu, point.y * layout.dbu))
            if net is None:
                problems.append(f"{port}: the label at ({um(point.x, layout)}, {um(point.y, layout)}) um is on no {METALS[index][0]}")
                continue
            nets.setdefault(port, set()).add(net.cluster_id)
            found[net.cluster_id] = net
            box = reach(l2n, metals, net)
            side = ends.get(port)
            if side != "right" and box.left > left:
                problems.append(f"{port}: the net ends {um(box.left - left, layout)} um short of the left side")
            if side != "left" and box.right < right:
                problems.append(f"{port}: the net ends {um(right - box.right, layout)} um short of the right side")
            if side == "left" and box.right >= right:
                problems.append(f"{port}: the net reaches the right side")
            if side == "right" and box.left <= left:
                problems.append(f"{port}: the net reaches the left side")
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
    loose, rails = loose_rails(layout, cell, l2n, metals, list(found.values()))
    return cell.name, problems + loose, rails


def read_ends(text, ports):
    ends = {}
    for item in [item for item in text.split(",") if item]:
        port, equals, side = item.partition("=")
        if not equals or not port or side not in SIDES:
            raise RailError(f"--ends {item}: give a port and its side, left or right (vdd_left=left)")
        if port in ends or port in ports:
            raise RailError(f"--ends {item}: {port} is named twice")
        ends[port] = side
    return ends


def main(arguments):
    parser = argparse.ArgumentParser(description="Check that ring nets run side to side, stay apart and hold every rail.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="")
    parser.add_argument("--ports", default="vdd,vss,iovdd,iovss", help="ports that run side to side")
    parser.add_argument("--ends", default="", help="ports that reach one side only, as port=left or port=right")
    options = parser.parse_args(arguments)
    ports = [port for port in options.ports.split(",") if port]
    try:
        ends = read_ends(options.ends, ports)
    except RailError as error:
        print(f"ring_rails.py: {error}", file=sys.stderr)
        return 2
    if len(set(ports)) != len(ports):
        print("ring_rails.py: --ports names a port twice", file=sys.stderr)
        return 2
    if not ports and not ends:
        print("ring_rails.py: no ports to check", file=sys.stderr)
        return 2

    try:
        name, problems, rails = check(options.gds, options.cell, ports, ends)
    except RailError as error:
        print(f"ring_rails.py: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"FAIL {name}: {problem}")
    if problems:
        return 1

    verdicts = [f"{', '.join(ports)} {'runs' if len(ports) == 1 else 'each run'} side to side"] if ports else []
    verdicts += [f"{port} reaches the {side} side only" for port, side in ends.items()]
    verdicts.append("every port on a net of its own")
    verdicts.append(f"all {rails} rail shapes on port nets" if rails else "no rail shape drawn in the cell itself")
    print(f"PASS {name}: {', '.join(verdicts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
