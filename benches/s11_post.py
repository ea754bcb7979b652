"""LNA noise parameters at the RFIN pin from the s11 noise sweep."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import noise  # noqa: E402

BOLTZMANN = 1.380649e-23

run = Path(os.environ["SIGNOFF_DIR"])
kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
path = run / "noise_points.txt"
if not path.is_file():
    sys.exit(f"{path}: missing")
points = np.loadtxt(path, ndmin=2)
if points.shape != (9, 3):
    sys.exit(f"{path}: expected 9 rows of r x vn2, got shape {points.shape}")

z_source = points[:, 0] + 1j * points[:, 1]
factors = points[:, 2] / (4 * BOLTZMANN * kelvin * points[:, 0])
f_min, r_n, z_opt = noise.noise_parameters(z_source, factors)
print(f"r_opt_ohm = {z_opt.real:.3f}")
print(f"x_opt_ohm = {z_opt.imag:.3f}")
print(f"nf_min_lna_db = {noise.nf_db(f_min):.4f}")
print(f"r_n_ohm = {r_n:.3f}")
