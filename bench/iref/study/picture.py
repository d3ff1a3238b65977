#!/usr/bin/env python3
"""Picture of a built layout for the design notes: a PNG on white with the device and routing layers."""
import argparse
import sys
from pathlib import Path

import klayout.lay as lay

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
sys.path.insert(0, str(ROOT / "lib"))

import gds_file  # noqa: E402
import layer_table  # noqa: E402

BLOCK = "iref"
WIDTH = 800  # pixels

# Bottom to top: name, fill and frame colour, KLayout stipple (0 solid,
# 1 hollow, 5 and 9 light hatches, 13 light cross-hatch). The kit's own
# colours suit a black background, and its Metal2 vanishes on white.
LAYERS = (
    ("NWell", "#e3f1e4", "#5f9e6e", 0),
    ("pSD", "#c8a165", "#c8a165", 1),
    ("Activ", "#7cc47f", "#2e7d32", 0),
    ("GatPoly", "#c0392b", "#c0392b", 5),
    ("SalBlock", "#e91e8c", "#e91e8c", 13),
    ("Metal1", "#1f5fbf", "#1f5fbf", 9),
    ("Metal2", "#e67e22", "#b35c00", 5),
    ("Metal3", "#7b3fa0", "#5b2a7a", 9),
)


def picture(gds, png, cell, table, width=WIDTH):
    # The layout is opened once here so that a missing file or cell fails with
    # the project's message, before the view loads it again
    layout, top = gds_file.load(gds, cell)
    box = top.dbbox()
    if box.empty():
        raise RuntimeError(f"{gds}: cell {top.name} is empty")
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("text-visible", "false"), ("cell-box-visible", "false")):
        view.set_config(key, value)
    index = view.load_layout(str(gds), False)
    view.active_cellview().set_cell_name(top.name)

    view.clear_layers()
    for name, fill, frame, stipple in LAYERS:
        number, datatype = layer_table.layer(table, name)
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = int(fill[1:], 16)
        node.frame_color = int(frame[1:], 16)
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout, such as build/gds/iref.gds")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--cell", default=BLOCK, help=f"top cell (default: {BLOCK})")
    parser.add_argument("--width", type=int, default=WIDTH, help=f"width in pixels (default: {WIDTH})")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's)")
    arguments = parser.parse_args(argv)
    try:
        picture(arguments.gds, arguments.png, arguments.cell, layer_table.read(arguments.layers), arguments.width)
    except RuntimeError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
