import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "if_balance.py"

# IFP and IFN with 30 fF each in all, 10 fF of it to VCC, written the way Magic writes them
BALANCED = """* core, extracted by Magic
.subckt core IFP IFN VCC GND
X0 IFP VCC GND rsil l=56.785u w=2u
X1 IFN VCC GND rsil l=56.785u w=2u
Rfloat0 net_1_2 0 1e15
Cw0 GND IFP 1.2e-14
Cw1 GND IFN 1.2e-14
Cw2 IFN IFP 8e-15
Cw3 IFP VCC 1e-14
Cw4 IFN VCC 1e-14
.ends core
"""


def run(tmp_path, text):
    netlist = tmp_path / "core.spice"
    netlist.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist)], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if value:
            values[key] = float(value)
    return result, values


def test_balanced(tmp_path):
    result, values = run(tmp_path, BALANCED)
    assert result.returncode == 0, result.stdout + result.stderr
    assert values == {"ifp_ff": 30.0, "ifn_ff": 30.0, "ifp_vcc_ff": 10.0, "ifn_vcc_ff": 10.0,
                      "total_mismatch_pct": 0.0, "vcc_mismatch_pct": 0.0}


def test_spice_suffixes_and_continuations(tmp_path):
    text = BALANCED.replace("Cw0 GND IFP 1.2e-14", "Cw0 GND IFP\n+ 12f").replace("Cw1 GND IFN 1.2e-14", "Cw1 GND IFN 0.012P")
    result, values = run(tmp_path, text)
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["ifp_ff"] == values["ifn_ff"] == 30.0


@pytest.mark.parametrize("line, extra, key", [
    ("Cw9 IFP GND 4e-15", "ifp_ff", "total"),
    ("Cw9 GND IFN 4e-15", "ifn_ff", "total"),
    ("Cw9 VCC IFP 1.2e-15", "ifp_vcc_ff", "vcc"),
    ("Cw9 IFN VCC 1.2e-15", "ifn_vcc_ff", "vcc"),
])
def test_unbalanced(tmp_path, line, extra, key):
    result, values = run(tmp_path, BALANCED.replace(".ends", line + "\n.ends"))
    assert result.returncode == 1
    if key == "total":
        assert values[extra] == pytest.approx(34.0)
    else:
        assert values[extra] == pytest.approx(11.2)
    assert values[f"{key}_mismatch_pct"] > 10.0
    assert f"in {key} capacitance" in result.stdout


def test_within_limit(tmp_path):
    # 33 against 30 fF is 9.1% of the larger
    result, values = run(tmp_path, BALANCED.replace(".ends", "Cw9 IFP GND 3e-15\n.ends"))
    assert result.returncode == 0
    assert values["total_mismatch_pct"] == pytest.approx(9.1)


def test_missing_net(tmp_path):
    text = "\n".join(line for line in BALANCED.splitlines() if "IFN" not in line) + "\n"
    result, _ = run(tmp_path, text)
    assert result.returncode == 1
    assert "no net IFN" in result.stderr


@pytest.mark.parametrize("line", ["Cw9 IFP GND", "Cw9 IFP GND 4e-15x1", "garbled text here"])
def test_garbled_line(tmp_path, line):
    result, _ = run(tmp_path, BALANCED.replace(".ends", line + "\n.ends"))
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert ":11:" in result.stderr


def test_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
