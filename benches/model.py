"""Cascade model at one corner, fed by its own block runs and checked against a chain transient."""
import concurrent.futures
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
PROBE_STOP = 40e-9
PROBE_WINDOW = (20e-9, 40e-9)
R_SOURCE = 50.0


def im3_frequencies(f1, f2):
    return 2 * f1 - f2, 2 * f2 - f1


def two_tone_reading(t, v, f_pair, input_peak):
    """Worse-side intercept at the input from a two-tone record."""
    low, high = im3_frequencies(*f_pair)
    a1, a2, im_low, im_high = np.abs(waveform.tones(t, v, [*f_pair, low, high], *WINDOW))
    return min(model.intercept_v(input_peak, a1, im_low), model.intercept_v(input_peak, a2, im_high))


# decks

# The mixer side follows the LNA output through an ideal buffer and 1 F, so the coupling
# capacitor carries no current at RF and the LNA sees an open output. The 1 F leaves the
# mixer input's bias to its own base feed.
MIXER_FOLLOWS = """\
* mixer side held at the LNA output's AC voltage
emix mixfollow 0 lnaout 0 1
vmixac mixfollow mixdrive dc 0 ac 0
cmix mixdrive mixin 1
"""

# The other way round for the transients: the LNA output follows the mixer input, so the
# mixer side alone takes the probe current. 1 uF is 65 uohm at 2.45 GHz and still holds
# the LNA output's bias through a short run.
LNA_FOLLOWS = """\
* LNA output held at the mixer input's voltage
elna lnafollow 0 mixin 0 1
clna lnafollow lnaout 1u
"""
PROBE_NODES = ("lnafollow", "probe")


def lna_open_deck():
    """The LNA with the mixer side split off: its noise, open-circuit output, output
    impedance, then the coupling capacitor and the mixer side with the LO pins quiet."""
    open_output = f"""
* open-circuit output per volt of EMF
ac lin 1 {F_RF} {F_RF}
let voc_re = real(v(lnaout))
let voc_im = imag(v(lnaout))
print voc_re voc_im > lna_voc.txt
destroy all
"""
    coupling = f"""destroy all

* coupling capacitor: the mixer input held at AC ground takes all of its current
alter @emix[gain] = 0
ac lin 1 {F_RF} {F_RF}
let zc = -v(lnaout) / i(vmixac)
let zc_re = real(zc)
let zc_im = imag(zc)
print zc_re zc_im > coupling.txt
destroy all

* mixer input with the LO quiet: 1 V there, into the mixer side and the coupling capacitor
alter @iinj[acmag] = 0
alter @vmixac[acmag] = 1
ac lin 1 {F_RF} {F_RF}
let ymix = i(vmixac) / v(mixin)
let ynode_re = real(ymix)
let ynode_im = imag(ymix)
print ynode_re ynode_im > mixin_quiet.txt
"""
    return bench.lna_noise_deck(open_output, MIXER_FOLLOWS, coupling,
                                "model: LNA at an open output, coupling capacitor, mixer input with the LO quiet")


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


def mixer_probe_deck(frequencies, emf_peak, z_source, t_stop, output, title, op_output="tran_op.txt"):
    """The mixer side with the LO running, the LNA biased and split off, driven at its input
    by tones from a resistor and a capacitor that give z_source at F_RF."""
    if z_source.real <= 0 or z_source.imag >= 0:
        raise bench.BenchError(f"source impedance {z_source:.4g} is no resistor in series with a capacitor")
    capacitance = -1 / (2 * np.pi * F_RF * z_source.imag)
    sources = []
    for index, frequency in enumerate(frequencies):
        low = "0" if index == len(frequencies) - 1 else f"probesrc{index + 1}"
        sources.append(f"vprobe{index} probesrc{index} {low} dc 0 sin(0 {emf_peak:.9g} {frequency})\n")
    path = f"""\
vrf rfsrc 0 dc 0
rrf rfsrc rfin 50
xpath rfin lnaout mixin lodp lodn ifp ifn ibias tstc ilo monc vcc 0 rx_path
rload ifp ifn 2k
cload ifp ifn 0.5p
{LNA_FOLLOWS}
* tones from the source impedance, and the current into the mixer input
{"".join(sources)}rprobe probesrc0 probemid {z_source.real:.9g}
cprobe probemid probesense {capacitance:.9g}
vprobesense probesense mixin dc 0
"""
    more = [("vmix", "v(mixin)"), ("imix", "i(vprobesense)")]
    return bench.mixer_tran_deck(LO_DBM, path, t_stop, output, title, more_vectors=more, op_output=op_output)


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


def probe_reading(tran, frequency, window):
    """Mixer input impedance and the gain from the mixer input to the IF at one probe tone."""
    i_probe = waveform.tone(tran["time"], tran["imix"], frequency, *window)
    v_mix = waveform.tone(tran["time"], tran["vmix"], frequency, *window)
    v_if = waveform.tone(tran["time"], tran["vif"], frequency - F_LO, *window)
    return v_mix / i_probe, abs(v_if / v_mix)


def print_complex(name, value):
    print(f"{name}_re_ohm = {value.real:.3f}")
    print(f"{name}_im_ohm = {value.imag:.3f}")


def mixer_side_run(run, v_open, z_source):
    """Mixer side with the LO running, driven as the chain drives it: the LNA's open-circuit
    voltage at -46 dBm behind Z_out and the coupling capacitor. The mixer's intercept
    depends on its drive: from tone currents it read 1.6 dB lower at tt."""
    bench.simulate(run, "mix_probe",
                   mixer_probe_deck([F_RF], abs(v_open) * model.dbm_to_emf(P_CHAIN), z_source, PROBE_STOP,
                                    "mix_probe.txt", "model: mixer input impedance and gain to the IF, LO running"),
                   ["mix_probe.txt", "tran_op.txt"])
    probe = waveform.read_named_table(run / "mix_probe.txt")
    z_mix, mix_node_gain = probe_reading(probe, F_RF, PROBE_WINDOW)
    return probe, z_mix, mix_node_gain


def lna_two_tone_run(run):
    """LNA two-tone at the loaded output: the load divides fundamental and IM3 alike."""
    lna_emf = model.dbm_to_emf(P_TONE)
    bench.simulate(run, "lna_twotone", lna_two_tone_deck(lna_emf), ["lna_twotone.txt"])
    table = waveform.read_named_table(run / "lna_twotone.txt")
    return two_tone_reading(table["time"], table["vlna"], TONES, lna_emf)


def mixer_two_tone_run(run, v_open, z_source):
    """Mixer two-tone from the LNA's source impedance at -40 dBm a tone; its operating
    point goes to its own file, apart from the probe's, which the noise runs read."""
    bench.simulate(run, "mix_twotone",
                   mixer_probe_deck(TONES, abs(v_open) * model.dbm_to_emf(P_TONE), z_source, T_STOP,
                                    "mix_twotone.txt", "model: mixer and IF buffer two-tone, LO running",
                                    op_output="twotone_op.txt"),
                   ["mix_twotone.txt", "twotone_op.txt"])
    return waveform.read_named_table(run / "mix_twotone.txt")


def main():
    run = bench.bench_folder()
    kelvin = bench.env_number("SIGNOFF_TEMP") + 273.15

    # LNA at an open output, coupling capacitor, mixer input with the LO quiet
    f_lna, z_out, _, _ = bench.lna_stage(run, kelvin, lna_open_deck(),
                                         ["lna_voc.txt", "coupling.txt", "mixin_quiet.txt"])
    v_open = complex_printed(run / "lna_voc.txt", "voc")
    z_coupling = complex_printed(run / "coupling.txt", "zc")
    z_mix_quiet = 1 / (complex_printed(run / "mixin_quiet.txt", "ynode") - 1 / (z_coupling + z_out))
    lna_available = noise.available_gain(v_open, z_out, 1, R_SOURCE)

    # The decks below depend only on the LNA run above, so they run at once, each
    # ngspice on one thread, and the corner takes its longest deck rather than their sum.
    z_source = z_out + z_coupling
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        mixer_side = pool.submit(mixer_side_run, run, v_open, z_source)
        lna_two_tone = pool.submit(lna_two_tone_run, run)
        mixer_two_tone = pool.submit(mixer_two_tone_run, run, v_open, z_source)
        chain_run = pool.submit(bench.simulate, run, "chain", chain_deck(), ["chain_if.txt"])
        probe, z_mix, mix_node_gain = mixer_side.result()
        lna_iip3_v = lna_two_tone.result()
        tran = mixer_two_tone.result()
        chain_run.result()

    # interstage: the split is at the LNA output, and the mixer side's input impedance
    # there is the coupling capacitor in series with the mixer input
    z_in = z_coupling + z_mix
    v_interstage = model.loaded_voltage(v_open, z_out, z_in)
    coupling_ratio = abs(model.loaded_voltage(1, z_coupling, z_mix))
    mix_gain = mix_node_gain * coupling_ratio

    # mixer noise at static LO states. Its source is the LNA's Thevenin equivalent, so the
    # reference is Re(Z_out) and the gain runs from that source's EMF to the IF.
    mixer_psd = bench.mixer_noise(run, probe, PROBE_WINDOW, PROBE_NODES)[0]
    f_mix = bench.mixer_noise_factor(mixer_psd, z_out.real, abs(v_interstage / v_open) * mix_gain, kelvin)

    # mixer two-tone read at the mixer input and referred to the LNA output through
    # the coupling capacitor
    node_tones = np.abs(waveform.tones(tran["time"], tran["vmix"], TONES, *WINDOW))
    mix_iip3_v = two_tone_reading(tran["time"], tran["vif"], IF_TONES, float(np.sqrt(np.prod(node_tones))))
    mix_iip3_v /= coupling_ratio

    # the model
    parameters = {
        "lna_gain_db": 20 * np.log10(abs(v_interstage)),
        "lna_iip3_dbv": 20 * np.log10(lna_iip3_v),
        "lna_nf_db": noise.nf_db(f_lna),
        "lna_available_gain_db": 10 * np.log10(lna_available),
        "mix_gain_db": 20 * np.log10(mix_gain),
        "mix_iip3_dbv": 20 * np.log10(mix_iip3_v),
        "mix_nf_db": noise.nf_db(f_mix),
    }
    chain = model.front_end(parameters)

    # the transistors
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
    print(f"mix_iip3_input_dbm = {model.emf_to_dbm(mix_iip3_v / abs(v_interstage)):.3f}")
    print(f"lna_open_gain_db = {20 * np.log10(abs(v_open)):.4f}")
    print(f"mix_node_gain_db = {20 * np.log10(mix_node_gain):.4f}")
    print_complex("lna_zout", z_out)
    print_complex("mix_zin", z_in)
    print_complex("coupling_z", z_coupling)
    print_complex("mix_zmix", z_mix)
    print_complex("mix_zmix_lo_quiet", z_mix_quiet)
    print("note: the split is at the LNA output. lna_gain_db is the open-circuit gain divided by "
          "Z_in/(Z_in + Z_out), mix_gain_db runs from that node to the IF, and Z_in is the coupling "
          "capacitor in series with the mixer input with the LO running")
    print(f"note: LO {LO_DBM} dBm, tones {TONES[0] / 1e9:g} and {TONES[1] / 1e9:g} GHz, "
          f"{P_TONE} dBm a tone at the input, mixer probe at the chain's {P_CHAIN} dBm")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError) as error:
        sys.exit(f"model: {error}")
