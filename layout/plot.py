"""Plots a GDS file of the core, layer by layer, to a PNG."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layers, bottom first: colour and opacity
STYLE = [
    ((64, 18), "#b0b0b0", 0.25, "deep n-well"),
    ((64, 20), "#d9c27a", 0.35, "n-well"),
    ((65, 20), "#3a9d3a", 0.7, "diffusion"),
    ((65, 44), "#1f6f1f", 0.7, "tap"),
    ((66, 20), "#d03030", 0.6, "poly"),
    ((67, 20), "#8a5ab0", 0.35, "li"),
    ((68, 20), "#3060d0", 0.35, "metal 1"),
    ((69, 20), "#d070d0", 0.35, "metal 2"),
    ((70, 20), "#30b0b0", 0.3, "metal 3"),
    ((71, 20), "#e09030", 0.3, "metal 4"),
]
MIM = (89, 44)


def main(argv):
    source, target = argv[1], argv[2]
    library = gdstk.read_gds(source)
    top = library.top_level()[0]
    polygons = top.get_polygons()
    figure, axes = plt.subplots(figsize=(9, 7), dpi=110)
    for key, colour, alpha, name in STYLE:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    caps = [p.points for p in polygons if (p.layer, p.datatype) == MIM]
    axes.add_collection(PolyCollection(caps, facecolors="none", edgecolors="black", linewidths=0.8, label="MIM"))
    for label in top.labels:
        if label.texttype == 5:
            axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="center", weight="bold")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv)
