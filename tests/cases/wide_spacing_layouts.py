import klayout.db as db

from drawing import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2, draw, new_layout, save

CELL = "TOP"
NEIGHBOUR_WIDTH = 0.2


# DRAWING

def line_and_neighbour(folder, name, layer, width, space, run, side="above", neighbour_width=NEIGHBOUR_WIDTH,
                       dbu=0.001):
    """A line WIDTH wide along x from 0 to RUN + 2 and a narrow neighbour SPACE
    away on one SIDE, facing it over RUN from x = 1. The facing stretch has
    its middle at (1 + RUN / 2, WIDTH + SPACE / 2) when the neighbour is above."""
    layout, cell = new_layout(dbu=dbu)
    line = (0, 0, run + 2, width)
    if side == "above":
        neighbour = (1, width + space, 1 + run, width + space + neighbour_width)
    else:
        neighbour = (1, -space - neighbour_width, 1 + run, -space)
    draw(cell, layer, line, neighbour)
    return save(layout, folder, name)


def upright_line_and_neighbour(folder, name, layer, width, space, run, side):
    """The same turned upright: a line along y from 0 and the neighbour on its
    left or right, facing it over RUN from y = 1"""
    layout, cell = new_layout()
    line = (0, 0, width, run + 2)
    if side == "left":
        neighbour = (-space - NEIGHBOUR_WIDTH, 1, -space, 1 + run)
    else:
        neighbour = (width + space, 1, width + space + NEIGHBOUR_WIDTH, 1 + run)
    draw(cell, layer, line, neighbour)
    return save(layout, folder, name)


# M1.e

def m1e_space_0215(folder):
    return line_and_neighbour(folder, "m1e_space_0215", METAL1, 0.5, 0.215, 3)


def m1e_space_0225(folder):
    return line_and_neighbour(folder, "m1e_space_0225", METAL1, 0.5, 0.225, 3)


def m1e_space_0220(folder):
    return line_and_neighbour(folder, "m1e_space_0220", METAL1, 0.5, 0.22, 3)


def m1e_run_1000(folder):
    return line_and_neighbour(folder, "m1e_run_1000", METAL1, 0.5, 0.215, 1.0)


def m1e_run_1010(folder):
    return line_and_neighbour(folder, "m1e_run_1010", METAL1, 0.5, 0.215, 1.01)


def m1e_width_0300(folder):
    return line_and_neighbour(folder, "m1e_width_0300", METAL1, 0.3, 0.215, 3)


def m1e_width_0310(folder):
    return line_and_neighbour(folder, "m1e_width_0310", METAL1, 0.31, 0.215, 3)


def m1e_below_0215(folder):
    return line_and_neighbour(folder, "m1e_below_0215", METAL1, 0.5, 0.215, 3, side="below")


def m1e_left_0215(folder):
    return upright_line_and_neighbour(folder, "m1e_left_0215", METAL1, 0.5, 0.215, 3, "left")


def m1e_right_0215(folder):
    return upright_line_and_neighbour(folder, "m1e_right_0215", METAL1, 0.5, 0.215, 3, "right")


def m1e_reach_10000(folder):
    return line_and_neighbour(folder, "m1e_reach_10000", METAL1, 0.5, 10.0, 3)


def m1e_reach_10010(folder):
    return line_and_neighbour(folder, "m1e_reach_10010", METAL1, 0.5, 10.01, 3)


# M2.e TO M5.e

def m2e_space_0235(folder):
    return line_and_neighbour(folder, "m2e_space_0235", METAL2, 0.5, 0.235, 3)


def m2e_space_0245(folder):
    return line_and_neighbour(folder, "m2e_space_0245", METAL2, 0.5, 0.245, 3)


def m3e_space_0235(folder):
    return line_and_neighbour(folder, "m3e_space_0235", METAL3, 0.5, 0.235, 3)


def m3e_space_0245(folder):
    return line_and_neighbour(folder, "m3e_space_0245", METAL3, 0.5, 0.245, 3)


def m4e_space_0235(folder):
    return line_and_neighbour(folder, "m4e_space_0235", METAL4, 0.5, 0.235, 3)


def m4e_space_0245(folder):
    return line_and_neighbour(folder, "m4e_space_0245", METAL4, 0.5, 0.245, 3)


def m5e_space_0235(folder):
    return line_and_neighbour(folder, "m5e_space_0235", METAL5, 0.5, 0.235, 3)


def m5e_space_0245(folder):
    return line_and_neighbour(folder, "m5e_space_0245", METAL5, 0.5, 0.245, 3)


def m2e_width_0390(folder):
    return line_and_neighbour(folder, "m2e_width_0390", METAL2, 0.39, 0.235, 3)


def m2e_width_0400(folder):
    return line_and_neighbour(folder, "m2e_width_0400", METAL2, 0.4, 0.235, 3)


def m2e_run_1000(folder):
    return line_and_neighbour(folder, "m2e_run_1000", METAL2, 0.5, 0.235, 1.0)


def m2e_run_1010(folder):
    return line_and_neighbour(folder, "m2e_run_1010", METAL2, 0.5, 0.235, 1.01)


# A 10 nm grid puts half of 0.39 um off the grid
def m2e_width_0390_coarse_grid(folder):
    return line_and_neighbour(folder, "m2e_width_0390_coarse_grid", METAL2, 0.39, 0.23, 3, dbu=0.01)


def m2e_width_0400_coarse_grid(folder):
    return line_and_neighbour(folder, "m2e_width_0400_coarse_grid", METAL2, 0.4, 0.23, 3, dbu=0.01)


# M1.f TO M5.f

def m1f_space_0590(folder):
    return line_and_neighbour(folder, "m1f_space_0590", METAL1, 10.5, 0.59, 12)


def m1f_space_0610(folder):
    return line_and_neighbour(folder, "m1f_space_0610", METAL1, 10.5, 0.61, 12)


def m1f_width_10000(folder):
    return line_and_neighbour(folder, "m1f_width_10000", METAL1, 10.0, 0.59, 12)


def m1f_width_10010(folder):
    return line_and_neighbour(folder, "m1f_width_10010", METAL1, 10.01, 0.59, 12)


def m1f_run_10000(folder):
    return line_and_neighbour(folder, "m1f_run_10000", METAL1, 10.5, 0.59, 10.0)


def m1f_run_10010(folder):
    return line_and_neighbour(folder, "m1f_run_10010", METAL1, 10.5, 0.59, 10.01)


def m2f_space_0590(folder):
    return line_and_neighbour(folder, "m2f_space_0590", METAL2, 10.5, 0.59, 12)


def m2f_space_0610(folder):
    return line_and_neighbour(folder, "m2f_space_0610", METAL2, 10.5, 0.61, 12)


def m3f_space_0590(folder):
    return line_and_neighbour(folder, "m3f_space_0590", METAL3, 10.5, 0.59, 12)


def m3f_space_0610(folder):
    return line_and_neighbour(folder, "m3f_space_0610", METAL3, 10.5, 0.61, 12)


def m4f_space_0590(folder):
    return line_and_neighbour(folder, "m4f_space_0590", METAL4, 10.5, 0.59, 12)


def m4f_space_0610(folder):
    return line_and_neighbour(folder, "m4f_space_0610", METAL4, 10.5, 0.61, 12)


def m5f_space_0590(folder):
    return line_and_neighbour(folder, "m5f_space_0590", METAL5, 10.5, 0.59, 12)


def m5f_space_0610(folder):
    return line_and_neighbour(folder, "m5f_space_0610", METAL5, 10.5, 0.61, 12)


def m2f_width_10000(folder):
    return line_and_neighbour(folder, "m2f_width_10000", METAL2, 10.0, 0.59, 12)


def m2f_width_10010(folder):
    return line_and_neighbour(folder, "m2f_width_10010", METAL2, 10.01, 0.59, 12)


def m2f_run_10000(folder):
    return line_and_neighbour(folder, "m2f_run_10000", METAL2, 10.5, 0.59, 10.0)


def m2f_run_10010(folder):
    return line_and_neighbour(folder, "m2f_run_10010", METAL2, 10.5, 0.59, 10.01)


# TM2.bR

def tm2_space_4990(folder):
    return line_and_neighbour(folder, "tm2_space_4990", TOPMETAL2, 5.5, 4.99, 60, neighbour_width=2)


def tm2_space_5010(folder):
    return line_and_neighbour(folder, "tm2_space_5010", TOPMETAL2, 5.5, 5.01, 60, neighbour_width=2)


def tm2_width_5000(folder):
    return line_and_neighbour(folder, "tm2_width_5000", TOPMETAL2, 5.0, 4.99, 60, neighbour_width=2)


def tm2_width_5010(folder):
    return line_and_neighbour(folder, "tm2_width_5010", TOPMETAL2, 5.01, 4.99, 60, neighbour_width=2)


def tm2_run_50000(folder):
    return line_and_neighbour(folder, "tm2_run_50000", TOPMETAL2, 5.5, 4.99, 50.0, neighbour_width=2)


def tm2_run_50010(folder):
    return line_and_neighbour(folder, "tm2_run_50010", TOPMETAL2, 5.5, 4.99, 50.01, neighbour_width=2)


def tm2_reach_20000(folder):
    return line_and_neighbour(folder, "tm2_reach_20000", TOPMETAL2, 5.5, 20.0, 60, neighbour_width=2)


def tm2_reach_20010(folder):
    return line_and_neighbour(folder, "tm2_reach_20010", TOPMETAL2, 5.5, 20.01, 60, neighbour_width=2)


# LEAST OF SEVERAL

def two_neighbours(folder, name, left_space, right_space):
    """A Metal1 line 0.5 wide and 10 long with one neighbour above it over
    x 1 to 3 and another over x 5 to 8, the left one written first"""
    layout, cell = new_layout()
    draw(cell, METAL1, (0, 0, 10, 0.5),
         (1, 0.5 + left_space, 3, 0.7 + left_space),
         (5, 0.5 + right_space, 8, 0.7 + right_space))
    return save(layout, folder, name)


def least_on_left(folder):
    return two_neighbours(folder, "least_on_left", 0.23, 0.26)


def least_on_right(folder):
    return two_neighbours(folder, "least_on_right", 0.26, 0.23)


def equal_spaces(folder):
    return two_neighbours(folder, "equal_spaces", 0.23, 0.23)


def two_violations(folder):
    # Metal1 line 0.5 wide, a neighbour 0.20 above and one 0.21 below
    layout, cell = new_layout()
    draw(cell, METAL1, (0, 0, 5, 0.5), (1, 0.7, 4, 0.9), (1, -0.41, 4, -0.21))
    return save(layout, folder, "two_violations")


def hand_value(folder):
    # Metal2 L of arms 0.6 wide (x 0 to 6 and y 0 to 5) with a 3.13 x 3.65
    # block in its corner at x 0.87 to 4, y 0.85 to 4.5
    layout, cell = new_layout()
    draw(cell, METAL2, (0, 0, 6, 0.6), (0, 0, 0.6, 5), (0.87, 0.85, 4, 4.5))
    return save(layout, folder, "hand_value")


# SHAPES AND HIERARCHY

def notch(folder):
    # Metal1 block 2 x 3 with a slot 0.215 wide and 2 deep cut down from its top edge
    layout, cell = new_layout()
    points = [(0, 0), (0, 3), (0.8925, 3), (0.8925, 1), (1.1075, 1), (1.1075, 3), (2, 3), (2, 0)]
    cell.shapes(layout.layer(*METAL1)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    return save(layout, folder, "notch")


def in_subcells(folder):
    # A sub-cell holding a Metal1 line 0.5 x 3, placed twice 0.715 apart in y
    layout, cell = new_layout()
    child = layout.create_cell("LINE")
    draw(child, METAL1, (0, 0, 3, 0.5))
    for y in (0, 0.715):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, y)))
    return save(layout, folder, "in_subcells")


def no_wide_lines(folder):
    # Lines 0.2 wide and 0.18 apart on every checked layer
    layout, cell = new_layout()
    for layer in (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2):
        draw(cell, layer, (0, 0, 20, 0.2), (0, 0.38, 20, 0.58))
    return save(layout, folder, "no_wide_lines")


def diagonal(folder):
    # Metal1 line 0.5 wide with a 45 degree end, 0.215 from a neighbour
    layout, cell = new_layout()
    points = [(0, 0), (0, 0.5), (3, 0.5), (3.5, 0)]
    cell.shapes(layout.layer(*METAL1)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    draw(cell, METAL1, (0.5, 0.715, 2.5, 0.915))
    return save(layout, folder, "diagonal")
