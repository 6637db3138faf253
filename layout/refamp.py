# ----------------------------------------------------------------------------
# refamp.py  Layout of the reference OTA
# ----------------------------------------------------------------------------
"""Usage: python layout/refamp.py [DEVICES.gds] [OUT.gds]

Places the kit device cells of build/gds/devices.gds (made by
layout/devices.py) and wires them. The input pair and the tail sit on the
substrate ties, the PMOS mirror above them in the vdd well. Dimensions are
in um.
"""
import sys

import gdstk

from draw import (CONT, METAL1, METAL2, METAL3, NWELL, POLY, hline, label, place, read_devices, rect, strip_via, via,
                  vline, write)

PSD         = (14, 0)

# ---------------------------------------------------------------- floorplan
PITCH       = 5.3        # both rows, single fingers of L = 4 um
TAP_Y       = 0.0        # ptap row along the bottom edge
TAIL_AT     = (-1.34, 2.3)
TAIL_LINE_Y = 4.0        # pair sources
PAIR_Y      = 4.8
MIRROR_Y    = 12.3
LEFT_EDGE   = -27.0
RIGHT_EDGE  = 27.0
MIRROR_X    = 17.0       # Metal3 risers beside the pair
PGATE_X     = 18.0

# drain buses on Metal2, above the bottom of each row
PAIR_BUS    = {"mirror": 1.0, "pgate": 3.0}
MIRROR_BUS  = {"mirror": 3.0, "pgate": 7.0}

# gate lines of the pair, above the row
SENSE_Y     = {"A": PAIR_Y + 4.75, "B": PAIR_Y + 5.75}


def row(count):
    """Left edges of a row of single fingers centred on x = 0."""
    return [(k - (count - 1) / 2) * PITCH - 2.34 for k in range(count)]


def gate(cell, x, edge, bar):
    """Poly from a finger's active edge to a contact at height bar."""
    rect(cell, POLY, x + 0.34, edge, x + 4.34, bar + (0.2 if bar > edge else -0.2))
    rect(cell, CONT, x + 2.26, bar - 0.08, x + 2.42, bar + 0.08)


# ---------------------------------------------------------------- input pair
def pair(cell, devices):
    """D A B B A D single fingers (A = xmn_a, B = xmn_b), sources down to tail, gates up."""
    order = "DABBAD"
    left = row(len(order))
    y = PAIR_Y
    for x, kind in zip(left, order):
        place(cell, devices["amp_pair"], x, y)
        source, drain = x + 0.15, x + 4.53

        # dummies strapped to vss below the row
        if kind == "D":
            gate(cell, x, y, y - 0.75)
            rect(cell, METAL1, x + 0.07, y + 0.2, x + 4.61, y - 0.88)
            for strip in (source, drain):
                rect(cell, METAL1, strip - 0.08, TAP_Y + 0.4, strip + 0.08, y - 0.88)
            continue

        gate(cell, x, y + 4.0, SENSE_Y[kind])
        rect(cell, METAL1, source - 0.08, TAIL_LINE_Y, source + 0.08, y + 0.2)
        strip_via(cell, drain, y + PAIR_BUS["pgate" if kind == "A" else "mirror"])

    # tail line, sense lines out to the left edge
    hline(cell, METAL1, left[1] + 0.15, left[4] + 0.15, TAIL_LINE_Y, 0.4)
    for kind, name in (("A", "sense_a"), ("B", "sense_b")):
        last = max(x for x, k in zip(left, order) if k == kind) + 2.34
        hline(cell, METAL1, LEFT_EDGE, last, SENSE_Y[kind], 0.26)
        label(cell, name, METAL1, LEFT_EDGE, SENSE_Y[kind])

    # drain buses over to the risers
    hline(cell, METAL2, left[2] + 4.53, MIRROR_X, y + PAIR_BUS["mirror"])
    hline(cell, METAL2, left[1] + 4.53, PGATE_X, y + PAIR_BUS["pgate"])
    via(cell, MIRROR_X, y + PAIR_BUS["mirror"], 1, 2)
    via(cell, PGATE_X, y + PAIR_BUS["pgate"], 1, 2)


# ---------------------------------------------------------------- tail
def tail(cell, devices):
    x, y = TAIL_AT
    place(cell, devices["amp_tail"], x, y)
    rect(cell, METAL1, x + 0.07, TAP_Y + 0.4, x + 0.23, y + 0.2)
    rect(cell, METAL1, x + 2.45, y + 0.6, x + 2.61, TAIL_LINE_Y)

    # gate below, nbias out to the right edge on Metal2
    rect(cell, POLY, x + 0.34, y, x + 2.34, y - 0.95)
    rect(cell, CONT, x + 1.26, y - 0.83, x + 1.42, y - 0.67)
    hline(cell, METAL1, x + 1.0, x + 1.68, y - 0.75, 0.3)
    via(cell, x + 1.34, y - 0.75, 0, 1)
    hline(cell, METAL2, x + 1.34, RIGHT_EDGE, y - 0.75)
    label(cell, "nbias", METAL2, RIGHT_EDGE, y - 0.75)


# ---------------------------------------------------------------- mirror
def mirror(cell, devices):
    """D M O O M M O O M D single fingers (M = xmp_m, O = xmp_o), sources up to vdd, gates down."""
    order = "DMOOMMOOMD"
    left = row(len(order))
    y = MIRROR_Y
    top = y + 10.0
    for x, kind in zip(left, order):
        place(cell, devices["amp_mirror"], x, y)
        source, drain = x + 0.15, x + 4.53
        rect(cell, METAL1, source - 0.08, top - 0.2, source + 0.08, top + 0.8)

        # dummies strapped to the vdd plate above the row
        if kind == "D":
            gate(cell, x, top, top + 0.75)
            rect(cell, METAL1, drain - 0.08, top - 0.2, drain + 0.08, top + 0.8)
            continue

        gate(cell, x, y, y - 0.75)
        strip_via(cell, drain, y + MIRROR_BUS["pgate" if kind == "O" else "mirror"])

    # mirror gates to the diode side's riser
    gates = [x + 2.34 for x, kind in zip(left, order) if kind != "D"]
    hline(cell, METAL1, gates[0], gates[-1], y - 0.75, 0.26)
    via(cell, MIRROR_X, y - 0.75, 0, 2)

    # drain buses, pgate on to the right edge
    hline(cell, METAL2, left[1] + 4.53, left[-2] + 4.53, y + MIRROR_BUS["mirror"])
    hline(cell, METAL2, left[2] + 4.53, RIGHT_EDGE, y + MIRROR_BUS["pgate"])
    label(cell, "pgate", METAL2, RIGHT_EDGE, y + MIRROR_BUS["pgate"])
    via(cell, MIRROR_X, y + MIRROR_BUS["mirror"], 1, 2)
    via(cell, PGATE_X, y + MIRROR_BUS["pgate"], 1, 2)
    vline(cell, METAL3, MIRROR_X, PAIR_Y + PAIR_BUS["mirror"], y + MIRROR_BUS["mirror"])
    vline(cell, METAL3, PGATE_X, PAIR_Y + PAIR_BUS["pgate"], y + MIRROR_BUS["pgate"])

    # One pSD over the row, because the gaps between the fingers' own
    # implants are under the pSD spacing.
    rect(cell, PSD, left[0] - 0.18, y - 0.3, left[-1] + 4.86, top + 0.3)

    # vdd plate, well and tap
    rect(cell, METAL1, left[0] + 0.07, top + 0.6, left[-1] + 4.61, top + 1.7)
    place(cell, devices["amp_well"], -26.0, top + 1.6)
    rect(cell, NWELL, left[0] - 0.5, y - 0.5, -left[0] + 0.5, top + 3.1)
    label(cell, "vdd", METAL1, left[0] + 0.2, top + 1.1)


# ---------------------------------------------------------------- top
def build(devices_path, out_path):
    devices = read_devices(devices_path)
    refamp = gdstk.Cell("refamp")
    pair(refamp, devices)
    tail(refamp, devices)
    mirror(refamp, devices)

    # substrate ties along the bottom edge
    place(refamp, devices["amp_tap"], -26.0, TAP_Y)
    label(refamp, "vss", METAL1, -25.5, TAP_Y + 0.39)

    write(refamp, out_path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/devices.gds",
          sys.argv[2] if len(sys.argv) > 2 else "build/gds/refamp.gds")
