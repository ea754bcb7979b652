import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_probe_lists_are_up_to_date(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts" / "gen_probes.py"), "--out", str(tmp_path)],
                   check=True, capture_output=True)
    for name in ("hbt_rxfront.inc", "hbt_rxfront.csv"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / "probes" / name).read_text(), name


def test_probe_list_holds_every_hbt():
    lines = (ROOT / "benches" / "probes" / "hbt_rxfront.csv").read_text().splitlines()
    devices = [line.split(",")[0] for line in lines[2:]]
    assert sum(device.startswith("xdut.xpath.xcore.xlna.xq1_") for device in devices) == 32
    assert {"xdut.xpath.xcore.xmix.xqa", "xdut.xpath.xcore.xmix.xqb", "xdut.xpath.xbuf.xqfp", "xdut.xlo.xq2a"} <= set(devices)
    assert len(devices) == len(set(devices))


def test_fault_patches_apply(tmp_path):
    import shutil

    for patch in sorted((ROOT / "tests" / "faults").glob("*.patch")):
        assert patch.read_text().startswith("Deliberate test bug"), f"{patch.name}: no test-bug header"
        copy = tmp_path / patch.stem
        touched = [line.split()[1][2:] for line in patch.read_text().splitlines() if line.startswith("+++ b/")]
        assert touched, f"{patch.name}: no file to patch"
        for name in touched:
            assert name.split("/")[0] in ("circuits", "scripts", "rtl"), f"{patch.name}: {name}"
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, copy / name)
        result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy,
                                capture_output=True, text=True)
        assert result.returncode == 0, f"{patch.name}: {result.stdout}{result.stderr}"
