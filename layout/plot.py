# Layout picture for the datasheet

import sys

import gdstk
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn from the bottom up
LAYERS = [
    ((31, 0), "NWell", "#c8e6c9"),
    ((1, 0), "Activ", "#66bb6a"),
    ((5, 0), "GatPoly", "#e53935"),
    ((8, 0), "Metal1", "#1e88e5"),
    ((10, 0), "Metal2", "#8e24aa"),
    ((30, 0), "Metal3", "#fb8c00"),
    ((50, 0), "Metal4", "#00897b"),
    ((67, 0), "Metal5", "#6d4c41"),
    ((36, 0), "MIM", "#fdd835"),
    ((126, 0), "TopMetal1", "#546e7a"),
]


def main(gds, cell_name, png):
    library = gdstk.read_gds(gds)
    cells = {cell.name: cell for cell in library.cells}
    if cell_name not in cells:
        sys.exit(f"plot: no cell {cell_name} in {gds}")
    top = cells[cell_name].copy(cell_name + "_flat").flatten()
    print(f"plot: {len(top.polygons)} polygons in {cell_name}")

    # draw each layer translucent, so the array and the devices both show
    figure, axes = plt.subplots(figsize=(6, 6), dpi=110)
    for (layer, datatype), name, colour in LAYERS:
        shapes = [p.points for p in top.polygons if (p.layer, p.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.45, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell_name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python layout/plot.py GDS CELL PNG")
    main(*sys.argv[1:])
