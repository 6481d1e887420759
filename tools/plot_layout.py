"""Plot of a drawn cell's main layers, for the documents."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# LAYERS
# GDS layer and datatype of the kit, lowest first, with the colours of the plot.
LAYERS = [
    ("nwell", (64, 20), "#e8e0b0"),
    ("diff", (65, 20), "#3a9a3a"),
    ("poly", (66, 20), "#c03030"),
    ("li1", (67, 20), "#8060c0"),
    ("met1", (68, 20), "#3060d0"),
    ("met2", (69, 20), "#d070d0"),
    ("met3", (70, 20), "#40b0b0"),
    ("capm", (89, 44), "#f0a020"),
    ("met4", (71, 20), "#707070"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cells = {cell.name: cell for cell in library.cells}
    if args.cell not in cells:
        raise SystemExit(f"plot_layout: no cell {args.cell} in {args.gds}")
    cell = cells[args.cell].flatten()

    figure, axes = plt.subplots(figsize=(8, 8), dpi=100)
    for name, (layer, datatype), colour in LAYERS:
        shapes = [polygon.points for polygon in cell.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.45, label=name))

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(f"{args.cell}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(handles=[Patch(color=colour, alpha=0.6, label=name) for name, _, colour in LAYERS],
                loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
