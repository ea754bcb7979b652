import numpy as np
import pytest

from akebi_rxfront import vce, waveform


def test_worst_device_either_order(cases):
    hbts = vce.load_hbt_table(cases / "hbt_table.csv")
    t = np.linspace(0, 1e-9, 11)
    high = {"time": t, "xdut.c1": 1.0 + 0 * t, "xdut.c2": 2.0 + 0.1 * np.sin(1e10 * t), "xdut.e2": 0.4 + 0 * t}
    device, value = vce.worst(vce.vce_peaks(hbts, high))
    assert device == "xdut.xq2"
    assert value == pytest.approx(1.6 + 0.1 * np.max(np.sin(1e10 * t)), rel=1e-12)

    low = dict(high, **{"xdut.c1": 1.9 + 0 * t})
    device, value = vce.worst(vce.vce_peaks(hbts, low))
    assert device == "xdut.xq1"
    assert value == pytest.approx(1.9)


def test_emitter_above_collector_is_negative(cases):
    hbts = vce.load_hbt_table(cases / "hbt_table.csv")
    t = np.linspace(0, 1, 3)
    peaks = vce.vce_peaks(hbts, {"time": t, "xdut.c1": 0 * t + 0.5, "xdut.c2": 0 * t, "xdut.e2": 0 * t + 0.3})
    assert peaks["xdut.xq2"] == pytest.approx(-0.3)


def test_start_time_drops_early_samples(cases):
    hbts = vce.load_hbt_table(cases / "hbt_table.csv")
    t = np.array([0.0, 1.0, 2.0])
    waves = {"time": t, "xdut.c1": np.array([3.0, 1.0, 1.2]), "xdut.c2": 0 * t, "xdut.e2": 0 * t}
    assert vce.vce_peaks(hbts, waves, start=1.0)["xdut.xq1"] == pytest.approx(1.2)
    with pytest.raises(ValueError, match="no sample"):
        vce.vce_peaks(hbts, waves, start=5.0)


def test_missing_node_fails(cases):
    hbts = vce.load_hbt_table(cases / "hbt_table.csv")
    t = np.linspace(0, 1, 3)
    with pytest.raises(ValueError, match="not saved"):
        vce.vce_peaks(hbts, {"time": t, "xdut.c1": t})


def test_bad_tables(cases):
    with pytest.raises(ValueError, match="not device"):
        vce.load_hbt_table(cases / "hbt_table_bad.csv")
    with pytest.raises(ValueError, match="no such file"):
        vce.load_hbt_table(cases / "missing.csv")


def test_named_table(cases):
    table = waveform.read_named_table(cases / "named_table.txt")
    assert set(table) == {"time", "a", "xdut.b"}
    assert table["xdut.b"][2] == pytest.approx(3.0)
    with pytest.raises(ValueError, match="header"):
        waveform.read_named_table(cases / "named_table_no_header.txt")
    with pytest.raises(ValueError, match="differs"):
        waveform.read_named_table(cases / "named_table_scale_differs.txt")


def test_write_peaks_round_trip(tmp_path):
    vce.write_peaks(tmp_path / "peaks.csv", {"xdut.xq1": 1.23456, "xdut.xq2": 0.5})
    assert (tmp_path / "peaks.csv").read_text() == "device,vce_max_v\nxdut.xq1,1.2346\nxdut.xq2,0.5000\n"


def test_record_run(cases, tmp_path):
    table = tmp_path / "nodes.txt"
    table.write_text(" time xdut.c1 xdut.c2 xdut.e2\n 0 1.0 2.0 0.5\n 1e-12 1.2 1.9 0.5\n")
    device, value = vce.record_run(cases / "hbt_table.csv", table, tmp_path / "peaks.csv")
    assert device == "xdut.xq2"
    assert value == pytest.approx(1.5)
    assert (tmp_path / "peaks.csv").read_text().splitlines()[1:] == ["xdut.xq1,1.2000", "xdut.xq2,1.5000"]


def test_alternative_node_names():
    t = np.array([0.0, 1.0])
    waves = {"time": t, "xdut.xcore.xlna_mid": np.array([1.0, 1.4])}
    value = vce.node_voltage(waves, "xdut.xcore.xlna.mid|xdut.xcore.xlna_mid")
    assert value[1] == pytest.approx(1.4)
    waves["xdut.xcore.xlna.mid"] = np.array([2.0, 2.0])
    assert vce.node_voltage(waves, "xdut.xcore.xlna.mid|xdut.xcore.xlna_mid")[1] == pytest.approx(2.0)
    with pytest.raises(ValueError, match="not saved"):
        vce.node_voltage(waves, "xdut.a|xdut.b")
