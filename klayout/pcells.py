#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# pcells.py  Kit device PCells to rectangles for the block generator
# -----------------------------------------------------------------------------

import json
import os
import shutil
import sys
import tempfile

import klayout.db as db

# Only device generators are asked for; a cell of the kit's libraries never is
ALLOWED = {"rppd", "cmim", "dpantenna", "sealring", "bondpad"}


class RequestError(Exception):
    pass


def load_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RequestError("PDK_ROOT is not set")
    python = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    api = os.path.join(python, "pycell4klayout-api", "source", "python")
    for folder in (python, api):
        if not os.path.isdir(folder):
            raise RequestError(f"{folder}: the kit's KLayout Python folder is missing")
        sys.path.insert(0, folder)
    # The kit's loader writes its preprocessed modules under fixed names in the
    # temporary folder and deletes them, so two runs at once collide. Each run
    # gets a folder of its own.
    private = tempfile.mkdtemp(prefix="detox-pcells-")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    finally:
        tempfile.tempdir = None
        shutil.rmtree(private, ignore_errors=True)

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RequestError("the kit's PCell library SG13_dev did not register")
    return library


def read_request(path):
    try:
        with open(path, encoding="utf-8") as file:
            request = json.load(file)
    except OSError as error:
        raise RequestError(f"{path}: {error.strerror or error}")
    except ValueError as error:
        raise RequestError(f"{path}: not valid JSON ({error})")
    if not isinstance(request, list) or not request:
        raise RequestError(f"{path}: expected a list of PCells")
    for index, entry in enumerate(request):
        if not isinstance(entry, dict) or not isinstance(entry.get("pcell"), str) or not isinstance(entry.get("params"), dict):
            raise RequestError(f"{path}: entry {index} needs a pcell name and params")
        if entry["pcell"] not in ALLOWED:
            raise RequestError(f"{path}: entry {index}: {entry['pcell']} is not a device generator of this project")
    return request


def rectangles(region):
    boxes = []
    for polygon in region.each():
        if polygon.is_box():
            boxes.append(polygon.bbox())
            continue
        for part in db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            if not part.is_box():
                raise RequestError(f"a shape at {part.bbox()} is not Manhattan")
            boxes.append(part.bbox())
    return boxes


def expand(library, request):
    layout = db.Layout()
    layout.dbu = 0.001
    results = []
    for entry in request:
        declaration = library.layout().pcell_declaration(entry["pcell"])
        known = {parameter.name for parameter in declaration.get_parameters()}
        unknown = sorted(set(entry["params"]) - known)
        if unknown:
            raise RequestError(f"{entry['pcell']}: unknown parameters {unknown}")
        cell = layout.create_cell(entry["pcell"], "SG13_dev", entry["params"])
        if cell is None or cell.bbox().empty():
            raise RequestError(f"{entry['pcell']} {entry['params']}: the PCell drew nothing")
        boxes = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            region = db.Region(cell.begin_shapes_rec(index))
            region.merge()
            for box in rectangles(region):
                boxes.append([info.layer, info.datatype, box.left, box.bottom, box.right, box.top])
        results.append({"pcell": entry["pcell"], "params": entry["params"], "boxes": boxes})
    return results


def main(arguments):
    if len(arguments) != 2:
        print("usage: pcells.py REQUEST.json RESULT.json", file=sys.stderr)
        return 2
    try:
        request = read_request(arguments[0])
        results = expand(load_library(), request)
    except RequestError as error:
        print(f"pcells.py: {error}", file=sys.stderr)
        return 1
    with open(arguments[1], "w", encoding="utf-8") as file:
        json.dump(results, file)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
