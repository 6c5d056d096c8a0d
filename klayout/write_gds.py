#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# write_gds.py  Shape file to GDS through klayout.db
# -----------------------------------------------------------------------------

import json
import sys

import klayout.db as db


class ShapeFileError(Exception):
    pass


def is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def check_record(record, kind, index, length, integer_fields):
    if not isinstance(record, list) or len(record) != length:
        raise ShapeFileError(f"{kind} {index} must have {length} fields")
    for field in integer_fields:
        if not is_integer(record[field]):
            raise ShapeFileError(f"{kind} {index} has a non-integer field {record[field]!r}")


def read_shapes(path):
    try:
        with open(path, encoding="utf-8") as file:
            shapes = json.load(file)
    except OSError as error:
        raise ShapeFileError(error.strerror or str(error))
    except ValueError as error:
        raise ShapeFileError(f"not valid JSON ({error})")

    if not isinstance(shapes, dict) or not isinstance(shapes.get("cell"), str) or not shapes["cell"]:
        raise ShapeFileError("no cell name")
    boxes = shapes.get("boxes", [])
    texts = shapes.get("texts", [])
    if not isinstance(boxes, list) or not isinstance(texts, list):
        raise ShapeFileError("boxes and texts must be lists")

    for index, box in enumerate(boxes):
        check_record(box, "box", index, 6, range(6))
    for index, text in enumerate(texts):
        check_record(text, "text", index, 5, (0, 1, 3, 4))
        if not isinstance(text[2], str):
            raise ShapeFileError(f"text {index} has no string")
    return shapes["cell"], boxes, texts


def write_gds(cell_name, boxes, texts, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)

    for layer, datatype, x0, y0, x1, y1 in boxes:
        target = cell.shapes(layout.layer(layer, datatype))
        target.insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    for layer, datatype, string, x, y in texts:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Text(string, db.Trans(x, y)))

    layout.write(path)


def main(arguments):
    if len(arguments) != 2:
        print("usage: write_gds.py SHAPES.json OUT.gds", file=sys.stderr)
        return 1
    shape_path, gds_path = arguments

    try:
        cell_name, boxes, texts = read_shapes(shape_path)
    except ShapeFileError as error:
        print(f"write_gds.py: {shape_path}: {error}", file=sys.stderr)
        return 1

    try:
        write_gds(cell_name, boxes, texts, gds_path)
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else "write failed"
        print(f"write_gds.py: {gds_path}: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
