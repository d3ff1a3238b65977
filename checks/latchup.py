import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import gds_file  # noqa: E402
import layer_table  # noqa: E402
import layout_check  # noqa: E402

RULE = "LU.b"
LIMIT = 20.0  # um, SG13G2 Layout Rules section 7.2

# Sides of the polygon that stands for a circle. The disk's edges run midway
# between the inscribed and the circumscribed polygon, so a reach of 20 um is
# right to within 1 nm after snapping.
SIDES = 512
MARGIN = 10  # dbu, so that a tie at the edge of a search window is never missed


# LAYERS

def areas(layout, top, table):
    activ = gds_file.region(layout, top, layer_table.layer(table, "Activ"))
    psd = gds_file.region(layout, top, layer_table.layer(table, "pSD"))
    nwell = gds_file.region(layout, top, layer_table.layer(table, "NWell"))
    cont = gds_file.region(layout, top, layer_table.layer(table, "Cont"))

    nplus = (activ - psd - nwell).merged()

    # A p+ area counts as a tie only where a contact lands on it. Without one
    # it floats and takes no current from the substrate.
    pplus = ((activ & psd) - nwell).merged()
    ties = pplus.overlapping(cont)
    return nplus, ties


# DISTANCE

def disk(radius):
    vertex = 2 * radius / (1 + math.cos(math.pi / SIDES))
    return db.Polygon([
        db.Point(round(vertex * math.cos(2 * math.pi * step / SIDES)),
                 round(vertex * math.sin(2 * math.pi * step / SIDES)))
        for step in range(SIDES)
    ])


def band(start, end, radius):
    length = math.hypot(end.x - start.x, end.y - start.y)
    dx = -(end.y - start.y) / length * radius
    dy = (end.x - start.x) / length * radius
    return db.Polygon([
        db.Point(round(start.x + dx), round(start.y + dy)),
        db.Point(round(end.x + dx), round(end.y + dy)),
        db.Point(round(end.x - dx), round(end.y - dy)),
        db.Point(round(start.x - dx), round(start.y - dy)),
    ])


def reach(ties, radius):
    """Every point within RADIUS (dbu) of a tie.

    Each tie is cut into convex pieces, which also opens the hole of a ring.
    A rectangle grows by RADIUS with its corners rounded to that radius, and
    any other piece is swept by a band along each edge and a disk at each
    corner, because a grown acute corner rounds off by several nm.
    Region.minkowski_sum gives the same result, some fifty times slower.
    """
    pen = disk(radius)
    swept = db.Region()
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            piece = db.Polygon(piece)
            if piece.is_box():
                swept.insert(piece.sized(radius).round_corners(0, radius, SIDES))
                continue
            swept.insert(piece)
            corners = list(piece.each_point_hull())
            for start, end in zip(corners, corners[1:] + corners[:1]):
                swept.insert(band(start, end, radius))
                swept.insert(pen.moved(start.x, start.y))
    return swept.merged()


def upper_bound(area, ties):
    """A distance that no point of AREA exceeds: the farthest corner of its box
    from one vertex of a tie, least over the ties"""
    corners = [area.bbox().p1, area.bbox().p2,
               db.Point(area.bbox().left, area.bbox().top), db.Point(area.bbox().right, area.bbox().bottom)]
    best = math.inf
    for polygon in ties.each():
        anchor = next(iter(polygon.each_point_hull()))
        best = min(best, max(corner.distance(anchor) for corner in corners))
    return math.ceil(best) + 1


def distance_to(point, edges):
    nearest = math.inf
    for edge in edges:
        dx, dy = edge.dx(), edge.dy()
        share = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / (dx * dx + dy * dy)
        share = min(1.0, max(0.0, share))
        nearest = min(nearest, math.hypot(point.x - edge.p1.x - share * dx, point.y - edge.p1.y - share * dy))
    return nearest


def farthest(area, ties, low, high):
    """The point of AREA farthest from every tie, and its distance. Every point
    of AREA must be farther than LOW, and none farther than HIGH."""
    beyond = area
    while high - low > 1:
        middle = (low + high) // 2
        window = db.Region(beyond.bbox().enlarged(middle + MARGIN, middle + MARGIN))
        rest = beyond - reach(ties.interacting(window), middle)
        if rest.is_empty():
            high = middle
        else:
            low, beyond = middle, rest

    # The bisection stops when what is left is about 1 nm across, and snapping
    # to the grid loses a sliver thinner than that. The distance is taken
    # instead exactly at the corners, edge middles and centre of what is left,
    # so a farthest N+ corner reads its own value.
    found = []
    for piece in beyond.each():
        window = db.Region(piece.bbox().enlarged(high + MARGIN, high + MARGIN))
        edges = list(ties.interacting(window).edges().each())
        if not edges:
            raise RuntimeError(f"no tie found near the N+ area at {piece.bbox()}")
        contours = [list(piece.each_point_hull())]
        contours += [list(piece.each_point_hole(hole)) for hole in range(piece.holes())]
        candidates = []
        for contour in contours:
            for start, end in zip(contour, contour[1:] + contour[:1]):
                candidates += [start, db.Point((start.x + end.x) // 2, (start.y + end.y) // 2)]
        if piece.inside(piece.bbox().center()):
            candidates.append(piece.bbox().center())
        found += [(distance_to(point, edges), point) for point in candidates]
    return max(found, key=lambda item: (item[0], -item[1].y, -item[1].x))


def inner_point(polygon):
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points),
                    sum(point.y for point in points) // len(points))


def farthest_parts(nplus, ties, limit):
    """Distance (dbu) and point of the farthest N+ of each part beyond LIMIT (dbu)
    from every tie, or of the whole N+ area when no part is, greatest first"""
    outside = nplus - reach(ties, limit)
    parts = []
    for part in outside.merged().each():
        region = db.Region(part)
        parts.append(farthest(region, ties, limit, upper_bound(region, ties)))
    if not parts:
        parts.append(farthest(nplus, ties, 0, limit))
    parts.sort(key=lambda found: (-found[0], found[1].y, found[1].x))
    return parts


# REPORT

def measure(layout, top, table):
    dbu = layout.dbu
    nplus, ties = areas(layout, top, table)

    def where(point):
        return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"

    if nplus.is_empty():
        return [f"{RULE} no N+ area outside NWell"], 0

    if ties.is_empty():
        lines = [f"{RULE} no substrate tie, limit {LIMIT:g} um"]
        for polygon in nplus.each():
            lines.append(f"{RULE} violation no substrate tie at {where(inner_point(polygon))}")
        return lines, 1

    limit = round(LIMIT / dbu)
    parts = farthest_parts(nplus, ties, limit)

    # The circle and the grid blur the limit by about a nanometre either way,
    # so each part is judged by the exact distance of its farthest point
    violations = [found for found in parts if found[0] > limit]
    largest = parts[0]

    distance, point = largest
    lines = [f"{RULE} largest {distance * dbu:.3f} um at {where(point)}, limit {LIMIT:g} um"]
    for distance, point in violations:
        lines.append(f"{RULE} violation {distance * dbu:.3f} um at {where(point)}")
    return lines, 1 if violations else 0


if __name__ == "__main__":
    sys.exit(layout_check.main("latchup", "Measure the N+ to substrate tie distance (LU.b).", measure))
