#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# rail_break_wells.py  NWell spacing across rail_break between kit pads
# -----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

KIT        = "ihp-sg13g2"
IO_GDS     = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
DRC        = "libs.tech/klayout/tech/drc"
PAD_PREFIX = "sg13g2_IOPad"

NWELL    = (31, 0)
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
PSD      = (14, 0)
CONT     = (6, 0)
METALS   = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
CUTS     = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXT     = 25
BOUNDARY = (189, 4)

TOP            = "rail_break_wells"
RULE           = "NW.b1"
ARRAY_GAP      = 40000
RUNNER_TIMEOUT = 600


class WellError(Exception):
    pass


# -----------------------------------------------------------------------------
# Kit files and layouts
# -----------------------------------------------------------------------------

def kit_path(relative):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise WellError("PDK_ROOT is not set")
    path = Path(root) / KIT / relative
    if not path.exists():
        raise WellError(f"{path} is missing; PDK_ROOT must hold the {KIT} kit")
    return path


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WellError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WellError(f"{path}: cannot read the GDS ({str(error).splitlines()[0]})")
    return layout


def outline(layout, cell):
    boundary = layout.find_layer(*BOUNDARY)
    box = db.Region(cell.begin_shapes_rec(boundary)).bbox() if boundary is not None else db.Box()
    return box if not box.empty() else cell.bbox()


def um(value, dbu):
    return f"{value * dbu:.3f}"


# -----------------------------------------------------------------------------
# Pad well overhang
# -----------------------------------------------------------------------------

def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(pair, name):
        return l2n.make_layer(layout.layer(*pair), name)

    nwell = layer(NWELL, "nwell")
    activ = layer(ACTIV, "activ")
    gatpoly = layer(GATPOLY, "gatpoly")
    psd = layer(PSD, "psd")
    cont = layer(CONT, "cont")

    # Activ is cut at the gates so that a transistor does not join its source and drain
    ntap = ((activ - gatpoly) - psd) & nwell
    l2n.register(ntap, "ntap")
    metals = [layer(pair, f"metal{index + 1}") for index, pair in enumerate(METALS)]
    cuts = [layer(pair, f"cut{index + 1}") for index, pair in enumerate(CUTS)]

    for conductor in [nwell, ntap, cont] + metals + cuts:
        l2n.connect(conductor)
    l2n.connect(nwell, ntap)
    l2n.connect(ntap, cont)
    l2n.connect(cont, metals[0])
    for index, cut in enumerate(cuts):
        l2n.connect(metals[index], cut)
        l2n.connect(cut, metals[index + 1])
    for index, (number, _) in enumerate(METALS):
        text = l2n.make_text_layer(layout.layer(number, TEXT), f"text{index + 1}")
        l2n.connect(metals[index], text)
    l2n.extract_netlist()
    return l2n, nwell


def inner_point(polygon, dbu):
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * dbu, y * dbu)


def overhangs(io_gds):
    layout = read(io_gds)
    pads = sorted((cell for cell in layout.each_cell() if cell.name.startswith(PAD_PREFIX)), key=lambda cell: cell.name)
    if not pads:
        raise WellError(f"{io_gds}: no cell named {PAD_PREFIX}*")
    nwell_index = layout.find_layer(*NWELL)
    if nwell_index is None:
        raise WellError(f"{io_gds}: no NWell layer")

    rows = []
    for cell in pads:
        box = outline(layout, cell)
        wells = db.Region(cell.begin_shapes_rec(nwell_index)).merged()
        l2n, nwell = extract(layout, cell)
        reach = box.height()
        strips = [
            ("left", db.Box(box.left - reach, box.bottom - reach, box.left, box.top + reach)),
            ("right", db.Box(box.right, box.bottom - reach, box.right + reach, box.top + reach)),
        ]
        for side, strip in strips:
            beyond = wells & db.Region(strip)
            if beyond.is_empty():
                rows.append((cell.name, side, "none", None, None, 0))
            for piece in beyond.each():
                extent = piece.bbox()
                net = l2n.probe_net(nwell, inner_point(piece, layout.dbu))
                name = net.name if net is not None and net.name else "-"
                width = box.left - extent.left if side == "left" else extent.right - box.right
                rows.append((cell.name, side, name, extent.bottom, extent.top, width))
    return rows, layout.dbu


def print_overhangs(rows, dbu):
    print(f"{'cell':<24} {'side':<6} {'net':<8} {'y0 um':>9} {'y1 um':>9} {'overhang um':>12}")
    for name, side, net, bottom, top, width in rows:
        span = [um(value, dbu) if value is not None else "-" for value in (bottom, top)]
        print(f"{name:<24} {side:<6} {net:<8} {span[0]:>9} {span[1]:>9} {um(width, dbu):>12}")


# -----------------------------------------------------------------------------
# Test arrays
# -----------------------------------------------------------------------------

def relabel(layout, cell, old, new):
    count = 0
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == old:
                shape.text_string = new
                count += 1
    return count


def block_cell(layout, path, name):
    source = read(path)
    tops = source.top_cells()
    if len(tops) != 1:
        raise WellError(f"{path}: holds {len(tops)} top cells, not one rail_break")
    cell = layout.create_cell(name)
    cell.copy_tree(tops[0])
    box = outline(layout, cell)
    if box.empty():
        raise WellError(f"{path}: {tops[0].name} is empty")
    return cell, box


def build(io_gds, pad_name, net, blocks, path):
    kit = read(io_gds)
    source = kit.cell(pad_name)
    if source is None:
        raise WellError(f"{io_gds}: no cell {pad_name}")

    layout = db.Layout()
    layout.dbu = kit.dbu
    left = layout.create_cell(pad_name)
    left.copy_tree(source)

    # The copy, not the new label, makes the two pads' wells different nets to the
    # kit's deck. Its deep mode counts the nets of one cell once and it reads no labels.
    right = layout.create_cell(f"{pad_name}_{net}_right")
    right.copy_shapes(left)
    right.copy_instances(left)
    if relabel(layout, right, net, f"{net}_right") == 0:
        raise WellError(f"{pad_name}: no {net} label to rename")

    pad = outline(layout, left)
    top = layout.create_cell(TOP)
    arrays = []
    bottom = 0
    for index, block_path in enumerate(blocks):
        block, box = block_cell(layout, block_path, f"rail_break_{index + 1}")
        if box.height() != pad.height():
            raise WellError(f"{block_path}: {um(box.height(), layout.dbu)} um tall, the pads {um(pad.height(), layout.dbu)} um")
        top.insert(db.CellInstArray(left.cell_index(), db.Trans(-pad.left, bottom - pad.bottom)))
        top.insert(db.CellInstArray(block.cell_index(), db.Trans(pad.width() - box.left, bottom - box.bottom)))
        top.insert(db.CellInstArray(right.cell_index(), db.Trans(pad.width() + box.width() - pad.left, bottom - pad.bottom)))
        extent = db.Box(0, bottom, 2 * pad.width() + box.width(), bottom + pad.height())
        arrays.append({"block": str(block_path), "width": box.width(), "extent": extent, "markers": []})
        bottom += pad.height() + ARRAY_GAP
    layout.write(str(path))
    return arrays, layout.dbu


# -----------------------------------------------------------------------------
# Kit DRC run and its report
# -----------------------------------------------------------------------------

def run_drc(gds, run_dir, table):
    runner = kit_path(f"{DRC}/run_drc.py")

    # A report left by an earlier run must never stand in for this one
    for stale in run_dir.glob("*.lyrdb"):
        stale.unlink()

    command = [
        sys.executable, str(runner),
        f"--path={gds}", f"--topcell={TOP}", f"--table={table}", f"--run_dir={run_dir}",
    ]
    log = run_dir / "runner.log"
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUNNER_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise WellError(f"the kit's DRC runner did not finish in {RUNNER_TIMEOUT} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise WellError(f"the kit's DRC runner exited with {done.returncode}; see {log}")
    reports = sorted(run_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise WellError(f"the kit's DRC runner wrote {len(reports)} reports, not one; see {log}")
    return reports[0], done.returncode, log


def value_box(value):
    for test, read_value in [
        (value.is_box, value.box),
        (value.is_polygon, value.polygon),
        (value.is_path, value.path),
        (value.is_edge, value.edge),
        (value.is_edge_pair, value.edge_pair),
    ]:
        if test():
            return read_value().bbox()
    return None


def placements(database, cell, top):
    if cell.name() == top:
        return [db.DCplxTrans()]
    found = []
    for reference in cell.each_reference():
        parent = database.cell_by_id(reference.parent_cell_id)
        if parent is None:
            continue
        for outer in placements(database, parent, top):
            found.append(outer * reference.trans)
    return found


def markers(report, returncode, log):
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise WellError(f"{report}: cannot read the report ({str(error).splitlines()[0]})")

    deck = kit_path(f"{DRC}/ihp-sg13g2.drc").resolve()
    if database.generator != f"drc: script='{deck}'":
        raise WellError(f"{report}: written by {database.generator!r}, not by the kit's deck {deck}")
    if database.top_cell_name != TOP:
        raise WellError(f"{report}: checked {database.top_cell_name!r}, not {TOP}")

    # The runner exits 1 for violations but also when it crashes, so the two must agree
    if (database.num_items() > 0) != (returncode == 1):
        raise WellError(f"the kit's DRC runner exited with {returncode} on a report of {database.num_items()} markers; see {log}")

    categories = [category for category in database.each_category() if category.name() == RULE]
    if not categories:
        raise WellError(f"{report}: the deck ran no {RULE}, so the nwell rules did not run; see {log}")

    boxes = []
    for category in categories:
        for item in database.each_item_per_category(category.rdb_id()):
            cell = database.cell_by_id(item.cell_id())
            if cell is None:
                raise WellError(f"{report}: a {RULE} marker names no cell")
            shapes = [value_box(value) for value in item.each_value()]
            if not shapes or any(shape is None for shape in shapes):
                raise WellError(f"{report}: a {RULE} marker in {cell.name()} has no shape")
            transforms = placements(database, cell, TOP)
            if not transforms:
                raise WellError(f"{report}: a {RULE} marker in {cell.name()} cannot be placed in {TOP}")
            for transform in transforms:
                marker = db.DBox()
                for shape in shapes:
                    marker += transform * shape
                boxes.append(marker)
    return boxes


# -----------------------------------------------------------------------------
# Check
# -----------------------------------------------------------------------------

def check(options):
    blocks = [(path, None) for path in options.blocks]
    blocks += [(path, "clean") for path in options.expect_clean]
    blocks += [(path, "violations") for path in options.expect_violations]
    if not blocks:
        raise WellError("no rail_break GDS given")

    io_gds = Path(options.io) if options.io else kit_path(IO_GDS)
    run_dir = Path(options.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / f"{TOP}.gds"
    if gds.exists():
        gds.unlink()
    arrays, dbu = build(io_gds, options.pad, options.net, [path for path, _ in blocks], gds)

    report, returncode, log = run_drc(gds, run_dir, options.table)
    unplaced = []
    for marker in markers(report, returncode, log):
        centre = marker.center()
        point = db.Point(round(centre.x / dbu), round(centre.y / dbu))
        owner = next((array for array in arrays if array["extent"].enlarged(ARRAY_GAP // 2, ARRAY_GAP // 2).contains(point)), None)
        if owner is None:
            unplaced.append(marker)
        else:
            owner["markers"].append(marker)

    failed = bool(unplaced)
    print(f"{'array':<6} {'width um':>9} {RULE:>6}  {'expected':<11} {'verdict':<8} block")
    for index, ((_, expected), array) in enumerate(zip(blocks, arrays)):
        count = len(array["markers"])
        if expected is None:
            verdict = "-"
        elif (count == 0) == (expected == "clean"):
            verdict = "PASS"
        else:
            verdict = "FAIL"
            failed = True
        print(f"{index + 1:<6} {um(array['width'], dbu):>9} {count:>6}  {expected or '-':<11} {verdict:<8} {array['block']}")

    # Marker positions are given from the array's lower left corner
    for index, array in enumerate(arrays):
        origin = array["extent"].p1
        for marker in sorted(array["markers"], key=lambda box: (box.bottom, box.left)):
            local = marker.moved(-origin.x * dbu, -origin.y * dbu)
            print(f"{RULE} in array {index + 1} at x {local.left:.3f} to {local.right:.3f}, y {local.bottom:.3f} to {local.top:.3f} um")
    for marker in unplaced:
        print(f"FAIL {RULE} at x {marker.left:.3f}, y {marker.bottom:.3f} um lies in no array")
    print(f"array GDS {gds}, report {report}")
    return 1 if failed else 0


def main(arguments):
    parser = argparse.ArgumentParser(description="NWell spacing of the kit's pads across rail_break blocks.")
    commands = parser.add_subparsers(dest="command", required=True)

    measure = commands.add_parser("overhang", help="NWell beyond the sides of every kit pad cell")
    measure.add_argument("--io", default="", help="io GDS (default: the kit's sg13g2_io.gds)")

    run = commands.add_parser("check", help="pad, rail_break, pad arrays through the kit's nwell rules")
    run.add_argument("blocks", nargs="*", help="rail_break GDS, reported without an expectation")
    run.add_argument("--expect-clean", action="append", default=[], metavar="GDS")
    run.add_argument("--expect-violations", action="append", default=[], metavar="GDS")
    run.add_argument("--run-dir", required=True)
    run.add_argument("--io", default="", help="io GDS (default: the kit's sg13g2_io.gds)")
    run.add_argument("--pad", default="sg13g2_IOPadVdd")
    run.add_argument("--net", default="vdd", help="net whose labels are renamed in the second pad")
    run.add_argument("--table", default="nwell", help="table of the kit's deck to run")
    options = parser.parse_args(arguments)

    try:
        if options.command == "overhang":
            io_gds = Path(options.io) if options.io else kit_path(IO_GDS)
            print_overhangs(*overhangs(io_gds))
            return 0
        return check(options)
    except WellError as error:
        print(f"rail_break_wells.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
