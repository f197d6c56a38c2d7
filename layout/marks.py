#!/usr/bin/env python3

import argparse
import sys

import klayout.db as db

# layer numbers of the kit's layer properties (sg13g2.lyp)
GATPOLY = (5, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# rppd marks reach this far past the body and its heads (Rppd.b)
MARGIN = 0.18

# Marks of neighbouring legs closer than the EXTBlock and pSD spacing
# (EXTB.b, pSD.b) are joined, as Magic joins its own.
SPACE = 0.31


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def resistor_marks(layout, cell):
    # The LVS deck takes an rppd body as PolyRes under SalBlock without any
    # N+ implant, and its heads as the GatPoly that touches the body.
    body = region(layout, cell, POLYRES) & region(layout, cell, SALBLOCK)
    body -= region(layout, cell, NSD) + region(layout, cell, NSD_BLOCK)
    if body.is_empty():
        return body
    heads = region(layout, cell, GATPOLY).interacting(body) - body
    grow = int(round(MARGIN / layout.dbu))
    close = int(round(SPACE / 2.0 / layout.dbu)) + 1
    marks = (body + heads).merged().sized(grow).merged()
    return marks.sized(close).merged().sized(-close).merged()


def add_marks(layout):
    changed = []
    for cell in layout.each_cell():
        marks = resistor_marks(layout, cell)
        if marks.is_empty():
            continue
        for layer in (EXTBLOCK, PSD):
            missing = (marks - region(layout, cell, layer)).merged()
            if not missing.is_empty():
                cell.shapes(layout.layer(*layer)).insert(missing)
                changed.append(cell.name)
    return sorted(set(changed))


def main():
    parser = argparse.ArgumentParser(
        description="Add the EXTBlock and pSD marks over every rppd body and its heads "
                    "in a GDS written by Magic, in place.")
    parser.add_argument("gds")
    arguments = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(arguments.gds)
    except Exception as error:
        print(f"marks: cannot read {arguments.gds}: {error}".strip(), file=sys.stderr)
        return 1
    if layout.cells() == 0:
        print(f"marks: {arguments.gds} holds no cell", file=sys.stderr)
        return 1

    changed = add_marks(layout)
    if not changed:
        return 0
    layout.write(arguments.gds)
    print(f"marks: rppd marks added in {', '.join(changed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
