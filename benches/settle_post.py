"""Time from entering TM=01 until the TG gate rises past half of VCC."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import waveform  # noqa: E402

T_ENTER = 10e-6

run = Path(os.environ["SIGNOFF_DIR"])
table = waveform.read_named_table(run / "settle.txt")
time = table["time"]
gate = table["v(xdut.xtm.tgh)"]
vcc = float(os.environ["SIGNOFF_VDD"])
# the gate is low in TM=00 and rises when the window closes the TG
closed = waveform.first_rise(time, gate, vcc / 2, T_ENTER)
print(f"settle_ms = {(closed - T_ENTER) * 1e3:.4f}")
print(f"mixin_v = {table['v(xdut.mixin)'][-1]:.4f}")
print(f"atest_end_v = {table['v(atest)'][-1]:.4f}")
