"""Small GDS cases for the EXTBlock tests."""

import os
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)


def box(layout, cell, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def heads(layout, cell, left):
    for bottom in (0.1, 2.72):
        box(layout, cell, CONT, left + 0.16, bottom, left + 0.34, bottom + 0.18)
        box(layout, cell, METAL1, left + 0.1, bottom - 0.05, left + 0.4, bottom + 0.23)


def resistor(layout, cell, left, layers=(SALBLOCK, PSD)):
    box(layout, cell, GATPOLY, left, 0.0, left + 0.5, 3.0)
    if SALBLOCK in layers:
        box(layout, cell, SALBLOCK, left - 0.2, 0.5, left + 0.7, 2.5)
    if PSD in layers:
        box(layout, cell, PSD, left - 0.3, -0.3, left + 0.8, 3.3)
    heads(layout, cell, left)


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def rppd_pair():
    layout, top = new_cell("rppd_pair")
    # Draw one body in GatPoly in the top cell
    resistor(layout, top, 0.0)

    # Draw one body in PolyRes inside a placed segment cell
    segment = layout.create_cell("rppd_segment")
    box(layout, segment, GATPOLY, 0.0, 0.0, 0.5, 0.5)
    box(layout, segment, POLYRES, 0.0, 0.5, 0.5, 2.5)
    box(layout, segment, GATPOLY, 0.0, 2.5, 0.5, 3.0)
    box(layout, segment, SALBLOCK, -0.2, 0.5, 0.7, 2.5)
    box(layout, segment, PSD, -0.3, -0.3, 0.8, 3.3)
    heads(layout, segment, 0.0)
    top.insert(db.DCellInstArray(segment.cell_index(), db.DTrans(db.DVector(5.0, 0.0))))

    # Add a gate and a salicide block that form no body
    box(layout, top, ACTIV, 10.0, 0.0, 11.0, 1.0)
    box(layout, top, GATPOLY, 10.4, -0.2, 10.6, 1.2)
    box(layout, top, ACTIV, 10.0, 3.0, 11.0, 4.0)
    box(layout, top, SALBLOCK, 9.8, 2.8, 11.2, 4.2)
    box(layout, top, PSD, 9.7, 2.7, 11.3, 4.3)
    return layout


def rppd_array():
    layout, top = new_cell("rppd_array")

    # Place two segments 0.5 um apart under one SalBlock
    for left in (0.0, 1.0):
        box(layout, top, GATPOLY, left, 0.0, left + 0.5, 3.0)
        heads(layout, top, left)
    box(layout, top, SALBLOCK, -0.2, 0.5, 1.7, 2.5)
    box(layout, top, PSD, -0.3, -0.3, 1.8, 3.3)
    return layout


def poly_only():
    layout, top = new_cell("poly_only")

    # Leave out the SalBlock
    resistor(layout, top, 0.0, (PSD,))
    return layout


def no_psd():
    layout, top = new_cell("no_psd")

    # Leave out the pSD
    resistor(layout, top, 0.0, (SALBLOCK,))
    return layout


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: extblock_cases.py FOLDER")
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)

    # Write every case
    for name, build in (("rppd_pair", rppd_pair), ("rppd_array", rppd_array),
                        ("poly_only", poly_only), ("no_psd", no_psd)):
        path = os.path.join(folder, name + ".gds")
        build().write(path)
        print(f"tests: wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1:])
