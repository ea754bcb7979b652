"""Input-referred IIP3 from the twotone run."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import gain, waveform  # noqa: E402

WINDOW = (20e-9, 120e-9)
F_LO = 2.2e9
F_IF = float(os.environ.get("SIGNOFF_FRF_MHZ", "2450")) * 1e6 - F_LO
IF_TONES = (F_IF, F_IF + 10e6)

run = Path(os.environ["SIGNOFF_DIR"])
tone_dbm = float(os.environ.get("SIGNOFF_PTONE", "-40"))
table = waveform.read_named_table(run / "twotone.txt")
result = gain.two_tone(table["time"], table["vif"], IF_TONES, tone_dbm, *WINDOW)

print(f"iip3_dbm = {result.iip3_dbm:.3f}")
print(f"iip3_low_dbm = {result.iip3_low_dbm:.3f}")
print(f"iip3_high_dbm = {result.iip3_high_dbm:.3f}")
print(f"fundamental_dbv = {result.fundamental_dbv:.3f}")
print(f"im3_dbv = {result.im3_dbv:.3f}")
print(f"gain_db = {result.gain_db:.3f}")
