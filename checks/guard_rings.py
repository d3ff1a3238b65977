import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import gds_file  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
NWELL = (31, 0)
METAL1_LABELS = [(8, 25), (8, 2)]
METAL2_LABELS = [(10, 25), (10, 2)]


def load_top(path, cell_name):
    layout, top = gds_file.load(path, cell_name)
    top.flatten(True)
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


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

    activ = layer(ACTIV)
    psd = layer(PSD)
    cont = layer(CONT)
    metal1 = layer(METAL1)
    via1 = layer(VIA1)
    metal2 = layer(METAL2)

    # p+ and n+ Activ are separate conductors, joined only through contacts.
    # The channel under GatPoly is cut out, so a transistor's source and
    # drain stay apart from the ring's net.
    poly = layer(GATPOLY)
    ptap = (activ & psd) - poly
    ntap = (activ - psd) - poly
    l2n.register(ptap, "ptap")
    l2n.register(ntap, "ntap")

    for conductor in (ptap, ntap, metal1, metal2):
        l2n.connect(conductor)
    for via in (cont, via1):
        l2n.connect(via)
    l2n.connect(ptap, cont)
    l2n.connect(ntap, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    for spec in METAL1_LABELS:
        l2n.connect(metal1, layer(spec, text=True))
    for spec in METAL2_LABELS:
        l2n.connect(metal2, layer(spec, text=True))

    l2n.extract_netlist()
    return l2n, {"p+": ptap, "n+": ntap}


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


# RINGS

def find_rings(layout, top, l2n, conductors):
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    shapes = {
        "p+": ((activ & psd) - nwell).merged(),
        "n+": ((activ - psd) & nwell).merged(),
    }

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


def hole_holding(ring, gate):
    for hole in ring["holes"]:
        if not gate.bbox().inside(hole.bbox()):
            continue
        if not db.Region(gate).inside(db.Region(hole)).is_empty():
            return hole
    return None


def clearance(activ, ring, hole, gate):
    device = (activ - db.Region(ring["polygon"])).interacting(db.Region(gate))
    hole_edges = list(hole.each_edge())
    return min(
        db.EdgePair(device_edge, hole_edge).distance()
        for polygon in device.each()
        for device_edge in polygon.each_edge()
        for hole_edge in hole_edges
    )


# DEVICES

def judge(layout, top):
    activ = flat_region(layout, top, ACTIV).merged()
    gates = (flat_region(layout, top, GATPOLY) & activ).merged()
    if gates.is_empty():
        raise RuntimeError("no MOS device in the layout")
    nwell = flat_region(layout, top, NWELL)
    pmos_gates = gates.inside(nwell)

    l2n, conductors = extract_nets(layout, top)
    rings = find_rings(layout, top, l2n, conductors)

    results = []
    for gate in gates.each():
        is_pmos = not pmos_gates.interacting(db.Region(gate)).is_empty()
        device = "pmos" if is_pmos else "nmos"
        kind, net = ("n+", "VDD") if is_pmos else ("p+", "VSS")
        centre = gate.bbox().center()
        result = {"device": device, "kind": kind, "net": net,
                  "at": (centre.x * layout.dbu, centre.y * layout.dbu)}

        holding = []
        for ring in rings:
            if ring["kind"] != kind:
                continue
            hole = hole_holding(ring, gate)
            if hole is not None:
                holding.append((hole.area(), ring, hole))

        correct = [entry for entry in holding if entry[1]["labels"] == [net]]
        if correct:
            _, ring, hole = min(correct, key=lambda entry: entry[0])
            result["clearance"] = clearance(activ, ring, hole, gate) * layout.dbu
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
