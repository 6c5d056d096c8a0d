#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gds_xor.py  Layer-by-layer XOR of two single-cell GDS files
# -----------------------------------------------------------------------------

import sys

import klayout.db as db


def top_cell(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"gds_xor: {path}: unreadable GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"gds_xor: {path}: {len(tops)} top cells, exactly one is needed")
    return layout, tops[0]


def shapes(layout, cell):
    result = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        texts = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
        result[(info.layer, info.datatype)] = (region, texts)
    return result


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: gds_xor.py A.gds B.gds")
    first, second = (top_cell(path) for path in arguments)
    if first[0].dbu != second[0].dbu:
        print(f"dbu differs: {first[0].dbu} and {second[0].dbu}")
        return 1
    if first[1].name != second[1].name:
        print(f"top cells differ: {first[1].name} and {second[1].name}")
        return 1
    a, b = shapes(*first), shapes(*second)
    differences = 0
    for key in sorted(set(a) | set(b)):
        region_a, texts_a = a.get(key, (db.Region(), []))
        region_b, texts_b = b.get(key, (db.Region(), []))
        xor = region_a ^ region_b
        if not xor.is_empty():
            print(f"layer {key[0]}/{key[1]}: {xor.count()} pieces differ")
            differences += 1
        if texts_a != texts_b:
            print(f"layer {key[0]}/{key[1]}: labels differ")
            differences += 1
    print(f"gds xor: {differences} layers differ")
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
