"""Conversion gain with TM=11 against TM=00."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import gain, waveform  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
source = gain.rf_source_peak_v(-46)
values = {}
for code in ("tm11", "tm00"):
    table = waveform.read_named_table(run / f"if_{code}.txt")
    values[code] = gain.conversion_gain_db(table["time"], table["vif"], 250e6, source, 20e-9, 40e-9)
print(f"gain_db = {values['tm11']:.4f}")
print(f"gain_difference_db = {abs(values['tm11'] - values['tm00']):.4f}")
