#!/usr/bin/env python3
"""Measures two of the kit's rules on a GDS: substrate ties within reach of every N+ area
outside a well (LU.b), and the space beside wide lines on Metal1 to Metal5 and TopMetal2."""

import argparse
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "cont": (6, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# layer, wider than (um), parallel run above (um), least space (um)
WIDE_RULES = [("metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [(f"metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [(f"metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
WIDE_RULES += [("topmetal2", 5.0, 50.0, 5.0)]


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"unreadable layout {path}: {error}") from error
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells; name one with --top")
        top = tops[0]
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius, points=128):
    # the polygon lies inside the circle, so the reach comes out short by at most 6 nm at 20 um
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def tie_reach(layout, top):
    """N+ outside a well that lies beyond TIE_REACH_UM of every substrate tie with a contact."""
    activ = region(layout, top, "activ")
    psd = region(layout, top, "psd")
    nwell = region(layout, top, "nwell")
    nplus = activ - psd - region(layout, top, "nsd_block") - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, top, "cont"))
    reach = ties.minkowski_sum(circle(TIE_REACH_UM / layout.dbu)) if not ties.is_empty() else db.Region()
    uncovered = nplus - reach
    return nplus, ties, uncovered


def wide_spacing(layout, top):
    """Edge pairs closer than the wide-line space, one list per rule."""
    found = []
    for name, wider, run, space in WIDE_RULES:
        metal = region(layout, top, name)
        half = math.floor(wider / layout.dbu / 2) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            found.append((name, wider, run, space, db.EdgePairs()))
            continue
        pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian,
                                       None, round(run / layout.dbu) + 1, None)
        found.append((name, wider, run, space, pairs))
    return found


def checked_shapes(layout, top):
    return sum(region(layout, top, name).count() for name in LAYERS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file holds several")
    parser.add_argument("--strict", action="store_true", help="exit 2 on any violation")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if checked_shapes(layout, top) == 0:
        print(f"error: {args.gds} holds nothing on the layers that these rules read", file=sys.stderr)
        return 1

    # LU.b
    nplus, ties, uncovered = tie_reach(layout, top)
    for polygon in uncovered.each():
        centre = polygon.bbox().center().to_dtype(layout.dbu)
        print(f"LU.b: N+ near ({centre.x:.2f}, {centre.y:.2f}) um is over {TIE_REACH_UM:g} um from a substrate tie")
    lu_b = uncovered.count()

    # wide-line space
    wide = 0
    for name, wider, run, space, pairs in wide_spacing(layout, top):
        for pair in pairs.each():
            centre = pair.bbox().center().to_dtype(layout.dbu)
            print(f"{name} wider than {wider:g} um, run over {run:g} um: space under {space:g} um near "
                  f"({centre.x:.2f}, {centre.y:.2f}) um")
        wide += pairs.count()

    print(f"nplus_area_um2 = {nplus.area() * layout.dbu ** 2:.1f}")
    print(f"substrate_ties = {ties.count()}")
    print(f"lu_b_violations = {lu_b}")
    print(f"wide_space_violations = {wide}")
    print(f"violations = {lu_b + wide}")
    if args.strict and lu_b + wide:
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
