"""Least Edwards-Sinsky mu of the LNA two-port over 0.1 to 20 GHz."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import sparams, waveform  # noqa: E402

run = Path(os.environ["SIGNOFF_DIR"])
port1 = waveform.read_named_table(run / "port1.txt")
port2 = waveform.read_named_table(run / "port2.txt")
freq = port1["time"]
if not np.array_equal(freq, port2["time"]):
    sys.exit("the two port runs do not share one frequency grid")

z = np.empty((freq.size, 2, 2), dtype=complex)
z[:, 0, 0] = port1["z11r"] + 1j * port1["z11i"]
z[:, 1, 0] = port1["z21r"] + 1j * port1["z21i"]
z[:, 0, 1] = port2["z12r"] + 1j * port2["z12i"]
z[:, 1, 1] = port2["z22r"] + 1j * port2["z22i"]
mu, at = sparams.mu_min(freq, sparams.s_from_z(z), 0.1e9, 20e9)
print(f"mu_min = {mu:.4f}")
print(f"mu_min_freq_ghz = {at / 1e9:.3f}")
