"""Add EXTBlock over the rppd resistors of a Magic GDS."""

import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18
SPACE_UM = 0.31


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: extblock.py CELL.gds")
    path = arguments[0]
    if not os.path.isfile(path):
        sys.exit(f"extblock: {path} is missing")

    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    # Find the resistor bodies
    poly = region(GATPOLY) + region(POLYRES)
    bodies = poly.merged() & region(SALBLOCK) & region(PSD)
    bodies.merge()
    if bodies.is_empty():
        sys.exit(f"extblock: no rppd body (poly under SalBlock and pSD) in {path}")

    # Cover them in the top cell
    # Gaps under the EXTB.b space are filled, because the segments of an array
    # sit closer than that once each is grown by the margin.
    margin = int(round(MARGIN_UM / layout.dbu))
    closing = int(round(SPACE_UM / 2 / layout.dbu)) + 1
    block = bodies.sized(margin).sized(closing).sized(-closing)
    block.merge()
    layer = layout.layer(*EXTBLOCK)
    top.shapes(layer).insert(block)
    layout.write(path)
    print(f"extblock: {block.count()} EXTBlock shapes over {bodies.count()} rppd bodies in {top.name}")


if __name__ == "__main__":
    main(sys.argv[1:])
