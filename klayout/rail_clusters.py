#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# rail_clusters.py  Rail cluster reach to transistor sources and drains
# -----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

ACTIV        = (1, 0)
GATPOLY      = (5, 0)
CONT         = (6, 0)
METAL1       = (8, 0)
METAL1_PIN   = (8, 2)
METAL1_TEXT  = (8, 25)
VIA1         = (19, 0)
METAL2       = (10, 0)

RAILS = ("VDD", "VSS")


def fail(message):
    print(f"RAIL CLUSTER FAIL: {message}")
    return False


def read_top_cell(path):
    if not os.path.isfile(path):
        fail(f"{path}: no such GDS file")
        return None
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        fail(f"{path}: unreadable GDS ({reason})")
        return None

    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path}: {len(tops)} top cells, exactly one is needed")
        return None
    return layout, tops[0]


# -----------------------------------------------------------------------------
# Connectivity
# -----------------------------------------------------------------------------

def extract(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def conductor(layer, name):
        return l2n.make_polygon_layer(layout.layer(*layer), name)

    activ = conductor(ACTIV, "activ")
    poly = conductor(GATPOLY, "gatpoly")
    cont = conductor(CONT, "cont")
    metal1 = conductor(METAL1, "metal1")
    via1 = conductor(VIA1, "via1")
    metal2 = conductor(METAL2, "metal2")

    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")

    for layer in (diffusion, poly, cont, metal1, via1, metal2):
        l2n.connect(layer)
    l2n.connect(cont, diffusion)
    l2n.connect(cont, poly)
    l2n.connect(cont, metal1)
    l2n.connect(via1, metal1)
    l2n.connect(via1, metal2)

    l2n.extract_netlist()
    return l2n, metal1, diffusion


def rail_labels(layout, top, rail):
    labels = db.Texts()
    for layer in (METAL1_TEXT, METAL1_PIN):
        labels += db.Texts(top.begin_shapes_rec(layout.layer(*layer)))
    return [text for text in labels.each() if text.string == rail]


# -----------------------------------------------------------------------------
# Rail check
# -----------------------------------------------------------------------------

def check_cell(path, layout, top):
    name = top.name

    def flat(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    activ = flat(ACTIV)
    poly = flat(GATPOLY)
    metal1 = flat(METAL1)
    gates = activ & poly
    if gates.is_empty():
        print(f"{name}: no transistor, the rail check does not apply")
        return True

    source_drain = (activ - poly).interacting(gates)
    l2n, metal1_layer, diffusion_layer = extract(layout, top)

    passed = True
    for rail in RAILS:
        labels = rail_labels(layout, top, rail)
        if not labels:
            passed = fail(f"{name} in {path}: no {rail} label on Metal1 text or pin")
            continue

        off_metal = [text for text in labels if db.Texts(text).interacting(metal1).is_empty()]
        if off_metal:
            position = off_metal[0].position().to_dtype(layout.dbu)
            passed = fail(f"{name} in {path}: {rail} label at ({position.x:g}, {position.y:g}) um is not on Metal1")
            continue

        # Several labels of one rail can sit on separate clusters, and every one of them must reach.
        nets = {}
        for text in labels:
            net = l2n.probe_net(metal1_layer, text.position())
            if net is not None:
                nets[net.cluster_id] = net

        counts = []
        for net in nets.values():
            net_diffusion = l2n.shapes_of_net(net, diffusion_layer, True)
            counts.append(source_drain.overlapping(net_diffusion).count())

        if not counts or min(counts) == 0:
            passed = fail(f"{name} {rail} cluster reaches no transistor source or drain")
        else:
            print(f"{name} {rail}: cluster reaches {sum(counts)} source/drain regions")
    return passed


def main(paths):
    if not paths:
        print("usage: rail_clusters.py GDS [GDS ...]", file=sys.stderr)
        return 1

    passed = 0
    failed = 0
    for path in paths:
        opened = read_top_cell(path)
        if opened is not None and check_cell(path, *opened):
            passed += 1
        else:
            failed += 1

    print(f"rail clusters: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
