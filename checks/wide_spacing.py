import bisect
import math
import os
import sys
from collections import defaultdict, namedtuple

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import gds_file  # noqa: E402
import layer_table  # noqa: E402
import layout_check  # noqa: E402


REACH = 10.0      # um, farthest neighbour looked for
TOP_REACH = 20.0  # um, the same for TopMetal2

# Width, run and space in um, SG13G2 Layout Rules sections 5.16, 5.17 and 5.25
Rule = namedtuple("Rule", "name layer width run space reach")
RULES = [Rule("M1.e", "Metal1", 0.3, 1.0, 0.22, REACH),
         Rule("M1.f", "Metal1", 10.0, 10.0, 0.6, REACH)]
for number in range(2, 6):
    RULES += [Rule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24, REACH),
              Rule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6, REACH)]
RULES.append(Rule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, TOP_REACH))

# Coordinates are doubled on reading, so that half of any width on the
# database grid is a whole number for the sizing that finds the wide parts.
SCALE = 2

Gap = namedtuple("Gap", "distance axis lower upper start end")


def units(value, unit):
    """VALUE in um on the internal grid, whole when it lies on the grid"""
    scaled = value / unit
    return round(scaled) if abs(scaled - round(scaled)) < 1e-6 else scaled


# LAYERS

def metal_region(layout, top, spec, name):
    region = gds_file.region(layout, top, spec).merged()

    diagonal = region.edges().with_angle(db.Edges.OrthoEdges, True)
    if not diagonal.is_empty():
        edge = next(iter(diagonal.each())).to_dtype(layout.dbu)
        raise RuntimeError(f"{name} has an edge that is not Manhattan, from ({edge.x1:.3f}, {edge.y1:.3f}) "
                           f"to ({edge.x2:.3f}, {edge.y2:.3f})")
    return region.transformed(db.ICplxTrans(float(SCALE), 0.0, False, 0, 0))


def wide_part(metal, width):
    """Parts of METAL strictly wider than WIDTH, which is in internal units"""
    half = math.floor(width / 2)
    return metal.sized(-half).sized(half) & metal


# EDGES

def sides(edges):
    """Manhattan edges sorted by the side of the shape they bound: each side
    holds (position, start, end) with the position across the edge"""
    found = {"top": [], "bottom": [], "left": [], "right": []}
    for edge in edges.each():
        if edge.y1 == edge.y2:
            side = "top" if edge.x2 > edge.x1 else "bottom"
            found[side].append((edge.y1, min(edge.x1, edge.x2), max(edge.x1, edge.x2)))
        else:
            side = "left" if edge.y2 > edge.y1 else "right"
            found[side].append((edge.x1, min(edge.y1, edge.y2), max(edge.y1, edge.y2)))
    for entries in found.values():
        entries.sort()
    return found


# Each side of a wide part faces the opposite side of its neighbours, ahead
# of it (+1) or behind it (-1) along the axis across the edge
FACING = [("top", "bottom", "y", 1), ("bottom", "top", "y", -1),
          ("right", "left", "x", 1), ("left", "right", "x", -1)]


def gaps(wide_sides, metal_sides, run, reach):
    """Every wide edge and facing metal edge within REACH whose projections
    overlap by more than RUN"""
    found = []
    for own, other, axis, sense in FACING:
        candidates = metal_sides[other]
        positions = [entry[0] for entry in candidates]
        for position, start, end in wide_sides[own]:
            if sense > 0:
                first = bisect.bisect_right(positions, position)
                last = bisect.bisect_right(positions, position + reach)
            else:
                first = bisect.bisect_left(positions, position - reach)
                last = bisect.bisect_left(positions, position)
            for far, far_start, far_end in candidates[first:last]:
                low = max(start, far_start)
                high = min(end, far_end)
                if high - low <= run:
                    continue
                lower, upper = sorted((position, far))
                found.append(Gap(upper - lower, axis, lower, upper, low, high))
    return found


def location(gap):
    middle = (gap.start + gap.end) / 2
    across = (gap.lower + gap.upper) / 2
    return (middle, across) if gap.axis == "y" else (across, middle)


def merge(gaps):
    """Gaps between the same two lines joined along the lines, so that a pair of
    wide lines seen from both sides is reported once"""
    lines = defaultdict(list)
    for gap in gaps:
        lines[(gap.axis, gap.lower, gap.upper)].append(gap)
    merged = []
    for line in lines.values():
        line.sort(key=lambda gap: gap.start)
        current = line[0]
        for gap in line[1:]:
            if gap.start <= current.end:
                current = current._replace(end=max(current.end, gap.end))
            else:
                merged.append(current)
                current = gap
        merged.append(current)
    return merged


# RULES

def measure(rule, metal, unit):
    """The least space beside a wide line of RULE and every gap below its limit"""
    wide = wide_part(metal, units(rule.width, unit))
    if wide.is_empty():
        return None, None, []
    wide_edges = wide.edges() & metal.edges()
    found = gaps(sides(wide_edges), sides(metal.edges()), units(rule.run, unit), units(rule.reach, unit))
    if not found:
        return True, None, []

    def order(gap):
        x, y = location(gap)
        return (gap.distance, y, x)

    least = min(found, key=order)
    limit = units(rule.space, unit)
    violations = sorted(merge([gap for gap in found if gap.distance < limit]), key=order)
    return True, least, violations


def report(layout, top, table):
    dbu = layout.dbu
    unit = dbu / SCALE
    metals = {}
    for rule in RULES:
        if rule.layer not in metals:
            metals[rule.layer] = metal_region(layout, top, layer_table.layer(table, rule.layer), rule.layer)

    def point(gap):
        x, y = location(gap)
        return f"({x * unit:.3f}, {y * unit:.3f})"

    figures = []
    violations = []
    for rule in RULES:
        wide, least, below = measure(rule, metals[rule.layer], unit)
        if not wide:
            figures.append(f"{rule.name} no {rule.layer} line wider than {rule.width:g} um")
        elif least is None:
            figures.append(f"{rule.name} no neighbour within {rule.reach:g} um over a run above {rule.run:g} um")
        else:
            figures.append(f"{rule.name} least {least.distance * unit:.3f} um at {point(least)}, "
                           f"limit {rule.space:g} um")
        violations += [f"{rule.name} violation {gap.distance * unit:.3f} um at {point(gap)}" for gap in below]
    return figures + violations, 1 if violations else 0


if __name__ == "__main__":
    sys.exit(layout_check.main("wide_spacing", "Measure the space beside wide metal lines.", report))
