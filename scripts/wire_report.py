#!/usr/bin/env python3
"""Wiring resistance of the core's recorded paths, from a resistive mesh on the drawn metal."""
import argparse
import json
import re
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.sparse import coo_matrix, diags
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

from layout_rules import load

# layer map by level, via k joins levels k and k + 1
METAL = {1: ("Metal1", (8, 0)), 2: ("Metal2", (10, 0)), 3: ("Metal3", (30, 0)), 4: ("Metal4", (50, 0)),
         5: ("Metal5", (67, 0)), 6: ("TopMetal1", (126, 0)), 7: ("TopMetal2", (134, 0))}
VIA = {1: ("Via1", (19, 0)), 2: ("Via2", (29, 0)), 3: ("Via3", (49, 0)), 4: ("Via4", (66, 0)),
       5: ("TopVia1", (125, 0)), 6: ("TopVia2", (133, 0))}

# Ohm per square and ohm per cut, typical and high-end, from the kit's Magic extraction
# rules (extract style ngspice, the typical variant and its high-end variant hrhc)
CORNERS = ("typical", "high-end")
SHEET_OHM = {1: (0.110, 0.135), 2: (0.088, 0.103), 3: (0.088, 0.103), 4: (0.088, 0.103),
             5: (0.088, 0.103), 6: (0.018, 0.021), 7: (0.011, 0.015)}
CUT_OHM = {1: (9.0, 20.0), 2: (9.0, 20.0), 3: (9.0, 20.0), 4: (9.0, 20.0), 5: (2.2, 4.0), 6: (1.1, 2.2)}

# path: limit in ohm at high-end, top-level port whose estimate is the typical figure
LIMITS = {
    "lna_emitter": (0.3, "LNAE"),
    "lna_base": (0.5, "LNAB"),
    "lna_cascode": (1.0, None),
    "lna_out": (1.0, None),
    "lna_load": (1.0, None),
    "lna_filter": (1.0, None),
    "lna_vcc": (1.0, "VCC"),
    "lna_gnd": (1.0, "GND"),
    "mixer_tail": (1.0, "TAIL"),
    "mixer_emitter_a": (1.0, None),
    "mixer_emitter_b": (1.0, None),
    "mixer_collector_a": (1.0, None),
    "mixer_collector_b": (1.0, None),
    "mixer_load_p": (1.0, None),
    "mixer_load_n": (1.0, None),
    "mixer_vcc": (1.0, None),
}

# largest mesh cell
CELL_UM = 1.0


class Unmeasurable(Exception):
    pass


def read_paths(path):
    try:
        data = json.loads(Path(path).read_text())
        paths = data["paths"]
        for terminals in paths.values():
            for role in ("sources", "sinks"):
                for level, x1, y1, x2, y2 in terminals[role]:
                    numbers = all(isinstance(v, (int, float)) for v in (x1, y1, x2, y2))
                    if level not in METAL or not numbers or not (x1 < x2 and y1 < y2):
                        raise ValueError(f"bad terminal {[level, x1, y1, x2, y2]}")
        if not isinstance(data["cell"], str):
            raise ValueError("the cell is not named")
        return data["cell"], paths
    except FileNotFoundError:
        raise SystemExit(f"error: {path} is missing")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SystemExit(f"error: cannot read {path}: {error!r}")


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return None if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def refine(lines, step):
    pieces = [lines[:1]]
    for low, high in zip(lines[:-1], lines[1:]):
        pieces.append(np.linspace(low, high, int(np.ceil((high - low) / step)) + 1)[1:])
    return np.concatenate(pieces)


def describe(level, box):
    return f"{METAL[level][0]} box ({' '.join(f'{v:g}' for v in box)})"


def trace(metal, vias, boxes):
    empty = db.Region()
    landed = {k: (vias[k] or empty).overlapping(metal[k] or empty).overlapping(metal[k + 1] or empty) for k in VIA}
    seeds, found = boxes, -1
    while True:
        net = {level: (metal[level] or empty).overlapping(seeds[level]) for level in METAL}
        cuts = {k: (landed[k].overlapping(net[k]) + landed[k].overlapping(net[k + 1])).merged() for k in VIA}
        total = sum(region.count() for region in cuts.values())
        if total == found:
            return net, cuts
        found = total
        seeds = {level: boxes[level] + cuts.get(level, empty) + cuts.get(level - 1, empty) for level in METAL}


def measure(metal, vias, dbu, sources, sinks, cell_um):
    if not sources or not sinks:
        raise Unmeasurable("the path has no sources" if not sources else "the path has no sinks")
    terminals = [[source] for source in sources] + [sinks]
    boxes = {level: db.Region() for level in METAL}
    for level, *box in sources + sinks:
        if metal[level] is None:
            raise Unmeasurable(f"the layout has no {METAL[level][0]} layer {METAL[level][1]}")
        boxes[level].insert(db.DBox(*box).to_itype(dbu))

    # net through touching metal and via cuts
    net, cuts = trace(metal, vias, boxes)
    for level, *box in sources + sinks:
        if net[level].overlapping(db.Region(db.DBox(*box).to_itype(dbu))).is_empty():
            raise Unmeasurable(f"{describe(level, box)} has no metal")

    # grid on every metal and terminal edge, in database units
    rects = {level: [] for level in METAL}
    for level in METAL:
        for piece in net[level].decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            if not piece.is_box():
                raise Unmeasurable(f"{METAL[level][0]} of the net is not Manhattan near {piece.bbox()}")
            rects[level].append(piece.bbox())
    edges = np.array([(r.left, r.bottom, r.right, r.top) for level in METAL for r in rects[level]], float)
    box_edges = np.rint(np.array([box for _, *box in sources + sinks]) / dbu)
    lines = []
    for axis in (0, 1):
        metal_lines = edges[:, [axis, axis + 2]].ravel()
        box_lines = np.clip(box_edges[:, [axis, axis + 2]].ravel(), metal_lines.min(), metal_lines.max())
        lines.append(refine(np.unique(np.concatenate((metal_lines, box_lines))), cell_um / dbu))
    xs, ys = lines
    dx, dy = np.diff(xs), np.diff(ys)
    cells = lambda x1, y1, x2, y2: (slice(*np.searchsorted(xs, np.clip([x1, x2], xs[0], xs[-1]))),
                                    slice(*np.searchsorted(ys, np.clip([y1, y2], ys[0], ys[-1]))))

    # one node a metal cell, one a terminal
    mask, node, member, count = {}, {}, {}, 0
    for level in METAL:
        mask[level] = np.zeros((len(dx), len(dy)), bool)
        for r in rects[level]:
            mask[level][cells(r.left, r.bottom, r.right, r.top)] = True
        node[level] = np.where(mask[level], np.cumsum(mask[level]).reshape(mask[level].shape) - 1 + count, -1)
        member[level] = np.full(mask[level].shape, -1)
        count += int(mask[level].sum())
    for index, group in enumerate(terminals):
        for level, *box in group:
            inside = cells(*np.rint(np.array(box) / dbu))
            metal_cells = mask[level][inside]
            if np.isin(member[level][inside][metal_cells], (-1, index), invert=True).any():
                raise Unmeasurable(f"{describe(level, box)} overlaps another terminal")
            member[level][inside][metal_cells] = index
            node[level][inside][metal_cells] = count + index

    # links as width over length, each with the level or via it crosses
    # A terminal is one equipotential node, so its cells add no half-cell length.
    first, second, factor, kind = [], [], [], []
    for level in METAL:
        terminal = member[level] >= 0
        half_x, half_y = np.where(terminal, 0, dx[:, None] / 2), np.where(terminal, 0, dy[None, :] / 2)
        width_x, width_y = np.broadcast_to(dy[None, :], terminal.shape), np.broadcast_to(dx[:, None], terminal.shape)
        for metal_cells, ids, half, width in [(mask[level], node[level], half_x, width_x),
                                              (mask[level].T, node[level].T, half_y.T, width_y.T)]:
            linked = metal_cells[:-1] & metal_cells[1:] & (ids[:-1] != ids[1:])
            length = (half[:-1] + half[1:])[linked]
            if (length == 0).any():
                raise Unmeasurable(f"two terminal boxes on {METAL[level][0]} touch")
            first.append(ids[:-1][linked])
            second.append(ids[1:][linked])
            factor.append(width[:-1][linked] / length)
            kind.append(np.full(len(length), level))
    for k in VIA:
        for cut in cuts[k].each():
            centre = cut.bbox().center()
            i, j = np.searchsorted(xs, centre.x, "right") - 1, np.searchsorted(ys, centre.y, "right") - 1
            if not (mask[k][i, j] and mask[k + 1][i, j]):
                raise Unmeasurable(f"{VIA[k][0]} cut at {centre.to_dtype(dbu)} is off the net's metal")
            first.append([node[k][i, j]])
            second.append([node[k + 1][i, j]])
            factor.append([1.0])
            kind.append([len(METAL) + k])
    links = [np.concatenate(part) for part in (first, second, factor, kind)]
    return solve(links, count, sources)


def solve(links, count, sources):
    first, second, factor, kind = links
    size = count + len(sources) + 1
    sink = size - 1

    # sources must reach the sink
    _, component = connected_components(coo_matrix((factor, (first, second)), shape=(size, size)), directed=False)
    for index, (level, *box) in enumerate(sources):
        if component[count + index] != component[sink]:
            raise Unmeasurable(f"source {describe(level, box)} is not connected to the sink")

    # equal currents into the sources, sink at 0 V
    # With 1 A in all, the mean source voltage is the series resistance that
    # dissipates the same power, and the highest one marks the worst source.
    keep = component == component[sink]
    keep[sink] = False
    current = np.zeros(size)
    current[count:sink] = 1 / len(sources)
    figures = []
    for corner in range(len(CORNERS)):
        ohm = np.array([0] + [SHEET_OHM[level][corner] for level in METAL] + [CUT_OHM[k][corner] for k in VIA])
        conductance = coo_matrix((factor / ohm[kind], (first, second)), shape=(size, size)).tocsr()
        conductance = conductance + conductance.T
        laplacian = (diags(np.asarray(conductance.sum(axis=1)).ravel()) - conductance).tocsr()
        voltage = np.zeros(size)

        # A minimum-degree order on the symmetric pattern fills in far less than the
        # default column order, which halves the time on a core-sized net.
        voltage[keep] = spsolve(laplacian[keep][:, keep].tocsc(), current[keep], permc_spec="MMD_AT_PLUS_A")
        figures.append((voltage[count:sink].mean(), voltage[count:sink].max()))
    return figures


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    match = re.fullmatch(r"(?:r=)?([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text, re.I)
    if match is None:
        raise ValueError(text)
    return float(match[1]) * scale.get((match[2] or "").lower(), 1)


def check_top(path, typical):
    if not Path(path).is_file():
        raise SystemExit(f"error: {path} is missing")
    failures, marked = [], set()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        code, _, comment = line.partition("$")
        mark = re.search(r"wire estimate:\s*(\S+)", comment)
        if mark is None or code.lstrip().startswith("*"):
            continue
        name, fields = mark[1], code.split()
        marked.add(name)
        try:
            if len(fields) < 4 or fields[0][0].lower() != "r":
                raise ValueError(line)
            value = spice_value(fields[3])
        except ValueError:
            failures.append(f"{path} line {number} marks no resistor with a value for {name}")
            continue
        if name not in typical:
            failures.append(f"{fields[0]} in {path} estimates {name}, which was not measured")
        elif abs(value - round(typical[name], 3)) > 1e-9:
            failures.append(f"{fields[0]} in {path} is {value:g} ohm, but {name} measures "
                            f"{typical[name]:.3f} ohm at typical")
    for name, (_, port) in LIMITS.items():
        if port and name not in marked:
            failures.append(f"{name} (port {port}) has no resistor marked 'wire estimate: {name}' in {path}")
    return len(marked), failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--paths", help="terminal boxes, by default beside the GDS as .paths.json")
    parser.add_argument("--check-top", metavar="SPICE", help="top level whose marked wire estimates are compared")
    parser.add_argument("--cell-um", type=float, default=CELL_UM, help="largest mesh cell")
    args = parser.parse_args()
    if args.cell_um <= 0:
        parser.error("--cell-um must be positive")
    cell_name, paths = read_paths(args.paths or Path(args.gds).with_suffix(".paths.json"))
    layout, cell = load(args.gds, cell_name)
    metal = {level: region(layout, cell, layer) for level, (_, layer) in METAL.items()}
    vias = {k: region(layout, cell, layer) for k, (_, layer) in VIA.items()}

    failures, typical = [], {}
    for name, terminals in paths.items():
        limit = LIMITS.get(name, (None,))[0]
        try:
            (mean, worst), (high_mean, high_worst) = measure(
                metal, vias, layout.dbu, terminals["sources"], terminals["sinks"], args.cell_um)
        except Unmeasurable as reason:
            print(f"{name}_ohm = none")
            failures.append(f"{name} cannot be measured, {reason}")
            continue
        typical[name] = mean
        print(f"{name}_ohm = {high_mean:.3f} typical {mean:.3f} high-end {high_mean:.3f} "
              f"worst_source_typical {worst:.3f} worst_source_high-end {high_worst:.3f} limit {limit or 'none'}")
        if limit is None:
            failures.append(f"{name} has no limit in the table")
        elif high_mean > limit:
            failures.append(f"{name} is {high_mean:.3f} ohm at high-end, over its limit of {limit} ohm")
    failures += [f"{name} has a limit but the drawing records no such path" for name in LIMITS if name not in paths]

    if args.check_top:
        checked, top_failures = check_top(args.check_top, typical)
        print(f"top_estimates_checked = {checked}")
        failures += top_failures

    for failure in failures:
        print(f"fail: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
