# ----------------------------------------------------------------------------
# plot.py  Picture of a drawn block for the documents
# ----------------------------------------------------------------------------
"""Usage: python layout/plot.py [build/gds/core.gds] [doc/core_layout.png]"""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# ---------------------------------------------------------------- layers
LAYERS = [
    ((31, 0),  "NWell",    "#c8b400", 0.25),
    ((1, 0),   "Activ",    "#2e9e2e", 0.55),
    ((128, 0), "Resistor", "#8a8a8a", 0.70),
    ((5, 0),   "GatPoly",  "#c0392b", 0.65),
    ((8, 0),   "Metal1",   "#1f5fbf", 0.45),
    ((10, 0),  "Metal2",   "#d35400", 0.45),
    ((30, 0),  "Metal3",   "#8e44ad", 0.55),
    ((50, 0),  "Metal4",   "#16a085", 0.45),
    ((67, 0),  "Metal5",   "#7f8c8d", 0.40),
    ((36, 0),  "MIM",      "#e84393", 0.35),
    ((126, 0), "TopMetal1", "#2c3e50", 0.30),
]


def main(source="build/gds/core.gds", target="doc/core_layout.png"):
    library = gdstk.read_gds(source)
    (cell,) = library.top_level()
    (x0, y0), (x1, y1) = cell.bounding_box()

    # long side 8.4 in, short side to scale but room for the legend
    width, height = x1 - x0, y1 - y0
    size = (max(3.6, 8.4 * width / height), 8.4) if height >= width else (8.4, max(3.6, 8.4 * height / width))
    figure, axes = plt.subplots(figsize=size, dpi=110)
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=name))

    # port names
    for text in cell.get_labels(depth=0):
        axes.annotate(text.text, text.origin, fontsize=5, ha="center", va="center")

    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=7)
    axes.set_ylabel("y (um)", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=4, fontsize=5, frameon=False)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
