#!/usr/bin/env python3
# =============================================================================
# plot_layout.py   PNG of a drawn cell from its GDS
# =============================================================================
import argparse

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# ---- layers drawn, bottom first --------------------------------------------------
STYLE = [
    ((64, 20), "nwell", "#d9d9a0", 0.5),
    ((65, 20), "diff", "#4caf50", 0.8),
    ((65, 44), "tap", "#2e7d32", 0.8),
    ((66, 20), "poly", "#e53935", 0.8),
    ((86, 20), "rpm", "#f8bbd0", 0.5),
    ((67, 20), "li", "#8e24aa", 0.35),
    ((68, 20), "met1", "#1e88e5", 0.35),
    ((69, 20), "met2", "#fb8c00", 0.35),
    ((70, 20), "met3", "#6d4c41", 0.30),
    ((89, 44), "capm", "#00acc1", 0.25),
    ((71, 20), "met4", "#546e7a", 0.15),
]


def polygons(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    return [[(p.x * scale, p.y * scale) for p in polygon.to_simple_polygon().each_point()]
            for polygon in region.each()]


def main():
    parser = argparse.ArgumentParser(description="draw a GDS cell as a PNG")
    parser.add_argument("gds")
    parser.add_argument("--cell", default=None)
    parser.add_argument("--png", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    box = cell.dbbox()
    width, height = box.width(), box.height()

    figure, axes = plt.subplots(figsize=(16, max(2.5, 16 * height / width + 0.8)), dpi=110)
    for pair, name, colour, alpha in STYLE:
        shapes = polygons(layout, cell, pair)
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    # block names at the lower left of each placed block
    for instance in cell.each_inst():
        outline = instance.dbbox()
        axes.annotate(layout.cell(instance.cell_index).name, (outline.left, outline.bottom),
                      xytext=(3, 3), textcoords="offset points", fontsize=7)
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(args.title or f"{cell.name}, {width:.1f} x {height:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"{cell.name}: width {width:.1f} um, height {height:.1f} um, "
          f"area {width * height:.0f} um2")


if __name__ == "__main__":
    main()
