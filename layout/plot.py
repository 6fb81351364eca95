import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS SHOWN, bottom first
SHOWN = [
    ((1, 0), "#3a9e3a", "Activ"),
    ((5, 0), "#c0392b", "GatPoly"),
    ((8, 0), "#2e86c1", "Metal1"),
    ((10, 0), "#d4ac0d", "Metal2"),
    ((30, 0), "#8e44ad", "Metal3"),
    ((50, 0), "#16a085", "Metal4"),
    ((67, 0), "#7f8c8d", "Metal5"),
    ((36, 0), "#e67e22", "MIM"),
    ((126, 0), "#5d6d7e", "TopMetal1"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="wacod_rfcore")
    arguments = parser.parse_args()

    library = gdstk.read_gds(arguments.gds)
    cell = next(c for c in library.cells if c.name == arguments.cell)
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(8, 6), dpi=100)
    for key, colour, name in SHOWN:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.45, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="lower right", fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
