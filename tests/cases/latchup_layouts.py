import os
import sys

import klayout.db as db

from drawing import ACTIV, CONT, NBULAY, NWELL, PSD, draw, frame, grow, new_layout, save, truncate

PSD_ENCLOSURE = 0.03
CONT_HALF = 0.08
CELL = "TOP"


# DRAWING

def contact(cell, x, y):
    draw(cell, CONT, (x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF))


def pplus(cell, box):
    draw(cell, ACTIV, box)
    draw(cell, PSD, grow(box, PSD_ENCLOSURE))


def tie(cell, box):
    pplus(cell, box)
    x1, y1, x2, y2 = box
    contact(cell, (x1 + x2) / 2, (y1 + y2) / 2)


def ring_tie(cell, hole, width=1.0):
    outer = grow(hole, width)
    frame(cell, ACTIV, hole, outer)
    frame(cell, PSD, grow(hole, -PSD_ENCLOSURE), grow(outer, PSD_ENCLOSURE))
    contact(cell, (hole[0] + hole[2]) / 2, hole[3] + width / 2)


def nplus(cell, box):
    draw(cell, ACTIV, box)


# LIMIT

def far_edge(folder, name, edge):
    # Tie bar at x 0 to 1, N+ from x 5 to EDGE, its far edge EDGE - 1 um away
    layout, top = new_layout()
    tie(top, (0, 0, 1, 30))
    nplus(top, (5, 10, edge, 12))
    return save(layout, folder, name)


def corner_19_99(folder):
    return far_edge(folder, "corner_19_99", 20.99)


def corner_20_01(folder):
    return far_edge(folder, "corner_20_01", 21.01)


def diagonal(folder, name, x, y):
    # Tie 1 x 1 um at the origin, N+ from (5, 5) to (X, Y), whose far corner
    # sees the tie's corner (1, 1)
    layout, top = new_layout()
    tie(top, (0, 0, 1, 1))
    nplus(top, (5, 5, x, y))
    return save(layout, folder, name)


def diagonal_20(folder):
    return diagonal(folder, "diagonal_20", 13, 17)


def diagonal_past_by_half_nm(folder):
    return diagonal(folder, "diagonal_past_by_half_nm", 13.001, 17)


def between_ties(folder, name, gap):
    # Tie bars at x 0 to 1 and GAP um further, N+ across the gap; the farthest
    # N+ points stand midway, GAP / 2 um from each tie
    layout, top = new_layout()
    tie(top, (0, 0, 1, 4))
    tie(top, (1 + gap, 0, 2 + gap, 4))
    nplus(top, (5, 1, gap - 3, 3))
    return save(layout, folder, name)


def between_ties_19_99(folder):
    return between_ties(folder, "between_ties_19_99", 39.98)


def between_ties_20_01(folder):
    return between_ties(folder, "between_ties_20_01", 40.02)


# WORST OF TWO

# Left and right reach of the two N+ areas beside one tie, in um, by case
TWO_AREAS = {"near_first": (15, 12), "far_first": (12, 15), "past_near_first": (24, 21), "past_far_first": (21, 24)}


def two_areas(folder, name, cell_name="TOP", mark=None):
    # Tie bar at x 0 to 1, one N+ reaching right of it, drawn first, and one
    # reaching left of it; MARK, if given, draws over each N+ box
    left, right = TWO_AREAS[name]
    layout, top = new_layout(cell_name)
    tie(top, (0, 0, 1, 4))
    for box in ((5, 1, 1 + right, 3), (-left, 1, -4, 3)):
        nplus(top, box)
        if mark:
            mark(top, box)
    return save(layout, folder, name)


def near_first(folder):
    return two_areas(folder, "near_first")


def far_first(folder):
    return two_areas(folder, "far_first")


def past_near_first(folder):
    return two_areas(folder, "past_near_first")


def past_far_first(folder):
    return two_areas(folder, "past_far_first")


def strip_past_at_both_ends(folder):
    # Tie at x -0.5 to 0.5, y 0 to 1, under an N+ strip from x -24 to 26 at
    # y 5 to 6, whose two ends are past the limit
    layout, top = new_layout()
    tie(top, (-0.5, 0, 0.5, 1))
    nplus(top, (-24, 5, 26, 6))
    return save(layout, folder, "strip_past_at_both_ends")


# WHAT COUNTS AS A TIE

def ring(folder, name, half):
    # Ring tie 1 um wide around a hole of 2 HALF um, N+ from (-2, -1) to (6, 1)
    # across the middle of the hole. The farthest point is the hole's centre,
    # which is neither a corner nor the centre of the N+.
    layout, top = new_layout()
    ring_tie(top, (-half, -half, half, half))
    nplus(top, (-2, -1, 6, 1))
    return save(layout, folder, name)


def ring_15(folder):
    return ring(folder, "ring_15", 15)


def ring_22(folder):
    return ring(folder, "ring_22", 22)


def ring_outer_corner(folder):
    # Ring tie around a hole of 30 um, outer corner at (16, 16), N+ from
    # (19, 20) to (22, 24) beyond that corner
    layout, top = new_layout()
    ring_tie(top, (-15, -15, 15, 15))
    nplus(top, (19, 20, 22, 24))
    return save(layout, folder, "ring_outer_corner")


def l_shaped_tie(folder):
    # Tie of two arms, x 0 to 10 by y 0 to 2 and x 0 to 2 by y 0 to 10, N+
    # from (4, 4) to (7, 7) in the notch
    layout, top = new_layout()
    pplus(top, (0, 0, 10, 2))
    pplus(top, (0, 0, 2, 10))
    contact(top, 1, 1)
    nplus(top, (4, 4, 7, 7))
    return save(layout, folder, "l_shaped_tie")


def slanted_tie(folder):
    # Tie triangle (0, 0), (4, 0), (0, 4), N+ from (5, 5) to (7, 6)
    layout, top = new_layout()
    top.shapes(layout.layer(*ACTIV)).insert(db.DPolygon([db.DPoint(0, 0), db.DPoint(4, 0), db.DPoint(0, 4)]))
    draw(top, PSD, grow((0, 0, 4, 4), PSD_ENCLOSURE))
    contact(top, 1, 1)
    nplus(top, (5, 5, 7, 6))
    return save(layout, folder, "slanted_tie")


def corner_and_bar(folder):
    # Tie 1 x 1 um with its corner at the origin, a tie bar at x 30 to 31, and
    # N+ from (4, 2) to (26, 3) between them. On the N+ top edge the two ties
    # are equally far where sqrt(x^2 + 9) = 30 - x.
    layout, top = new_layout()
    tie(top, (-1, -1, 0, 0))
    tie(top, (30, -10, 31, 10))
    nplus(top, (4, 2, 26, 3))
    return save(layout, folder, "corner_and_bar")


def point_and_slanted_edge(folder):
    # As corner_and_bar, with triangles for ties: one points at the origin,
    # the other has its vertical edge at x 30
    layout, top = new_layout()
    shapes = top.shapes(layout.layer(*ACTIV))
    shapes.insert(db.DPolygon([db.DPoint(-4, -2), db.DPoint(0, 0), db.DPoint(-4, 2)]))
    shapes.insert(db.DPolygon([db.DPoint(30, -10), db.DPoint(34, 0), db.DPoint(30, 10)]))
    draw(top, PSD, grow((-4, -2, 0, 2), PSD_ENCLOSURE), grow((30, -10, 34, 10), PSD_ENCLOSURE))
    contact(top, -3, 0)
    contact(top, 31, 0)
    nplus(top, (4, 2, 26, 3))
    return save(layout, folder, "point_and_slanted_edge")


def butted_tie(folder):
    # One Activ from x 0 to 10, y 0 to 2, with pSD and a contact on its first
    # micrometre only
    layout, top = new_layout()
    draw(top, ACTIV, (0, 0, 10, 2))
    draw(top, PSD, (-PSD_ENCLOSURE, -PSD_ENCLOSURE, 1, 2 + PSD_ENCLOSURE))
    contact(top, 0.5, 1)
    return save(layout, folder, "butted_tie")


def decoy(folder, name, in_nwell, with_contact):
    # Tie bar at x 0 to 1, N+ 15 um away at its far edge, and 2.5 um past
    # that edge a p+ area that must not count
    layout, top = new_layout()
    tie(top, (0, 0, 1, 4))
    nplus(top, (5, 1, 16, 3))
    box = (18.5, 1, 19.5, 3)
    if with_contact:
        tie(top, box)
    else:
        pplus(top, box)
    if in_nwell:
        draw(top, NWELL, (17.5, -0.5, 20.5, 4.5))
    return save(layout, folder, name)


def tie_in_nwell(folder):
    return decoy(folder, "tie_in_nwell", in_nwell=True, with_contact=True)


def pplus_without_contact(folder):
    return decoy(folder, "pplus_without_contact", in_nwell=False, with_contact=False)


def no_tie(folder):
    # N+ beside a p+ area with no contact
    layout, top = new_layout()
    pplus(top, (0, 0, 1, 4))
    nplus(top, (5, 1, 9, 3))
    return save(layout, folder, "no_tie")


# WHAT COUNTS AS N+

def nplus_in_nwell(folder):
    # N+ 10 um from the tie, and an n-tap 29 um away inside NWell
    layout, top = new_layout()
    tie(top, (0, 0, 1, 4))
    nplus(top, (5, 1, 11, 3))
    nplus(top, (25, 1, 30, 3))
    draw(top, NWELL, (24, 0, 31, 4))
    return save(layout, folder, "nplus_in_nwell")


def nplus_over_nbulay(folder):
    # N+ in an isolated p-well (nBuLay inside an NWell frame), 25 um from the tie
    layout, top = new_layout()
    tie(top, (0, 0, 1, 4))
    nplus(top, (5, 1, 26, 3))
    draw(top, NBULAY, (3, -1, 28, 5))
    frame(top, NWELL, (3.5, -0.5, 27.5, 4.5), (3, -1, 28, 5))
    return save(layout, folder, "nplus_over_nbulay")


def only_ntap(folder):
    # A tie and an n-tap in NWell, and no N+ outside NWell
    layout, top = new_layout()
    tie(top, (0, 0, 1, 4))
    nplus(top, (5, 1, 9, 3))
    draw(top, NWELL, (4, 0, 10, 4))
    return save(layout, folder, "only_ntap")


# HAND VALUE

def hand_value(folder, name="hand_value", dbu=0.001):
    # Tie 1 x 1 um at the origin, N+ from (4, 5) to (8, 12)
    layout, top = new_layout(dbu=dbu)
    tie(top, (0, 0, 1, 1))
    nplus(top, (4, 5, 8, 12))
    return save(layout, folder, name)


def hand_value_half_nm(folder):
    return hand_value(folder, "hand_value_half_nm", dbu=0.0005)


# HIERARCHY

def hierarchy(folder):
    # Ties at x 0 to 1 and 40 to 41, N+ from x 5 to 15 and 25 to 35, each
    # drawn once in a sub-cell, the N+ two levels down
    layout, top = new_layout()
    tie_cell = layout.create_cell("TIE")
    tie(tie_cell, (0, 0, 1, 4))
    area_cell = layout.create_cell("AREA")
    nplus(area_cell, (0, 1, 10, 3))
    middle = layout.create_cell("MIDDLE")
    middle.insert(db.DCellInstArray(area_cell.cell_index(), db.DTrans()))
    for x in (0, 40):
        top.insert(db.DCellInstArray(tie_cell.cell_index(), db.DTrans(db.DVector(x, 0))))
    for x in (5, 25):
        top.insert(db.DCellInstArray(middle.cell_index(), db.DTrans(db.DVector(x, 0))))
    return save(layout, folder, "hierarchy")


# UNREADABLE INPUT

def text_file(folder):
    path = os.path.join(folder, "text_file.gds")
    with open(path, "w") as stream:
        stream.write("this is not a layout\n")
    return path


def truncated(folder):
    path = hand_value(folder, "truncated")
    truncate(path)
    return path


def layer_table(folder, name, entries, garbled=False):
    path = os.path.join(folder, f"{name}.lyp")
    body = "".join(f"<properties><name>{entry}</name><source>{source}</source></properties>"
                   for entry, source in entries)
    with open(path, "w") as stream:
        stream.write(f"<?xml version=\"1.0\"?>\n<layer-properties>{body}")
        if not garbled:
            stream.write("</layer-properties>\n")
    return path


KIT_LAYERS = [("Activ.drawing", "1/0"), ("pSD.drawing", "14/0"), ("NWell.drawing", "31/0"),
              ("Cont.drawing", "6/0")]


def garbled_layers(folder):
    return layer_table(folder, "garbled_layers", KIT_LAYERS, garbled=True)


def layers_without_psd(folder):
    return layer_table(folder, "layers_without_psd", [entry for entry in KIT_LAYERS if entry[0] != "pSD.drawing"])


def layers_nwell_moved(folder):
    # NWell on 99/0, so nothing drawn on 31/0 counts as NWell
    entries = [entry if entry[0] != "NWell.drawing" else ("NWell.drawing", "99/0") for entry in KIT_LAYERS]
    return layer_table(folder, "layers_nwell_moved", entries)


CASES = [
    corner_19_99, corner_20_01, diagonal_20, diagonal_past_by_half_nm, between_ties_19_99, between_ties_20_01,
    ring_outer_corner, l_shaped_tie, slanted_tie, corner_and_bar, point_and_slanted_edge, butted_tie,
    near_first, far_first, past_near_first, past_far_first,
    strip_past_at_both_ends, ring_15, ring_22, tie_in_nwell, pplus_without_contact, no_tie,
    nplus_in_nwell, nplus_over_nbulay, only_ntap, hand_value, hand_value_half_nm, hierarchy,
    text_file, truncated, garbled_layers, layers_without_psd, layers_nwell_moved,
]


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "."
    for case in CASES:
        case(folder)
