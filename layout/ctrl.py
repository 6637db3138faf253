# ----------------------------------------------------------------------------
# ctrl.py  Layout of the range and power-down buffers
# ----------------------------------------------------------------------------
"""Usage: python layout/ctrl.py [DEVICES.gds] [OUT.gds]

Places the kit device cells of build/gds/devices.gds (made by
layout/devices.py) and wires them. One inverter a column, NMOS row on the
substrate ties, PMOS row in the vdd well, the range pin entering on the left
and the power-down pin on the right. Dimensions are in um.
"""
import sys

import gdstk

from draw import (CONT, METAL1, METAL2, NWELL, POLY, hline, label, place, read_devices, rect, strip_via, via, vline,
                  write)

# ---------------------------------------------------------------- floorplan
TAP_Y      = 0.0         # ptap row
NMOS_Y     = 1.5         # bottom of every NMOS
GATE_Y     = 3.2         # gate contacts and the lines between columns
PMOS_Y     = 4.3         # bottom of every PMOS
WELL_Y     = 7.3         # ntap row
TOP_EDGE   = 9.0         # outputs leave on Metal2
LEFT_EDGE  = -1.1
RIGHT_EDGE = 7.9

WIDTH = {"ctrl_nmos": 0.5, "ctrl_nmos_wide": 1.0, "ctrl_pmos": 1.0, "ctrl_pmos_wide": 2.0}

# Columns from left to right. Facing 1 takes its input from the left, with
# the source on the left strip; facing -1 is wired as its mirror image.
COLUMNS = [
    #  x     facing  nmos              pmos              input    output
    (0.0,   1,      "ctrl_nmos",      "ctrl_pmos",      "rng",    "rng_b"),
    (2.0,   1,      "ctrl_nmos_wide", "ctrl_pmos_wide", "rng_b",  "rng_on"),
    (4.0,   -1,     "ctrl_nmos",      "ctrl_pmos",      "pd_off", "pd_on"),
    (6.0,   -1,     "ctrl_nmos",      "ctrl_pmos",      "pd",     "pd_off"),
]
PINS      = {"rng": LEFT_EDGE, "pd": RIGHT_EDGE}
PORTS_OUT = ("rng_on", "pd_on", "pd_off")


# ---------------------------------------------------------------- inverter
def inverter(cell, devices, x, facing, nmos, pmos):
    """One column; returns the gate contact and drain line x."""
    place(cell, devices[nmos], x, NMOS_Y)
    place(cell, devices[pmos], x, PMOS_Y)
    n_top, p_top = NMOS_Y + WIDTH[nmos], PMOS_Y + WIDTH[pmos]
    left, right = x + 0.15, x + 0.66
    source, drain = (left, right) if facing > 0 else (right, left)

    # sources to the rails
    rect(cell, METAL1, source - 0.08, TAP_Y + 0.4, source + 0.08, NMOS_Y + 0.1)
    rect(cell, METAL1, source - 0.08, p_top - 0.1, source + 0.08, WELL_Y + 0.1)

    # drains joined across the gap
    rect(cell, METAL1, drain - 0.08, n_top - 0.1, drain + 0.08, PMOS_Y + 0.1)

    # gate through the gap, contact pad on the input side
    contact = x + 0.2 if facing > 0 else x + 0.61
    rect(cell, POLY, x + 0.34, n_top, x + 0.47, PMOS_Y)
    rect(cell, POLY, min(contact - 0.15, x + 0.34), GATE_Y - 0.15, max(contact + 0.15, x + 0.47), GATE_Y + 0.15)
    rect(cell, CONT, contact - 0.08, GATE_Y - 0.08, contact + 0.08, GATE_Y + 0.08)
    rect(cell, METAL1, contact - 0.15, GATE_Y - 0.15, contact + 0.15, GATE_Y + 0.15)
    return contact, drain


# ---------------------------------------------------------------- top
def build(devices_path, out_path):
    devices = read_devices(devices_path)
    ctrl = gdstk.Cell("ctrl")

    # columns
    inputs, drains = [], {}
    for x, facing, nmos, pmos, net_in, net_out in COLUMNS:
        contact, drains[net_out] = inverter(ctrl, devices, x, facing, nmos, pmos)
        inputs.append((net_in, contact, facing))

    # A column's output reaches the next gate on Metal1 between the rows. A
    # pin comes in on Metal2 and drops beside each gate that it drives, so
    # that it can pass over a drain line.
    for net, contact, facing in inputs:
        if net in drains:
            hline(ctrl, METAL1, drains[net], contact, GATE_Y, 0.26)
            continue
        drop = contact - 0.4 * facing
        hline(ctrl, METAL1, drop, contact, GATE_Y, 0.3)
        via(ctrl, drop, GATE_Y, 0, 1)
        hline(ctrl, METAL2, PINS[net], drop, GATE_Y)
    for net, edge in PINS.items():
        label(ctrl, net, METAL2, edge, GATE_Y)

    # outputs up to the top edge
    for net in PORTS_OUT:
        strip_via(ctrl, drains[net], GATE_Y)
        vline(ctrl, METAL2, drains[net], GATE_Y, TOP_EDGE)
        label(ctrl, net, METAL2, drains[net], TOP_EDGE)

    # rails, well
    place(ctrl, devices["ctrl_tap"], LEFT_EDGE + 0.5, TAP_Y)
    place(ctrl, devices["ctrl_well"], LEFT_EDGE + 0.5, WELL_Y)
    rect(ctrl, NWELL, LEFT_EDGE, PMOS_Y - 0.5, RIGHT_EDGE, WELL_Y + 1.5)
    label(ctrl, "vss", METAL1, LEFT_EDGE + 0.8, TAP_Y + 0.39)
    label(ctrl, "vdd", METAL1, LEFT_EDGE + 0.8, WELL_Y + 0.5)

    write(ctrl, out_path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/devices.gds",
          sys.argv[2] if len(sys.argv) > 2 else "build/gds/ctrl.gds")
