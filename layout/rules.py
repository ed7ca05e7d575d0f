#!/usr/bin/env python3
# ==========================================================================
# rules.py   latch-up tie distance and wide-metal spacing on a GDS
# ==========================================================================
"""Measures two SG13G2 rules on drawn blocks, apart from the kit's own deck.

LU.b: every part of an N+ active area outside an NWell lies within 20 um of a
substrate tie (P+ active outside an NWell that carries a contact).

Wide-metal spacing: the space beside a line wider than a threshold, over a
parallel run longer than a threshold, is at least the rule's value.
"""

import argparse
import pathlib
import sys

import klayout.db as db

# GDS layers of the kit
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_DISTANCE_UM = 20.0

# layer, wider than (um), run above (um), space at least (um)
WIDE_RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal1", 10.0, 10.0, 0.60),
    ("Metal2", 10.0, 10.0, 0.60),
    ("Metal3", 10.0, 10.0, 0.60),
    ("Metal4", 10.0, 10.0, 0.60),
    ("Metal5", 10.0, 10.0, 0.60),
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(RuntimeError):
    """A GDS that can't be read or holds no drawn cell."""


def load(path, cell_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells")
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


# ==========================================================================
# LU.b
# ==========================================================================
def tie_distance(layout, cell):
    """Greatest distance (um) from N+ active outside an NWell to the nearest substrate tie,
    and the number of N+ areas beyond the limit. With no N+ area the distance is 0."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    contacts = region(layout, cell, CONT)

    substrate_active = activ - nwell
    n_plus = substrate_active - psd
    ties = (substrate_active & psd).interacting(contacts)

    if n_plus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return float("inf"), n_plus.count()

    limit = ties.sized(um(layout, TIE_DISTANCE_UM))
    beyond = (n_plus - limit).merged()
    failing = n_plus.interacting(beyond).count()

    low, high = 0, um(layout, TIE_DISTANCE_UM)
    while not (n_plus - ties.sized(high)).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - ties.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu, failing


# ==========================================================================
# wide-metal spacing
# ==========================================================================
def wide_violations(layout, cell, name, wider_than, run_above, space):
    """Edge pairs closer than `space` over a run above `run_above`, where one side belongs
    to a part of the line wider than `wider_than`."""
    metal = region(layout, cell, METALS[name])
    if metal.is_empty():
        return []
    half = um(layout, wider_than) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges() & metal.edges()

    pairs = metal.space_check(um(layout, space), False, db.Metrics.Euclidian, None,
                              um(layout, run_above) + 1, None)
    found = []
    for pair in pairs.each():
        sides = db.Edges([pair.first, pair.second])
        if not sides.interacting(wide_edges).is_empty():
            found.append(pair)
    return found


# ==========================================================================
# report
# ==========================================================================
def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    distance, failing = tie_distance(layout, cell)
    wide = []
    for rule in WIDE_RULES:
        for pair in wide_violations(layout, cell, *rule):
            wide.append((rule, pair))
    return {"cell": cell.name, "tie_distance_um": distance, "tie_failures": failing,
            "wide_space_failures": len(wide), "wide_details": wide, "dbu": layout.dbu}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="GDS files, each holding one drawn block")
    args = parser.parse_args(argv)

    worst_distance, tie_failures, wide_failures = 0.0, 0, 0
    for path in args.gds:
        try:
            result = measure(path)
        except LayoutError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 1
        for (name, wider, run, space), pair in result["wide_details"]:
            box = pair.bbox()
            print(f"{result['cell']}: {name} wider than {wider} um, run above {run} um, "
                  f"space under {space} um at ({box.left * result['dbu']:.3f}, {box.bottom * result['dbu']:.3f})")
        print(f"{result['cell']}: N+ to substrate tie at most {result['tie_distance_um']:.2f} um")
        worst_distance = max(worst_distance, result["tie_distance_um"])
        tie_failures += result["tie_failures"]
        wide_failures += result["wide_space_failures"]

    print(f"lu_b_distance_um = {worst_distance:.3f}")
    print(f"lu_b_failures = {tie_failures}")
    print(f"wide_space_failures = {wide_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
