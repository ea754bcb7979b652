"""Test-mode prediction factors from the tm_factors runs.

The LO-transition factor is the fundamental of the quad's current steering,
tanh(v_LO / 2 V_T), against that of an ideal square wave. The parasitic factor is
what remains of the measured conversion gain after the other four; it is not
simulated on its own.
"""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import waveform  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
WINDOW = (20e-9, 40e-9)

run = Path(os.environ["SIGNOFF_DIR"])
thermal_voltage = BOLTZMANN_OVER_Q * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)

points = np.loadtxt(run / "factors_ac.txt", ndmin=2)
if points.shape != (3, 4):
    sys.exit(f"factors_ac.txt: expected 3 rows of 4, got {points.shape}")
by_freq = {round(row[0] / 1e6, 3): row[1:] for row in points}
low, intermediate, rf = by_freq[10.0], by_freq[250.0], by_freq[2450.0]

def db(x):
    return 20 * np.log10(x)

tg_loss = db(low[0])
if_response = db(intermediate[1] / low[1])
input_response = db(rf[2] / low[2])
static_mixer = db(low[1])

table = waveform.read_named_table(run / "factors_tran.txt")
steering = np.tanh(table["vlo"] / (2 * thermal_voltage))
fundamental = abs(waveform.tone(table["time"], steering, 2.2e9, *WINDOW))
lo_transition = db(fundamental / (4 / np.pi))
measured = db(abs(waveform.tone(table["time"], table["vif"], 250e6, *WINDOW))
              / abs(waveform.tone(table["time"], table["vmix"], 2.45e9, *WINDOW)))
parasitic = measured - (static_mixer + db(2 / np.pi) + lo_transition + if_response + input_response)

figures = {
    "lo_transition_db": lo_transition, "parasitic_db": parasitic, "if_response_db": if_response,
    "input_response_db": input_response, "tg_loss_db": tg_loss,
}
(run / "factors.csv").write_text("factor,value_db\n" + "".join(f"{k},{v:.4f}\n" for k, v in figures.items()))

print(f"tg_loss_db = {tg_loss:.4f}")
print(f"if_response_db = {if_response:.4f}")
print(f"input_response_db = {input_response:.4f}")
print(f"lo_transition_db = {lo_transition:.4f}")
print(f"parasitic_db = {parasitic:.4f}")
print(f"static_mixer_db = {static_mixer:.4f}")
print(f"mix_gain_db = {measured:.4f}")
