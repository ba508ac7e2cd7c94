#!/usr/bin/env python3
"""Golrin core layout, from the kit's npn13G2 cell and IHP's SG13_dev PCells."""

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
PCELL_DIR = ROOT / "build" / "pcells"
GRID = 0.005
# Via arrays of more than three rows and columns need 0.29 um (Vn.b1), so every array gets it.
VIA_SPACE = 0.29

# GDS layers
ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# npn13G2 array, 6 rows of 9 with a dummy at each row end and Qb in the middle
PITCH_X, PITCH_Y = 6.3, 6.71
COLUMNS, ROWS = 9, 6
QB_PLACES = {(4, 2), (4, 3)}

# rppd row: dummy, 10 Rc, Rf, 10 Rc, dummy
RES_PITCH = 2.0
RES_UNITS = 23
RF_PLACE = 11


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fills a box with as many cuts as fit, centred."""
    pitch = size + space
    nx = max(1, int((x1 - x0 + space) / pitch + 1e-6))
    ny = max(1, int((y1 - y0 + space) / pitch + 1e-6))
    left = snap((x0 + x1 - nx * pitch + space) / 2)
    bottom = snap((y0 + y1 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = left + i * pitch, bottom + j * pitch
            box(cell, layer, x, y, x + size, y + size)


def stack(cell, low, high, x0, y0, x1, y1):
    """Metal from level low to high over the box, with via arrays between."""
    for level in range(low, high + 1):
        box(cell, METAL[level], x0, y0, x1, y1)
    for level in range(low, high):
        if level == 5:
            cuts(cell, VIA[5], x0 + 0.42, y0 + 0.42, x1 - 0.42, y1 - 0.42, 0.42, 0.42)
        else:
            cuts(cell, VIA[level], x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, 0.19, VIA_SPACE)
    return (x0, y0, x1, y1)


def tap(cell, kind, x0, y0, x1, y1):
    """Substrate (p) or well (n) tie with Metal1 over it."""
    box(cell, ACTIV, x0, y0, x1, y1)
    if kind == "p":
        box(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    else:
        box(cell, NWELL, x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)
    cuts(cell, CONT, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07, 0.16, 0.18)
    box(cell, METAL[1], x0, y0, x1, y1)


def label(cell, level, text, x0, y0, x1, y1):
    layer = METAL[level][0]
    box(cell, (layer, 2), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=25))


def pcell(library, name, device, **parameters):
    """One SG13_dev PCell, made by KLayout and read back as a gdstk cell."""
    PCELL_DIR.mkdir(parents=True, exist_ok=True)
    out = PCELL_DIR / f"{name}.gds"
    # The kit's PCell library writes and deletes fixed file names in the temporary folder, so
    # builds in two folders at once would collide there. Each build keeps its own.
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech" / "klayout"), TMPDIR=str(PCELL_DIR))
    command = ["klayout", "-zz", "-rd", f"device={device}", "-rd", f"name={name}",
               "-rd", f"params={json.dumps(parameters)}", "-rd", f"out={out}",
               "-r", str(ROOT / "layout" / "pcell.py")]
    subprocess.run(command, check=True, env=environment, stdout=subprocess.DEVNULL)
    cell = gdstk.read_gds(str(out)).cells[0]
    library.add(cell)
    return cell


def rects(cell, layer):
    """Distinct boxes of one layer in a flat cell, left to right."""
    found = {tuple(round(v, 3) for corner in p.bounding_box() for v in corner)
             for p in cell.polygons if (p.layer, p.datatype) == layer}
    return sorted(found)


def mos(cell, device, x, y, bar_height=0.6):
    """Places a MOS PCell with its gates strapped on top, sources joined below on Metal1
    and drains joined above on Metal2. Returns the gate pad, source bar and drain bar."""
    cell.add(gdstk.Reference(device, (x, y)))
    strips = [(x + a, y + b, x + c, y + d) for a, b, c, d in rects(device, METAL[1])]
    fingers = [(x + a, y + b, x + c, y + d) for a, b, c, d in rects(device, POLY)]
    sources, drains = strips[0::2], strips[1::2]

    # drains widened for Via1, then up on Metal2
    bottom = min(s[1] for s in strips)
    top = max(s[3] for s in strips)
    if top - bottom < 0.45:
        middle = (top + bottom) / 2
        bottom, top = middle - 0.225, middle + 0.225
    for x0, _, x1, _ in drains:
        middle = (x0 + x1) / 2
        box(cell, METAL[1], middle - 0.105, bottom, middle + 0.105, top)
        cuts(cell, VIA[1], middle - 0.095, bottom + 0.05, middle + 0.095, top - 0.05, 0.19, 0.22)

    # gate strap
    contact = top + 0.23
    strap = (min(fingers[0][3] - 0.02, contact - 0.07), contact + 0.23)
    box(cell, POLY, (fingers[0][0] + fingers[0][2]) / 2 - 0.15, strap[0],
        (fingers[-1][0] + fingers[-1][2]) / 2 + 0.15, strap[1])
    for x0, _, x1, _ in fingers:
        middle = (x0 + x1) / 2
        box(cell, CONT, middle - 0.08, contact, middle + 0.08, contact + 0.16)
    pad_left = strips[0][0] - 0.9
    box(cell, METAL[1], pad_left, contact - 0.05, (fingers[-1][0] + fingers[-1][2]) / 2 + 0.13, contact + 0.21)
    gate = box(cell, METAL[1], pad_left, contact - 0.17, pad_left + 0.5, contact + 0.33)

    # source bar
    bar = (bottom - 0.3 - bar_height, bottom - 0.3)
    for x0, y0, x1, _ in sources:
        box(cell, METAL[1], x0, bar[0], x1, y0 + 0.01)
    source = box(cell, METAL[1], min(sources[0][0], sources[-1][2] - 0.5), bar[0], sources[-1][2], bar[1])

    # drain bar
    rail = (strap[1] + 0.2, strap[1] + 0.2 + bar_height)
    for x0, _, x1, _ in drains:
        middle = (x0 + x1) / 2
        box(cell, METAL[2], middle - 0.15, bottom, middle + 0.15, rail[1])
    left = (drains[0][0] + drains[0][2]) / 2 - 0.15
    right = max(left + 0.5, (drains[-1][0] + drains[-1][2]) / 2 + 0.15)
    drain = box(cell, METAL[2], left, rail[0], right, rail[1])
    return {"g": gate, "s": source, "d": drain}


def hbt_array(cell, npn, x0, y0):
    """Q1, Qb and the dummies, with their row lines and vertical buses on Metal3.
    (x0, y0) is the emitter of the lower left dummy. Returns the buses' ends."""
    def centre(column, row):
        return x0 + column * PITCH_X, y0 + row * PITCH_Y

    def corridor(column):
        return x0 + (column + 0.5) * PITCH_X

    for column in range(COLUMNS):
        for row in range(ROWS):
            cell.add(gdstk.Reference(npn, centre(column, row)))
    right = x0 + (COLUMNS - 1) * PITCH_X
    top = y0 + (ROWS - 1) * PITCH_Y

    # The kit cell's p+ ring has no contacts, so the substrate is tied here.
    bands = [(y0 - 3.13, y0 - 2.63), (top + 3.08, top + 3.58)]
    bands += [(y0 + row * PITCH_Y + 3.08, y0 + row * PITCH_Y + 4.08) for row in range(ROWS - 1)]
    for y_low, y_high in bands:
        box(cell, METAL[1], x0 - 3.15, y_low, right + 3.15, y_high)
        cuts(cell, CONT, x0 - 3.0, y_low + 0.17, right + 3.0, y_high - 0.17, 0.16, 0.18)
    for x_side in (x0 - 3.15, right + 2.65):
        box(cell, METAL[1], x_side, y0 - 3.13, x_side + 0.5, top + 3.58)

    # dummies, every terminal to the tie ring beside them
    for column, side in ((0, -1), (COLUMNS - 1, 1)):
        for row in range(ROWS):
            x, y = centre(column, row)
            for y_low, y_high in ((-0.3, 0.3), (-1.25, -1.01), (1.02, 1.26)):
                box(cell, METAL[1], x, y + y_low, x + side * 2.7, y + y_high)

    # Q1 rows: collector and base on Metal1, emitter on Metal2
    for row in range(ROWS):
        y = y0 + row * PITCH_Y
        segments = [(1, 3), (5, 7)] if (4, row) in QB_PLACES else [(1, 7)]
        for first, last in segments:
            x_first, x_last = centre(first, row)[0], centre(last, row)[0]
            box(cell, METAL[1], x_first - 0.975, y + 1.02, x_last + 0.975, y + 1.72)
            box(cell, METAL[1], x_first - 0.975, y - 1.75, x_last + 0.975, y - 1.01)
            emit_left = corridor(0) - 1.5 if first == 1 else x_first - 0.925
            emit_right = corridor(COLUMNS - 2) + 1.5 if last == COLUMNS - 2 else x_last + 0.925
            box(cell, METAL[2], emit_left, y - 0.77, emit_right, y + 0.785)

    # buses: emitter outermost, then base, then collector
    buses = {}
    for net, columns in (("emit", (0, 7)), ("base", (1, 6)), ("col", (2, 5))):
        reach = 1.5 if net == "emit" else 1.0
        for column in columns:
            xc = corridor(column)
            for row in range(ROWS):
                y = y0 + row * PITCH_Y
                if net == "emit":
                    cuts(cell, VIA[2], xc - 1.4, y - 0.7, xc + 1.4, y + 0.7, 0.19, VIA_SPACE)
                elif net == "base":
                    stack(cell, 1, 3, xc - 1.0, y - 1.75, xc + 1.0, y - 1.1)
                else:
                    stack(cell, 1, 3, xc - 1.0, y + 1.11, xc + 1.0, y + 2.8)
            buses.setdefault(net, []).append((xc - reach, xc + reach))

    # Qb: base to the left corridor, collector to the right one
    xq = centre(4, 0)[0]
    rows = sorted(row for _, row in QB_PLACES)
    low, high = y0 + rows[0] * PITCH_Y, y0 + rows[-1] * PITCH_Y
    for row in rows:
        y = y0 + row * PITCH_Y
        box(cell, METAL[1], xq - 3.65, y - 1.75, xq + 0.975, y - 1.01)
        stack(cell, 1, 3, xq - 3.65, y - 1.75, xq - 2.65, y - 1.1)
        box(cell, METAL[1], xq - 0.975, y + 1.02, xq + 4.85, y + 1.72)
        stack(cell, 1, 3, xq + 3.85, y + 1.11, xq + 4.85, y + 2.8)
    box(cell, METAL[3], xq - 3.65, low - 1.75, xq - 2.65, high - 1.1)
    box(cell, METAL[3], xq + 3.85, low + 1.11, xq + 4.85, high + 2.8)

    # Qb's emitters on one Metal2 and Metal3 plate between its corridors
    plate = (xq - 2.35, low - 0.77, xq + 3.55, high + 0.785)
    box(cell, METAL[2], *plate)
    box(cell, METAL[3], *plate)
    cuts(cell, VIA[2], plate[0] + 0.05, plate[1] + 0.05, plate[2] - 0.05, plate[3] - 0.05, 0.19, VIA_SPACE)

    middle = (low + high) / 2
    buses["qbb"] = (xq - 3.65, xq - 2.65, middle - 0.3, middle + 0.3)
    buses["bline"] = (xq + 3.85, xq + 4.85, middle - 1.9, middle - 0.7)
    buses["qbe"] = plate
    buses["qbb_bottom"] = low - 1.75
    buses["rows"] = [y0 + row * PITCH_Y for row in range(ROWS)]
    return buses


def stub(cell, x, start, end, width=0.3):
    """A Metal3 line at x between two (y0, y1, level) ends, with via stacks at both."""
    for y0, y1, level in (start, end):
        stack(cell, min(level, 3), max(level, 3), x - width / 2, y0, x + width / 2, y1)
    box(cell, METAL[3], x - width / 2, min(start[0], end[0]), x + width / 2, max(start[1], end[1]))


# switch nets on Metal4 between the rows, top to bottom, and their widths
TRUNKS = ["fc_onb", "bias_onb", "vcas", "ibias", "bline", "qbb", "bias_on", "fc_on", "base", "clamp_on"]
TRUNK_WIDTH = {"ibias": 1.0, "bline": 1.0}
TRUNK_SPACE = 0.375


def switches(cell, library, x0, y0, east):
    """Bias, reference, fast-charge and clamp switches, NMOS row below and PMOS row above in one well.
    east gives the x where each trunk ends. Returns the trunks."""
    n1 = pcell(library, "golrin_nmos_1u", "nmos", w="1u", l="0.13u", ng="1")
    n2 = pcell(library, "golrin_nmos_2u", "nmos", w="2u", l="0.13u", ng="1")
    n015 = pcell(library, "golrin_nmos_015u", "nmos", w="0.15u", l="0.13u", ng="1")
    p4 = pcell(library, "golrin_pmos_4u", "pmos", w="4u", l="0.13u", ng="2")
    p40 = pcell(library, "golrin_pmos_40u", "pmos", w="40u", l="0.13u", ng="8")
    p16 = pcell(library, "golrin_pmos_16u", "pmos", w="16u", l="0.13u", ng="4")
    p08 = pcell(library, "golrin_pmos_08u", "pmos", w="0.8u", l="0.13u", ng="1")

    # device, x, gate, source, drain, and the width of the source and drain stubs
    nmos_row = [(n1, 1.5, "bias_onb", "vss", "vcas", 0.3), (n1, 4.5, "clamp_on", "vss", "base", 0.3),
                (n2, 7.5, "bias_on", "bline", "ibias", 0.8), (n1, 10.5, "fc_on", "bline", "base", 0.8),
                (n015, 13.5, "fc_on", "bline", "qbb", 0.8)]
    pmos_row = [(p4, 18.5, "bias_onb", "vdd", "vcas", 0.8), (p40, 22.0, "bias_onb", "bline", "ibias", 1.0),
                (p16, 29.0, "fc_onb", "bline", "base", 0.8), (p08, 34.0, "fc_onb", "bline", "qbb", 0.8)]
    trunks = {}
    y_high = y0 + 14.5
    for net in TRUNKS:
        y_low = y_high - TRUNK_WIDTH.get(net, 0.5)
        trunks[net] = (snap(y_low), snap(y_high))
        y_high = y_low - TRUNK_SPACE
    ptap = (x0, y0, x0 + 16.0, y0 + 0.6)
    ntap = (x0 + 17.5, y0 + 23.8, x0 + 35.5, y0 + 24.4)
    tap(cell, "p", *ptap)
    tap(cell, "n", *ntap)
    box(cell, NWELL, x0 + 17.0, y0 + 15.3, x0 + 36.0, y0 + 24.8)

    for row, y in ((nmos_row, y0 + 2.2), (pmos_row, y0 + 16.5)):
        for device, x, gate, source, drain, width in row:
            pins = mos(cell, device, x0 + x, y, 0.6 if width < 0.8 else 0.9)
            places = {"g": pins["g"][0] + 0.25, "s": pins["s"][0] + 0.25, "d": pins["d"][2] - 0.15}
            if width >= 0.8:
                # A wide source stub goes next to the gate pad and a wide drain stub right of it,
                # on a longer rail.
                left = max(pins["s"][0], pins["g"][2] + 0.3)
                places["s"] = left + width / 2
                right = max(pins["d"][2], left + 2 * width + 0.3)
                box(cell, METAL[2], pins["d"][0], pins["d"][1], right, pins["d"][3])
                places["d"] = right - width / 2
            widths = {"g": 0.3, "s": width, "d": width}
            for pin, net in zip("gsd", (gate, source, drain)):
                y_low, y_high = pins[pin][1], pins[pin][3]
                level = 2 if pin == "d" else 1
                if net == "vss":
                    box(cell, METAL[1], pins[pin][0], ptap[3] - 0.1, pins[pin][2], y_low)
                elif net == "vdd":
                    stub(cell, places[pin], (y_low, y_high, level), (ntap[1], ntap[3], 1), widths[pin])
                else:
                    stub(cell, places[pin], (y_low, y_high, level), (*trunks[net], 4), widths[pin])

    for net, (y_low, y_high) in trunks.items():
        box(cell, METAL[4], x0, y_low, east.get(net, x0 + 36.0), y_high)
    return trunks, ptap, ntap


def resistors(cell, library, x0, y0, trunks, east, base_bar):
    """Rc's 20 units and Rf in one row of equal rppd between two dummies.
    x0, y0 is the lower left corner of the first body, and the trunks above the row end at east.
    Returns the ends that leave the row."""
    unit = pcell(library, "golrin_rppd_unit", "rppd", w="1u", l="12.5u", b="0")
    lower, upper = rects(unit, METAL[1])

    def node(n):
        return {0: "bline", 20: "qbb"}.get(n, f"rc_{n}")

    # nets of the lower and upper head of each place; Rc's chain turns at alternate ends
    ends = {}
    for place in range(RES_UNITS):
        if place in (0, RES_UNITS - 1):
            ends[place] = ("vss", "vss")
        elif place == RF_PLACE:
            ends[place] = ("base", "bline")
        else:
            index = place - 1 if place < RF_PLACE else place - 2
            offset = place - 1 if place < RF_PLACE else place - RF_PLACE - 1
            pair = (node(index + 1), node(index))
            ends[place] = pair if offset % 2 == 0 else pair[::-1]

    heads = {}
    for place in range(RES_UNITS):
        x = x0 + place * RES_PITCH
        cell.add(gdstk.Reference(unit, (x, y0)))
        for head, net in zip((lower, upper), ends[place]):
            heads.setdefault(net, []).append((x + head[0], y0 + head[1], x + head[2], y0 + head[3]))

    # series links, across Rf on Metal2
    for net, found in heads.items():
        if not net.startswith("rc_"):
            continue
        (a, b) = sorted(found)
        if b[0] - a[2] < RES_PITCH:
            box(cell, METAL[1], a[0], a[1], b[2], b[3])
            continue
        for head in (a, b):
            middle = (head[0] + head[2]) / 2
            box(cell, METAL[1], middle - 0.2, head[1], middle + 0.2, head[3] + 0.9)
            stack(cell, 1, 2, middle - 0.2, head[3] + 0.4, middle + 0.2, head[3] + 0.9)
        box(cell, METAL[2], (a[0] + a[2]) / 2 - 0.2, a[3] + 0.4, (b[0] + b[2]) / 2 + 0.2, a[3] + 0.9)

    # taps to the trunks above and the base bar below
    for net in ("bline", "qbb"):
        for head in heads[net]:
            middle = (head[0] + head[2]) / 2
            box(cell, METAL[1], middle - 0.2, head[1], middle + 0.2, trunks[net][1])
            stack(cell, 1, 4, middle - 0.2, trunks[net][0], middle + 0.2, trunks[net][1])
        west = min(head[0] for head in heads[net])
        box(cell, METAL[4], west, trunks[net][0], east[net], trunks[net][1])
    (head,) = heads["base"]
    middle = (head[0] + head[2]) / 2
    box(cell, METAL[1], middle - 0.2, base_bar[0], middle + 0.2, head[3])
    stack(cell, 1, 4, middle - 0.35, base_bar[0], middle + 0.35, base_bar[1])

    # substrate ties either side, dummies on them
    right = x0 + (RES_UNITS - 1) * RES_PITCH + 1.0
    taps = [(x0 - 1.7, y0 - 0.6, x0 - 1.1, y0 + 13.1), (right + 0.8, y0 - 0.6, right + 1.4, y0 + 13.1)]
    for ptap in taps:
        tap(cell, "p", *ptap)
    for head in heads["vss"]:
        side = taps[0] if head[0] < x0 + 1 else taps[1]
        box(cell, METAL[1], min(head[0], side[2]), head[1], max(head[2], side[0]), head[3])
    box(cell, METAL[2], taps[0][0], y0 - 1.3, taps[1][2], y0 - 0.9)
    for ptap in taps:
        stack(cell, 1, 2, ptap[0], y0 - 1.3, ptap[2], y0 - 0.9)
        box(cell, METAL[1], ptap[0], y0 - 1.3, ptap[2], ptap[1])
    return {"vss": taps[1], "base": middle - 0.35}


def emitter_resistor(cell, library, plate, strap, tie_band, floor, upper_span):
    """Reb under the array, below Qb's emitter plate. qbe comes down to its upper head on a wide
    Metal3 strap, doubled on Metal4 over upper_span, and its lower head goes straight down to the
    floor on Metal1 to Metal3. strap is the strap's x span and the top of its wide part, tie_band
    the y of the array's lowest tie. Returns the vss strap."""
    reb = pcell(library, "golrin_rppd_reb", "rppd", w="14u", l="0.5u", b="0")
    lower, upper = rects(reb, METAL[1])
    middle = (strap[0] + strap[1]) / 2
    top = tie_band - 0.65
    origin = (snap(middle - 7.0), snap(top - 3.7))
    cell.add(gdstk.Reference(reb, origin))
    head_low = origin[1] + lower[3]
    head_high = origin[1] + upper[1]

    # qbe: plate, strap and the upper head
    box(cell, METAL[3], plate[0], strap[2], plate[2], plate[1])
    box(cell, METAL[3], strap[0], head_high, strap[1], strap[2])
    box(cell, METAL[1], strap[0], head_high, strap[1], top)
    stack(cell, 1, 3, strap[0], head_high + 0.35, strap[1], top)
    for x0, x1, y0, y1 in ((strap[0], strap[1], upper_span[0], strap[2]),
                           (plate[0], plate[2], strap[2], upper_span[1])):
        box(cell, METAL[4], x0, y0, x1, y1)
        cuts(cell, VIA[3], x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, 0.19, VIA_SPACE)

    # vss: lower head to the floor
    box(cell, METAL[1], strap[0], floor, strap[1], head_low)
    stack(cell, 1, 3, strap[0], floor, strap[1], head_low - 0.35)
    return (strap[0], floor, strap[1], head_low - 0.35)


def cascode(cell, library, x, y):
    """M1, 32 fingers of 5 um. Returns its gate pad, source bar and drain bar."""
    device = pcell(library, "golrin_nmos_160u", "nmos", w="160u", l="0.13u", ng="32")
    return mos(cell, device, x, y)


def capacitors(cell, library, places):
    """The MIMs, by lower left corner of the MIM. Returns the Metal5 plates."""
    plates = {}
    for name, side in (("cex", "21.5u"), ("cvcas", "36.5u"), ("cf", "51.5u"), ("cc", "8u")):
        mim = pcell(library, f"golrin_cmim_{name}", "cmim", w=side, l=side)
        x, y = places[name]
        cell.add(gdstk.Reference(mim, (x, y)))
        ((x0, y0, x1, y1),) = rects(mim, METAL[5])
        plates[name] = (x + x0, y + y0, x + x1, y + y1)
    return plates


def wiring(cell, library):
    """Places the groups and joins them: switches, resistors and Cf on the left, the array on the right
    with Reb and Cex below it and M1 and Cvcas above it. Labels the ports."""
    npn = next(c for c in gdstk.read_gds(str(KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds")).cells
               if c.name == "npn13G2")
    library.add(npn, *npn.dependencies(True))

    # vertical lines between the left column and the array
    channel = {"vcas": 51.6, "bline": 52.85, "qbb": 54.35, "base": 56.1}
    half = {"vcas": 0.25, "bline": 0.5, "qbb": 0.25, "base": 0.25}
    spine = (57.0, 57.8)
    east = {net: x + half[net] for net, x in channel.items()}
    trunks, ptap, ntap = switches(cell, library, 1.0, 1.0, east)
    base_bar, emit_bar = (29.6, 30.4), (24.6, 28.6)
    resistor_trunks = {"bline": (46.3, 46.8), "qbb": (47.3, 47.8)}
    ends = resistors(cell, library, 3.0, 32.2, resistor_trunks, east, base_bar)
    x0, y0 = 63.5, 35.0
    buses = hbt_array(cell, npn, x0, y0)
    gate = cascode(cell, library, 62.0, 75.0)
    places = {"cex": (77.95, 3.5), "cvcas": (80.6, 77.1), "cf": (1.6, 49.3), "cc": (41.0, 17.0)}
    plates = capacitors(cell, library, places)
    rows = buses["rows"]

    # channel lines and their joints
    reaches = {"vcas": (trunks["vcas"], gate["g"][1::2]), "base": (trunks["base"], base_bar),
               "bline": (trunks["bline"], resistor_trunks["bline"], buses["bline"][2:]),
               "qbb": (trunks["qbb"], resistor_trunks["qbb"], buses["qbb"][2:])}
    for net, spans in reaches.items():
        x, w = channel[net], half[net]
        box(cell, METAL[3], x - w, spans[0][0], x + w, spans[-1][1])
        for y_low, y_high in spans:
            stack(cell, 3, 4, x - w, y_low, x + w, y_high)
    for net in ("bline", "qbb"):
        x_bus0, x_bus1, y_low, y_high = buses[net]
        box(cell, METAL[4], channel[net] - half[net], y_low, x_bus1, y_high)
        stack(cell, 3, 4, x_bus0, y_low, x_bus1, y_high)

    # Reb below Qb, between the Q1 collector buses. Every ohm in series with Reb raises Q1's
    # current by about 0.4%, so qbe and Reb's return are short and wide.
    xq = x0 + 4 * PITCH_X
    strap = (xq - 7.8, xq + 7.8, buses["qbb_bottom"] - 0.65)
    upper_span = (base_bar[0] + 2.65, buses["bline"][2] - 0.3)
    reb_vss = emitter_resistor(cell, library, buses["qbe"], strap, rows[0] - 3.13, ptap[1], upper_span)

    # Q1's buses: emitter and base down to their bars, collector up to M1's source. The extraction
    # ties the npn emitters straight to the port and never sees the emitter wiring. Each 0.1 ohm
    # of it lowers Q1's current by about 0.9%, so the emitter buses run on Metal3 to Metal5.
    col_bar = (72.6, gate["s"][3])
    pads = []
    trunk_band = (buses["bline"][2] - 0.3, buses["qbb"][3] + 0.3)
    for x_low, x_high in buses["emit"]:
        top = rows[-1] + 0.785
        box(cell, METAL[3], x_low, emit_bar[0], x_high, top)
        middle = (x_low + x_high) / 2
        pads.append(stack(cell, 3, 4, middle - 2.0, emit_bar[0], middle + 2.0, emit_bar[1]))

        # The west bus's Metal4 breaks where the base bar and the trunks cross.
        if x_high < buses["bline"][1]:
            spans = [(base_bar[1] + 0.3, trunk_band[0]), (trunk_band[1], top)]
        else:
            spans = [(emit_bar[1], top)]
        box(cell, METAL[5], x_low, emit_bar[1], x_high, top)
        for y_low, y_high in spans:
            box(cell, METAL[4], x_low, y_low, x_high, y_high)
            y_low = max(y_low, emit_bar[1] + 0.25)
            for via in (VIA[3], VIA[4]):
                cuts(cell, via, x_low + 0.05, y_low + 0.05, x_high - 0.05, y_high - 0.05, 0.19, VIA_SPACE)
    for x_low, x_high in buses["base"]:
        box(cell, METAL[3], x_low, base_bar[0], x_high, rows[-1] - 1.1)
        stack(cell, 3, 4, x_low, base_bar[0], x_high, base_bar[1])
    source = (gate["s"][0], col_bar[0] - 0.2, gate["s"][2], gate["s"][3])
    stack(cell, 1, 4, *source)
    for x_low, x_high in buses["col"]:
        box(cell, METAL[3], x_low, rows[0] + 1.11, x_high, col_bar[1])
        if x_low > source[2]:
            stack(cell, 3, 4, x_low, col_bar[0], x_high, col_bar[1])
    box(cell, METAL[4], ends["base"], base_bar[0], buses["base"][1][1], base_bar[1])

    # collector bar on Metal3 to Metal5, since the east bus's half of Q1's current runs along it
    col = (gate["s"][0], col_bar[0], buses["col"][1][1], col_bar[1])
    for level in (3, 4, 5):
        box(cell, METAL[level], *col)
    cuts(cell, VIA[3], source[2] + 0.3, col[1] + 0.05, buses["col"][1][0] - 0.3, col[3] - 0.05, 0.19, VIA_SPACE)
    cuts(cell, VIA[4], col[0] + 0.05, col[1] + 0.05, col[2] - 0.05, col[3] - 0.05, 0.19, VIA_SPACE)

    # emitter bar on Metal4 and Metal5, into Cex's bottom plate
    bar = (pads[0][0], emit_bar[0], pads[1][2], emit_bar[1])
    box(cell, METAL[4], *bar)
    box(cell, METAL[5], *bar)
    cuts(cell, VIA[4], bar[0] + 0.05, bar[1] + 0.05, bar[2] - 0.05, bar[3] - 0.05, 0.19, VIA_SPACE)

    # Cex's top plate from the base bar
    cex = plates["cex"]
    base_x = (cex[0] + cex[2]) / 2
    stack(cell, 4, 6, base_x - 0.9, base_bar[0], base_x + 0.9, base_bar[0] + 2.0)
    box(cell, METAL[6], base_x - 0.9, cex[3] - 1.0, base_x + 0.9, base_bar[0] + 2.0)

    # M1's gate, Cvcas and the drain
    box(cell, METAL[4], channel["vcas"] - 0.25, gate["g"][1], gate["g"][2], gate["g"][3])
    stack(cell, 1, 4, *gate["g"])
    cvcas = plates["cvcas"]
    box(cell, METAL[3], channel["vcas"] - 0.25, gate["g"][1], channel["vcas"] + 0.25, 84.1)
    box(cell, METAL[4], channel["vcas"] - 0.25, 83.5, cvcas[0] - 0.8, 84.1)
    stack(cell, 3, 4, channel["vcas"] - 0.25, 83.5, channel["vcas"] + 0.25, 84.1)
    stack(cell, 4, 6, cvcas[0] - 2.6, 83.5, cvcas[0] - 0.8, 85.3)
    box(cell, METAL[6], cvcas[0] - 2.6, 83.5, cvcas[0] + 2.0, 85.3)
    drain = gate["d"]
    top_edge = cvcas[3]
    stack(cell, 2, 3, drain[0], drain[1], drain[2], drain[3] + 1.4)
    middle = (drain[0] + drain[2]) / 2
    box(cell, METAL[3], middle - 3.0, drain[1], middle + 3.0, top_edge)

    # vss: spine, floor to Reb's strap, ties, Cf and Cvcas
    box(cell, METAL[3], spine[0], ptap[1], spine[1], 72.0)
    stack(cell, 1, 3, ptap[2], ptap[1], reb_vss[0], ptap[1] + 2.0)
    tie = ends["vss"]
    box(cell, METAL[4], tie[0], tie[1] + 1.6, spine[1], tie[1] + 2.2)
    stack(cell, 1, 4, tie[0], tie[1] + 1.6, tie[2], tie[1] + 2.2)
    stack(cell, 3, 4, spine[0], tie[1] + 1.6, spine[1], tie[1] + 2.2)
    for row in rows[:1] + rows[-1:]:
        y_low = row - 3.13 if row == rows[0] else row + 3.08
        box(cell, METAL[3], spine[0], y_low, x0 - 2.65, y_low + 0.5)
        stack(cell, 1, 3, x0 - 3.15, y_low, x0 - 2.65, y_low + 0.5)
    cf = plates["cf"]
    box(cell, METAL[5], cf[2], 70.0, spine[1], 72.0)
    stack(cell, 3, 5, spine[0], 70.0, spine[1], 72.0)
    box(cell, METAL[5], buses["col"][1][1] + 3.0, rows[-1] + 3.08, buses["emit"][1][0] - 0.5, cvcas[1])
    stack(cell, 1, 5, buses["col"][1][1] + 3.0, rows[-1] + 3.08, buses["emit"][1][0] - 0.5, rows[-1] + 3.58)

    # bline onto Cf's top plate
    stack(cell, 4, 6, 29.0, resistor_trunks["bline"][0], 30.8, resistor_trunks["bline"][0] + 1.8)
    box(cell, METAL[6], 29.0, resistor_trunks["bline"][0], 30.8, cf[1] + 2.5)

    # Cc: bline on its bottom plate, qbb on its top plate
    cc = plates["cc"]
    box(cell, METAL[5], cc[2], 18.0, east["bline"], 19.0)
    stack(cell, 3, 5, channel["bline"] - half["bline"], 18.0, east["bline"], 19.0)
    stack(cell, 4, 6, cc[2] + 0.8, 21.0, cc[2] + 2.6, 22.8)
    box(cell, METAL[6], cc[2] - 3.0, 21.0, cc[2] + 2.6, 22.8)
    box(cell, METAL[4], cc[2] + 0.8, 21.0, channel["qbb"] + 0.25, 21.6)
    stack(cell, 3, 4, channel["qbb"] - 0.25, 21.0, channel["qbb"] + 0.25, 21.6)

    # The vss port sits at the foot of Reb's strap, so Reb's return shares no wire with the other
    # vss currents.
    ports = {"vdd": (1, (ntap[0], ntap[1], ntap[0] + 1.0, ntap[3])),
             "vss": (3, (reb_vss[0], reb_vss[1], reb_vss[0] + 2.0, reb_vss[1] + 2.0)),
             "base": (6, (base_x - 0.9, base_bar[0] - 2.0, base_x + 0.9, base_bar[0])),
             "emit": (5, (cex[0] + 0.5, cex[1] + 0.5, cex[0] + 2.0, cex[1] + 2.0)),
             "drain": (3, (middle - 3.0, top_edge - 1.5, middle + 3.0, top_edge))}
    for net in ("ibias", "bias_on", "bias_onb", "fc_on", "fc_onb", "clamp_on"):
        ports[net] = (4, (1.0, trunks[net][0], 2.0, trunks[net][1]))
    for net, (level, where) in ports.items():
        label(cell, level, net, *where)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: golrin_core.py OUT.gds")
    library = gdstk.Library("golrin", unit=1e-6, precision=1e-9)
    top = library.new_cell("golrin_core")
    wiring(top, library)

    # lower left corner to the origin
    (x0, y0), _ = top.bounding_box()
    for polygon in top.polygons:
        polygon.translate(-x0, -y0)
    for element in top.references + top.labels:
        element.origin = (element.origin[0] - x0, element.origin[1] - y0)
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(sys.argv[1])


if __name__ == "__main__":
    main()
