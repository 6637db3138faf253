# ----------------------------------------------------------------------------
# cmfb.py  Layout of the common-mode sense and error amplifier
# ----------------------------------------------------------------------------
"""Usage: python layout/cmfb.py [DEVICES.gds] [OUT.gds]

Places the kit device cells of build/gds/devices.gds (made by
layout/devices.py) and wires them. Resistor row on top, error pair and tail
below it, the diodes along the bottom edge with ctl leaving on the left.
Dimensions are in um.
"""
import sys

import gdstk

from draw import (CONT, METAL1, METAL2, METAL3, NWELL, POLY, hline, label, mos, place, read_devices, rect, strip_via,
                  via, vline, wire, write)

# ---------------------------------------------------------------- floorplan
STRIP_PITCH = 2.0        # strip k of the resistor row is centred at x = 2k
ROW_Y       = 22.0       # bottom of every strip
PAIR_X      = 9.0        # error pair centred under the averaging strips
PAIR_Y      = 7.5
PAIR_PITCH  = 2.6
TAIL_X      = 20.47      # puts the tail drain under the tcm line
DIODE_X     = -1.84
DIODE_PITCH = 5.0
TAP_Y       = 2.25       # ptap row between the diodes and the wells
WELL_Y      = 4.9        # ntap rows of both wells
LEFT_TIE    = -2.0       # ptap columns beside the row
RIGHT_TIE   = 28.0
LEFT_EDGE   = -2.8       # ports are labelled at the cell edges
RIGHT_EDGE  = 28.8
CM_Y        = 20.2       # cm jogs over to the gate line of the pair
VREF_X      = 0.5        # vref drops to Metal2 clear of the left tie column

# vertical lines on Metal3
SA_X        = 22.0       # under xdga
TCM_X       = 23.0
SB_X        = 24.0       # under xdgb
CTL_X       = 8.0
RDIO_X      = 10.75

# Metal2 buses across the error pair, above PAIR_Y
BUS = {"sb": 1.5, "rdio": 3.5, "ctl": 6.5, "sa": 8.5}


# ---------------------------------------------------------------- resistor row
# Averaging pair A B B A A B B A between two dummies, then the degeneration
# pair between its own dummies. Every chain enters at a bottom head, so that
# out_p, out_n and cm all leave towards the error pair.
AVERAGE = "dummy xra1 xrb1 xrb2 xra2 xra3 xrb3 xrb4 xra4 dummy".split()
DEGEN   = "dummy xdga xdgb dummy".split()
ROW     = [(name, 48.0) for name in AVERAGE] + [(name, 38.0) for name in DEGEN]


def head(index, end):
    x = index * STRIP_PITCH
    return x, (ROW_Y + ROW[index][1] + 0.28 if end == "top" else ROW_Y - 0.28)


def strip(name):
    return [entry[0] for entry in ROW].index(name)


def link(cell, first, second, end):
    """Series link on Metal1, on a track beyond the heads if other heads lie between."""
    (xa, y), (xb, _) = head(first, end), head(second, end)
    if abs(first - second) == 1:
        hline(cell, METAL1, xa, xb, y)
        return
    track = y + 0.8 if end == "top" else y - 0.8
    wire(cell, METAL1, (xa, y), (xa, track), (xb, track), (xb, y))


def resistor_row(cell, devices):
    for index, (_, length) in enumerate(ROW):
        place(cell, devices["cmfb_average" if length == 48.0 else "cmfb_degen"],
              index * STRIP_PITCH - 0.25, ROW_Y)

    # series chains
    for chain in ("xra1 xra2 xra3 xra4", "xrb1 xrb2 xrb3 xrb4"):
        names = [strip(name) for name in chain.split()]
        for step, (first, second) in enumerate(zip(names, names[1:])):
            link(cell, first, second, "bottom" if step % 2 else "top")

    # cm join between the two chain ends
    (xb, y), (xa, _) = head(strip("xrb4"), "bottom"), head(strip("xra4"), "bottom")
    hline(cell, METAL1, xb, xa, y)
    middle, gate = (xa + xb) / 2, PAIR_X + 1.5 * PAIR_PITCH
    wire(cell, METAL1, (middle, y), (middle, CM_Y), (gate, CM_Y), (gate, PAIR_Y + 10.75))

    # inputs out to the left edge on Metal2
    x, y = head(strip("xra1"), "bottom")
    via(cell, x, y, 0, 1)
    hline(cell, METAL2, LEFT_EDGE, x, y)
    label(cell, "out_p", METAL2, LEFT_EDGE, y)
    x, y = head(strip("xrb1"), "bottom")
    via(cell, x, y, 0, 1)
    wire(cell, METAL2, (x, y), (x, y - 0.82), (LEFT_EDGE, y - 0.82))
    label(cell, "out_n", METAL2, LEFT_EDGE, y - 0.82)

    # degeneration: sa and sb at the bottom, tcm joined at the top
    for name in ("xdga", "xdgb"):
        via(cell, *head(strip(name), "bottom"), 0, 2)
    (xa, y), (xb, _) = head(strip("xdga"), "top"), head(strip("xdgb"), "top")
    hline(cell, METAL1, xa, xb, y)
    via(cell, TCM_X, y, 0, 2)
    vline(cell, METAL3, TCM_X, y, PAIR_Y - 0.8)

    # dummies, both ends on vss
    for end in ("top", "bottom"):
        x, y = head(0, end)
        hline(cell, METAL1, LEFT_TIE, x, y)
        x, y = head(len(ROW) - 1, end)
        hline(cell, METAL1, x, RIGHT_TIE, y)

    # The two dummies between the groups meet a line in the gap between them,
    # which runs down and on below the degeneration heads to the right tie.
    gap = STRIP_PITCH * (len(AVERAGE) - 0.5)
    for index in (len(AVERAGE) - 1, len(AVERAGE)):
        for end in ("top", "bottom"):
            x, y = head(index, end)
            hline(cell, METAL1, x, gap, y)
    top, below = head(len(AVERAGE) - 1, "top")[1], ROW_Y - 1.08
    wire(cell, METAL1, (gap, top), (gap, below), (RIGHT_TIE, below))


# ---------------------------------------------------------------- error pair
def error_pair(cell, devices):
    """D A B B A D single fingers (A = xsa, B = xsb) in one n-well on tcm, gates above."""
    order = "DABBAD"
    left = [PAIR_X + (k - 2.5) * PAIR_PITCH - 0.84 for k in range(6)]
    y = PAIR_Y
    for x, kind in zip(left, order):
        place(cell, devices["cmfb_pair"], x, y)
        source, drain, gate = x + 0.15, x + 1.53, x + 0.84

        # gate contacts, A below B
        bar = y + 11.75 if kind == "B" else y + 10.75
        rect(cell, POLY, x + 0.34, y + 10, x + 1.34, bar + 0.2)
        rect(cell, CONT, gate - 0.08, bar - 0.08, gate + 0.08, bar + 0.08)

        # dummies strapped to tcm
        if kind == "D":
            rect(cell, METAL1, source - 0.08, y + 9.8, drain + 0.08, y + 10.88)
            for x_strip in (source, drain):
                rect(cell, METAL1, x_strip - 0.08, y - 0.8, x_strip + 0.08, y)
            continue

        nets = ("sa", "ctl") if kind == "A" else ("sb", "rdio")
        for x_strip, net in zip((source, drain), nets):
            strip_via(cell, x_strip, y + BUS[net])

    # gate lines, cm below vref
    hline(cell, METAL1, left[1] + 0.84, left[4] + 0.84, y + 10.75, 0.26)
    hline(cell, METAL1, VREF_X, left[3] + 0.84, y + 11.75, 0.26)
    via(cell, VREF_X, y + 11.75, 0, 1)
    hline(cell, METAL2, LEFT_EDGE, VREF_X, y + 11.75)
    label(cell, "vref", METAL2, LEFT_EDGE, y + 11.75)

    # buses: sa and sb on to the degeneration, ctl and rdio down to the diodes
    hline(cell, METAL2, left[1] + 0.15, SA_X, y + BUS["sa"])
    via(cell, SA_X, y + BUS["sa"], 1, 2)
    vline(cell, METAL3, SA_X, y + BUS["sa"], ROW_Y - 0.28)
    hline(cell, METAL2, left[2] + 0.15, SB_X, y + BUS["sb"])
    via(cell, SB_X, y + BUS["sb"], 1, 2)
    vline(cell, METAL3, SB_X, y + BUS["sb"], ROW_Y - 0.28)
    hline(cell, METAL2, left[1] + 1.53, left[4] + 1.53, y + BUS["ctl"])
    hline(cell, METAL2, left[2] + 1.53, left[3] + 1.53, y + BUS["rdio"])
    for x, net in ((CTL_X, "ctl"), (RDIO_X, "rdio")):
        via(cell, x, y + BUS[net], 1, 2)

    # tcm plate, well and tap
    place(cell, devices["cmfb_well_pair"], left[0] + 0.5, WELL_Y)
    rect(cell, METAL1, left[0] + 0.07, WELL_Y + 0.9, left[5] + 1.61, y - 0.6)
    rect(cell, NWELL, left[0] - 0.5, WELL_Y - 0.5, left[5] + 2.18, y + 10.5)
    via(cell, left[5] + 1.3, y - 0.8, 0, 1)
    hline(cell, METAL2, left[5] + 1.3, TCM_X, y - 0.8)
    via(cell, TCM_X, y - 0.8, 1, 2)


# ---------------------------------------------------------------- tail
def tail(cell, devices):
    """xtail in its own n-well on vdd, drain up to the tcm line."""
    y = PAIR_Y
    source, _, gate = mos(cell, devices["cmfb_tail"], TAIL_X, y, 1, 2.0, True, y + 5.0)
    via(cell, TCM_X, y + 5.0, 0, 2)

    # gate out to the right edge
    hline(cell, METAL1, gate[0] - 0.5, gate[0] + 0.5, gate[2], 0.26)
    via(cell, gate[0], gate[2], 0, 1)
    hline(cell, METAL2, gate[0], RIGHT_EDGE, gate[2])
    label(cell, "pbias", METAL2, RIGHT_EDGE, gate[2])

    # well and its tap on vdd
    place(cell, devices["cmfb_well_tail"], TAIL_X + 0.24, WELL_Y)
    rect(cell, METAL1, TAIL_X + 0.07, WELL_Y + 0.5, TAIL_X + 1.5, source[2])
    rect(cell, NWELL, TAIL_X - 0.5, WELL_Y - 0.5, TAIL_X + 3.18, y + 10.5)
    via(cell, TAIL_X + 1.0, WELL_Y + 0.5, 0, 1)
    hline(cell, METAL2, TAIL_X + 1.0, RIGHT_EDGE, WELL_Y + 0.5)
    label(cell, "vdd", METAL2, RIGHT_EDGE, WELL_Y + 0.5)


# ---------------------------------------------------------------- diodes
def diodes(cell, devices):
    """D A B B A D single fingers (A = xdc, B = xdr), gate to drain below the row."""
    order = "DABBAD"
    left = [DIODE_X + DIODE_PITCH * k for k in range(6)]
    for x, kind in zip(left, order):
        place(cell, devices["cmfb_diode"], x, 0.0)
        source, drain, gate = x + 0.15, x + 4.53, x + 2.34

        # sources, and the dummies' drains, up to the ptap row
        rect(cell, METAL1, source - 0.08, 1.25, source + 0.08, TAP_Y + 0.4)
        bar = -1.75 if kind == "B" else -0.75
        rect(cell, POLY, x + 0.34, 0.0, x + 4.34, bar - 0.2)
        rect(cell, CONT, gate - 0.08, bar - 0.08, gate + 0.08, bar + 0.08)
        if kind == "D":
            rect(cell, METAL1, drain - 0.08, 1.25, drain + 0.08, TAP_Y + 0.4)
            rect(cell, METAL1, source - 0.08, 0.2, drain + 0.08, -0.88)
            continue

        # drain to gate
        rect(cell, METAL1, drain - 0.08, bar, drain + 0.08, 0.2)
        hline(cell, METAL1, gate, drain, bar, 0.26)
        via(cell, gate, bar, 0, 1)

    # ctl leaves on the left edge, rdio stays inside
    hline(cell, METAL2, LEFT_EDGE, left[4] + 2.34, -0.75)
    hline(cell, METAL2, left[2] + 2.34, left[3] + 2.34, -1.75)
    label(cell, "ctl", METAL2, LEFT_EDGE, -0.75)
    for x, y in ((CTL_X, -0.75), (RDIO_X, -1.75)):
        via(cell, x, y, 1, 2)
    vline(cell, METAL3, CTL_X, -0.75, PAIR_Y + BUS["ctl"])
    vline(cell, METAL3, RDIO_X, -1.75, PAIR_Y + BUS["rdio"])


# ---------------------------------------------------------------- substrate ties
def ties(cell, devices):
    place(cell, devices["cmfb_tap_row"], LEFT_TIE - 0.39, TAP_Y)
    place(cell, devices["cmfb_tap_left"], LEFT_TIE - 0.39, TAP_Y + 1.25)
    place(cell, devices["cmfb_tap_right"], RIGHT_TIE - 0.39, TAP_Y + 1.25)
    for x in (LEFT_TIE, RIGHT_TIE):
        vline(cell, METAL1, x, TAP_Y + 0.39, TAP_Y + 1.64, 0.6)
    label(cell, "vss", METAL1, 13.0, TAP_Y + 0.39)


# ---------------------------------------------------------------- top
def build(devices_path, out_path):
    devices = read_devices(devices_path)
    cmfb = gdstk.Cell("cmfb")
    resistor_row(cmfb, devices)
    error_pair(cmfb, devices)
    tail(cmfb, devices)
    diodes(cmfb, devices)
    ties(cmfb, devices)

    # nbias reaches no device, so it is a labelled stub only
    hline(cmfb, METAL2, RIGHT_EDGE - 2.0, RIGHT_EDGE, PAIR_Y + 9.5)
    label(cmfb, "nbias", METAL2, RIGHT_EDGE, PAIR_Y + 9.5)

    write(cmfb, out_path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/devices.gds",
          sys.argv[2] if len(sys.argv) > 2 else "build/gds/cmfb.gds")
