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
        self.terminals.append((path, role, level, x1, y1, x2, y2))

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

    def place(self, pcell, params, x, y, trans=0, mirror=False):
        # the offset must go in as a vector: DTrans(3, 0) alone is a rotation code
        cell = layout.create_cell(pcell, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(trans, mirror, db.DVector(snap(x), snap(y)))))
        return cell

    def label(self, level, net, x, y):
        layer = METAL[level]
        self.cell.shapes(layout.layer(layer[0], 25)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def npn(self, x, y, nx, c, b, e, cx=(), bx=(), ex=(), top=4, n=2):
        self.place("npn13G2", {"Nx": nx}, x, y)
        right = x + (nx - 1) * 1.85
        self.metal(1, c, x - 1.5, y + 1.02, right + 1.5, y + 2.9)
        self.metal(1, b, x - 1.5, y - 2.9, right + 1.5, y - 1.02)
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


def draw_lna():
    lna = Block("lna")
    pitch_x, pitch_y = 26.0, 9.6
    mirror = {(1, 1), (6, 1), (1, 3), (6, 3)}
    monitor = {(3, 1), (4, 1), (3, 3), (4, 3)}
    bundle = {"IBL": -5.0, "bm": -6.2, "em": -7.4, "MONC": -8.6, "bmon": -9.8, "emon": -11.0}
    reach = {}

    # Q1 array with the mirror and monitor units inside
    # Both sets of four Nx=4 units share the centroid of the 8 by 5 array. Their lanes run
    # down on Metal3 between the Q1 via stacks, which sit at the ends of each device.
    for row in range(5):
        y = row * pitch_y
        for col in range(8):
            x = col * pitch_x
            if (col, row) in mirror or (col, row) in monitor:
                nets = ("IBL", "bm", "em") if (col, row) in mirror else ("MONC", "bmon", "emon")
                lanes = [x + 5.2, x + 6.4, x + 7.6] if row == 1 else [x + 8.8, x + 10.0, x + 11.2]
                lna.npn(x + 5.55, y, 4, *nets, cx=lanes[:1], bx=lanes[1:2], ex=lanes[2:], top=3)
                for lane, net, start in zip(lanes, nets, (y + 2, y - 2, y)):
                    lna.vwire(3, net, lane, start, bundle[net], 0.5)
                    lna.via(3, net, lane, bundle[net])
                    reach.setdefault(net, []).append(lane)
            else:
                ends = (x + 1.0, x + 15.6)
                lna.npn(x, y, 10, "mid", "B", "E", cx=ends, bx=ends, ex=ends)
        # Narrow tracks keep the B, E and mid runs 1.1 um apart: at 0.7 um their coupling
        # added about 150 fF across Q1's base and emitter and cost 0.5 dB of gain.
        lna.hwire(4, "mid", y + 2, -8.3, 206.2, 1.0)
        lna.hwire(4, "E", y, -8.3, 206.2, 0.8)
        lna.hwire(4, "B", y - 2, -8.3, 206.2, 1.0)
        for net, x, dy in (("B", -4.5, -2), ("E", -6.3, 0), ("mid", -8.3, 2), ("E", 206.2, 0), ("mid", 204.0, 2)):
            lna.via(3, net, x, y + dy)

    # cascode row, tap diodes beside it
    y = 5 * pitch_y
    for col in range(2, 6):
        ends = (col * pitch_x + 1.0, col * pitch_x + 15.6)
        lna.npn(col * pitch_x, y, 10, "OUT", "vb2", "mid", cx=ends, bx=ends, ex=ends)
    lna.hwire(4, "OUT", y + 2, 52.5, 150, 1.4)
    lna.hwire(4, "mid", y, -8.3, 206.2, 1.2)
    for x in (-8.3, 204.0):
        lna.via(3, "mid", x, y)
    lna.npn(160, y, 1, "vb2", "vb2", "tap1", cx=(159.0,), bx=(159.0,), ex=(161.0,), top=3)
    lna.via(3, "vb2", 159.0, y - 2)
    lna.vwire(3, "vb2", 159.0, y - 2, y + 2)
    lna.npn(186, y, 1, "tap1", "tap1", "tap2", cx=(185.0,), bx=(185.0,), ex=(187.0,), top=3)
    lna.vwire(3, "tap1", 185.0, y - 2, y + 8)
    lna.vwire(3, "tap1", 161.0, y, y + 8)
    lna.hwire(4, "tap1", y + 8, 161.0, 185.0)
    for x in (161.0, 185.0):
        lna.via(3, "tap1", x, y + 8)

    # edge columns of the array
    lna.vwire(3, "mid", -8.3, 2, 5 * pitch_y, 1.4)
    lna.vwire(3, "E", 206.2, 0, 4 * pitch_y, 1.4)
    lna.vwire(3, "mid", 204.0, 2, 5 * pitch_y, 1.4)

    # load, supply filter and cascode base string
    base = 61.0
    rail = base + max([SIZE[name][1] for name in ("xrl", "xrf", "xra", "xrb")] + [stripes("xrls", 3)[1]]) + 3
    vccl, vcc_rail, gnd_rail = rail, rail + 2, rail + 4
    w, l = SIZE["xrl"]
    middle, vccl1 = lna.res("rppd", 60, base, w, l, 1, "rlmid", "vccl", shift=(-3, 3))
    drop(lna, "rlmid", *middle, base - 4)
    drop(lna, "vccl", *vccl1, vccl)
    w, part = stripes("xrls", 3)
    out, middle = lna.res("rsil", 125, base, w, part, 3, "OUT", "rlmid")
    drop(lna, "OUT", *out, y + 2)
    drop(lna, "rlmid", *middle, base - 4)
    lna.hwire(4, "rlmid", base - 4, 62, middle[0])
    w, l = SIZE["xrf"]
    vcc, vccl2 = lna.res("rppd", 80, base, w, l, 1, "VCC", "vccl", shift=(-6, 6))
    drop(lna, "VCC", *vcc, vcc_rail)
    drop(lna, "vccl", *vccl2, vccl)
    w, l = SIZE["xra"]
    vb2, vcc = lna.res("rppd", 110, base, w, l, 1, "vb2", "VCC")
    drop(lna, "vb2", *vb2, y - 2)
    drop(lna, "VCC", *vcc, vcc_rail)
    w, l = SIZE["xrb"]
    tap2, gnd = lna.res("rppd", 186.5, base, w, l, 1, "tap2", "GND")
    lna.stack("tap2", *tap2, 1, 3)
    lna.vwire(3, "tap2", 187.0, y, tap2[1])
    drop(lna, "GND", *gnd, gnd_rail)

    # bypass capacitors
    w, l = SIZE["xcb2"]
    top, bottom = lna.cap(2, gnd_rail + 3, w, l, "vb2", "GND", at=0.1)
    drop(lna, "vb2", *top, y - 2, low=4)
    lna.hwire(4, "vb2", y - 2, min(52.5, top[0]), 159.0, 1.4)
    drop(lna, "GND", *bottom, gnd_rail, low=4)
    left = 2 + w + 13
    w, l = SIZE["xcf"]
    top, bottom = lna.cap(left, gnd_rail + 3, w, l, "vccl", "GND", at=0.1)
    drop(lna, "vccl", *top, vccl, low=4)
    drop(lna, "GND", *bottom, gnd_rail, low=4)
    lna.hwire(4, "vccl", vccl, min(68, top[0]), max(96, top[0]))
    lna.hwire(4, "VCC", vcc_rail, 84, 216)
    lna.hwire(4, "GND", gnd_rail, 0.4, 216, 1.0)

    # mirror and monitor resistors under the array, ends up
    ceiling = -14.5
    hanging = [SIZE[name][1] for name in ("xrbf", "xrem", "xremon", "xcm")] + [stripes("xrm", 8)[1], stripes("xrmon", 8)[1]]
    floor = ceiling - max(hanging) - 3.5
    w, l = SIZE["xrbf"]
    ibl, b = lna.res("rppd", 16, ceiling - l, w, l, 1, "IBL", "B", flip=True)
    drop(lna, "IBL", *ibl, bundle["IBL"])
    drop(lna, "B", *b, floor - 2)
    reach["IBL"].append(ibl[0])
    for name, x, net in (("xrm", 40, "bm"), ("xrmon", 58, "bmon")):
        w, part = stripes(name, 8)
        ibl, other = lna.res("rppd", x, ceiling - part, w, part, 8, "IBL", net, flip=True)
        drop(lna, "IBL", *ibl, bundle["IBL"])
        drop(lna, net, *other, bundle[net])
        reach["IBL"].append(ibl[0])
        reach[net].append(other[0])
    for name, x, net in (("xrem", 75, "em"), ("xremon", 79, "emon")):
        w, l = SIZE[name]
        emitter, gnd = lna.res("rsil", x, ceiling - l, w, l, 1, net, "GND", flip=True)
        drop(lna, net, *emitter, bundle[net])
        drop(lna, "GND", *gnd, floor)
        reach[net].append(emitter[0])
    w, l = SIZE["xcm"]
    top, bottom = lna.cap(120, ceiling - l, w, l, "IBL", "GND", top_side=-1, bottom_side=1, at=0.9)
    drop(lna, "IBL", *top, bundle["IBL"], low=4)
    drop(lna, "GND", *bottom, floor, low=4)
    exit_x = max(170.0, 120 + w + 10)
    reach["IBL"] += [top[0], exit_x]
    reach["MONC"].append(exit_x + 5)
    for net, xs in reach.items():
        lna.hwire(4, net, bundle[net], min(xs), max(xs))

    # exits and ground
    lna.vwire(3, "B", -4.5, floor - 2, 4 * pitch_y - 2, 1.0)
    lna.vwire(3, "E", -6.3, floor - 4, 4 * pitch_y, 1.4)
    lna.hwire(4, "B", floor - 2, -20, 16.5)
    lna.hwire(4, "E", floor - 4, -20, -6.3)
    lna.via(3, "B", -4.5, floor - 2)
    lna.via(3, "E", -6.3, floor - 4)
    lna.vwire(3, "IBL", exit_x, floor - 8, bundle["IBL"])
    lna.vwire(3, "MONC", exit_x + 5, floor - 8, bundle["MONC"])
    lna.via(3, "IBL", exit_x, bundle["IBL"])
    lna.via(3, "MONC", exit_x + 5, bundle["MONC"])
    lna.vwire(3, "OUT", 150, y + 2, 100)
    lna.via(3, "OUT", 150, y + 2)
    lna.via(3, "OUT", 150, 100)
    lna.hwire(4, "OUT", 100, 150, 216)
    lna.hwire(4, "GND", floor, 70, 212, 1.0)
    lna.vwire(3, "GND", 212, floor, gnd_rail, 1.4)
    for yy in (floor, gnd_rail):
        lna.via(3, "GND", 212, yy)
    for x in (90, 100, 110, 205):
        lna.tap(x - 1, floor - 1, 2, 2)
        lna.stack("GND", x, floor, 1, 4)
    for x in (30, 140, 160, 200):
        lna.tap(x - 1, gnd_rail - 1, 2, 2)
        lna.stack("GND", x, gnd_rail, 1, 4)
    ports = {"B": (4, -20, floor - 2), "E": (4, -20, floor - 4), "OUT": (4, 216, 100),
             "IBL": (3, exit_x, floor - 8), "MONC": (3, exit_x + 5, floor - 8), "VCC": (4, 216, vcc_rail),
             "GND": (4, 216, gnd_rail)}
    return lna, ports


def draw_mixer():
    mix = Block("mixer")

    # transconductor pair, replica and monitor copy beside it
    for x, c, b, e in ((0, "ca", "MIXIN", "ea"), (26, "cb", "inb", "eb")):
        ends = (x + 1.0, x + 15.6)
        mix.npn(x, 0, 10, c, b, e, cx=ends, bx=ends, ex=ends)
        for net, y in ((c, 2), (e, 0), (b, -2)):
            mix.hwire(4, net, y, x + 1.0, x + 15.6, 1.2 if y == 0 else 1.4)
    mix.npn(52, 0, 1, "IBM", "br", "er", cx=(51.0,), ex=(52.0,), bx=(53.0,), top=3)
    mix.npn(60, 0, 1, "MONC", "bmm", "emm", cx=(59.0,), ex=(60.0,), bx=(61.0,), top=3)

    # quad in common centroid: ca on one diagonal, cb on the other
    quad = ((5.55, 23.6, "IFP", "LOP", "ca"), (31.55, 23.6, "IFN", "LOP", "cb"),
            (5.55, 14.0, "IFP", "LON", "cb"), (31.55, 14.0, "IFN", "LON", "ca"))
    for x, y, c, b, e in quad:
        ends = (x + 0.2, x + 5.35)
        mix.npn(x, y, 4, c, b, e, cx=ends, bx=ends, ex=ends)
        mix.hwire(4, c, y + 2, x + 0.2, x + 5.35, 1.4)
        mix.hwire(4, e, y, x + 0.2, x + 5.35, 1.2)
    mix.hwire(4, "LOP", 21.6, -10, 36.9, 1.4)
    mix.hwire(4, "LON", 12.0, -10, 36.9, 1.4)

    # emitter lanes to the pair collectors
    for net, x, y1, y2, stops in (("ca", 6.95, 23.6, 2, (23.6, 6, 2)), ("cb", 7.95, 14, 8, (14, 8)),
                                  ("ca", 32.95, 14, 6, (14, 6)), ("cb", 33.95, 23.6, 2, (23.6, 8, 2))):
        mix.vwire(3, net, x, y1, y2, 0.5)
        for y in stops:
            mix.via(3, net, x, y)
    mix.hwire(4, "ca", 6, 6.95, 32.95)
    mix.hwire(4, "cb", 8, 7.95, 33.95)

    # collectors up to the loads
    for net, x, track in (("IFP", 8.95, 30.7), ("IFN", 34.95, 31.9)):
        mix.vwire(3, net, x, 16, track, 0.5)
        for y in (16, 25.6, track):
            mix.via(3, net, x, y)

    # R_D pair with a dummy at each end, both ends of every resistor down
    # A dummy has both ends on VCC, so LVS drops it as shorted.
    count = 4
    w, part = stripes("xrdp", count)
    loads = 34.5
    pitch = w + 1.5
    x = 0
    dummy = lambda x: mix.res("rsil", x, loads, w, part, 1, "VCC", "VCC", shift=(0.5, -0.5))
    for end in dummy(x):
        drop(mix, "VCC", *end, 29.5)
    x += pitch
    for net, track in (("IFP", 30.7), ("IFN", 31.9)):
        vcc, out = mix.res("rsil", x, loads, w, part, count, "VCC", net, pitch=pitch)
        drop(mix, "VCC", *vcc, 29.5)
        drop(mix, net, *out, track)
        x += count * pitch
    for end in dummy(x):
        drop(mix, "VCC", *end, 29.5)

    # IF capacitors
    w, l = SIZE["xcfp"]
    left = max(x + 8, 66)
    for net, track in (("IFP", 30.7), ("IFN", 31.9)):
        top, bottom = mix.cap(left, loads + 1.5, w, l, net, "VCC")
        drop(mix, net, *top, track, low=4)
        drop(mix, "VCC", *bottom, 29.5, low=4)
        left += w + 8
    mix.hwire(4, "VCC", 29.5, -10, left + 10, 1.0)
    mix.hwire(4, "IFP", 30.7, 8.95, left + 10)
    mix.hwire(4, "IFN", 31.9, 29.0, left + 10)

    # pair and replica terminals down to the channel under the pair
    ceiling = -12.5
    hanging = [SIZE[name][1] for name in ("xrea", "xreb", "xrba", "xrbb", "xrer", "xcbb")]
    hanging += [stripes(name, 5)[1] for name in ("xrr", "xrmm", "xremm")]
    floor = ceiling - max(hanging) - 4
    track = {"ea": -5.5, "er": -5.5, "eb": -6.7, "br": -6.7, "MIXIN": -7.9, "emm": -7.9,
             "bmm": -9.1, "inb": -10.3, "TAIL": floor, "IBM": floor - 2, "GND": floor - 4}
    reach = {}
    for net, x, y in (("ea", 4.0, 0), ("MIXIN", 9.0, -2), ("eb", 30.0, 0), ("inb", 35.0, -2),
                      ("er", 52.0, 0), ("br", 53.0, -2), ("emm", 60.0, 0), ("bmm", 61.0, -2), ("IBM", 51.0, 2)):
        if net in ("ea", "MIXIN", "eb", "inb"):
            mix.via(3, net, x, y)
        mix.vwire(3, net, x, y, track[net], 0.5)
        mix.via(3, net, x, track[net])
        reach.setdefault(net, []).append(x)

    # R_E pair with grounded dummies, then the bias resistors, all hanging from the channel
    w, l = SIZE["xrea"]
    x = 8
    for net in ("GND", "ea", "eb", "GND"):
        if net == "GND":
            for end in mix.res("rsil", x, ceiling - l, w, l, 1, "GND", "GND", flip=True, shift=(-1.2, 1.2)):
                drop(mix, "GND", *end, track["GND"])
        else:
            emitter, tail = mix.res("rsil", x, ceiling - l, w, l, 1, net, "TAIL", flip=True)
            drop(mix, net, *emitter, track[net])
            drop(mix, "TAIL", *tail, track["TAIL"])
            reach[net].append(emitter[0])
            reach.setdefault("TAIL", []).append(tail[0])
        x += w + 1.5
    for name, x, net in (("xrba", 31, "MIXIN"), ("xrbb", 34.5, "inb")):
        w, l = SIZE[name]
        base, ibm = mix.res("rppd", x, ceiling - l, w, l, 1, net, "IBM", flip=True)
        drop(mix, net, *base, track[net])
        drop(mix, "IBM", *ibm, track["IBM"])
        reach[net].append(base[0])
        reach["IBM"].append(ibm[0])
    w, l = SIZE["xrer"]
    emitter, gnd = mix.res("rppd", 64, ceiling - l, w, l, 1, "er", "GND", flip=True)
    drop(mix, "er", *emitter, track["er"])
    drop(mix, "GND", *gnd, track["GND"])
    reach["er"].append(emitter[0])
    for name, x, net in (("xrr", 68, "br"), ("xrmm", 80, "bmm")):
        w, part = stripes(name, 5)
        base, ibm = mix.res("rppd", x, ceiling - part, w, part, 5, net, "IBM", flip=True)
        drop(mix, net, *base, track[net])
        drop(mix, "IBM", *ibm, track["IBM"])
        reach[net].append(base[0])
        reach["IBM"].append(ibm[0])
    w, part = stripes("xremm", 5)
    emitter, gnd = mix.res("rsil", 92, ceiling - part, w, part, 5, "emm", "GND", flip=True, pitch=2.5)
    drop(mix, "emm", *emitter, track["emm"])
    drop(mix, "GND", *gnd, track["GND"])
    reach["emm"].append(emitter[0])

    # base bypass and tail capacitors
    w, l = SIZE["xcbb"]
    top, bottom = mix.cap(110, ceiling - l, w, l, "inb", "GND", at=0.9)
    drop(mix, "inb", *top, track["inb"], low=4)
    drop(mix, "GND", *bottom, track["GND"], low=4)
    reach["inb"].append(top[0])
    w, l = SIZE["xct"]
    top, bottom = mix.cap(110, track["GND"] - 4 - l, w, l, "TAIL", "GND", at=0.9)
    drop(mix, "TAIL", *top, track["TAIL"], low=4)
    drop(mix, "GND", *bottom, track["GND"], low=4)
    reach["TAIL"].append(top[0])

    # exits
    reach["MIXIN"].append(-10)
    edge = max(160, 118 + SIZE["xcbb"][0])
    reach["TAIL"].append(edge)
    reach["IBM"].append(-10)
    reach["GND"] = [-10, edge]
    for net, xs in reach.items():
        mix.hwire(4, net, track[net], min(xs), max(xs), 1.0 if net == "GND" else 0.6)
    monc = loads + part + 10
    mix.vwire(3, "MONC", 59.0, 2, monc, 0.5)
    for x in (20, 45, 75, edge - 4):
        mix.tap(x - 1, track["GND"] - 1, 2, 2)
        mix.stack("GND", x, track["GND"], 1, 4)
    ports = {"MIXIN": (4, -10, -7.9), "LOP": (4, -10, 21.6), "LON": (4, -10, 12.0), "IFP": (4, left + 10, 30.7),
             "IFN": (4, left + 10, 31.9), "TAIL": (4, edge, track["TAIL"]),
             "IBM": (4, -10, track["IBM"]), "MONC": (3, 59.0, monc), "VCC": (4, -10, 29.5), "GND": (4, -10, track["GND"])}
    return mix, ports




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

    # input DC block and coupling capacitor
    w, l = SIZE["xcin"]
    rfin, rfb = core.cap(-30 - w, 0, w, l, "RFIN", "RFB")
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

    # monitor collectors of both blocks
    x, y = at("lna", "MONC")
    mx, my = at("mixer", "MONC")
    core.path("MONC", [(x, y), (x, low - 8), (266, low - 8), (266, my + 6), (mx, my + 6), (mx, my)])
    monc = (mx, my + 6)

    # supply and ground, each on a Metal3 spine
    for net, spine, (first, last) in (("VCC", 220, ("bias", "mixer")), ("GND", 264, ("bias", "lna"))):
        ends = {block: at(block, net) for block in ("lna", "mixer", "bias")}
        for block, (x, y) in ends.items():
            core.hwire(4, net, y, min(x, spine), max(x, spine), 1.0)
            core.via(3, net, spine, y)
        core.vwire(3, net, spine, ends[first][1], ends[last][1], 1.0)
    bx, by = at("bias", "GND")
    core.tap(267, by - 1, 2, 2)
    core.stack("GND", 268, by, 1, 4)
    core.hwire(4, "GND", by, 264, 268, 1.0)

    # port labels, each on a patch of the net's own metal
    labels = {"RFIN": (4, *rfin), "RFB": (4, *rfb), "LNAB": ports["lna", "B"], "LNAE": ports["lna", "E"],
              "LNAOUT": (4, *lnaout), "MIXIN": (4, *mixin), "TAIL": ports["mixer", "TAIL"],
              "LOP": ports["mixer", "LOP"], "LON": ports["mixer", "LON"], "IFP": ports["mixer", "IFP"],
              "IFN": ports["mixer", "IFN"], "MONC": (3, *monc),
              "IBIAS": ports["bias", "IBIAS"], "TSTH": ports["bias", "TSTH"], "ILO": ports["bias", "ILO"],
              "IIF": ports["bias", "IIF"], "VCC": (4, 220, at("lna", "VCC")[1]), "GND": (1, 268, by)}
    for net, (level, x, y) in labels.items():
        core.metal(level, net, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        core.label(level, net, x, y)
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
