"""Cascade model at one corner, fed by its own block runs and checked against a chain transient."""
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import gain, model, noise, waveform  # noqa: E402

# deck pieces and ngspice runner shared with the noise bench
_spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

F_RF = 2.45e9
F_LO = 2.2e9
# Two tones 10 MHz apart, as in the twotone bench, so that the bias networks see
# the same envelope. A 100 ns window holds whole periods of every tone.
TONES = (2.45e9, 2.46e9)
IF_TONES = tuple(f - F_LO for f in TONES)
LO_DBM = -10
P_CHAIN = -46
P_TONE = -40
P_COMPRESSION = -26
T_STOP = 120e-9
WINDOW = (20e-9, 120e-9)


def im3_frequencies(f1, f2):
    return 2 * f1 - f2, 2 * f2 - f1


def two_tone_reading(t, v, f_pair, input_peak):
    """Worse-side intercept at the input from a two-tone record."""
    low, high = im3_frequencies(*f_pair)
    a1, a2, im_low, im_high = np.abs(waveform.tones(t, v, [*f_pair, low, high], *WINDOW))
    return min(model.intercept_v(input_peak, a1, im_low), model.intercept_v(input_peak, a2, im_high))


# decks

def lna_small_signal_deck():
    gain = f"""
* 1 V EMF at the RF source
ac lin 1 {F_RF} {F_RF}
let gain_re = real(v(lnaout))
let gain_im = imag(v(lnaout))
print gain_re gain_im > lna_gain.txt
destroy all
"""
    return bench.lna_noise_deck(gain)


def lna_two_tone_deck(emf_peak):
    return f"""model: LNA two-tone IM3 at its output, LO pins quiet
{bench.header()}
{bench.SUPPLIES}
{bench.ATEST_TERMINATED}
vrf1 rfsrc rfmid dc 0 sin(0 {emf_peak:.9g} {TONES[0]})
vrf2 rfmid 0 dc 0 sin(0 {emf_peak:.9g} {TONES[1]})
rrf rfsrc rfin 50
xpath rfin lnaout mixin lodp lodn ifp ifn ibias tstc ilo monc vcc 0 rx_path
rload ifp ifn 2k
cload ifp ifn 0.5p
{bench.QUIET_LIMITER}
.save v(lnaout)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 5p {T_STOP} 0 5p
let vlna = v(lnaout)
wrdata lna_twotone.txt vlna
.endc
.end
"""


def mixer_two_tone_deck(current_peak):
    # The LNA stays biased with its source quiet, so the tones see its own output
    # impedance. They enter as currents to add no load of their own.
    path = f"""\
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
itone1 0 lnaout dc 0 sin(0 {current_peak:.9g} {TONES[0]})
itone2 0 lnaout dc 0 sin(0 {current_peak:.9g} {TONES[1]})
xpath rfin lnaout mixin lodp lodn ifp ifn ibias tstc ilo monc vcc 0 rx_path
rload ifp ifn 2k
cload ifp ifn 0.5p
"""
    return bench.mixer_tran_deck(LO_DBM, path, T_STOP, "mix_twotone.txt",
                                 "model: mixer and IF buffer two-tone, driven at the LNA output with the LNA as source")


def chain_deck():
    return f"""model: conversion gain of the whole front end, the transistors' figure
{bench.header()}
.include {ROOT / 'benches' / 'fixture.inc'}
.include {ROOT / 'benches' / 'rf_source.inc'}
.param lo_dbm = {LO_DBM}
.param lo_on = 1
.param prf = {P_CHAIN}
.param rf_on = 1
.param t_rf = 0
.param atest_amp = 0
.param atest_ac = 0
.param rf_ac = 0
vcc vcc 0 {{vdd}}
vddd vddd 0 {{vddd}}
vtm0 tm0 0 0
vtm1 tm1 0 0
.save v(ifp) v(ifn)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 5p 40n 0 5p
let vif = v(ifp) - v(ifn)
wrdata chain_if.txt vif
.endc
.end
"""


def complex_printed(path, stem):
    return complex(bench.printed_value(path, f"{stem}_re"), bench.printed_value(path, f"{stem}_im"))


def main():
    run = bench.bench_folder()
    kelvin = bench.env_number("SIGNOFF_TEMP") + 273.15

    # LNA small signal and noise
    f_lna, z_out, lna_available, _ = bench.lna_stage(run, kelvin, lna_small_signal_deck(), ["lna_gain.txt"])
    lna_gain = abs(complex_printed(run / "lna_gain.txt", "gain"))

    # LNA two-tone
    lna_emf = model.dbm_to_emf(P_TONE)
    bench.simulate(run, "lna_twotone", lna_two_tone_deck(lna_emf), ["lna_twotone.txt"])
    table = waveform.read_named_table(run / "lna_twotone.txt")
    lna_iip3_v = two_tone_reading(table["time"], table["vlna"], TONES, lna_emf)

    # mixer and buffer two-tone, at the level that the LNA delivers in the chain
    node_peak = lna_gain * model.dbm_to_emf(P_TONE)
    bench.simulate(run, "mix_twotone", mixer_two_tone_deck(node_peak / abs(z_out)), ["mix_twotone.txt", "tran_op.txt"])
    tran = waveform.read_named_table(run / "mix_twotone.txt")
    node_tones = np.abs(waveform.tones(tran["time"], tran["vlna"], TONES, *WINDOW))
    if_tones = np.abs(waveform.tones(tran["time"], tran["vif"], IF_TONES, *WINDOW))
    mix_gain = float(np.sqrt(np.prod(if_tones / node_tones)))
    mix_iip3_v = two_tone_reading(tran["time"], tran["vif"], IF_TONES, float(np.sqrt(np.prod(node_tones))))

    # mixer noise at static LO states, from a source of the LNA's output resistance
    mixer_psd = bench.mixer_noise(run, tran, WINDOW)[0]
    f_mix = bench.mixer_noise_factor(mixer_psd, z_out.real, mix_gain, kelvin)

    # the model
    parameters = {
        "lna_gain_db": 20 * np.log10(lna_gain),
        "lna_iip3_dbv": 20 * np.log10(lna_iip3_v),
        "lna_nf_db": noise.nf_db(f_lna),
        "lna_available_gain_db": 10 * np.log10(lna_available),
        "mix_gain_db": 20 * np.log10(mix_gain),
        "mix_iip3_dbv": 20 * np.log10(mix_iip3_v),
        "mix_nf_db": noise.nf_db(f_mix),
    }
    chain = model.front_end(parameters)

    # the transistors
    bench.simulate(run, "chain", chain_deck(), ["chain_if.txt"])
    table = waveform.read_named_table(run / "chain_if.txt")
    chain_gain_db = gain.conversion_gain_db(table["time"], table["vif"], F_RF - F_LO,
                                           model.dbm_to_emf(P_CHAIN), 20e-9, 40e-9)

    print("note: model figures come from the cascade equations fed by this corner's block runs")
    print(f"iip3_dbm = {chain.iip3_dbm:.3f}")
    print(f"gain_db = {chain.gain_db:.4f}")
    print(f"transistor_gain_db = {chain_gain_db:.4f}")
    print(f"gain_error_db = {abs(chain.gain_db - chain_gain_db):.4f}")
    print(f"nf_dsb_db = {chain.nf_db:.4f}")
    print(f"compression_db = {chain.compression_db(P_COMPRESSION):.4f}")
    for key, value in parameters.items():
        print(f"{key} = {value:.4f}")
    print(f"lna_iip3_dbm = {model.emf_to_dbm(lna_iip3_v):.3f}")
    print(f"mix_iip3_input_dbm = {model.emf_to_dbm(mix_iip3_v / lna_gain):.3f}")
    print(f"lna_zout_re_ohm = {z_out.real:.3f}")
    print(f"lna_zout_im_ohm = {z_out.imag:.3f}")
    print(f"note: LO {LO_DBM} dBm, tones {TONES[0] / 1e9:g} and {TONES[1] / 1e9:g} GHz, "
          f"{P_TONE} dBm a tone at the input")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError) as error:
        sys.exit(f"model: {error}")
