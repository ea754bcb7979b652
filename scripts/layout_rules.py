#!/usr/bin/env python3
"""Margins of the latch-up tie rule (LU.b) and the wide-metal spacing rules on a drawn layout."""
import argparse
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

LU_B_UM = 20.0

# layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
TRANS = (26, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# spacing beside wide lines: name, layer, width above, run above, space
WIDE_RULES = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
]
for name, layer in [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]:
    WIDE_RULES += [(name, layer, 0.39, 1.0, 0.24), (name, layer, 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TopMetal2", (134, 0), 5.0, 50.0, 5.0))

# Neighbours are searched this far beyond the required space. A layout with no
# wide line that close to another shape has nothing to measure and fails.
SEARCH_UM = 2.0

# Vertices of the disc that grows the ties. The disc is inscribed, so a
# distance is overstated by at most 20 um * (1 - cos(pi / 512)), under 1 nm.
DISC_POINTS = 512


class Unmeasurable(Exception):
    pass


def load(path, cell_name):
    if not Path(path).is_file():
        raise SystemExit(f"error: {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"error: cannot read {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"error: {path} has no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def grown(pieces, radius):
    # Region.minkowski_sum takes seconds per call with a fine disc, so we build
    # the sum of each convex piece and the disc by merging their edges by angle
    step = 2 * np.pi / DISC_POINTS
    chord = step * np.arange(DISC_POINTS) + step / 2 + np.pi / 2
    disc_edges = 2 * radius * np.sin(step / 2) * np.column_stack((np.cos(chord), np.sin(chord)))
    disc_angles = chord % (2 * np.pi)

    result = db.Region()
    for polygon in pieces.each():
        corners = np.array([(p.x, p.y) for p in polygon.each_point_hull()], dtype=float)
        x, y = corners.T
        if np.dot(x, np.roll(y, -1)) < np.dot(y, np.roll(x, -1)):
            corners = corners[::-1]
        lowest = np.lexsort((corners[:, 0], corners[:, 1]))[0]
        corners = np.roll(corners, -lowest, axis=0)
        edges = np.roll(corners, -1, axis=0) - corners
        angles = np.arctan2(edges[:, 1], edges[:, 0]) % (2 * np.pi)

        # walk from the lowest corner of the piece plus the lowest disc vertex
        order = np.argsort(np.concatenate((angles, disc_angles)), kind="stable")
        path = corners[0] + (0, -radius) + np.cumsum(np.concatenate((edges, disc_edges))[order], axis=0)
        result.insert(db.Polygon([db.Point(px, py) for px, py in np.rint(path).astype(int).tolist()]))
    return result.merged()


def lu_b(layout, cell):
    get = lambda layer: region(layout, cell, layer)
    dbu = layout.dbu

    # PWell and N+ Activ are derived as in the kit's latch-up rules rather than by the
    # plain Activ/pSD/NWell split. PWell is also cut by PWell:block and the 1 nm
    # DigiSub edge, and N+ Activ also excludes nSD:block.
    digisub = get(DIGISUB)
    digisub_edge = digisub - digisub.sized(-round(0.001 / dbu))
    no_pwell = get(NWELL) + get(PWELL_BLOCK) + digisub_edge
    activ = get(ACTIV)
    psd = get(PSD)
    nplus = (activ - psd - get(NSD_BLOCK) - no_pwell).merged()

    # A tie here is pSD Activ in PWell that holds a Cont with Metal1 over it. The kit's
    # rules take any pSD Activ, which lets the npn13G2 cell's uncontacted p+ ring pass
    # as a tie although nothing connects it. Whatever lies inside TRANS belongs to the
    # transistor, so it is cut away before we look for contacts.
    contacts = get(CONT).inside(get(METAL1))
    ties = ((activ & psd) - no_pwell - get(TRANS)).merged().covering(contacts)
    if ties.is_empty():
        raise Unmeasurable("no contacted substrate tie (pSD Activ outside NWell with a Cont under Metal1)")
    if nplus.is_empty():
        raise Unmeasurable("no N+ Activ outside NWell")

    # The deck only flags N+ shapes that miss the grown ties altogether. The rule
    # text asks for every portion of N+, so we bisect on the distance of the
    # farthest point instead, which is stricter.
    pieces = ties.decompose_convex_to_region()

    def beyond(radius):
        return nplus - grown(pieces, radius)

    # Search upward from the limit, because growing ties by hundreds of um is slow
    low, high = 0, round(LU_B_UM / dbu)
    while not beyond(high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    far = beyond(low).bbox().center().to_dtype(dbu)
    note = f"LU.b at x={far.x:.3f} y={far.y:.3f} um on Activ 1/0, N+ {high * dbu:.3f} um from the nearest tie"
    return (round(LU_B_UM / dbu) - high) * dbu, note


def beside(wide, pair):
    """True where either edge of a space pair lies on a wide line."""
    for edge in (pair.first, pair.second):
        middle = edge.bbox().center()
        probe = db.Region(db.Box(middle.x - 1, middle.y - 1, middle.x + 1, middle.y + 1))
        if not wide.interacting(probe).is_empty():
            return True
    return False


def wide_spacing(layout, cell):
    dbu = layout.dbu
    worst = None
    for name, layer, width, run, space in WIDE_RULES:
        metal = region(layout, cell, layer)
        lines = metal
        if name == "TopMetal2":
            # the deck skips TM2.bR inside IND, so inductors are left out here too
            lines = metal - region(layout, cell, IND)
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # min_projection is inclusive, so 1 nm is added to get "a run above". Every
        # space of the layer is taken and kept where one side is a wide line's edge,
        # because a separation check of the wide lines against the layer that holds
        # them finds nothing between two wide lines.
        pairs = metal.space_check(
            round((space + SEARCH_UM) / dbu), False, db.Metrics.Projection,
            None, round(run / dbu) + 1, None)
        pairs = [pair for pair in pairs.each() if beside(wide, pair)]
        for pair in pairs:
            margin = (pair.distance() - round(space / dbu)) * dbu
            if worst is None or margin < worst[0]:
                spot = pair.bbox().center().to_dtype(dbu)
                note = (f"{name} {layer[0]}/{layer[1]} at x={spot.x:.3f} y={spot.y:.3f} um, "
                        f"space {pair.distance() * dbu:.3f} um beside a line wider than {width} um, "
                        f"{space} um required")
                worst = (margin, note)
    if worst is None:
        raise Unmeasurable(f"no wide metal line has a neighbour within {SEARCH_UM} um of its required space")
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="core")
    args = parser.parse_args()
    layout, cell = load(args.gds, args.cell)

    failed = False
    for key, measure in [("lu_b_margin_um", lu_b), ("wide_spacing_margin_um", wide_spacing)]:
        try:
            margin, note = measure(layout, cell)
        except Unmeasurable as reason:
            print(f"{key} = none")
            print(f"note: cannot measure, {reason}")
            failed = True
            continue
        print(f"{key} = {margin:.3f}")
        print(f"note: {note}")
        failed = failed or margin < 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
