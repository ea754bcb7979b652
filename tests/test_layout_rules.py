import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "layout_rules.py"

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
CONT, TRANS = (6, 0), (26, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def contact(x, y, metal=True):
    shapes = [(CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08))]
    if metal:
        # 0.3 um wide, so the pad never counts as a wide line
        shapes.append((METAL1, (x - 0.15, y - 0.15, x + 0.15, y + 0.15)))
    return shapes


# Every layout starts from one tie with N+ 9 um away and one Metal1 pair with
# 0.5 um to spare, so both rules can be measured whatever a test adds.
TIE = [(ACTIV, (0, 0, 1, 10)), (PSD, (-0.2, -0.2, 1.2, 10.2))] + contact(0.5, 5)
NPLUS = (ACTIV, (5, 2, 10, 8))
METAL1_PAIR = [(METAL1, (100, 0, 101, 10)), (METAL1, (101.72, 0, 102, 10))]
BASE = TIE + [NPLUS] + METAL1_PAIR


def write_gds(path, shapes, cell="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if value and value != "none":
            values[key] = float(value)
    return result, values


def place_x(result, word="LU.b"):
    note = next(line for line in result.stdout.splitlines() if line.startswith("note:") and word in line)
    return float(re.search(r"x=(-?[\d.]+)", note).group(1))


def pair(layer, space, x=200, wide=1.0, narrow=0.3, length=10.0):
    return [(layer, (x, 0, x + wide, length)),
            (layer, (x + wide + space, 0, x + wide + space + narrow, length))]


# LU.b

@pytest.mark.parametrize("far_edge, margin, code", [(20, 1.0, 0), (22, -1.0, 1)])
def test_lu_b_distance(tmp_path, far_edge, margin, code):
    gds = write_gds(tmp_path / "lu.gds", BASE + [(ACTIV, (15, 2, far_edge, 8))])
    result, values = run(gds)
    assert values["lu_b_margin_um"] == pytest.approx(margin, abs=0.002)
    assert place_x(result) == pytest.approx(far_edge, abs=0.01)
    assert result.returncode == code


@pytest.mark.parametrize("cover", [NWELL, NSD_BLOCK, PWELL_BLOCK])
def test_lu_b_ignores_covered_activ(tmp_path, cover):
    shapes = BASE + [(ACTIV, (40, 2, 45, 8)), (cover, (39, 1, 46, 9))]
    result, values = run(write_gds(tmp_path / "covered.gds", shapes))
    assert values["lu_b_margin_um"] == pytest.approx(11.0, abs=0.002)
    assert result.returncode == 0


RING = [(30, 0, 40, 1), (30, 9, 40, 10), (30, 0, 31, 10), (39, 0, 40, 10)]


def ring(contacts=(), metal=True):
    shapes = [(ACTIV, box) for box in RING] + [(PSD, box) for box in RING] + [(ACTIV, (34, 4, 36, 6))]
    for x, y in contacts:
        shapes += contact(x, y, metal)
    return shapes


def test_lu_b_ring_tie(tmp_path):
    # the middle of N+ inside a 10 um tie ring is 4 um from the ring
    shapes = TIE + METAL1_PAIR + ring(contacts=[(30.5, 5)])
    result, values = run(write_gds(tmp_path / "ring.gds", shapes))
    assert values["lu_b_margin_um"] == pytest.approx(16.0, abs=0.002)
    assert result.returncode == 0


@pytest.mark.parametrize("contacts, metal", [((), True), ([(30.5, 5), (39.5, 5)], False)])
def test_lu_b_dead_ring(tmp_path, contacts, metal):
    # a ring without contacts, or with contacts that no Metal1 reaches, is no tie,
    # so the far edge of its N+ is 35 um from the tie at x = 1
    shapes = TIE + METAL1_PAIR + ring(contacts, metal)
    result, values = run(write_gds(tmp_path / "dead.gds", shapes))
    assert values["lu_b_margin_um"] == pytest.approx(-15.0, abs=0.002)
    assert place_x(result) == pytest.approx(36, abs=0.01)
    assert result.returncode == 1


def test_lu_b_dead_ring_alone(tmp_path):
    result, values = run(write_gds(tmp_path / "alone.gds", METAL1_PAIR + ring()))
    assert "lu_b_margin_um = none" in result.stdout
    assert "contacted substrate tie" in result.stdout
    assert result.returncode != 0


@pytest.mark.parametrize("marked, margin", [(False, 10.0), (True, -33.0)])
def test_lu_b_tie_inside_trans(tmp_path, marked, margin):
    # the far edge of the N+ is 10 um from the contacted p+ and 53 um from the tie at x = 1
    device = [(ACTIV, (42, 2, 44, 8)), (PSD, (41.8, 1.8, 44.2, 8.2))] + contact(43, 5)
    shapes = BASE + device + [(ACTIV, (52, 2, 54, 8))]
    if marked:
        shapes.append((TRANS, (40, 0, 50, 10)))
    result, values = run(write_gds(tmp_path / "trans.gds", shapes))
    assert values["lu_b_margin_um"] == pytest.approx(margin, abs=0.002)
    assert place_x(result) == pytest.approx(54, abs=0.01)
    assert result.returncode == (1 if marked else 0)


# spacing beside wide metal

@pytest.mark.parametrize("space, margin, code", [(0.24, 0.0, 0), (0.23, -0.01, 1)])
def test_metal2_at_required_space(tmp_path, space, margin, code):
    gds = write_gds(tmp_path / "m2.gds", BASE + pair(METAL2, space))
    result, values = run(gds)
    assert values["wide_spacing_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert "Metal2 10/0" in result.stdout
    assert result.returncode == code


@pytest.mark.parametrize("space, margin", [(0.24, 0.0), (0.23, -0.01)])
def test_two_wide_lines(tmp_path, space, margin):
    gds = write_gds(tmp_path / "wide.gds", BASE + pair(METAL2, space, narrow=1.0))
    result, values = run(gds)
    assert values["wide_spacing_margin_um"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("wide, margin", [(0.31, -0.04), (0.3, 0.5)])
def test_metal1_width_threshold(tmp_path, wide, margin):
    gds = write_gds(tmp_path / "m1.gds", BASE + pair(METAL1, 0.18, wide=wide))
    _, values = run(gds)
    assert values["wide_spacing_margin_um"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("length, margin", [(20, -0.1), (10, 0.26)])
def test_ten_micron_rule(tmp_path, length, margin):
    gds = write_gds(tmp_path / "m2.gds", BASE + pair(METAL2, 0.5, wide=12, length=length))
    _, values = run(gds)
    assert values["wide_spacing_margin_um"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("length, margin", [(60, -0.1), (50, 0.5)])
def test_topmetal2_rule(tmp_path, length, margin):
    gds = write_gds(tmp_path / "tm2.gds", BASE + pair(TOPMETAL2, 4.9, wide=6, narrow=2, length=length))
    _, values = run(gds)
    assert values["wide_spacing_margin_um"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_violation_wins(tmp_path, order):
    violations = [pair(METAL2, 0.20, x=200), pair(METAL2, 0.23, x=300)][::order]
    gds = write_gds(tmp_path / "two.gds", BASE + violations[0] + violations[1])
    result, values = run(gds)
    assert values["wide_spacing_margin_um"] == pytest.approx(-0.04, abs=1e-6)
    assert place_x(result, "Metal2") == pytest.approx(201.1, abs=1e-6)
    assert result.returncode == 1


# inputs that cannot be measured

def test_missing_file(tmp_path):
    result, _ = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_no_tie(tmp_path):
    result, values = run(write_gds(tmp_path / "notie.gds", [NPLUS] + METAL1_PAIR))
    assert "lu_b_margin_um = none" in result.stdout
    assert "lu_b_margin_um" not in values
    assert result.returncode != 0


def test_missing_top_cell(tmp_path):
    gds = write_gds(tmp_path / "other.gds", BASE, cell="other")
    assert run(gds)[0].returncode != 0
    assert run(gds, "--cell", "other")[0].returncode == 0


def test_unreadable_input(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout")
    result, _ = run(gds)
    assert result.returncode != 0


def test_no_wide_line(tmp_path):
    result, _ = run(write_gds(tmp_path / "nometal.gds", TIE + [NPLUS]))
    assert "wide_spacing_margin_um = none" in result.stdout
    assert result.returncode != 0
