"""Gain, compression and V_CE peak from the conv runs."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import gain, vce, waveform  # noqa: E402

WINDOW = (20e-9, 40e-9)
F_LO = 2.2e9
F_IF = float(os.environ.get("SIGNOFF_FRF_MHZ", "2450")) * 1e6 - F_LO

run = Path(os.environ["SIGNOFF_DIR"])
small = waveform.read_named_table(run / "if_small.txt")
large = waveform.read_named_table(run / "if_large.txt")
gain_small = gain.conversion_gain_db(small["time"], small["vif"], F_IF, gain.rf_source_peak_v(-46), *WINDOW)
gain_large = gain.conversion_gain_db(large["time"], large["vif"], F_IF, gain.rf_source_peak_v(-26), *WINDOW)

device, vce_max = vce.record_run(ROOT / "benches" / "probes" / "hbt_rxfront.csv",
                                 run / "nodes_large.txt", run / "vce_peaks.csv")

print(f"gain_db = {gain_small:.4f}")
print(f"gain_large_db = {gain_large:.4f}")
print(f"compression_db = {gain.compression_db(gain_small, gain_large):.4f}")
print(f"vce_max_v = {vce_max:.4f}")
print(f"note: largest V_CE on {device}")
