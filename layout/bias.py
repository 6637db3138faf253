# ----------------------------------------------------------------------------
# bias.py  Layout of the beta-multiplier bias generator
# ----------------------------------------------------------------------------
"""Usage: python layout/bias.py [DEVICES.gds] [OUT.gds]

Places the kit device cells of build/gds/devices.gds (made by
layout/devices.py) and wires them. The pbias capacitor is on top, the PMOS
well below it, then the NMOS row, the source resistor and the nbias
capacitor. pbias, vdd and vss leave on the left, the rest on the right.
Dimensions are in um.
"""
import math
import sys

import gdstk

from draw import (CONT, METAL1, METAL2, METAL3, METAL5, NWELL, POLY, hline, label, place, plate_tab, read_devices,
                  rect, strip_via, via, vline, write)


# ---------------------------------------------------------------- floorplan
N_PITCH     = 3.2        # single fingers of the NMOS row
P_PITCH     = 3.6        # PMOS pair, wide enough to keep the pSD apart (pSD.b)
N_Y         = 0.0        # bottom of the NMOS row
TAP_Y       = 3.0        # ptap row between the NMOS row and the well
P_Y         = 6.0        # bottom of the PMOS pair
WELL_TAP_Y  = 16.8       # ntap row
PULL_Y      = 18.8       # start-up pull-up along the top of the well
RES_Y       = -3.0       # top edge of the resistor body
LOW_TAP_Y   = -5.39      # ptap row under the resistor
CAP_TOP_Y   = 23.5       # xcp, pbias to vdd
CAP_LOW_Y   = -44.6      # xcn, nbias to vss
LEFT_EDGE   = -1.5
RIGHT_EDGE  = 40.0
VSS_X       = -0.9       # Metal1 column that joins both ptap rows
SRC_X       = -0.28      # src drops to the resistor head here
PLATE_X     = (1.0, 26.0)   # bottom-plate straps of both capacitors

# vertical lines on Metal3
PBIAS_X     = 7.0
NBIAS_X     = 22.0
SENSE_X     = 30.59      # over the pull-up's drain
PD_ON_X     = 32.5

# Metal2 buses over the NMOS row and over the PMOS pair
N_BUS = {"src": 0.45, "sense": 0.45, "pbias": 1.05, "nbias": 1.65}
P_BUS = {"pbias": P_Y + 2.0, "nbias": P_Y + 4.0}

# gate contact rows below each row
UPPER_BAR   = -0.75
LOWER_BAR   = -1.75


def finger(cell, device, x, y, length, bar):
    """Place a single-finger MOS and bring its gate down to a contact at bar.

    Returns the x of its source strip, drain strip and gate.
    """
    place(cell, device, x, y)
    source, drain, gate = x + 0.15, x + length + 0.53, x + 0.34 + length / 2
    rect(cell, POLY, gate - length / 2, y, gate + length / 2, bar - 0.2)
    rect(cell, CONT, gate - 0.08, bar - 0.08, gate + 0.08, bar + 0.08)
    return source, drain, gate


def pad(cell, x, y):
    """Metal1 landing of 0.3 by 0.36 um where a via stands alone (M1.d)."""
    rect(cell, METAL1, x - 0.15, y - 0.18, x + 0.15, y + 0.18)


def dummy_strap(cell, source, drain, y):
    """Metal1 over a dummy's gate contact and the feet of both its strips."""
    rect(cell, METAL1, source - 0.08, y + 0.2, drain + 0.08, y - 0.88)


def riser(cell, x, y0, y1):
    rect(cell, METAL1, x - 0.08, y0, x + 0.08, y1)


def buses(cell, ends, levels):
    for net, xs in ends.items():
        hline(cell, METAL2, min(xs), max(xs), levels[net])


# ---------------------------------------------------------------- NMOS row
# D F F L F F D: F are the four fingers of xmn_four and L is xmn_line, all
# with the source on the left. The start-up devices and xpd_n follow on the
# right, each set at the height where its drain meets its own bus.
NMOS_ORDER = "DFFLFFD"
STARTUP = [
    # device          x     bottom  width  length  bar        drain
    ("bias_sense",    23.0, 0.0,    2.0,   1.0,    LOWER_BAR, "sense"),
    ("bias_kick",     25.4, 0.5,    1.0,   1.0,    UPPER_BAR, "pbias"),
    ("bias_hold",     27.8, 0.2,    0.5,   1.0,    UPPER_BAR, "sense"),
    ("bias_switch_n", 30.2, 0.9,    1.0,   0.5,    UPPER_BAR, "nbias"),
]


def nmos_row(cell, devices):
    tap_top = TAP_Y + 0.4
    ends = {"src": [SRC_X], "sense": [SENSE_X], "pbias": [], "nbias": []}
    nbias_gates = []
    for k, kind in enumerate(NMOS_ORDER):
        bar = UPPER_BAR if kind == "D" else LOWER_BAR
        source, drain, gate = finger(cell, devices["bias_unit"], N_PITCH * k, N_Y, 2.0, bar)
        if kind == "D":
            dummy_strap(cell, source, drain, N_Y)
            riser(cell, source, N_Y + 2.0, tap_top)
            riser(cell, drain, N_Y + 2.0, tap_top)
            continue
        nbias_gates.append(gate)
        if kind == "F":
            strip_via(cell, source, N_Y + N_BUS["src"])
            ends["src"].append(source)
            strip_via(cell, drain, N_Y + N_BUS["pbias"])
            ends["pbias"].append(drain)
        else:
            riser(cell, source, N_Y + 2.0, tap_top)
            strip_via(cell, drain, N_Y + N_BUS["nbias"])
            ends["nbias"].append(drain)

    gates = {}
    for name, x, bottom, width, length, bar, net in STARTUP:
        source, drain, gates[name] = finger(cell, devices[name], x, N_Y + bottom, length, bar)
        riser(cell, source, N_Y + bottom + width, tap_top)
        strip_via(cell, drain, N_Y + N_BUS[net])
        ends[net].append(drain)
    buses(cell, ends, {net: N_Y + level for net, level in N_BUS.items()})

    # nbias gates on the lower bar, joined to the bus at NBIAS_X
    hline(cell, METAL1, nbias_gates[0], gates["bias_sense"], LOWER_BAR, 0.26)

    # kick gate up to the sense bus
    kick = gates["bias_kick"]
    pad(cell, kick, UPPER_BAR)
    via(cell, kick, UPPER_BAR, 0, 1)
    vline(cell, METAL2, kick, UPPER_BAR, N_Y + N_BUS["sense"])

    # pd_on out to the right edge
    hline(cell, METAL1, gates["bias_hold"], RIGHT_EDGE, UPPER_BAR, 0.26)
    label(cell, "pd_on", METAL1, RIGHT_EDGE, UPPER_BAR)


# ---------------------------------------------------------------- PMOS well
# D A B D: A is xmp_line and B is xmp_copy, one 10u/2u finger each, the same
# finger as the pbias units that the other blocks use.
PMOS_ORDER = "DABD"


def pmos_well(cell, devices):
    tap_y = WELL_TAP_Y + 0.4
    ends = {"pbias": [], "nbias": [NBIAS_X]}
    gates = []
    for k, kind in enumerate(PMOS_ORDER):
        source, drain, gate = finger(cell, devices["bias_mirror"], P_PITCH * k, P_Y, 2.0, P_Y + UPPER_BAR)
        riser(cell, source, P_Y + 10.0, tap_y)
        if kind == "D":
            dummy_strap(cell, source, drain, P_Y)
            riser(cell, drain, P_Y + 10.0, tap_y)
            continue
        net = "pbias" if kind == "A" else "nbias"
        strip_via(cell, drain, P_BUS[net])
        ends[net].append(drain)
        gates.append(gate)
    hline(cell, METAL1, gates[0], gates[-1], P_Y + UPPER_BAR, 0.26)

    # xpd_p beside the pair, gate out to the right edge as pd_off
    source, drain, gate = finger(cell, devices["bias_switch_p"], 14.7, P_Y + 1.0, 0.5, P_Y + UPPER_BAR)
    riser(cell, source, P_Y + 3.0, tap_y)
    strip_via(cell, drain, P_BUS["pbias"])
    ends["pbias"].append(drain)
    pad(cell, gate, P_Y + UPPER_BAR)
    via(cell, gate, P_Y + UPPER_BAR, 0, 1)
    hline(cell, METAL2, gate, RIGHT_EDGE, P_Y + UPPER_BAR)
    label(cell, "pd_off", METAL2, RIGHT_EDGE, P_Y + UPPER_BAR)
    buses(cell, ends, P_BUS)

    # xms_pull: source down to the ntap, drain to sense
    place(cell, devices["bias_pull"], 0.0, PULL_Y)
    vline(cell, METAL1, 0.15, PULL_Y + 0.15, tap_y, 0.16)
    pad(cell, SENSE_X, PULL_Y + 0.15)
    via(cell, SENSE_X, PULL_Y + 0.15, 0, 2)

    # its gate, from a contact above the channel over to the pd_on line
    rect(cell, POLY, 29.6, PULL_Y + 0.3, 30.0, PULL_Y + 1.2)
    rect(cell, CONT, 29.72, PULL_Y + 0.92, 29.88, PULL_Y + 1.08)
    pad(cell, 29.8, PULL_Y + 1.0)
    via(cell, 29.8, PULL_Y + 1.0, 0, 1)
    hline(cell, METAL2, 29.8, PD_ON_X, PULL_Y + 1.0)

    # well and its tap on vdd
    place(cell, devices["bias_well"], -0.5, WELL_TAP_Y)
    rect(cell, NWELL, -0.9, P_Y - 1.4, 31.8, PULL_Y + 1.9)


# ---------------------------------------------------------------- resistor
def resistor(cell, devices):
    """xrs along x under the NMOS gates, src end on the left and vss end on the right."""
    cell.add(gdstk.Reference(devices["bias_resistor"], (0.0, RES_Y), rotation=-math.pi / 2))
    head_y = RES_Y - 0.25
    vline(cell, METAL2, SRC_X, head_y, N_Y + N_BUS["src"])
    via(cell, SRC_X, head_y, 0, 1)
    vline(cell, METAL1, 39.08, LOW_TAP_Y + 0.39, head_y)


# ---------------------------------------------------------------- capacitors
def capacitors(cell, devices):
    place(cell, devices["bias_cap"], 0.0, CAP_TOP_Y)
    place(cell, devices["bias_cap"], 0.0, CAP_LOW_Y)
    top = plate_tab(cell, PBIAS_X, CAP_TOP_Y + 0.47, -1)
    low = plate_tab(cell, NBIAS_X, CAP_LOW_Y + 35.53)
    via(cell, PBIAS_X, top, 2, 4)
    via(cell, NBIAS_X, low, 2, 4)

    # bottom plates, xcp to the ntap row and xcn to the lower ptap row
    for x in PLATE_X:
        rect(cell, METAL5, x - 0.5, WELL_TAP_Y + 0.2, x + 0.5, CAP_TOP_Y)
        via(cell, x, WELL_TAP_Y + 0.5, 0, 4)
        rect(cell, METAL5, x - 0.5, CAP_LOW_Y + 36.0, x + 0.5, LOW_TAP_Y + 0.69)
        via(cell, x, LOW_TAP_Y + 0.39, 0, 4)
    return top, low


# ---------------------------------------------------------------- top
def build(devices_path, out_path):
    devices = read_devices(devices_path)
    bias = gdstk.Cell("bias")
    nmos_row(bias, devices)
    pmos_well(bias, devices)
    resistor(bias, devices)
    top, low = capacitors(bias, devices)

    # substrate ties
    place(bias, devices["bias_tap_row"], -1.2, TAP_Y)
    place(bias, devices["bias_tap_low"], -1.2, LOW_TAP_Y)
    vline(bias, METAL1, VSS_X, LOW_TAP_Y + 0.39, TAP_Y + 0.39)

    # pbias: NMOS bus, PMOS gate bar and bus, xcp
    vline(bias, METAL3, PBIAS_X, N_Y + N_BUS["pbias"], top)
    via(bias, PBIAS_X, N_Y + N_BUS["pbias"], 1, 2)
    via(bias, PBIAS_X, P_Y + UPPER_BAR, 0, 2)
    via(bias, PBIAS_X, P_BUS["pbias"], 1, 2)
    hline(bias, METAL2, LEFT_EDGE, PBIAS_X, P_Y + UPPER_BAR)

    # nbias: xcn, NMOS gate bar and bus, PMOS bus
    vline(bias, METAL3, NBIAS_X, low, P_BUS["nbias"])
    via(bias, NBIAS_X, LOWER_BAR, 0, 2)
    via(bias, NBIAS_X, N_Y + N_BUS["nbias"], 1, 2)
    via(bias, NBIAS_X, P_BUS["nbias"], 1, 2)
    hline(bias, METAL2, NBIAS_X, RIGHT_EDGE, LOWER_BAR)

    # sense and pd_on up to the pull-up
    vline(bias, METAL3, SENSE_X, N_Y + N_BUS["sense"], PULL_Y + 0.15)
    via(bias, SENSE_X, N_Y + N_BUS["sense"], 1, 2)
    vline(bias, METAL3, PD_ON_X, UPPER_BAR, PULL_Y + 1.0)
    via(bias, PD_ON_X, UPPER_BAR, 0, 2)
    via(bias, PD_ON_X, PULL_Y + 1.0, 1, 2)

    # vdd out on the left
    hline(bias, METAL2, LEFT_EDGE, PLATE_X[0], WELL_TAP_Y + 0.5)

    # ports
    label(bias, "pbias", METAL2, LEFT_EDGE, P_Y + UPPER_BAR)
    label(bias, "vdd", METAL2, LEFT_EDGE, WELL_TAP_Y + 0.5)
    label(bias, "vss", METAL1, VSS_X, N_Y)
    label(bias, "nbias", METAL2, RIGHT_EDGE, LOWER_BAR)

    write(bias, out_path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/devices.gds",
          sys.argv[2] if len(sys.argv) > 2 else "build/gds/bias.gds")
