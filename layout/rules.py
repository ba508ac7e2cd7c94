#!/usr/bin/env python3
"""Latch-up tie distance and wide-line space margins of an SG13G2 GDS."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# GDS layers
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: tuple
    space_um: float
    width_um: float
    run_um: float


# SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25
WIDE_RULES = [
    WideRule("m1e", (8, 0), 0.22, 0.3, 1.0),
    WideRule("m1f", (8, 0), 0.6, 10.0, 10.0),
    *[WideRule(f"m{n}{suffix}", (gds, 0), space, width, run)
      for n, gds in ((2, 10), (3, 30), (4, 50), (5, 67))
      for suffix, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))],
    WideRule("tm2br", (134, 0), 5.0, 5.0, 50.0),
]

# Spaces are looked for up to this far beyond the required one. A margin of
# exactly this value therefore means no such space was found, and it is also
# what we print when no layer has a wide line at all.
MARGIN_WINDOW_UM = 1.0

CIRCLE_POINTS = 256


class RuleError(Exception):
    pass


def read_top_cell(path, cell_name):
    if not Path(path).is_file():
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {error}") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RuleError(f"{path} needs --cell, its top cells are: {names}")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def grown(region, radius):
    """The region grown by a round radius, as a band along each edge and a disk at each convex corner."""
    angles = [2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS)]
    disk = db.Polygon([db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle)))
                       for angle in angles])
    result = db.Region()
    result.insert(region)
    for polygon in region.each_merged():
        for edge in polygon.each_edge():
            length = edge.length()
            if length == 0:
                continue
            normal = db.Vector(round(-edge.dy() * radius / length), round(edge.dx() * radius / length))
            result.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
        for contour in range(polygon.holes() + 1):
            points = list(polygon.each_point_hull() if contour == 0 else polygon.each_point_hole(contour - 1))
            for k, point in enumerate(points):
                before, after = points[k - 1], points[(k + 1) % len(points)]
                # KLayout keeps the region on the right of every contour, so a right turn is convex.
                if (point - before).vprod(after - point) < 0:
                    result.insert(disk.moved(point.x, point.y))
    return result.merged()


def latchup_areas(layout, cell):
    def get(layer):
        return shapes(layout, cell, layer)

    # N+ is Activ AND nSD and a tie is Activ AND pSD, both taken inside PWell = NOT (NWell OR PWell:block) OR PWell:drawing, with nSD = NOT (pSD OR nSD:block) OR nSD:drawing (SG13G2 Layout Rules, sections 4.2 and 7.2.2), so nBuLay plays no part and an HBT counts by its Activ, not by its Activ:mask.
    activ = get(ACTIV)
    chip = db.Region(cell.bbox())
    pwell = (chip - (get(NWELL) + get(PWELL_BLOCK))) + get(PWELL)
    nsd = (chip - (get(PSD) + get(NSD_BLOCK))) + get(NSD)
    nplus = activ & nsd & pwell
    ties = activ & get(PSD) & pwell
    return nplus, ties


def bisect(low, high, covered):
    """Least distance in (low, high] at which covered holds, given it fails at low and holds at high."""
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def greatest_tie_distance(nplus, ties):
    """Greatest distance in dbu from a point of nplus to the nearest tie, and where it is."""
    if nplus.is_empty():
        raise RuleError("no N+ Activ outside a well to measure LU.b on")
    if ties.is_empty():
        raise RuleError("N+ Activ outside a well but no substrate tie at all")

    def uncovered(distance):
        if distance == 0:
            return nplus - ties
        return nplus - grown(ties, distance)

    if uncovered(0).is_empty():
        return 0, nplus.bbox().center()
    box = nplus.bbox() + ties.bbox()
    reach = math.ceil(1.001 * math.hypot(box.width(), box.height())) + 2

    # Square growth first, because round growth over long distances is slow.
    # The round figure lies between the square one and root two times it.
    square = bisect(0, reach, lambda distance: (nplus - ties.sized(distance)).is_empty())
    low = square - 1 if square > 1 and not uncovered(square - 1).is_empty() else 0
    high = min(math.ceil(math.sqrt(2) * square) + 1, reach)
    if not uncovered(high).is_empty():
        high = reach

    distance = bisect(low, high, lambda distance: uncovered(distance).is_empty())
    return distance, uncovered(distance - 1).bbox().center()


def wide_space_margin(layout, cell, rule):
    """Least space minus required space beside a wide line, in um; None if nothing is wide."""
    dbu = layout.dbu
    metal = shapes(layout, cell, rule.layer)
    candidates = metal
    if rule.name == "tm2br":
        candidates = metal - shapes(layout, cell, IND)

    # Opening by half the width keeps exactly the parts wider than the width.
    half = round(rule.width_um / 2 / dbu)
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return None, None

    # Runs are the projection of one edge on the other, edge pair by edge pair,
    # as in the kit's own deck. A run split by a jog in either line is not added up.
    # Shielding is off because the wide part's own edges would otherwise hide a
    # notch between two wide arms of one shape.
    window = round((rule.space_um + MARGIN_WINDOW_UM) / dbu)
    pairs = metal.separation_check(wide, window, False, db.Metrics.Projection, None,
                                   round(rule.run_um / dbu) + 1, None, False)
    if pairs.is_empty():
        return MARGIN_WINDOW_UM, None
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    return closest.distance() * dbu - rule.space_um, closest.bbox().center()


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-line space margins of an SG13G2 GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--max-tie-um", type=float, help="fail when lub_max_um exceeds this")
    parser.add_argument("--min-margin-um", type=float, help="fail when wide_space_margin_um is below this")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read_top_cell(arguments.gds, arguments.cell)
        dbu = layout.dbu

        # LU.b
        nplus, ties = latchup_areas(layout, cell)
        distance, worst = greatest_tie_distance(nplus, ties)
        print(f"lub_max_um = {distance * dbu:.3f}")
        print(f"lub: farthest N+ near ({worst.x * dbu:.3f}, {worst.y * dbu:.3f}) um", file=sys.stderr)

        # Wide-line spaces
        margins = {}
        for rule in WIDE_RULES:
            margin, where = wide_space_margin(layout, cell, rule)
            if margin is None:
                continue
            margins[rule.name] = margin
            if where is not None:
                print(f"{rule.name}: least space near ({where.x * dbu:.3f}, {where.y * dbu:.3f}) um", file=sys.stderr)
        least_margin = min(margins.values()) if margins else MARGIN_WINDOW_UM
        print(f"wide_space_margin_um = {least_margin:.3f}")
        if not margins:
            print("no wide line on any metal, so the margin is the search window", file=sys.stderr)
        for name, margin in margins.items():
            print(f"wide_space_margin_{name}_um = {margin:.3f}")

        # limits
        missed = []
        if arguments.max_tie_um is not None and distance * dbu > arguments.max_tie_um:
            missed.append(f"lub_max_um {distance * dbu:.3f} is above {arguments.max_tie_um}")
        if arguments.min_margin_um is not None and least_margin < arguments.min_margin_um:
            missed.append(f"wide_space_margin_um {least_margin:.3f} is below {arguments.min_margin_um}")
        if missed:
            raise RuleError("; ".join(missed))
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
