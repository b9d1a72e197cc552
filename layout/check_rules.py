"""Latch-up and wide-metal spacing checks."""

import argparse
import math
import os
import sys

import klayout.db as db

# Layers read, with their GDS numbers from the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH_UM = 20.0

# Wide-line spacing rules: name, layer, space, width and parallel run in um
# Width and run must both be exceeded, as in the kit's layout rules (sections 5.16, 5.17 and 5.25).
# TM2.bR is a recommended rule there, and the kit's deck skips it on request, but it is kept here.
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# Vertices of the polygon that stands in for a circle
DISC_VERTICES = 256


class InputError(Exception):
    pass


def figure_name(rule):
    return rule.lower().replace(".", "_")


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def load_top_cell(path, cell_name):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    # Pick the top cell
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path} has no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise InputError(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise InputError(f"{path} has several top cells ({names}), so choose one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise InputError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def read_layers(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index))
    return regions


def disc(radius):
    # Place the vertices on the circle so that the polygon lies inside it. A point that it
    # covers is then truly within reach, and the axes and diagonals are exact.
    points = []
    for step in range(DISC_VERTICES):
        angle = 2 * math.pi * step / DISC_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond_reach(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disc(radius))


def worst_reach(nplus, ties, reach, offending):
    low, high, remaining = 0, reach, nplus

    # Double the reach until it covers every N+ area
    if not offending.is_empty():
        low, high, remaining = reach, 2 * reach, offending
        while True:
            left = beyond_reach(remaining, ties.interacting(remaining.sized(high)), high)
            if left.is_empty():
                break
            low, high, remaining = high, 2 * high, left

    # Halve the bracket, keeping only the N+ still beyond reach and the ties near it.
    # A tie further than the upper bound from every remaining point cannot decide the search.
    while high - low > 1:
        middle = (low + high) // 2
        nearby = ties.interacting(remaining.sized(high))
        left = beyond_reach(remaining, nearby, middle)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left
    return high


def check_latchup(regions, dbu):
    # Mark what lies outside PWell, as the kit's deck does
    outside_pwell = (regions["NWell"] + regions["PWell.block"]).merged()
    digisub = regions["DigiSub"].merged()
    outside_pwell += digisub - digisub.sized(-1)

    # Split Activ into N+ areas and substrate ties
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"] - outside_pwell).merged()
    ties = ((regions["Activ"] & regions["pSD"]) - outside_pwell).merged()
    print(f"LU.b: {nplus.count()} N+ areas in PWell, {ties.count()} substrate ties", flush=True)

    # Measure every part of each N+ area. The kit's deck flags an area only when no part of it
    # touches the grown tie, which lets a long N+ strip pass.
    reach = round(LATCHUP_REACH_UM / dbu)
    if nplus.is_empty():
        offending, worst = db.Region(), 0.0
    elif ties.is_empty():
        offending, worst = nplus, math.inf
    else:
        offending = beyond_reach(nplus, ties, reach).merged()
        worst = worst_reach(nplus, ties, reach, offending) * dbu

    # Report each area and the figures
    for polygon in offending.each():
        print(f"LU.b violation: N+ area at {box_text(polygon.bbox(), dbu)} "
              f"lies beyond {LATCHUP_REACH_UM:g} um of a substrate tie", flush=True)
    figure("lu_b_violations", offending.count())
    figure("lu_b_worst_um", f"{worst:.3f}")
    return offending.count()


def line_of(edge):
    step = math.gcd(edge.dx(), edge.dy())
    if step == 0:
        return None
    dx, dy = edge.dx() // step, edge.dy() // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dx * edge.p1.y - dy * edge.p1.x


def span_on(edge, line):
    dx, dy, _ = line
    ends = sorted((dx * edge.p1.x + dy * edge.p1.y, dx * edge.p2.x + dy * edge.p2.y))
    return ends[0], ends[1]


def index_lines(edges):
    lines = {}
    for edge in edges.merged().each():
        line = line_of(edge)
        if line is not None:
            lines.setdefault(line, []).append(span_on(edge, line))
    return lines


def longest_on(edge, lines):
    # Measure the longest piece of the edge that lies on the indexed edges, in database units
    line = line_of(edge)
    if line not in lines:
        return 0
    start, end = span_on(edge, line)
    overlap = max(min(end, high) - max(start, low) for low, high in lines[line])
    return max(overlap, 0) / math.hypot(line[0], line[1])


def check_wide_space(rule, metal, inductor, dbu):
    name, layer, space_um, width_um, run_um = rule
    space = round(space_um / dbu)
    half_width = round(width_um / 2 / dbu)
    run = round(run_um / dbu)

    # Select the parts wider than the width limit
    source = metal - inductor if layer == "TopMetal2" else metal
    wide = source.sized(-half_width).sized(half_width)
    boundary = index_lines(wide.edges())

    # Measure the metal against itself so that other metal shields as it would in a plain
    # space check. A check of the metal against its wide part misses two wide lines, because
    # the wide part's own edge shields the neighbour.
    spaces = []
    if not wide.is_empty():
        window = 2 * space
        pairs = metal.space_check(window, False, db.Region.Projection, None, run + 1, None)
        for pair in pairs.each():
            beside = max(longest_on(pair.first, boundary), longest_on(pair.second, boundary))
            if beside > run:
                spaces.append(pair)

    # Group the offending pairs into marked regions
    offending = [pair for pair in spaces if pair.distance() < space]
    markers = db.Region()
    for pair in offending:
        markers.insert(pair.polygon(0))
    markers.merge()

    for marker in markers.each():
        box = marker.bbox()
        inside = [pair.distance() for pair in offending if pair.bbox().overlaps(box)]
        print(f"{name} violation: space {min(inside) * dbu:.3f} um beside a line wider than "
              f"{width_um:g} um at {box_text(box, dbu)}", flush=True)

    # Report the closest space beside a wide line, up to twice the rule
    worst = min((pair.distance() for pair in spaces), default=None)
    key = figure_name(name)
    figure(f"{key}_violations", markers.count())
    figure(f"{key}_worst_um", "inf" if worst is None else f"{worst * dbu:.3f}")
    return markers.count()


def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line spacing rules on a GDS file. "
                    "Exit status is 0 when clean, 1 on violations and 2 when the input is unusable.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()

    # Read the layout
    print(f"reading {arguments.gds}", flush=True)
    try:
        layout, cell = load_top_cell(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu
    print(f"top cell {cell.name}, database unit {dbu:g} um", flush=True)

    # Refuse a layout that draws none of the checked layers
    regions = read_layers(layout, cell)
    if all(region.is_empty() for region in regions.values()):
        checked = ", ".join(f"{name} {number}/{datatype}" for name, (number, datatype) in LAYERS.items())
        print(f"check_rules: cell {cell.name} draws none of the checked layers ({checked})", file=sys.stderr)
        return 2

    # Check latch-up
    latchup_violations = check_latchup(regions, dbu)

    # Check wide-line spacing
    space_violations = 0
    for rule in WIDE_SPACE_RULES:
        space_violations += check_wide_space(rule, regions[rule[1]].merged(), regions["IND"], dbu)
    figure("wide_space_violations", space_violations)

    # Report the verdict
    total = latchup_violations + space_violations
    print("check_rules: PASS" if total == 0 else f"check_rules: FAIL, {total} violations", flush=True)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
