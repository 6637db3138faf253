# ----------------------------------------------------------------------------
# draw.py  Shapes, vias and transistor wiring for the layout scripts
# ----------------------------------------------------------------------------
"""Dimensions are in um. A block script places the kit device cells of
build/gds/devices.gds (made by layout/devices.py) and wires them with these."""
from pathlib import Path

import gdstk

# ---------------------------------------------------------------- layers
ACTIV     = (1, 0)
POLY      = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
VIA3      = (49, 0)
VIA4      = (66, 0)
NWELL     = (31, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
METALS    = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS      = [VIA1, VIA2, VIA3, VIA4]
LABEL     = 25

WIRE      = 0.3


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


def wire(cell, layer, *points, width=WIRE):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == y1:
            hline(cell, layer, x0, x1, y0, width)
        else:
            vline(cell, layer, x0, y0, y1, width)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=LABEL))


def read_devices(path):
    """The device cells of a GDS file, by name."""
    return {device.name: device for device in gdstk.read_gds(path).cells}


def plate_tab(cell, x, plate, direction=1):
    """TopMetal1 tab from a MIM top plate's edge to a Metal5 pad 2.6 um beyond it; returns the pad's y."""
    drop = plate + direction * 2.6
    rect(cell, TOPMETAL1, x - 0.82, plate - direction * 0.5, x + 0.82, drop + direction * 0.7)
    rect(cell, TOPVIA1, x - 0.21, drop - 0.21, x + 0.21, drop + 0.21)
    rect(cell, METAL5, x - 0.31, drop - 0.31, x + 0.31, drop + 0.31)
    return drop


def place(cell, device, x, y):
    cell.add(gdstk.Reference(device, (x, y)))


def strip_via(cell, x, y):
    """Metal1 pad and Via1 on a vertical contact strip, for a drain bus on Metal2."""
    rect(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ---------------------------------------------------------------- transistors
def mos(cell, device, x, y, fingers, length, gate_up, drain_y, width=10.0):
    """Place a multi-finger MOS and wire it: sources to a bus, drains to an M2 bus, gates to a poly bar.

    Returns the source bus, drain bus and gate bar as (x0, x1, y) centre lines.
    """
    place(cell, device, x, y)
    pitch = length + 0.38
    strips = [x + 0.15 + pitch * k for k in range(fingers + 1)]
    gates = [x + 0.34 + length / 2 + pitch * k for k in range(fingers)]

    # sources
    sign = -1 if gate_up else 1
    edge = y if gate_up else y + width
    source_y = edge + sign * 0.8
    for strip in strips[::2]:
        rect(cell, METAL1, strip - 0.08, edge, strip + 0.08, source_y)
    rect(cell, METAL1, strips[0] - 0.08, source_y - 0.2, strips[-1] + 0.08, source_y + 0.2)

    # drains
    for strip in strips[1::2]:
        strip_via(cell, strip, drain_y)

    # gates
    edge = y + width if gate_up else y
    bar_y = edge - sign * 0.75
    for gate in gates:
        rect(cell, POLY, gate - length / 2, edge, gate + length / 2, bar_y)
        rect(cell, CONT, gate - 0.08, bar_y - 0.08, gate + 0.08, bar_y + 0.08)
    rect(cell, POLY, gates[0] - length / 2, bar_y - 0.2, gates[-1] + length / 2, bar_y + 0.2)
    return (strips[0], strips[-1], source_y), (strips[1], strips[-2], drain_y), (gates[0], gates[-1], bar_y)


def write(cell, path):
    """Write a top cell and every cell below it to a GDS file."""
    out = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    out.add(cell, *cell.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(path)
