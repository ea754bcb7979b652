import numpy as np
import pytest

from akebi_rxfront import waveform
from akebi_rxfront.waveform import read_wrdata, tone, tones

F_IF = 250e6
F_LO = 2.45e9


def jittered_time(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.6, 1.4, int(1.2 * stop / step))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


@pytest.fixture
def mixer_output():
    t = jittered_time(60e-9, 5e-12)
    v = 0.3 + 0.05 * np.cos(2 * np.pi * F_IF * t + 0.7) + 0.4 * np.cos(2 * np.pi * F_LO * t - 1.1)
    return t, v


def test_paired_layout(cases):
    t, values = read_wrdata(cases / "wrdata_paired.txt", 2)
    np.testing.assert_allclose(t, [0, 1e-10, 2e-10, 3e-10])
    np.testing.assert_allclose(values[0], [0.1, 0.15, 0.2, 0.25])
    np.testing.assert_allclose(values[1], [-0.2, -0.25, -0.3, -0.35])


def test_plain_layout_matches_paired(cases):
    t_paired, paired = read_wrdata(cases / "wrdata_paired.txt", 2)
    t_plain, plain = read_wrdata(cases / "wrdata_plain.txt", 2, paired=False)
    np.testing.assert_allclose(t_plain, t_paired)
    np.testing.assert_allclose(plain, paired)


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_missing.txt", "no such file"),
        ("wrdata_empty.txt", "no data"),
        ("wrdata_wrong_count.txt", "expected 4 numbers"),
        ("wrdata_not_number.txt", "not a number"),
        ("wrdata_nan.txt", "NaN"),
        ("wrdata_time_backwards.txt", "not strictly increasing"),
        ("wrdata_scale_mismatch.txt", "time scale"),
    ],
)
def test_bad_files(cases, name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(cases / name, 2)


def test_column_count_must_match(cases):
    with pytest.raises(ValueError, match="expected 2 numbers"):
        read_wrdata(cases / "wrdata_paired.txt", 1)
    with pytest.raises(ValueError, match="expected 3 numbers"):
        read_wrdata(cases / "wrdata_paired.txt", 2, paired=False)
    with pytest.raises(ValueError, match="positive integer"):
        read_wrdata(cases / "wrdata_paired.txt", 0)


def test_if_tone_among_lo_and_dc(mixer_output):
    t, v = mixer_output
    phasor = tone(t, v, F_IF, 10e-9, 50e-9)
    expected = 0.05 * np.exp(0.7j)
    assert abs(phasor - expected) < 1e-3 * 0.05


def test_several_tones(mixer_output):
    t, v = mixer_output
    dc, if_tone, lo_tone = tones(t, v, [0.0, F_IF, F_LO], 10e-9, 50e-9)
    assert abs(dc - 0.3) < 1e-3 * 0.3
    assert abs(if_tone - 0.05 * np.exp(0.7j)) < 1e-3 * 0.05
    assert abs(lo_tone - 0.4 * np.exp(-1.1j)) < 1e-2 * 0.4


def test_window_must_hold_whole_periods(mixer_output):
    t, v = mixer_output
    with pytest.raises(ValueError, match="not a whole number"):
        tone(t, v, F_IF, 10e-9, 49e-9)


def test_window_must_be_covered(mixer_output):
    t, v = mixer_output
    with pytest.raises(ValueError, match="not covered"):
        tone(t, v, F_IF, 20e-9, 80e-9)


def test_bad_arrays(mixer_output):
    t, v = mixer_output
    with pytest.raises(ValueError, match="differ in length"):
        tone(t, v[:-1], F_IF, 10e-9, 50e-9)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        tone(t, broken, F_IF, 10e-9, 50e-9)
    with pytest.raises(ValueError, match="not strictly increasing"):
        tone(t[::-1], v, F_IF, 10e-9, 50e-9)
    with pytest.raises(ValueError, match="cannot resolve"):
        tone(t, v, F_IF, 10e-9, 50e-9, points=16)


def test_repeated_stop_time_keeps_the_last_row(cases):
    table = waveform.read_named_table(cases / "wrdata_named_repeated_stop.txt")
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    assert list(table["v(a)"]) == [1.0, 2.0, 3.5]


def test_repeated_time_inside_the_run_fails(cases):
    with pytest.raises(ValueError, match="not strictly increasing"):
        waveform.read_named_table(cases / "wrdata_named_repeated_inside.txt")


def test_first_rise_interpolates_a_ramp():
    t = np.linspace(0, 10e-3, 1001)
    v = np.clip((t - 4e-3) * 1e3, 0, 2.5)  # rises from 4 ms at 1 V/ms
    assert waveform.first_rise(t, v, 1.25, 1e-3) == pytest.approx(5.25e-3, rel=1e-9)


def test_first_rise_ignores_a_high_level_before_it_falls():
    # high at the start, low from 2 ms, high again from 6 ms: the rise is the second edge
    t = np.linspace(0, 10e-3, 10001)
    v = np.where((t >= 2e-3) & (t < 6e-3), 0.0, 2.5)
    rise = waveform.first_rise(t, v, 1.25, 0.0)
    assert 5.999e-3 < rise < 6.001e-3
    # and a fall is never read as a rise
    with pytest.raises(ValueError, match="does not rise"):
        waveform.first_rise(t, np.linspace(2.5, 0.0, t.size), 1.25, 0.0)


def test_first_rise_fails_when_nothing_rises():
    t = np.linspace(0, 1e-3, 101)
    with pytest.raises(ValueError, match="does not rise"):
        waveform.first_rise(t, np.zeros_like(t), 1.25, 0.0)
    with pytest.raises(ValueError, match="never falls"):
        waveform.first_rise(t, np.full_like(t, 2.5), 1.25, 0.0)


def test_first_rise_rejects_garbled_input():
    t = np.linspace(0, 1e-3, 101)
    v = np.linspace(0, 2.5, 101)
    with pytest.raises(ValueError, match="differ in length"):
        waveform.first_rise(t, v[:-1], 1.25, 0.0)
    v_nan = v.copy()
    v_nan[50] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        waveform.first_rise(t, v_nan, 1.25, 0.0)
    with pytest.raises(ValueError, match="not strictly increasing"):
        waveform.first_rise(t[::-1], v, 1.25, 0.0)
