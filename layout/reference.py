# ----------------------------------------------------------------------------
# reference.py  Layout of the bandgap reference core
# ----------------------------------------------------------------------------
"""Usage: python layout/reference.py [DEVICES.gds] [OUT.gds]

Places the kit device cells of build/gds/devices.gds (made by
layout/devices.py) and the kit's fixed npn13G2 cell, and wires them. The
diode array is at the bottom with both capacitors over it, the resistor row
above it, the PMOS branches on top and the start-up devices at the right.
Dimensions are in um.
"""
import os
import sys

import gdstk

from draw import (CONT, METAL1, METAL2, METAL3, METAL5, NWELL, POLY, VIA1, VIA2, hline, label, place, plate_tab,
                  read_devices, rect, strip_via, via, vline, write)

KIT_CELLS   = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds",
                           "sg13g2_pr.gds")

# ---------------------------------------------------------------- floorplan
CELL_PITCH  = (6.7, 7.11)    # npn13G2 cells abut on their outlines
ROWS, COLS  = 10, 20
ARRAY_X     = 10.05          # centre of column 0
ARRAY_Y     = 10.44          # emitter of row 0
STRIP_PITCH = 2.0
STRIP_X     = 12.7           # strip 0, the left dummy
ROW_Y       = 93.0           # bottom of every strip
UNIT_LENGTH = 46.0
PMOS_X      = 4.0            # left edge of the branch row
PMOS_Y      = 145.0
FINGER      = 4.38           # finger pitch of the 4 um PMOS
COPY_X      = 119.18         # xms_copy, beside the branch row
NMOS_X      = 138.5          # start-up NMOS column
TIE_LEFT    = STRIP_X - 2.0
TIE_RIGHT   = STRIP_X + 61 * STRIP_PITCH + 2.0
EDGE_LEFT   = -3.65
EDGE_RIGHT  = 149.2

# vertical lines on Metal3
SENSE_A_X   = -1.5
SENSE_B_X   = -2.5
VREF_X      = -3.5
COPY_LINE   = 145.5
KICK_LINE   = 146.5
PGATE_LINE  = 147.5
EMIT_X      = 148.4

# npn13G2 cells of xq_a, point-symmetric about the array centre
UNIT_CELLS  = {(2, 5), (2, 14), (7, 5), (7, 14), (4, 9), (4, 10), (5, 9), (5, 10)}

# PMOS drain buses on Metal2, above PMOS_Y
BUS = {"sense_a": 2.5, "sense_b": 5.0, "vref": 7.5}


# ---------------------------------------------------------------- diode array
def cell_origin(row, column):
    return ARRAY_X + column * CELL_PITCH[0], ARRAY_Y + row * CELL_PITCH[1]


def diode_array(cell, npn):
    """Every cell has its emitter on a vss row in Metal3; base and collector join in Metal1.

    Array cells reach the emit track on Metal2 and unit cells the sense_a
    track on Metal3, both in the gap above their row. The array's outer
    cells surround the unit cells, and the array has no dummy cells: signoff
    extracts a dummy npn13G2 as a device with self-heating and every terminal
    on vss, and such devices kept Newton from converging from the nodesets.
    """
    last_x, last_y = cell_origin(ROWS - 1, COLS - 1)
    for row in range(ROWS):
        for column in range(COLS):
            x, y = cell_origin(row, column)
            cell.add(gdstk.Reference(npn, (x, y)))

            # substrate ring contacts, bottom and top
            for ring_y in (y - 2.88, y + 3.33):
                for k in range(15):
                    contact = x - 2.52 + 0.36 * k
                    rect(cell, CONT, contact - 0.08, ring_y - 0.08, contact + 0.08, ring_y + 0.08)

            # emitter to the vss row
            rect(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

            # base to collector, then up from the collector bar
            rect(cell, METAL1, x + 0.6, y - 1.25, x + 0.925, y + 1.26)
            rect(cell, VIA1, x - 0.095, y + 1.045, x + 0.095, y + 1.235)
            if (row, column) in UNIT_CELLS:
                rect(cell, METAL2, x - 0.145, y + 1.04, x + 0.145, y + 1.745)
                via(cell, x, y + 1.6, 1, 2)
                vline(cell, METAL3, x, y + 1.6, y + 2.9)
            else:
                rect(cell, METAL2, x - 0.145, y + 1.04, x + 0.145, y + 2.3)

    # substrate ring lines on Metal1, joined down both sides
    left, right = ARRAY_X - 3.15, last_x + 3.15
    for row in range(ROWS):
        y = ARRAY_Y + row * CELL_PITCH[1]
        rect(cell, METAL1, left, y - 3.06, right, y - 2.70)
        rect(cell, METAL1, left, y + 3.15, right, y + 3.51)
    for x in (ARRAY_X - 2.9, last_x + 2.9):
        rect(cell, METAL1, x - 0.25, ARRAY_Y - 3.13, x + 0.25, last_y + 3.58)

    # vss rows, emit tracks and sense_a tracks
    for row in range(ROWS):
        y = ARRAY_Y + row * CELL_PITCH[1]
        hline(cell, METAL3, ARRAY_X - 2.9, last_x + 2.9, y, 0.6)
        for x in (ARRAY_X - 2.9, last_x + 2.9):
            via(cell, x, y, 0, 2)
        hline(cell, METAL2, ARRAY_X, EMIT_X, y + 2.3)
        via(cell, EMIT_X, y + 2.3, 1, 2)
        units = [cell_origin(row, column)[0] for (unit_row, column) in UNIT_CELLS if unit_row == row]
        if units:
            hline(cell, METAL3, SENSE_A_X, max(units), y + 2.9)
    lowest = min(row for row, _ in UNIT_CELLS)
    vline(cell, METAL3, EMIT_X, cell_origin(0, 0)[1] + 2.3, track_y("emit"))
    vline(cell, METAL3, SENSE_A_X, cell_origin(lowest, 0)[1] + 2.9, PMOS_Y + BUS["sense_a"])

    # vss pin stub at the left edge
    hline(cell, METAL1, EDGE_LEFT, ARRAY_X - 2.9, ARRAY_Y)


# ---------------------------------------------------------------- resistor row
# Strips 1 to 60 between two dummies, run by run. A is xr2a, B xr2b, C xr3
# and R xr1; each resistor's strips are in series from left to right, and
# every resistor's centroid is within 0.06 strip of the row centre.
RUNS     = "A6 B6 C4 A6 B5 R2 A1 C1 R2 B5 A6 C4 B6 A6".split()
ORDER    = ["dummy"] + [run[0] for run in RUNS for _ in range(int(run[1:]))] + ["dummy"]
CHAINS   = {"A": ("sense_a", "vss"), "B": ("sense_b", "vss"), "C": ("vref", "vss"), "R": ("sense_b", "emit")}

# Metal2 tracks by net, nearest the heads first; a track holds several nets
# where their spans do not meet
LOW_TRACKS  = [("sense_a", "A6", "A22", "emit"), ("sense_b", "R29", "B38"), ("vref", "C16"), ("B12",), ("vss",)]
HIGH_TRACKS = [("B27", "A44"), ("A30",), ("C31",), ("vss",)]


def strip_x(position):
    return STRIP_X + position * STRIP_PITCH


def track_y(net, end="bottom"):
    if end == "bottom":
        return ROW_Y - 1.4 - 0.6 * next(k for k, nets in enumerate(LOW_TRACKS) if net in nets)
    return ROW_Y + UNIT_LENGTH + 1.12 + 0.6 * next(k for k, nets in enumerate(HIGH_TRACKS) if net in nets)


def head_y(end):
    return ROW_Y + UNIT_LENGTH + 0.28 if end == "top" else ROW_Y - 0.28


def nodes():
    """(net, end, positions) of every node of the four chains.

    A link between two strips that are not neighbours is named by the
    resistor and the strip it leaves, as in LOW_TRACKS and HIGH_TRACKS.
    """
    found = []
    for kind, (start, finish) in CHAINS.items():
        strips = [k for k, name in enumerate(ORDER) if name == kind]
        found.append((start, "bottom", [strips[0]]))
        for k, (first, second) in enumerate(zip(strips, strips[1:])):
            end = "top" if k % 2 == 0 else "bottom"
            net = None if second == first + 1 else f"{kind}{first}"
            found.append((net, end, [first, second]))
        found.append((finish, "top" if len(strips) % 2 else "bottom", [strips[-1]]))
    return found


def resistor_row(cell, devices):
    for position in range(len(ORDER)):
        place(cell, devices["ref_strip"], strip_x(position) - 0.25, ROW_Y)

    # neighbours by a Metal1 hop, the rest by stubs to their tracks
    spans = {}
    for net, end, positions in nodes():
        y = head_y(end)
        if net is None:
            hline(cell, METAL1, strip_x(positions[0]), strip_x(positions[1]), y)
            continue
        track = track_y(net, end)
        for position in positions:
            x = strip_x(position)
            vline(cell, METAL1, x, y, track)
            via(cell, x, track, 0, 1)
            spans.setdefault((net, track), []).append(x)
    for (net, track), xs in spans.items():
        if net == "vss":
            continue
        hline(cell, METAL2, min(xs), max(xs), track)

    # rails on vss between the tie columns
    for track in (track_y("vss"), track_y("vss", "top")):
        hline(cell, METAL2, TIE_LEFT, TIE_RIGHT, track)
        for x in (TIE_LEFT, TIE_RIGHT):
            via(cell, x, track, 0, 1)

    # exits: sense and vref to the left lines, emit to the right
    for net, x in (("sense_a", SENSE_A_X), ("sense_b", SENSE_B_X), ("vref", VREF_X)):
        y = track_y(net)
        hline(cell, METAL2, x, min(spans[net, y]), y)
        via(cell, x, y, 1, 2)
    vline(cell, METAL3, SENSE_B_X, track_y("sense_b"), PMOS_Y + BUS["sense_b"])
    y = track_y("emit")
    hline(cell, METAL2, max(spans["emit", y]), EMIT_X, y)
    via(cell, EMIT_X, y, 1, 2)

    # dummies, both ends on vss
    for end in ("top", "bottom"):
        hline(cell, METAL1, TIE_LEFT, strip_x(0), head_y(end))
        hline(cell, METAL1, strip_x(len(ORDER) - 1), TIE_RIGHT, head_y(end))

    # tie columns, down to the diode array's ring
    ring = ARRAY_Y + (ROWS - 1) * CELL_PITCH[1] + 3.15
    for x in (TIE_LEFT, TIE_RIGHT):
        place(cell, devices["ref_tie"], x - 0.39, ROW_Y - 7.0)
        rect(cell, METAL1, x - 0.25, ring, x + 0.25, ROW_Y + UNIT_LENGTH + 3.0)


# ---------------------------------------------------------------- PMOS branches
# Two-finger cells A B C C B A A B C C B A (A xmp_a, B xmp_b, C xmp_o) on
# one diffusion, with a dummy finger at each end.
PAIRS = "ABCCBAABCCBA"
DRAIN = {"A": "sense_a", "B": "sense_b", "C": "vref"}


def branches(cell, devices):
    y = PMOS_Y
    place(cell, devices["ref_dummy"], PMOS_X, y)
    for k in range(len(PAIRS)):
        place(cell, devices["ref_branch"], PMOS_X + FINGER + 2 * FINGER * k, y)
    place(cell, devices["ref_dummy"], PMOS_X + FINGER * (2 * len(PAIRS) + 1), y)
    place(cell, devices["ref_branch"], COPY_X, y)

    strips = [PMOS_X + 0.15 + FINGER * k for k in range(2 * len(PAIRS) + 3)]
    copy = [COPY_X + 0.15, COPY_X + 0.15 + FINGER, COPY_X + 0.15 + 2 * FINGER]
    gates = [PMOS_X + 2.34 + FINGER * k for k in range(2 * len(PAIRS) + 2)]

    # sources and the dummies' outer strips to the vdd bus
    for x in [strips[0], strips[-1]] + strips[1::2] + copy[0::2]:
        rect(cell, METAL1, x - 0.08, y + 10.0, x + 0.08, y + 10.8)
    rect(cell, METAL1, strips[0] - 0.08, y + 10.6, EDGE_RIGHT, y + 11.0)

    # drains to their buses
    for k, kind in enumerate(PAIRS):
        strip_via(cell, strips[2 + 2 * k], y + BUS[DRAIN[kind]])
    for net, x in (("sense_a", SENSE_A_X), ("sense_b", SENSE_B_X), ("vref", VREF_X)):
        hline(cell, METAL2, x, strips[-3], y + BUS[net])
        via(cell, x, y + BUS[net], 1, 2)
    strip_via(cell, copy[1], y + BUS["sense_b"])
    hline(cell, METAL2, copy[1], COPY_LINE, y + BUS["sense_b"])
    via(cell, COPY_LINE, y + BUS["sense_b"], 1, 2)

    # pgate: every branch and copy gate down to one bar
    bar = y - 0.75
    copy_gates = [COPY_X + 2.34, COPY_X + 2.34 + FINGER]
    for gate in gates[1:-1] + copy_gates:
        rect(cell, POLY, gate - 2.0, y, gate + 2.0, bar)
        rect(cell, CONT, gate - 0.08, bar - 0.08, gate + 0.08, bar + 0.08)
    rect(cell, POLY, gates[1] - 2.0, bar - 0.2, copy_gates[-1] + 2.0, bar + 0.2)
    hline(cell, METAL1, gates[1], PGATE_LINE, bar, 0.26)
    via(cell, PGATE_LINE, bar, 0, 2)

    # dummy gates up to the vdd bus
    for gate in (gates[0], gates[-1]):
        rect(cell, POLY, gate - 2.0, y + 10.0, gate + 2.0, y + 11.0)
        rect(cell, CONT, gate - 0.08, y + 10.72, gate + 0.08, y + 10.88)

    # well and its taps
    for x in (20.0, 62.0, 106.0):
        place(cell, devices["ref_well"], x, y + 11.6)
        rect(cell, METAL1, x + 0.23, y + 10.6, x + 19.77, y + 12.0)
    rect(cell, NWELL, PMOS_X - 0.5, y - 0.5, COPY_X + 9.56, y + 13.1)


# (device, left, bottom over PMOS_Y, width, length, drain line, gate port),
# above the vdd bus in the branch well, sources down and gates up
RELEASE = [
    ("ref_release", 129.5, 13.0, 1.0, 2.0, KICK_LINE,  "pbias"),     # xms_ref
    ("ref_pd_gate", 134.0, 16.0, 2.0, 0.5, PGATE_LINE, "pd_off"),    # xpd_g
]


def release_devices(cell, devices):
    for name, x, bottom, width, length, drain_line, gate_net in RELEASE:
        bottom += PMOS_Y
        place(cell, devices[name], x, bottom)
        source, drain, gate = x + 0.15, x + length + 0.53, x + 0.34 + length / 2
        rect(cell, METAL1, source - 0.08, PMOS_Y + 10.8, source + 0.08, bottom + width)
        strip_via(cell, drain, bottom + width / 2)
        hline(cell, METAL2, drain, drain_line, bottom + width / 2)
        via(cell, drain_line, bottom + width / 2, 1, 2)

        contact = bottom + width + 0.6
        rect(cell, POLY, gate - length / 2, bottom + width, gate + length / 2, contact + 0.2)
        rect(cell, CONT, gate - 0.08, contact - 0.08, gate + 0.08, contact + 0.08)
        hline(cell, METAL1, gate - 0.12, gate + 0.12, contact, 0.26)
        via(cell, gate, contact, 0, 1)
        hline(cell, METAL2, gate, EDGE_RIGHT, contact)
        label(cell, gate_net, METAL2, EDGE_RIGHT, contact)
    rect(cell, NWELL, 128.0, PMOS_Y + 12.0, 136.0, PMOS_Y + 18.5)


# ---------------------------------------------------------------- start-up NMOS
# (device, bottom, width, length, drain, gate), beside the right tie column
STARTUP = [
    ("ref_pd_kick", 96.0,  0.5, 1.0, "kick",  "pd_on"),    # xpd_k
    ("ref_kick",    99.0,  0.5, 4.0, "pgate", "kick"),     # xms_kick
    ("ref_mirror",  102.0, 2.0, 2.0, "kick",  "copy"),     # xms_sink
    ("ref_mirror",  106.0, 2.0, 2.0, "copy",  "copy"),     # xms_diod
    ("ref_mirror",  110.0, 2.0, 2.0, "kick",  "copy"),     # xms_sink
    ("ref_mirror",  114.0, 2.0, 2.0, "kick",  "copy"),     # xms_sink
]
LINES = {"copy": COPY_LINE, "kick": KICK_LINE, "pgate": PGATE_LINE}


def startup(cell, devices):
    x = NMOS_X
    for name, bottom, width, length, drain_net, gate_net in STARTUP:
        place(cell, devices[name], x, bottom)
        source, drain, gate = x + 0.15, x + length + 0.53, x + 0.34 + length / 2
        middle = bottom + width / 2
        hline(cell, METAL1, TIE_RIGHT, source, middle)
        strip_via(cell, drain, middle)
        hline(cell, METAL2, drain, LINES[drain_net], middle)
        via(cell, LINES[drain_net], middle, 1, 2)

        contact = bottom + width + 0.55
        rect(cell, POLY, gate - length / 2, bottom + width, gate + length / 2, contact + 0.15)
        rect(cell, CONT, gate - 0.08, contact - 0.08, gate + 0.08, contact + 0.08)
        hline(cell, METAL1, gate - 0.12, gate + 0.12, contact, 0.26)
        via(cell, gate, contact, 0, 1)
        if gate_net in LINES:
            hline(cell, METAL2, gate, LINES[gate_net], contact)
            via(cell, LINES[gate_net], contact, 1, 2)
        else:
            hline(cell, METAL2, gate, EDGE_RIGHT, contact)
            label(cell, gate_net, METAL2, EDGE_RIGHT, contact)

    vline(cell, METAL3, COPY_LINE, 102.0 + 2.55, PMOS_Y + BUS["sense_b"])
    vline(cell, METAL3, KICK_LINE, 96.25, PMOS_Y + 13.5)
    vline(cell, METAL3, PGATE_LINE, 99.25, PMOS_Y + 17.0)


# ---------------------------------------------------------------- capacitors
def capacitors(cell, devices):
    # xcv over the left of the array: vref to the left line, bottom plate on the vss rows
    place(cell, devices["ref_cv"], 10.0, 24.0)
    drop = plate_tab(cell, 12.0, 60.04)
    hline(cell, METAL5, VREF_X, 12.0, drop, 0.62)
    via(cell, VREF_X, drop, 2, 4)
    vline(cell, METAL3, VREF_X, drop, PMOS_Y + BUS["vref"])
    for x in (20.0, 36.0):
        for row in (3, 6):
            via(cell, x, ARRAY_Y + row * CELL_PITCH[1], 2, 4)

    # xcg over the right of the array: pgate up to the gate bar, vdd up to the bus
    place(cell, devices["ref_cg"], 80.0, 12.0)
    drop = plate_tab(cell, 90.0, 72.04)
    vline(cell, METAL5, 90.0, drop, PMOS_Y - 0.75, 0.62)
    via(cell, 90.0, PMOS_Y - 0.75, 0, 4)
    vline(cell, METAL5, 138.0, 72.0, PMOS_Y + 10.8, 0.62)
    via(cell, 138.0, PMOS_Y + 10.8, 0, 4)


# ---------------------------------------------------------------- top
def build(devices_path, out_path):
    devices = read_devices(devices_path)

    # The kit's npn13G2 PCell draws GDS that the DRC deck refuses, so the
    # fixed cell of sg13g2_pr.gds is used, renamed to keep it apart.
    kit = gdstk.read_gds(KIT_CELLS)
    npn = next(device for device in kit.cells if device.name == "npn13G2").copy("ref_npn13G2", deep_copy=True)
    base = npn.references[0].cell.copy("ref_npn13G2_base")
    npn.references[0].cell = base

    reference = gdstk.Cell("reference")
    diode_array(reference, npn)
    resistor_row(reference, devices)
    branches(reference, devices)
    release_devices(reference, devices)
    startup(reference, devices)
    capacitors(reference, devices)

    # ports
    hline(reference, METAL2, PGATE_LINE, EDGE_RIGHT, 125.0)
    via(reference, PGATE_LINE, 125.0, 1, 2)
    for net, x, y in (("sense_a", SENSE_A_X, 116.0), ("sense_b", SENSE_B_X, 120.0), ("vref", VREF_X, 124.0)):
        label(reference, net, METAL3, x, y)
    label(reference, "pgate", METAL2, EDGE_RIGHT, 125.0)
    label(reference, "vdd", METAL1, EDGE_RIGHT, PMOS_Y + 10.8)
    label(reference, "vss", METAL1, EDGE_LEFT, ARRAY_Y)

    write(reference, out_path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/devices.gds",
          sys.argv[2] if len(sys.argv) > 2 else "build/gds/reference.gds")
