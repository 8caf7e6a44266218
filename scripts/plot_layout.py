#!/usr/bin/env python3
"""Plots a drawn khotsense cell from its GDS (doc/plots/khot_core_layout.png, doc/plots/khot_startup_layout.png)."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layers, bottom up: (layer, datatype), colour, opacity
STYLE = [
    ((64, 20), "#c8e6c9", 0.5),   # nwell
    ((65, 20), "#2e7d32", 0.8),   # diff
    ((65, 44), "#8d6e63", 0.8),   # tap
    ((66, 20), "#c62828", 0.7),   # poly
    ((86, 20), "#f8bbd0", 0.3),   # rpm
    ((67, 20), "#7e57c2", 0.35),  # li1
    ((68, 20), "#1e88e5", 0.35),  # met1
    ((69, 20), "#ef6c00", 0.35),  # met2
    ((70, 20), "#00897b", 0.35),  # met3
    ((89, 44), "#5d4037", 0.5),   # capm
    ((71, 20), "#fdd835", 0.35),  # met4
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/khot_core.gds")
    parser.add_argument("--cell", help="default: the name of the GDS file")
    parser.add_argument("--out", default="doc/plots/khot_core_layout.png")
    parser.add_argument("--size", type=float, nargs=2, default=(7.5, 6.4), metavar=("WIDTH", "HEIGHT"), help="inches")
    arguments = parser.parse_args()

    name = arguments.cell or Path(arguments.gds).stem
    library = gdstk.read_gds(arguments.gds)
    cell = next(cell for cell in library.cells if cell.name == name)
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    figure, axes = plt.subplots(figsize=arguments.size, dpi=110)
    for layer, colour, alpha in STYLE:
        if layer in shapes:
            axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cell.get_labels():
        axes.annotate(label.text, label.origin, fontsize=5, color="black")
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    figure.tight_layout()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
