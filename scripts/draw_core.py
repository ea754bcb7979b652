"""Draws the core cell of akebi-rxfront: $PYTHON_EXE scripts/draw_core.py OUT.gds"""
import json
import os
import sys
from pathlib import Path

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"


def read_sizes(blocks):
    """Device sizes by instance name from the block netlists, in um.

    Resistors and MIM capacitors give (w, l), hv PMOS (w, l, ng) and HBTs Nx.
    """
    passive, mos, npn = {}, {}, {}
    for block in blocks:
        for line in (CIRCUITS / f"{block}.sp").read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or not words[0].lower().startswith("x"):
                continue
            params = dict(word.split("=", 1) for word in words if "=" in word)
            model = [word for word in words if "=" not in word][-1]
            um = lambda key: float(params[key].rstrip("u"))
            name = words[0].lower()
            if any(name in table for table in (passive, mos, npn)):
                raise SystemExit(f"error: instance {name} is in more than one block")
            if model in ("rsil", "rppd", "cap_cmim"):
                passive[name] = (um("w"), um("l"))
            elif model == "sg13_hv_pmos":
                mos[name] = (um("w"), um("l"), int(params["ng"]))
            elif model == "npn13G2":
                npn[name] = int(params["Nx"])
    return passive, mos, npn


SIZE, MOS, NX = read_sizes(["core", "lna", "mixer", "bias"])

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

# Devices keep to Metal1 and Metal2. Wires run vertically on Metal3 and horizontally on
# Metal4, so two wires only meet where a via is drawn. MIM plates are Metal5 and TopMetal1.
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
GATPOLY, CONT, NWELL, THICKOX = (5, 0), (6, 0), (31, 0), (44, 0)
ACTIV, PSD = (1, 0), (14, 0)

# cut size, space and least enclosure by level: Via1 to Via4, TopVia1, TopVia2
CUT = {1: (0.19, 0.22, 0.06), 2: (0.19, 0.22, 0.06), 3: (0.19, 0.22, 0.06), 4: (0.19, 0.22, 0.06),
       5: (0.42, 0.42, 0.42), 6: (0.9, 1.06, 0.5)}
WIDE_ARRAY_SPACE = 0.29


def snap(value):
    return round(value * 200) / 200

class Block:
    """A cell whose metal is recorded under net names, so that shorts() can compare nets before LVS does."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.owned = {}
        self.terminals = []

    def terminal(self, path, role, level, x1, y1, x2, y2):
        """Marks a source or sink box of a wiring path for scripts/wire_report.py."""
        self.terminals.append((path, role, level, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def box(self, layer, x1, y1, x2, y2, net=None, metal=None):
        left, bottom = snap(min(x1, x2)), snap(min(y1, y2))
        b = db.DBox(left, bottom, left + snap(abs(x2 - x1)), bottom + snap(abs(y2 - y1)))
        self.cell.shapes(layout.layer(*layer)).insert(b)
        if net is not None:
            self.owned.setdefault(metal, []).append((net, b))
        return b

    def metal(self, level, net, x1, y1, x2, y2):
        return self.box(METAL[level], x1, y1, x2, y2, net, level)

    def hwire(self, level, net, y, x1, x2, width=0.6):
        return self.metal(level, net, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)

    def vwire(self, level, net, x, y1, y2, width=0.6):
        return self.metal(level, net, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)

    def path(self, net, points):
        """Vertical runs on Metal3 and horizontal ones on Metal4, with a via at every corner."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 == x2:
                self.vwire(3, net, x1, min(y1, y2), max(y1, y2))
            else:
                self.hwire(4, net, y1, min(x1, x2), max(x1, x2))
        for x, y in points[1:-1]:
            self.via(3, net, x, y)

    def via(self, level, net, x, y, n=2):
        """Via array from metal level to level + 1, with pads on both."""
        pitch = 0.41
        span = 0.19 + (n - 1) * pitch
        for i in range(n):
            for j in range(n):
                vx = x - span / 2 + i * pitch
                vy = y - span / 2 + j * pitch
                self.box(VIA[level], vx, vy, vx + 0.19, vy + 0.19)
        half = max(span / 2 + 0.06, 0.21)
        for k in (level, level + 1):
            self.metal(k, net, x - half, y - half, x + half, y + half)

    def stack(self, net, x, y, low, high, n=2):
        for k in range(low, high):
            self.via(k, net, x, y, n)

    def fill(self, level, x1, y1, x2, y2, inset=None):
        """Fills a box with cuts from metal level to level + 1, centred; returns the count."""
        size, space, edge = CUT[level]
        edge = edge if inset is None else inset
        width, height = x2 - x1 - 2 * edge, y2 - y1 - 2 * edge
        count = lambda span, gap: int((span + gap) / (size + gap) + 1e-6)
        pitch_x = pitch_y = size + space
        across, up = count(width, space), count(height, space)
        if level <= 4 and across > 3 and up > 3:
            # arrays over 3 by 3 need the wider space in one direction
            pitch_y = size + WIDE_ARRAY_SPACE
            up = count(height, WIDE_ARRAY_SPACE)
        if across < 1 or up < 1:
            raise SystemExit(f"error: no room for a cut at level {level} in ({x1}, {y1}, {x2}, {y2})")
        left = x1 + (x2 - x1 - (across - 1) * pitch_x - size) / 2
        bottom = y1 + (y2 - y1 - (up - 1) * pitch_y - size) / 2
        for i in range(across):
            for j in range(up):
                vx, vy = left + i * pitch_x, bottom + j * pitch_y
                self.box(VIA[level], vx, vy, vx + size, vy + size)
        return across * up

    def plate(self, net, x1, y1, x2, y2, low, high):
        """The same box on every metal from low to high, with cuts filling it between them."""
        for level in range(low, high + 1):
            self.metal(level, net, x1, y1, x2, y2)
        for level in range(low, high):
            self.fill(level, x1, y1, x2, y2)

    def riser(self, net, x, y, low, high):
        """Via stack from metal low up to high with pads large enough for the top vias."""
        for level in range(low, min(high, 5)):
            self.via(level, net, x, y, 3)
        if high >= 6:
            self.plate(net, x - 1.05, y - 1.05, x + 1.05, y + 1.05, 5, 6)
        if high >= 7:
            self.metal(7, net, x - 1.05, y - 1.05, x + 1.05, y + 1.05)
            self.fill(6, x - 1.05, y - 1.05, x + 1.05, y + 1.05)

    def vias(self, level, net, x1, y1, x2, y2):
        """The box on both metals of a via level, filled with cuts; returns the cut count."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for k in (level, level + 1):
            self.metal(k, net, x1, y1, x2, y2)
        return self.fill(level, x1, y1, x2, y2)

    def shift(self, dx, dy):
        """Moves everything drawn so far, with its nets and wiring terminals."""
        self.cell.transform(db.DTrans(db.DVector(dx, dy)))
        self.owned = {level: [(net, b.moved(dx, dy)) for net, b in items] for level, items in self.owned.items()}
        self.terminals = [(path, role, level, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
                          for path, role, level, x1, y1, x2, y2 in self.terminals]

    def place(self, pcell, params, x, y, trans=0, mirror=False):
        # the offset must go in as a vector: DTrans(3, 0) alone is a rotation code
        cell = layout.create_cell(pcell, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(trans, mirror, db.DVector(snap(x), snap(y)))))
        return cell

    def label(self, level, net, x, y):
        layer = METAL[level]
        self.cell.shapes(layout.layer(layer[0], 25)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def npn(self, x, y, nx, c, b, e, cx=(), bx=(), ex=(), top=4, n=2, reach=2.9):
        self.place("npn13G2", {"Nx": nx}, x, y)
        right = x + (nx - 1) * 1.85
        self.metal(1, c, x - 1.5, y + 1.02, right + 1.5, y + reach)
        self.metal(1, b, x - 1.5, y - reach, right + 1.5, y - 1.02)
        self.owned.setdefault(2, []).append((e, db.DBox(x - 0.925, y - 0.785, right + 0.925, y + 0.77)))
        for sx in cx:
            self.stack(c, sx, y + 2.0, 1, top, n)
        for sx in ex:
            self.stack(e, sx, y, 2, top, n)
        for sx in bx:
            self.stack(b, sx, y - 2.0, 1, top, n)

    def res(self, kind, x, y, w, l, n, a, b, flip=False, pitch=None, shift=(0, 0)):
        """Resistor stripes upward from (x, y); flip puts the bottom ends on top. Returns both end points."""
        pitch = pitch or round(w + 1.5, 3)
        params = {"w": f"{w}u", "l": f"{l}u", "NumberOfSegments": n, "SegmentSpacing": f"{pitch}u"}
        if kind == "rppd":
            params["b"] = "0"
        head = 0.33 if kind == "rsil" else 0.43
        if flip:
            self.place(kind, params, x, y + l, 0, True)
        else:
            self.place(kind, params, x, y)
        ends = [(0, a, False), ((n - 1) * pitch, b, n % 2 == 1)]
        points = []
        for (dx, net, upper), offset in zip(ends, shift):
            if upper != flip:
                y1, y2 = y + l + head - 0.26, y + l + head + 0.9
            else:
                y1, y2 = y - head - 0.9, y - head + 0.26
            cx = x + dx + w / 2
            half = max(w / 2 - 0.02, abs(offset) + 0.36)
            self.metal(1, net, cx - half, y1, cx + half, y2)
            points.append((cx + offset, (y2 - 0.45) if y1 > y else (y1 + 0.45)))
        return points

    def cap(self, x, y, w, l, top, bottom, top_side=1, bottom_side=-1, at=0.5):
        """MIM with its lower left corner at (x, y); returns the Metal4 points of the top and bottom plates."""
        self.place("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, y)
        cy = y + l * at
        edge = x + w if top_side > 0 else x
        tx = edge + top_side * 2.9
        self.box(METAL[6], edge - top_side * 1.0, cy - 1.3, tx + top_side * 1.3, cy + 1.3)
        self.metal(5, top, tx - 0.8, cy - 0.8, tx + 0.8, cy + 0.8)
        for i in (-1, 0):
            for j in (-1, 0):
                vx, vy = tx + (i + 0.5) * 0.84, cy + (j + 0.5) * 0.84
                self.box(VIA[5], vx - 0.21, vy - 0.21, vx + 0.21, vy + 0.21)
        self.box(METAL[6], tx - 1.3, cy - 1.3, tx + 1.3, cy + 1.3)
        self.via(4, top, tx, cy)
        edge = x + w if bottom_side > 0 else x
        bx = edge + bottom_side * 1.6
        self.metal(5, bottom, edge - bottom_side * 1.0, cy - 1.0, bx + bottom_side * 0.6, cy + 1.0)
        self.owned[5].append((bottom, db.DBox(x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)))
        self.via(4, bottom, bx, cy)
        return (tx, cy), (bx, cy)

    def tap(self, x, y, w, l, net="GND"):
        self.place("ptap1", {"w": f"{w}u", "l": f"{l}u"}, x, y)
        self.metal(1, net, x + 0.08, y + 0.08, x + w - 0.08, y + l - 0.08)


def shorts(block, spacing=0.25):
    """Every pair of differently named shapes on one metal must stay apart."""
    found = []
    for level, items in block.owned.items():
        regions = {}
        for net, b in items:
            regions.setdefault(net, db.Region()).insert(b.to_itype(layout.dbu))
        nets = sorted(regions)
        grown = {net: regions[net].sized(int(spacing * 500)) for net in nets}
        for i, first in enumerate(nets):
            for second in nets[i + 1:]:
                hit = grown[first] & grown[second]
                if not hit.is_empty():
                    bb = hit.bbox().to_dtype(layout.dbu)
                    found.append(f"{block.cell.name}: metal {level} {first}/{second} near ({bb.center().x:.2f}, {bb.center().y:.2f})")
    return found


def drop(block, net, x, y, track, low=1, width=0.5):
    """From a device end at (x, y) on metal low, a Metal3 run to the Metal4 track at y = track."""
    if low < 3:
        block.stack(net, x, y, low, 3)
    else:
        block.via(3, net, x, y)
    block.vwire(3, net, x, y, track, width)
    block.via(3, net, x, track)


def stripes(name, count):
    """Width and stripe length of a resistor drawn as count equal stripes in series."""
    w, l = SIZE[name]
    return w, snap(l / count)


# lanes of the mirror and monitor units: offset from their row, metal, and trunk x on the right
LANES = {"IBL": 5.6, "MONC": 7.0, "bm": -5.6, "bmon": -7.0}
LANE_LEVEL = {"IBL": 3, "MONC": 4, "bm": 3, "bmon": 4}
TRUNK = {"IBL": 206.0, "MONC": 207.6, "bm": 209.2, "bmon": 210.8}
BUNDLE = {"IBL": -8.0, "bm": -9.2, "bmon": -10.4}


def draw_lna():
    lna = Block("lna")
    pitch_x, pitch_y, rows, cols = 26.0, 13.0, 5, 8
    mirror = {(1, 1), (6, 1), (1, 3), (6, 3)}
    monitor = {(3, 1), (4, 1), (3, 3), (4, 3)}
    end = (cols - 1) * pitch_x + (NX["xq1_1"] - 1) * 1.85 + 0.925 + 1.0
    cascode = rows * pitch_y

    # Q1 array with the mirror and monitor units spread through it
    # Every unit, Q1's own and the mirror's and monitor's, takes its emitter bar straight up
    # to a TopMetal1 island and the TopMetal2 strip of its row. The bases of Q1 rise to a
    # TopMetal1 band under each row, and the collectors to a Metal5 band over it, so no two
    # of the three overlap on neighbouring levels (150 fF from base to emitter cost 0.5 dB).
    for row in range(rows):
        y = row * pitch_y
        for col in range(cols):
            special = (col, row) in mirror or (col, row) in monitor
            nx = NX["xqm_1"] if special else NX["xq1_1"]
            x = col * pitch_x + (5.55 if special else 0)
            left, right = x - 0.925, x + (nx - 1) * 1.85 + 0.925
            if not special:
                lna.npn(x, y, nx, "mid", "B", "E", reach=4.0)
                lna.plate("B", left, y - 4.0, right, y - 3.1, 2, 4)
                lna.fill(1, left, y - 4.0, right, y - 3.1)
                lna.metal(5, "B", left, y - 4.82, right, y - 3.1)
                lna.fill(4, left, y - 4.0, right, y - 3.1)
                lna.fill(5, left + 0.1, y - 4.72, right - 0.1, y - 3.62, inset=0)
                lna.plate("mid", left, y + 3.1, right, y + 4.0, 2, 4)
                lna.fill(1, left, y + 3.1, right, y + 4.0)
                lna.fill(4, left, y + 3.1, right, y + 4.0)
                lna.terminal("lna_base", "source", 1, left, y - 4.0, right, y - 3.1)
                lna.terminal("lna_cascode", "source", 1, left, y + 3.1, right, y + 4.0)
            else:
                # lanes in the gaps above and below the unit, out to the trunks on the right
                collector, base = ("IBL", "bm") if (col, row) in mirror else ("MONC", "bmon")
                lna.npn(x, y, nx, collector, base, "E", reach=4.0)
                drop_x = left + 0.7
                # cuts clear of the cell's own contact rows
                for net, y1, y2, cuts in ((collector, y + 3.1, y + 4.0, (y + 3.1, y + 4.0)),
                                          (base, y - 4.0, y - 3.1, (y - 4.0, y - 3.1))):
                    lna.metal(2, net, left, y1, right, y2)
                    lna.fill(1, left, cuts[0], right, cuts[1])
                    lane = y + LANES[net]
                    lna.vwire(2, net, drop_x, min(y1 + 0.4, lane), max(y2 - 0.4, lane), 0.8)
                    lna.stack(net, drop_x, lane, 2, LANE_LEVEL[net])
            lna.plate("E", left, y - 0.5, right, y + 0.5, 2, 5)
            lna.metal(6, "E", left, y - 0.95, right, y + 0.95)
            lna.fill(5, left, y - 0.95, right, y + 0.95)
            lna.fill(6, left, y - 0.95, right, y + 0.95)
            lna.terminal("lna_emitter", "source", 2, left, y - 0.785, right, y + 0.77)

        # row bands
        lna.metal(5, "mid", -11.8, y + 3.1, 213.3, y + 6.0)
        lna.metal(6, "B", -30.0, y - 5.2, end, y - 3.2)
        lna.metal(7, "E", -22.0, y - 1.6, end, y + 1.6)
        if row in (1, 3):
            for net, offset in LANES.items():
                lane = y + offset
                first = 1 * pitch_x + 5.55 - 0.925 + 0.7
                if LANE_LEVEL[net] == 3:
                    lna.hwire(3, net, lane, first, 202.0)
                    lna.via(3, net, 202.0, lane)
                    lna.hwire(4, net, lane, 202.0, TRUNK[net])
                else:
                    lna.hwire(4, net, lane, first, TRUNK[net])
                lna.via(3, net, TRUNK[net], lane)

    # spines: emitter strips on TopMetal2 out at both ends, base bands on TopMetal1 to the left,
    # collector bands on Metal5 to both sides and up to the cascode
    lna.metal(7, "E", -22.0, -30.0, -12.0, (rows - 1) * pitch_y + 1.6)
    lna.metal(7, "E", -33.0, -30.0, -12.0, -20.0)
    lna.metal(7, "E", end - 1.0, -12.0, end + 9.0, (rows - 1) * pitch_y + 1.6)
    lna.metal(7, "E", -22.0, -12.0, end + 9.0, -8.0)
    lna.metal(5, "mid", -11.8, 3.1, -2.0, cascode + 0.77)
    lna.metal(5, "mid", 203.5, 3.1, 213.3, cascode + 0.77)

    # The collector bands join the cascode through the sides only: a strap between the
    # columns would pass under a base band and add to Q1's C_mu.
    top_band = (rows - 1) * pitch_y + 6.0
    lna.metal(5, "mid", -11.8, top_band - 0.1, 213.3, cascode + 0.77)

    # substrate ties: a contacted ptap ring around the array and a strip in every gap
    # between rows, so that no device is more than 7 um from a tie
    strips = [-6.0] + [row * pitch_y + 6.2 for row in range(rows)]
    for y in strips:
        lna.tap(-4.8, y, 208.2, 1.0)
    for below, above in zip(strips, strips[1:]):
        for x in (-4.8, 202.4):
            lna.tap(x, below + 1.4, 1.0, above - below - 1.8)
            lna.metal(1, "GND", x + 0.08, below + 0.9, x + 0.92, above + 0.1)

    # cascode row, tap diodes beside it
    y = cascode
    for col in range(2, 6):
        x = col * pitch_x
        left, right = x - 0.925, x + (NX["xq2_1"] - 1) * 1.85 + 0.925
        lna.npn(x, y, NX["xq2_1"], "OUT", "vb2", "mid", reach=4.0)
        lna.plate("mid", left, y - 0.5, right, y + 0.5, 2, 4)
        lna.fill(4, left, y - 0.5, right, y + 0.5)
        lna.plate("vb2", left, y - 4.0, right, y - 3.1, 2, 3)
        lna.fill(1, left, y - 4.0, right, y - 3.1)
        lna.metal(2, "OUT", left, y + 3.1, right, y + 4.0)
        lna.fill(1, left, y + 3.1, right, y + 4.0)
        lna.terminal("lna_cascode", "sink", 2, left, y - 0.785, right, y + 0.77)
        lna.terminal("lna_out", "source", 1, left, y + 3.1, right, y + 4.0)
    lna.metal(5, "mid", -11.8, y - 0.785, 213.3, y + 0.77)
    lna.metal(3, "vb2", 0.6, y - 4.0, 159.0, y - 3.1)
    lna.npn(160, y, NX["xd1"], "vb2", "vb2", "tap1", cx=(159.0,), bx=(159.0,), ex=(161.0,), top=3)
    lna.vwire(3, "vb2", 159.0, y - 3.55, y + 2)
    lna.npn(186, y, NX["xd2"], "tap1", "tap1", "tap2", cx=(185.0,), bx=(185.0,), ex=(187.0,), top=3)
    lna.vwire(3, "tap1", 185.0, y - 2, y + 8)
    lna.vwire(3, "tap1", 161.0, y, y + 8)
    lna.hwire(4, "tap1", y + 8, 161.0, 185.0)
    for x in (161.0, 185.0):
        lna.via(3, "tap1", x, y + 8)

    # collector band of the cascode, Metal2 and Metal3 as one sheet, out to the coupling capacitor
    band = (50.5, y + 3.1, 150.5, y + 8.9)
    lna.plate("OUT", *band, 2, 3)
    lna.plate("OUT", 146.5, y + 3.5, 150.5, y + 6.5, 3, 4)
    lna.metal(4, "OUT", 146.5, y + 3.5, 216.0, y + 6.5)

    # load, then R_L's rppd half and the supply filter stacked on it
    base = y + 11.0
    w, part = stripes("xrls", 3)
    out, middle = lna.res("rsil", 60, base, w, part, 3, "OUT", "rlmid")
    for level in (1, 2):
        lna.metal(level, "OUT", 60, band[3] - 1.0, 60 + w, base - 0.07)
    lna.fill(1, 60, band[3] - 1.0, 60 + w, base - 0.6)
    lna.terminal("lna_out", "sink", 1, 60, base - 1.23, 60 + w, base - 0.07)
    top = base + part
    w, l = SIZE["xrl"]
    lower = top + 2.8
    lna.res("rppd", 73, lower, w, l, 1, "rlmid", "vccl")
    lna.plate("rlmid", 75, top + 0.07, 81, lower - 0.17, 1, 2)
    lna.terminal("lna_load", "source", 1, 75, top + 0.07, 81, top + 1.23)
    lna.terminal("lna_load", "sink", 1, 75, lower - 1.33, 81, lower - 0.17)
    upper = lower + l
    w, l = SIZE["xrf"]
    feed = upper + 3.0
    lna.res("rppd", 68, feed, w, l, 1, "vccl", "VCC")
    lna.plate("vccl", 73, upper + 0.17, 83, feed - 0.17, 1, 2)
    lna.terminal("lna_filter", "source", 1, 73, upper + 0.17, 83, upper + 1.33)
    lna.terminal("lna_filter", "sink", 1, 68, feed - 1.33, 88, feed - 0.17)
    lna.stack("vccl", 82.0, upper + 1.6, 2, 4)
    vccl = upper + 1.6
    supply = feed + l
    lna.plate("VCC", 68, supply + 0.17, 88, supply + 4.5, 1, 6)
    lna.metal(7, "VCC", 68, supply + 0.17, 88, supply + 4.5)
    lna.fill(6, 68, supply + 0.17, 88, supply + 4.5)
    lna.terminal("lna_vcc", "source", 1, 68, supply + 0.17, 88, supply + 1.33)
    vcc_rail = supply + 2.5

    # cascode base string
    w, l = SIZE["xra"]
    vb2, vcc = lna.res("rppd", 158.5, base, w, l, 1, "vb2", "VCC")
    lna.stack("vb2", *vb2, 1, 3)
    lna.vwire(3, "vb2", 159.0, y + 2, vb2[1])
    drop(lna, "VCC", *vcc, vcc_rail)
    lna.hwire(4, "VCC", vcc_rail, 80.0, 159.0, 1.0)
    w, l = SIZE["xrb"]
    tap2, gnd = lna.res("rppd", 186.5, base, w, l, 1, "tap2", "GND")
    lna.stack("tap2", *tap2, 1, 3)
    lna.vwire(3, "tap2", 187.0, y, tap2[1])
    gnd_rail = supply + 7.0
    drop(lna, "GND", *gnd, gnd_rail, width=1.0)
    lna.via(4, "GND", 187.0, gnd_rail)

    # bypass capacitors, their ground plates on a Metal5 rail with the TopMetal2 ground port
    caps = gnd_rail + 4.5
    w, l = SIZE["xcb2"]
    top_plate, bottom_plate = lna.cap(4, caps, w, l, "vb2", "GND", top_side=-1, bottom_side=1, at=0.1)
    lna.vwire(3, "vb2", top_plate[0], y - 3.55, top_plate[1], 0.8)
    lna.via(3, "vb2", top_plate[0], top_plate[1])
    lna.terminal("lna_gnd", "source", 5, 4, caps - 0.6, 4 + w, caps)
    w, l = SIZE["xcf"]
    top_plate, bottom_plate = lna.cap(100, caps, w, l, "vccl", "GND", at=0.1)
    drop(lna, "vccl", *top_plate, vccl, low=4)
    lna.hwire(4, "vccl", vccl, 82.0, top_plate[0])
    lna.terminal("lna_gnd", "source", 5, 100, caps - 0.6, 100 + w, caps)
    lna.metal(5, "GND", -2.0, gnd_rail - 1.5, 216.0, caps - 0.6)
    lna.plate("GND", 100.0, gnd_rail - 0.45, 145.0, gnd_rail + 2.05, 5, 6)
    lna.metal(7, "GND", 100.0, gnd_rail - 0.45, 145.0, gnd_rail + 2.05)
    lna.fill(6, 100.0, gnd_rail - 0.45, 145.0, gnd_rail + 2.05)

    # mirror and monitor resistors under the array, ends up
    ceiling = -14.0
    hanging = [SIZE[name][1] for name in ("xrbf", "xcm")] + [stripes("xrm", 8)[1], stripes("xrmon", 8)[1]]
    floor = ceiling - max(hanging) - 3.5
    w, l = SIZE["xrbf"]
    ibl, b = lna.res("rppd", 16, ceiling - l, w, l, 1, "IBL", "B", flip=True)
    drop(lna, "IBL", *ibl, BUNDLE["IBL"])
    drop(lna, "B", *b, floor - 2)
    lna.hwire(4, "B", floor - 2, -27.0, b[0])
    lna.via(3, "B", -27.0, floor - 2)
    lna.vwire(3, "B", -27.0, floor - 2, -7.0)
    lna.riser("B", -27.0, -7.0, 3, 6)
    lna.metal(6, "B", -30.0, -8.05, -24.0, (rows - 1) * pitch_y - 3.2)
    lna.metal(6, "B", -33.0, 2 * pitch_y - 5.2, -30.0, 2 * pitch_y - 3.2)
    reach = {"IBL": [ibl[0], TRUNK["IBL"]], "bm": [TRUNK["bm"]], "bmon": [TRUNK["bmon"]]}
    for name, x, net in (("xrm", 40, "bm"), ("xrmon", 58, "bmon")):
        w, part = stripes(name, 8)
        ibl, other = lna.res("rppd", x, ceiling - part, w, part, 8, "IBL", net, flip=True)
        drop(lna, "IBL", *ibl, BUNDLE["IBL"])
        drop(lna, net, *other, BUNDLE[net])
        reach["IBL"].append(ibl[0])
        reach[net].append(other[0])
    w, l = SIZE["xcm"]
    top_plate, bottom_plate = lna.cap(120, ceiling - l, w, l, "IBL", "GND", top_side=-1, bottom_side=1, at=0.9)
    drop(lna, "IBL", *top_plate, BUNDLE["IBL"], low=4)
    drop(lna, "GND", *bottom_plate, floor, low=4)
    for net, xs in reach.items():
        lna.hwire(4, net, BUNDLE[net], min(xs), max(xs))

    # trunks down from the lanes, ground from the ring and the floor up the right side
    top_lane = 3 * pitch_y + LANES["MONC"]
    for net in ("IBL", "MONC"):
        lna.vwire(3, net, TRUNK[net], floor - 8, top_lane)
    for net in ("bm", "bmon"):
        lna.vwire(3, net, TRUNK[net], BUNDLE[net], top_lane)
        lna.via(3, net, TRUNK[net], BUNDLE[net])
    lna.via(3, "IBL", TRUNK["IBL"], BUNDLE["IBL"])
    lna.hwire(4, "GND", floor, -2.0, 214.5, 1.0)
    for x in (100.0, 190.0):
        lna.stack("GND", x, -5.5, 1, 3)
        lna.vwire(3, "GND", x, floor, -5.5)
        lna.via(3, "GND", x, floor)
    lna.vwire(3, "GND", 214.5, floor, gnd_rail, 1.0)
    lna.via(3, "GND", 214.5, floor)
    lna.stack("GND", 214.5, gnd_rail, 3, 5)

    ports = {"B": (6, -32.0, 2 * pitch_y - 4.2), "E": (7, -32.0, -25.0), "OUT": (4, 216.0, y + 5.0),
             "IBL": (3, TRUNK["IBL"], floor - 8), "MONC": (3, TRUNK["MONC"], floor - 8),
             "VCC": (7, 78.0, supply + 2.5), "GND": (7, 122.5, gnd_rail + 0.8)}
    lna.terminal("lna_emitter", "sink", 7, -33.0, -30.0, -31.0, -20.0)
    lna.terminal("lna_base", "sink", 6, -33.0, 2 * pitch_y - 5.2, -31.0, 2 * pitch_y - 3.2)
    return lna, ports


def draw_mixer():
    mix = Block("mixer")

    # switching quad, one column
    # Top to bottom xq3, xq5, xq6, xq4: the ca devices sit at the ends and take their emitters
    # from the left, the cb devices in the middle from the right. Every lead is then the same
    # straight stub of Metal2, and no lead crosses another.
    pitch = 7.6
    slot = 1.0
    quad = [("xq3", "IFP", "LOP", "ca", -1), ("xq5", "IFN", "LOP", "cb", 1),
            ("xq6", "IFP", "LON", "cb", 1), ("xq4", "IFN", "LON", "ca", -1)]
    half = NX["xq3"] * 0.925
    outline = half + 2.425
    pad = half + 1.9
    path = {"IFP": "mixer_load_p", "IFN": "mixer_load_n", "VCC": "mixer_vcc", "ca": "mixer_collector_a",
            "cb": "mixer_collector_b", "ea": "mixer_emitter_a", "eb": "mixer_emitter_b"}
    rows = {}
    for k, (name, c, b, e, side) in enumerate(quad):
        y = (1.5 - k) * pitch
        rows[name] = y
        mix.place("npn13G2", {"Nx": NX[name]}, -(NX[name] - 1) * 0.925, y)
        mix.owned.setdefault(2, []).append((e, db.DBox(-half, y - 0.785, half, y + 0.77)))

        # collector pad as tall as the next base allows, Via2 on the own half of the column
        # The base is reached by a narrow tab in the middle, so the pad of the device below
        # can run up to it.
        own = 1 if c == "IFN" else -1
        mix.vias(1, c, -pad, y + 1.2, pad, y + 5.0)
        mix.vias(2, c, own * slot, y + 1.2, own * pad, y + 5.0)
        mix.vias(2, c, own * slot, y + 5.25, own * (half - 0.5), y + 6.4)
        for level in (2, 3):
            mix.metal(level, c, own * slot, y + 4.9, own * (half - 0.5), y + 5.35)
        mix.metal(1, b, -0.45, y - 2.35, 0.45, y - 1.02)
        mix.stack(b, 0, y - 1.96, 1, 5, n=1)

        # emitter lead
        mix.metal(2, e, side * (half - 0.2), y - 2.1, side * (outline + 0.075), y + 0.77)
        mix.terminal(path[c], "sink", 1, -half, y + 1.02, half, y + 1.46)
        mix.terminal(path[e], "sink", 2, -half, y - 0.785, half, y + 0.77)

    # transconductor pair, upright on both sides of the quad, collectors facing it
    # xqb is the mirror image of xqa. Each collector plate reaches both ends of the column.
    nx = NX["xqa"]
    reach = nx * 0.925
    row = outline + 0.6 + 3.78
    arms = (-1.5 * pitch - 2.1, 1.5 * pitch + 0.77)
    band = (-22.0, arms[0] - 0.6)
    bases = reach + 1.75
    for name, c, b, e, side in (("xqa", "ca", "MIXIN", "ea", 1), ("xqb", "cb", "inb", "eb", -1)):
        x = -side * row
        mix.place("npn13G2", {"Nx": nx}, x, (nx - 1) * 0.925, 3, side < 0)
        bar = (x - side * 0.785, -reach, x + side * 0.77, reach)
        mix.owned[2].append((e, db.DBox(min(bar[0], bar[2]), -reach, max(bar[0], bar[2]), reach)))
        mix.vias(1, c, x + side * 1.2, -reach - 0.8, x + side * 3.4, reach + 0.8)
        mix.metal(2, c, x + side * 1.2, arms[0], -side * (outline + 0.075), arms[1])
        mix.metal(1, b, x - side * 3.0, -reach - 0.8, x - side * 1.02, bases + 0.85)
        mix.stack(b, x - side * 2.0, bases, 1, 4)

        # emitter down the outer side, then inward as a band over the R_E head
        mix.metal(2, e, x + side * 0.77, band[0], x - side * 5.1, reach)
        mix.metal(2, e, x - side * 5.1, band[0], -side * 0.25, band[1])
        mix.terminal(path[e], "source", 2, *bar)
        mix.terminal(path[c], "source", 1, x + side * 1.02, -reach, x + side * 1.46, reach)

    # guard ring
    # Contacts run all along the strips, so no part of the tie is more than 6 um from one. The
    # side strips stop 0.3 um short of the others, or the contacts of two strips would meet
    # 0.16 um apart, and plain p+ Activ closes the gaps.
    outer = row + 4.8
    top, bottom = 1.5 * pitch + 5.6, -1.5 * pitch - 3.9
    for y in (top, bottom - 1):
        mix.place("ptap1", {"w": f"{2 * outer:.2f}u", "l": "1u"}, -outer, y)
        mix.metal(1, "GND", 0.08 - outer, y + 0.08, outer - 0.08, y + 0.92)
    for x in (-outer, outer - 1):
        mix.place("ptap1", {"w": "1u", "l": f"{top - bottom - 0.6:.2f}u"}, x, bottom + 0.3)
        mix.metal(1, "GND", x + 0.08, bottom - 0.5, x + 0.92, top + 0.5)
        for y in (bottom, top - 0.3):
            mix.box(ACTIV, x, y, x + 1, y + 0.3)
            mix.box(PSD, x - 0.03, y, x + 1.03, y + 0.3)

    # R_E pair between grounded dummies, heads under the emitter bands
    w, l = SIZE["xrea"]
    head = band[0]
    tail = head - l
    for x, net in ((-9.0, "GND"), (-3.0, "ea"), (3.0, "eb"), (9.0, "GND")):
        mix.place("rsil", {"w": f"{w}u", "l": f"{l}u"}, x - w / 2, tail)
        side = 1 if x > 0 else -1
        if net == "GND":
            mix.metal(1, "GND", x - w / 2, head + 0.07, x + w / 2, bottom - 0.2)
            mix.metal(1, "GND", x - side * w / 2, tail - 1.2, x + side * (w / 2 + 1.4), tail - 0.07)
            mix.metal(1, "GND", x + side * (w / 2 + 0.6), tail - 1.2, x + side * (w / 2 + 1.4), bottom - 0.2)
            continue
        outside = x + side * (w / 2 + 0.9)
        mix.vias(1, net, outside, head + 0.07, side * 0.25, bottom - 1.45)
        mix.vias(1, "TAIL", outside, tail - 5.4, side * 0.25, tail - 0.07)
        mix.terminal(path[net], "sink", 1, x - w / 2, head + 0.07, x + w / 2, head + 0.33)
        mix.terminal("mixer_tail", "source", 1, x - w / 2, tail - 0.33, x + w / 2, tail - 0.07)

    # tail plate, wide down to the bottom edge, and the tail capacitor beside it
    floor = tail - 12.0
    edge = w / 2 + 3.9
    mix.metal(2, "TAIL", -edge, floor, edge, tail - 0.07)
    ground, supply = floor + 2.0, floor + 4.0
    drop(mix, "GND", -11.9, tail - 0.6, ground)
    w, l = SIZE["xct"]
    tail_plate, ground_plate = mix.cap(-13.0 - w, floor + 5.0, w, l, "TAIL", "GND", top_side=1, bottom_side=-1, at=0.15)
    mix.stack("TAIL", *tail_plate, 2, 4)
    mix.hwire(2, "TAIL", tail_plate[1], tail_plate[0], -edge + 0.5, 2.0)
    drop(mix, "GND", *ground_plate, ground, low=4)
    left = ground_plate[0] - 0.6

    # IF lines: Metal3 and Metal4 over each half of the column, mirrored about the LO slot
    lines = 8.5
    bus = (top + 1.8, top + 7.8)
    heads = bus[1] + 6.5
    for net, side in (("IFP", -1), ("IFN", 1)):
        mix.vias(3, net, side * slot, rows["xq4"] + 1.2, side * lines, heads - 6.4)
        for level in (3, 4):
            mix.metal(level, net, side * slot, heads - 6.5, side * lines, heads - 6.0)

    # R_D pair: D A B B A D, two stripes each in series
    # Both ends of each resistor are at the bottom, next to the quad. B's stripes are joined
    # by a short Metal1 bridge and A's by a Metal1 bar above it. The dummies have both ends
    # on VCC through a Metal2 strap, so LVS drops them.
    w, part = stripes("xrdp", 2)
    spacing = w + 4.5
    crest = heads + part
    plan = (("VCC", None), ("IFP", "a"), ("VCC", "b"), ("IFN", "b"), ("VCC", "a"), ("VCC", None))
    xs = [(j - 2.5) * spacing for j in range(len(plan))]
    for x, (net, member) in zip(xs, plan):
        mix.place("rsil", {"w": f"{w}u", "l": f"{part}u"}, x - w / 2, heads)
        if net == "VCC":
            mix.metal(1, "VCC", x - spacing / 2 + 0.25, bus[1] - 0.1, x + spacing / 2 - 0.25, heads - 0.07)
        else:
            mix.vias(1, net, x - spacing / 2 + 0.25, heads - 6.0, x + spacing / 2 - 0.25, heads - 0.07)
        if member is None:
            mix.vias(1, "VCC", x - w / 2, crest + 0.07, x + w / 2, crest + 1.2)
            mix.metal(2, "VCC", x - w / 2, bus[0], x + w / 2, crest + 1.2)
            continue
        joint = "rd_" + member
        mix.metal(1, joint, x - w / 2, crest + 0.07, x + w / 2, crest + (1.2 if member == "b" else 3.2))
        mix.terminal(path[net], "source", 1, x - w / 2, heads - 0.33, x + w / 2, heads - 0.07)
    mix.metal(1, "rd_b", xs[2] - w / 2, crest + 0.07, xs[3] + w / 2, crest + 1.2)
    mix.metal(1, "rd_a", xs[1] - w / 2, crest + 1.6, xs[4] + w / 2, crest + 3.2)
    ceiling = crest + 3.7
    for net, side in (("IFP", -1), ("IFN", 1)):
        for level in (2, 3):
            mix.vias(level, net, side * 0.25, heads - 6.0, side * (xs[4] + spacing / 2 - 0.25), heads - 0.07)

    # IF capacitors beside the loads, IF outputs straight up to the top edge
    # The VCC plate reaches down to the bus on a Metal5 tab outside the MIM.
    w, l = SIZE["xcfp"]
    outlet = xs[5] + 3.25
    middle = heads - 2.5
    ports = {}
    for net, side in (("IFP", -1), ("IFN", 1)):
        inner = side * (outlet + 2.9)
        x0 = inner if side > 0 else inner - w
        plate, _ = mix.cap(x0, middle - l / 2, w, l, net, "VCC", top_side=-side, bottom_side=side)
        mix.hwire(4, net, middle, min(plate[0], side * lines), max(plate[0], side * lines), 1.0)
        mix.vwire(4, net, plate[0], middle, ceiling - 0.3)
        ports[net] = (4, plate[0], ceiling - 0.3)
        tab = (x0 + 2.0, bus[0], x0 + w - 2.0, middle - l / 2)
        mix.metal(5, "VCC", *tab)
        for level in (4, 3, 2) if side > 0 else (4,):
            mix.vias(level, "VCC", tab[0], bus[0], tab[2], bus[1])
        mix.terminal("mixer_vcc", "source", 5, x0 - 0.6, middle - l / 2 - 0.6, x0 + w + 0.6, middle + l / 2 + 0.6)
    right = x0 + w

    # supply bus under the load heads
    # Metal1 and Metal2 all along, Metal3 and Metal4 too wherever the IF lines and the inb feed
    # leave room. The IF capacitor on the right has its own stack down to Metal2.
    mix.vias(1, "VCC", left, bus[0], right, bus[1])
    for level in (2, 3):
        mix.vias(level, "VCC", left, bus[0], -lines - 1.0, bus[1])
        mix.vias(level, "VCC", lines + 1.0, bus[0], outlet + 0.3, bus[1])
    ports["VCC"] = (4, left + 0.3, sum(bus) / 2)

    # base feeds: MIXIN to the left edge, inb up the right side to its bypass
    mix.hwire(4, "MIXIN", bases, left, -row - 2.0)
    ports["MIXIN"] = (4, left + 0.3, bases)
    bypass = outlet + 1.2
    mix.hwire(4, "inb", bases, row + 2.0, bypass)
    w, l = SIZE["xcbb"]
    bypass_plate, ground_plate = mix.cap(bypass + 2.9, top + 21.0, w, l, "inb", "GND", top_side=-1, bottom_side=1, at=0.05)
    mix.via(3, "inb", *bypass_plate)
    mix.via(3, "inb", bypass, bases)
    right = ground_plate[0] + 0.9

    # replica and monitor with their resistors, right of the R_E pair
    device = band[0]
    x = bypass + 4.3
    mix.npn(x, device, NX["xqr"], "IBM", "br", "er", cx=(x - 1,), ex=(x,), bx=(x + 1,), top=3)
    mix.npn(x + 6, device, NX["xqmm"], "MONC", "bmm", "emm", cx=(x + 5,), ex=(x + 6,), bx=(x + 7,), top=3)

    # contacted tie above them, joined to the guard ring
    mix.place("ptap1", {"w": f"{x + 10 - outer:.2f}u", "l": "1u"}, outer, bottom - 2.4)
    mix.metal(1, "GND", outer - 0.8, bottom - 2.37, x + 9.92, bottom - 1.43)
    mix.metal(1, "GND", outer - 0.8, bottom - 2.37, outer - 0.08, bottom - 0.5)

    # lanes down to the channel, resistors hanging below it
    track = {"MONC": device - 4.3, "er": device - 5.5, "br": device - 6.7, "emm": device - 7.9,
             "bmm": device - 9.1, "inb": device - 11.5, "IBM": supply, "GND": ground}
    spans = {net: [] for net in track}
    for net, lane, y in (("MONC", x + 5, device + 2), ("er", x, device), ("br", x + 1, device - 2),
                         ("emm", x + 6, device), ("bmm", x + 7, device - 2), ("IBM", x - 1, device + 2)):
        mix.vwire(3, net, lane, y, track[net], 0.5)
        mix.via(3, net, lane, track[net])
        spans[net].append(lane)
    hang = device - 14.0
    for name, at, upper_net, lower_net, count, kind, gap in (
            ("xrbb", bypass - 0.5, "inb", "IBM", 1, "rppd", None), ("xrer", x + 1.5, "er", "GND", 1, "rppd", None),
            ("xrr", x + 8.5, "br", "IBM", 5, "rppd", None), ("xrmm", x + 19.0, "bmm", "IBM", 5, "rppd", None),
            ("xremm", x + 29.5, "emm", "GND", 5, "rsil", 2.5)):
        w, part = stripes(name, count)
        upper, lower = mix.res(kind, at, hang - part, w, part, count, upper_net, lower_net, flip=True, pitch=gap)
        drop(mix, upper_net, *upper, track[upper_net])
        drop(mix, lower_net, *lower, track[lower_net])
        spans[upper_net].append(upper[0])
        spans[lower_net].append(lower[0])
    mix.vwire(3, "inb", bypass, track["inb"], bypass_plate[1], 0.5)
    mix.via(3, "inb", bypass, track["inb"])
    spans["inb"].append(bypass)
    drop(mix, "GND", *ground_plate, ground, low=4)
    spans["GND"].append(ground_plate[0])

    # MIXIN feed resistor at the left, under the MIXIN line
    w, part = SIZE["xrba"]
    feed = left + 10.0
    upper, lower = mix.res("rppd", feed, device - 2.0 - part, w, part, 1, "MIXIN", "IBM", flip=True)
    mix.stack("MIXIN", *upper, 1, 3)
    mix.vwire(3, "MIXIN", upper[0], upper[1], bases, 0.5)
    mix.via(3, "MIXIN", upper[0], bases)
    drop(mix, "IBM", *lower, supply)
    spans["IBM"].append(lower[0])

    # tracks, ties along the ground track and the left-edge ports
    spans["IBM"].append(left)
    spans["MONC"].append(left + 1.8)
    spans["GND"] += [left, right - 1.0]
    for net, xs_net in spans.items():
        mix.hwire(4, net, track[net], min(xs_net), max(xs_net), 1.0 if net == "GND" else 0.6)
    for spot in (-20.0, -13.5, 13.5, x + 10.0, x + 25.0):
        mix.tap(spot - 1, ground - 1, 2, 2)
        mix.stack("GND", spot, ground, 1, 4)
    mix.via(3, "MONC", left + 1.8, track["MONC"])
    mix.hwire(3, "MONC", track["MONC"], left, left + 1.8)
    ports.update({"TAIL": (2, 0.0, floor + 0.3), "IBM": (4, left + 0.3, supply), "MONC": (3, left + 0.3, track["MONC"]),
                  "GND": (4, left + 0.3, ground)})

    # LO from the quad bases to the right edge
    # Each line starts over the far IF line as well, so that LOP and LON load IFP and IFN alike.
    for name, c, b, e, side in quad:
        mix.hwire(5, b, rows[name] - 1.96, -lines, right - 1.3)
    for net, first, second in (("LOP", "xq3", "xq5"), ("LON", "xq6", "xq4")):
        mix.vwire(5, net, right - 1.3, rows[second] - 1.96, rows[first] - 1.96)
        mix.hwire(5, net, rows[second] - 1.96, right - 1.3, right - 0.3)
        ports[net] = (5, right - 0.3, rows[second] - 1.96)

    # move the left edge to where the core expects it
    dx = snap(-10.0 - left)
    mix.shift(dx, 0)
    return mix, {net: (level, x + dx, y) for net, (level, x, y) in ports.items()}


def pmos(blk, x, name, sources, drains, top=5.0):
    """hv PMOS with its diffusion top at y = top: sources down to the rail, drains up on Metal2.

    The kit's PCell has no gate contacts, so a contacted poly bar is drawn above the fingers.
    """
    w, l, ng = MOS[name]
    finger = w / ng
    blk.place("pmosHV", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, top - finger)
    pitch = l + 0.38
    for k in range(ng + 1):
        sx = x + 0.07 + k * pitch
        if k % 2 == 0:
            blk.metal(1, sources, sx, -1.7, sx + 0.16, top - finger + 0.1)
        else:
            blk.metal(1, drains, sx - 0.07, top - 0.9, sx + 0.23, top - 0.1)
            blk.box(VIA[1], sx - 0.015, top - 0.7, sx + 0.175, top - 0.51)
            blk.metal(2, drains, sx - 0.07, top - 0.9, sx + 0.23, 7.0)
    for k in range(ng):
        gx = x + 0.34 + k * pitch
        blk.box(GATPOLY, gx, top + 0.18, gx + l, top + 0.9)
        blk.box(CONT, gx + l / 2 - 0.08, top + 0.47, gx + l / 2 + 0.08, top + 0.63)
    blk.box(GATPOLY, x + 0.34, top + 0.18, x + 0.34 + (ng - 1) * pitch + l, top + 0.9)
    blk.metal(2, drains, x, 6.2, x + ng * pitch + 0.3, 7.0)
    return x + ng * pitch + 0.3


def draw_bias():
    bias = Block("bias")

    # PMOS row in one well: mirrors around the diode, switch at the end
    # The diode's drains reach the gate bar through Via1 where they cross it.
    x = 0
    spans = {}
    for name, drain in (("xmpl", "lnam"), ("xmpm", "IMIX"), ("xmpd", "pg"), ("xmpo", "ILO"),
                        ("xmpi", "IIF"), ("xmpt", "ILNA")):
        end = pmos(bias, x, name, "VCC", drain)
        spans[name] = (x, end)
        x = end + 2
    switch = x + 2
    end = pmos(bias, switch, "xmsw", "lnam", "ILNA")
    bias.metal(1, "pg", -2.5, 5.45, spans["xmpt"][1], 5.75)
    bias.metal(1, "TSTH", switch + 0.3, 5.45, 90.0, 5.75)
    bias.metal(1, "VCC", 0, -1.7, spans["xmpt"][1], -0.9)
    bias.metal(1, "lnam", switch, -1.7, 88.0, -0.9)
    bias.metal(2, "ILNA", spans["xmpt"][0], 6.2, end, 7.0)
    left, right = spans["xmpd"]
    for k in range(1, 8, 2):
        sx = left + 0.07 + k * 1.38
        bias.box(VIA[1], sx - 0.015, 5.505, sx + 0.175, 5.695)
    bias.place("ntap1", {"w": f"{spans['xmpt'][1]:.2f}u", "l": "1u"}, 0, -3.0)
    bias.metal(1, "VCC", 0.23, -2.9, spans["xmpt"][1] - 0.23, -0.9)
    bias.box(NWELL, -1.5, -4.0, 91.0, 7.5)
    bias.box(THICKOX, -1.5, -4.0, 91.0, 7.5)

    # drains and gates up to the tracks
    track = {"ILNA": 9.0, "IMIX": 10.2, "ILO": 11.4, "IIF": 12.6, "lnam": 13.8, "TSTH": 15.0}
    for net, lane, start, low in (("lnam", 10.0, 6.6, 2), ("IMIX", 28.0, 6.6, 2), ("ILO", 56.0, 6.6, 2),
                                  ("IIF", 70.0, 6.6, 2), ("ILNA", 81.4, 6.6, 2), ("lnam", 87.5, -1.3, 1),
                                  ("TSTH", 89.5, 5.6, 1)):
        drop(bias, net, lane, start, track[net], low)
    for net, y in track.items():
        bias.hwire(4, net, y, 10.0 if net == "lnam" else {"ILNA": 81.4, "IMIX": 28.0, "ILO": 56.0,
                                                            "IIF": 70.0, "TSTH": 89.5}[net],
                   87.5 if net == "lnam" else 95)
    bias.hwire(4, "VCC", -1.3, 0, 95, 1.0)
    for vx in (5, 20, 35, 45, 60, 74):
        bias.stack("VCC", vx, -1.3, 1, 4)

    # npn reference and its copy, same orientation side by side
    bias.npn(6, -11, 1, "IBIAS", "IBIAS", "eref", cx=(5.0,), bx=(5.0,), ex=(7.0,), top=3)
    bias.npn(14, -11, 1, "cs", "IBIAS", "es", cx=(13.0,), ex=(14.0,), bx=(15.0,), top=3)
    bias.vwire(3, "IBIAS", 5.0, -13, -9)
    for x in (5.0, 15.0):
        bias.via(3, "IBIAS", x, -13)
    bias.hwire(4, "IBIAS", -13, 5.0, 95)

    # degeneration and drop resistors
    ceiling = -17.0
    cs_track = ceiling - max(SIZE["xrref"][1], SIZE["xrs"][1]) - 2
    gnd_track = cs_track - 2
    for name, x, net in (("xrref", 6.5, "eref"), ("xrs", 13.5, "es")):
        w, l = SIZE[name]
        emitter, gnd = bias.res("rppd", x, ceiling - l, w, l, 1, net, "GND", flip=True)
        bias.stack(net, *emitter, 1, 3)
        bias.vwire(3, net, emitter[0], emitter[1], -11)
        drop(bias, "GND", *gnd, gnd_track)
    w, l = SIZE["xrc"]
    cs, pg = bias.res("rppd", -2.5, -12.5 - l, w, l, 1, "cs", "pg")
    bias.stack("pg", *pg, 1, 3)
    bias.vwire(3, "pg", pg[0], pg[1], 5.6)
    bias.stack("pg", pg[0], 5.6, 1, 3)
    drop(bias, "cs", *cs, cs_track)
    drop(bias, "cs", 13.0, -9, cs_track, low=3)
    bias.hwire(4, "cs", cs_track, -2.0, 13.0)
    bias.hwire(4, "GND", gnd_track, 0, 95, 1.0)
    for x in (20, 30, 40, 50):
        bias.tap(x - 1, gnd_track - 1, 2, 2)
        bias.stack("GND", x, gnd_track, 1, 4)

    # a tie beside the reference pair, which is over 20 um from the row above
    bias.tap(19.0, -12.0, 2, 2)
    bias.stack("GND", 20.0, -11.0, 1, 3)
    bias.vwire(3, "GND", 20.0, gnd_track, -11.0)
    ports = {"IBIAS": (4, 95, -13), "TSTH": (4, 95, 15.0), "ILNA": (4, 95, 9.0), "IMIX": (4, 95, 10.2),
             "ILO": (4, 95, 11.4), "IIF": (4, 95, 12.6), "VCC": (4, 95, -1.3), "GND": (4, 95, gnd_track)}
    return bias, ports


def draw_core():
    core = Block("core")
    lna, lna_ports = draw_lna()
    mix, mix_ports = draw_mixer()
    bias, bias_ports = draw_bias()
    low = lna_ports["IBL"][2]
    offsets = {"lna": (0, 0), "mixer": (280, lna_ports["OUT"][2] - mix_ports["MIXIN"][2]),
               "bias": (155, low - 26)}
    ports = {}
    for block, block_ports in ((lna, lna_ports), (mix, mix_ports), (bias, bias_ports)):
        dx, dy = offsets[block.cell.name]
        core.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
        for net, (level, x, y) in block_ports.items():
            ports[block.cell.name, net] = (level, x + dx, y + dy)
        for path, role, level, x1, y1, x2, y2 in block.terminals:
            core.terminal(path, role, level, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
    at = lambda block, net: ports[block, net][1:]
    left = -33.0

    # input DC block in the top left corner
    w, l = SIZE["xcin"]
    rfin, rfb = core.cap(left + 4.2, 172.0, w, l, "RFIN", "RFB", top_side=-1, bottom_side=1)
    core.hwire(4, "RFIN", rfin[1], left, rfin[0])

    # coupling capacitor between the LNA and the mixer
    w, l = SIZE["xcc"]
    x, y = at("lna", "OUT")
    lnaout, mixin = core.cap(x + 10, y - l / 2, w, l, "LNAOUT", "MIXIN", top_side=-1, bottom_side=1)
    core.hwire(4, "LNAOUT", y, x, lnaout[0])
    core.hwire(4, "MIXIN", mixin[1], mixin[0], at("mixer", "MIXIN")[0])

    # bias currents to the LNA mirror and the mixer replica
    x, y = at("lna", "IBL")
    bx, by = at("bias", "ILNA")
    core.path("ilna", [(x, y), (x, low - 4), (258, low - 4), (258, by), (bx, by)])
    bx, by = at("bias", "IMIX")
    mx, my = at("mixer", "IBM")
    core.path("imix", [(bx, by), (262, by), (262, my), (mx, my)])

    # monitor collectors of both blocks, and on to the bottom edge
    x, y = at("lna", "MONC")
    mx, my = at("mixer", "MONC")
    core.path("MONC", [(x, y), (x, low - 8), (266, low - 8), (266, my), (mx, my)])
    core.via(3, "MONC", mx, my)
    bottom = offsets["bias"][1] + bias.cell.dbbox().bottom

    # supply: a TopMetal2 bus from the LNA's load to a plate beside the mixer's own bus,
    # down to the bias, and up to the port on the top edge
    x, y = at("lna", "VCC")
    mx, my = at("mixer", "VCC")
    entry = (260.6, my - 7.8, mx - 0.1, my + 7.2)
    bus = (x - 10.0, y - 8.0, entry[2], y + 2.0)
    core.metal(7, "VCC", *bus)
    core.plate("VCC", *entry, 4, 6)
    core.metal(7, "VCC", entry[0], entry[1], entry[2], bus[3])
    core.fill(6, *entry)
    bx, by = at("bias", "VCC")
    core.metal(7, "VCC", 217.0, by - 1.05, 221.0, bus[3])
    core.riser("VCC", 219.0, by, 4, 7)
    core.hwire(4, "VCC", by, 219.0, bx, 1.0)

    # ground: the LNA's floor to the bias and the mixer on a Metal3 spine
    ends = {block: at(block, "GND") for block in ("mixer", "bias")}
    floor = lna_ports["IBL"][2] + 8
    core.hwire(4, "GND", floor, 214.5, 264, 1.0)
    core.via(3, "GND", 264, floor)
    for block, (x, y) in ends.items():
        core.hwire(4, "GND", y, min(x, 264), max(x, 264), 1.0)
        core.via(3, "GND", 264, y)
    core.vwire(3, "GND", 264, ends["bias"][1], ends["mixer"][1], 1.0)
    bx, by = at("bias", "GND")
    core.tap(267, by - 1, 2, 2)
    core.stack("GND", 268, by, 1, 4)
    core.hwire(4, "GND", by, 264, 268, 1.0)

    # ports on the cell's edges
    # The supplies, the LNA's emitter and the mixer's tail leave on TopMetal2, the RF
    # nodes on thin Metal5 stubs, and the bias pins on Metal3 down the right of the bias.
    top = 172.0 + SIZE["xcin"][1] + 0.6
    gx, gy = at("lna", "GND")
    core.metal(7, "GND", gx - 12.5, gy - 1.0, gx + 12.5, top)
    vx = 157.0
    core.metal(7, "VCC", vx - 5.0, bus[3] - 1.0, vx + 5.0, top)
    core.vwire(3, "RFB", rfb[0], rfb[1], top - 0.3)
    core.via(3, "RFB", *rfb)
    for net, (x, y) in (("LNAOUT", lnaout), ("MIXIN", mixin)):
        core.vwire(5, net, x, y, top - 0.2, 0.4)
    tx, ty = at("mixer", "TAIL")
    tail = (tx - 5.0, ty - 10.5, tx + 5.0, ty - 0.2)
    core.metal(2, "TAIL", tx - 0.5, tail[3] - 0.3, tx + 0.5, ty)
    core.plate("TAIL", *tail, 2, 6)
    core.metal(7, "TAIL", tail[0], bottom, tail[2], tail[3])
    core.fill(6, *tail)
    for net in ("IFP", "IFN"):
        x, y = at("mixer", net)
        core.vwire(4, net, x, y, top - 0.3)
    pins = {}
    for k, net in enumerate(("IBIAS", "TSTH", "ILO", "IIF")):
        x, y = at("bias", net)
        lane = x + 1.5 + 1.5 * k
        core.hwire(4, net, y, x, lane)
        core.via(3, net, lane, y)
        core.vwire(3, net, lane, bottom + 0.3, y)
        pins[net] = (3, lane, bottom + 0.3)
    core.vwire(3, "MONC", 266, bottom + 0.3, low - 8)
    labels = {"RFIN": (4, left + 0.3, rfin[1]), "RFB": (3, rfb[0], top - 0.3),
              "LNAB": (6, left + 1.0, ports["lna", "B"][2]), "LNAE": (7, left + 1.05, ports["lna", "E"][2]),
              "LNAOUT": (5, lnaout[0], top - 0.3), "MIXIN": (5, mixin[0], top - 0.3),
              "TAIL": (7, tx, bottom + 1.05), "LOP": ports["mixer", "LOP"], "LON": ports["mixer", "LON"],
              "IFP": (4, at("mixer", "IFP")[0], top - 0.3), "IFN": (4, at("mixer", "IFN")[0], top - 0.3),
              "MONC": (3, 266, bottom + 0.3), **pins,
              "VCC": (7, vx, top - 1.05), "GND": (7, gx, top - 1.05)}
    for net, (level, x, y) in labels.items():
        half = {6: 0.82, 7: 1.0}.get(level, 0.2)
        core.metal(level, net, x - half, y - half, x + half, y + half)
        core.label(level, net, x, y)
    core.terminal("lna_vcc", "sink", 7, vx - 5.0, top - 2.1, vx + 5.0, top)
    core.terminal("mixer_vcc", "sink", 7, vx - 5.0, top - 2.1, vx + 5.0, top)
    core.terminal("lna_gnd", "sink", 7, gx - 12.5, top - 2.1, gx + 12.5, top)
    core.terminal("mixer_tail", "sink", 7, tail[0], bottom, tail[2], bottom + 2.1)
    return core, [lna, mix, bias]


if __name__ == "__main__":
    core, blocks = draw_core()
    problems = [p for block in [core] + blocks for p in shorts(block)]
    if problems:
        sys.exit("\n".join(problems))
    layout.write(sys.argv[1])

    # terminals of the wiring paths, read by scripts/wire_report.py
    paths = {}
    for path, role, level, *box in core.terminals:
        paths.setdefault(path, {"sources": [], "sinks": []})[role + "s"].append([level] + [round(v, 3) for v in box])
    Path(sys.argv[1]).with_suffix(".paths.json").write_text(json.dumps({"cell": "core", "paths": paths}, indent=1))
