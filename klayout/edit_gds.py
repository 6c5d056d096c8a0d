#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# edit_gds.py  Boxes cut, boxes added and texts dropped in a GDS
# -----------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db


class EditError(Exception):
    pass


def read_layers(text):
    layers = []
    for item in text.split(","):
        layer, slash, datatype = item.partition("/")
        if not slash or not layer.isdigit() or not datatype.isdigit():
            raise EditError(f"{item}: a layer is LAYER/DATATYPE (30/0)")
        layers.append((int(layer), int(datatype)))
    return layers


def read_box(text, layout):
    try:
        x0, y0, x1, y1 = [int(value) for value in text.split(",")]
    except ValueError:
        raise EditError(f"{text}: a box is four whole numbers of nm (x0,y0,x1,y1)")
    if x0 >= x1 or y0 >= y1:
        raise EditError(f"{text}: the box is empty")
    return db.CplxTrans(layout.dbu).inverted() * db.DBox(x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000)


# ---------------------------------------------------------------- edits
def cut(layout, cell, layers, box):
    touched = 0
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        shapes = cell.shapes(index)
        hit = [shape for shape in shapes.each_overlapping(box) if not shape.is_text()]
        for shape in hit:
            rest = db.Region(shape.polygon) - db.Region(box)
            shapes.erase(shape)
            for polygon in rest.each():
                shapes.insert(polygon.bbox() if polygon.is_box() else polygon)
        touched += len(hit)
    if not touched:
        raise EditError(f"the cut {box} touches no shape")


def add(layout, cell, layers, box):
    for layer, datatype in layers:
        cell.shapes(layout.layer(layer, datatype)).insert(box)


def drop_text(layout, cell, string):
    dropped = 0
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        texts = [shape for shape in shapes.each() if shape.is_text() and shape.text.string == string]
        for shape in texts:
            shapes.erase(shape)
        dropped += len(texts)
    if not dropped:
        raise EditError(f"no text {string}")


# ---------------------------------------------------------------- main
def edit(options):
    layout = db.Layout()
    try:
        layout.read(options.source)
    except RuntimeError as error:
        raise EditError(f"{options.source}: cannot read the GDS ({str(error).splitlines()[0]})")
    cell = layout.cell(options.cell) if options.cell else layout.top_cell()
    if cell is None:
        raise EditError(f"{options.source}: no cell {options.cell}")

    for layers, box in options.cut:
        cut(layout, cell, read_layers(layers), read_box(box, layout))
    for layers, box in options.add:
        add(layout, cell, read_layers(layers), read_box(box, layout))
    for string in options.drop_text:
        drop_text(layout, cell, string)

    try:
        layout.write(options.target)
    except RuntimeError as error:
        raise EditError(f"{options.target}: {str(error).splitlines()[0]}")


def main(arguments):
    parser = argparse.ArgumentParser(description="Write a GDS with boxes cut out, boxes added and texts dropped, in that order.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cell", default="")
    parser.add_argument("--cut", nargs=2, action="append", default=[], metavar=("LAYERS", "BOX"), help="cut BOX (x0,y0,x1,y1 in nm) out of LAYERS (30/0,30/2)")
    parser.add_argument("--add", nargs=2, action="append", default=[], metavar=("LAYERS", "BOX"), help="draw BOX on each of LAYERS")
    parser.add_argument("--drop-text", action="append", default=[], metavar="STRING", help="remove every text STRING of the cell")
    options = parser.parse_args(arguments)
    try:
        edit(options)
    except EditError as error:
        print(f"edit_gds.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
