#!/usr/bin/env python3
"""Golrin analog block: the drawn core with the input DC block, the load tap and the bypass."""

import math
import sys
from pathlib import Path

import gdstk

from golrin_core import METAL, VIA, box, cuts, label, mos, pcell, rects, snap, stack, tap

TOP_METAL2, TOP_VIA2 = (134, 0), (133, 0)

# Block outline, and the core's lower left corner. The core is placed transposed (mirrored about
# its diagonal), so its base and emitter face west, its drain east and its controls south.
WIDTH, HEIGHT = 262.0, 238.0
CORE = (20.0, 32.0)

# control lines: y of the run along the south edge (Metal3), x of the runs up the west and east
# sides (Metal4)
LINES = {"byp_on": (13.6, 13.0, 250.0), "lna_on": (15.0, 14.6, 251.6)}
LINE_WIDTH = 0.6

# Magic lumps each of Rout's 100 um long heads into one terminal near its middle, so S4 sits
# beside the middle. At the strip's lower end it had 0.1 ohm more in series.
S4_Y = 80.0

# Each switch's gate resistor hangs from one control line.
GATES = {"s1": "byp_on", "s2": "byp_on", "s3": "lna_on", "s4": "lna_on"}


def core_xy(x, y):
    """A point given in the transposed core's own frame, in the block's frame."""
    return CORE[0] + x, CORE[1] + y


def core_box(x0, y0, x1, y1):
    return (*core_xy(x0, y0), *core_xy(x1, y1))


def top_stack(cell, low, x0, y0, x1, y1):
    """Metal from level low to TopMetal2 over the box, which must be at least 1.9 um each way."""
    stack(cell, low, 6, x0, y0, x1, y1)
    box(cell, TOP_METAL2, x0, y0, x1, y1)
    cuts(cell, TOP_VIA2, x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5, 0.9, 1.06)


def top_label(cell, text, x0, y0, x1, y1):
    box(cell, (TOP_METAL2[0], 2), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TOP_METAL2[0], texttype=25))


def transform(shape, origin, turn=0, mirror=False):
    """A box of a cell as placed at origin, turned by quarter turns (counterclockwise) after an
    optional mirror about the cell's y axis."""
    x0, y0, x1, y1 = shape
    corners = [(x0, y0), (x1, y1)]
    if mirror:
        corners = [(-x, y) for x, y in corners]
    for _ in range(turn % 4):
        corners = [(-y, x) for x, y in corners]
    (ax, ay), (bx, by) = corners
    return (snap(min(ax, bx) + origin[0]), snap(min(ay, by) + origin[1]),
            snap(max(ax, bx) + origin[0]), snap(max(ay, by) + origin[1]))


def place(cell, child, origin, turn=0, mirror=False):
    cell.add(gdstk.Reference(child, origin, rotation=turn * math.pi / 2, x_reflection=mirror))
    if mirror:
        # gdstk mirrors about x before turning, so a turn of two makes a mirror about y.
        cell.references[-1].rotation += math.pi
        cell.references[-1].x_reflection = True
    return child


def device(library, name, kind, **parameters):
    for cell in library.cells:
        if cell.name == f"golrin_analog_{name}":
            return cell
    return pcell(library, f"golrin_analog_{name}", kind, **parameters)


def switch(library, name, width, fingers):
    """An NMOS switch wired by mos(), its source bar and drain rail thickened up to Metal4.
    Returns the cell and its gate pad, source bar and drain rail."""
    transistor = device(library, f"nmos_{name}", "nmos", w=f"{width}u", l="0.13u", ng=str(fingers))
    cell = library.new_cell(f"golrin_analog_{name}")
    pins = mos(cell, transistor, 0, 0, 0.9)
    stack(cell, 1, 4, *pins["s"])
    stack(cell, 2, 4, *pins["d"])
    return cell, pins


def resistor(library, name, width, length):
    unit = device(library, name, "rppd", w=width, l=length, b="0")
    lower, upper = rects(unit, METAL[1])
    return unit, lower, upper


def ring(cell):
    """Substrate ties around the block, with Metal1 to Metal3 over them."""
    sides = [(1.0, 1.0, WIDTH - 1.0, 2.0), (1.0, HEIGHT - 2.0, WIDTH - 1.0, HEIGHT - 1.0),
             (1.0, 2.6, 2.0, HEIGHT - 2.6), (WIDTH - 2.0, 2.6, WIDTH - 1.0, HEIGHT - 2.6)]
    for side in sides:
        tap(cell, "p", *side)
        stack(cell, 1, 3, *side)
    for x0, x1 in ((1.0, 2.0), (WIDTH - 2.0, WIDTH - 1.0)):
        for y0, y1 in ((2.0, 2.6), (HEIGHT - 2.6, HEIGHT - 2.0)):
            for level in (1, 2, 3):
                box(cell, METAL[level], x0, y0, x1, y1)


def power(cell):
    """vss strap along the south edge and vdd strap along the north edge, both on TopMetal2."""
    box(cell, TOP_METAL2, 1.0, 1.0, WIDTH - 1.0, 11.0)
    box(cell, TOP_METAL2, 1.0, 226.0, WIDTH - 1.0, 236.0)

    # West vss bus from the core's vss (the foot of Reb's strap and the core's floor) down to the
    # strap. The ring has via arrays of its own, so stacks beside it join it on plain metal.
    stack(cell, 1, 5, 2.4, 2.4, 11.2, 107.4)
    for level in (1, 2, 3):
        box(cell, METAL[level], 1.0, 1.0, 11.2, 107.4)
        box(cell, METAL[level], 1.0, 50.0, 20.4, 127.6)
    top_stack(cell, 5, 2.4, 2.4, 11.2, 11.0)

    # east end of the strap on the ring
    top_stack(cell, 1, 254.0, 2.4, 259.0, 11.0)
    for level in (1, 2, 3):
        box(cell, METAL[level], 254.0, 1.0, 259.0, 2.4)
    top_label(cell, "vdd", WIDTH - 8.0, 226.0, WIDTH - 1.0, 236.0)

    # core's vdd, from the n-well tie up to the north strap
    ntap = core_box(23.9, 31.0, 24.5, 35.0)
    stack(cell, 1, 4, *ntap)
    box(cell, METAL[5], ntap[0] - 0.2, ntap[1], ntap[2] + 0.2, ntap[3])
    cuts(cell, VIA[4], ntap[0] + 0.05, ntap[1] + 0.05, ntap[2] - 0.05, ntap[3] - 0.05, 0.19, 0.29)
    feed = (ntap[0] - 1.2, ntap[1], ntap[2] + 1.2, ntap[3])
    box(cell, METAL[6], *feed)
    cuts(cell, VIA[5], ntap[0] - 0.01, ntap[1] + 0.42, ntap[2] + 0.01, ntap[3] - 0.42, 0.42, 0.42)
    box(cell, TOP_METAL2, feed[0], feed[1], feed[2], 236.0)
    cuts(cell, TOP_VIA2, feed[0] + 0.5, feed[1] + 0.5, feed[2] - 0.5, feed[3] - 0.5, 0.9, 1.06)


def controls(cell):
    """Control lines and the core's control pins on the south edge."""
    for net, (y, west, east) in LINES.items():
        box(cell, METAL[3], west, y, east + LINE_WIDTH, y + LINE_WIDTH)
        for x in (west, east):
            box(cell, METAL[4], x, y, x + LINE_WIDTH, y + LINE_WIDTH)
            cuts(cell, VIA[3], x + 0.05, y + 0.05, x + LINE_WIDTH - 0.05, y + LINE_WIDTH - 0.05, 0.19, 0.29)
        box(cell, METAL[4], west, y, west + LINE_WIDTH, 148.0)

    # the core's trunks straight down to the edge
    trunks = {"clamp_on": (5.22, 5.72), "fc_on": (6.97, 7.47), "bias_on": (7.85, 8.35),
              "ibias": (10.97, 11.97), "bias_onb": (13.22, 13.72), "fc_onb": (14.1, 14.6)}
    for net, (x0, x1) in trunks.items():
        x0, x1 = core_xy(x0, 0)[0], core_xy(x1, 0)[0]
        box(cell, METAL[4], x0, 0.0, x1, CORE[1] + 0.5)
        label(cell, 4, net, x0, 0.0, x1, 1.0)

    # bypass controls, up to their lines
    for net, x in (("byp_on", 38.0), ("lna_on", 39.6)):
        y = LINES[net][0]
        box(cell, METAL[4], x, 0.0, x + LINE_WIDTH, y + LINE_WIDTH)
        box(cell, METAL[3], x, y, x + LINE_WIDTH, y + LINE_WIDTH)
        cuts(cell, VIA[3], x + 0.05, y + 0.05, x + LINE_WIDTH - 0.05, y + LINE_WIDTH - 0.05, 0.19, 0.29)
        label(cell, 4, net, x, 0.0, x + LINE_WIDTH, 1.0)


def line_tap(cell, head, net, y_low, y_high):
    """Joins a resistor head to the vertical part of a control line on Metal1, whichever side it is on."""
    x = LINES[net][1] if head[0] < WIDTH / 2 else LINES[net][2]
    x0, x1 = sorted((x, (head[0] + head[2]) / 2))
    box(cell, METAL[1], x0, y_low, x1 + LINE_WIDTH if x1 == x else x1, y_high)
    stack(cell, 1, 4, x, y_low - 0.1, x + LINE_WIDTH, y_high + 0.1)


def input_network(cell, library):
    """C1 as two MIMs on one bottom plate (tap), with rfin on both top plates."""
    mim = device(library, "cmim_c1", "cmim", w="63.3u", l="63.3u")
    ((mx0, my0, mx1, my1),) = rects(mim, METAL[5])
    ((tx0, ty0, tx1, ty1),) = rects(mim, METAL[6])
    origins = [(4.6, 160.6), (70.6, 160.6)]
    for origin in origins:
        place(cell, mim, origin)
    west, east = origins[0][0], origins[1][0]
    box(cell, METAL[5], west + mx1, origins[0][1] + my0, east + mx0, origins[0][1] + my1)
    box(cell, METAL[6], west + tx1 - 0.5, origins[0][1] + ty0, east + tx0 + 0.5, origins[0][1] + ty1)
    bottom = origins[0][1] + my0
    top = origins[0][1] + ty1

    # rfin on the upper part of the west edge, tap below it through TopVia1
    box(cell, METAL[6], 0.0, 193.0, west + tx0 + 0.5, top)
    label(cell, 6, "rfin", 0.0, 193.0, 2.0, top)
    box(cell, METAL[5], 0.3, bottom, west + mx0 + 0.5, 190.0)
    box(cell, METAL[6], 0.0, bottom + 0.3, west + tx0 - 1.65, 190.0)
    cuts(cell, VIA[5], 0.42, bottom + 0.72, west + tx0 - 2.07, 189.58, 0.42, 0.42)
    label(cell, 6, "tap", 0.0, 165.0, 2.0, 185.0)


def pins_west(cell):
    """emit and base on the west edge, from Cex's bottom and top plates."""
    cex_m5 = core_box(2.0, 76.45, 24.7, 99.15)
    cex_top = core_box(2.64, 77.09, 24.06, 98.51)

    # emit: Cex's bottom plate out to the edge on Metal5, then TopMetal1
    emit = (0.3, cex_m5[1], cex_m5[0] + 0.5, cex_m5[1] + 9.55)
    box(cell, METAL[5], *emit)
    box(cell, METAL[6], 0.0, emit[1] + 0.3, cex_top[0] - 1.7, emit[3] - 0.3)
    cuts(cell, VIA[5], 0.42, emit[1] + 0.72, cex_top[0] - 2.12, emit[3] - 0.72, 0.42, 0.42)
    label(cell, 6, "emit", 0.0, emit[1] + 0.3, 2.0, emit[3] - 0.3)

    # base: Cex's top plate straight out to the edge
    box(cell, METAL[6], 0.0, cex_top[1] + 12.5, cex_top[0] + 1.0, cex_top[3])
    label(cell, 6, "base", 0.0, cex_top[1] + 12.5, 2.0, cex_top[3])
    return cex_top


def bypass_west(cell, library, cex_top):
    """S1 and S3 in the empty corner of the core above Cex, with their gate resistors above them."""
    s1, s1_pins = switch(library, "s1", 50, 10)
    s3, s3_pins = switch(library, "s3", 10, 2)

    # mirrored, so the gate pads face east towards the resistors' far ends
    places = {"s1": (30.0, 134.0), "s3": (37.0, 134.0)}
    pins = {}
    for name, child, local in (("s1", s1, s1_pins), ("s3", s3, s3_pins)):
        place(cell, child, places[name], mirror=True)
        pins[name] = {pin: transform(shape, places[name], mirror=True) for pin, shape in local.items()}

    # base: S1's source bar to Cex's top plate
    bar = pins["s1"]["s"]
    stack(cell, 4, 5, *bar)
    box(cell, METAL[6], bar[0], cex_top[3] - 1.0, bar[2], bar[3] + 0.5)
    cuts(cell, VIA[5], bar[0] + 0.42, bar[1] + 0.24, bar[2] - 0.42, bar[3] - 0.24, 0.42, 0.42)

    # vss: S3's source bar down to a tie and to the foot of Reb's strap under Cex
    bar = pins["s3"]["s"]
    tie = (bar[0], 131.3, bar[2], 131.9)
    tap(cell, "p", *tie)
    box(cell, METAL[1], bar[0], core_xy(0, 95.0)[1], bar[2], bar[3])

    # mid: both drain rails, then up on TopMetal1
    rails = (pins["s1"]["d"], pins["s3"]["d"])
    joint = (rails[0][2], rails[0][1], rails[1][0], rails[0][3])
    for level in (2, 3, 4):
        box(cell, METAL[level], *joint)
    riser = (joint[0] - 0.3, joint[1], joint[2] + 0.3, joint[3])
    stack(cell, 4, 5, *riser)
    box(cell, METAL[6], riser[0] - 0.5, riser[1] - 0.45, riser[2] + 0.5, 157.0)
    cuts(cell, VIA[5], riser[0] + 0.1, riser[1] + 0.24, riser[2] - 0.1, riser[3] - 0.24, 0.42, 0.42)
    mid = (riser[0] - 0.5, 152.0, riser[2] + 0.5, 157.0)

    # gate resistors, across the corner above the switches
    unit, lower, upper = resistor(library, "rppd_gate", "0.5u", "19u")
    heights = {"s1": 145.6, "s3": 147.6}
    for name, y in heights.items():
        origin = (22.8 if name == "s1" else 24.0, y)
        place(cell, unit, origin, turn=3)
        near = transform(lower, origin, turn=3)
        far = transform(upper, origin, turn=3)
        line_tap(cell, near, GATES[name], near[1], near[3])

        # far end down to the gate pad
        pad = pins[name]["g"]
        level_y = pad[3] + (2.5 if name == "s1" else 1.5)
        box(cell, METAL[1], far[0], level_y, far[2], far[3])
        box(cell, METAL[1], pad[0], level_y, far[2], level_y + 0.3)
        box(cell, METAL[1], pad[0], pad[1], pad[2], level_y + 0.3)
    return mid


def load(cell, library):
    """C4 below C3 on one bottom plate (the tap), Rout along its east side, and Cdec in the north row."""
    c3 = device(library, "cmim_c3", "cmim", w="73.7u", l="73.7u")
    c4 = device(library, "cmim_c4", "cmim", w="59.6u", l="59.6u")
    place(cell, c4, (140.6, 35.0))
    place(cell, c3, (140.6, 97.0))
    ((t4x0, t4y0, t4x1, t4y1),) = rects(c4, METAL[6])
    ((t3x0, t3y0, t3x1, t3y1),) = rects(c3, METAL[6])
    c3_top = (140.6 + t3x0, 97.0 + t3y0, 140.6 + t3x1, 97.0 + t3y1)
    c4_top = (140.6 + t4x0, 35.0 + t4y0, 140.6 + t4x1, 35.0 + t4y1)
    tap_plate = (140.0, 34.4, 214.9, 171.3)
    box(cell, METAL[5], *tap_plate)

    # C4's top plate (vss) down to the strap
    tongue = (156.0, 2.0, 184.0, c4_top[1] + 1.0)
    box(cell, METAL[6], *tongue)
    cuts(cell, TOP_VIA2, tongue[0] + 0.5, 2.5, tongue[2] - 0.5, 10.5, 0.9, 1.06)
    top_label(cell, "vss", tongue[0], 1.0, tongue[2], 11.0)

    # drain: the core's Metal3 out to a stack, into C3's top plate and on to the east edge
    drain = core_box(110.0, 66.41, 117.5, 72.41)
    box(cell, METAL[3], *drain)
    pad = (drain[2] - 3.0, drain[1], drain[2], drain[3])
    top_stack(cell, 3, *pad)
    box(cell, METAL[6], pad[0], pad[1], c3_top[0] + 1.0, pad[3])
    box(cell, TOP_METAL2, pad[0], pad[1], c3_top[0] + 1.0, pad[3])

    # L3's current circulates through C3 and C4, so every ohm from the drain pin to C3's plate
    # or from C4's plate to vss lowers the tank's Q. The drain band lands on C3's top plate over
    # its whole width.
    band = (c3_top[0], c3_top[1], WIDTH, c3_top[1] + 14.0)
    box(cell, TOP_METAL2, *band)
    cuts(cell, TOP_VIA2, band[0] + 0.5, band[1] + 0.5, c3_top[2] - 0.5, band[3] - 0.5, 0.9, 1.06)
    top_label(cell, "drain", WIDTH - 2.0, band[1], WIDTH, band[3])

    # Rout on its side, between the tap strip and the lna_out strip
    rout, lower, upper = resistor(library, "rppd_rout", "100u", "0.5u")
    origin = (218.0, 40.0)
    place(cell, rout, origin, turn=1)
    west = transform(upper, origin, turn=1)
    east = transform(lower, origin, turn=1)
    stack(cell, 1, 5, tap_plate[2] - 0.4, west[1], west[0] - 0.3, west[3])
    box(cell, METAL[1], west[0] - 0.4, west[1], west[2], west[3])
    lna_out = (east[2] + 0.6, east[1], east[2] + 3.6, east[3])
    stack(cell, 1, 5, *lna_out)
    box(cell, METAL[1], east[0], east[1], lna_out[0] + 0.4, east[3])

    # Cdec: two MIMs on one bottom plate (vss) under the vdd strap
    cdec = device(library, "cmim_cdec", "cmim", w="56.6u", l="56.6u")
    ((mx0, my0, mx1, my1),) = rects(cdec, METAL[5])
    ((tx0, ty0, tx1, ty1),) = rects(cdec, METAL[6])
    origins = [(141.0, 174.5), (199.6, 174.5)]
    for origin in origins:
        place(cell, cdec, origin)
    plate = (origins[0][0] + mx0, origins[0][1] + my0, origins[1][0] + mx1, origins[0][1] + my1)
    box(cell, METAL[5], plate[0], plate[1], plate[2], HEIGHT - 2.5)
    stack(cell, 1, 5, plate[0], plate[3] + 0.6, plate[2], HEIGHT - 2.5)
    for level in (1, 2, 3):
        box(cell, METAL[level], plate[0], HEIGHT - 2.6, plate[2], HEIGHT - 1.9)
    box(cell, METAL[6], origins[0][0] + tx1 - 0.5, origins[0][1] + ty0, origins[1][0] + tx0 + 0.5,
        origins[0][1] + ty1)
    for origin in origins:
        x0, x1 = origin[0] + tx0, origin[0] + tx1
        cuts(cell, TOP_VIA2, x0 + 0.5, 226.5, x1 - 0.5, origin[1] + ty1 - 0.5, 0.9, 1.06)
    return lna_out


def bypass_east(cell, library, lna_out, mid):
    """S4 from lna_out to rfout, S2 from mid to rfout, Rsh, and their gate resistors."""
    s4, s4_pins = switch(library, "s4", 150, 30)
    s2, s2_pins = switch(library, "s2", 150, 30)

    # S4 turned so its drains face lna_out
    s4_origin = (lna_out[2] + 0.5 + 6.56, S4_Y)
    place(cell, s4, s4_origin, turn=1)
    s4_at = {pin: transform(shape, s4_origin, turn=1) for pin, shape in s4_pins.items()}
    rail = s4_at["d"]
    for level in (2, 3, 4):
        box(cell, METAL[level], lna_out[2] - 0.5, rail[1], rail[0] + 0.1, rail[3])

    # rfout strip beside S4's sources, joined on plain metal, since the bars' via arrays would
    # clash with the strip's
    bar = s4_at["s"]
    rfout = (bar[2] + 0.3, S4_Y - 1.0, bar[2] + 6.3, 132.0)
    stack(cell, 1, 6, *rfout)
    for level in (1, 2, 3, 4):
        box(cell, METAL[level], bar[0], bar[1], rfout[0] + 0.5, bar[3])

    # S2 turned the other way, so its drains face mid
    s2_origin = (rfout[2] + 1.5, 130.0)
    place(cell, s2, s2_origin, turn=3)
    s2_at = {pin: transform(shape, s2_origin, turn=3) for pin, shape in s2_pins.items()}
    bar = s2_at["s"]
    for level in (1, 2, 3, 4):
        box(cell, METAL[level], rfout[2] - 0.5, bar[1], bar[0] + 0.2, bar[3])

    # rfout out to the east edge on TopMetal2
    exit_band = (rfout[0], 80.0, WIDTH, 94.0)
    box(cell, TOP_METAL2, *exit_band)
    cuts(cell, TOP_VIA2, rfout[0] + 0.5, exit_band[1] + 0.5, rfout[2] - 0.5, exit_band[3] - 0.5, 0.9, 1.06)
    top_label(cell, "rfout", WIDTH - 2.0, exit_band[1], WIDTH, exit_band[3])

    # mid strip from S2's drains up to the line from S1 and S3
    rail = s2_at["d"]
    strip = (rail[2] + 0.5, rail[1], rail[2] + 4.5, mid[3])
    for level in (2, 3, 4):
        box(cell, METAL[level], rail[2] - 0.1, rail[1], strip[0] + 0.5, rail[3])
    stack(cell, 2, 6, *strip)
    box(cell, TOP_METAL2, strip[0], strip[1], strip[2], strip[3])
    cuts(cell, TOP_VIA2, strip[0] + 0.5, strip[1] + 0.5, strip[2] - 0.5, strip[3] - 0.5, 0.9, 1.06)
    box(cell, TOP_METAL2, 58.0, mid[1], strip[2], mid[3])
    box(cell, METAL[6], mid[0], mid[1], 62.0, mid[3])
    cuts(cell, TOP_VIA2, 58.5, mid[1] + 0.5, 61.5, mid[3] - 0.5, 0.9, 1.06)

    # ties across the far ends of both switches, out to the east ring on Metal1
    s4_tie = (s4_at["g"][2] + 1.0, S4_Y - 2.6, rfout[0], S4_Y - 2.0)
    s2_tie = (rfout[2] + 0.8, 113.0, s2_at["d"][2], 113.6)
    for tie in (s4_tie, s2_tie):
        tap(cell, "p", *tie)
        box(cell, METAL[1], tie[0], tie[1], WIDTH - 1.0, tie[3])

    # Rsh from rfout to the east ring
    rsh, lower, upper = resistor(library, "rppd_rsh", "2u", "3.3u")
    origin = (rfout[2] + 3.0, 99.5)
    place(cell, rsh, origin)
    low = transform(lower, origin)
    high = transform(upper, origin)
    box(cell, METAL[1], rfout[2] - 1.0, high[1], high[2], high[3])
    box(cell, METAL[1], low[0], low[1], WIDTH - 1.0, low[3])

    # gate resistors: rg4 below S4, rg2 above S2
    unit, lower, upper = resistor(library, "rppd_gate", "0.5u", "19u")
    pad = s4_at["g"]
    origin = (pad[0] + 0.1, pad[1] - 23.8)
    place(cell, unit, origin)
    near = transform(lower, origin)
    far = transform(upper, origin)
    box(cell, METAL[1], far[0], far[1], pad[2], pad[3])
    line_tap(cell, near, GATES["s4"], near[1], near[3])

    pad = s2_at["g"]
    origin = (pad[0] - 2.0, pad[3] + 1.2)
    place(cell, unit, origin)
    near = transform(lower, origin)
    far = transform(upper, origin)
    box(cell, METAL[1], near[0], pad[1], pad[2], near[3])
    line_tap(cell, far, GATES["s2"], far[1], far[3])

    # the control lines end above rg2
    for net, (_, _, x) in LINES.items():
        box(cell, METAL[4], x, LINES[net][0], x + LINE_WIDTH, far[3] + 0.2)


def bypass_ready(cell, library):
    """The bypass ready's RC delay and its reset NMOS, in the south band under the core."""
    unit, lower, upper = resistor(library, "rppd_delay", "0.5u", "57u")
    origin = (52.0, 24.0)
    place(cell, unit, origin, turn=3)
    west = transform(lower, origin, turn=3)
    east = transform(upper, origin, turn=3)

    # byp_drive pin to the west end
    box(cell, METAL[1], 50.0, west[1], west[2], west[3])
    stack(cell, 1, 4, 50.0, west[1] - 0.2, 50.6, west[3] + 0.2)
    box(cell, METAL[4], 50.0, 0.0, 50.6, west[3] + 0.2)
    label(cell, 4, "byp_drive", 50.0, 0.0, 50.6, 1.0)

    # byp_rc node: the east end, the capacitor's top plate, the reset drain and the pin
    node = (east[0] - 0.3, east[3] + 0.4, east[0] + 1.6, east[3] + 3.0)
    stack(cell, 1, 5, *node)
    box(cell, METAL[1], east[0], east[1], east[2], node[3])
    cap = device(library, "cmim_delay", "cmim", w="20u", l="20u")
    ((mx0, my0, mx1, my1),) = rects(cap, METAL[5])
    ((tx0, ty0, tx1, ty1),) = rects(cap, METAL[6])
    cap_origin = (node[2] + 0.6 - mx0 + 0.6, 8.0)
    place(cell, cap, cap_origin)
    box(cell, METAL[6], node[0] - 0.1, node[1] - 0.1, cap_origin[0] + tx0 + 1.0, node[3] + 0.1)
    cuts(cell, VIA[5], node[0] + 0.32, node[1] + 0.32, node[2] - 0.32, node[3] - 0.32, 0.42, 0.42)

    # capacitor's bottom plate (vss) down to the strap
    plate = (cap_origin[0] + mx0, cap_origin[1] + my0, cap_origin[0] + mx1, cap_origin[1] + my1)
    box(cell, METAL[5], plate[0], 1.0, plate[2], plate[1])
    top_stack(cell, 5, plate[0] + 2.0, 1.0, plate[2] - 2.0, 6.5)

    reset = device(library, "nmos_reset", "nmos", w="2u", l="0.13u", ng="1")
    pins = mos(cell, reset, node[0] - 3.0, 17.0, 0.6)
    drain = pins["d"]
    box(cell, METAL[2], drain[0], drain[1], node[0] + 0.6, drain[3])
    box(cell, METAL[2], node[0], drain[1], node[0] + 0.6, node[3])
    box(cell, METAL[4], node[0] + 0.6, 0.0, node[0] + 1.2, node[1] + 0.5)
    label(cell, 4, "byp_rc", node[0] + 0.6, 0.0, node[0] + 1.2, 1.0)

    # reset gate from bypass_b, source to the ring
    gate = pins["g"]
    x = gate[0] - 1.6
    box(cell, METAL[1], x, gate[1], gate[2], gate[3])
    stack(cell, 1, 4, x, gate[1] - 0.05, x + 0.6, gate[3] + 0.05)
    box(cell, METAL[4], x, 0.0, x + 0.6, gate[3] + 0.05)
    label(cell, 4, "bypass_b", x, 0.0, x + 0.6, 1.0)
    source = pins["s"]
    box(cell, METAL[1], source[0], 1.0, source[2], source[3])


def build(library, core_gds):
    top = library.new_cell("golrin_analog")
    core_library = gdstk.read_gds(str(core_gds))
    core = next(c for c in core_library.top_level() if c.name == "golrin_core")
    library.add(core, *core.dependencies(True))
    top.add(gdstk.Reference(core, CORE, rotation=math.pi / 2, x_reflection=True))

    ring(top)
    power(top)
    controls(top)
    input_network(top, library)
    cex_top = pins_west(top)
    mid = bypass_west(top, library, cex_top)
    lna_out = load(top, library)
    bypass_east(top, library, lna_out, mid)
    bypass_ready(top, library)
    return top


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: golrin_analog.py OUT.gds, with golrin_core.gds in the same folder")
    library = gdstk.Library("golrin", unit=1e-6, precision=1e-9)
    build(library, Path(sys.argv[1]).parent / "golrin_core.gds")
    library.write_gds(sys.argv[1])


if __name__ == "__main__":
    main()
