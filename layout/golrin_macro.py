#!/usr/bin/env python3
"""Golrin macro: golrin_analog and the routed golrin_ctrl, joined, with the macro's pins on its edges."""

import re
import sys
from pathlib import Path

import gdstk

from golrin_analog import TOP_METAL2, TOP_VIA2, top_label
from golrin_analog import WIDTH as ANALOG_WIDTH
from golrin_core import METAL, VIA, box, cuts, label, stack, tap

TOP_METAL1, TOP_VIA1 = METAL[6], VIA[5]

# golrin_analog sits above the logic, 6 um in from the west edge so that its RF and coil pins
# can come out to the edge on TopMetal2. golrin_ctrl's north pins line up with golrin_analog's
# control pins to within 0.2 um.
ANALOG_ORIGIN = (6.0, 95.0)
CTRL_ORIGIN = (26.0, 3.0)
WIDTH = 280.0

# channel between the two blocks: one Metal3 track a net, ibias lowest
TRACK_BOTTOM, TRACK_PITCH, TRACK_WIDTH = 85.2, 0.8, 0.3
IBIAS_TRACK = 0.6

# ibias runs down the west side of the logic to the south edge
IBIAS_X = 20.5

# vdd from golrin_analog's north strap down to the logic's ring, east of golrin_analog
SPINE = (272.0, 277.0)

# vss from golrin_analog's south strap down to the logic's ring and its tie ring
VSS_LINK = (66.0, 76.0)

WEST_PINS = ("rfin", "tap", "base", "emit")
EAST_PINS = ("rfout", "drain")
LOGIC_PINS = ("en", "gain", "clk", "fc_cycles3", "fc_cycles2", "fc_cycles1", "fc_cycles0", "ready")


def moved(shape, origin):
    x0, y0, x1, y1 = shape
    return (x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1])


def pins(cell, layer):
    """Pin boxes (the layer's datatype 2) of a cell's own labels on one metal, by label text."""
    found = {}
    for text in cell.labels:
        if (text.layer, text.texttype) != (layer[0], 25):
            continue
        x, y = text.origin
        boxes = [polygon.bounding_box() for polygon in cell.polygons
                 if (polygon.layer, polygon.datatype) == (layer[0], 2) and polygon.contain((x, y))]
        if len(boxes) != 1:
            raise ValueError(f"{cell.name}: label {text.text} lies on {len(boxes)} pin boxes")
        (x0, y0), (x1, y1) = boxes[0]
        name = re.sub(r"\[(\d+)\]", r"\1", text.text)
        if name in found:
            raise ValueError(f"{cell.name}: pin {name} labelled twice on layer {layer[0]}")
        found[name] = (x0, y0, x1, y1)
    return found


def edge_metal(cell, layer, point):
    """Height band at the west edge of the cell's metal polygon under a label."""
    matches = [polygon for polygon in cell.polygons
               if (polygon.layer, polygon.datatype) == layer and polygon.contain(point)]
    if len(matches) != 1:
        raise ValueError(f"{cell.name}: {len(matches)} polygons under the label at {point}")
    edge = [y for x, y in matches[0].points if abs(x) < 1e-6]
    if len(edge) < 2:
        raise ValueError(f"{cell.name}: the polygon under the label at {point} does not reach the edge")
    return min(edge), max(edge)


def ring_segments(cell):
    """The logic's power ring: its top TopMetal2 segments, outer and inner, and which is vdd."""
    segments = sorted((polygon.bounding_box() for polygon in cell.polygons
                       if (polygon.layer, polygon.datatype) == TOP_METAL2), key=lambda b: b[1][1])
    if len(segments) != 4:
        raise ValueError(f"{cell.name}: {len(segments)} TopMetal2 ring segments, not 4")
    bottom_outer, bottom_inner, top_inner, top_outer = segments
    labels = {text.text: text.origin for text in cell.labels if (text.layer, text.texttype) == (TOP_METAL2[0], 25)}
    for net, segment in (("VDD", bottom_outer), ("VSS", bottom_inner)):
        (x0, y0), (x1, y1) = segment
        if net not in labels or not (x0 <= labels[net][0] <= x1 and y0 <= labels[net][1] <= y1):
            raise ValueError(f"{cell.name}: {net} is not the ring's {'outer' if net == 'VDD' else 'inner'} segment")
    flatten = lambda segment: (*segment[0], *segment[1])  # noqa: E731
    return flatten(top_outer), flatten(top_inner)


def top_vias(cell, x0, y0, x1, y1):
    cuts(cell, TOP_VIA2, x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5, 0.9, 1.06)


def channel(cell, analog_pins, ctrl_pins):
    """Each control net from the logic's north pin to golrin_analog's south pin, on its own track."""
    controls = [name for name in ctrl_pins if name in analog_pins]
    if sorted(controls) != sorted(set(analog_pins) - {"ibias"}):
        raise ValueError("the logic's north pins and golrin_analog's south pins differ")
    controls.sort(key=lambda name: ctrl_pins[name][0])
    half = TRACK_WIDTH / 2
    for track, name in enumerate(controls, 1):
        cx0, _, cx1, cy1 = ctrl_pins[name]
        ax0, ay0, ax1, _ = analog_pins[name]
        y = TRACK_BOTTOM + IBIAS_TRACK + track * TRACK_PITCH
        ctrl_middle, analog_middle = (cx0 + cx1) / 2, (ax0 + ax1) / 2

        box(cell, METAL[2], cx0, cy1 - 0.5, cx1, y + TRACK_WIDTH)
        west = min(ctrl_middle, analog_middle) - 0.3
        east = max(ctrl_middle, analog_middle) + 0.3
        box(cell, METAL[3], west, y, east, y + TRACK_WIDTH)
        cuts(cell, VIA[2], ctrl_middle - half + 0.05, y + 0.05, ctrl_middle + half - 0.05, y + TRACK_WIDTH - 0.05, 0.19, 0.29)
        box(cell, METAL[4], ax0, y, ax1, ay0 + 0.5)
        cuts(cell, VIA[3], analog_middle - half + 0.05, y + 0.05, analog_middle + half - 0.05, y + TRACK_WIDTH - 0.05, 0.19, 0.29)

    # ibias, on the lowest track, west past the logic and down to the south edge
    ax0, ay0, ax1, _ = analog_pins["ibias"]
    y = TRACK_BOTTOM
    box(cell, METAL[4], ax0, y, ax1, ay0 + 0.5)
    box(cell, METAL[3], IBIAS_X, y, ax1, y + IBIAS_TRACK)
    cuts(cell, VIA[3], ax0 + 0.05, y + 0.05, ax1 - 0.05, y + IBIAS_TRACK - 0.05, 0.19, 0.29)
    box(cell, METAL[4], IBIAS_X, 0.0, IBIAS_X + 1.0, y + IBIAS_TRACK)
    cuts(cell, VIA[3], IBIAS_X + 0.05, y + 0.05, IBIAS_X + 0.95, y + IBIAS_TRACK - 0.05, 0.19, 0.29)
    label(cell, 4, "ibias", IBIAS_X, 0.0, IBIAS_X + 1.0, 1.0)


def tie_ring(cell, die):
    """Substrate ties round the logic, 1 um out from its die, with Metal1 bridges at the corners."""
    x0, y0, x1, y1 = die[0] - 2.0, die[1] - 2.0, die[2] + 2.0, die[3] + 2.0
    sides = [(x0, y0, x0 + 1.0, y1), (x1 - 1.0, y0, x1, y1),
             (x0 + 1.6, y0, x1 - 1.6, y0 + 1.0), (x0 + 1.6, y1 - 1.0, x1 - 1.6, y1)]
    for side in sides:
        tap(cell, "p", *side)
    for xa, xb in ((x0, x0 + 1.6), (x1 - 1.6, x1)):
        for ya, yb in ((y0, y0 + 1.0), (y1 - 1.0, y1)):
            box(cell, METAL[1], xa, ya, xb, yb)
    return sides[3]


def power(cell, analog_origin, outer, inner):
    """vss and vdd straps of golrin_analog out to both edges, and joined to the logic's ring."""
    south = (analog_origin[1] + 1.0, analog_origin[1] + 11.0)
    north = (analog_origin[1] + 226.0, analog_origin[1] + 236.0)
    analog_east = analog_origin[0] + ANALOG_WIDTH

    # straps out to the west and east edges, which makes them the macro's supply pins
    for y0, y1 in (south, north):
        box(cell, TOP_METAL2, 0.0, y0, analog_origin[0] + 1.5, y1)
        box(cell, TOP_METAL2, analog_east - 1.5, y0, WIDTH, y1)

    # vdd: spine from the north strap to a strap off the ring's outer segment
    box(cell, TOP_METAL1, SPINE[0], outer[1], SPINE[1], north[1])
    top_vias(cell, SPINE[0], north[0], SPINE[1], north[1])
    box(cell, TOP_METAL2, outer[2] - 1.0, outer[1], SPINE[1], outer[3])
    top_vias(cell, SPINE[0], outer[1], SPINE[1], outer[3])

    # vss: a TopMetal1 link from the ring's inner segment, under the outer one, to the south strap
    box(cell, TOP_METAL1, VSS_LINK[0], inner[1], VSS_LINK[1], south[1])
    top_vias(cell, VSS_LINK[0], inner[1], VSS_LINK[1], inner[3])
    top_vias(cell, VSS_LINK[0], south[0], VSS_LINK[1], south[1])

    for net, (y0, y1) in (("vss", south), ("vdd", north)):
        box(cell, (TOP_METAL2[0], 2), 0.0, y0, WIDTH, y1)
        cell.add(gdstk.Label(net, (WIDTH - 1.0, (y0 + y1) / 2), layer=TOP_METAL2[0], texttype=25))


def tie_to_vss(cell, ring_top):
    """The logic's tie ring up to the vss link where the link crosses it."""
    x0, y0, x1, y1 = VSS_LINK[0], ring_top[1], VSS_LINK[1], ring_top[3]
    stack(cell, 1, 5, x0, y0, x1, y1)
    box(cell, METAL[5], x0, y0, x1, y1 + 0.8)
    cuts(cell, TOP_VIA1, x0 + 0.42, y0 + 0.2, x1 - 0.42, y1 + 0.6, 0.42, 0.42)


def west_pins(cell, analog, analog_origin):
    """RF and coil pins from golrin_analog's TopMetal1 at its west edge out to TopMetal2 on the macro's."""
    for text in analog.labels:
        if text.text not in WEST_PINS:
            continue
        y0, y1 = edge_metal(analog, TOP_METAL1, text.origin)
        y0, y1 = y0 + analog_origin[1], y1 + analog_origin[1]
        box(cell, TOP_METAL1, 0.0, y0, analog_origin[0] + 1.0, y1)
        box(cell, TOP_METAL2, 0.0, y0, analog_origin[0] - 1.0, y1)
        top_vias(cell, 0.0, y0, analog_origin[0] - 1.0, y1)
        top_label(cell, text.text, 0.0, y0, 2.0, y1)


def east_pins(cell, analog, analog_origin):
    analog_east = analog_origin[0] + ANALOG_WIDTH
    for name, (x0, y0, x1, y1) in pins(analog, TOP_METAL2).items():
        if name not in EAST_PINS:
            continue
        y0, y1 = y0 + analog_origin[1], y1 + analog_origin[1]
        box(cell, TOP_METAL2, analog_east - 2.0, y0, WIDTH, y1)
        top_label(cell, name, WIDTH - 2.0, y0, WIDTH, y1)


def south_pins(cell, ctrl_pins):
    for name in LOGIC_PINS:
        x0, y0, x1, _ = ctrl_pins[name]
        box(cell, METAL[2], x0, 0.0, x1, y0 + 0.5)
        label(cell, 2, name, x0, 0.0, x1, 1.0)


def build(library, analog_gds, ctrl_gds):
    top = library.new_cell("golrin_macro")
    analog = next(cell for cell in gdstk.read_gds(str(analog_gds)).top_level() if cell.name == "golrin_analog")
    ctrl = next(cell for cell in gdstk.read_gds(str(ctrl_gds)).top_level() if cell.name == "golrin_ctrl")
    library.add(analog, *analog.dependencies(True))
    library.add(ctrl, *ctrl.dependencies(True))

    (ax0, ay0), (ax1, ay1) = analog.bounding_box()
    if (ax0, ay0) != (0.0, 0.0) or abs(ax1 - ANALOG_WIDTH) > 1e-6:
        raise ValueError(f"golrin_analog spans {ax0, ay0, ax1, ay1}, not {ANALOG_WIDTH} um from the origin")
    (cx0, cy0), (cx1, cy1) = ctrl.bounding_box()
    die = moved((cx0, cy0, cx1, cy1), CTRL_ORIGIN)

    analog_pins = {name: moved(shape, ANALOG_ORIGIN) for name, shape in pins(analog, METAL[4]).items()}
    ctrl_pins = {name: moved(shape, CTRL_ORIGIN) for name, shape in pins(ctrl, METAL[2]).items()}
    north = {name: shape for name, shape in ctrl_pins.items() if shape[3] > die[3] - 1.5}
    south = {name: shape for name, shape in ctrl_pins.items() if shape[1] < die[1] + 1.5}
    if sorted(south) != sorted(LOGIC_PINS) or len(north) + len(south) != len(ctrl_pins):
        raise ValueError("golrin_ctrl's pins are not the logic pins on its south edge and controls on its north")

    outer, inner = (moved(segment, CTRL_ORIGIN) for segment in ring_segments(ctrl))

    # The logic's own labels would name its nets twice, so the macro's labels stand alone.
    ctrl.remove(*ctrl.labels)
    top.add(gdstk.Reference(analog, ANALOG_ORIGIN))
    top.add(gdstk.Reference(ctrl, CTRL_ORIGIN))

    channel(top, analog_pins, north)
    ring_top = tie_ring(top, die)
    power(top, ANALOG_ORIGIN, outer, inner)
    tie_to_vss(top, ring_top)
    west_pins(top, analog, ANALOG_ORIGIN)
    east_pins(top, analog, ANALOG_ORIGIN)
    south_pins(top, south)
    return top


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: golrin_macro.py GOLRIN_ANALOG.gds GOLRIN_CTRL.gds OUT.gds")
    library = gdstk.Library("golrin", unit=1e-6, precision=1e-9)
    build(library, Path(sys.argv[1]), Path(sys.argv[2]))
    library.write_gds(sys.argv[3])


if __name__ == "__main__":
    main()
