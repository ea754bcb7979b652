import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from akebi_rxfront.logic import parse_summary

ROOT = Path(__file__).resolve().parent.parent


def test_clean_summary(cases):
    result = parse_summary((cases / "logic_clean.txt").read_text(), 4)
    assert (result.failures, result.checked, result.failure_lines) == (0, 4, ())


def test_summary_with_failures(cases):
    result = parse_summary((cases / "logic_failures.txt").read_text(), 4)
    assert result.failures == 2
    assert result.failure_lines[1] == "FAIL tm 10: mon is x, expected 1"


@pytest.mark.parametrize(
    "name, message",
    [
        ("logic_no_summary.txt", "no summary line"),
        ("logic_garbled_count.txt", "not understood"),
        ("logic_wrong_count.txt", "checked 3, expected 4"),
        ("logic_count_disagrees.txt", "counts 0 failures but 1 FAIL lines"),
        ("logic_two_summaries.txt", "2 summary lines"),
    ],
)
def test_bad_output_fails(cases, name, message):
    with pytest.raises(ValueError, match=message):
        parse_summary((cases / name).read_text(), 4)


def copy_project(destination):
    for name in ("rtl", "benches/logic", "src/akebi_rxfront", "tests/faults"):
        shutil.copytree(ROOT / name, destination / name)
    shutil.copy(ROOT / "benches" / "logic.py", destination / "benches" / "logic.py")
    (destination / "tests" / "cases").mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "tm_decode_vectors.txt", destination / "tests" / "cases")


def run_bench(project, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(project / "run"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(project / "benches" / "logic.py")], cwd=project,
                          capture_output=True, text=True, env=environment)


def test_bench_clean(tmp_path):
    copy_project(tmp_path)
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "failures = 0"


def test_bench_catches_the_planted_fault(tmp_path):
    copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/tm_decode_reserved_as_test.patch"], cwd=tmp_path,
                   check=True, capture_output=True)
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "failures = 1"
    assert "FAIL tm 11: test is 1, expected 0" in result.stdout


def test_bench_fails_on_broken_rtl(tmp_path):
    copy_project(tmp_path)
    rtl = tmp_path / "rtl" / "tm_decode.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "iverilog on tm_decode_tb failed" in result.stderr


def test_bench_fails_on_missing_vectors(tmp_path):
    copy_project(tmp_path)
    (tmp_path / "tests" / "cases" / "tm_decode_vectors.txt").unlink()
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "tm_decode_vectors.txt is missing" in result.stderr


def test_bench_fails_on_a_short_vector_file(tmp_path):
    copy_project(tmp_path)
    vectors = tmp_path / "tests" / "cases" / "tm_decode_vectors.txt"
    vectors.write_text("\n".join(vectors.read_text().splitlines()[:-1]) + "\n")
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "checked 3, expected 4" in result.stderr


def test_bench_fails_without_icarus(tmp_path):
    copy_project(tmp_path)
    result = run_bench(tmp_path, path=str(tmp_path / "empty"))
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
