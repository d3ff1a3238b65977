import os

import klayout.db as db

# KIT LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_LABEL = (8, 25)
METAL2 = (10, 0)
METAL2_PORT = (10, 2)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
NWELL = (31, 0)
NBULAY = (32, 0)
METAL4 = (50, 0)
HEATRES = (52, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
TOPMETAL2 = (134, 0)


def new_layout(name="TOP", dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    return layout, layout.create_cell(name)


def draw(cell, layer, *boxes):
    shapes = cell.shapes(cell.layout().layer(*layer))
    for box in boxes:
        shapes.insert(db.DBox(*box))


def grow(box, dx, dy=None):
    x1, y1, x2, y2 = box
    dy = dx if dy is None else dy
    return (x1 - dx, y1 - dy, x2 + dx, y2 + dy)


def frame(cell, layer, inner, outer):
    ix1, iy1, ix2, iy2 = inner
    ox1, oy1, ox2, oy2 = outer
    draw(cell, layer,
         (ox1, oy1, ox2, iy1), (ox1, iy2, ox2, oy2),
         (ox1, iy1, ix1, iy2), (ix2, iy1, ox2, iy2))


def save(layout, folder, name):
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def truncate(path):
    """Cut a written file to its first half"""
    with open(path, "rb") as stream:
        data = stream.read()
    with open(path, "wb") as stream:
        stream.write(data[:len(data) // 2])
