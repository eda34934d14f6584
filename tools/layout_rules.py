#!/usr/bin/env python3
"""LU.b and wide-line metal spacing of IHP SG13G2, measured on the top cell of a GDS."""

import argparse
import math
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

import klayout.db as kdb
import numpy

# GDS layers (number, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "metal1": METAL1,
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LU_B_LIMIT_UM = 20.0

# Farthest-point search, which may underestimate by the tolerance
DISTANCE_TOLERANCE_UM = 0.001
SEARCH_LEVELS = 40
SEARCH_BOXES = 2_000_000


# Spacing beside wide lines (M1.e, Mn.e, M1.f and Mn.f as "thick", TM2.bR), in um.
# The reach is how far we look for the smallest spacing that gets printed.
Rule = namedtuple("Rule", "name layers width space run reach")
WIDE_RULES = [
    Rule("metal1", ["metal1"], 0.3, 0.22, 1.0, 2.0),
    Rule("metal2", ["metal2"], 0.39, 0.24, 1.0, 2.0),
    Rule("metal3", ["metal3"], 0.39, 0.24, 1.0, 2.0),
    Rule("metal4", ["metal4"], 0.39, 0.24, 1.0, 2.0),
    Rule("metal5", ["metal5"], 0.39, 0.24, 1.0, 2.0),
    Rule("thick", ["metal1", "metal2", "metal3", "metal4", "metal5"], 10.0, 0.6, 10.0, 2.0),
    Rule("topmetal2", ["topmetal2"], 5.0, 5.0, 50.0, 20.0),
]


class LayoutError(Exception):
    pass


# Reading

def read_top_cell(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        header = stream.read(4)
    # Every GDS stream opens with a 6-byte HEADER record (type 0x00, two-byte integer data)
    if header != b"\x00\x06\x00\x02":
        raise LayoutError(f"{path}: not a GDS file")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else "unreadable"
        raise LayoutError(f"{path}: cannot read GDS ({message})") from None

    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def read_layer(layout, top, layer):
    index = layout.find_layer(kdb.LayerInfo(*layer))
    if index is None:
        return kdb.Region()
    region = kdb.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def require(region, name, layer):
    if region.is_empty():
        raise LayoutError(f"layer {name} ({layer[0]}/{layer[1]}) has no shapes in the top cell")
    return region


# LU.b

def tie_and_nplus_regions(layout, top):
    activ = require(read_layer(layout, top, ACTIV), "Activ", ACTIV)
    cont = require(read_layer(layout, top, CONT), "Cont", CONT)
    metal1 = require(read_layer(layout, top, METAL1), "Metal1", METAL1)
    psd = require(read_layer(layout, top, PSD), "pSD", PSD)
    nwell = require(read_layer(layout, top, NWELL), "NWell", NWELL)
    nsd = read_layer(layout, top, NSD)
    nsd_block = read_layer(layout, top, NSD_BLOCK)
    pwell_block = read_layer(layout, top, PWELL_BLOCK)

    substrate = kdb.Region(top.bbox()) - nwell - pwell_block

    # Activ is N+ where it has nSD or lacks pSD, and P+ elsewhere, so the two never overlap
    nplus = (activ & nsd) + (activ - psd - nsd_block)
    pplus = activ & psd - nsd
    nplus = (nplus & substrate).merged()

    contacted = cont & metal1
    ties = (pplus & substrate).merged().overlapping(contacted)
    return ties, nplus


def segments_of(region):
    edges = list(region.edges().each())
    starts = numpy.array([[edge.p1.x, edge.p1.y] for edge in edges], dtype=float).reshape(-1, 2)
    ends = numpy.array([[edge.p2.x, edge.p2.y] for edge in edges], dtype=float).reshape(-1, 2)
    return starts, ends


def segment_distances(points, starts, ends):
    span = ends - starts
    length2 = numpy.maximum((span * span).sum(1), 1e-12)
    offset = points[:, None, :] - starts
    t = numpy.clip((offset * span).sum(2) / length2, 0.0, 1.0)
    gap = offset - t[..., None] * span
    return numpy.hypot(gap[..., 0], gap[..., 1])


def corner_bounds(boxes, starts, ends):
    corners = numpy.stack([boxes[:, [0, 1]], boxes[:, [2, 1]], boxes[:, [0, 3]], boxes[:, [2, 3]]], axis=1)
    upper = numpy.empty(len(boxes))
    nearest = numpy.empty((len(boxes), 4))
    chunk = max(1, 250_000 // len(starts))
    for first in range(0, len(boxes), chunk):
        block = corners[first:first + chunk].reshape(-1, 2)
        distance = segment_distances(block, starts, ends).reshape(-1, 4, len(starts))
        # The distance to one segment is convex, so over a box it peaks at a corner, and the
        # distance to the ties is never more than that to any one of their segments.
        upper[first:first + chunk] = distance.max(1).min(1)
        nearest[first:first + chunk] = distance.min(2)
    return corners, upper, nearest


def half_planes(piece):
    points = numpy.array([[point.x, point.y] for point in piece.each_point()], dtype=float)
    following = numpy.roll(points, -1, axis=0)
    area2 = (points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1]).sum()
    sign = 1.0 if area2 > 0 else -1.0
    # a*x + b*y + c >= 0 inside, for either orientation of the outline
    a = -sign * (following[:, 1] - points[:, 1])
    b = sign * (following[:, 0] - points[:, 0])
    c = -(a * points[:, 0] + b * points[:, 1])
    return points, numpy.stack([a, b, c], axis=1)


def farthest_in_piece(piece, starts, ends, tolerance):
    vertices, planes = half_planes(piece)
    best = segment_distances(vertices, starts, ends).min(1).max()
    slack = numpy.abs(planes[:, :2]).sum(1) * 1e-6
    box = piece.bbox()
    boxes = numpy.array([[box.left, box.bottom, box.right, box.top]], dtype=float)

    # Branch and bound over quarters of the piece's bounding box
    for _ in range(SEARCH_LEVELS):
        corners, upper, nearest = corner_bounds(boxes, starts, ends)
        side = corners @ planes[:, :2].T + planes[:, 2]
        inside = (side >= -slack).all(2)
        if inside.any():
            best = max(best, nearest[inside].max())
        touching = ~(side < 0).all(1).any(1)

        boxes = boxes[(upper > best + tolerance) & touching]
        if len(boxes) == 0:
            return best

        middle_x = (boxes[:, 0] + boxes[:, 2]) / 2
        middle_y = (boxes[:, 1] + boxes[:, 3]) / 2
        boxes = numpy.concatenate([
            numpy.stack([boxes[:, 0], boxes[:, 1], middle_x, middle_y], axis=1),
            numpy.stack([middle_x, boxes[:, 1], boxes[:, 2], middle_y], axis=1),
            numpy.stack([boxes[:, 0], middle_y, middle_x, boxes[:, 3]], axis=1),
            numpy.stack([middle_x, middle_y, boxes[:, 2], boxes[:, 3]], axis=1),
        ])
        if len(boxes) > SEARCH_BOXES:
            break
    raise LayoutError(f"farthest-point search did not converge near {piece.bbox()}")


def farthest_distance(polygon, starts, ends, tolerance):
    box = polygon.bbox()
    center = numpy.array([[box.center().x, box.center().y]], dtype=float)
    reach = numpy.hypot(box.width(), box.height()) / 2
    to_center = segment_distances(center, starts, ends)[0]

    # Only tie edges within this range can be nearest to any point of the area
    near = to_center <= to_center.min() + 2 * reach + tolerance
    starts, ends = starts[near], ends[near]

    return max(farthest_in_piece(piece, starts, ends, tolerance)
               for piece in polygon.decompose_trapezoids())


def measure_lu_b(layout, top):
    ties, nplus = tie_and_nplus_regions(layout, top)
    figures = {"lu_b_nplus_areas": nplus.count(), "lu_b_substrate_ties": ties.count()}
    if nplus.is_empty():
        print("layout_rules: no N+ active outside the n-wells, so LU.b has nothing to measure", file=sys.stderr)
        figures["lu_b_violations"] = 0
        return figures
    if ties.is_empty():
        print("layout_rules: no contacted substrate tie, so every N+ area breaks LU.b", file=sys.stderr)
        figures["lu_b_violations"] = nplus.count()
        return figures

    starts, ends = segments_of(ties)
    limit = LU_B_LIMIT_UM / layout.dbu
    tolerance = DISTANCE_TOLERANCE_UM / layout.dbu
    distances = [farthest_distance(polygon, starts, ends, tolerance) for polygon in nplus.each()]
    figures["lu_b_violations"] = sum(1 for distance in distances if distance > limit)
    figures["lu_b_max_distance_um"] = float(max(distances)) * layout.dbu
    return figures


# Spacing beside wide lines

def line_of(edge):
    dx, dy = edge.dx(), edge.dy()
    divisor = math.gcd(dx, dy)
    dx, dy = dx // divisor, dy // divisor
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    first = dx * edge.p1.x + dy * edge.p1.y
    second = dx * edge.p2.x + dy * edge.p2.y
    return (dx, dy, dy * edge.p1.x - dx * edge.p1.y), min(first, second), max(first, second)


def wide_line_gaps(metal, rule, dbu):
    half_width = round(rule.width / 2 / dbu)
    wide = metal.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return 0, []

    # Outline of the wide parts, indexed by the line each edge lies on
    wide_spans = defaultdict(list)
    for edge in wide.edges().each():
        line, start, end = line_of(edge)
        wide_spans[line].append((start, end))

    gaps = []
    pairs = metal.space_check(round(rule.reach / dbu), metrics=kdb.Region.Projection, shielded=True)
    for pair in pairs.each():
        run = 0.0
        for edge in (pair.first, pair.second):
            line, start, end = line_of(edge)
            for wide_start, wide_end in wide_spans.get(line, ()):
                overlap = min(end, wide_end) - max(start, wide_start)
                run = max(run, overlap / math.hypot(line[0], line[1]))
        if run * dbu > rule.run:
            gaps.append((pair.distance(), pair.polygon(0)))
    return wide.count(), gaps


def measure_wide_spacing(layout, top):
    metals = {name: read_layer(layout, top, layer) for name, layer in METALS.items()}
    require(metals["metal1"], "Metal1", METAL1)
    for name, region in metals.items():
        if region.is_empty():
            print(f"layout_rules: {name} has no shapes, so no spacing is measured on it", file=sys.stderr)
    figures = {}
    total = 0

    for rule in WIDE_RULES:
        present = [name for name in rule.layers if not metals[name].is_empty()]
        if not present:
            continue

        violations = 0
        wide_lines = 0
        spacings = []
        for name in present:
            count, gaps = wide_line_gaps(metals[name], rule, layout.dbu)
            wide_lines += count
            spacings += [spacing for spacing, _ in gaps]
            errors = kdb.Region()
            for spacing, marker in gaps:
                if spacing < round(rule.space / layout.dbu):
                    errors.insert(marker)
            violations += errors.merged().count()

        figures[f"{rule.name}_wide_spacing_violations"] = violations
        if spacings:
            figures[f"{rule.name}_wide_min_spacing_um"] = min(spacings) * layout.dbu
        elif wide_lines:
            print(f"layout_rules: {rule.name} has no shape within {rule.reach} um of its wide lines",
                  file=sys.stderr)
        else:
            print(f"layout_rules: {rule.name} has no wide line", file=sys.stderr)
        total += violations

    figures["wide_spacing_violations"] = total
    return figures


def check_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return
    raise LayoutError(f"{path} has no subcircuit {cell}, so the GDS is not the layout of that netlist")


def main(argv):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-line metal spacing on a GDS.")
    parser.add_argument("layout", help="GDS file with exactly one top cell")
    parser.add_argument("--netlist", help="netlist that must hold a subcircuit named as the top cell")
    arguments = parser.parse_args(argv[1:])
    try:
        layout, top = read_top_cell(arguments.layout)
        if arguments.netlist:
            check_netlist(arguments.netlist, top.name)
        figures = measure_lu_b(layout, top)
        figures.update(measure_wide_spacing(layout, top))
    except LayoutError as error:
        sys.exit(f"layout_rules: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
