#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# rail_clusters.py  Rail cluster reach to transistors, and rail shorts
# -----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

ACTIV           = (1, 0)
ACTIV_MASK      = (1, 20)
ACTIV_FILLER    = (1, 22)
GATPOLY         = (5, 0)
GATPOLY_FILLER  = (5, 22)
CONT            = (6, 0)
NSD             = (7, 0)
NSD_BLOCK       = (7, 21)
METAL1          = (8, 0)
METAL1_PIN      = (8, 2)
METAL1_TEXT     = (8, 25)
PSD             = (14, 0)
VIA1            = (19, 0)
METAL2          = (10, 0)
RES             = (24, 0)
TRANS           = (26, 0)
IND             = (27, 0)
IND_PIN         = (27, 2)
SALBLOCK        = (28, 0)
NWELL           = (31, 0)
EMWIND          = (33, 0)
SUBSTRATE       = (40, 0)
THICKGATEOX     = (44, 0)
PWELL_BLOCK     = (46, 21)
DIGISUB         = (60, 0)
RECOG_ESD       = (99, 30)
RECOG_DIODE     = (99, 31)
EXTBLOCK        = (111, 0)
POLYRES         = (128, 0)
EMWIHV          = (156, 0)

RAILS = ("VDD", "VSS")

DEVICE_FIELDS = {"M": 6, "C": 3, "D": 3, "L": 3, "Q": 4, "R": 3, "X": 2}


class CdlError(Exception):
    pass


def fail(message):
    print(f"RAIL CLUSTER FAIL: {message}")
    return False


# -----------------------------------------------------------------------------
# Source netlist
# -----------------------------------------------------------------------------

def read_cdl(path):
    """Device count of every subcircuit in a CDL file."""
    try:
        with open(path, encoding="utf-8") as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise CdlError(f"{path}: unreadable CDL ({error.strerror or error})")
    except ValueError as error:
        raise CdlError(f"{path}: unreadable CDL ({error})")

    devices = {}
    current = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        where = f"{path} line {number}"
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].upper()

        if keyword == ".SUBCKT":
            if current is not None:
                raise CdlError(f"{where}: .SUBCKT inside {current}")
            if len(fields) < 2:
                raise CdlError(f"{where}: .SUBCKT without a name")
            current = fields[1]
            if current in devices:
                raise CdlError(f"{where}: {current} defined twice")
            devices[current] = 0
        elif keyword == ".ENDS":
            if current is None:
                raise CdlError(f"{where}: .ENDS outside a subcircuit")
            if len(fields) > 1 and fields[1] != current:
                raise CdlError(f"{where}: .ENDS {fields[1]} closes {current}")
            current = None
        elif keyword.startswith("+"):
            if current is None:
                raise CdlError(f"{where}: continuation outside a subcircuit")
        elif keyword[0] in DEVICE_FIELDS:
            if current is None:
                raise CdlError(f"{where}: device outside a subcircuit")
            if len(fields) < DEVICE_FIELDS[keyword[0]]:
                raise CdlError(f"{where}: device {fields[0]} has {len(fields)} fields")
            devices[current] += 1
        else:
            raise CdlError(f"{where}: unparsed line")

    if current is not None:
        raise CdlError(f"{path}: {current} has no .ENDS")
    if not devices:
        raise CdlError(f"{path}: no subcircuit")
    return devices


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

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


def source_drains(layout, top):
    """Sources and drains of sg13_hv_nmos and sg13_hv_pmos as the kit's LVS derives them."""

    def flat(*layers):
        region = db.Region()
        for layer in layers:
            region += db.Region(top.begin_shapes_rec(layout.layer(*layer)))
        return region.merged()

    activ = flat(ACTIV, ACTIV_FILLER)
    gatpoly = flat(GATPOLY, GATPOLY_FILLER)
    gatpoly_filler = flat(GATPOLY_FILLER)
    psd = flat(PSD)
    nsd_block = flat(NSD_BLOCK)
    nwell = flat(NWELL)
    thick_oxide = flat(THICKGATEOX)
    res_mark = flat(POLYRES, RES)
    pwell_block = flat(PWELL_BLOCK)
    digisub = flat(DIGISUB)

    # Wells
    chip = db.Region(top.bbox())
    nwell_holes = nwell.holes() - nwell
    digisub_gap = digisub - digisub.sized(-round(0.001 / layout.dbu))
    pwell = chip - pwell_block - nwell - digisub_gap

    # Exclusions
    mos_exclude = (
        pwell_block + flat(NSD) + flat(TRANS) + flat(EMWIND) + flat(EMWIHV)
        + flat(SALBLOCK) + flat(POLYRES) + flat(EXTBLOCK) + flat(RES)
        + flat(ACTIV_MASK) + flat(RECOG_DIODE) + flat(RECOG_ESD)
        + flat(IND) + flat(IND_PIN) + flat(SUBSTRATE) + nsd_block
        + gatpoly_filler.not_overlapping(flat(CONT) & flat(METAL1))
    )

    # Gates
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    gate = (gatpoly & activ) - res_mark
    ngate = nactiv & gate
    pgate = pactiv & gate

    # The RF marker only turns a gate into rfnmoshv or rfpmoshv, which the kit's LVS writes as
    # sg13_hv_nmos or sg13_hv_pmos, so both kinds count here.
    ngate_hv = (ngate & thick_oxide) - (nwell + psd + mos_exclude)
    pgate_hv = (pgate & thick_oxide) - (pwell + nwell_holes + mos_exclude)

    # Sources and drains
    nsd_fet = nactiv & ((nactiv - nwell).interacting(ngate) - ngate).not_interacting(res_mark)
    psd_fet = pactiv & ((pactiv & nwell).interacting(pgate) - pgate).not_interacting(res_mark)
    return divided_diffusions(ngate_hv, nsd_fet) + divided_diffusions(pgate_hv, psd_fet)


def divided_diffusions(gates, diffusion):
    """Source and drain pairs of the gates that divide their diffusion in two."""
    diffusion = diffusion.merged()
    pairs = db.Region()
    for gate in gates.merged().each():
        gate_region = db.Region(gate)
        sides = diffusion.interacting(gate_region)
        if sides.count() != 2:
            continue

        # KLayout's MOS extractor also drops a gate that meets one of its two sides only at a
        # corner, so each side must share an edge with the gate.
        if all((gate_region.edges() & db.Edges(side)).length() > 0 for side in sides.each()):
            pairs += sides
    return pairs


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


def metal1_labels(layout, top):
    labels = db.Texts()
    for layer in (METAL1_TEXT, METAL1_PIN):
        labels += db.Texts(top.begin_shapes_rec(layout.layer(*layer)))
    return list(labels.each())


def label_clusters(l2n, metal1_layer, labels):
    """Cluster ids under the labels, by label string."""
    clusters = {}
    for text in labels:
        net = l2n.probe_net(metal1_layer, text.position())
        if net is not None:
            clusters.setdefault(text.string, set()).add(net.cluster_id)
    return clusters


# -----------------------------------------------------------------------------
# Rail check
# -----------------------------------------------------------------------------

def check_cell(path, layout, top, cdl_path, devices):
    name = top.name

    # The CDL decides where the check applies, so a deleted gate cannot switch it off.
    if name not in devices:
        return fail(f"{name} in {path}: no subcircuit {name} in {cdl_path}")
    if devices[name] == 0:
        print(f"{name}: no device in its CDL subcircuit, the rail check does not apply")
        return True

    metal1 = db.Region(top.begin_shapes_rec(layout.layer(*METAL1)))
    source_drain = source_drains(layout, top)
    l2n, metal1_layer, diffusion_layer = extract(layout, top)

    all_labels = metal1_labels(layout, top)
    passed = True
    for rail in RAILS:
        labels = [text for text in all_labels if text.string == rail]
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

    # Shorts
    clusters = label_clusters(l2n, metal1_layer, all_labels)
    signals = tuple(sorted(string for string in clusters if string not in RAILS))
    for index, rail in enumerate(RAILS):
        for other in RAILS[index + 1:] + signals:
            if clusters.get(rail, set()) & clusters.get(other, set()):
                passed = fail(f"{name} {rail} and {other} are one cluster")
    return passed


def main(arguments):
    if len(arguments) < 3 or arguments[0] != "--cdl":
        print("usage: rail_clusters.py --cdl LIBRARY.cdl GDS [GDS ...]", file=sys.stderr)
        return 1
    cdl_path, paths = arguments[1], arguments[2:]

    try:
        devices = read_cdl(cdl_path)
    except CdlError as error:
        fail(str(error))
        devices = None

    passed = 0
    failed = 0
    for path in paths:
        opened = None if devices is None else read_top_cell(path)
        if opened is not None and check_cell(path, *opened, cdl_path, devices):
            passed += 1
        else:
            failed += 1

    print(f"rail clusters: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
