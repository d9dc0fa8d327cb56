"""Draws a block's GDS as a picture of its diffusion, poly, local interconnect and first three metals."""

import argparse
import pathlib
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype, name, colour and opacity, drawn from the bottom up
LAYERS = [
    (64, 20, "n-well", "#c8c8c8", 0.35),
    (65, 20, "diffusion", "#2e8b57", 0.55),
    (65, 44, "tap", "#8b4513", 0.7),
    (66, 20, "poly", "#d62728", 0.55),
    (67, 20, "li", "#9467bd", 0.35),
    (68, 20, "metal1", "#1f77b4", 0.35),
    (69, 20, "metal2", "#ff7f0e", 0.3),
    (70, 20, "metal3", "#17becf", 0.3),
]


def polygons(layout, top, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    found = []
    for polygon in region.each():
        points = [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
        found.append(points)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--title", required=True)
    parser.add_argument("--width", type=float, default=8.0, help="picture width in inches")
    args = parser.parse_args(argv)
    layout = db.Layout()
    try:
        layout.read(str(args.gds))
    except RuntimeError as error:
        print(f"plot_layout: {args.gds}: {error}", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"plot_layout: {args.gds}: {len(tops)} top cells, expected one", file=sys.stderr)
        return 1
    box = tops[0].dbbox()
    if box.empty():
        print(f"plot_layout: {args.gds}: the top cell is empty", file=sys.stderr)
        return 1

    height = args.width * box.height() / box.width()
    figure, axis = plt.subplots(figsize=(args.width, max(height, 2.0)))
    handles = []
    for layer, datatype, name, colour, alpha in LAYERS:
        found = polygons(layout, tops[0], layer, datatype)
        if not found:
            continue
        axis.add_collection(PolyCollection(found, facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    axis.set_xlim(box.left, box.right)
    axis.set_ylim(box.bottom, box.top)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.set_ylabel("um")
    axis.set_title(f"{args.title}, {box.width():.2f} um by {box.height():.2f} um")
    axis.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110, bbox_inches="tight")
    return 0


if __name__ == "__main__":
    sys.exit(main())
