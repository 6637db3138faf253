# ----------------------------------------------------------------------------
# fda.py  Layout of the fully differential amplifier
# ----------------------------------------------------------------------------
"""Usage: python layout/fda.py [DEVICES.gds] [OUT.gds]

Places the kit device cells of build/gds/devices.gds (made by
layout/devices.py) and wires them. The gain network is on top, the
transistor rows below it and the Miller capacitors at the bottom. Where the
halves are drawn apart, the n half is on the left. Dimensions are in um.
"""
import sys

import gdstk

from draw import (CONT, METAL1, METAL2, METAL3, METAL5, NWELL, POLY, hline, label, place, plate_tab, read_devices,
                  rect, strip_via, via, vline, write)


# ---------------------------------------------------------------- floorplan
STRIP_PITCH = 2.0
TRACK_PITCH = 0.6
UNIT_LENGTH = 48.0
TIE_X       = 27.0       # vss columns beside the array
OUT_X       = 29.0       # out_n and out_p columns on Metal3
EDGE_X      = 45.0
LEAD_Y      = -23.5      # bottom of the Cf capacitors
LEAD        = 10.0       # Cf side
SOURCE_Y    = -36.5      # PMOS row
STAGE_Y     = -42.9      # second stage and power-down switches
LOAD_Y      = -48.85
ZERO_Y      = -97.48     # bottom of the zero resistors
MILLER_Y    = -98.5
TAP_Y       = (-39.1, -46.9)
PD_Y        = -45.6      # pd_on line
RISER_X     = 2.0        # d_n and d_p columns, and the zero resistors under them
SWITCH_X    = 30.41      # power-down gate centres

# ---------------------------------------------------------------- gain network
# Row of 24 strips by class, F f i I F f f F I i f F twice, with I for xrin_n,
# F for xrf1_n and xrf2_n, and i and f for the p half. Each class and each
# unit is symmetric about the centre. A unit enters at the bottom of its first
# strip, so both its ends, and the sum and fb nodes, lie in the lower channel.
UNITS = {
    #          from        to        strips in series
    "rin_n": ("tia_lit",  "sum_n",  (3, 15, 20, 8)),
    "rf1_n": ("sum_n",    "fb_n",   (7, 11, 12, 16)),
    "rf2_n": ("fb_n",     "out_n",  (19, 23, 4, 0)),
    "rin_p": ("tia_dark", "sum_p",  (21, 2, 9, 14)),
    "rf1_p": ("sum_p",    "fb_p",   (13, 17, 10, 6)),
    "rf2_p": ("fb_p",     "out_p",  (1, 5, 18, 22)),
}
LOW_TRACKS  = ("tia_lit tia_dark rin_n_m2 rin_p_m2 rf1_n_m2 rf1_p_m2 rf2_n_m2 rf2_p_m2 "
               "fb_n fb_p out_n out_p sum_n sum_p").split()
HIGH_TRACKS = ("rin_n_m1 rin_p_m1 rin_n_m3 rin_p_m3 rf1_n_m1 rf1_p_m1 rf1_n_m3 rf1_p_m3 "
               "rf2_n_m1 rf2_p_m1 rf2_n_m3 rf2_p_m3").split()


def strip_x(position):
    """Strip centre; positions -1 and 24 are the dummies."""
    return (position - 11.5) * STRIP_PITCH


def track_y(net):
    if net in LOW_TRACKS:
        return -1.4 - TRACK_PITCH * LOW_TRACKS.index(net)
    return UNIT_LENGTH + 1.12 + TRACK_PITCH * HIGH_TRACKS.index(net)


def gain_network(cell, devices):
    ends = {}
    for unit, (start, finish, strips) in UNITS.items():
        nets = [start, unit + "_m1", unit + "_m2", unit + "_m3", finish]
        for k, position in enumerate(strips):
            ends.setdefault(nets[k], []).append(position)
            ends.setdefault(nets[k + 1], []).append(position)

    for position in range(-1, 25):
        place(cell, devices["fda_unit"], strip_x(position) - 0.25, 0.0)

    # one track a net, Metal1 stubs from the heads
    for net, positions in ends.items():
        y = track_y(net)
        head = -0.28 if net in LOW_TRACKS else UNIT_LENGTH + 0.28
        xs = [strip_x(position) for position in positions]
        for x in xs:
            vline(cell, METAL1, x, head, y)
            via(cell, x, y, 0, 1)
        hline(cell, METAL2, min(xs), max(xs), y)

    # dummies to the vss columns, which carry ptaps along the row
    for side in (-1, 1):
        place(cell, devices["fda_tie_column"], side * TIE_X - 0.39, -0.6)
        for y in (-0.28, UNIT_LENGTH + 0.28):
            hline(cell, METAL1, side * 25.0, side * TIE_X, y, 0.26)


# ---------------------------------------------------------------- transistor rows
def fingers(cell, device, order, y, pitch, size, drains, bars, source_top):
    """Single-finger devices in a row centred on x = 0, gates down and sources up.

    D in order marks a dummy, tied through its source to the source line.
    """
    width, length = size
    span = length + 0.68
    left = -((len(order) - 1) * pitch + span) / 2
    drain_xs, gate_xs = {}, {}
    for k, kind in enumerate(order):
        x = left + k * pitch
        place(cell, device, x, y)
        source, drain, gate = x + 0.15, x + span - 0.15, x + 0.34 + length / 2
        rect(cell, METAL1, source - 0.08, y + width, source + 0.08, source_top)

        bar = y - 0.75 if kind == "D" else bars[kind]
        rect(cell, POLY, gate - length / 2, y, gate + length / 2, bar - 0.2)
        rect(cell, CONT, gate - 0.08, bar - 0.08, gate + 0.08, bar + 0.08)
        if kind == "D":
            rect(cell, METAL1, drain - 0.08, y + width, drain + 0.08, source_top)
            rect(cell, METAL1, source - 0.08, y + 0.2, drain + 0.08, y - 0.88)
            continue

        strip_via(cell, drain, drains[kind])
        drain_xs.setdefault(kind, []).append(drain)
        gate_xs.setdefault(kind, []).append(gate)

    # every bar and bus spans the whole row, so that both halves see the same wiring
    xs = sum(gate_xs.values(), [])
    for kind in gate_xs:
        hline(cell, METAL1, min(xs), max(xs), bars[kind], 0.26)
    xs = sum(drain_xs.values(), [])
    for kind in drain_xs:
        hline(cell, METAL2, min(xs), max(xs), drains[kind])


def to_outputs(cell, drains):
    """Drain buses A and B out to the out_n and out_p columns."""
    for side, kind in ((-1, "A"), (1, "B")):
        hline(cell, METAL2, 0.0, side * OUT_X, drains[kind])
        via(cell, side * OUT_X, drains[kind], 1, 2)


def transistors(cell, devices):
    # current sources in the vdd well: T xtail, A xsrc_n, B xsrc_p
    y = SOURCE_Y
    drains = {"T": y + 2.5, "A": y + 5.0, "B": y + 7.5}
    fingers(cell, devices["fda_source"], "DTABTBATD", y, 3.6, (10.0, 2.0),
            drains, dict.fromkeys("TAB", y - 0.75), y + 10.8)
    rect(cell, METAL1, -15.67, y + 10.6, 15.67, y + 11.7)
    place(cell, devices["fda_well"], -15.0, y + 11.6)
    rect(cell, NWELL, -16.24, y - 0.5, 16.24, y + 13.1)
    to_outputs(cell, drains)

    # second stage: A xcs_n, B xcs_p
    y = STAGE_Y
    drains = {"A": y + 1.35, "B": y + 2.15}
    fingers(cell, devices["fda_stage"], "DABBAD", y, 2.6, (3.0, 1.0),
            drains, {"A": y - 0.75, "B": y - 1.75}, TAP_Y[0] + 0.3)
    to_outputs(cell, drains)

    # first-stage loads: A xld_n, B xld_p
    y = LOAD_Y
    drains = {"A": y + 0.3, "B": y + 0.95}
    fingers(cell, devices["fda_load"], "DABBAABBAABBAD", y, 5.3, (1.25, 4.0),
            drains, dict.fromkeys("AB", y - 0.75), TAP_Y[1] + 0.6)

    # substrate ties between the rows, joined by the vss columns
    place(cell, devices["fda_tie_stage"], -32.0, TAP_Y[0])
    place(cell, devices["fda_tie_load"], -37.5, TAP_Y[1])
    for side in (-1, 1):
        vline(cell, METAL1, side * TIE_X, -0.6, TAP_Y[1] + 0.4)

    # d_n and d_p from the load drains to the second-stage gates and the zero resistors
    for side, load, gate in ((-1, LOAD_Y + 0.3, STAGE_Y - 0.75), (1, LOAD_Y + 0.95, STAGE_Y - 1.75)):
        x = side * RISER_X
        top = ZERO_Y + 46.28
        vline(cell, METAL3, x, top, gate)
        via(cell, x, gate, 0, 2)
        via(cell, x, load, 1, 2)
        via(cell, x, top, 0, 2)


def switches(cell, devices):
    """Power-down switches beside the out columns, drains outward, mirror images."""
    y = STAGE_Y
    for side in (-1, 1):
        gate = side * SWITCH_X
        drain, source = gate - side * 0.44, gate + side * 0.44
        place(cell, devices["fda_switch"], gate - 0.59, y)
        rect(cell, METAL1, source - 0.08, y + 1.0, source + 0.08, TAP_Y[0] + 0.3)
        hline(cell, METAL1, drain, side * OUT_X, y + 0.5)
        via(cell, side * OUT_X, y + 0.5, 0, 2)
        rect(cell, POLY, gate - 0.25, y, gate + 0.25, y - 0.95)
        rect(cell, CONT, gate - 0.08, y - 0.83, gate + 0.08, y - 0.67)
        vline(cell, METAL1, gate, y - 0.75, PD_Y, 0.26)
        via(cell, gate, PD_Y, 0, 1)
    hline(cell, METAL2, -SWITCH_X, SWITCH_X, PD_Y)


# ---------------------------------------------------------------- capacitors
def top_plate(cell, x, plate, y, low):
    """MIM top plate out on a TopMetal1 tab to a via stack at (x, y), from Metal index low."""
    drop = plate_tab(cell, x, plate)
    rect(cell, METAL5, x - 0.31, drop - 0.31, x + 0.31, y)
    via(cell, x, y, low, 4)


def capacitors(cell, devices):
    # Cf: top plate on sum, straight down from its track, each plate moved
    # outward by 1 um to keep the two bottom plates apart
    for side, net, centre in ((-1, "sum_n", -8.0), (1, "sum_p", 4.0)):
        left = centre - LEAD / 2 + side * 1.0
        place(cell, devices["fda_lead"], left, LEAD_Y)
        top_plate(cell, centre, LEAD_Y + LEAD + 0.04, track_y(net), 1)
        edge = left + LEAD + 0.6 if side > 0 else left - 0.6
        hline(cell, METAL5, edge, side * OUT_X, LEAD_Y + LEAD / 2, 0.5)
        via(cell, side * OUT_X, LEAD_Y + LEAD / 2, 2, 4)

    # Miller pair with the zero resistors between them
    for side in (-1, 1):
        place(cell, devices["fda_miller"], side * 24.0 - 20.0, MILLER_Y)
        top_plate(cell, side * OUT_X, MILLER_Y + 39.53, MILLER_Y + 42.9, 2)
        x = side * RISER_X
        place(cell, devices["fda_zero"], x - 0.5, ZERO_Y)
        via(cell, x, ZERO_Y - 0.28, 0, 4)
        hline(cell, METAL5, x, side * 3.6, ZERO_Y - 0.28, 0.4)


# ---------------------------------------------------------------- top
def build(devices_path, out_path):
    devices = read_devices(devices_path)
    fda = gdstk.Cell("fda")
    gain_network(fda, devices)
    transistors(fda, devices)
    switches(fda, devices)
    capacitors(fda, devices)

    # array exits: inputs to the block edge, outputs down their Metal3 columns
    for side, net, unit in ((-1, "tia_lit", "rin_n"), (1, "tia_dark", "rin_p")):
        hline(fda, METAL2, strip_x(UNITS[unit][2][0]), side * EDGE_X, track_y(net))
    for side, net, unit in ((-1, "out_n", "rf2_n"), (1, "out_p", "rf2_p")):
        y = track_y(net)
        hline(fda, METAL2, strip_x(UNITS[unit][2][-1]), side * OUT_X, y)
        via(fda, side * OUT_X, y, 1, 2)
        vline(fda, METAL3, side * OUT_X, y, MILLER_Y + 42.9)

    # nbias has no device in this block; it ends on a stub of its own
    hline(fda, METAL2, -42.0, -40.0, PD_Y)

    # ports
    label(fda, "tia_lit", METAL2, -44.5, track_y("tia_lit"))
    label(fda, "tia_dark", METAL2, 44.5, track_y("tia_dark"))
    label(fda, "sum_n", METAL2, -8.0, track_y("sum_n"))
    label(fda, "sum_p", METAL2, 4.0, track_y("sum_p"))
    label(fda, "tail", METAL2, 0.0, SOURCE_Y + 2.5)
    label(fda, "d_n", METAL2, 0.0, LOAD_Y + 0.3)
    label(fda, "d_p", METAL2, 0.0, LOAD_Y + 0.95)
    label(fda, "out_n", METAL3, -OUT_X, -30.0)
    label(fda, "out_p", METAL3, OUT_X, -30.0)
    label(fda, "ctl", METAL1, 0.0, LOAD_Y - 0.75)
    label(fda, "pbias", METAL1, 0.0, SOURCE_Y - 0.75)
    label(fda, "nbias", METAL2, -41.0, PD_Y)
    label(fda, "pd_on", METAL2, 0.0, PD_Y)
    label(fda, "vdd", METAL1, 0.0, SOURCE_Y + 11.1)
    label(fda, "vss", METAL1, 0.0, TAP_Y[0] + 0.39)

    write(fda, out_path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/devices.gds",
          sys.argv[2] if len(sys.argv) > 2 else "build/gds/fda.gds")
