import numpy as np
import pytest

from akebi_rxfront.gain import compression_db, conversion_gain_db, rf_source_peak_v


def test_source_emf():
    assert rf_source_peak_v(0.0) == pytest.approx(0.632456, rel=1e-5)
    assert rf_source_peak_v(-10.0) == pytest.approx(0.2, rel=1e-9)
    assert rf_source_peak_v(-10.0, r_source=200.0) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(ValueError):
        rf_source_peak_v(-10.0, r_source=0.0)
    with pytest.raises(ValueError):
        rf_source_peak_v(float("nan"))


def test_conversion_gain():
    rng = np.random.default_rng(2)
    t = np.sort(np.concatenate([[0.0, 40e-9], rng.uniform(0.0, 40e-9, 8000)]))
    v_if = 0.8 + 0.05 * np.sin(2 * np.pi * 250e6 * t) + 0.2 * np.cos(2 * np.pi * 2.45e9 * t)
    gain = conversion_gain_db(t, v_if, 250e6, rf_source_peak_v(-10.0), 0.0, 40e-9)
    assert gain == pytest.approx(20 * np.log10(0.25), abs=0.01)


def test_conversion_gain_rejects_bad_source():
    t = np.linspace(0.0, 40e-9, 1001)
    v_if = 0.05 * np.cos(2 * np.pi * 250e6 * t)
    for peak in (0.0, -0.2, float("nan")):
        with pytest.raises(ValueError):
            conversion_gain_db(t, v_if, 250e6, peak, 0.0, 40e-9)
    with pytest.raises(ValueError, match="no IF tone"):
        conversion_gain_db(t, np.zeros_like(t), 250e6, 0.2, 0.0, 40e-9)


def test_compression():
    assert compression_db(-12.0, -13.25) == pytest.approx(1.25)
    assert compression_db(-13.25, -12.0) == pytest.approx(1.25)
    with pytest.raises(ValueError):
        compression_db(-12.0, None)
