import numpy as np
import pytest

from akebi_rxfront.sparams import S11_FLOOR_DB, mu_edwards_sinsky, mu_min, s11_db_from_zin, s_from_y, s_from_z


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


def test_s11_from_zin():
    assert s11_db_from_zin(100.0) == pytest.approx(20 * np.log10(1 / 3))
    assert s11_db_from_zin(25.0) == pytest.approx(20 * np.log10(1 / 3))
    assert s11_db_from_zin(0.0) == pytest.approx(0.0)
    assert s11_db_from_zin(75.0, z0=75.0) == S11_FLOOR_DB
    np.testing.assert_allclose(s11_db_from_zin([50.0, 100.0]), [S11_FLOOR_DB, 20 * np.log10(1 / 3)])


def test_s11_rejects():
    with pytest.raises(ValueError, match="no finite reflection"):
        s11_db_from_zin(-50.0)
    with pytest.raises(ValueError, match="NaN"):
        s11_db_from_zin([50.0, np.nan])
    with pytest.raises(ValueError, match="z0"):
        s11_db_from_zin(50.0, z0=0.0)


def test_series_resistor():
    resistance = 50.0
    y = np.array([[[1, -1], [-1, 1]]]) / resistance
    s = s_from_y(y)
    np.testing.assert_allclose(s[0], [[1 / 3, 2 / 3], [2 / 3, 1 / 3]], atol=1e-12)
    assert mu_edwards_sinsky(s)[0] == pytest.approx(1.0)


def test_attenuator_pad():
    # matched 6 dB T pad
    ratio = 10 ** (6 / 20)
    series = 50 * (ratio - 1) / (ratio + 1)
    shunt = 2 * 50 * ratio / (ratio**2 - 1)
    z = np.array([[[series + shunt, shunt], [shunt, series + shunt]]])
    s = s_from_z(z)
    np.testing.assert_allclose(s[0], [[0, 1 / ratio], [1 / ratio, 0]], atol=1e-12)
    assert mu_edwards_sinsky(s)[0] == pytest.approx(ratio**2)


def test_stable_and_unstable():
    assert mu_edwards_sinsky(two_port(0.5, 0.0, 5.0, 0.3))[0] == pytest.approx(0.75 / 0.225)
    assert mu_edwards_sinsky(two_port(0.0, 0.5, 5.0, 0.0))[0] == pytest.approx(0.4)


def test_conversion_rejects_shape_and_nan():
    with pytest.raises(ValueError, match="shape"):
        s_from_z(np.ones((3, 3, 3)))
    with pytest.raises(ValueError, match="dimension"):
        s_from_y(np.ones((2, 2)))
    with pytest.raises(ValueError, match="NaN"):
        mu_edwards_sinsky(two_port(np.nan, 0.0, 1.0, 0.0))


@pytest.fixture
def sweep():
    # unilateral-ish amplifier with mu = 1 / (5 S12)
    freq = np.array([1e9, 2e9, 3e9, 4e9, 5e9])
    s12 = np.array([0.5, 0.1, 0.25, 0.05, 0.2])
    s = np.concatenate([two_port(0.0, value, 5.0, 0.0) for value in s12])
    return freq, s


def test_mu_min_in_band(sweep):
    freq, s = sweep
    assert mu_min(freq, s, 1.5e9, 4.5e9) == pytest.approx((0.8, 3e9))
    assert mu_min(freq[::-1], s[::-1], 1.5e9, 4.5e9) == pytest.approx((0.8, 3e9))
    assert mu_min(freq, s, 0.5e9, 5.5e9) == pytest.approx((0.4, 1e9))
    assert mu_min(freq[::-1], s[::-1], 0.5e9, 5.5e9) == pytest.approx((0.4, 1e9))


def test_mu_min_order_of_values(sweep):
    freq, s = sweep
    order = [3, 0, 4, 2, 1]
    assert mu_min(freq[order], s[order], 1.5e9, 4.5e9) == pytest.approx((0.8, 3e9))
    assert mu_min(freq[order], s[order], 3.5e9, 5.5e9) == pytest.approx((1.0, 5e9))


def test_mu_min_rejects(sweep):
    freq, s = sweep
    with pytest.raises(ValueError, match="no frequency points"):
        mu_min(freq, s, 6e9, 7e9)
    with pytest.raises(ValueError, match="reversed"):
        mu_min(freq, s, 4e9, 2e9)
    with pytest.raises(ValueError, match="4 frequencies"):
        mu_min(freq[:4], s, 1e9, 5e9)
