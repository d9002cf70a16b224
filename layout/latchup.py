"""LU.b check of N+ active against the substrate ties"""

import argparse
import math
import sys

import numpy as np
import klayout.db as db

RULE_UM = 20.0

# Layers as the kit's KLayout DRC deck defines them (activ_drw, psd_drw, nsd_block,
# nwell_drw, pwell_block, digisub_drw in its layer definitions)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# Distance is Euclidean from the tie shapes, so the ties are grown by their
# Minkowski sum with a 720-sided polygon on the circle, which lies within a
# nanometre of the circle at 20 um, instead of the deck's octagon sizing.
SIDES = 720


class CheckError(Exception):
    pass


def hull(points):
    """Convex hull, counter-clockwise from the lowest point, without collinear points."""
    points = sorted(set(points))
    if len(points) < 3:
        return points

    def turn(origin, first, second):
        return ((first[0] - origin[0]) * (second[1] - origin[1])
                - (first[1] - origin[1]) * (second[0] - origin[0]))

    lower, upper = [], []
    for point in points:
        while len(lower) >= 2 and turn(lower[-2], lower[-1], point) <= 0:
            lower.pop()
        lower.append(point)
    for point in reversed(points):
        while len(upper) >= 2 and turn(upper[-2], upper[-1], point) <= 0:
            upper.pop()
        upper.append(point)
    ring = lower[:-1] + upper[:-1]
    start = min(range(len(ring)), key=lambda k: (ring[k][1], ring[k][0]))
    return ring[start:] + ring[:start]


def convex_sum(first, second):
    """Minkowski sum of two convex hulls by merging their edges in angle order."""
    count_first, count_second = len(first), len(second)
    i = j = 0
    points = []
    while i < count_first or j < count_second:
        a, b = first[i % count_first], second[j % count_second]
        points.append(db.Point(a[0] + b[0], a[1] + b[1]))
        next_a, next_b = first[(i + 1) % count_first], second[(j + 1) % count_second]
        turn = (next_a[0] - a[0]) * (next_b[1] - b[1]) - (next_a[1] - a[1]) * (next_b[0] - b[0])
        if turn >= 0 and i < count_first:
            i += 1
        if turn <= 0 and j < count_second:
            j += 1
    return db.Polygon(points)


def grow(ties, radius):
    """Grow the ties by radius in dbu, one convex piece at a time, which is far faster than KLayout's general sum."""
    if radius <= 0:
        return ties.dup()
    circle = hull([(round(radius * math.cos(2 * math.pi * k / SIDES)),
                    round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])
    grown = db.Region()
    for polygon in ties.each():
        for piece in polygon.decompose_convex():
            corners = hull([(point.x, point.y) for point in piece.each_point()])
            grown.insert(convex_sum(corners, circle))
    return grown.merged()


def load(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}")

    if name:
        top = layout.cell(name)
        if top is None:
            raise CheckError(f"{path} has no cell {name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise CheckError(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise CheckError(f"{path} has {len(tops)} top cells ({names}), choose one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def derive(layout, top):
    """Return N+ active in PWell and the ptap ties, derived as the kit's deck does."""
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise CheckError(f"cell {top.name} has no Activ ({ACTIV[0]}/{ACTIV[1]})")
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    digisub = region(layout, top, DIGISUB)

    # derive PWell from the cell's extent
    chip = db.Region(top.bbox())
    digisub_gap = digisub - digisub.sized(-round(0.001 / layout.dbu))
    pwell = chip - region(layout, top, PWELL_BLOCK) - nwell - digisub_gap

    nactiv = activ - (psd + region(layout, top, NSD_BLOCK))
    ties = (activ & psd) & pwell
    nplus = nactiv & pwell
    if ties.is_empty():
        raise CheckError(f"cell {top.name} has no substrate tie (Activ under pSD outside NWell)")
    if nplus.is_empty():
        raise CheckError(f"cell {top.name} has no N+ active outside NWell to check")
    return nplus, ties


def nearest(points, ties):
    """Exact Euclidean distance from each point to the nearest tie edge, in dbu."""
    edges = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges()], dtype=float)
    start, end = edges[:, :2], edges[:, 2:]
    span = end - start
    length = np.maximum((span ** 2).sum(axis=1), 1e-30)
    best = []
    for point in points:
        offset = np.array(point, dtype=float) - start
        fraction = np.clip((offset * span).sum(axis=1) / length, 0.0, 1.0)
        gap = offset - fraction[:, None] * span
        best.append(np.sqrt((gap ** 2).sum(axis=1)).min())
    return np.array(best)


def worst(nplus, ties):
    """Bisect on the growth until it covers the N+ active to 1 dbu, then measure the last points left."""
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(1.001 * math.hypot(box.width(), box.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grow(ties, middle)).is_empty():
            high = middle
        else:
            low = middle

    points = []
    for polygon in (nplus - grow(ties, low)).each():
        points += [(point.x, point.y) for point in polygon.each_point_hull()]
        for hole in range(polygon.holes()):
            points += [(point.x, point.y) for point in polygon.each_point_hole(hole)]
    distances = nearest(points, ties)
    index = int(distances.argmax())
    return distances[index], points[index]


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b: N+ active outside NWell within 20 um of a substrate tie.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check instead of the single top cell")
    arguments = parser.parse_args()

    print(f"latchup: reading {arguments.gds}", flush=True)
    layout, top = load(arguments.gds, arguments.cell)
    nplus, ties = derive(layout, top)
    print(f"latchup: cell {top.name}, {nplus.count()} N+ active shapes outside NWell, "
          f"{ties.count()} substrate ties", flush=True)

    # measure the area beyond the rule
    dbu = layout.dbu
    far = nplus - grow(ties, round(RULE_UM / dbu))
    area = far.area() * dbu * dbu

    # find the farthest point
    distance, (x, y) = worst(nplus, ties)
    print(f"area_beyond_{RULE_UM:g}um = {area:.6f} um2")
    print(f"worst_distance = {distance * dbu:.3f} um at x = {x * dbu:.3f} um, y = {y * dbu:.3f} um")

    if area > 0:
        print(f"LU.b fails: {area:.6f} um2 of N+ active lies more than {RULE_UM:g} um from every substrate tie")
        return 1
    print(f"LU.b passes: every point of N+ active lies within {RULE_UM:g} um of a substrate tie")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        print(f"latchup: error: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:
        print(f"latchup: crashed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(3)
