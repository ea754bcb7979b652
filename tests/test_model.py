import numpy as np
import pytest

from akebi_rxfront import model, waveform


def two_stage(first, second):
    return model.Cascade((first, second))


# worked by hand

def test_two_stage_cascade_by_hand():
    # LNA: 20 dB, IIP3 0 dBm (EMF 0.6325 V peak a tone), F 1.5, available gain 100.
    # Mixer: 2 (6.02 dB) from 0.5 V peak a tone, F 11.
    # 1/A^2 = 1/0.6325^2 + 10^2/0.5^2 = 2.5 + 400, so A = 49.84 mV and P = A^2/400 ohm = -22.068 dBm.
    # F = 1.5 + 10/100 = 1.6, 2.041 dB.
    lna = model.Stage("lna", gain=10, iip3_v=model.dbm_to_emf(0), noise_factor=1.5, available_gain=100)
    mixer = model.Stage("mix", gain=2, iip3_v=0.5, noise_factor=11)
    chain = two_stage(lna, mixer)
    assert chain.gain_db == pytest.approx(26.0206, abs=1e-4)
    assert chain.iip3_dbm == pytest.approx(-22.068, abs=1e-3)
    assert chain.noise_factor == pytest.approx(1.6, rel=1e-12)
    assert chain.nf_db == pytest.approx(2.0412, abs=1e-4)


def test_divider_by_hand():
    # 2 V open circuit from 50 ohm into 150 ohm: 2 x 150/200 = 1.5 V
    assert model.loaded_voltage(2, 50, 150) == pytest.approx(1.5, rel=1e-12)
    # 1 V from 100 ohm into -100j ohm: -100j/(100 - 100j) = 0.5 - 0.5j
    assert model.loaded_voltage(1, 100, -100j) == pytest.approx(0.5 - 0.5j, rel=1e-12)


def test_divider_unequal_impedances_both_orders():
    # 50 ohm into 200 ohm keeps 0.8 of the voltage, 200 ohm into 50 ohm 0.2
    assert model.loaded_voltage(1, 50, 200) == pytest.approx(0.8, rel=1e-12)
    assert model.loaded_voltage(1, 200, 50) == pytest.approx(0.2, rel=1e-12)
    # 30 + 40j into 100: 100 (130 - 40j)/18500 = 0.702703 - 0.216216j
    # 100 into 30 + 40j: (30 + 40j)(130 - 40j)/18500 = 0.297297 + 0.216216j
    assert model.loaded_voltage(1, 30 + 40j, 100) == pytest.approx(0.702703 - 0.216216j, abs=1e-6)
    assert model.loaded_voltage(1, 100, 30 + 40j) == pytest.approx(0.297297 + 0.216216j, abs=1e-6)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), complex(float("nan"), 0), complex(1, float("inf")),
                                 "50", True])
@pytest.mark.parametrize("which", ["z_out", "z_in"])
def test_divider_rejects_missing_or_non_finite_impedance(which, bad):
    impedances = {"z_out": 50, "z_in": 150}
    impedances[which] = bad
    with pytest.raises(ValueError, match=which):
        model.loaded_voltage(1, **impedances)


def test_divider_rejects_series_resonance():
    with pytest.raises(ValueError, match="resonance"):
        model.loaded_voltage(1, 50j, -50j)


def test_emf_and_power():
    assert model.dbm_to_emf(0) == pytest.approx(0.632456, rel=1e-6)
    assert model.emf_to_dbm(0.632456) == pytest.approx(0.0, abs=1e-5)
    assert model.emf_to_dbm(model.dbm_to_emf(-37.5)) == pytest.approx(-37.5, abs=1e-9)


def test_unequal_stages_both_orders():
    # A: gain 10, 1 V intercept. B: gain 1, 0.1 V intercept.
    # A then B: 1/A^2 = 1 + 100/0.01 = 10001. B then A: 1/A^2 = 100 + 1 = 101.
    strong = model.Stage("a", gain=10, iip3_v=1.0, noise_factor=2, available_gain=10)
    weak = model.Stage("b", gain=1, iip3_v=0.1, noise_factor=4, available_gain=1)
    assert model.cascade_iip3_v([10, 1], [1.0, 0.1]) == pytest.approx(1 / np.sqrt(10001), rel=1e-12)
    assert model.cascade_iip3_v([1, 10], [0.1, 1.0]) == pytest.approx(1 / np.sqrt(101), rel=1e-12)
    assert two_stage(strong, weak).noise_factor == pytest.approx(2 + 3 / 10, rel=1e-12)
    assert two_stage(weak, strong).noise_factor == pytest.approx(4 + 1 / 1, rel=1e-12)
    assert two_stage(strong, weak).gain_db == pytest.approx(two_stage(weak, strong).gain_db)


def test_one_stage_is_itself():
    stage = model.Stage("only", gain=3, iip3_v=model.dbm_to_emf(-10), noise_factor=2)
    chain = model.Cascade((stage,))
    assert chain.iip3_dbm == pytest.approx(-10, abs=1e-9)
    assert chain.noise_factor == 2
    assert chain.gain_db == pytest.approx(20 * np.log10(3))


def test_compression_of_a_cubic():
    # 20 dB below the intercept: -20 log10(1 - 0.01) = 0.0873 dB
    assert model.compression_db(-30, -10) == pytest.approx(0.08730, abs=1e-5)
    assert model.compression_db(-26, -9) == pytest.approx(-20 * np.log10(1 - 10 ** -1.7), rel=1e-12)
    with pytest.raises(ValueError, match="past the intercept"):
        model.compression_db(-5, -10)


def test_intercept_of_a_cubic_from_two_tones():
    # y = a1 x + a3 x^3 has A_IP3 = sqrt(4/3 |a1/a3|) = 0.2 V for a1 = 3, a3 = -100.
    a1, a3 = 3.0, -100.0
    amplitude = 2e-3
    f1, f2 = 100e6, 110e6
    t = np.linspace(0, 1e-6, 10001)
    x = amplitude * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    y = a1 * x + a3 * x**3
    fundamental, im3 = np.abs(waveform.tones(t, y, [f1, 2 * f1 - f2], 0, 1e-6))
    assert model.intercept_v(amplitude, fundamental, im3) == pytest.approx(0.2, rel=1e-3)


def test_intercept_rejects_zero_and_garbage():
    with pytest.raises(ValueError):
        model.intercept_v(1e-3, 1e-2, 0)
    with pytest.raises(ValueError):
        model.intercept_v("small", 1e-2, 1e-6)


def test_front_end_from_parameters():
    parameters = {
        "lna_gain_db": 20, "lna_iip3_dbv": 20 * np.log10(model.dbm_to_emf(0)), "lna_nf_db": 10 * np.log10(1.5),
        "lna_available_gain_db": 20, "mix_gain_db": 20 * np.log10(2), "mix_iip3_dbv": 20 * np.log10(0.5),
        "mix_nf_db": 10 * np.log10(11),
    }
    chain = model.front_end(parameters)
    assert chain.iip3_dbm == pytest.approx(-22.068, abs=1e-3)
    assert chain.nf_db == pytest.approx(2.0412, abs=1e-4)
    assert [stage.name for stage in chain.stages] == ["lna", "mix"]


@pytest.mark.parametrize("key", ["lna_gain_db", "lna_available_gain_db", "mix_iip3_dbv", "mix_nf_db"])
def test_missing_parameter_fails(key):
    parameters = {"lna_gain_db": 20, "lna_iip3_dbv": -4, "lna_nf_db": 2, "lna_available_gain_db": 20,
                  "mix_gain_db": 6, "mix_iip3_dbv": -6, "mix_nf_db": 10}
    del parameters[key]
    with pytest.raises(ValueError, match=key):
        model.front_end(parameters)


@pytest.mark.parametrize("value", ["12 dB", float("nan"), None, True])
def test_garbled_parameter_fails(value):
    parameters = {"lna_gain_db": 20, "lna_iip3_dbv": -4, "lna_nf_db": 2, "lna_available_gain_db": 20,
                  "mix_gain_db": value, "mix_iip3_dbv": -6, "mix_nf_db": 10}
    with pytest.raises(ValueError, match="mix_gain_db"):
        model.front_end(parameters)


def test_impossible_stage_fails():
    with pytest.raises(ValueError, match="noise_factor"):
        model.Stage("lna", gain=10, iip3_v=1, noise_factor=0.9, available_gain=10)
    with pytest.raises(ValueError, match="gain"):
        model.Stage("lna", gain=-10, iip3_v=1, noise_factor=2, available_gain=10)
    with pytest.raises(ValueError, match="no available gain"):
        model.Cascade((model.Stage("a", 10, 1, 2), model.Stage("b", 1, 1, 2))).noise_factor
    with pytest.raises(ValueError):
        model.Cascade(())
