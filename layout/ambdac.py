# ----------------------------------------------------------------------------
# ambdac.py  Layout of the ambient-light cancellation DAC
# ----------------------------------------------------------------------------
"""Usage: python layout/ambdac.py [DEVICES.gds] [OUT.gds]

Places the kit device cells of build/gds/devices.gds (made by
layout/devices.py) and wires them. The unit array is one column of fingers
in the middle with xcl_p on top, the lit steering and code buffers on its
right, the twin steering and the vcasp ladder on its left in one n-well on
vdd, both capacitors over everything and the bias devices below on one
routing channel. Dimensions are in um.
"""
import sys

import gdstk

from draw import (CONT, METAL1, METAL2, METAL3, METAL4, NWELL, POLY, VIA1, hline, label, place, plate_tab,
                  read_devices, rect, via, vline, write)

# ---------------------------------------------------------------- sizes
# One finger of each device cell; layout/devices.py reads this table, so a
# size change is an edit here alone. The layout follows each w and l.
SIZES = {
    #  cell              kit      w      l      fingers
    "amb_copy":       ("pmos",  10.0,  4.0,   1),    # xcopy, COPY_FINGERS of them
    "amb_mirror":     ("nmos",  2.4,   4.0,   1),    # xdio, xsink1, xsink2, xcl_n twice and two dummies
    "amb_cascode":    ("nmos",  8.0,   4.0,   1),    # xcas
    "amb_cb_p":       ("pmos",  10.0,  4.0,   1),    # xcb_p
    "amb_cb_n":       ("nmos",  0.15,  6.0,   1),    # xcb_n
    "amb_bypass":     ("nmos",  1.0,   0.13,  1),    # xbyv
    "amb_hold_cap":   ("cmim",  26.0,  26.0,  1),    # xhc
    "amb_vcasp_cap":  ("cmim",  56.0,  56.0,  1),    # xcl_c
    "amb_unit":       ("pmos",  0.3,   36.0,  1),    # units, twins, line, xcl_p and dummies
    "amb_steer":      ("pmos",  1.0,   0.5,   2),    # one steering pair
    "amb_logic_p":    ("pmos",  1.0,   0.13,  1),    # code buffers
    "amb_logic_n":    ("nmos",  1.0,   0.13,  1),
    "amb_logic_half": ("nmos",  0.5,   0.13,  1),    # xin
    "amb_inv_p":      ("pmos",  0.5,   0.13,  1),    # xwi1p, xwi2p
    "amb_inv_n":      ("nmos",  0.5,   0.13,  1),    # xwi1n, xwi2n
    "amb_pull":       ("pmos",  0.5,   0.5,   1),    # xhp
    "amb_off":        ("pmos",  1.0,   0.5,   1),    # xpdl
    "amb_sink":       ("nmos",  0.3,   30.0,  1),    # xhn
    "amb_dump":       ("nmos",  8.0,   2.0,   1),    # xdump
    "amb_filter":     ("rhigh", 0.5,   90.0,  1),    # xrv1 to xrv8
    "amb_ptap":       ("ptap1", 4.0,   0.78,  1),
    "amb_ntap":       ("ntap1", 8.0,   1.0,   1),
    "amb_ntap_row":   ("ntap1", 53.0,  1.0,   1),
    "amb_ntap_bank":  ("ntap1", 11.8,  1.0,   1),
    "amb_ntap_side":  ("ntap1", 1.0,   94.0,  1),
    "amb_ntap_inner": ("ntap1", 36.0,  1.0,   1),
}
COPY_FINGERS = 4
LEVEL_FINGERS = 16

# ---------------------------------------------------------------- floorplan
PITCH       = 0.9        # unit fingers, one above the other
UNIT        = SIZES["amb_unit"][2] + 0.68
AXIS        = UNIT / 2   # lit and twin sides are mirror images about x = AXIS
LINE_X      = 35.6       # gate contacts of every run and their Metal2 line
TAP_AFTER   = (34, 68)   # mirror images, each between two runs, for LU.a
TAP_GAP     = 1.8
ROW_Y       = 22.0       # bottom of bit 0's buffer row
ROW_PITCH   = 11.0
CELL_X      = 43.5       # lit steering pair
DUMP_X      = 43.0
COLUMN_X    = {"B": 47.2, "A": 49.2, "C": 51.2}
PD_OFF_X    = 46.5
VCASP_X     = 52.7
VDD_X       = 53.3
VSS_X       = 53.9
RIGHT_EDGE  = 54.5
TWIN_VDD_X  = -9.82
TWIN_VCASP_X = -10.42
FILTER_PITCH = 1.4
FILTER_X    = [-12.5 - FILTER_PITCH * k for k in range(8)]    # left edges, vcd end first
FILTER_Y    = 2.0
BANK_X      = FILTER_X[-1] - 0.5                              # left edge of the ladder's n-well and ntap
LEFT_EDGE   = FILTER_X[-1] - 1.0
EXIT_Y      = -2.8       # array lines turn onto Metal4 here
VCD_X       = 36.2       # vcd from xcl_p down to the channel on Metal3
CAP_GAP     = 5.0        # between the top capacitor and the two below it, for their tabs

# Metal2 drain tracks right of the array; the twin's are their mirror image
TRACKS = {"line": 37.4, "vdd": 38.0, "g4": 38.6, "g3": 39.2, "g2": 39.8, "g1": 40.4, "g0": 41.0}


def mirror(x):
    return 2 * AXIS - x


def track(net):
    if net.startswith("t"):
        return mirror(TRACKS["g" + net[1:]])
    return TRACKS[net]


# ---------------------------------------------------------------- unit array
def trailing_zeros(number):
    return (number & -number).bit_length() - 1


def array_order():
    """Finger kinds from bottom to top: dummies at both ends, lit and twin
    runs interleaved with line runs, mirror-symmetric about the centre pair.

    Every run is two fingers of one gate net with a poly bridge between them.
    The 15 slots of each half take bit 4 - trailing zeros, so that every bit
    spreads over the half.
    """
    slots = [4 - trailing_zeros(slot) for slot in range(1, 16)]
    unit_runs = [[("g", bit), ("t", bit)] if k % 2 == 0 else [("t", bit), ("g", bit)]
                 for k, bit in enumerate(slots)]
    half = []
    for run in range(25):
        if (run * 10) // 25 != ((run + 1) * 10) // 25:
            half += [("line", None), ("line", None)]
        else:
            half += unit_runs.pop(0)
    return [("dummy", None)] + half + [("g", 0), ("t", 0)] + half[::-1] + [("dummy", None)]


def check_centroids(order):
    centre = (len(order) - 1) / 2
    groups = {}
    for index, kind in enumerate(order):
        groups.setdefault(kind, []).append(index)
    for kind, places in groups.items():
        offset = sum(places) / len(places) - centre
        limit = 0.5 if kind in (("g", 0), ("t", 0)) else 1e-9
        if abs(offset) > limit:
            sys.exit(f"ambdac: {kind} has its centroid {offset:+.2f} fingers off the centre")


def finger_y(index):
    """Bottom of finger index; the array opens for an ntap row after each finger of TAP_AFTER."""
    return index * PITCH + TAP_GAP * sum(index > after for after in TAP_AFTER)


def net_of(kind, bit):
    return {"g": f"g{bit}", "t": f"t{bit}", "line": "line", "dummy": "vdd"}[kind]


def unit_array(cell, devices):
    order = array_order()
    check_centroids(order)
    spans = {}
    for index, (kind, bit) in enumerate(order):
        y = finger_y(index)
        place(cell, devices["amb_unit"], 0.0, y)
        middle = y + 0.15

        # sources and drains; the twin is drawn with its drain on the left
        left, right = ("t" + str(bit), "vdd") if kind == "t" else ("vdd", net_of(kind, bit))
        for strip, net in ((0.15, left), (UNIT - 0.15, right)):
            side = "left" if strip < AXIS else "right"
            x = track(net) if net != "vdd" else (TRACKS["vdd"] if side == "right" else mirror(TRACKS["vdd"]))
            hline(cell, METAL1, strip, x, middle)
            rect(cell, VIA1, x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
            spans.setdefault((net, x), []).append(middle)

    # gate bridges, one contact a run
    x = LINE_X
    for index in range(1, len(order) - 1, 2):
        y = finger_y(index) + 0.3 + (PITCH - 0.3) / 2
        rect(cell, POLY, x - 0.15, y - 0.3, x + 0.15, y + 0.3)
        rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        rect(cell, METAL1, x - 0.15, y - 0.17, x + 0.15, y + 0.17)
        via(cell, x, y, 0, 1)
        spans.setdefault(("line", x), []).append(y)

    # ntap rows inside the array, onto both vdd tracks
    for after in TAP_AFTER:
        y = finger_y(after) + 1.0
        place(cell, devices["amb_ntap_inner"], 0.34, y)
        hline(cell, METAL1, mirror(TRACKS["vdd"]), TRACKS["vdd"], y + 0.5, 0.5)
        for x in (mirror(TRACKS["vdd"]), TRACKS["vdd"]):
            rect(cell, VIA1, x - 0.095, y + 0.405, x + 0.095, y + 0.595)

    # dummy gates, out beyond each end onto the left vdd track
    top = finger_y(len(order) - 1)
    vdd_left = mirror(TRACKS["vdd"])
    for contact, edge in ((-0.4, 0.0), (top + 0.7, top + 0.3)):
        rect(cell, POLY, 0.85, min(contact - 0.15, edge), 1.15, max(contact + 0.15, edge))
        rect(cell, CONT, 0.92, contact - 0.08, 1.08, contact + 0.08)
        hline(cell, METAL1, vdd_left, 1.15, contact)
        rect(cell, VIA1, vdd_left - 0.095, contact - 0.095, vdd_left + 0.095, contact + 0.095)
        spans.setdefault(("vdd", vdd_left), []).append(contact)
    return spans, top


def array_tracks(cell, spans, ends):
    """Metal2 lines over every span of drain stubs and gate contacts, stretched to the ends of each x."""
    for (_, x), ys in spans.items():
        vline(cell, METAL2, x, min(ys + ends.get(x, [])), max(ys + ends.get(x, [])))


# ---------------------------------------------------------------- steering and buffers
def steering(cell, devices, y, twin):
    """One steering pair: outer strip to the input, middle to the units, inner to dump.

    Returns the x of its middle strip and of both gates. The twin is the lit
    pair's mirror image, so in_lit and in_dark see the same junctions and wires.
    """
    flip = mirror if twin else (lambda x: x)
    origin = min(flip(CELL_X), flip(CELL_X + 2.06))
    place(cell, devices["amb_steer"], origin, y + 5.8)
    inner, middle, outer = flip(CELL_X + 0.15), flip(CELL_X + 1.03), flip(CELL_X + 1.91)
    inner_gate, outer_gate = flip(CELL_X + 0.59), flip(CELL_X + 1.47)
    mid = y + 6.3

    # inner gate (sel, or vcasp on the twin) low, outer gate (selb, or vdd) higher
    for gate, contact in ((inner_gate, y + 3.6), (outer_gate, y + 5.0)):
        rect(cell, POLY, gate - 0.25, contact - 0.15, gate + 0.25, y + 5.8)
        rect(cell, CONT, gate - 0.08, contact - 0.08, gate + 0.08, contact + 0.08)
        rect(cell, METAL1, gate - 0.15, contact - 0.15, gate + 0.15, contact + 0.15)
    via(cell, inner_gate, y + 3.6, 0, 1)

    # dump, units, input
    hline(cell, METAL1, inner, flip(DUMP_X), mid)
    rect(cell, VIA1, flip(DUMP_X) - 0.095, mid - 0.095, flip(DUMP_X) + 0.095, mid + 0.095)
    via(cell, middle, mid, 0, 2)
    via(cell, outer, mid, 0, 2)
    return middle, inner_gate, outer_gate


def column(cell, devices, x0, y, nmos):
    """One NMOS over one PMOS finger of the code buffer, gate contact in the gap."""
    place(cell, devices[nmos], x0, y + 2.4)
    place(cell, devices["amb_logic_p"], x0, y + 5.8)
    top = y + 2.4 + SIZES[nmos][1]
    rect(cell, POLY, x0 + 0.34, top, x0 + 0.47, y + 5.8)
    rect(cell, POLY, x0 + 0.05, y + 4.05, x0 + 0.47, y + 4.35)
    rect(cell, CONT, x0 + 0.12, y + 4.12, x0 + 0.28, y + 4.28)
    rect(cell, METAL1, x0 + 0.05, y + 4.05, x0 + 0.35, y + 4.35)

    # PMOS source up to the ntap row
    rect(cell, METAL1, x0 + 0.07, y + 6.7, x0 + 0.23, y + 8.6)
    return top


def buffer_row(cell, devices, bit, y):
    b, a, c = COLUMN_X["B"], COLUMN_X["A"], COLUMN_X["C"]
    column(cell, devices, b, y, "amb_logic_n")
    column(cell, devices, a, y, "amb_logic_n")
    low = column(cell, devices, c, y, "amb_logic_half")

    # vcasp rail under the NMOS, bm between B and A
    hline(cell, METAL1, b + 0.15, VCASP_X, y + 1.3)
    via(cell, VCASP_X, y + 1.3, 0, 2)
    for x in (b + 0.15, c + 0.15):
        rect(cell, METAL1, x - 0.08, y + 1.3, x + 0.08, y + 2.5)
    rect(cell, METAL1, b + 0.58, y + 1.87, b + 0.74, y + 2.5)
    rect(cell, METAL1, a + 0.07, y + 1.87, a + 0.23, y + 2.5)
    hline(cell, METAL1, b + 0.66, a + 0.15, y + 2.0, 0.26)

    # selb: B and A PMOS drains, A NMOS drain, on to the steering pair
    rect(cell, METAL1, b + 0.58, y + 4.87, b + 0.74, y + 5.9)
    rect(cell, METAL1, a + 0.58, y + 3.3, a + 0.74, y + 5.9)
    hline(cell, METAL1, CELL_X + 1.47, a + 0.66, y + 5.0, 0.26)
    hline(cell, METAL1, a + 0.66, c + 0.2, y + 4.2, 0.26)

    # sel: C drains, back to the steering pair on Metal2
    rect(cell, METAL1, c + 0.58, low - 0.1, c + 0.74, y + 5.9)
    via(cell, c + 0.66, y + 3.6, 0, 1)
    hline(cell, METAL2, CELL_X + 0.59, c + 0.66, y + 3.6)

    # code pin and pd_off into the gates
    via(cell, a - 0.3, y + 4.2, 0, 1)
    hline(cell, METAL1, a - 0.3, a + 0.2, y + 4.2, 0.3)
    hline(cell, METAL2, a - 0.3, RIGHT_EDGE, y + 4.2)
    label(cell, f"amb{bit}", METAL2, RIGHT_EDGE, y + 4.2)
    via(cell, PD_OFF_X, y + 4.2, 0, 2)
    hline(cell, METAL1, PD_OFF_X, b + 0.2, y + 4.2, 0.3)

    # taps and well
    tap_row(cell, devices, "amb_ptap", b - 0.9, RIGHT_EDGE, y)
    hline(cell, METAL1, b, VSS_X, y + 0.39, 0.5)
    place(cell, devices["amb_ntap"], b - 0.9, y + 8.4)
    via(cell, VSS_X, y + 0.39, 0, 2)
    via(cell, VDD_X, y + 8.9, 0, 2)
    rect(cell, NWELL, DUMP_X - 0.3, y + 5.3, RIGHT_EDGE, y + 9.64)


def twin_row(cell, devices, y):
    _, inner_gate, outer_gate = steering(cell, devices, y, True)
    hline(cell, METAL2, TWIN_VCASP_X, inner_gate, y + 3.6)
    via(cell, TWIN_VCASP_X, y + 3.6, 1, 2)
    hline(cell, METAL1, TWIN_VDD_X, outer_gate, y + 5.0, 0.26)
    via(cell, TWIN_VDD_X, y + 5.0, 0, 2)
    rect(cell, NWELL, TWIN_VCASP_X + 0.3, y + 5.3, mirror(DUMP_X) + 0.3, y + 7.3)


def code_side(cell, devices, ends):
    for bit in range(5):
        y = ROW_Y + bit * ROW_PITCH
        middle, _, _ = steering(cell, devices, y, False)
        buffer_row(cell, devices, bit, y)
        twin_middle = mirror(middle)
        twin_row(cell, devices, y)

        # units to the pairs on Metal3
        for net, x in ((f"g{bit}", middle), (f"t{bit}", twin_middle)):
            hline(cell, METAL3, track(net), x, y + 6.3)
            via(cell, track(net), y + 6.3, 1, 2)
            ends.setdefault(track(net), []).append(y + 6.3)

    first, last = ROW_Y + 6.3, ROW_Y + 4 * ROW_PITCH + 6.3
    for x, name in ((CELL_X + 1.91, "in_lit"), (mirror(CELL_X + 1.91), "in_dark")):
        vline(cell, METAL3, x, first, last)
        label(cell, name, METAL3, x, last)
    for x in (DUMP_X, mirror(DUMP_X)):
        vline(cell, METAL2, x, EXIT_Y, last)
        via(cell, x, EXIT_Y, 1, 3)
    vline(cell, METAL3, PD_OFF_X, EXIT_Y, last - 2.1)
    via(cell, PD_OFF_X, EXIT_Y, 2, 3)
    label(cell, "pd_off", METAL3, PD_OFF_X, last - 2.1)
    vline(cell, METAL3, VSS_X, EXIT_Y, last - 5.9)
    via(cell, VSS_X, EXIT_Y, 2, 3)
    vline(cell, METAL3, TWIN_VDD_X, -1.7, last - 1.3)
    via(cell, TWIN_VDD_X, -1.7, 0, 2)


# ---------------------------------------------------------------- bias devices
BAND_Y      = -14.2      # bottom of the upper row, above the channel
CHANNEL     = ["vdd", "pgate", "line", "vcasp", "vcd", "pd_off", "win", "hold_b", "hold", "mir", "vcas", "cas",
               "dump", "nbias", "vss"]
QUIET       = 5          # the first tracks, which follow vdd and run over an n-well on vdd
CHANNEL_TOP = BAND_Y - 0.9
LOW_TOP     = CHANNEL_TOP - 0.6 * (len(CHANNEL) - 1) - 0.9
GAP         = 1.0

# Upper row from the left: NMOS, PMOS in the vdd well, NMOS. Lower row: the
# mirror group D L S1 D1 S2 L D, with xcl_n as L, and the hold sink.
# (cell, left, right, gate)
UPPER = [
    [("amb_cascode", "cas", "line", "vcas"), ("amb_cb_n", "vss", "vcas", "vcas")],
    [("amb_copy", "vdd", "mir", "pgate")] * COPY_FINGERS
    + [("amb_cb_p", "vdd", "vcas", "pgate"), ("amb_off", "vdd", "line", "pd_off"),
       ("amb_pull", "vdd", "hold", "pd_off"), ("amb_inv_p", "vdd", "hold_b", "hold"),
       ("amb_inv_p", "vdd", "win", "hold_b")],
    [("amb_bypass", "vcd", "vcasp", "win"),
     ("amb_inv_n", "vss", "hold_b", "hold"), ("amb_inv_n", "vss", "win", "hold_b"),
     ("amb_dump", "vss", "dump", "dump")],
]
LOWER = [
    [("amb_mirror", "vss", "vss", "vss"), ("amb_mirror", "vss", "vcd", "mir"), ("amb_mirror", "vss", "cas", "mir"),
     ("amb_mirror", "vss", "mir", "mir"), ("amb_mirror", "vss", "cas", "mir"), ("amb_mirror", "vss", "vcd", "mir"),
     ("amb_mirror", "vss", "vss", "vss")],
    [("amb_sink", "vss", "hold", "nbias")],
]
UPPER_X     = [LEFT_EDGE + 1.0, -7.0, None]
HOLD_X      = 32.0
VDD_EXIT_X  = 30.0


def channel_y(net):
    return CHANNEL_TOP - 0.6 * CHANNEL.index(net)


def finger(cell, devices, name, x, edge, upward, connect):
    """A single finger with its edge on the channel side at edge, wired into the channel.

    upward is True for the lower row. Returns the x of both strips and of the gate.
    """
    _, width, length, _ = SIZES[name]
    height = max(width, 0.3)
    y = edge if not upward else edge - height
    place(cell, devices[name], x, y)
    strips = (x + 0.15, x + length + 0.53)
    gate = x + 0.34 + length / 2
    left, right, gate_net = connect

    # strips into the channel, from the middle of the finger
    for strip, net in zip(strips, (left, right)):
        target = channel_y(net)
        start = y + height / 2
        rect(cell, METAL1, strip - 0.08, min(start, target), strip + 0.08, max(start, target))
        via(cell, strip, target, 0, 1)

    # gate on the far side, down or up on Metal3
    far = y + height if not upward else y
    contact = far + (0.75 if not upward else -0.75)
    half = min(max(length / 2, 0.15), 1.0)
    stem = min(length / 2, 1.0)
    rect(cell, POLY, gate - stem, min(far, contact), gate + stem, max(far, contact))
    rect(cell, POLY, gate - half, contact - 0.15, gate + half, contact + 0.15)
    rect(cell, CONT, gate - 0.08, contact - 0.08, gate + 0.08, contact + 0.08)
    via(cell, gate, contact, 0, 2)
    rect(cell, METAL1, gate - 0.15, contact - 0.17, gate + 0.15, contact + 0.17)
    vline(cell, METAL3, gate, contact, channel_y(gate_net))
    via(cell, gate, channel_y(gate_net), 1, 2)
    return strips, gate


def clear(x, group, taken, exits):
    """True if a lower group started at x keeps its strips and gates off the upper row's and the exits.

    An upper line only meets a lower one at the same x if it reaches down to
    the lower one's track or below it.
    """
    ends = taken["gates"] + [(other, channel_y(net)) for other, (net, _) in exits.items()]
    for name, left, right, gate_net in group:
        length = SIZES[name][2]
        strips, gate = (x + 0.15, x + length + 0.53), x + 0.34 + length / 2
        for strip, net in zip(strips, (left, right)):
            if any(abs(strip - other) < 0.7 and low < channel_y(net) + 0.3 for other, low in taken["strips"]):
                return False
        if any(abs(gate - other) < 0.8 and low < channel_y(gate_net) + 0.3 for other, low in ends):
            return False
        x += length + 0.68 + GAP
    return True


def bias_devices(cell, devices, exits):
    """Both rows; returns the x of every channel net's connections and the groups' extents."""
    used = {net: [] for net in CHANNEL}
    taken = {"strips": [], "gates": []}
    groups = []
    for start, group in zip(UPPER_X, UPPER):
        x = start if start is not None else groups[-1][1] + 2.0
        first = x
        for name, *nets in group:
            length = SIZES[name][2]
            while any(abs(x + 0.34 + length / 2 - exit) < 0.8 for exit in exits):
                x += 0.2
            strips, gate = finger(cell, devices, name, x, BAND_Y, False, nets)
            for position, net in zip(strips + (gate,), nets):
                used[net].append(position)
            taken["strips"] += [(strip, channel_y(net)) for strip, net in zip(strips, nets)]
            taken["gates"].append((gate, channel_y(nets[2])))
            x += length + 0.68 + GAP
        groups.append((first, x - GAP))

    # Each lower group keeps one pitch and moves whole until its strips clear
    # the upper strips on Metal1 and its gates the upper gates and the exits
    # on Metal3.
    x = LEFT_EDGE + 1.0
    for group in LOWER:
        while not clear(x, group, taken, exits):
            x += 0.1
        for name, *nets in group:
            strips, gate = finger(cell, devices, name, x, LOW_TOP, True, nets)
            for position, net in zip(strips + (gate,), nets):
                used[net].append(position)
            x += SIZES[name][2] + 0.68 + GAP
    groups.append((LEFT_EDGE + 1.0, x - GAP))
    return used, groups


def tap_row(cell, devices, name, x0, x1, y):
    """As many tap cells as fit between x0 and x1, joined on Metal1."""
    width = SIZES[name][1]
    count = max(1, int((x1 - x0 + 0.5) // (width + 0.5)))
    for k in range(count):
        place(cell, devices[name], x0 + k * (width + 0.5), y)
    rect(cell, METAL1, x0 + 0.22, y + 0.14, x0 + count * (width + 0.5) - 0.72, y + 0.64)


# ---------------------------------------------------------------- filter
def filter_strips(cell, devices):
    """The vcasp ladder, xrv1 to xrv8 from the array outward, both ends at the bottom.

    Returns the x of both ends by net and the y of the ends.
    """
    for x in FILTER_X:
        place(cell, devices["amb_filter"], x, FILTER_Y)
    length = SIZES["amb_filter"][2]
    bottom, top = FILTER_Y - 0.28, FILTER_Y + length + 0.28
    ladder = [x + 0.25 for x in FILTER_X]
    for k in range(len(ladder) - 1):
        hline(cell, METAL1, ladder[k], ladder[k + 1], top if k % 2 == 0 else bottom, 0.26)
    for x in (ladder[0], ladder[-1]):
        via(cell, x, bottom, 0, 3)
    return {"vcd": ladder[0], "vcasp": ladder[-1]}, bottom


# ---------------------------------------------------------------- steering level
def level_diode(cell, devices, top):
    """xcl_p above the top dummy, unit fingers in bridged pairs with gates and drains on vcd.

    Returns the y of vcd's Metal2 join above the last finger.
    """
    vdd_left = mirror(TRACKS["vdd"])
    gate_x, drain_x = LINE_X, TRACKS["line"]

    # An ntap row between the array and xcl_p keeps the upper runs within LU.a.
    place(cell, devices["amb_ntap_inner"], 0.34, top + 1.3)
    hline(cell, METAL1, vdd_left, TRACKS["vdd"], top + 1.8, 0.5)
    for x in (vdd_left, TRACKS["vdd"]):
        rect(cell, VIA1, x - 0.095, top + 1.705, x + 0.095, top + 1.895)

    rows = [top + 3.0 + PITCH * k for k in range(LEVEL_FINGERS)]
    for y in rows:
        place(cell, devices["amb_unit"], 0.0, y)
        for strip, x in ((0.15, vdd_left), (UNIT - 0.15, drain_x)):
            hline(cell, METAL1, strip, x, y + 0.15)
            rect(cell, VIA1, x - 0.095, y + 0.055, x + 0.095, y + 0.245)

    # gate bridges, one a pair
    for y in rows[::2]:
        bridge = y + 0.6
        rect(cell, POLY, gate_x - 0.15, bridge - 0.3, gate_x + 0.15, bridge + 0.3)
        rect(cell, CONT, gate_x - 0.08, bridge - 0.08, gate_x + 0.08, bridge + 0.08)
        rect(cell, METAL1, gate_x - 0.15, bridge - 0.17, gate_x + 0.15, bridge + 0.17)
        via(cell, gate_x, bridge, 0, 1)

    # gates and drains joined above the last finger
    join = rows[-1] + 0.9
    vline(cell, METAL2, gate_x, rows[0] + 0.6, join)
    vline(cell, METAL2, drain_x, rows[0] + 0.15, join)
    hline(cell, METAL2, gate_x, drain_x, join)
    via(cell, VCD_X, join, 1, 2)
    return join


# ---------------------------------------------------------------- top
def build(devices_path, out_path):
    devices = read_devices(devices_path)
    dac = gdstk.Cell("ambdac")

    # unit array, xcl_p above it, drain tracks and wells
    spans, top = unit_array(dac, devices)
    join = level_diode(dac, devices, top)
    roof = join + 0.8
    vdd_left = mirror(TRACKS["vdd"])
    ends = {TRACKS["line"]: [EXIT_Y], LINE_X: [-0.9],
            TRACKS["vdd"]: [-1.7, roof + 0.5], vdd_left: [-1.7, roof + 0.5]}
    code_side(dac, devices, ends)
    array_tracks(dac, spans, ends)
    hline(dac, METAL2, LINE_X, TRACKS["line"], -0.9)
    via(dac, TRACKS["line"], EXIT_Y, 1, 3)
    for x in (TRACKS["vdd"], mirror(TRACKS["vdd"])):
        via(dac, x, -1.7, 0, 1)
        via(dac, x, roof + 0.5, 0, 1)
    place(dac, devices["amb_ntap_row"], -10.6, -2.2)
    place(dac, devices["amb_ntap_row"], -10.6, roof)
    # The side columns start 1.5 um clear of the row for NBL.b.
    for x in (41.4, mirror(42.4)):
        place(dac, devices["amb_ntap_side"], x, 0.8)
        rect(dac, METAL1, x + 0.08, -1.3, x + 0.92, 1.2)
    rect(dac, NWELL, mirror(42.7), -2.44, 42.7, roof + 1.24)

    # vcd down the array, vcasp of the code side
    vline(dac, METAL3, VCD_X, EXIT_Y, join)
    via(dac, VCD_X, EXIT_Y, 2, 3)
    vline(dac, METAL3, VCASP_X, EXIT_Y, ROW_Y + 4 * ROW_PITCH + 1.3)
    via(dac, VCASP_X, EXIT_Y, 2, 3)

    # vdd of the code side over the top ntap row
    vline(dac, METAL3, VDD_X, ROW_Y + 8.9, roof + 0.5)
    hline(dac, METAL3, 41.9, VDD_X, roof + 0.5)
    via(dac, 41.9, roof + 0.5, 0, 2)

    # vcasp ladder in its own n-well, tied by an ntap row under it
    heads, head_y = filter_strips(dac, devices)
    place(dac, devices["amb_ntap_bank"], BANK_X, -2.2)
    rect(dac, METAL1, BANK_X + SIZES["amb_ntap_bank"][1] - 0.3, -2.17, -10.3, -1.23)
    rect(dac, NWELL, BANK_X - 0.24, -2.44, mirror(42.7), roof + 1.24)

    # capacitors, bottom plates on vdd through the array's vdd tracks
    sizes = {name: SIZES[name][1] for name in ("amb_vcasp_cap", "amb_hold_cap")}
    vcasp_cap = (LEFT_EDGE + 0.6, roof + 0.64 - sizes["amb_vcasp_cap"])
    below = vcasp_cap[1] - CAP_GAP
    hold_cap = (RIGHT_EDGE - 0.6 - sizes["amb_hold_cap"], below - sizes["amb_hold_cap"])
    for name, (x, y) in (("amb_vcasp_cap", vcasp_cap), ("amb_hold_cap", hold_cap)):
        place(dac, devices[name], x, y)

    # top plates: vcasp onto the twin gate line, hold down to the channel
    vcasp_pad = plate_tab(dac, TWIN_VCASP_X, vcasp_cap[1] + 0.47, -1)
    via(dac, TWIN_VCASP_X, vcasp_pad, 2, 4)
    vline(dac, METAL3, TWIN_VCASP_X, EXIT_Y, max(vcasp_pad, ROW_Y + 4 * ROW_PITCH + 3.6))
    via(dac, TWIN_VCASP_X, EXIT_Y, 2, 3)
    hold_pad = plate_tab(dac, HOLD_X, hold_cap[1] + 0.47, -1)
    via(dac, HOLD_X, hold_pad, 3, 4)
    for x, y in ((vdd_left, vcasp_cap[1] + 40.0), (TRACKS["vdd"], hold_cap[1] + 12.0)):
        via(dac, x, y, 1, 4)

    # array lines and ladder ends onto Metal4, down to the channel
    exits = {
        heads["vcd"]: ("vcd", head_y), heads["vcasp"]: ("vcasp", head_y),
        TRACKS["line"]: ("line", EXIT_Y), VCD_X: ("vcd", EXIT_Y),
        DUMP_X: ("dump", EXIT_Y), mirror(DUMP_X): ("dump", EXIT_Y),
        PD_OFF_X: ("pd_off", EXIT_Y), VCASP_X: ("vcasp", EXIT_Y), TWIN_VCASP_X: ("vcasp", EXIT_Y),
        VSS_X: ("vss", EXIT_Y), HOLD_X: ("hold", hold_pad), VDD_EXIT_X: ("vdd", -1.7),
    }
    via(dac, VDD_EXIT_X, -1.7, 0, 3)
    used, groups = bias_devices(dac, devices, exits)
    for x, (net, start) in exits.items():
        vline(dac, METAL4, x, channel_y(net), start)
        via(dac, x, channel_y(net), 1, 3)
        used[net].append(x)

    # channel tracks; the bias pins leave on the left
    for net in ("pgate", "nbias", "vss"):
        used[net].append(LEFT_EDGE)
    for net, xs in used.items():
        if xs:
            hline(dac, METAL2, min(xs), max(xs), channel_y(net))
    for net in ("pgate", "nbias"):
        label(dac, net, METAL2, LEFT_EDGE, channel_y(net))

    # Wells. A strip under the quiet tracks puts their substrate capacitance
    # on vdd.
    left, right = groups[1]
    rect(dac, NWELL, left - 0.5, BAND_Y - 0.5, right + 0.5, -2.2)
    rect(dac, NWELL, LEFT_EDGE, channel_y(CHANNEL[QUIET - 1]) - 0.4, RIGHT_EDGE, BAND_Y - 0.35)

    # substrate ties: above both upper NMOS groups, under the lower row
    low_tap = LOW_TOP - SIZES["amb_mirror"][1] - 2.4
    tap_row(dac, devices, "amb_ptap", LEFT_EDGE + 0.3, groups[0][1], -4.8)
    tap_row(dac, devices, "amb_ptap", groups[2][0] - 0.5, RIGHT_EDGE - 0.5, -4.8)
    tap_row(dac, devices, "amb_ptap", LEFT_EDGE + 0.3, groups[3][1], low_tap)
    vline(dac, METAL1, LEFT_EDGE + 0.4, low_tap + 0.39, -4.41)
    via(dac, LEFT_EDGE + 0.4, channel_y("vss"), 0, 1)
    hline(dac, METAL1, groups[2][0], VSS_X, -4.41, 0.5)
    via(dac, VSS_X, -4.41, 0, 2)
    vline(dac, METAL3, VSS_X, EXIT_Y, -4.41)

    label(dac, "vdd", METAL1, 0.0, -1.7)
    label(dac, "vss", METAL1, LEFT_EDGE + 0.4, low_tap + 0.39)

    write(dac, out_path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/devices.gds",
          sys.argv[2] if len(sys.argv) > 2 else "build/gds/ambdac.gds")
