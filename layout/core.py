# ----------------------------------------------------------------------------
# core.py  Layout of the matched TIA core
# ----------------------------------------------------------------------------
"""Usage: python layout/core.py [DEVICES.gds] [OUT.gds]

Places the kit device cells of build/gds/devices.gds (made by
layout/devices.py) and wires them. Lit side on the left, dark side on the
right, mirror-symmetric about x = 0. Dimensions are in um.
"""
import math
import sys
from pathlib import Path

import gdstk

# ---------------------------------------------------------------- layers
ACTIV   = (1, 0)
POLY    = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
METAL2  = (10, 0)
METAL3  = (30, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
NWELL   = (31, 0)
METALS  = [METAL1, METAL2, METAL3]
VIAS    = [VIA1, VIA2]
LABEL   = 25

# ---------------------------------------------------------------- floorplan
STRIP_PITCH = 2.0        # both resistor rows
RPPD_Y      = 0.0        # rppd row, 18 strips
RHIGH_Y     = 92.0       # rhigh row, 10 strips
RPPD_HEAD   = (83.13, 83.43, -0.43, -0.13)     # top and bottom contact heads
RHIGH_HEAD  = (145.65, 145.91, 91.59, 91.85)
IN_Y        = 147.5      # inverter input line
NMOS_AT     = (-31.5, 136.0)
PINV_AT     = (-22.5, 149.0)
HEAD_AT     = (-26.74, 164.5)
OUTER_X     = -33.3      # inverter's vertical M3 column
PAIR_Y      = -18.5
PAIR_PITCH  = 2.6
WIRE        = 0.3


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def hline(cell, layer, x0, x1, y, width=WIRE):
    rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(cell, layer, x, y0, y1, width=WIRE):
    rect(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def via(cell, x, y, low, high):
    """Stacked vias from metal index low to high, with pads that meet the minimum area."""
    for level in range(low, high):
        rect(cell, VIAS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        half = 0.145 if level in (low, high) else 0.2
        rect(cell, METALS[level], x - half, y - half, x + half, y + half)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=LABEL))


def place(cell, device, x, y):
    cell.add(gdstk.Reference(device, (x, y)))


# ---------------------------------------------------------------- transistors
def mos(cell, device, x, y, fingers, length, gate_up, drain_y):
    """Place a multi-finger MOS and wire it: sources to a bus, drains to an M2 bus, gates to a poly bar.

    Returns the source bus, drain bus and gate bar as (x0, x1, y) centre lines.
    """
    place(cell, device, x, y)
    pitch = length + 0.38
    strips = [x + 0.15 + pitch * k for k in range(fingers + 1)]
    gates = [x + 0.34 + length / 2 + pitch * k for k in range(fingers)]

    # sources
    sign = -1 if gate_up else 1
    edge = y if gate_up else y + 10
    source_y = edge + sign * 0.8
    for strip in strips[::2]:
        rect(cell, METAL1, strip - 0.08, edge, strip + 0.08, source_y)
    rect(cell, METAL1, strips[0] - 0.08, source_y - 0.2, strips[-1] + 0.08, source_y + 0.2)

    # drains
    for strip in strips[1::2]:
        rect(cell, METAL1, strip - 0.105, drain_y - 0.145, strip + 0.105, drain_y + 0.145)
        rect(cell, VIA1, strip - 0.095, drain_y - 0.095, strip + 0.095, drain_y + 0.095)

    # gates
    edge = y + 10 if gate_up else y
    bar_y = edge - sign * 0.75
    for gate in gates:
        rect(cell, POLY, gate - length / 2, edge, gate + length / 2, bar_y)
        rect(cell, CONT, gate - 0.08, bar_y - 0.08, gate + 0.08, bar_y + 0.08)
    rect(cell, POLY, gates[0] - length / 2, bar_y - 0.2, gates[-1] + length / 2, bar_y + 0.2)
    return (strips[0], strips[-1], source_y), (strips[1], strips[-2], drain_y), (gates[0], gates[-1], bar_y)


def inverter(library):
    """Lit inverter in top-cell coordinates; the dark one is its mirror image."""
    cell = gdstk.Cell("inverter")
    devices = {device.name: device for device in library.cells}

    # NMOS, sources on vss below, gate bar above
    x, y = NMOS_AT
    _, drain, gate = mos(cell, devices["dev_ninv"], x, y, 6, 2.0, True, y + 5)
    place(cell, devices["tap_ninv"], x, y - 2.0)
    rect(cell, METAL1, x + 0.07, y - 1.91, x + 14.51, y - 0.6)
    hline(cell, METAL2, OUTER_X, drain[1], drain[2])
    via(cell, OUTER_X, drain[2], 1, 2)
    hline(cell, METAL1, gate[0], -17.05, gate[2], 0.26)
    n_drain = drain[2]

    # inverter PMOS in its own well on head
    x, y = PINV_AT
    source, drain, gate = mos(cell, devices["dev_pinv"], x, y, 6, 0.5, False, y + 5)
    place(cell, devices["well_pinv"], x, y + 11.6)
    rect(cell, METAL1, x + 0.07, source[2] - 0.2, x + 5.51, y + 11.7)
    rect(cell, NWELL, x - 0.5, y - 0.5, x + 6.08, y + 13.1)
    hline(cell, METAL2, OUTER_X, drain[1], drain[2])
    via(cell, OUTER_X, drain[2], 1, 2)
    hline(cell, METAL1, gate[0], -17.05, gate[2], 0.26)
    vline(cell, METAL3, OUTER_X, n_drain, drain[2])
    hline(cell, METAL1, OUTER_X, source[0], source[2], 0.4)
    via(cell, OUTER_X, source[2], 0, 2)
    head_low = source[2]

    # input join between the two gate bars
    vline(cell, METAL1, -17.05, IN_Y - 0.88, IN_Y + 0.88)

    # head PMOS in the vdd well
    x, y = HEAD_AT
    source, drain, gate = mos(cell, devices["dev_head"], x, y, 4, 2.0, False, y + 5)
    place(cell, devices["well_head"], x, y + 11.6)
    rect(cell, METAL1, x + 0.07, source[2] - 0.2, x + 9.75, y + 11.7)
    rect(cell, NWELL, x - 0.5, y - 0.4, x + 10.32, y + 13.1)
    hline(cell, METAL2, OUTER_X, drain[1], drain[2])
    via(cell, OUTER_X, drain[2], 1, 2)
    vline(cell, METAL3, OUTER_X, head_low, drain[2])
    hline(cell, METAL1, gate[0], -16.75, gate[2], 0.26)
    via(cell, -16.75, gate[2], 0, 1)
    for k in range(9):
        via(cell, x + 0.6 + 1.07 * k, y + 12.1, 0, 1)
    return cell


# ---------------------------------------------------------------- feedback array
def heads(row):
    top0, top1, bottom0, bottom1 = RPPD_HEAD if row == "rppd" else RHIGH_HEAD
    return (top0 + top1) / 2, (bottom0 + bottom1) / 2


def strip_x(row, strip):
    count = 18 if row == "rppd" else 10
    return (strip - (count - 1) / 2) * STRIP_PITCH


def link(cell, row, a, b, end, outer):
    """Series link between the ends of two strips; outer links run on a track beyond the heads."""
    top, bottom = heads(row)
    y = top if end == "top" else bottom
    xa, xb = strip_x(row, a), strip_x(row, b)
    if not outer:
        height = 0.3 if row == "rppd" else 0.26
        rect(cell, METAL1, xa - 0.23, y - height / 2, xb + 0.23, y + height / 2)
        return
    track = y + 0.8 if end == "top" else y - 0.8
    vline(cell, METAL1, xa, y, track)
    vline(cell, METAL1, xb, y, track)
    hline(cell, METAL1, xa, xb, track)


def feedback_array(cell, library):
    devices = {device.name: device for device in library.cells}
    for strip in range(18):
        place(cell, devices["dev_rppd"], strip_x("rppd", strip) - 0.25, RPPD_Y)
    for strip in range(10):
        place(cell, devices["dev_rhigh"], strip_x("rhigh", strip) - 0.25, RHIGH_Y)

    # rhigh chains: lit 1-4-5-8, dark 7-6-3-2
    link(cell, "rhigh", 1, 4, "bottom", True)
    link(cell, "rhigh", 4, 5, "top", False)
    link(cell, "rhigh", 5, 8, "bottom", True)
    link(cell, "rhigh", 2, 3, "bottom", False)
    link(cell, "rhigh", 3, 6, "top", True)
    link(cell, "rhigh", 6, 7, "bottom", False)

    # rppd chains: lit 16 down to 1, dark 2 up to 15
    for first in (1, 5, 9, 13):
        link(cell, "rppd", first, first + 3, "bottom", True)
    for first in (4, 8, 12):
        link(cell, "rppd", first, first + 1, "top", False)
    for first in (2, 6, 10, 14):
        link(cell, "rppd", first, first + 1, "bottom", False)
    for first in (3, 7, 11):
        link(cell, "rppd", first, first + 3, "top", True)

    # mid-links from the rhigh chain to the rppd chain on Metal2
    for start, turn, end in ((-5.0, -11.0, -13.0), (7.0, 11.0, 15.0)):
        top = heads("rhigh")[0]
        via(cell, start, top, 0, 1)
        vline(cell, METAL2, start, top, 146.6)
        hline(cell, METAL2, start, turn, 146.6)
        vline(cell, METAL2, turn, 146.6, 86.0)
        hline(cell, METAL2, turn, end, 86.0)
        vline(cell, METAL2, end, 86.0, heads("rppd")[0])
        via(cell, end, heads("rppd")[0], 0, 1)

    # dummies at both row ends, both ends on vss
    for side in (-1, 1):
        for row, strip, tie in (("rppd", 0, 19.0), ("rhigh", 0, 13.0)):
            x = side * abs(strip_x(row, strip))
            for y in heads(row):
                rect(cell, METAL1, x - side * 0.23, y - 0.13, side * tie, y + 0.13)


# ---------------------------------------------------------------- input pair
def input_pair(cell, library):
    devices = {device.name: device for device in library.cells}
    order = "DABBAABBAD"
    left = [(k - 4.5) * PAIR_PITCH - 0.84 for k in range(10)]
    y = PAIR_Y
    for x, kind in zip(left, order):
        place(cell, devices["dev_pair"], x, y)
        source, drain, gate = x + 0.15, x + 1.53, x + 0.84

        # source, and a dummy's drain, up to the tail bus
        rect(cell, METAL1, source - 0.08, y + 10, source + 0.08, y + 10.8)
        if kind == "D":
            rect(cell, METAL1, drain - 0.08, y + 10, drain + 0.08, y + 10.8)

        # gate contact: A on the upper row, B and the dummies' ties on their own rows
        bar = y - 1.75 if kind == "B" else y - 0.75
        rect(cell, POLY, x + 0.34, y, x + 1.34, bar - 0.2)
        rect(cell, CONT, gate - 0.08, bar - 0.08, gate + 0.08, bar + 0.08)
        if kind == "D":
            rect(cell, METAL1, source - 0.08, y + 0.2, drain + 0.08, y - 0.88)
            continue

        drain_y = y + 6.5 if kind == "A" else y + 3.5
        rect(cell, METAL1, drain - 0.105, drain_y - 0.145, drain + 0.105, drain_y + 0.145)
        rect(cell, VIA1, drain - 0.095, drain_y - 0.095, drain + 0.095, drain_y + 0.095)

    # buses
    first_a, last_a = left[1] + 0.84, left[8] + 0.84
    first_b, last_b = left[2] + 0.84, left[7] + 0.84
    hline(cell, METAL1, first_a, last_a, y - 0.75, 0.26)
    hline(cell, METAL1, first_b, last_b, y - 1.75, 0.26)
    hline(cell, METAL2, left[1] + 1.53, left[8] + 1.53, y + 6.5)
    hline(cell, METAL2, left[2] + 1.53, left[7] + 1.53, y + 3.5)
    rect(cell, METAL1, left[0] + 0.07, y + 10.6, left[9] + 1.61, y + 11.0)

    # n-well on tail, with its tap joined to the tail bus
    place(cell, devices["well_pair"], -12.0, y + 11.6)
    rect(cell, METAL1, -11.8, y + 10.6, 11.8, y + 11.7)
    rect(cell, NWELL, left[0] - 0.5, y - 0.5, left[9] + 1.68 + 0.5, y + 13.1)

    label(cell, "sum_p", METAL1, 0.0, y - 0.75)
    label(cell, "sum_n", METAL1, 0.0, y - 1.75)
    label(cell, "d_n", METAL2, 0.0, y + 6.5)
    label(cell, "d_p", METAL2, 0.0, y + 3.5)
    label(cell, "tail", METAL1, 0.0, y + 10.8)


# ---------------------------------------------------------------- substrate ties
def ties(cell, library):
    devices = {device.name: device for device in library.cells}
    for y in (-4.78, -23.0):
        place(cell, devices["tap_array"], -19.39, y)
    for side in (-1, 1):
        place(cell, devices["tap_side_low"], side * 19.0 - 0.39, -3.5)
        place(cell, devices["tap_side_high"], side * 13.0 - 0.39, 88.3)
        vline(cell, METAL1, side * 19.0, -22.6, -4.4)
        vline(cell, METAL1, side * 19.0, -4.4, 88.0)
        hline(cell, METAL1, side * 19.0, side * 13.0, 88.0)
        vline(cell, METAL1, side * 13.0, 88.0, 145.6)
        rect(cell, METAL1, side * 16.99, 134.09, side * 13.0, 135.4)


# ---------------------------------------------------------------- top
def build(devices_path, out_path):
    library = gdstk.read_gds(devices_path)
    core = gdstk.Cell("core")
    feedback_array(core, library)
    input_pair(core, library)
    ties(core, library)

    half = inverter(library)
    core.add(gdstk.Reference(half))
    core.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))

    # inputs into the first rhigh strip of each side; lit takes a jog to match lengths
    top = heads("rhigh")[0]
    vline(core, METAL1, -7.0, top, IN_Y)
    hline(core, METAL1, -17.05, -11.0, IN_Y)
    vline(core, METAL1, -11.0, IN_Y, IN_Y + 1.0)
    hline(core, METAL1, -11.0, -10.0, IN_Y + 1.0)
    vline(core, METAL1, -10.0, IN_Y, IN_Y + 1.0)
    hline(core, METAL1, -10.0, -7.0, IN_Y)
    vline(core, METAL1, 5.0, top, IN_Y)
    hline(core, METAL1, 5.0, 17.05, IN_Y)

    # feedback outputs on Metal3, both 20 um long
    for strip, end in ((1, -35.0), (15, 33.0)):
        x = strip_x("rppd", strip)
        via(core, x, heads("rppd")[0], 0, 2)
        hline(core, METAL3, x, end, heads("rppd")[0])

    # shared lines
    hline(core, METAL2, -16.75, 16.75, HEAD_AT[1] - 0.75)
    rect(core, METAL2, -27.24, HEAD_AT[1] + 11.6, 27.24, HEAD_AT[1] + 12.6)

    # ports
    label(core, "in_lit", METAL1, -14.0, IN_Y)
    label(core, "in_dark", METAL1, 14.0, IN_Y)
    label(core, "tia_lit", METAL3, OUTER_X, IN_Y)
    label(core, "tia_dark", METAL3, -OUTER_X, IN_Y)
    label(core, "rf_lit", METAL3, -34.5, heads("rppd")[0])
    label(core, "rf_dark", METAL3, 32.5, heads("rppd")[0])
    label(core, "pbias", METAL2, 0.0, HEAD_AT[1] - 0.75)
    label(core, "vdd", METAL2, 0.0, HEAD_AT[1] + 12.1)
    label(core, "vss", METAL1, 0.0, -4.39)

    out = gdstk.Library("core", unit=1e-6, precision=1e-9)
    out.add(core, *core.dependencies(True))
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(out_path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/devices.gds",
          sys.argv[2] if len(sys.argv) > 2 else "build/gds/core.gds")
