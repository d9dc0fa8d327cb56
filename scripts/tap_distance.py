"""Largest distance from any diffusion to the nearest tap of its own well in each drawn block's GDS.

Diffusion inside the n-well is p+ and needs a well tap, the rest is n+ and needs a substrate tap."""

import argparse
import math
import pathlib
import sys

import klayout.db as db
import numpy

DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
STEP = 0.05
LIMIT = 6.0


class LayoutError(Exception):
    pass


def boxes(region, dbu):
    """Rectangles in um covering a Manhattan region, as rows of x1 y1 x2 y2."""
    found = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids():
            box = part.bbox()
            found.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return numpy.array(found, dtype=float).reshape(-1, 4)


def grid(rows, step):
    """Points on every rectangle, its edges and corners included, no further apart than step."""
    points = []
    for x1, y1, x2, y2 in rows:
        xs = numpy.linspace(x1, x2, max(2, math.ceil((x2 - x1) / step) + 1))
        ys = numpy.linspace(y1, y2, max(2, math.ceil((y2 - y1) / step) + 1))
        points.append(numpy.stack(numpy.meshgrid(xs, ys), axis=-1).reshape(-1, 2))
    return numpy.concatenate(points)


def nearest(points, taps, chunk=4096):
    """Distance from each point to the nearest tap rectangle."""
    found = numpy.empty(len(points))
    for start in range(0, len(points), chunk):
        part = points[start:start + chunk, None, :]
        dx = numpy.maximum(numpy.maximum(taps[None, :, 0] - part[..., 0], part[..., 0] - taps[None, :, 2]), 0)
        dy = numpy.maximum(numpy.maximum(taps[None, :, 1] - part[..., 1], part[..., 1] - taps[None, :, 3]), 0)
        found[start:start + chunk] = numpy.hypot(dx, dy).min(axis=1)
    return found


def layer_region(layout, top, layer):
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def farthest(path, step=STEP):
    """(distance, x, y) of the diffusion point farthest from a tap of its own well in the GDS's top cell."""
    if not pathlib.Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    diffusion = layer_region(layout, top, DIFF)
    taps = layer_region(layout, top, TAP)
    well = layer_region(layout, top, NWELL)
    if diffusion.is_empty():
        raise LayoutError(f"{path}: no diffusion on {DIFF[0]}/{DIFF[1]}")
    if taps.is_empty():
        raise LayoutError(f"{path}: no tap on {TAP[0]}/{TAP[1]}")

    worst = None
    for kind, inside in [("substrate", False), ("well", True)]:
        own_diffusion = diffusion & well if inside else diffusion - well
        if own_diffusion.is_empty():
            continue
        own_taps = taps & well if inside else taps - well
        if own_taps.is_empty():
            raise LayoutError(f"{path}: diffusion {'inside' if inside else 'outside'} the n-well and no {kind} tap")
        points = grid(boxes(own_diffusion, layout.dbu), step)
        distances = nearest(points, boxes(own_taps, layout.dbu))
        index = int(numpy.argmax(distances))
        found = (float(distances[index]), float(points[index, 0]), float(points[index, 1]))
        if worst is None or found[0] > worst[0]:
            worst = found
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=pathlib.Path)
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest distance allowed, um")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            distance, x, y = farthest(path)
        except LayoutError as error:
            print(f"tap_distance: {error}", file=sys.stderr)
            failed = True
            continue
        verdict = "within" if distance <= args.limit else "OUTSIDE"
        failed |= distance > args.limit
        print(f"{path.stem}: largest diffusion-to-tap distance {distance:.2f} um at ({x:.2f}, {y:.2f}), "
              f"{verdict} {args.limit:g} um")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
