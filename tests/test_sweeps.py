import pytest


@pytest.fixture(scope="module")
def sweeps(script):
    return script("sweeps")


@pytest.fixture(scope="module")
def plots(script):
    return script("plot_datasheet")


# signoff's printed lines

def test_points_and_failures(sweeps, cases):
    points = sweeps.read_points((cases / "sweep_conv_output.txt").read_text(), "conv")
    assert len(points) == 2
    figures, reason = points[("tt", (("frf_mhz", 2400.0), ("lo_dbm", -10.0)))]
    assert figures == {"gain_db": 20.293, "gain_large_db": 20.135, "compression_db": 0.1579, "vce_max_v": 1.2808}
    assert reason == ""
    figures, reason = points[("tt", (("frf_mhz", 2425.0), ("lo_dbm", -10.0)))]
    assert figures is None
    assert reason.startswith("the post of bench conv exited with 1: ValueError: window of 2e-08 s")
    assert "see build" not in reason


def test_line_without_conditions(sweeps):
    points = sweeps.read_points("s11 tt: s11_db=-18.564, r_opt_ohm=56.563\n", "s11")
    assert points == {("tt", ()): ({"s11_db": -18.564, "r_opt_ohm": 56.563}, "")}
    corner, conditions, figures, _ = sweeps.parse_line("s11 ss_bcs_hot: s11_db=-13.418, r_opt_ohm=47.735", "s11")
    assert (corner, conditions) == ("ss_bcs_hot", {})
    assert figures == {"s11_db": -13.418, "r_opt_ohm": 47.735}


@pytest.mark.parametrize("name", ["sweep_conv_garbled.txt", "sweep_conv_no_colon.txt", "sweep_conv_twice.txt"])
def test_bad_output_fails(sweeps, cases, name):
    with pytest.raises(ValueError):
        sweeps.read_points((cases / name).read_text(), "conv")


def test_unprinted_point_is_failed(sweeps, cases):
    points = sweeps.read_points((cases / "sweep_conv_output.txt").read_text(), "conv")
    figures, reason = sweeps.point_result(points, "tt", {"frf_mhz": 2450, "lo_dbm": -10}, ["gain_db"], 1)
    assert figures is None and "no line for this point (signoff sim exited 1)" in reason
    figures, reason = sweeps.point_result(points, "tt", {"frf_mhz": 2400, "lo_dbm": -10}, ["gain_db", "nf_db"], 0)
    assert figures is None and reason == "not printed: nf_db"
    figures, _ = sweeps.point_result(points, "tt", {"lo_dbm": -10, "frf_mhz": 2400}, ["gain_db"], 0)
    assert figures["gain_db"] == 20.293


# curves and records

def test_curve(sweeps, cases):
    assert sweeps.read_curve(cases / "sweep_s11_curve.txt") == [(2400.0, -12.0), (2450.0, -18.5), (2500.0, -15.0)]


@pytest.mark.parametrize("name", ["sweep_s11_curve_garbled.txt", "no_such_curve.txt"])
def test_bad_curve_fails(sweeps, cases, name):
    with pytest.raises(ValueError):
        sweeps.read_curve(cases / name)


def test_record(sweeps, cases):
    revision, commands, rows = sweeps.read_record(cases / "sweep_record.csv")
    assert revision == "25dcd69"
    assert commands == ["signoff sim signoff/rxfront.toml conv --corner tt,ss_hot --samples 0 --at lo_dbm=-10,0"]
    assert [row["status"] for row in rows] == ["ok", "ok", "failed", "ok"]
    assert rows[2]["reason"] == "ngspice: timestep too small"
    header, body = sweeps.pivot(rows, "gain_db", "lo_dbm")
    assert header == ["-10", "0"]
    assert body == [["tt", "20.06", "20.06"], ["ss_hot", "failed", "18.98"]]


@pytest.mark.parametrize("name", ["sweep_record_no_generator.csv", "sweep_record_garbled.csv", "no_such_record.csv"])
def test_bad_record_fails(sweeps, cases, name):
    with pytest.raises(ValueError):
        sweeps.read_record(cases / name)


# plot arithmetic

def test_intercept(sweeps):
    iip3, oip3 = sweeps.third_order_intercept(-40, -30, -90)
    assert iip3 == pytest.approx(-10)
    assert oip3 == pytest.approx(0)


def test_intercept_swapped_tones_fail(sweeps):
    with pytest.raises(ValueError):
        sweeps.third_order_intercept(-40, -90, -30)


def test_limits(plots):
    assert plots.limit("gain", "min") == 16
    assert plots.limit("s11_stretch", "max") == -10
    assert plots.limit("iip3_transistors", "min") == -15
    with pytest.raises(ValueError):
        plots.limit("gain", "max")
    with pytest.raises(ValueError):
        plots.limit("no_such_row", "min")


def test_first_crossing_by_hand(sweeps):
    # 1.4 V at -10 dBm and 1.6 V at -5 dBm: 1.5 V is met half way, at -7.5 dBm.
    assert sweeps.first_crossing([-20, -10, -5, 0], [1.2, 1.4, 1.6, 1.9], 1.5) == pytest.approx(-7.5)
    # unsorted input and a crossing exactly on a point
    assert sweeps.first_crossing([0, -10, -20], [1.7, 1.5, 1.2], 1.5) == pytest.approx(-10)


def test_first_crossing_none_and_below(sweeps):
    assert sweeps.first_crossing([-20, -10], [1.1, 1.3], 1.5) is None
    with pytest.raises(ValueError):
        sweeps.first_crossing([-20, -10], [1.6, 1.8], 1.5)
    with pytest.raises(ValueError):
        sweeps.first_crossing([], [], 1.5)
