import argparse
import os
import sys
from collections import defaultdict

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import gds_file  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)

# Conductors from Metal1 up, each with the cut below it, and the text
# layers of each metal: label (25) and pin (2)
METALS = [
    ("Metal1", (8, 0), CONT),
    ("Metal2", (10, 0), (19, 0)),
    ("Metal3", (30, 0), (29, 0)),
    ("Metal4", (50, 0), (49, 0)),
    ("Metal5", (67, 0), (66, 0)),
    ("TopMetal1", (126, 0), (125, 0)),
    ("TopMetal2", (134, 0), (133, 0)),
]
TEXT_DATATYPES = (25, 2)

ACTIV_WIDTH = 0.15  # Act.a, SG13G2 Layout Rules section 5.5
GRID = 10.0         # um, buckets of the spatial lookups


def load_top(path, cell_name):
    """The top cell flattened. A net is named by the labels of the top cell
    only: a sub-cell's port name is an alias that the top may tie to
    another net, as a block ties a cell's SOUT to VSS."""
    layout, top = gds_file.load(path, cell_name)
    texts = []
    for _, (layer, _), _ in METALS:
        for datatype in TEXT_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is not None:
                texts += [(index, shape.text) for shape in top.shapes(index).each() if shape.is_text()]
    top.flatten(True)
    for index in {index for index, _ in texts} | {
            layout.find_layer(layer, datatype) for _, (layer, _), _ in METALS for datatype in TEXT_DATATYPES
            if layout.find_layer(layer, datatype) is not None}:
        top.shapes(index).clear()
    for index, text in texts:
        top.shapes(index).insert(text)
    return layout, top


def coherent(region):
    """Merged so that shapes touching only at a corner stay apart"""
    region = region.dup()
    region.min_coherence = True
    return region.merged()


# CONNECTIVITY

def extract_nets(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec, text=False):
        name = f"l{spec[0]}d{spec[1]}"
        index = layout.find_layer(*spec)
        if index is None:
            return l2n.make_layer(name)
        if text:
            return l2n.make_text_layer(index, name)
        return l2n.make_layer(index, name)

    # p+ and n+ Activ are separate conductors, joined only through contacts.
    # The channel under GatPoly is cut out, so a transistor's source and
    # drain stay apart from the ring's net.
    activ = layer(ACTIV)
    psd = layer(PSD)
    poly = layer(GATPOLY)
    pdiff = (activ & psd) - poly
    ndiff = (activ - psd) - poly
    l2n.register(pdiff, "pdiff")
    l2n.register(ndiff, "ndiff")
    l2n.connect(pdiff)
    l2n.connect(ndiff)

    below = None
    for name, metal_spec, cut_spec in METALS:
        metal = layer(metal_spec)
        cut = layer(cut_spec)
        l2n.connect(metal)
        l2n.connect(cut)
        if below is None:
            l2n.connect(pdiff, cut)
            l2n.connect(ndiff, cut)
        else:
            l2n.connect(below, cut)
        l2n.connect(cut, metal)
        for datatype in TEXT_DATATYPES:
            l2n.connect(metal, layer((metal_spec[0], datatype), text=True))
        below = metal

    l2n.extract_netlist()
    return l2n, {"p+": pdiff, "n+": ndiff}


def inner_point(polygon):
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def net_labels(l2n, conductor, polygon):
    net = l2n.probe_net(conductor, inner_point(polygon))
    if net is None:
        raise RuntimeError(f"no net found on ring at {polygon.bbox()}")
    return sorted({name for name in net.name.split(",") if name})


# SPATIAL LOOKUP

class Buckets:
    """Boxes filed by the grid squares they cover, so that a lookup near a
    point reads only its own square"""

    def __init__(self, step):
        self.step = step
        self.squares = defaultdict(list)

    def add(self, box, item):
        for column in range(box.left // self.step, box.right // self.step + 1):
            for row in range(box.bottom // self.step, box.top // self.step + 1):
                self.squares[(column, row)].append((box, item))

    def near(self, point):
        square = (point.x // self.step, point.y // self.step)
        return [item for box, item in self.squares.get(square, []) if box.contains(point)]


def containing(buckets, polygon, point):
    """The item whose polygon holds POLYGON, looked up at POINT inside it"""
    region = db.Region(polygon)
    for item in buckets.near(point):
        if not region.inside(db.Region(item[0])).is_empty():
            return item
    return None


def index_polygons(region, step):
    buckets = Buckets(step)
    for number, polygon in enumerate(region.each()):
        buckets.add(polygon.bbox(), (polygon, number))
    return buckets


# RINGS

def find_rings(l2n, conductors, shapes):
    rings = []
    for kind, region in shapes.items():
        for polygon in region.each():
            if polygon.holes() == 0:
                continue
            holes = [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]
            rings.append({
                "kind": kind,
                "polygon": polygon,
                "holes": holes,
                "labels": net_labels(l2n, conductors[kind], polygon),
            })
    return rings


def clearance(island, hole):
    return min(
        db.EdgePair(island_edge, hole_edge).distance()
        for island_edge in island.each_edge()
        for hole_edge in hole.each_edge()
    )


# DEVICES

def judge(layout, top):
    dbu = layout.dbu
    step = max(1, int(round(GRID / dbu)))
    activ = gds_file.region(layout, top, ACTIV).merged()
    poly = gds_file.region(layout, top, GATPOLY)
    psd = gds_file.region(layout, top, PSD)
    nwell = gds_file.region(layout, top, NWELL).merged()
    nbulay = gds_file.region(layout, top, NBULAY).merged()

    # A gate is GatPoly over the Activ of its own kind, so poly across a tap
    # is no device
    channel = (poly & activ).merged()
    gates = {
        "nmos": (channel - psd - nwell).merged(),
        "pmos": (channel & psd & nwell).merged(),
    }
    if gates["nmos"].is_empty() and gates["pmos"].is_empty():
        raise RuntimeError("no MOS device in the layout")

    # A ring is tap Activ cut by GatPoly, with shapes that touch only at a
    # corner kept apart and any part narrower than Act.a taken away
    shrink = int(ACTIV_WIDTH / 2 / dbu) - 1
    shapes = {}
    for kind, region in (("p+", (activ & psd) - nwell), ("n+", (activ - psd) & nwell)):
        opened = coherent(region - poly).sized(-shrink).sized(shrink)
        shapes[kind] = coherent(opened)

    l2n, conductors = extract_nets(layout, top)
    rings = find_rings(l2n, conductors, shapes)

    # The body of a device and of its ring must be one: the same NWell for
    # PMOS, and for NMOS the same p-well over nBuLay or else the substrate
    wells = index_polygons(nwell, step)
    extent = db.Region(top.bbox().enlarged(step, step))
    isolated = (extent - nwell).merged().inside(nbulay)
    pwells = index_polygons(isolated, step)

    def body(device, polygon, point):
        if device == "pmos":
            found = containing(wells, polygon, point)
        else:
            found = containing(pwells, polygon, point)
        return ("substrate",) if found is None else (device, found[1])

    holes = Buckets(step)
    for ring in rings:
        ring["body"] = body("pmos" if ring["kind"] == "n+" else "nmos", ring["polygon"],
                            inner_point(ring["polygon"]))
        for hole in ring["holes"]:
            holes.add(hole.bbox(), (ring, hole))

    islands = activ
    for region in shapes.values():
        islands = islands - region
    island_lookup = index_polygons(islands.merged(), step)

    results = []
    for device, kind, net in (("nmos", "p+", "VSS"), ("pmos", "n+", "VDD")):
        for gate in gates[device].each():
            centre = inner_point(gate)
            box = gate.bbox().center()
            result = {"device": device, "kind": kind, "net": net, "at": (box.x * dbu, box.y * dbu)}
            own_body = body(device, gate, centre)
            gate_region = db.Region(gate)

            holding = []
            for ring, hole in holes.near(centre):
                if ring["kind"] != kind or ring["body"] != own_body:
                    continue
                if not gate.bbox().inside(hole.bbox()):
                    continue
                if gate_region.inside(db.Region(hole)).is_empty():
                    continue
                holding.append((hole.area(), ring, hole))

            correct = [entry for entry in holding if entry[1]["labels"] == [net]]
            if correct:
                _, ring, hole = min(correct, key=lambda entry: entry[0])
                island = containing(island_lookup, gate, centre)
                if island is None:
                    raise RuntimeError(f"no Activ found under the gate at {gate.bbox()}")
                result["clearance"] = clearance(island[0], hole) * dbu
            elif holding:
                result["labels"] = min(holding, key=lambda entry: entry[0])[1]["labels"]
            results.append(result)
    return results


def summarize(results):
    lines = []
    failures = 0
    for result in sorted(results, key=lambda item: (item["at"][1], item["at"][0])):
        if "clearance" in result:
            continue
        failures += 1
        x, y = result["at"]
        where = f"{result['device']} gate at ({x:.3f}, {y:.3f}) um"
        if "labels" in result:
            found = f"net {','.join(result['labels'])}" if result["labels"] else "an unlabelled net"
            lines.append(f"ERROR: {where} inside a closed {result['kind']} ring on {found}, not {result['net']}")
        else:
            lines.append(f"ERROR: {where} not inside a closed {result['kind']} ring on {result['net']}")

    ringed = [result for result in results if "clearance" in result]
    if ringed:
        least = min(ringed, key=lambda item: (item["clearance"], item["at"][1], item["at"][0]))
        x, y = least["at"]
        lines.append(f"least clearance {least['clearance']:.3f} um at ({x:.3f}, {y:.3f})")

    lines.append(f"guard_rings: {len(results)} devices, {failures} outside a ring")
    return lines, 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description="Find MOS devices outside a closed guard ring.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell to check (default: the only top cell)")
    arguments = parser.parse_args()

    # Output is held back until the whole check has run, so a crash never leaves a partial report.
    try:
        layout, top = load_top(arguments.gds, arguments.cell)
        lines, status = summarize(judge(layout, top))
    except Exception as error:
        print(f"guard_rings: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
