#!/usr/bin/env python3
"""Largest substrate-tie distance (LU.b) and least space margin beside a wide line, from a GDS."""

import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.layout import ACTIV, NWELL, PSD, LayoutError, flat_region, open_cell

# layer, (width above which a line is wide, run above which the space applies, space), um
WIDE_RULES = (
    ("Metal1", (8, 0), ((0.3, 1.0, 0.22), (10.0, 10.0, 0.6))),
    ("Metal2", (10, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    ("Metal3", (30, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    ("Metal4", (50, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    ("Metal5", (67, 0), ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))),
    ("TopMetal2", (134, 0), ((5.0, 50.0, 5.0),)),
)

# Neighbours are searched up to this far beyond the space. A layout whose wide
# lines have none that close prints this value, which is then a lower bound.
SEARCH_BEYOND = 2.0

RESOLUTION = 0.01
CIRCLE_POINTS = 256


def circle(radius):
    # Vertices lie on the circle, so the polygon sits inside it and a grown
    # tie never reaches farther than the true distance.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * index / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * index / CIRCLE_POINTS)))
                       for index in range(CIRCLE_POINTS)])


def tie_distance(layout, top):
    """Largest distance from any point of N+ outside an n-well to its nearest substrate tie, um.

    The channel under a gate is kept in the N+ area, because Activ runs
    unbroken under GatPoly and the kit's own N+ layer keeps it too.
    """
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        raise LayoutError("there is no N+ area outside an n-well")
    if ties.is_empty():
        raise LayoutError("there is no substrate tie")

    def covered(distance):
        return (nplus - ties.minkowski_sum(circle(distance))).is_empty()

    # Bisection in steps of RESOLUTION, rounded up. The 256-gon falls short of
    # its circle by under 1e-4 of the distance, 2 nm at 20 um.
    step = round(RESOLUTION / layout.dbu)
    box = (nplus + ties).bbox()
    reach = math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_POINTS)
    low, high = 0, math.ceil(reach / step) + 1
    if not covered(high * step):
        raise LayoutError("the N+ area is not covered even across the whole layout")
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle * step):
            high = middle
        else:
            low = middle
    return high * step * layout.dbu


def stretches(metal, wide, search):
    """Pieces of space beside a wide line, as (distance, neighbour, direction, pair) in dbu.

    Each merged polygon of the layer is numbered, so that a piece knows the
    neighbour it belongs to. A jog in the neighbour's edge (a via's enclosure,
    say) splits the edge, and its pieces are joined again by their markers.
    """
    numbered = db.Region()
    for number, polygon in enumerate(metal.each()):
        numbered.insert(db.PolygonWithProperties(polygon, {"neighbour": number}))
    keep = db.Region.NoPropertyConstraint
    options = (False, db.Region.Projection, None, None, None, True, db.Region.NoOppositeFilter,
               db.Region.NoRectFilter, False, keep)

    # Shielding drops a pair whose first edge is an edge of the wide part too, so
    # the spaces between wide parts come from a check of their own.
    beside = numbered.separation_check(wide, search, *options)
    between = numbered.and_(wide, keep).space_check(search, *options)

    pieces = []
    for pairs in (beside, between):
        for pair in pairs.each():
            edge = pair.first
            direction = "x" if edge.dy() == 0 else "y" if edge.dx() == 0 else None
            pieces.append((pair.distance(), pair.properties()["neighbour"], direction, pair))
    return pieces


def longest_run(pieces, below):
    """Longest run beside one neighbour with the space at most the given distance, and its centre, dbu."""
    groups = {}
    runs = [(0, None)]
    for distance, neighbour, direction, pair in pieces:
        if distance > below:
            continue
        if direction is None:
            # a slanted edge has no neighbours to join, so its run is its own
            runs.append((min(pair.first.length(), pair.second.length()), pair.bbox().center()))
        else:
            groups.setdefault((neighbour, direction), db.Region()).insert(pair.polygon(0))

    for (_, direction), markers in groups.items():
        for marker in markers.merged().each():
            box = marker.bbox()
            runs.append((box.width() if direction == "x" else box.height(), box.center()))
    return max(runs, key=lambda item: item[0])


def wide_spacing(layout, top):
    """Least space minus rule beside a wide line, with the place it was found.

    The run of a space is the length over which a neighbour stays nearer than
    that space, so the margin comes from the least distance under which some
    run exceeds the rule's run.
    """
    dbu = layout.dbu
    least = None
    pieces_of_wide = 0
    for name, layer, rules in WIDE_RULES:
        metal = flat_region(layout, top, layer)
        if metal.is_empty():
            continue

        for order, (width, run, space) in enumerate(rules):
            # Opening by half the width keeps the parts wider than it, and a
            # line of exactly that width vanishes.
            half = round(width / dbu / 2)
            wide = metal.sized(-half).sized(half) & metal
            if order == 0:
                pieces_of_wide += wide.count()
            if wide.is_empty():
                continue

            pieces = stretches(metal, wide, round((space + SEARCH_BEYOND) / dbu))
            distances = sorted({piece[0] for piece in pieces})
            limit = round(run / dbu)
            if not distances or longest_run(pieces, distances[-1])[0] <= limit:
                continue

            # the shortest distance whose run is longer than the rule's
            low, high = -1, len(distances) - 1
            while high - low > 1:
                middle = (low + high) // 2
                if longest_run(pieces, distances[middle])[0] > limit:
                    high = middle
                else:
                    low = middle
            margin = distances[high] * dbu - space
            if least is None or margin < least[0]:
                least = (margin, name, longest_run(pieces, distances[high])[1])

    if pieces_of_wide == 0:
        raise LayoutError("there is no wide line to judge")
    if least is None:
        return SEARCH_BEYOND, pieces_of_wide, None
    margin, name, center = least
    return margin, pieces_of_wide, f"{name} near ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", default=None)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist of the same cell (default $SIGNOFF_NETLIST), checked against the GDS")
    arguments = parser.parse_args()

    try:
        layout, top = open_cell(arguments.gds, arguments.top, arguments.netlist)
        distance = tie_distance(layout, top)
        margin, pieces, place = wide_spacing(layout, top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    if place is None:
        print(f"layout_rules: no wide line has a neighbour within {SEARCH_BEYOND} um of its space, "
              "so the margin is a lower bound", file=sys.stderr)
    else:
        print(f"layout_rules: least wide-line margin on {place}", file=sys.stderr)
    print(f"lu_b_um = {distance:.2f}")
    print(f"wide_space_margin_um = {margin:.3f}")
    print(f"wide_lines = {pieces}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
