# ----------------------------------------------------------------------------
# latchup.py: LU.b measured on every point of N+ active
# ----------------------------------------------------------------------------
"""Usage: python -m pipnirsfront.latchup LAYOUT.gds [--cell NAME] [--step UM]

Every point of N+ active outside an n-well must lie within 20 um of a
substrate tie (P+ active outside an n-well). The kit's DRC deck only flags N+
areas that no part of lies that close, so this script samples the whole N+
area on a grid, adds every vertex and edge point, and takes the distance of
each sample to the nearest tie edge. The figure printed is the largest
sampled distance plus half the grid diagonal, an upper bound of the true
maximum because distance changes by at most one unit per unit of travel.

Layers and derivations follow the kit's DRC deck: N+ active is Activ not
pSD and not nSD:block, a tie is Activ and pSD, and both are taken outside
NWell and PWell:block. Exit status 1 above the limit, and for a missing or
unreadable file or a layout with no N+ active outside an n-well.
"""

import argparse
import math
import sys
from pathlib import Path

import gdstk
import numpy as np

LIMIT_UM      = 20.0
STEP_UM       = 0.05

# ---------------------------------------------------------------- kit layers
ACTIV         = (1, 0)
PSD           = (14, 0)
NSD_BLOCK     = (7, 21)
NWELL         = (31, 0)
PWELL_BLOCK   = (46, 21)


class LayoutError(Exception):
    """A layout that cannot be measured."""


def _layer(cell, pair):
    return cell.get_polygons(layer=pair[0], datatype=pair[1])


def regions(path, cell_name=None):
    """N+ active and substrate ties outside the n-wells, flattened."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: not a readable GDS ({error})") from None

    # cell
    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        cells = library.top_level()
        if len(cells) != 1:
            names = " ".join(cell.name for cell in cells) or "none"
            raise LayoutError(f"{path}: name the cell to measure, top cells: {names}")
    cell = cells[0]

    # derivations
    activ = _layer(cell, ACTIV)
    outside = _layer(cell, NWELL) + _layer(cell, PWELL_BLOCK)
    nplus = gdstk.boolean(activ, _layer(cell, PSD) + _layer(cell, NSD_BLOCK), "not")
    nplus = gdstk.boolean(nplus, outside, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, _layer(cell, PSD), "and"), outside, "not")
    if not nplus:
        raise LayoutError(f"{path}: no N+ active outside an n-well in {cell.name}, nothing to measure")
    return nplus, ties


def samples(polygon, step):
    """Grid points inside a polygon, its vertices and points along its edges."""
    points = np.asarray(polygon.points)
    (x0, y0), (x1, y1) = polygon.bounding_box()
    xs = np.arange(x0 + step / 2, x1, step)
    ys = np.arange(y0 + step / 2, y1, step)
    grid = np.stack(np.meshgrid(xs, ys), -1).reshape(-1, 2)
    if len(grid):
        grid = grid[np.asarray(gdstk.inside(grid, [polygon]), dtype=bool)]
    edges = [points]
    for start, end in zip(points, np.roll(points, -1, axis=0)):
        count = max(1, int(math.ceil(np.hypot(*(end - start)) / step)))
        fraction = np.linspace(0.0, 1.0, count + 1)[:, None]
        edges.append(start + fraction * (end - start))
    return np.concatenate([grid.reshape(-1, 2)] + edges)


def distances(points, ties, chunk=20000):
    """Distance from each point to the nearest tie edge (the points lie outside every tie)."""
    if not ties:
        return np.full(len(points), math.inf)
    starts = np.concatenate([polygon.points for polygon in ties])
    ends = np.concatenate([np.roll(polygon.points, -1, axis=0) for polygon in ties])
    along = ends - starts
    length2 = np.maximum((along ** 2).sum(1), 1e-18)
    result = np.empty(len(points))
    for first in range(0, len(points), chunk):
        block = points[first:first + chunk, None, :]
        t = np.clip(((block - starts) * along).sum(2) / length2, 0.0, 1.0)
        nearest = starts + t[..., None] * along
        result[first:first + chunk] = np.sqrt(((block - nearest) ** 2).sum(2)).min(1)
    return result


def measure(path, cell_name=None, step=STEP_UM):
    """Upper bound of the largest N+ to tie distance in um, and the worst sample."""
    nplus, ties = regions(path, cell_name)
    worst, where = -1.0, None
    for polygon in nplus:
        points = samples(polygon, step)
        found = distances(points, ties)
        index = int(np.argmax(found))
        if found[index] > worst:
            worst, where = float(found[index]), tuple(points[index])
    return worst + step / math.sqrt(2), where


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pipnirsfront.latchup",
                                     description="LU.b on every point of N+ active.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--step", type=float, default=STEP_UM, help="sampling grid, um")
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help="largest distance allowed, um")
    args = parser.parse_args(argv)
    try:
        worst, where = measure(args.gds, args.cell, args.step)
    except LayoutError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(worst):
        print(f"latchup: {args.gds}: N+ active but no substrate tie at all", file=sys.stderr)
        return 1
    print(f"lu_b_max_um = {worst:.2f}")
    print(f"latchup: worst point at ({where[0]:.2f}, {where[1]:.2f}) um, limit {args.limit:g} um", file=sys.stderr)
    return 0 if worst <= args.limit else 1


if __name__ == "__main__":
    sys.exit(main())
