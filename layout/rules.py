# ----------------------------------------------------------------------------
# rules.py : tie distance and wide-line spacing of a GDS
# ----------------------------------------------------------------------------
"""Measures two of the kit's rules on a drawn layout.

    python3 layout/rules.py [build/layout/tiq_bank.gds]

LU.b: every part of an N+ active area outside an NWell lies within 20 um
of a substrate tie, a P+ active area outside an NWell with a contact under
Metal1. Wide-line spacing: the space beside a line wider than a limit, over
a parallel run above a length, is at least the rule's.

Exits 1 on a violation and 2 when the layout cannot be read.
"""
import math
import sys
from pathlib import Path

import klayout.db as db

# Layer numbers from the kit's layer map (sg13g2.lyp).
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE_UM = 20.0
# The circle is a polygon inscribed in it, so reach errs short by 20 um x
# (1 - cos(pi/128)), about 6 nm, on the strict side.
CIRCLE_SIDES = 128

# layer, line width above, parallel run above, space at least (um)
WIDE_RULES = [("Metal1", 0.30, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.60)]
WIDE_RULES += [(f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [(f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]


class RulesError(Exception):
    pass


def read(path):
    """Flat regions by layer name from the single top cell of a GDS."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RulesError(f"{path}: {len(tops)} top cells, expected one")
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise RulesError(f"{path}: none of the measured layers holds a shape")
    return layout.dbu, regions


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def tie_distance(dbu, regions):
    """LU.b: N+ areas beyond reach, and the worst distance to a tie (um)."""
    outside = regions["Activ"] - regions["NWell"]
    nplus = outside - regions["pSD"] - regions["nSD.block"]
    contacts = regions["Cont"] & regions["Metal1"]
    ties = (outside & regions["pSD"]).interacting(contacts)
    if nplus.is_empty():
        return db.Region(), 0.0
    if ties.is_empty():
        return nplus, math.inf

    def beyond(radius_um):
        reach = ties.minkowski_sum(circle(radius_um / dbu)) if radius_um > 0 else ties
        return nplus - reach

    far = beyond(TIE_DISTANCE_UM)
    # worst distance by bisection, to 10 nm
    low, high = 0.0, TIE_DISTANCE_UM
    if not far.is_empty():
        while not beyond(high).is_empty():
            low, high = high, 2 * high
    while high - low > 0.01:
        middle = (low + high) / 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    return far, high


def wide_spacing(dbu, regions):
    """Edge pairs closer than each rule's space beside its wide lines."""
    found = []
    for layer, width, run, space in WIDE_RULES:
        metal = regions[layer]
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        # opening keeps the parts of lines wider than the width
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        # Projection pairs hold only the facing parts, so the part of an edge
        # along a wide line's side is that line's parallel run.
        pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection)
        for pair in pairs.each():
            for edge in (pair.first, pair.second):
                along = db.Edges([edge]) & wide_edges
                if sum(e.length() for e in along.each()) > run / dbu:
                    found.append((layer, width, run, space, pair.distance() * dbu,
                                  pair.bbox().center().x * dbu, pair.bbox().center().y * dbu))
                    break
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "build/layout/tiq_bank.gds"
    try:
        dbu, regions = read(path)
    except RulesError as error:
        print(f"layout rules: {error}", file=sys.stderr)
        return 2
    far, worst = tie_distance(dbu, regions)
    print(f"lu_b_worst_um = {worst:.2f}")
    print(f"lu_b_violations = {far.count()}")
    for polygon in far.each():
        box = polygon.bbox()
        print(f"  N+ area beyond {TIE_DISTANCE_UM:g} um of a tie at "
              f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to ({box.right * dbu:.2f}, {box.top * dbu:.2f})")
    wide = wide_spacing(dbu, regions)
    print(f"wide_space_violations = {len(wide)}")
    for layer, width, run, space, distance, x, y in wide:
        print(f"  {layer} space {distance:.3f} um beside a line wider than {width:g} um, "
              f"run above {run:g} um, needs {space:g} um, at ({x:.2f}, {y:.2f})")
    if far.count() or wide:
        print("layout rules: FAIL")
        return 1
    print("layout rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
