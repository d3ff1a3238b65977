import random
import sys

import klayout.db as db

from drawing import (
    ACTIV, CONT, GATPOLY, HEATRES, METAL1, NSD, POLYRES, PSD, SALBLOCK, draw, grow, new_layout,
    truncate)

HEAD = 0.43  # Rppd.c + contact + poly enclosure
UNIT_WIDTH = 0.5
UNIT_LENGTH = 2.0


# DRAWING

def poly_box(x, y, width=UNIT_WIDTH, length=UNIT_LENGTH):
    return (x, y - HEAD, x + width, y + length + HEAD)


def resistor(cell, x, y, kind="rppd", width=UNIT_WIDTH, length=UNIT_LENGTH):
    # One unit as Magic writes it: GatPoly heads, PolyRes body, pSD over
    # the poly, SalBlock over the body only
    body = (x, y, x + width, y + length)
    draw(cell, POLYRES, body)
    draw(cell, HEATRES, body)
    draw(cell, GATPOLY, (x, y - HEAD, x + width, y), (x, y + length, x + width, y + length + HEAD))
    centre = x + width / 2
    for contact_y in (y - 0.36, y + length + 0.2):
        draw(cell, CONT, (centre - 0.08, contact_y, centre + 0.08, contact_y + 0.16))
        draw(cell, METAL1, (x + 0.02, contact_y - 0.05, x + width - 0.02, contact_y + 0.21))
    draw(cell, PSD, grow(poly_box(x, y, width, length), 0.18))
    if kind != "rsil":
        draw(cell, SALBLOCK, grow(body, 0.2, 0))
    if kind == "rhigh":
        draw(cell, NSD, grow(poly_box(x, y, width, length), 0.18))


def mosfet(cell, x, y):
    draw(cell, ACTIV, (x - 0.75, y - 0.5, x + 0.75, y + 0.5))
    draw(cell, GATPOLY, (x - 0.25, y - 0.7, x + 0.25, y + 0.7))
    for side in (-0.5, 0.5):
        draw(cell, CONT, (x + side - 0.08, y - 0.08, x + side + 0.08, y + 0.08))
        draw(cell, METAL1, (x + side - 0.15, y - 0.15, x + side + 0.15, y + 0.15))


def write(layout, path):
    layout.write(str(path))


# CASES

def one_rppd(path):
    layout, top = new_layout()
    resistor(top, 0, 0)
    mosfet(top, 5, 1)
    write(layout, path)


def mos_only(path):
    layout, top = new_layout()
    mosfet(top, 0, 0)
    write(layout, path)


def rhigh_only(path):
    layout, top = new_layout()
    resistor(top, 0, 0, kind="rhigh")
    write(layout, path)


def rsil_only(path):
    layout, top = new_layout()
    resistor(top, 0, 0, kind="rsil")
    write(layout, path)


def hierarchy(path):
    # UNIT in MIDDLE in TOP: once plain, once turned by 90 degrees and
    # moved, and a 1 x 2 array of MIDDLE
    layout, top = new_layout()
    unit = layout.create_cell("UNIT")
    resistor(unit, 0, 0)
    middle = layout.create_cell("MIDDLE")
    middle.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(0, 0))))
    middle.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(10, 0))))
    top.insert(db.DCellInstArray(middle.cell_index(), db.DTrans(db.DVector(0, 0)),
                                 db.DVector(0, 20), db.DVector(0, 0), 2, 1))
    write(layout, path)


def split_layers(path):
    # The body and its heads in UNIT, the pSD over them drawn in TOP
    layout, top = new_layout()
    unit = layout.create_cell("UNIT")
    resistor(unit, 0, 0)
    unit.shapes(layout.layer(*PSD)).clear()
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(3, 0))))
    draw(top, PSD, grow(poly_box(3, 0), 0.18))
    write(layout, path)


def cells(path, space):
    # One unit in UNIT, placed twice with the EXTBlocks space apart
    layout, top = new_layout()
    unit = layout.create_cell("UNIT")
    resistor(unit, 0, 0)
    for x in (0, UNIT_WIDTH + space + 0.36):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, 0))))
    write(layout, path)


def cells_just_under_space(path):
    cells(path, 0.305)


def cells_just_over_space(path):
    cells(path, 0.315)


def pair(path, space):
    # Two units whose EXTBlocks, 0.18 um past the poly, stand space apart
    layout, top = new_layout()
    resistor(top, 0, 0)
    resistor(top, UNIT_WIDTH + space + 0.36, 0)
    write(layout, path)


def pair_just_under_space(path):
    pair(path, 0.305)


def pair_just_over_space(path):
    pair(path, 0.315)


def two_top_cells(path):
    layout, first = new_layout("FIRST")
    resistor(first, 0, 0)
    second = layout.create_cell("SECOND")
    mosfet(second, 0, 0)
    write(layout, path)


def garbled(path):
    with open(path, "wb") as stream:
        stream.write(random.Random(17).randbytes(4096))


def truncated(path):
    one_rppd(path)
    truncate(path)


CASES = [
    one_rppd, mos_only, rhigh_only, rsil_only, hierarchy, split_layers,
    cells_just_under_space, cells_just_over_space,
    pair_just_under_space, pair_just_over_space, two_top_cells, garbled, truncated,
]


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "."
    for case in CASES:
        case(f"{folder}/{case.__name__}.gds")
