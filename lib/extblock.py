import argparse
import os
import shutil
import sys
import tempfile

import klayout.db as db

import gds_file

GATPOLY = (5, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

ENCLOSURE = 0.18  # Rppd.d, SG13G2 Layout Rules section 6.3 Rppd
SPACE = 0.31  # EXTB.b, SG13G2 Layout Rules section 5.12 EXTBlock

def bodies(layout, cell, drawn):
    """rppd bodies under cell as the kit's LVS deck finds them, less the EXTBlock that is missing."""
    found = drawn & gds_file.region(layout, cell, PSD) & gds_file.region(layout, cell, SALBLOCK)
    return found - (gds_file.region(layout, cell, NSD) | gds_file.region(layout, cell, NSD_BLOCK))


def closed(blocks, layout):
    # Gaps under EXTB.b between neighbours are filled
    close = round(SPACE / 2 / layout.dbu)
    return blocks.sized(close).sized(-close)


def covering(layout, cell, found):
    # Rppd.d wants the whole poly of each resistor enclosed, heads too
    poly = (gds_file.region(layout, cell, GATPOLY) | gds_file.region(layout, cell, POLYRES)).merged()
    return closed(poly.interacting(found).sized(round(ENCLOSURE / layout.dbu)), layout)


def add_blocks(layout, top):
    """Add EXTBlock over every rppd under top; return the number of shapes added."""
    extblock = layout.layer(*EXTBLOCK)
    added = 0

    # Each body's block goes into the cell that draws it, since Magic reads
    # a device only from layers that share a cell
    for index in [top.cell_index(), *top.called_cells()]:
        cell = layout.cell(index)
        found = bodies(layout, cell, gds_file.region(layout, cell, POLYRES, local=True))
        if not found.is_empty():
            blocks = covering(layout, cell, found)
            cell.shapes(extblock).insert(blocks)
            added += blocks.count()

    # Bodies whose layers lie in different cells, and gaps between blocks
    # of different cells, are seen only flat and go into the top cell
    flat = gds_file.region(layout, top, EXTBLOCK)
    missing = bodies(layout, top, gds_file.region(layout, top, POLYRES)) - flat
    if not added and missing.is_empty():
        return 0
    more = covering(layout, top, missing) if not missing.is_empty() else db.Region()
    more = (closed(flat | more, layout) - flat).merged()
    top.shapes(extblock).insert(more)
    return added + more.count()


def main():
    parser = argparse.ArgumentParser(description="Add EXTBlock (111/0) over every rppd in a GDS that Magic wrote.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()

    try:
        layout, top = gds_file.load(arguments.source, arguments.cell)
        added = add_blocks(layout, top)
        folder = os.path.dirname(os.path.abspath(arguments.target))
        os.makedirs(folder, exist_ok=True)
        # The target appears whole or not at all, so make never sees a half-written file
        handle, partial = tempfile.mkstemp(suffix=".gds", dir=folder)
        os.close(handle)
        try:
            if added:
                layout.write(partial)
            else:
                shutil.copyfile(arguments.source, partial)
            os.replace(partial, arguments.target)
        finally:
            if os.path.exists(partial):
                os.remove(partial)
    except Exception as error:
        print(f"extblock: error: {error}", file=sys.stderr)
        return 2
    print(f"extblock: {top.name}: {added} EXTBlock shapes added")
    return 0


if __name__ == "__main__":
    sys.exit(main())
