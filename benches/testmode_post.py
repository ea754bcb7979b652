"""Test-mode prediction error, TM=01 offset and V_CE peak from the testmode runs."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import testmode, vce, waveform  # noqa: E402

TONE_AMPLITUDE = 0.02
STATIC_WINDOW = (100e-9, 200e-9)
NORMAL_WINDOW = (20e-9, 40e-9)

run = Path(os.environ["SIGNOFF_DIR"])
HBT_TABLE = ROOT / "benches" / "probes" / "hbt_rxfront.csv"

# block held far from MIXIN: V_CE only
if float(os.environ.get("SIGNOFF_BLOCK_HELD", "0")) > 0.5:
    held = waveform.read_named_table(run / "nodes_held.txt")
    device, vce_max = vce.record_run(HBT_TABLE, run / "nodes_held.txt", run / "vce_peaks.csv")
    print(f"tg_gate_held_v = {np.max(held['xdut.xtm.tgh']):.4f}")
    print(f"vce_max_v = {vce_max:.4f}")
    print(f"note: largest V_CE with the block held on {device}")
    sys.exit(0)

tm01 = waveform.read_named_table(run / "tm01.txt")
static_if = waveform.tone(tm01["time"], tm01["vif"], 10e6, *STATIC_WINDOW)
static_gain_db = 20 * np.log10(abs(static_if) / TONE_AMPLITUDE)
offset = waveform.tone(tm01["time"], tm01["vif"], 0.0, *STATIC_WINDOW)
tg_path_db = 20 * np.log10(abs(waveform.tone(tm01["time"], tm01["vmix"], 10e6, *STATIC_WINDOW)) / TONE_AMPLITUDE)

normal = waveform.read_named_table(run / "normal.txt")
if_tone = waveform.tone(normal["time"], normal["vif"], 250e6, *NORMAL_WINDOW)
rf_tone = waveform.tone(normal["time"], normal["vmix"], 2.45e9, *NORMAL_WINDOW)
measured_db = 20 * np.log10(abs(if_tone) / abs(rf_tone))

constants = testmode.load_constants(ROOT / "benches" / "testmode_constants.toml")
predicted_db = testmode.predict_gain_db(static_gain_db, constants)

device, vce_max = vce.record_run(HBT_TABLE, run / "nodes_tm01.txt", run / "vce_peaks.csv")

print(f"static_gain_db = {static_gain_db:.4f}")
print(f"tg_path_db = {tg_path_db:.4f}")
print(f"mix_gain_db = {measured_db:.4f}")
print(f"predicted_db = {predicted_db:.4f}")
print(f"error_db = {testmode.prediction_error_db(predicted_db, measured_db):.4f}")
print(f"offset_mv = {1e3 * abs(offset):.3f}")
print(f"vce_max_v = {vce_max:.4f}")
print(f"note: largest TM=01 V_CE on {device}")
