#!/usr/bin/env python3
"""Area study of the block: the diffusion and resistor area its cells draw, against the 60 x 60 um box."""
import argparse
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
sys.path.insert(0, str(ROOT / "lib"))
sys.path.insert(0, str(ROOT / "checks"))

import gds_file  # noqa: E402
import latchup  # noqa: E402
import layer_table  # noqa: E402

CELLS = ("loop1", "loop2", "subtractor", "temperature_stage", "output_mirror")
BLOCK = "iref"
BOX = (60.0, 60.0)
BUDGET = 1500.0  # um2 of devices as drawn in the plan, a fill of 0.42
ROW_KINDS = ("group", "row", "strings", "left")

DEVICE = re.compile(r"^X\S*\s.*?\s(sg13_lv_nmos|sg13_lv_pmos|rppd)\s(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(?:^|\s)([wl])\s*=\s*([0-9.]+(?:e-?\d+)?)(u?)(?=\s|$)", re.IGNORECASE)


# SCHEMATIC
def cards(path):
    if not Path(path).is_file():
        raise RuntimeError(f"no such netlist: {path}")
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.strip() for line in joined]


def schematic(path):
    """Drawn gate area of the MOS devices and body area of the rppd units, in um2"""
    mos = resistor = 0.0
    devices = 0
    for card in cards(path):
        match = DEVICE.match(card)
        if not match:
            continue
        sizes = {}
        for key, value, unit in PARAMETER.findall(match[2]):
            sizes[key.lower()] = float(value) * (1.0 if unit else 1e6)
        if set(sizes) != {"w", "l"}:
            raise RuntimeError(f"{path}: cannot read W and L of: {card}")
        area = sizes["w"] * sizes["l"]
        if match[1].lower() == "rppd":
            resistor += area
        else:
            mos += area
        devices += 1
    if not devices:
        raise RuntimeError(f"{path}: no kit device")
    return {"mos": mos, "resistor": resistor, "devices": devices}


# LAYOUT
def region(layout, top, table, name):
    return gds_file.region(layout, top, layer_table.layer(table, name)).merged()


def drawn(path, cell, table):
    """Box, device diffusion (Activ that a gate crosses, dummies included),
    gate and resistor footprint (SalBlock) of one layout, in um2"""
    layout, top = gds_file.load(path, cell)
    return drawn_cell(layout, top, table, path)


def drawn_cell(layout, top, table, path):
    scale = layout.dbu * layout.dbu
    activ = region(layout, top, table, "Activ")
    poly = region(layout, top, table, "GatPoly")
    box = top.dbbox()
    if box.empty():
        raise RuntimeError(f"{path}: cell {top.name} is empty")
    return {
        "box": box.width() * box.height(),
        "width": box.width(),
        "height": box.height(),
        "diffusion": activ.interacting(poly).area() * scale,
        "gate": (activ & poly).area() * scale,
        "resistor": region(layout, top, table, "SalBlock").area() * scale,
    }


def fill(figures):
    return (figures["diffusion"] + figures["resistor"]) / figures["box"]


def densest(rows):
    """Name and fill of the layout that packs its devices most densely"""
    if not rows:
        raise RuntimeError("no layout to compare")
    name = max(rows, key=lambda key: (fill(rows[key]), key))
    return name, fill(rows[name])


def floor(block):
    """Share of the specification's box that the block's devices alone take"""
    return (block["diffusion"] + block["resistor"]) / (BOX[0] * BOX[1])


# REPORT
def report(gds, cells, table):
    rows = {name: drawn(Path(gds) / f"{name}.gds", name, table) for name in CELLS + (BLOCK,)}
    netlists = {name: schematic(Path(cells) / f"{name}.spice") for name in CELLS}

    lines = ["cell                box (um)         box    diffusion  gate    resistor  fill   schematic gate"]
    for name in CELLS + (BLOCK,):
        row = rows[name]
        gate = sum(item["mos"] for item in netlists.values()) if name == BLOCK else netlists[name]["mos"]
        lines.append(f"{name:18s}  {row['width']:6.1f} x {row['height']:5.1f}  {row['box']:7.0f}  "
                     f"{row['diffusion']:7.0f}  {row['gate']:7.0f}  {row['resistor']:6.0f}  "
                     f"{fill(row):5.3f}  {gate:7.0f}")

    block = rows[BLOCK]
    name, best = densest({key: rows[key] for key in CELLS})
    side = ((block["diffusion"] + block["resistor"]) / best) ** 0.5
    gates = sum(item["mos"] for item in netlists.values())
    bodies = sum(item["resistor"] for item in netlists.values())
    lines.append(f"devices of the block as drawn: {block['diffusion'] + block['resistor']:.0f} um2, "
                 f"{100 * floor(block):.0f} % of {BOX[0]:g} x {BOX[1]:g} um")
    lines.append(f"gates and resistor bodies of the schematic: {gates:.0f} + {bodies:.0f} um2, "
                 f"{100 * (gates + bodies) / (BOX[0] * BOX[1]):.0f} % of {BOX[0]:g} x {BOX[1]:g} um")
    lines.append(f"densest cell: {name} at fill {best:.3f}; the block at that fill: {side:.1f} um square")
    return lines


# ROWS
def manifest(folder):
    """Entries of rows.tcl's list in FOLDER: kind, cell, members, schematic area, note"""
    folder = Path(folder)
    if not folder.is_dir():
        raise RuntimeError(f"no such folder: {folder}")
    path = folder / "rows.txt"
    if not path.is_file():
        raise RuntimeError(f"no rows.txt in {folder}; run rows.tcl first")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 5 or fields[0] not in ROW_KINDS or not fields[1] or not fields[2].split():
            raise RuntimeError(f"{path}:{number}: cannot read: {line}")
        try:
            schematic_area = float(fields[3])
        except ValueError:
            raise RuntimeError(f"{path}:{number}: cannot read the area in: {line}") from None
        entries.append({"kind": fields[0], "cell": fields[1], "members": fields[2].split(),
                        "schematic": schematic_area, "note": fields[4]})
    if not any(entry["kind"] != "left" for entry in entries):
        raise RuntimeError(f"{path} lists no drawn row")
    for key in ("cell", "members"):
        names = [name for entry in entries for name in (entry[key] if key == "members" else [entry[key]])]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise RuntimeError(f"{path} lists {', '.join(twice)} twice")
    drawn_cells = {entry["cell"] for entry in entries if entry["kind"] != "left"}
    stray = sorted(gds.stem for gds in folder.glob("*.gds") if gds.stem not in drawn_cells)
    if stray:
        raise RuntimeError(f"{folder}: {', '.join(stray)} not in rows.txt, left from another run")
    return entries


def over_budget(devices):
    return devices > BUDGET


def rows_measure(folder, table):
    """Figures of every drawn row in FOLDER, their sums, and the entries left out"""
    entries = manifest(folder)
    drawn_rows = [entry for entry in entries if entry["kind"] != "left"]
    figures = {entry["cell"]: drawn(Path(folder) / f"{entry['cell']}.gds", entry["cell"], table)
               for entry in drawn_rows}
    total = {key: sum(row[key] for row in figures.values()) for key in ("box", "diffusion", "gate", "resistor")}
    total["devices"] = total["diffusion"] + total["resistor"]
    left = [entry for entry in entries if entry["kind"] == "left"]
    return drawn_rows, figures, total, left


def rows_report(folder, table):
    drawn_rows, figures, total, left = rows_measure(folder, table)
    lines = ["row                   kind     box (um)          box    diffusion  gate    resistor  devices"]
    for entry in drawn_rows:
        row = figures[entry["cell"]]
        lines.append(f"{entry['cell']:20s}  {entry['kind']:7s}  {row['width']:6.1f} x {row['height']:5.1f}  "
                     f"{row['box']:7.0f}  {row['diffusion']:7.0f}  {row['gate']:7.0f}  {row['resistor']:6.0f}  "
                     f"{row['diffusion'] + row['resistor']:7.0f}")
    lines.append(f"{'sum':20s}  {'':7s}  {'':15s}  {total['box']:7.0f}  {total['diffusion']:7.0f}  "
                 f"{total['gate']:7.0f}  {total['resistor']:6.0f}  {total['devices']:7.0f}")

    box = BOX[0] * BOX[1]
    devices = total["devices"]
    incomplete = f", without the {len(left)} left out below" if left else ""
    lines.append(f"devices as drawn{incomplete}: {devices:.0f} um2 against the plan's {BUDGET:.0f} um2, "
                 f"{'over' if over_budget(devices) else 'within'}; fill {devices / box:.3f} of the "
                 f"{BOX[0]:g} x {BOX[1]:g} um box against {BUDGET / box:.3f}")
    lines.append(f"boxes of the rows: {total['box']:.0f} um2 against {box:.0f} um2, fill {total['box'] / box:.3f}; "
                 f"the devices fill the rows' boxes at {devices / total['box']:.3f}")
    for entry in left:
        lines.append(f"left out: {entry['cell']} ({' '.join(entry['members'])}, schematic W x L "
                     f"{entry['schematic']:.1f} um2): {entry['note']}")
    return lines


# BLOCK
def outside_box(width, height):
    return round(width, 3) > BOX[0] or round(height, 3) > BOX[1]


def over_reach(distance):
    return distance > latchup.LIMIT


def tie_distance(layout, top, table):
    """Greatest distance (um) from N+ Activ outside NWell to a substrate tie and
    its point, as checks/latchup.py finds it; None without N+, infinite without a tie"""
    nplus, ties = latchup.areas(layout, top, table)
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf, None
    distance, point = latchup.farthest_parts(nplus, ties, round(latchup.LIMIT / layout.dbu))[0]
    return distance * layout.dbu, (point.x * layout.dbu, point.y * layout.dbu)


def block_measure(path, cell, table):
    """Figures of the routed block: its box and devices as drawn, the routing
    metal on Metal2 and Metal3, and the LU.b distance"""
    layout, top = gds_file.load(path, cell)
    figures = drawn_cell(layout, top, table, path)
    figures["devices"] = figures["diffusion"] + figures["resistor"]
    if not figures["devices"]:
        raise RuntimeError(f"{path}: no device in cell {top.name}")
    scale = layout.dbu * layout.dbu
    for name in ("Metal2", "Metal3"):
        figures[name] = region(layout, top, table, name).area() * scale
    figures["reach"] = tie_distance(layout, top, table)
    return figures


def block_report(path, cell, table):
    figures = block_measure(path, cell, table)
    box, target = figures["box"], BOX[0] * BOX[1]
    size = f"{BOX[0]:g} x {BOX[1]:g} um"

    def row(label, value, against="", over=None):
        verdict = "" if over is None else ("over" if over else "within")
        return f"{label:34s}  {value:>15s}  {against:>13s}  {verdict}".rstrip()

    lines = [f"block {cell} of {path}",
             row("figure", "block", "target"),
             row("box (um)", f"{figures['width']:.2f} x {figures['height']:.2f}", size,
                 outside_box(figures["width"], figures["height"])),
             row("box (um2)", f"{box:.0f}", f"{target:.0f}"),
             row("devices as drawn (um2)", f"{figures['devices']:.0f}", f"{BUDGET:.0f}",
                 over_budget(figures["devices"])),
             row("  diffusion crossed by a gate", f"{figures['diffusion']:.0f}"),
             row("  resistor footprint", f"{figures['resistor']:.0f}"),
             row("fill of the block's box", f"{figures['devices'] / box:.3f}"),
             row(f"fill of the {size} box", f"{figures['devices'] / target:.3f}", f"{BUDGET / target:.3f}"),
             row("Metal2, Metal3 (um2)", f"{figures['Metal2']:.0f}, {figures['Metal3']:.0f}"),
             row("fill of the block's box by metal", f"{(figures['Metal2'] + figures['Metal3']) / box:.3f}")]

    reach = figures["reach"]
    limit = f"{latchup.LIMIT:g}"
    if reach is None:
        lines.append(row("LU.b distance (um)", "no N+", limit))
    elif reach[1] is None:
        lines.append(row("LU.b distance (um)", "no tie", limit, True))
    else:
        distance, (x, y) = reach
        lines.append(row("LU.b distance (um)", f"{distance:.3f}", limit, over_reach(distance)))
        lines.append(row("  greatest at", f"({x:.3f}, {y:.3f})"))
    return lines


def block_main(argv):
    parser = argparse.ArgumentParser(prog="area.py block",
                                     description="Area and LU.b distance of the routed block")
    parser.add_argument("gds", help="layout of the block, such as build/gds/iref.gds")
    parser.add_argument("--cell", default=BLOCK, help=f"top cell (default: {BLOCK})")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's)")
    arguments = parser.parse_args(argv)
    return printed(lambda: block_report(arguments.gds, arguments.cell, layer_table.read(arguments.layers)))


def printed(make_lines):
    """Prints the lines of a report, or the reason it could not be made with exit status 2"""
    try:
        lines = make_lines()
    except RuntimeError as error:
        print(f"area: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


def rows_main(argv):
    parser = argparse.ArgumentParser(prog="area.py rows",
                                     description="Area of the rows that rows.tcl draws without routing")
    parser.add_argument("folder", help="output folder of rows.tcl, such as build/rows/compact")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's)")
    arguments = parser.parse_args(argv)
    try:
        lines = rows_report(arguments.folder, layer_table.read(arguments.layers))
    except RuntimeError as error:
        print(f"area: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["rows"]:
        return rows_main(argv[1:])
    if argv[:1] == ["block"]:
        return block_main(argv[1:])
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--cells", default=str(ROOT / "cells" / "iref"))
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's)")
    arguments = parser.parse_args(argv)
    return printed(lambda: report(arguments.gds, arguments.cells, layer_table.read(arguments.layers)))


if __name__ == "__main__":
    sys.exit(main())
