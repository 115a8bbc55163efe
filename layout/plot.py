"""Plot of the drawn CML core"""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

CELLS = ("cml_clkbuf", "cml_div2", "cml_mux2")
# drawing order, bottom first: (layer, datatype), colour, opacity
LAYERS = [
    ((31, 0), "#c8c8c8", 0.5),   # NWell
    ((1, 0), "#2e9e3e", 0.7),    # Activ
    ((5, 0), "#d62728", 0.8),    # GatPoly
    ((28, 0), "#8c564b", 0.5),   # SalBlock (rppd bodies)
    ((8, 0), "#1f77b4", 0.35),   # Metal1
    ((10, 0), "#9467bd", 0.35),  # Metal2
    ((30, 0), "#17becf", 0.35),  # Metal3
    ((50, 0), "#bcbd22", 0.35),  # Metal4
    ((67, 0), "#ff7f0e", 0.35),  # Metal5
    ((36, 0), "#e377c2", 0.5),   # MIM
    ((126, 0), "#7f7f7f", 0.35), # TopMetal1
]
GAP = 10.0


def polygons(path, name):
    """Every polygon of cell NAME in the GDS at PATH, flattened, by (layer, datatype)."""
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise SystemExit(f"{path} has no cell {name}")
    flat = cells[name].copy(name + "_flat").flatten()
    shapes = {}
    for polygon in flat.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    return shapes, flat.bounding_box()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--out", default="doc/layout.png")
    args = parser.parse_args()

    print("plotting the drawn core from", args.gds)
    figure, axes = plt.subplots(figsize=(10, 4.2), dpi=110)
    x = 0.0
    for name in CELLS:
        shapes, ((x0, y0), (x1, y1)) = polygons(Path(args.gds) / f"{name}.gds", name)
        for key, colour, alpha in LAYERS:
            moved = [[(px - x0 + x, py - y0) for px, py in points] for points in shapes.get(key, [])]
            axes.add_collection(PolyCollection(moved, facecolors=colour, edgecolors="none", alpha=alpha))
        axes.add_patch(plt.Rectangle((x, 0), x1 - x0, y1 - y0, fill=False, edgecolor="black", linewidth=0.8))
        axes.text(x + (x1 - x0) / 2, y1 - y0 + 2, f"{name}\n{x1 - x0:.1f} x {y1 - y0:.1f} um",
                  ha="center", va="bottom", fontsize=9)
        x += x1 - x0 + GAP

    # label the layers
    names = ["NWell", "Activ", "GatPoly", "SalBlock", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM",
             "TopMetal1"]
    handles = [plt.Rectangle((0, 0), 1, 1, facecolor=colour, alpha=alpha) for _, colour, alpha in LAYERS]
    axes.legend(handles, names, loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8, frameon=False)
    axes.set_aspect("equal")
    axes.autoscale_view()
    axes.set_ylim(bottom=-2, top=axes.get_ylim()[1] + 12)
    axes.set_xlabel("um")
    axes.set_title("Drawn CML core, from the layout scripts' GDS")
    figure.tight_layout()
    figure.savefig(args.out)
    print("wrote", args.out)


if __name__ == "__main__":
    main()
