"""Shift of the TM=01 V_CE peak when gmin is lowered tenfold."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import vce, waveform  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
hbts = vce.load_hbt_table(ROOT / "benches" / "probes" / "hbt_rxfront.csv")
default = vce.vce_peaks(hbts, waveform.read_named_table(run / "nodes_gmin_default.txt"))
low = vce.vce_peaks(hbts, waveform.read_named_table(run / "nodes_gmin_low.txt"))
device, vce_max = vce.worst(default)
shift = max(abs(low[name] - default[name]) for name in default)
print(f"vce_max_v = {vce_max:.4f}")
print(f"vce_max_low_gmin_v = {vce.worst(low)[1]:.4f}")
print(f"gmin_shift_mv = {1e3 * shift:.3f}")
print(f"note: largest V_CE on {device}")
