import klayout.db as db

from drawing import ACTIV, GATPOLY, METAL2, METAL3, NWELL, SALBLOCK, draw, new_layout, save
from latchup_layouts import nplus, tie, two_areas

CELL = "iref"


def gate(cell, box):
    # Gate 1 um long across the middle of an N+ bar
    x1, y1, x2, y2 = box
    middle = (x1 + x2) / 2
    draw(cell, GATPOLY, (middle - 0.5, y1 - 1, middle + 0.5, y2 + 1))


# HAND VALUES

def hand(folder, name="hand", cell_name=CELL):
    # Box 40 x 20 um, set by 40 um2 of Metal2 along the bottom and 20 um2 of
    # Metal3 up the right side. A row cell of 10 x 2 um of N+ under a gate is
    # placed at (7, 6), and a tie bar at x 2 to 3 reaches it at 14 um. The
    # resistor's SalBlock takes 3 x 10 um.
    layout, top = new_layout(cell_name)
    row = layout.create_cell("row")
    nplus(row, (0, 0, 10, 2))
    gate(row, (0, 0, 10, 2))
    top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(db.DVector(7, 6))))
    tie(top, (2, 2, 3, 12))
    draw(top, SALBLOCK, (22, 2, 25, 12))
    draw(top, METAL2, (0, 0, 40, 1))
    draw(top, METAL3, (39, 0, 40, 20))
    return save(layout, folder, name)


def other_cell(folder):
    return hand(folder, "other_cell", "other")


def no_device(folder):
    # Tie and metal, but no gate and no SalBlock
    layout, top = new_layout(CELL)
    tie(top, (2, 2, 3, 12))
    draw(top, METAL2, (0, 0, 40, 1))
    return save(layout, folder, "no_device")


def no_tie(folder):
    layout, top = new_layout(CELL)
    nplus(top, (5, 1, 15, 3))
    gate(top, (5, 1, 15, 3))
    return save(layout, folder, "no_tie")


def no_nplus(folder):
    # A PMOS row inside NWell
    layout, top = new_layout(CELL)
    draw(top, ACTIV, (5, 1, 15, 3))
    gate(top, (5, 1, 15, 3))
    draw(top, NWELL, (3, -1, 17, 5))
    return save(layout, folder, "no_nplus")


# GREATEST OF TWO

def two_rows(folder, name):
    # The latch-up check's two N+ areas by case name, each under a gate, in
    # the block's cell
    return two_areas(folder, name, CELL, gate)
