"""Conversion gain of the chain run, measured after the ramp and the RF start."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import gain, waveform  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
table = waveform.read_named_table(run / "chain.txt")
value = gain.conversion_gain_db(table["time"], table["vif"], 250e6, gain.rf_source_peak_v(-46), 100e-9, 120e-9)
print(f"gain_db = {value:.4f}")
