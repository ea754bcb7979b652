"""Gain before and after the blocker, and V_CE peaks during and after it."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import gain, vce, waveform  # noqa: E402

F_IF = float(os.environ.get("SIGNOFF_FRF_MHZ", "2450")) * 1e6 - 2.2e9
P_WANTED = -46
# the deck's timing: steady window, blocker, and the window 100 ns after it ends
STEADY = (20e-9, 40e-9)
BLOCKER_START = 40e-9
BLOCKER_END = 71e-9
RECOVERED = (171e-9, 191e-9)

run = Path(os.environ["SIGNOFF_DIR"])
table = waveform.read_named_table(run / "if.txt")
source = gain.rf_source_peak_v(P_WANTED)
steady_db = gain.conversion_gain_db(table["time"], table["vif"], F_IF, source, *STEADY)
after_db = gain.conversion_gain_db(table["time"], table["vif"], F_IF, source, *RECOVERED)

hbts = vce.load_hbt_table(ROOT / "benches" / "probes" / "hbt_rxfront.csv")
nodes = waveform.read_named_table(run / "nodes.txt")
peaks = vce.vce_peaks(hbts, nodes)
vce.write_peaks(run / "vce_peaks.csv", peaks)
device, vce_max = vce.worst(peaks)
device_after, vce_after = vce.worst(vce.vce_peaks(hbts, nodes, start=BLOCKER_END))

print(f"gain_steady_db = {steady_db:.4f}")
print(f"gain_after_db = {after_db:.4f}")
print(f"gain_recovery_db = {abs(after_db - steady_db):.4f}")
print(f"vce_max_v = {vce_max:.4f}")
print(f"vce_after_v = {vce_after:.4f}")
print(f"note: largest V_CE on {device}, after the blocker on {device_after}")
