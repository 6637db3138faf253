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

import gdstk

from draw import (CONT, METAL1, METAL2, METAL3, NWELL, POLY, VIA1, WIRE, hline, label, mos, place, rect, strip_via, via,
                  vline, wire, write)

# ---------------------------------------------------------------- floorplan
STRIP_PITCH = 2.0        # both resistor rows
RPPD_TIE    = 23.0       # substrate tie columns beside the rows
RHIGH_TIE   = 15.0
IN_Y        = 147.5      # inverter input line
SWITCH_AT   = (-4.5, 150.4)   # lit range switch, inner bottom corner of its active
NMOS_AT     = (-31.5, 136.0)
PINV_AT     = (-22.5, 149.0)
HEAD_AT     = (-26.74, 164.5)
OUTER_X     = -33.3      # inverter's vertical M3 column
PAIR_Y      = -18.5
PAIR_PITCH  = 2.6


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
# Strips from left to right, by schematic instance. RF keeps A B B A with lit
# outside; each RF2 strip sits between a lit and a dark RF strip, so that both
# sides see the same shortened neighbours.
RHIGH_ROW = "xhx1 xhl1 xhd4 xhd3 xgl1 xhl2 xhl3 xgd1 xhd2 xhd1 xhl4 xhx2".split()
RPPD_ROW  = ("xpx1 xpl8 xpd1 xpd2 xpl7 xpl6 xgl3 xpd3 xpd4 xgd2 xpl5 "
             "xpl4 xgd3 xpd5 xpd6 xgl2 xpl3 xpl2 xpd7 xpd8 xpl1 xpx2").split()
ROWS = {
    #         strips     bottom  RF length  RF2 length  head height
    "rhigh": (RHIGH_ROW, 92.0,   53.5,      30.53,      0.26),
    "rppd":  (RPPD_ROW,  0.0,    83.0,      47.31,      0.3),
}


def head(name, end):
    """Row, x and y of a strip's top or bottom contact head; RF2 strips are flush with the row top."""
    for row, (strips, bottom, length, short, _) in ROWS.items():
        if name in strips:
            x = (strips.index(name) - (len(strips) - 1) / 2) * STRIP_PITCH
            top = bottom + length + 0.28
            if end == "top":
                return row, x, top
            return row, x, top - 0.56 - (short if name.startswith("xg") else length)
    raise KeyError(name)


def link(cell, first, second, end):
    """Series link between two strip ends, on a track beyond the heads if other heads lie between."""
    row, xa, y = head(first, end)
    _, xb, _ = head(second, end)
    strips, height = ROWS[row][0], ROWS[row][4]
    low, high = sorted((strips.index(first), strips.index(second)))
    left, right = sorted((xa, xb))
    if all(abs(head(name, end)[2] - y) > 0.01 for name in strips[low + 1:high]):
        rect(cell, METAL1, left - 0.23, y - height / 2, right + 0.23, y + height / 2)
        return
    track = y + 0.8 if end == "top" else y - 0.8
    wire(cell, METAL1, (xa, y), (xa, track), (xb, track), (xb, y))


def chain(cell, names):
    """A series chain, entered at the top of its first strip."""
    names = names.split()
    for step, (first, second) in enumerate(zip(names, names[1:])):
        link(cell, first, second, "top" if step % 2 else "bottom")


def feedback_array(cell, library):
    devices = {device.name: device for device in library.cells}
    for row, (strips, *_) in ROWS.items():
        for name in strips:
            _, x, y = head(name, "bottom")
            place(cell, devices["dev_" + row + ("2" if name.startswith("xg") else "")], x - 0.25, y + 0.28)

    # series chains
    chain(cell, "xhl1 xhl2 xhl3 xhl4")
    chain(cell, "xhd1 xhd2 xhd3 xhd4")
    chain(cell, "xpl1 xpl2 xpl3 xpl4 xpl5 xpl6 xpl7 xpl8")
    chain(cell, "xpd1 xpd2 xpd3 xpd4 xpd5 xpd6 xpd7 xpd8")
    chain(cell, "xgl2 xgl3")
    chain(cell, "xgd2 xgd3")

    # mid-links from the rhigh chain to the rppd chain on Metal2, round the rhigh row
    for start, turn, end in (("xhd4", -12.5, "xpd1"), ("xhl4", 12.5, "xpl1")):
        _, x0, y0 = head(start, "top")
        _, x1, y1 = head(end, "top")
        via(cell, x0, y0, 0, 1)
        wire(cell, METAL2, (x0, y0), (x0, 146.6), (turn, 146.6), (turn, 86.0), (x1, 86.0), (x1, y1))
        via(cell, x1, y1, 0, 1)

    # RF2 mid-links. They must cross each other, so both cross over on Metal3.
    for start, across, end in (("xgl1", 89.0, "xgl2"), ("xgd1", 87.6, "xgd2")):
        _, x0, y0 = head(start, "bottom")
        _, x1, y1 = head(end, "top")
        via(cell, x0, y0, 0, 1)
        vline(cell, METAL2, x0, y0, across)
        via(cell, x0, across, 1, 2)
        hline(cell, METAL3, x0, x1, across)
        via(cell, x1, across, 1, 2)
        vline(cell, METAL2, x1, across, y1)
        via(cell, x1, y1, 0, 1)

    # dummies at both row ends, both ends on vss
    for side in (-1, 1):
        for row, tie in (("rppd", RPPD_TIE), ("rhigh", RHIGH_TIE)):
            dummy = ROWS[row][0][0 if side < 0 else -1]
            for end in ("top", "bottom"):
                _, x, y = head(dummy, end)
                rect(cell, METAL1, x - side * 0.23, y - 0.13, side * tie, y + 0.13)


# ---------------------------------------------------------------- range switches
def switch(library):
    """Lit range switch in top-cell coordinates; the dark one is its mirror image.

    The device is turned a quarter so that its current runs along y, which the
    mirror image keeps. Drain below the gate, source above it.
    """
    cell = gdstk.Cell("switch")
    devices = {device.name: device for device in library.cells}
    x, y = SWITCH_AT
    cell.add(gdstk.Reference(devices["dev_switch"], (x, y), rotation=math.pi / 2))
    drain_y, gate_y, source_y = y + 0.15, y + 0.59, y + 1.03

    # gate contact beyond the inner end, for the shared rng_on line
    rect(cell, POLY, x, gate_y - 0.25, x + 0.9, gate_y + 0.25)
    rect(cell, CONT, x + 0.67, gate_y - 0.08, x + 0.83, gate_y + 0.08)
    rect(cell, METAL1, x + 0.62, gate_y - 0.13, x + 0.88, gate_y + 0.13)

    # drain to the top of the rhigh RF2 strip on Metal2
    _, strip, top = head("xgl1", "top")
    rect(cell, METAL1, x - 2.145, drain_y - 0.105, x - 1.855, drain_y + 0.105)
    rect(cell, VIA1, x - 2.095, drain_y - 0.095, x - 1.905, drain_y + 0.095)
    wire(cell, METAL2, (x - 2.0, drain_y), (strip, drain_y), (strip, top))
    via(cell, strip, top, 0, 1)

    # source round the outer end, down to the input line
    wire(cell, METAL1, (x - 4.0, source_y), (x - 4.5, source_y), (x - 4.5, IN_Y), width=0.2)
    return cell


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

        strip_via(cell, drain, y + 6.5 if kind == "A" else y + 3.5)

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
        place(cell, devices["tap_array"], -RPPD_TIE - 0.39, y)
    for side in (-1, 1):
        place(cell, devices["tap_side_low"], side * RPPD_TIE - 0.39, -3.5)
        place(cell, devices["tap_side_high"], side * RHIGH_TIE - 0.39, 88.3)
        wire(cell, METAL1, (side * RPPD_TIE, -22.6), (side * RPPD_TIE, 88.0),
             (side * RHIGH_TIE, 88.0), (side * RHIGH_TIE, 145.6))
        rect(cell, METAL1, side * 16.99, 134.09, side * RHIGH_TIE, 135.4)


# ---------------------------------------------------------------- top
def build(devices_path, out_path):
    library = gdstk.read_gds(devices_path)
    core = gdstk.Cell("core")
    feedback_array(core, library)
    input_pair(core, library)
    ties(core, library)

    for half in (inverter(library), switch(library)):
        core.add(gdstk.Reference(half))
        core.add(gdstk.Reference(half, rotation=math.pi, x_reflection=True))

    # inputs into the first rhigh strip of each side; lit takes a jog to match lengths
    _, x, top = head("xhl1", "top")
    wire(core, METAL1, (x, top), (x, IN_Y), (-10.0, IN_Y), (-10.0, IN_Y + 1.0),
         (-11.0, IN_Y + 1.0), (-11.0, IN_Y), (-17.05, IN_Y))
    _, x, top = head("xhd1", "top")
    wire(core, METAL1, (x, top), (x, IN_Y), (17.05, IN_Y))

    # feedback outputs on Metal3 from the RF2 strip past the RF chain's end, both 26 um long
    for chain_end, strip, end in (("xpl8", "xgl3", -35.0), ("xpd8", "xgd3", 29.0)):
        for name in (chain_end, strip):
            _, x, y = head(name, "top")
            via(core, x, y, 0, 2)
        hline(core, METAL3, x, end, y)

    # range switch gates. The join runs 3 um above the gates, clear of the
    # dark rhigh link below them, so that rng_on couples to both sides alike.
    gate_y, rng_y = SWITCH_AT[1] + 0.59, SWITCH_AT[1] + 3.0
    x = SWITCH_AT[0] + 0.75
    wire(core, METAL1, (x, gate_y), (x, rng_y), (-x, rng_y), (-x, gate_y), width=0.26)

    # shared lines
    hline(core, METAL2, -16.75, 16.75, HEAD_AT[1] - 0.75)
    rect(core, METAL2, -27.24, HEAD_AT[1] + 11.6, 27.24, HEAD_AT[1] + 12.6)

    # ports
    label(core, "in_lit", METAL1, -14.0, IN_Y)
    label(core, "in_dark", METAL1, 14.0, IN_Y)
    label(core, "tia_lit", METAL3, OUTER_X, IN_Y)
    label(core, "tia_dark", METAL3, -OUTER_X, IN_Y)
    label(core, "rf_lit", METAL3, -34.5, head("xpl8", "top")[2])
    label(core, "rf_dark", METAL3, 28.5, head("xpd8", "top")[2])
    label(core, "rng_on", METAL1, 0.0, rng_y)
    label(core, "pbias", METAL2, 0.0, HEAD_AT[1] - 0.75)
    label(core, "vdd", METAL2, 0.0, HEAD_AT[1] + 12.1)
    label(core, "vss", METAL1, 0.0, -4.39)

    write(core, out_path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/devices.gds",
          sys.argv[2] if len(sys.argv) > 2 else "build/gds/core.gds")
