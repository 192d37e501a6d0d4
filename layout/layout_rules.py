#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of SG13G2, measured on drawn GDS with klayout.db."""

import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# name, layers, width above, run above, least space (um)
SPACING_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# Neighbours are searched this far beyond a rule's space, and the printed margin stops here.
MARGIN_CAP_UM = 1.0

# The disk is inscribed in the circle, so it falls short of the true reach by at most 1.5 nm at 20 um.
DISK_VERTICES = 256

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def read_top(path):
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise LayoutError(f"{path}: {error.strerror}") from error
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS: {error}") from error

    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path}: top cell {top.name} is empty")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disk(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * step / DISK_VERTICES)),
                 round(radius * math.sin(2 * math.pi * step / DISK_VERTICES)))
        for step in range(DISK_VERTICES)
    ]
    return db.Polygon(points)


def unreached(n_plus, ties, radius):
    if radius < 1:
        return n_plus - ties

    # A disk swept along each tie edge is far quicker than one Minkowski sum of large tie rings.
    reach = disk(radius)
    covered = db.Region()
    for edge in ties.edges().each():
        covered.insert(reach.minkowski_sum(edge, False))
    return n_plus - (covered + ties).merged()


def lu_b(layout, top):
    """Worst tie distance (um) and the N+ pieces beyond 20 um, with their boxes."""
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    outside_wells = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)

    # N+ and ties as the kit's DRC derives them
    n_plus = (activ - psd - shapes(layout, top, NSD_BLOCK) - outside_wells).merged()
    ties = ((activ & psd) - outside_wells).merged()

    if n_plus.is_empty():
        return 0.0, []
    if ties.is_empty():
        return math.inf, [piece.bbox() for piece in n_plus.each()]

    reach = round(TIE_REACH_UM / layout.dbu)
    beyond = unreached(n_plus, ties, reach)
    places = [piece.bbox() for piece in beyond.each()]

    # bisect on the reach, to one database unit
    low, high = (reach, None) if places else (0, reach)
    if high is None:
        high = 2 * reach
        while not unreached(n_plus, ties, high).is_empty():
            low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if unreached(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu, places


def wide_spacing(layout, top):
    """Least margin (um) and the places closer than a rule allows, per rule and layer."""
    dbu = layout.dbu
    margins = []
    places = []
    for rule, layers, width, run, space in SPACING_RULES:
        half = round(width / 2 / dbu)
        reach = round((space + MARGIN_CAP_UM) / dbu)
        least_run = round(run / dbu) + 1
        for layer in layers:
            metal = shapes(layout, top, METALS[layer])
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue

            # Shielding stays off, because with it two wide lines side by side hide each other.
            pairs = metal.separation_check(wide, reach, False, db.Metrics.Projection, None,
                                           least_run, None, False)
            close = db.EdgePairs()
            for pair in pairs.each():
                gap = pair.distance() * dbu
                margins.append(gap - space)
                if gap < space - dbu / 2:
                    close.insert(pair)
            for marker in close.polygons(0).merged().each():
                places.append((rule, layer, marker.bbox()))
    return min(margins + [MARGIN_CAP_UM]), places


def describe(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def measure(path):
    layout, top = read_top(path)
    lu_worst, lu_places = lu_b(layout, top)
    space_margin, space_places = wide_spacing(layout, top)

    print(f"{path} ({top.name}): LU.b worst {lu_worst:.3f} um, {len(lu_places)} violating, "
          f"wide-metal space margin {space_margin:.3f} um, {len(space_places)} violating")
    for box in lu_places:
        print(f"  LU.b  N+ beyond {TIE_REACH_UM:g} um of a tie at {describe(box, layout.dbu)}")
    for rule, layer, box in space_places:
        print(f"  {rule}  {layer} too close at {describe(box, layout.dbu)}")
    return lu_worst, len(lu_places), space_margin, len(space_places)


def report(results):
    """Print the figures, each taken over every GDS given.

    lu_b_worst_um: largest distance from any point of N+ Activ outside NWell to the nearest p+ tie (0 with no N+, inf with no tie)
    lu_b_violations: separate pieces of N+ Activ lying more than 20 um from every tie
    space_worst_margin_um: least space beside a wide line over a long enough run, minus the rule's space, at most 1
    space_violations: separate places closer than a rule's space, counted for each rule and layer
    """
    print(f"lu_b_worst_um = {max(result[0] for result in results):.3f}")
    print(f"lu_b_violations = {sum(result[1] for result in results)}")
    print(f"space_worst_margin_um = {min(result[2] for result in results):.3f}")
    print(f"space_violations = {sum(result[3] for result in results)}")


def main(argv):
    if len(argv) < 2:
        print("usage: layout_rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    try:
        results = [measure(path) for path in argv[1:]]
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    report(results)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
