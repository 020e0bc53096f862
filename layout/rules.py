#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing, measured on every part of a GDS.

The kit's deck passes an N+ area when any part of it lies near a substrate tie, so we
measure the whole area here. Exits 1 on a violation and 2 on a file it can't read.
"""

import sys
from pathlib import Path

import gdstk

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)
TIE_DISTANCE = 20.0

# layer, wide above, space, and the run it needs (um)
WIDE_LINES = [
    ("Metal1", (8, 0), 0.3, 0.22, 1.0),
    ("Metal2", (10, 0), 0.39, 0.24, 1.0),
    ("Metal3", (30, 0), 0.39, 0.24, 1.0),
    ("Metal4", (50, 0), 0.39, 0.24, 1.0),
    ("Metal5", (67, 0), 0.39, 0.24, 1.0),
    ("Metal2", (10, 0), 10.0, 0.6, 10.0),
    ("Metal3", (30, 0), 10.0, 0.6, 10.0),
    ("Metal4", (50, 0), 10.0, 0.6, 10.0),
    ("Metal5", (67, 0), 10.0, 0.6, 10.0),
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]

# gdstk works on a 1 nm grid here, and slivers below it are rounding
PRECISION = 1e-3
SLIVER = 1e-4


class LayoutError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: not a readable GDS ({error})") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    flat = tops[0].copy(tops[0].name + "_flat").flatten()
    layers = {}
    for polygon in flat.polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    if not layers:
        raise LayoutError(f"{path}: the top cell is empty")
    return layers


def merged(layers, key):
    shapes = layers.get(key, [])
    return gdstk.boolean(shapes, [], "or", precision=PRECISION) if shapes else []


def subtract(shapes, cut):
    if not shapes:
        return []
    return gdstk.boolean(shapes, cut, "not", precision=PRECISION) if cut else shapes


def area(shapes):
    return sum(shape.area() for shape in shapes)


def tie_distance(layers):
    """N+ outside a well that lies farther than 20 um from a substrate tie."""
    activ = merged(layers, ACTIV)
    psd = merged(layers, PSD)
    well = merged(layers, NWELL)
    n_plus = subtract(subtract(subtract(activ, psd), merged(layers, NSD_BLOCK)), well)
    ties = subtract(gdstk.boolean(activ, psd, "and", precision=PRECISION) if activ and psd else [], well)
    reach = gdstk.offset(ties, TIE_DISTANCE, join="round", tolerance=0.01, precision=PRECISION) if ties else []
    far = subtract(n_plus, reach)
    return [shape for shape in far if shape.area() > SLIVER]


def open_by(shapes, width):
    """The parts of shapes wider than width in both directions."""
    half = width / 2 + PRECISION
    shrunk = gdstk.offset(shapes, -half, join="miter", precision=PRECISION)
    return gdstk.offset(shrunk, half, join="miter", precision=PRECISION) if shrunk else []


def extent(shapes):
    corners = [shape.bounding_box() for shape in shapes]
    return (min(low[0] for low, _ in corners), min(low[1] for low, _ in corners),
            max(high[0] for _, high in corners), max(high[1] for _, high in corners))


def sweep(part, space, axis):
    """The part dragged space to both sides along one axis, so corners meet no diagonal neighbour."""
    steps = []
    for fraction in (0.25, 0.5, 0.75, 1.0):
        for sign in (-1, 1):
            offset = sign * fraction * (space - PRECISION)
            steps.append(part.copy().translate((offset, 0) if axis == 0 else (0, offset)))
    return gdstk.boolean([part], steps, "or", precision=PRECISION)


def wide_spacing(layers):
    found = {}
    for name, key, wide, space, run in WIDE_LINES:
        shapes = merged(layers, key)
        if len(shapes) < 2:
            continue
        boxes = [extent([shape]) for shape in shapes]
        for index, shape in enumerate(shapes):
            for part in open_by([shape], wide):
                for axis in (0, 1):
                    halo = sweep(part, space, axis)
                    hx0, hy0, hx1, hy1 = extent(halo)
                    for other, (ox0, oy0, ox1, oy1) in enumerate(boxes):
                        if other == index or ox1 < hx0 or ox0 > hx1 or oy1 < hy0 or oy0 > hy1:
                            continue
                        for overlap in gdstk.boolean(halo, [shapes[other]], "and", precision=PRECISION):
                            x0, y0, x1, y1 = extent([overlap])
                            # the run lies across the direction of the gap
                            length = y1 - y0 if axis == 0 else x1 - x0
                            pair = (name, space, min(index, other), max(index, other))
                            if overlap.area() > SLIVER and length > run and pair not in found:
                                found[pair] = (name, space, run, (x0, y0, x1, y1))
    return list(found.values())


def check(path):
    layers = load(path)
    far = tie_distance(layers)
    spacing = wide_spacing(layers)
    lines = []
    for shape in far:
        (x0, y0), (x1, y1) = shape.bounding_box()
        lines.append(f"LU.b: N+ {shape.area():.3f} um2 farther than {TIE_DISTANCE:g} um from a substrate tie "
                     f"at ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
    for name, space, run, (x0, y0, x1, y1) in spacing:
        lines.append(f"{name}: under {space:g} um beside a wide line over a run above {run:g} um "
                     f"at ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
    return lines


def main(arguments):
    if len(arguments) != 1:
        print("usage: rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        violations = check(arguments[0])
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in violations:
        print(line)
    print(f"rule violations = {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
