"""Time from entering TM=01 until the TG closes, scaled to the tester's block, and V_CE
over the precharge, the TG's closing and the return to TM=00."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import vce, waveform  # noqa: E402

T_ENTER = 10e-6
T_LEAVE = 250e-6
# the run's block is 1 nF; the tester's is 100 nF, and the precharge time scales with it
BLOCK_SCALE = 100

run = Path(os.environ["SIGNOFF_DIR"])
table = waveform.read_named_table(run / "settle.txt")
time = table["time"]
gate = table["xdut.xtm.tgh"]
vcc = float(os.environ["SIGNOFF_VDD"])
# the gate is low in TM=00 and rises when the window closes the TG
closed = waveform.first_rise(time, gate, vcc / 2, T_ENTER)
if closed >= T_LEAVE:
    raise ValueError(f"the TG closed at {closed * 1e6:.1f} us, after the run left TM=01")
device, vce_max = vce.record_run(ROOT / "benches" / "probes" / "hbt_rxfront.csv",
                                 run / "settle.txt", run / "vce_peaks.csv")
print(f"settle_ms = {(closed - T_ENTER) * BLOCK_SCALE * 1e3:.4f}")
print(f"settle_1nf_us = {(closed - T_ENTER) * 1e6:.3f}")
print(f"vce_max_v = {vce_max:.4f}")
print(f"note: settle_ms is the 1 nF run's time times {BLOCK_SCALE}; largest V_CE on {device}")
