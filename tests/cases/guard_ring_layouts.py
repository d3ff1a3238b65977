import random
import sys

import klayout.db as db

from drawing import (
    ACTIV, CONT, GATPOLY, METAL1, METAL1_LABEL, METAL2, METAL2_PORT, METAL3, METAL3_LABEL, NBULAY,
    NWELL, PSD, VIA1, VIA2, draw, frame, grow, new_layout, truncate)

RING_WIDTH = 0.3
CONT_SIZE = 0.16
CONT_PITCH = 0.36
PSD_ENCLOSURE = 0.03
NWELL_ENCLOSURE = 0.31


# DRAWING

def device_activ(x, y):
    return (x - 0.75, y - 0.5, x + 0.75, y + 0.5)  # W 1 um, L 0.5 um


def mosfet(cell, x, y, pmos=False):
    activ = device_activ(x, y)
    draw(cell, ACTIV, activ)
    draw(cell, GATPOLY, (x - 0.25, y - 0.7, x + 0.25, y + 0.7))
    for side in (-0.5, 0.5):
        cx = x + side
        draw(cell, CONT, (cx - 0.08, y - 0.08, cx + 0.08, y + 0.08))
        draw(cell, METAL1, (cx - 0.15, y - 0.15, cx + 0.15, y + 0.15))
    if pmos:
        draw(cell, PSD, grow(activ, 0.18))
    return activ


def ring(cell, hole, kind="p+", net="VSS", joint=None, port_on_metal2=False):
    # A joint splits the Activ into two pieces that abut at the bottom and
    # stand joint um apart at the top (0 abuts, negative overlaps).
    outer = grow(hole, RING_WIDTH)
    ix1, iy1, ix2, iy2 = hole
    ox1, oy1, ox2, oy2 = outer
    middle = round((ix1 + ix2) / 2, 3)
    activ = cell.layout().layer(*ACTIV)

    if joint is None:
        polygon = db.DPolygon(db.DBox(*outer))
        polygon.insert_hole(db.DBox(*hole))
        cell.shapes(activ).insert(polygon)
    else:
        halves = [
            [(ox1, oy1, middle, iy1), (ox1, iy2, middle, oy2), (ox1, iy1, ix1, iy2)],
            [(middle, oy1, ox2, iy1), (middle + joint, iy2, ox2, oy2), (ix2, iy1, ox2, iy2)],
        ]
        for boxes in halves:
            piece = db.Region()
            for box in boxes:
                piece.insert(db.DBox(*box).to_itype(cell.layout().dbu))
            for polygon in piece.merged().each():
                cell.shapes(activ).insert(polygon)

    frame(cell, METAL1, hole, outer)
    if kind == "p+":
        frame(cell, PSD, grow(hole, -PSD_ENCLOSURE), grow(outer, PSD_ENCLOSURE))

    # contacts on the top and bottom arms, clear of the joint
    centre_x = ox1 + RING_WIDTH
    while centre_x + CONT_SIZE / 2 <= ox2 - RING_WIDTH / 2:
        if abs(centre_x - middle) > 0.3:
            for centre_y in (oy1 + RING_WIDTH / 2, oy2 - RING_WIDTH / 2):
                draw(cell, CONT, grow((centre_x, centre_y, centre_x, centre_y), CONT_SIZE / 2))
        centre_x = round(centre_x + CONT_PITCH, 3)

    label_x, label_y = middle, oy1 + RING_WIDTH / 2
    if net is None:
        return
    if port_on_metal2:
        draw(cell, VIA1, grow((label_x, label_y, label_x, label_y), 0.095))
        draw(cell, METAL2, (ox1, oy1, ox2, iy1))
        layer = METAL2_PORT
    else:
        layer = METAL1_LABEL
    cell.shapes(cell.layout().layer(*layer)).insert(db.DText(net, label_x, label_y))


def write(layout, path):
    layout.write(str(path))


def tie_to_metal3(cell, outer, net):
    # Via1, Metal2 and Via2 on the bottom arm, up to a Metal3 rail below the
    # ring that carries NET
    ox1, oy1, ox2, oy2 = outer
    x, y = round((ox1 + ox2) / 2, 3) - 0.6, oy1 + RING_WIDTH / 2
    draw(cell, VIA1, grow((x, y, x, y), 0.095))
    draw(cell, METAL2, grow((x, y, x, y), 0.2), (x - 0.2, y - 1.2, x + 0.2, y + 0.2))
    draw(cell, VIA2, grow((x, y - 1.0, x, y - 1.0), 0.095))
    draw(cell, METAL3, (ox1, y - 1.2, ox2, y - 0.8))
    if net is not None:
        cell.shapes(cell.layout().layer(*METAL3_LABEL)).insert(db.DText(net, ox1 + 0.3, y - 1.0))


# CASES

def nmos_in_ring(path, clearance=0.6, joint=None, net="VSS", port_on_metal2=False):
    layout, top = new_layout()
    activ = mosfet(top, 0, 0)
    ring(top, grow(activ, clearance), "p+", net, joint, port_on_metal2)
    write(layout, path)


def nmos_closed_ring(path):
    nmos_in_ring(path)


def nmos_source_on_ring(path):
    # Source strapped to the VSS ring, drain labelled OUT: the channel must
    # keep OUT off the ring's net
    layout, top = new_layout()
    activ = mosfet(top, 0, 0)
    hole = grow(activ, 0.6)
    ring(top, hole, "p+", "VSS")
    draw(top, METAL1, (hole[0] - 0.1, -0.15, -0.5, 0.15))
    top.shapes(layout.layer(*METAL1_LABEL)).insert(db.DText("OUT", 0.5, 0.0))
    write(layout, path)


def nmos_abutting_pieces(path):
    nmos_in_ring(path, joint=0.0)


def nmos_overlapping_pieces(path):
    nmos_in_ring(path, joint=-0.1)


def nmos_gap_5nm(path):
    nmos_in_ring(path, joint=0.005)


def nmos_gap_500nm(path):
    nmos_in_ring(path, joint=0.5)


def nmos_ring_vdd(path):
    nmos_in_ring(path, net="VDD")


def nmos_ring_x(path):
    nmos_in_ring(path, net="X")


def nmos_ring_lowercase(path):
    nmos_in_ring(path, net="vss")


def nmos_ring_unlabelled(path):
    nmos_in_ring(path, net=None)


def nmos_ring_metal2_port(path):
    nmos_in_ring(path, port_on_metal2=True)


def nmos_corner_ring(path, apart=0.0):
    # The bottom-left corner square of the ring is left out, so the left arm
    # and the bottom arm meet at one point, or stand APART um from it
    layout, top = new_layout()
    activ = mosfet(top, 0, 0)
    hole = grow(activ, 0.6)
    outer = grow(hole, RING_WIDTH)
    ix1, iy1, ix2, iy2 = hole
    ox1, oy1, ox2, oy2 = outer
    draw(top, ACTIV, (ox1, iy1 + apart, ix1, oy2), (ix1, oy1, ox2, iy1),
         (ox1, iy2, ox2, oy2), (ix2, oy1, ox2, oy2))
    frame(top, PSD, grow(hole, -PSD_ENCLOSURE), grow(outer, PSD_ENCLOSURE))
    frame(top, METAL1, hole, outer)
    draw(top, CONT, (0.0, oy1 + 0.07, 0.16, oy1 + 0.23))
    top.shapes(layout.layer(*METAL1_LABEL)).insert(db.DText("VSS", 0.0, oy1 + RING_WIDTH / 2))
    write(layout, path)


def nmos_ring_corner_point(path):
    nmos_corner_ring(path)


def nmos_ring_corner_apart(path):
    nmos_corner_ring(path, apart=0.001)


def nmos_bridged_gap(path, strip):
    # A 0.5 um gap in the top arm, bridged by an Activ strip STRIP um wide
    layout, top = new_layout()
    activ = mosfet(top, 0, 0)
    hole = grow(activ, 0.6)
    ring(top, hole, "p+", "VSS", joint=0.5)
    middle = round((hole[0] + hole[2]) / 2, 3)
    y = hole[3] + 0.075
    draw(top, ACTIV, (middle - 0.1, y, middle + 0.6, round(y + strip, 3)))
    write(layout, path)


def nmos_sliver_5nm(path):
    nmos_bridged_gap(path, 0.005)


def nmos_strip_150nm(path):
    nmos_bridged_gap(path, 0.15)


def pmos_separate_wells(path):
    # The PMOS has its own NWell island; the n+ ring stands on a frame of
    # NWell 0.59 um away from it
    layout, top = new_layout()
    activ = mosfet(top, 0, 0, pmos=True)
    island = grow(activ, NWELL_ENCLOSURE)
    draw(top, NWELL, island)
    hole = grow(island, 0.59 + NWELL_ENCLOSURE)
    ring(top, hole, "n+", "VDD")
    frame(top, NWELL, grow(hole, -NWELL_ENCLOSURE), grow(hole, RING_WIDTH + NWELL_ENCLOSURE))
    write(layout, path)


def nmos_ring_to_metal3(path, ring_net, rail_net):
    layout, top = new_layout()
    hole = grow(mosfet(top, 0, 0), 0.6)
    ring(top, hole, "p+", ring_net)
    tie_to_metal3(top, grow(hole, RING_WIDTH), rail_net)
    write(layout, path)


def nmos_ring_shorted_on_metal3(path):
    nmos_ring_to_metal3(path, "VSS", "VDD")


def nmos_ring_labelled_on_metal3(path):
    nmos_ring_to_metal3(path, None, "VSS")


def nmos_in_nwell_ring(path, buried):
    # An n+ ring in an NWell frame around the NMOS, the p+ VSS ring outside
    # it, and with BURIED nBuLay under all that the NWell frame encloses
    layout, top = new_layout()
    activ = mosfet(top, 0, 0)
    inner = grow(activ, 0.6)
    ring(top, inner, "n+", "VDD")
    well = grow(inner, RING_WIDTH + NWELL_ENCLOSURE)
    frame(top, NWELL, grow(inner, -NWELL_ENCLOSURE), well)
    if buried:
        draw(top, NBULAY, grow(well, -0.2))
    ring(top, grow(well, 0.6), "p+", "VSS")
    write(layout, path)


def nmos_isolated_pwell(path):
    nmos_in_nwell_ring(path, buried=True)


def nmos_nwell_ring_on_substrate(path):
    nmos_in_nwell_ring(path, buried=False)


def nmos_poly_across(path, arm):
    layout, top = new_layout()
    activ = mosfet(top, 0, 0)
    hole = grow(activ, 0.6)
    ring(top, hole, "p+", "VSS")
    outer = grow(hole, RING_WIDTH)
    if arm == "left":
        draw(top, GATPOLY, (outer[0] - 0.2, 0.55, -0.25, 0.7))
    else:
        draw(top, GATPOLY, (-0.25, 0.7, 0.25, outer[3] + 0.2))
    write(layout, path)


def nmos_poly_across_left_arm(path):
    nmos_poly_across(path, "left")


def nmos_poly_across_top_arm(path):
    nmos_poly_across(path, "top")


def nmos_ring_in_subcell(path, top_net):
    # The ring and the device in a sub-cell whose ring also carries the port
    # label SOUT; the top cell names the ring's net TOP_NET
    layout, top = new_layout()
    cell = layout.create_cell("PART")
    hole = grow(mosfet(cell, 0, 0), 0.6)
    ring(cell, hole, "p+", "VSS")
    outer = grow(hole, RING_WIDTH)
    cell.shapes(layout.layer(*METAL1_LABEL)).insert(db.DText("SOUT", outer[0] + 0.15, 0.0))
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, 0))))
    top.shapes(layout.layer(*METAL1_LABEL)).insert(db.DText(top_net, outer[2] - 0.15, 0.0))
    write(layout, path)


def nmos_subcell_alias(path):
    nmos_ring_in_subcell(path, "VSS")


def nmos_subcell_shorted_at_top(path):
    nmos_ring_in_subcell(path, "VDD")


def nmos_no_ring(path):
    layout, top = new_layout()
    mosfet(top, 0, 0)
    write(layout, path)


def pmos_nplus_ring(path):
    layout, top = new_layout()
    activ = mosfet(top, 0, 0, pmos=True)
    hole = grow(activ, 0.6)
    ring(top, hole, "n+", "VDD")
    draw(top, NWELL, grow(hole, RING_WIDTH + NWELL_ENCLOSURE))
    write(layout, path)


def pmos_pplus_ring(path):
    layout, top = new_layout()
    activ = mosfet(top, 0, 0, pmos=True)
    draw(top, NWELL, grow(activ, NWELL_ENCLOSURE))
    ring(top, grow(activ, 0.6), "p+", "VSS")
    write(layout, path)


def nmos_nplus_ring(path):
    layout, top = new_layout()
    activ = mosfet(top, 0, 0)
    hole = grow(activ, 0.6)
    ring(top, hole, "n+", "VDD")
    frame(top, NWELL, grow(hole, -NWELL_ENCLOSURE), grow(hole, RING_WIDTH + NWELL_ENCLOSURE))
    write(layout, path)


def two_devices(path, clearances):
    layout, top = new_layout()
    for index, clearance in enumerate(clearances):
        activ = mosfet(top, 10.0 * index, 0)
        ring(top, grow(activ, clearance), "p+", "VSS")
    write(layout, path)


def two_devices_close_first(path):
    two_devices(path, (0.4, 0.9))


def two_devices_far_first(path):
    two_devices(path, (0.9, 0.4))


def no_mos(path):
    layout, top = new_layout()
    ring(top, device_activ(0, 0), "p+", "VSS")
    write(layout, path)


def two_top_cells(path):
    layout, good = new_layout("GOOD")
    activ = mosfet(good, 0, 0)
    ring(good, grow(activ, 0.6), "p+", "VSS")
    bad = layout.create_cell("BAD")
    mosfet(bad, 0, 0)
    write(layout, path)


def garbled(path):
    with open(path, "wb") as stream:
        stream.write(random.Random(13).randbytes(4096))


def truncated(path):
    nmos_closed_ring(path)
    truncate(path)


CASES = [
    nmos_closed_ring, nmos_source_on_ring, nmos_abutting_pieces, nmos_overlapping_pieces,
    nmos_gap_5nm, nmos_gap_500nm,
    nmos_ring_vdd, nmos_ring_x, nmos_ring_lowercase, nmos_ring_unlabelled, nmos_ring_metal2_port,
    nmos_no_ring, pmos_nplus_ring, pmos_pplus_ring, nmos_nplus_ring,
    nmos_ring_corner_point, nmos_ring_corner_apart, nmos_sliver_5nm, nmos_strip_150nm,
    pmos_separate_wells, nmos_ring_shorted_on_metal3, nmos_ring_labelled_on_metal3,
    nmos_isolated_pwell, nmos_nwell_ring_on_substrate,
    nmos_poly_across_left_arm, nmos_poly_across_top_arm, nmos_subcell_alias, nmos_subcell_shorted_at_top,
    two_devices_close_first, two_devices_far_first,
    no_mos, two_top_cells, garbled, truncated,
]


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "."
    for case in CASES:
        case(f"{folder}/{case.__name__}.gds")
