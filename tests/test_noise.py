import numpy as np
import pytest

from akebi_rxfront.noise import dsb_noise_factor, friis, lo_state_weights, nf_db, noise_factor, weighted_psd

F_LO = 2.45e9
PERIOD = 1 / F_LO


def periodic(corners, levels, cycles):
    """Piecewise-linear LO through (fraction of period, level) corners."""
    t = np.concatenate([(cycle + np.asarray(corners)) * PERIOD for cycle in range(cycles)])
    return t, np.tile(levels, cycles)


@pytest.fixture
def three_level_lo():
    # 1.0 V for 30 %, 0.2 V for 50 %, 0.6 V for 20 % of every period, 0.1 ps edges
    edge = 1e-4
    corners = [0.0, 0.3 - edge, 0.3, 0.8 - edge, 0.8, 1.0 - edge]
    levels = [1.0, 1.0, 0.2, 0.2, 0.6, 0.6]
    return periodic(corners, levels, 12)


def test_three_level_weights_in_caller_order(three_level_lo):
    t, v = three_level_lo
    window = (PERIOD, 11 * PERIOD)
    np.testing.assert_allclose(lo_state_weights(t, v, [0.6, 1.0, 0.2], F_LO, *window), [0.2, 0.3, 0.5], atol=2e-3)
    np.testing.assert_allclose(lo_state_weights(t, v, [0.2, 1.0, 0.6], F_LO, *window), [0.5, 0.3, 0.2], atol=2e-3)
    np.testing.assert_allclose(lo_state_weights(t, v, [1.0, 0.6, 0.2], F_LO, *window), [0.3, 0.2, 0.5], atol=2e-3)


def test_trapezoid_ramps_split_at_midpoint():
    # High 30 %, both ramps 10 %, low 50 %. The edge at 0.6 V keeps 40 % of every ramp high.
    t, v = periodic([0.0, 0.3, 0.4, 0.9], [1.0, 1.0, 0.0, 0.0], 6)
    weights = lo_state_weights(t, v, [0.0, 1.2], F_LO, PERIOD, 5 * PERIOD)
    np.testing.assert_allclose(weights, [0.62, 0.38], atol=2e-3)
    np.testing.assert_allclose(lo_state_weights(t, v, [1.2, 0.0], F_LO, PERIOD, 5 * PERIOD), [0.38, 0.62], atol=2e-3)
    assert weights.sum() == pytest.approx(1.0)


def test_weights_reject_bad_input(three_level_lo):
    t, v = three_level_lo
    with pytest.raises(ValueError, match="not a whole number"):
        lo_state_weights(t, v, [0.2, 1.0], F_LO, PERIOD, 5.5 * PERIOD)
    with pytest.raises(ValueError, match="distinct"):
        lo_state_weights(t, v, [0.2, 0.2], F_LO, PERIOD, 5 * PERIOD)
    with pytest.raises(ValueError, match="not covered"):
        lo_state_weights(t, v, [0.2, 1.0], F_LO, PERIOD, 20 * PERIOD)
    with pytest.raises(ValueError, match="NaN"):
        lo_state_weights(t, v, [0.2, float("nan")], F_LO, PERIOD, 5 * PERIOD)


def test_weighted_psd():
    psds = [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]
    np.testing.assert_allclose(weighted_psd([0.2, 0.3, 0.5], psds), [3.6, 4.6])
    np.testing.assert_allclose(weighted_psd([0.5, 0.3, 0.2], psds), [2.4, 3.4])
    assert weighted_psd([0.25, 0.75], [4e-18, 8e-18]) == pytest.approx(7e-18)


@pytest.mark.parametrize(
    "weights, psds, message",
    [
        ([0.5, 0.5], [[1.0], [2.0], [3.0]], "weights but psds"),
        ([0.5, 0.4], [[1.0], [2.0]], "not 1"),
        ([1.2, -0.2], [[1.0], [2.0]], "negative"),
        ([0.5, 0.5], [[1.0], [-2.0]], "state 1 is negative"),
        ([0.5, 0.5], [[float("nan")], [2.0]], "state 0 holds NaN"),
        ([0.5, 0.5], [[1.0, 2.0], [2.0]], "equal-length"),
    ],
)
def test_weighted_psd_rejects(weights, psds, message):
    with pytest.raises(ValueError, match=message):
        weighted_psd(weights, psds)


def test_noise_factors():
    assert noise_factor(4e-18, 1e-18) == pytest.approx(4.0)
    assert dsb_noise_factor(4e-18, 1e-18) == pytest.approx(2.0)
    assert nf_db(2.0) == pytest.approx(3.0103, abs=1e-4)
    np.testing.assert_allclose(dsb_noise_factor([2e-18, 6e-18], [1e-18, 1e-18]), [1.0, 3.0])
    with pytest.raises(ValueError, match="below 1"):
        noise_factor(1e-18, 4e-18)
    with pytest.raises(ValueError, match="positive"):
        noise_factor(4e-18, 0.0)
    with pytest.raises(ValueError, match="below 1"):
        nf_db(0.5)
    with pytest.raises(ValueError, match="shape"):
        dsb_noise_factor([2e-18, 6e-18, 8e-18], [1e-18, 1e-18])


def test_friis():
    assert friis([2.0, 3.0, 5.0], [10.0, 4.0]) == pytest.approx(2.3)
    assert friis([3.0, 2.0, 5.0], [10.0, 4.0]) == pytest.approx(3.2)
    assert friis([2.0, 3.0, 5.0], [10.0, 4.0, 100.0]) == pytest.approx(2.3)
    assert friis([2.0], []) == pytest.approx(2.0)


@pytest.mark.parametrize(
    "factors, gains, message",
    [
        ([2.0, 3.0, 5.0], [10.0], "need 2 or 3 gains"),
        ([2.0, 0.9], [10.0], "at least 1"),
        ([2.0, 3.0], [0.0], "positive"),
        ([2.0, 3.0], [-3.0], "positive"),
        ([2.0, float("nan")], [10.0], "NaN"),
    ],
)
def test_friis_rejects(factors, gains, message):
    with pytest.raises(ValueError, match=message):
        friis(factors, gains)


def known_noise_factor(z, f_min, r_n, z_opt):
    y, y_opt = 1 / z, 1 / z_opt
    return f_min + r_n / y.real * abs(y - y_opt) ** 2


def test_noise_parameters_known_answer():
    from akebi_rxfront.noise import noise_parameters

    z_opt = 48 + 21j
    points = np.array([r + 1j * x for r in (25, 50, 100) for x in (-40, 0, 40)])
    factors = np.array([known_noise_factor(z, 1.2, 9.0, z_opt) for z in points])
    f_min, r_n, z_fit = noise_parameters(points, factors)
    assert f_min == pytest.approx(1.2, rel=1e-9)
    assert r_n == pytest.approx(9.0, rel=1e-9)
    assert z_fit == pytest.approx(z_opt, rel=1e-9)

    # capacitive optimum, points in reverse order
    z_opt = 80 - 30j
    factors = np.array([known_noise_factor(z, 1.5, 4.0, z_opt) for z in points[::-1]])
    _, _, z_fit = noise_parameters(points[::-1], factors)
    assert z_fit == pytest.approx(z_opt, rel=1e-9)


def test_noise_parameters_bad_input():
    from akebi_rxfront.noise import noise_parameters

    with pytest.raises(ValueError, match="at least four"):
        noise_parameters([50, 60, 70], [1.1, 1.2, 1.3])
    with pytest.raises(ValueError, match="against"):
        noise_parameters([50, 60, 70, 80], [1.1, 1.2, 1.3])
    with pytest.raises(ValueError, match="spread"):
        noise_parameters([50, 50, 50, 50], [1.1, 1.1, 1.1, 1.1])
    with pytest.raises(ValueError, match="at least 1"):
        noise_parameters([25, 50, 100, 50 + 40j], [1.1, 0.9, 1.3, 1.2])


def test_thermal_psd():
    from akebi_rxfront.noise import thermal_psd

    assert thermal_psd(50, 290) == pytest.approx(8.0077642e-19, rel=1e-7)
    assert thermal_psd(1e3, 300.15) == pytest.approx(1.6576e-17, rel=1e-4)
    with pytest.raises(ValueError, match="resistance must be positive"):
        thermal_psd(0, 300)
    with pytest.raises(ValueError, match="kelvin must be positive"):
        thermal_psd(50, -1)


def test_available_gain():
    from akebi_rxfront.noise import available_gain

    # 20 dB voltage amplifier, matched at both ends
    assert available_gain(10, 50, 1, 50) == pytest.approx(100)
    # the output reactance and phases do not count
    assert available_gain(10j, 50 - 30j, -1, 50) == pytest.approx(100)
    # 200 ohm output, 50 ohm source
    assert available_gain(10, 200, 1, 50) == pytest.approx(25)
    assert available_gain(3.13 + 2.81j, 96.3 - 29.2j, 2, 50) == pytest.approx((3.13**2 + 2.81**2) / 96.3 / (4 / 50))


@pytest.mark.parametrize(
    "args, message",
    [
        ((10, -50 + 10j, 1, 50), "output resistance must be positive"),
        ((10, 50, 0, 50), "v_source must not be zero"),
        ((0, 50, 1, 50), "no open-circuit output"),
        ((10, 50, 1, 0), "r_source must be positive"),
        ((float("nan"), 50, 1, 50), "NaN"),
        (([1, 2], 50, 1, 50), "dimension"),
    ],
)
def test_available_gain_rejects(args, message):
    from akebi_rxfront.noise import available_gain

    with pytest.raises(ValueError, match=message):
        available_gain(*args)
