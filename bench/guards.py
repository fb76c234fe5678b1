#!/usr/bin/env python3
"""Guards against minority carriers near the inputs, read from a GDS."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.layout import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TEXTS, VIA1, VIA2,
                            LayoutError, flat_region, open_cell)

# Segments between two diffusions start and end on points this far apart along
# their edges, so a gap between ties narrower than this can be missed.
SAMPLE = 0.05
CHUNK = 200_000


class Cell:
    """The drawn cell flattened, with its nets traced through the metals from its labels."""

    def __init__(self, layout, top):
        top.flatten(-1, True)
        self.layout, self.top = layout, top
        self.activ = flat_region(layout, top, ACTIV)
        psd = flat_region(layout, top, PSD)
        self.nwell = flat_region(layout, top, NWELL)
        self.nplus = self.activ - psd - self.nwell
        self.ptap = (self.activ & psd) - self.nwell
        self.ntap = (self.activ & self.nwell) - psd
        self.ties = self.ptap + self.ntap

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        conductors = [self.layer("activ", ACTIV) - self.layer("gatpoly", GATPOLY)]
        self.diffusion = conductors[0]
        self.l2n.register(self.diffusion, "diffusion")
        for name, layer in (("cont", CONT), ("metal1", METAL1), ("via1", VIA1), ("metal2", METAL2),
                            ("via2", VIA2), ("metal3", METAL3)):
            conductors.append(self.layer(name, layer))
        for region in conductors:
            self.l2n.connect(region)
        for lower, upper in zip(conductors, conductors[1:]):
            self.l2n.connect(lower, upper)
        for text, metal in zip(TEXTS, conductors[2::2]):
            index = layout.find_layer(*text)
            if index is not None:
                self.l2n.connect(metal, self.l2n.make_text_layer(index, f"text{text[0]}"))
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)

    def layer(self, name, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return self.l2n.make_layer(name)
        return self.l2n.make_layer(index, name)

    def net_diffusion(self, name):
        """Every diffusion on the labelled net, as one region in database units."""
        nets = [net for net in self.circuit.each_net() if net.name == name]
        if not nets:
            raise LayoutError(f"{self.top.name} has no net labelled {name}")
        region = db.Region()
        for net in nets:
            region += self.l2n.shapes_of_net(net, self.diffusion, True)
        return region.merged()


def rings(cell):
    """How many N+ areas lie outside every closed n-well ring that holds a tie on vdd."""
    if cell.nplus.is_empty():
        raise LayoutError(f"{cell.top.name} has no N+ area outside an n-well")
    vdd_ties = cell.net_diffusion("vdd") & cell.ntap

    inside = db.Region()
    for well in cell.nwell.each():
        if well.holes() == 0 or (vdd_ties & db.Region(well)).is_empty():
            continue
        for hole in range(well.holes()):
            inside.insert(db.Polygon(list(well.each_point_hole(hole))))
    guarded = cell.nplus.inside(inside)
    return cell.nplus.count(), cell.nplus.count() - guarded.count()


def boundary_points(polygon, dbu):
    points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
    samples = []
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        count = max(1, int(np.ceil(np.hypot(x1 - x0, y1 - y0) / SAMPLE)))
        steps = np.arange(count) / count
        samples.append(np.column_stack([x0 + (x1 - x0) * steps, y0 + (y1 - y0) * steps]))
    return np.vstack(samples)


def convex_parts(region):
    parts = []
    for polygon in region.each():
        parts += [db.Polygon(part) for part in polygon.decompose_convex()]
    return parts


def open_segment(starts, ends, boxes):
    """Whether any segment from a start to an end misses every box."""
    pairs = np.stack(np.meshgrid(np.arange(len(starts)), np.arange(len(ends)), indexing="ij"), -1).reshape(-1, 2)
    for first in range(0, len(pairs), CHUNK):
        chosen = pairs[first:first + CHUNK]
        origin = starts[chosen[:, 0]][:, None, :]
        direction = ends[chosen[:, 1]][:, None, :] - origin
        low, high = boxes[None, :, :2], boxes[None, :, 2:]
        with np.errstate(divide="ignore", invalid="ignore"):
            near = (low - origin) / direction
            far = (high - origin) / direction
        entry = np.where(direction == 0, np.where((origin >= low) & (origin <= high), -np.inf, np.inf),
                         np.minimum(near, far)).max(-1)
        leave = np.where(direction == 0, np.where((origin >= low) & (origin <= high), np.inf, -np.inf),
                         np.maximum(near, far)).min(-1)
        hit = (entry <= leave) & (leave >= 0) & (entry <= 1)
        if not hit.any(-1).all():
            return True
    return False


def ties_between(cell, pad, mux):
    """Pairs of diffusions on pad and mux, those that a straight line joins without crossing a
    tie, and their least distance in um."""
    dbu = cell.layout.dbu
    pad_parts = convex_parts(cell.net_diffusion(pad) - cell.ties)
    mux_parts = convex_parts(cell.net_diffusion(mux) - cell.ties)
    for name, parts in ((pad, pad_parts), (mux, mux_parts)):
        if not parts:
            raise LayoutError(f"{cell.top.name} has no source or drain diffusion on {name}")

    boxes = []
    for polygon in cell.ties.decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise LayoutError(f"a tie of {cell.top.name} is not made of rectangles near {polygon.bbox().center()}")
        box = polygon.bbox()
        boxes.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    boxes = np.array(boxes).reshape(-1, 4)

    unguarded, least = 0, None
    for first in pad_parts:
        starts = boundary_points(first, dbu)
        for second in mux_parts:
            ends = boundary_points(second, dbu)
            span = first.bbox() + second.bbox()
            near = boxes[(boxes[:, 2] >= span.left * dbu) & (boxes[:, 0] <= span.right * dbu)
                         & (boxes[:, 3] >= span.bottom * dbu) & (boxes[:, 1] <= span.top * dbu)]
            if not len(near) or open_segment(starts, ends, near):
                unguarded += 1
            distance = np.sqrt(((starts[:, None, :] - ends[None, :, :]) ** 2).sum(-1)).min()
            least = distance if least is None else min(least, distance)
    return len(pad_parts) * len(mux_parts), unguarded, least


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("guard", choices=["ring", "tie"],
                        help="ring: every N+ area inside a closed n-well ring on vdd; "
                             "tie: a tie between every diffusion on the pad net and on the mux net")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", default=None)
    parser.add_argument("--pad", default="a", help="the pad-side net (tie)")
    parser.add_argument("--mux", default="b", help="the mux-node net (tie)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist of the same cell (default $SIGNOFF_NETLIST), checked against the GDS")
    arguments = parser.parse_args()

    try:
        layout, top = open_cell(arguments.gds, arguments.top, arguments.netlist)
        cell = Cell(layout, top)
        if arguments.guard == "ring":
            areas, outside = rings(cell)
        else:
            pairs, unguarded, least = ties_between(cell, arguments.pad, arguments.mux)
    except LayoutError as error:
        print(f"guards: {error}", file=sys.stderr)
        return 1

    if arguments.guard == "ring":
        print(f"nmos_areas = {areas}")
        print(f"nmos_outside_ring = {outside}")
    else:
        print(f"pad_mux_pairs = {pairs}")
        print(f"unguarded_pairs = {unguarded}")
        print(f"pad_mux_space_um = {least:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
