import pytest


@pytest.fixture(scope="module")
def doc_tables(script):
    return script("doc_tables")


ROWS = {
    "gain": {"name": "gain", "min": 16},
    "vce": {"name": "vce", "max": 1.5},
    "window": {"name": "window", "min": 242, "max": 367},
    "nf": {"name": "nf", "max": 5.5},
    "nf_stretch": {"name": "nf_stretch", "max": 4, "stretch": True},
    "q1_r_opt": {"name": "q1_r_opt", "min": 0, "stretch": True},
}


def value(row, where, number, unit):
    return {"row": row, "where": where, "value": str(number), "unit": unit}


def line(doc_tables, values):
    table = doc_tables.summary(values, ROWS).splitlines()
    return [cell.strip() for cell in table[2].strip("|").split("|")]


@pytest.fixture
def one_row(doc_tables, monkeypatch):
    def run(name, values):
        monkeypatch.setattr(doc_tables, "SUMMARY", [(name, "Figure", "bench", "extracted core")])
        return line(doc_tables, values)
    return run


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_is_worst_in_either_order(one_row, order):
    values = [value("gain", "tt lo_dbm=-10", 19.69, "dB"), value("gain", "ss_bcs_hot lo_dbm=-10", 16.68, "dB"),
              value("gain", "ff_cold lo_dbm=0", 20.55, "dB")][::order]
    assert one_row("gain", values) == ["Figure", "bench", "extracted core", "19.69 dB", "16.68 dB (ss_bcs_hot)",
                                       "at least 16 dB"]
    values = [value("vce", "tt lo_dbm=-10", 1.26, "V"), value("vce", "ff_hot lo_dbm=-10", 1.393, "V")][::order]
    assert one_row("vce", values)[3:] == ["1.26 V", "1.393 V (ff_hot)", "at most 1.5 V"]


def test_window_takes_the_nearer_bound(one_row):
    values = [value("window", "tt", 297.7, "uA"), value("window", "ss_hot", 269.6, "uA"),
              value("window", "ff_cold", 360.0, "uA")]
    assert one_row("window", values)[3:] == ["297.7 uA", "360 uA (ff_cold)", "at least 242 uA, at most 367 uA"]


def test_stretch_and_recorded_rows(one_row):
    nf = [value("nf", "tt lo_dbm=-10", 3.33, "dB"), value("nf", "ss_bcs_hot lo_dbm=0", 4.68, "dB")]
    assert one_row("nf", nf)[5] == "at most 5.5 dB, stretch at most 4 dB at typical"
    r_opt = [value("q1_r_opt", "tt", 51.6, "ohm"), value("q1_r_opt", "ss_hot", 44.9, "ohm"),
             value("q1_r_opt", "ff_cold", 59.8, "ohm")]
    assert one_row("q1_r_opt", r_opt)[3:] == ["51.6 ohm", "44.9 to 59.8 ohm", "recorded"]
    # a stretch row with a real bound keeps it
    stretch = [value("nf_stretch", "tt lo_dbm=-10", 3.33, "dB"), value("nf_stretch", "tt lo_dbm=0", 3.32, "dB")]
    assert one_row("nf_stretch", stretch)[3:] == ["3.33 dB", "3.33 dB (tt)", "at most 4 dB"]


def test_single_corner_row_has_no_worst(one_row):
    assert one_row("nf", [value("nf", "tt", 3.3, "dB")])[3:] == ["3.3 dB", "", "at most 5.5 dB, stretch at most 4 dB at typical"]


def test_missing_row_or_garbled_figure_fails(one_row):
    with pytest.raises(SystemExit):
        one_row("gain", [value("vce", "tt", 1.2, "V")])
    with pytest.raises(SystemExit):
        one_row("unknown", [value("unknown", "tt", 1.0, "")])
    with pytest.raises(ValueError):
        one_row("gain", [value("gain", "tt", "n/a", "dB"), value("gain", "ss_hot", 17.0, "dB")])


def test_readme_block_needs_its_markers(doc_tables):
    text = "a\n<!-- generated results: scripts/doc_tables.py, do not edit below -->\nold\n<!-- end of generated results -->\nb\n"
    filled = doc_tables.fill(text, "results", "new\n", comment=("<!-- ", " -->"), document="README.md")
    assert "new" in filled and "old" not in filled and filled.endswith("<!-- end of generated results -->\nb\n")
    with pytest.raises(SystemExit):
        doc_tables.fill("no markers\n", "results", "new\n", comment=("<!-- ", " -->"), document="README.md")


def test_constants_add_up_as_the_tester_applies_them(doc_tables, tmp_path):
    path = tmp_path / "constants.toml"
    path.write_text("lo_transition_db = -0.1\nparasitic_db = -0.2\nif_response_db = -0.3\n"
                    "input_response_db = 1.0\ntg_loss_db = -0.5\n")
    lines = doc_tables.constants_table(path).splitlines()
    assert lines[3].split()[-3:] == ["k_lo", "-0.1000", "dB"]
    # 20 log10(2/pi) = -3.9224, then -0.1 - 0.2 - 0.3 + 1.0 + 0.5
    assert lines[8].split()[-2:] == ["-3.0224", "dB"]
    path.write_text("lo_transition_db = -0.1\n")
    with pytest.raises(ValueError):
        doc_tables.constants_table(path)
