import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "wire_report.py"

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
CUT_UM = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.9}

# ohm per square and per cut, typical and high-end
SHEET = {1: (0.110, 0.135), 3: (0.088, 0.103), 6: (0.018, 0.021), 7: (0.011, 0.015)}
SHEET[2] = SHEET[4] = SHEET[5] = SHEET[3]
CUT = {1: (9, 20), 2: (9, 20), 3: (9, 20), 4: (9, 20), 5: (2.2, 4.0), 6: (1.1, 2.2)}

# the script's own table, so that a path added to the drawing is tested here too
sys.path.insert(0, str(SCRIPT.parent))
_spec = importlib.util.spec_from_file_location("wire_report", SCRIPT)
_module = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_module)
PATHS = list(_module.LIMITS)
PORTED = {name: port for name, (_, port) in _module.LIMITS.items() if port}


def write_gds(path, shapes, cell="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def cut(level, x, y):
    half = CUT_UM[level] / 2
    return VIA[level], (x - half, y - half, x + half, y + half)


def run(tmp_path, shapes, paths, *options):
    gds = write_gds(tmp_path / "core.gds", shapes)
    (tmp_path / "core.paths.json").write_text(json.dumps({"cell": "core", "paths": paths}))
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), *options], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key.endswith("_ohm") and value != "none":
            words = value.split()
            figures[key[:-4]] = {words[i]: None if words[i + 1] == "none" else float(words[i + 1])
                                 for i in range(1, len(words), 2)}
    return result, figures


def assert_figure(figure, typical, high_end, rel=0.01):
    assert figure["typical"] == pytest.approx(typical, rel=rel)
    assert figure["high-end"] == pytest.approx(high_end, rel=rel)


def strap(level, x, y, squares):
    """A 1 um wide strap with 1 um terminal boxes at both ends and the given squares between them."""
    shapes = [(METAL[level], (x, y, x + squares + 2, y + 1))]
    end = x + squares + 1
    return shapes, {"sources": [[level, x, y, x + 1, y + 1]], "sinks": [[level, end, y, end + 1, y + 1]]}


def every_path(squares=None):
    """Every path of the table as a strap of 2 squares of Metal3 unless given, one above the other."""
    shapes, paths = [], {}
    for row, name in enumerate(PATHS):
        strap_shapes, paths[name] = strap(3, 0, 3 * row, (squares or {}).get(name, 2))
        shapes += strap_shapes
    return shapes, paths


# known answers

@pytest.mark.parametrize("cell_um", ["1.0", "0.3"])
def test_straight_strap(tmp_path, cell_um):
    shapes, path = strap(3, 0, 0, 8)
    _, figures = run(tmp_path, shapes, {"lna_out": path}, "--cell-um", cell_um)
    assert_figure(figures["lna_out"], 8 * 0.088, 8 * 0.103)
    assert figures["lna_out"]["worst_source_high-end"] == pytest.approx(8 * 0.103, rel=0.01)


def test_strap_in_placed_subcell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top, child = layout.create_cell("core"), layout.create_cell("strap")
    child.shapes(layout.layer(*METAL[2])).insert(db.DBox(0, 0, 12, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(50, 20))))
    layout.write(str(tmp_path / "core.gds"))
    path = {"sources": [[2, 50, 20, 51, 21]], "sinks": [[2, 61, 20, 62, 21]]}
    (tmp_path / "core.paths.json").write_text(json.dumps({"cell": "core", "paths": {"lna_out": path}}))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "core.gds")], capture_output=True, text=True)
    assert "lna_out_ohm = 1.030 typical 0.880" in result.stdout


@pytest.mark.parametrize("columns, rows", [(1, 1), (2, 3), (4, 4)])
def test_via_array(tmp_path, columns, rows):
    shapes = [(METAL[3], (0, 0, 4, 4)), (METAL[4], (0, 0, 4, 4))]
    shapes += [cut(3, 0.5 + 0.9 * i, 0.5 + 0.9 * j) for i in range(columns) for j in range(rows)]
    path = {"sources": [[3, 0, 0, 4, 4]], "sinks": [[4, 0, 0, 4, 4]]}
    _, figures = run(tmp_path, shapes, {"lna_out": path})
    assert_figure(figures["lna_out"], 9 / (columns * rows), 20 / (columns * rows))


def test_via_array_with_pads(tmp_path):
    # 2 by 2 cuts in the middle of two 3 um pads, entered from opposite edges
    shapes = [(METAL[3], (0, 0, 3, 3)), (METAL[4], (0, 0, 3, 3))]
    shapes += [cut(3, x, y) for x in (1.25, 1.75) for y in (1.25, 1.75)]
    path = {"sources": [[3, 0, 0, 0.5, 3]], "sinks": [[4, 2.5, 0, 3, 3]]}
    _, figures = run(tmp_path, shapes, {"lna_out": path})
    assert_figure(figures["lna_out"], 9 / 4, 20 / 4, rel=0.05)
    assert figures["lna_out"]["typical"] > 9 / 4


def test_parallel_straps(tmp_path):
    shapes = [(METAL[3], (0, 0, 10, 1)), (METAL[3], (0, 3, 10, 4))]
    path = {"sources": [[3, 0, 0, 1, 4]], "sinks": [[3, 9, 0, 10, 4]]}
    _, figures = run(tmp_path, shapes, {"lna_out": path})
    assert_figure(figures["lna_out"], 8 * 0.088 / 2, 8 * 0.103 / 2)


def test_chain_through_every_level(tmp_path):
    # Level k spans x = 9k to 9k + 10, and one cut joins it to the next at x = 9k + 9.5,
    # so the current runs 8.5 um on the end levels and 9 um on the others.
    shapes, expected = [], [0.0, 0.0]
    for level in range(1, 8):
        shapes.append((METAL[level], (9 * level, 0, 9 * level + 10, 1)))
        if level < 7:
            shapes.append(cut(level, 9 * level + 9.5, 0.5))
        for corner in (0, 1):
            expected[corner] += SHEET[level][corner] * (8.5 if level in (1, 7) else 9)
            expected[corner] += CUT[level][corner] if level < 7 else 0
    path = {"sources": [[1, 9, 0, 10, 1]], "sinks": [[7, 72, 0, 73, 1]]}
    _, figures = run(tmp_path, shapes, {"lna_out": path})
    assert_figure(figures["lna_out"], *expected)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_sources(tmp_path, order):
    # Both branches leave a sink bar, one 4 squares long and one 9, each carrying half the current
    shapes = [(METAL[3], (0, 0, 1, 3)), (METAL[3], (0, 0, 6, 1)), (METAL[3], (0, 2, 11, 3))]
    sources = [[3, 5, 0, 6, 1], [3, 10, 2, 11, 3]][::order]
    _, figures = run(tmp_path, shapes, {"lna_out": {"sources": sources, "sinks": [[3, 0, 0, 1, 3]]}})
    figure = figures["lna_out"]
    assert_figure(figure, 0.088 * 13 / 4, 0.103 * 13 / 4)
    assert figure["worst_source_typical"] == pytest.approx(0.088 * 9 / 2, rel=0.01)
    assert figure["worst_source_high-end"] == pytest.approx(0.103 * 9 / 2, rel=0.01)


# limits

def test_every_path_within_limits(tmp_path):
    result, figures = run(tmp_path, *every_path())
    assert sorted(figures) == sorted(PATHS)
    assert "fail:" not in result.stdout
    assert result.returncode == 0


def test_path_over_limit(tmp_path):
    result, figures = run(tmp_path, *every_path({"lna_emitter": 3}))
    assert figures["lna_emitter"]["high-end"] == pytest.approx(0.309, abs=0.001)
    assert "fail: lna_emitter is 0.309 ohm at high-end, over its limit of 0.3 ohm" in result.stdout
    assert result.returncode == 1


def test_path_outside_table(tmp_path):
    shapes, paths = every_path()
    paths["mixer_spare"] = paths["lna_out"]
    result, _ = run(tmp_path, shapes, paths)
    assert "fail: mixer_spare has no limit" in result.stdout
    assert result.returncode == 1


def test_table_path_not_drawn(tmp_path):
    shapes, paths = every_path()
    del paths["mixer_load_p"]
    result, _ = run(tmp_path, shapes, paths)
    assert "fail: mixer_load_p has a limit but the drawing records no such path" in result.stdout
    assert result.returncode == 1


# paths that cannot be measured

def unmeasured(tmp_path, shapes, path, reason):
    all_shapes, paths = every_path()
    paths["lna_out"] = path
    result, figures = run(tmp_path, all_shapes + shapes, paths)
    assert "lna_out_ohm = none" in result.stdout
    assert "lna_out" not in figures
    assert reason in result.stdout
    assert result.returncode == 1


def test_missing_layer(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("core")
    top.shapes(layout.layer(*METAL[2])).insert(db.DBox(0, 0, 10, 1))
    layout.write(str(tmp_path / "core.gds"))
    (tmp_path / "core.paths.json").write_text(json.dumps({"cell": "core", "paths": {
        "lna_out": {"sources": [[3, 0, 0, 1, 1]], "sinks": [[3, 9, 0, 10, 1]]}}}))
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "core.gds")], capture_output=True, text=True)
    assert "lna_out_ohm = none" in result.stdout
    assert "no Metal3 layer" in result.stdout
    assert result.returncode == 1


def test_terminal_without_metal(tmp_path):
    path = {"sources": [[3, 100, 0, 101, 1]], "sinks": [[4, 101, 0, 102, 1]]}
    shapes = [(METAL[3], (100, 0, 110, 1)), (METAL[4], (100, 5, 110, 6))]
    unmeasured(tmp_path, shapes, path, "Metal4 box (101 0 102 1) has no metal")


def test_source_not_connected(tmp_path):
    shapes = [(METAL[3], (100, 0, 110, 1)), (METAL[3], (111, 0, 120, 1))]
    path = {"sources": [[3, 100, 0, 101, 1]], "sinks": [[3, 119, 0, 120, 1]]}
    unmeasured(tmp_path, shapes, path, "source Metal3 box (100 0 101 1) is not connected to the sink")


def test_via_on_one_level_only(tmp_path):
    shapes = [(METAL[3], (100, 0, 110, 1)), (METAL[4], (112, 0, 120, 1)), cut(3, 109.5, 0.5)]
    path = {"sources": [[3, 100, 0, 101, 1]], "sinks": [[4, 119, 0, 120, 1]]}
    unmeasured(tmp_path, shapes, path, "not connected to the sink")


@pytest.mark.parametrize("role", ["sources", "sinks"])
def test_path_without_terminals(tmp_path, role):
    _, path = strap(3, 100, 0, 8)
    path[role] = []
    unmeasured(tmp_path, strap(3, 100, 0, 8)[0], path, f"the path has no {role}")


@pytest.mark.parametrize("text", [
    "not json",
    '{"cell": "core"}',
    '{"cell": "core", "paths": {"lna_out": {"sources": [[8, 0, 0, 1, 1]], "sinks": []}}}',
    '{"cell": "core", "paths": {"lna_out": {"sources": [[3, 0, 0, 1]], "sinks": []}}}',
    '{"cell": "core", "paths": {"lna_out": {"sources": [[3, 1, 0, 0, 1]], "sinks": []}}}',
])
def test_garbled_paths_file(tmp_path, text):
    gds = write_gds(tmp_path / "core.gds", strap(3, 0, 0, 8)[0])
    (tmp_path / "core.paths.json").write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_missing_paths_file(tmp_path):
    gds = write_gds(tmp_path / "core.gds", strap(3, 0, 0, 8)[0])
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--paths", str(tmp_path / "absent.json")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_missing_top_cell(tmp_path):
    gds = write_gds(tmp_path / "core.gds", strap(3, 0, 0, 8)[0], cell="other")
    (tmp_path / "core.paths.json").write_text(json.dumps({"cell": "core", "paths": {}}))
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no cell core" in result.stderr


# top-level estimates

def top_level(tmp_path, values):
    lines = ["* nokit top level", ".subckt top LNAE GND"]
    lines += [f"rw_{port.lower()} {port.lower()} {port.lower()}_core {value} $ wire estimate: {path}"
              for path, (port, value) in values.items()]
    lines += ["rload lnae gnd 50 $ not a wire", ".ends top"]
    deck = tmp_path / "top.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def estimates(changes=None):
    # 2 squares of Metal3 at typical
    values = {path: (port, "0.176") for path, port in PORTED.items()}
    values.update(changes or {})
    return values


def test_top_estimates_match(tmp_path):
    deck = top_level(tmp_path, estimates({"lna_base": ("LNAB", "176m")}))
    result, _ = run(tmp_path, *every_path(), "--check-top", str(deck))
    assert "top_estimates_checked = 5" in result.stdout
    assert result.returncode == 0


@pytest.mark.parametrize("changes, reason", [
    ({"lna_emitter": ("LNAE", "0.177")}, "rw_lnae in"),
    ({"lna_gnd": ("GND", "0.1765")}, "rw_gnd in"),
    ({"mixer_spare": ("SPARE", "0.176")}, "estimates mixer_spare, which was not measured"),
    ({"mixer_tail": ("TAIL", "small")}, "marks no resistor with a value for mixer_tail"),
])
def test_top_estimate_differs(tmp_path, changes, reason):
    deck = top_level(tmp_path, estimates(changes))
    result, _ = run(tmp_path, *every_path(), "--check-top", str(deck))
    assert reason in result.stdout
    assert result.returncode == 1


def test_port_without_estimate(tmp_path):
    values = estimates()
    del values["lna_vcc"]
    result, _ = run(tmp_path, *every_path(), "--check-top", str(top_level(tmp_path, values)))
    assert "lna_vcc (port VCC) has no resistor marked" in result.stdout
    assert result.returncode == 1
