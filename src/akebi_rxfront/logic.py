"""Reader of the mode logic testbenches' output."""

import re
from dataclasses import dataclass

SUMMARY = re.compile(r"summary: failures = (\d+), checked = (\d+)")


@dataclass(frozen=True)
class BenchResult:
    failures: int
    checked: int
    failure_lines: tuple


def parse_summary(text, expected_checked, bench="bench"):
    """Failures of one testbench run, from its FAIL lines and its summary line.

    The summary must stand exactly once, must have checked the expected number of
    vectors or states, and must count as many failures as the run printed.
    """
    summaries = [line.strip() for line in text.splitlines() if line.strip().startswith("summary:")]
    if not summaries:
        raise ValueError(f"{bench}: no summary line in its output")
    if len(summaries) > 1:
        raise ValueError(f"{bench}: {len(summaries)} summary lines in its output")

    match = SUMMARY.fullmatch(summaries[0])
    if match is None:
        raise ValueError(f"{bench}: summary line not understood: {summaries[0]!r}")
    failures, checked = int(match.group(1)), int(match.group(2))

    if checked != expected_checked:
        raise ValueError(f"{bench}: checked {checked}, expected {expected_checked}")

    failure_lines = tuple(line.strip() for line in text.splitlines() if line.startswith("FAIL"))
    if len(failure_lines) != failures:
        raise ValueError(f"{bench}: summary counts {failures} failures but {len(failure_lines)} FAIL lines were printed")

    return BenchResult(failures, checked, failure_lines)
