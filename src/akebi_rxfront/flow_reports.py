"""Figures read from the stock OpenROAD flow's reports and our own timing sessions."""

import json
import math
import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

DERATE_EARLY_MAX = 0.95
DERATE_LATE_MIN = 1.05


def _single(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise ValueError(f"no {what} in the report")
    if len(matches) > 1:
        raise ValueError(f"{len(matches)} lines of {what} in the report, expected one")
    return matches[0]


def _number(value, what):
    try:
        number = float(value)
    except ValueError:
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{what} is not finite: {value!r}")
    return number


def worst_slacks(text, corner):
    """Setup and hold worst slack in ns from one corner's timing log.

    The log must name exactly that corner, because a slow log read as the fast
    one would pass a hold miss unnoticed.
    """
    named = _single(r"^timing corner (\S+)", text, "timing corner line")
    if named != corner:
        raise ValueError(f"the timing log is for corner {named}, not {corner}")
    setup = _single(r"^worst slack max (\S+)\s*$", text, "setup worst slack")
    hold = _single(r"^worst slack min (\S+)\s*$", text, "hold worst slack")
    return _number(setup, "setup slack"), _number(hold, "hold slack")


def corner_slack(text, corner):
    return min(worst_slacks(text, corner))


def drc_markers(text):
    """Violations found by the detailed router's checker on the final layout."""
    value = _single(r"^final drc markers (\S+)\s*$", text, "final drc marker count")
    if not value.isdigit():
        raise ValueError(f"final drc marker count is not a count: {value!r}")
    return int(value)


def route_errors(text):
    """Violations left after the detailed router's last iteration, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"route metrics are not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ValueError(f"no {key} in the route metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{key} is not a count: {value!r}")
    return value


def derates(sdc_text):
    """Early and late timing derates set in an SDC, which must hold 5% each way."""
    factors = {}
    for kind in ("early", "late"):
        value = _single(rf"^\s*set_timing_derate\s+-{kind}\s+({NUMBER})\s*$", sdc_text, f"-{kind} derate")
        factors[kind] = _number(value, f"-{kind} derate")
    if factors["early"] > DERATE_EARLY_MAX:
        raise ValueError(f"early derate {factors['early']} is above {DERATE_EARLY_MAX}")
    if factors["late"] < DERATE_LATE_MIN:
        raise ValueError(f"late derate {factors['late']} is below {DERATE_LATE_MIN}")
    return factors["early"], factors["late"]
