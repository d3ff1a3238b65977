import os

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"  # first record of every GDSII stream


def load(path, cell_name=None):
    """The layout in PATH and its cell CELL_NAME, or its only top cell."""
    if not os.path.isfile(path):
        raise RuntimeError(f"no such file: {path}")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuntimeError(f"not a GDSII file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuntimeError(f"cannot read {path}: {error}") from None

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise RuntimeError(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuntimeError(f"need exactly one top cell in {path}, found {names}; use --cell")
        top = tops[0]
    return layout, top


def region(layout, cell, layer, local=False):
    """Shapes of CELL on LAYER, with its sub-cells' unless LOCAL; empty when the layout lacks the layer"""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    if local:
        return db.Region(cell.shapes(index))
    return db.Region(cell.begin_shapes_rec(index))
