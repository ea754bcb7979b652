"""DSB noise figure of the front end: LNA and mixer from .noise runs, combined by Friis."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import gain, noise, waveform  # noqa: E402

F_RF = 2.45e9
F_LO = 2.2e9
F_IF = 250e6
R_SOURCE = 50.0
P_RF = -46
T_STOP = 30e-9
WINDOW = (10e-9, 30e-9)
STATE_COUNT = 31
STATE_SPREAD = 2.5
SUM_TOLERANCE = 1e-4
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ERROR_PATTERNS = re.compile(
    r"^\s*error|timestep too small|simulation\(s\) aborted|no such vector|doanalyses",
    re.IGNORECASE | re.MULTILINE,
)


class BenchError(Exception):
    pass


# deck pieces

def header():
    return (
        f".include {os.environ['SIGNOFF_HEADER']}\n"
        f".include {os.environ['SIGNOFF_NETLIST']}\n"
        f".include {ROOT / 'circuits' / 'rxfront.sp'}\n"
    )


SUPPLIES = """\
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vtm0 tm0 0 0
vtm1 tm1 0 0
ibias 0 ibias 100u

* mode logic and test mode as in rxfront
xdec tm0 tm1 test mon vddd 0 tm_decode
xtm tm0 tm1 test mon atest mixin monc tsth tstl tstc ilo vcc vddd 0 testmode
"""

ATEST_BLOCKED = """\
* ATEST through 50 ohm and the external 100 nF DC block
vat atsrc 0 0
rat atsrc atblk 50
cat atblk atest 100n
"""

# The 100 nF block stalls the transient at ss_cold (timestep too small on vat), so the
# transient deck returns ATEST through the 50 ohm alone. Both are a short at RF.
ATEST_TERMINATED = """\
* ATEST to ground through 50 ohm
rat atest 0 50
"""

QUIET_LIMITER = """\
* limiter with its LO pins quiet behind 50 ohm
rlop lop 0 50
rlon lon 0 50
xlo lop lon lodp lodn ilo tsth vcc 0 lo_limiter
"""


def signal_path(source_flag=""):
    """RF source, core, inductors and IF buffer of rxfront, with the IF load."""
    return f"""\
vrf rfsrc 0 dc 0 ac 1 sin(0 {gain.rf_source_peak_v(P_RF)} {F_RF})
rrf rfsrc rfin 50{source_flag}
iinj 0 lnaout dc 0 ac 0
xpath rfin lnaout mixin lodp lodn ifp ifn ibias tstc ilo monc vcc 0 rx_path
rload ifp ifn 2k
cload ifp ifn 0.5p
"""


def lna_noise_deck(more_control="", netlist="", after="",
                   title="noise: LNA output noise with the mixer as its load, and the impedance at its output"):
    """The LNA's noise run, then more_control, then the impedance at its output, then after.
    netlist adds lines to the circuit."""
    return f"""{title}
{header()}
{SUPPLIES}
{ATEST_BLOCKED}
{signal_path()}
{QUIET_LIMITER}
{netlist}.control
set num_threads=1
set sqrnoise
noise v(lnaout) vrf lin 1 {F_RF} {F_RF} 1
setplot noise1
print all > lna_noise.txt
setplot const
{more_control}
* 1 A into the LNA output with the source quiet
alter @vrf[acmag] = 0
alter @iinj[acmag] = 1
ac lin 1 {F_RF} {F_RF}
let zout_re = real(v(lnaout))
let zout_im = imag(v(lnaout))
print zout_re zout_im > lna_zout.txt
{after}.endc
.end
"""


def mixer_tran_deck(lo_dbm, path=None, t_stop=T_STOP, output="mix_tran.txt",
                    title="noise: conversion gain from the LNA output to the IF, and the LO at the quad bases",
                    more_vectors=(), op_output="tran_op.txt"):
    """A transient of the chain with the LO running, its operating point printed first.

    path replaces the RF source and signal path of the noise runs, more_vectors
    adds (name, expression) pairs to the written table, and op_output names the
    operating point's file, so that decks running at once in one folder keep apart.
    """
    alo = np.sqrt(8 * 100 * 1e-3 * 10 ** (lo_dbm / 10))
    lets = "".join(f"let {name} = {expression}\n" for name, expression in more_vectors)
    names = "".join(f" {name}" for name, _ in more_vectors)
    return f"""{title}
{header()}
{SUPPLIES}
{ATEST_TERMINATED}
{signal_path() if path is None else path}
* LO, 50 ohm a side
vlop lopsrc 0 dc 0 sin(0 {alo / 2} {F_LO})
vlon lonsrc 0 dc 0 sin(0 {-alo / 2} {F_LO})
rlop lopsrc lop 50
rlon lonsrc lon 50
xlo lop lon lodp lodn ilo tsth vcc 0 lo_limiter

.save v(ifp) v(ifn) v(lodp) v(lodn) v(lnaout)
.options method=gear reltol=1e-4

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save all
op
print all > {op_output}
tran 5p {t_stop} 0 5p
let vif = v(ifp) - v(ifn)
let vlo = v(lodp) - v(lodn)
let vcm = (v(lodp) + v(lodn)) / 2
let vlna = v(lnaout)
{lets}wrdata {output} vif vlo vcm vlna{names}
.endc
.end
"""


def static_lo_deck(common_mode, control, nodeset=""):
    return f"""noise: mixer and buffer at static LO states
{header()}
{SUPPLIES}
{ATEST_BLOCKED}
{signal_path(" noisy=0")}
* The LNA's own noise reaches the mixer through the coupling capacitor at the IF too.
* It is counted at RF in the LNA run, so the LNA output is held at AC ground here.
cquiet lnaout 0 1u
* quad bases on ideal sources
* The limiter stays in to load the bias block's ILO output, whose PMOS otherwise drives
* an open node and stalled the operating point at ff, 2.375 V and 85 C. Its outputs
* work into the ideal sources, so none of its noise reaches the quad.
vlodp lodp 0 {common_mode}
vlodn lodn 0 {common_mode}
{QUIET_LIMITER}
{nodeset}
.control
set num_threads=1
set sqrnoise
{control}.endc
.end
"""


def state_runs(common_mode, states):
    runs = []
    for index, state in enumerate(states):
        runs.append(
            f"alter vlodp dc = {common_mode + state / 2:.9g}\n"
            f"alter vlodn dc = {common_mode - state / 2:.9g}\n"
            f"noise v(ifp, ifn) vrf lin 1 {F_IF} {F_IF} 1\n"
            f"print all > {state_file(index)}\n"
            "destroy all\n"
        )
    return "".join(runs)


def nodeset(path, skip=()):
    """A .nodeset of every node voltage in an ngspice print of an operating point.

    Nodes whose names start with an entry of skip are left out.
    """
    voltages = [f"v({name})={value:.9g}" for name, value in read_printed(path)
                if "#" not in name and not name.startswith(tuple(skip))]
    return "".join(f".nodeset {voltage}\n" for voltage in voltages)


def state_file(index):
    return f"mix_state_{index:02d}.txt"


# running ngspice

def write_spiceinit(run):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ng_nomodcheck", "set num_threads=1"]
    for name in OSDI:
        path = folder / name
        if not path.is_file():
            raise BenchError(f"{path}: missing")
        lines.append(f"osdi {path}")
    (run / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(run, name, text, outputs):
    deck = run / f"{name}.sp"
    log = run / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (run / output).unlink(missing_ok=True)
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}, see {log.name}")
    error = ERROR_PATTERNS.search(log.read_text())
    if error:
        raise BenchError(f"{deck.name}: {error.group(0).strip()} (see {log.name})")
    for output in outputs:
        if not (run / output).is_file():
            raise BenchError(f"{deck.name} did not write {output}")


def read_printed(path):
    """Lines of "name = value" from an ngspice print, as (name, value) pairs."""
    pairs = []
    for line in path.read_text().splitlines():
        fields = line.split("=")
        if len(fields) != 2:
            continue
        name = fields[0].strip()
        try:
            value = float(fields[1])
        except ValueError:
            raise BenchError(f"{path.name}: {name} is not a number ({fields[1].strip()})") from None
        pairs.append((name, value))
    if not pairs:
        raise BenchError(f"{path.name}: no values")
    return pairs


def printed_value(path, name):
    values = [value for key, value in read_printed(path) if key == name]
    if len(values) != 1:
        raise BenchError(f"{path.name}: {name} printed {len(values)} times")
    return values[0]


# noise contributions

def noise_run(path):
    """Output and input PSDs and the output PSD of every device, checked for sign."""
    pairs = read_printed(path)
    for name, value in pairs:
        if name.endswith("_spectrum") or name.startswith("onoise_"):
            if not np.isfinite(value) or value < 0:
                raise BenchError(f"{path.name}: {name} = {value}, a failed noise run")

    spectra = dict(pairs)
    if "onoise_spectrum" not in spectra or "inoise_spectrum" not in spectra:
        raise BenchError(f"{path.name}: no noise spectra")
    names = {name[len("onoise_"):] for name, _ in pairs if name.startswith("onoise_")} - {"spectrum"}
    devices = {}
    for name in names:
        # a generator name extends its device name by "_suffix"
        stems = [name[:match.start()] for match in re.finditer("_", name)]
        if not any(stem in names for stem in stems):
            devices[name] = spectra["onoise_" + name]
    total = spectra["onoise_spectrum"]
    if abs(sum(devices.values()) - total) > SUM_TOLERANCE * total:
        raise BenchError(f"{path.name}: device noise does not add up to onoise_spectrum")
    return total, spectra["inoise_spectrum"], devices


def device_group(name):
    """Instance path of a noise device, parallel copies (xq1_7) merged."""
    parts = name.split(".")
    if len(parts) == 1:
        return name
    return ".".join(re.sub(r"_\d+$", "", part) for part in parts[1:3])


def ranking(devices, count=4):
    groups = {}
    for name, psd in devices.items():
        key = device_group(name)
        groups[key] = groups.get(key, 0.0) + psd
    total = sum(groups.values())
    top = sorted(groups.items(), key=lambda item: item[1], reverse=True)[:count]
    return ", ".join(f"{key} {100 * psd / total:.0f} %" for key, psd in top)


def lo_states(peak):
    """Static LO states over +-peak, densest around zero."""
    spread = np.linspace(-1, 1, STATE_COUNT)
    return peak * np.sinh(STATE_SPREAD * spread) / np.sinh(STATE_SPREAD)


def env_number(name):
    try:
        return float(os.environ[name])
    except KeyError:
        raise BenchError(f"{name} is not set") from None
    except ValueError:
        raise BenchError(f"{name} is not a number ({os.environ[name]!r})") from None


def bench_folder():
    """The run folder, checked with the files that signoff passes, and its .spiceinit written."""
    run = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not run.is_dir():
        raise BenchError("SIGNOFF_DIR is not a folder")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ.get(name, "")).is_file():
            raise BenchError(f"{name} is not a file")
    write_spiceinit(run)
    return run


def lna_stage(run, kelvin, deck=None, outputs=()):
    """LNA noise factor, impedance at its output, available gain into that impedance's
    resistance, and its noise devices, from the LNA noise deck (or one built on it)."""
    simulate(run, "lna_noise", deck or lna_noise_deck(), ["lna_noise.txt", "lna_zout.txt", *outputs])
    output_psd, input_psd, devices = noise_run(run / "lna_noise.txt")
    f_lna = noise.noise_factor(input_psd, noise.thermal_psd(R_SOURCE, kelvin))
    z_out = complex(printed_value(run / "lna_zout.txt", "zout_re"), printed_value(run / "lna_zout.txt", "zout_im"))
    if z_out.real <= 0:
        raise BenchError(f"LNA output resistance is {z_out.real:.3g} ohm")
    source_psd_out = noise.thermal_psd(R_SOURCE, kelvin) * output_psd / input_psd
    available = source_psd_out / noise.thermal_psd(z_out.real, kelvin)
    return f_lna, z_out, available, devices


def mixer_noise(run, tran, window, skip=()):
    """Mixer and buffer output noise at the IF, weighted over static LO states that follow
    the LO of a transient made by mixer_tran_deck.

    Nodes of that transient that the static-LO decks lack are named in skip.
    Returns the weighted PSD, each device's weighted PSD, the LO peak and its common mode.
    """
    inside = (tran["time"] >= window[0]) & (tran["time"] < window[1])
    common_mode = float(np.mean(tran["vcm"][inside]))
    states = lo_states(float(np.max(np.abs(tran["vlo"][inside]))))
    weights = noise.lo_state_weights(tran["time"], tran["vlo"], states, F_LO, *window)

    # Some states do not find their operating point from scratch (the HBT thermal nodes
    # go NaN), so every state starts from the balanced operating point as a nodeset.
    # The balanced state itself stalled at ff, 2.375 V and 85 C (an HBT's thermal node
    # went NaN), so it starts from the transient deck's operating point.
    sources = ("lopsrc", "lonsrc", *skip)
    balanced = static_lo_deck(common_mode, "op\nprint all > mix_op.txt\n", nodeset(run / "tran_op.txt", sources))
    simulate(run, "mix_op", balanced, ["mix_op.txt"])
    start = nodeset(run / "mix_op.txt")
    outputs = [state_file(index) for index in range(states.size)]
    simulate(run, "mix_noise", static_lo_deck(common_mode, state_runs(common_mode, states), start), outputs)
    state_psds = []
    mixer_devices = {}
    for weight, output in zip(weights, outputs):
        output_psd, _, devices = noise_run(run / output)
        state_psds.append(output_psd)
        for name, psd in devices.items():
            mixer_devices[name] = mixer_devices.get(name, 0.0) + weight * psd
    return noise.weighted_psd(weights, state_psds), mixer_devices, float(states[-1]), common_mode


def mixer_noise_factor(mixer_psd, r_out, mix_gain, kelvin):
    """DSB factor of the mixer and buffer from a source of resistance r_out.

    The chain is split at the LNA output node, and the split needs a reference
    resistance there. r_out is used, and it cancels between this factor and the
    LNA's available gain into it.
    """
    reference_psd = noise.thermal_psd(r_out, kelvin) * mix_gain**2
    return noise.dsb_noise_factor(mixer_psd + 2 * reference_psd, reference_psd)


def main():
    run = bench_folder()
    kelvin = env_number("SIGNOFF_TEMP") + 273.15
    lo_dbm = env_number("SIGNOFF_LO_DBM")

    # LNA noise at its output, with the source's share, and the impedance there
    f_lna, z_out, lna_gain, lna_devices = lna_stage(run, kelvin)
    r_out = z_out.real

    # conversion gain from the LNA output node and the LO waveform
    simulate(run, "mix_tran", mixer_tran_deck(lo_dbm), ["mix_tran.txt", "tran_op.txt"])
    tran = waveform.read_named_table(run / "mix_tran.txt")
    lna_tone = abs(waveform.tone(tran["time"], tran["vlna"], F_RF, *WINDOW))
    mix_gain_db = gain.conversion_gain_db(tran["time"], tran["vif"], F_IF, lna_tone, *WINDOW)

    # mixer noise at static LO states, then Friis
    mixer_psd, mixer_devices, lo_peak, common_mode = mixer_noise(run, tran, WINDOW)
    f_mix = mixer_noise_factor(mixer_psd, r_out, 10 ** (mix_gain_db / 20), kelvin)
    f_total = noise.friis([f_lna, f_mix], [lna_gain])

    print("note: nf_dsb_db is a swept-DC-LO estimate from .noise, LNA and mixer combined by Friis")
    print(f"nf_dsb_db = {noise.nf_db(f_total):.4f}")
    print(f"nf_lna_db = {noise.nf_db(f_lna):.4f}")
    print(f"nf_mix_dsb_db = {noise.nf_db(f_mix):.4f}")
    print(f"mix_gain_db = {mix_gain_db:.4f}")
    print(f"lna_r_out_ohm = {r_out:.3f}")
    print(f"note: impedance at the LNA output with the mixer on it is {z_out.real:.1f} {z_out.imag:+.1f}j ohm")
    print(f"note: LO at the quad bases {lo_peak:.3f} V peak differential, common mode {common_mode:.3f} V")
    print(f"note: LNA output noise from {ranking(lna_devices)}")
    print(f"note: mixer output noise from {ranking(mixer_devices)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        sys.exit(f"noise: {error}")
