"""Gain recovery after each return to TM=00 and V_CE peaks over the mode-change run."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import gain, vce, waveform  # noqa: E402

F_IF = 250e6
RF_PEAK = gain.rf_source_peak_v(-46)
STEADY = (20e-9, 40e-9)
AFTER_TM01 = (3080e-9, 3100e-9)
AFTER_TM10 = (4480e-9, 4500e-9)
TM01 = (100e-9, 2100e-9)

run = Path(os.environ["SIGNOFF_DIR"])
table = waveform.read_named_table(run / "modes.txt")
time = table["time"]


def window_gain(window):
    return gain.conversion_gain_db(time, table["vif"], F_IF, RF_PEAK, *window)


steady = window_gain(STEADY)
after_tm01 = window_gain(AFTER_TM01)
after_tm10 = window_gain(AFTER_TM10)

# TG state while the block sits outside the window
in_tm01 = (time >= TM01[0]) & (time < TM01[1])
if not np.any(in_tm01):
    raise ValueError("no sample in TM=01")

device, vce_max = vce.record_run(ROOT / "benches" / "probes" / "hbt_rxfront.csv",
                                 run / "modes.txt", run / "vce_peaks.csv")

print(f"gain_steady_db = {steady:.4f}")
print(f"recovery_tm01_db = {abs(after_tm01 - steady):.4f}")
print(f"recovery_tm10_db = {abs(after_tm10 - steady):.4f}")
print(f"gain_difference_db = {max(abs(after_tm01 - steady), abs(after_tm10 - steady)):.4f}")
print(f"tg_gate_tm01_v = {np.max(table['xdut.xtm.tgh'][in_tm01]):.4f}")
print(f"vce_max_v = {vce_max:.4f}")
print(f"note: largest V_CE on {device}")
