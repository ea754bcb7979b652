"""Test-mode prediction factors from the tm_factors runs.

The LO-transition factor is the fundamental of the quad's current steering,
tanh(v_LO / 2 V_T), against that of an ideal square wave. The other four come from
the TM=01 AC runs with the quad held. closure_db is what the five factors leave of
the measured conversion gain in this bench, and it is not used by the tester.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import testmode, waveform  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
WINDOW = (20e-9, 40e-9)
FREQUENCIES = (10e6, 250e6, 2.45e9)

run = Path(os.environ["SIGNOFF_DIR"])
thermal_voltage = BOLTZMANN_OVER_Q * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)

# AC rows: frequency, then real and imaginary parts in the order of RESPONSES
columns = 1 + 2 * len(testmode.RESPONSES)
points = np.loadtxt(run / "factors_ac.txt", ndmin=2)
if points.shape != (len(FREQUENCIES), columns):
    sys.exit(f"factors_ac.txt: expected {len(FREQUENCIES)} rows of {columns}, got {points.shape}")
responses = {}
for row in points:
    values = row[1::2] + 1j * row[2::2]
    responses[round(row[0] / 1e6, 3)] = dict(zip(testmode.RESPONSES, values))
try:
    small_signal = testmode.small_signal_factors(*(responses[round(f / 1e6, 3)] for f in FREQUENCIES))
except (KeyError, ValueError) as error:
    sys.exit(f"factors_ac.txt: {error}")

def db(x):
    return 20 * np.log10(x)

table = waveform.read_named_table(run / "factors_tran.txt")
steering = np.tanh(table["vlo"] / (2 * thermal_voltage))
fundamental = abs(waveform.tone(table["time"], steering, 2.2e9, *WINDOW))
lo_transition = db(fundamental / (4 / np.pi))
measured = db(abs(waveform.tone(table["time"], table["vif"], 250e6, *WINDOW))
              / abs(waveform.tone(table["time"], table["vmix"], 2.45e9, *WINDOW)))

figures = {
    "lo_transition_db": lo_transition,
    "parasitic_db": small_signal["parasitic_db"],
    "if_response_db": small_signal["if_response_db"],
    "input_response_db": small_signal["input_response_db"],
    "tg_loss_db": small_signal["tg_loss_db"],
}
predicted = (small_signal["static_mixer_db"] + testmode.SWITCHING_DB + lo_transition
             + small_signal["parasitic_db"] + small_signal["if_response_db"] + small_signal["input_response_db"])
(run / "factors.csv").write_text("factor,value_db\n" + "".join(f"{k},{v:.4f}\n" for k, v in figures.items()))

for name, value in figures.items():
    print(f"{name} = {value:.4f}")
print(f"static_mixer_db = {small_signal['static_mixer_db']:.4f}")
print(f"mix_gain_db = {measured:.4f}")
print(f"closure_db = {measured - predicted:.4f}")
