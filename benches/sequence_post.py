"""Rest state without VDDD, its gain against VDDD up, and V_CE peaks over both supply orders."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import gain, vce, waveform  # noqa: E402

HBT_TABLE = ROOT / "benches" / "probes" / "hbt_rxfront.csv"
F_IF = 250e6
RF_PEAK = gain.rf_source_peak_v(-46)
WINDOW_WITHOUT_VDDD = (520e-9, 540e-9)
WINDOW_WITH_VDDD = (1020e-9, 1040e-9)
REST = (300e-9, 560e-9)

run = Path(os.environ["SIGNOFF_DIR"])
vcc_first = waveform.read_named_table(run / "vcc_first.txt")
vddd_first = waveform.read_named_table(run / "vddd_first.txt")

# gain without VDDD against VDDD up
# The windows run at the solver's own step, which reads about 0.3 dB under conv's
# 5 ps step at typical, so only the difference of the two windows is a figure.
time = vcc_first["time"]
gain_without_vddd = gain.conversion_gain_db(time, vcc_first["vif"], F_IF, RF_PEAK, *WINDOW_WITHOUT_VDDD)
gain_with_vddd = gain.conversion_gain_db(time, vcc_first["vif"], F_IF, RF_PEAK, *WINDOW_WITH_VDDD)

# shifter outputs against their normal-mode levels
rest = (time >= REST[0]) & (time < REST[1])
if not np.any(rest):
    raise ValueError("no sample in the rest without VDDD")
supply = vcc_first["vcc"][rest]
departures = {
    "TSTH": vcc_first["xdut.tsth"][rest],
    "TSTL": supply - vcc_first["xdut.tstl"][rest],
    "MONH": vcc_first["xdut.xtm.monh"][rest],
    "MONL": supply - vcc_first["xdut.xtm.monl"][rest],
}
worst_output = max(departures, key=lambda name: np.max(departures[name]))

# V_CE over both orders
hbts = vce.load_hbt_table(HBT_TABLE)
peaks = {}
for order, table in (("VCC first", vcc_first), ("VDDD first", vddd_first)):
    for device, value in vce.vce_peaks(hbts, table).items():
        peaks[f"{device} ({order})"] = value
device, vce_max = vce.worst(peaks)
vce.write_peaks(run / "vce_peaks.csv", peaks)

print(f"gain_without_vddd_db = {gain_without_vddd:.4f}")
print(f"gain_with_vddd_db = {gain_with_vddd:.4f}")
print(f"gain_difference_db = {abs(gain_without_vddd - gain_with_vddd):.4f}")
print(f"shifter_error_v = {np.max(departures[worst_output]):.4f}")
print(f"monc_without_vddd_v = {np.max(vcc_first['xdut.monc'][rest]):.4f}")
print(f"vce_max_v = {vce_max:.4f}")
print(f"note: largest departure without VDDD on {worst_output}")
print(f"note: largest V_CE on {device}")
