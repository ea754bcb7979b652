#!/usr/bin/env python3
"""Sweeps of the front end outside CI, recorded in doc/sweeps/ and doc/sweeps.rst."""
import argparse
import csv
import itertools
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/rxfront.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_bcs_hot")
RECORDS = ROOT / "doc" / "sweeps"
REPORT = ROOT / "doc" / "sweeps.rst"
LIMIT_FILES = ("signoff/rxfront.limits.toml", "signoff/rxfront.toml")
# printed figures have five digits
CURVE_TOLERANCE = 0.01


class Run:
    """One signoff sim call: a bench at some corners over the product of its parameters."""

    def __init__(self, bench, corners, at):
        self.bench = bench
        self.corners = corners
        self.at = at

    def command(self, out, cores):
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", ",".join(self.corners), "--samples", "0"]
        for name, values in self.at.items():
            words += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
        return words + ["-j", str(cores), "--out", out]

    def points(self):
        names = list(self.at)
        for corner in self.corners:
            for values in itertools.product(*self.at.values()):
                yield corner, dict(zip(names, values))


class Sweep:
    def __init__(self, name, title, runs, figures, curve=None, curve_column=None, plotted=True):
        self.plotted = plotted
        self.name = name
        self.title = title
        self.runs = runs
        self.figures = figures
        self.curve = curve
        self.curve_column = curve_column

    @property
    def target(self):
        return f"make sweep-{self.name}"

    @property
    def plot(self):
        return f"doc/sweep_{self.name}.png"

    @property
    def parameters(self):
        names = []
        for run in self.runs:
            names += [name for name in run.at if name not in names]
        return names


IIP3_MHZ = (2400, 2420, 2450, 2470, 2490)
RF_MHZ = (2400, 2450, 2500)
LO_DBM = (-10, -8, -6, -4, -2, 0)
TONE_DBM = (-50, -45, -40, -35, -30)
BLOCKER_DBM = (-25, -20, -15, -10, -5, 0)
IBIAS_UA = (80, 90, 110, 120)
V_CE_LIMIT = "vce"

SWEEPS = {
    "iip3": Sweep(
        "iip3", "Cascade IIP3 across the band",
        [Run("twotone", CORNERS, {"frf_mhz": IIP3_MHZ, "lo_dbm": (-10,)}),
         Run("twotone", ("tt",), {"frf_mhz": IIP3_MHZ, "lo_dbm": (0,)})],
        ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "gain_db")),
    "lo": Sweep(
        "lo", "Conversion gain against LO power",
        [Run("conv", CORNERS, {"lo_dbm": LO_DBM})],
        ("gain_db", "compression_db", "vce_max_v")),
    "rf": Sweep(
        "rf", "Conversion gain across the band",
        [Run("conv", CORNERS, {"frf_mhz": RF_MHZ, "lo_dbm": (-10,)})],
        ("gain_db", "compression_db", "vce_max_v")),
    "s11": Sweep(
        "s11", "Input match across the band",
        [Run("s11", CORNERS, {})],
        ("s11_db",), curve="s11_curve.txt", curve_column="s11_at_freq_db"),
    "nf": Sweep(
        "nf", "Noise figure by corner",
        [Run("noise", CORNERS, {"lo_dbm": (-10, 0)})],
        ("nf_dsb_db", "nf_lna_db", "nf_mix_dsb_db", "mix_gain_db")),
    "twotone": Sweep(
        "twotone", "Two-tone output against input level",
        [Run("twotone", ("tt",), {"ptone": TONE_DBM, "lo_dbm": (-10,)})],
        ("fundamental_dbv", "im3_dbv", "iip3_dbm", "gain_db")),
    "blocker": Sweep(
        "blocker", "Blocker level and the absolute maximum RF input",
        [Run("blocker", CORNERS, {"pblk_dbm": BLOCKER_DBM})],
        ("vce_max_v", "vce_after_v", "gain_recovery_db")),
    "ibias": Sweep(
        "ibias", "Conversion gain against the bench current",
        [Run("conv", CORNERS, {"ibias_ua": IBIAS_UA, "lo_dbm": (-10,)})],
        ("gain_db", "compression_db", "vce_max_v")),
    "ibias-tm": Sweep(
        "ibias-tm", "Test mode against the bench current",
        [Run("testmode", CORNERS, {"ibias_ua": IBIAS_UA, "lo_dbm": (-10,)})],
        ("vce_max_v", "error_db"), plotted=False),
}


# signoff's printed lines

def parse_line(line, bench):
    """One point of a signoff sim line: (corner, conditions, figures or None, reason).

    A line reads "BENCH CORNER NAME=VALUE ...: FIGURE=VALUE, ..." for a point that ran,
    or gives the reason in place of the figures for one that failed. Any other line
    of the bench is an error, and so is a figure that is not a number.
    """
    head, separator, rest = line.partition(": ")
    words = head.split()
    if not separator or len(words) < 2 or words[0] != bench:
        raise ValueError(f"not a line of bench {bench}: {line!r}")
    corner = words[1]
    conditions = {}
    for word in words[2:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise ValueError(f"condition {word!r} in {line!r}")
        conditions[name] = float(value)
    items = rest.split(", ")
    if not all(re.fullmatch(r"[A-Za-z_]\w*=\S+", item) for item in items):
        return corner, conditions, None, rest.split("; see ")[0].strip()
    figures = {}
    for item in items:
        name, _, value = item.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"figure {item!r} is not a number in {line!r}") from None
    return corner, conditions, figures, ""


def read_points(text, bench):
    """Every point line of one signoff sim output, keyed by (corner, conditions)."""
    points = {}
    for line in text.splitlines():
        words = line.partition(": ")[0].split()
        if len(words) < 2 or words[0] != bench or words[1] not in CORNERS or words[-1] == "mismatch":
            continue
        corner, conditions, figures, reason = parse_line(line, bench)
        key = (corner, tuple(sorted(conditions.items())))
        if key in points:
            raise ValueError(f"point printed twice: {line!r}")
        points[key] = (figures, reason)
    return points


def point_result(printed, corner, conditions, names, exit_code):
    """Figures and reason of one expected point; a point that printed nothing has failed."""
    key = (corner, tuple(sorted((name, float(value)) for name, value in conditions.items())))
    figures, reason = printed.get(key, (None, f"no line for this point (signoff sim exited {exit_code})"))
    if figures is not None:
        missing = [name for name in names if name not in figures]
        if missing:
            return None, f"not printed: {', '.join(missing)}"
    return figures, reason


def run_folder(out, bench, corner, conditions):
    suffix = "".join(f"_{name}_{float(value)}" for name, value in sorted(conditions.items()))
    return ROOT / out / "spec" / bench / f"{corner}{suffix}"


def read_curve(path):
    """Frequency (MHz) and value columns of a wrdata file with a header line."""
    if not path.is_file():
        raise ValueError(f"{path.name} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or len(lines[0]) != 2:
        raise ValueError(f"{path.name}: no header and data")
    rows = []
    for fields in lines[1:]:
        if len(fields) != 2:
            raise ValueError(f"{path.name}: {len(fields)} columns in a data line")
        rows.append((float(fields[0]) / 1e6, float(fields[1])))
    return rows


# running

def commit():
    """The commit that runs, refused where the tree outside doc/ differs from it."""
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout
    if state.strip():
        sys.exit("error: the tree has uncommitted changes outside doc/; commit them so the record names its run")
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()


def sweep_rows(sweep, cores):
    rows = []
    commands = []
    for index, run in enumerate(sweep.runs):
        out = f"build/sweeps/{sweep.name}_{index}"
        command = run.command(out, cores)
        commands.append(" ".join(command[:-4]))
        start = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(f"{' '.join(command)}: exit {done.returncode} after {time.monotonic() - start:.0f} s", flush=True)
        (ROOT / out).mkdir(parents=True, exist_ok=True)
        (ROOT / out / "sweep.log").write_text(done.stdout + done.stderr)
        try:
            printed = read_points(done.stdout, run.bench)
        except ValueError as error:
            sys.exit(f"error: {sweep.name}: {error}")
        for corner, conditions in run.points():
            figures, reason = point_result(printed, corner, conditions, sweep.figures, done.returncode)
            row = {"corner": corner, **{name: f"{value:g}" for name, value in conditions.items()}}
            if sweep.curve and figures is not None:
                try:
                    curve = read_curve(run_folder(out, run.bench, corner, conditions) / sweep.curve)
                except ValueError as error:
                    figures, reason = None, str(error)
                else:
                    peak = max(value for _, value in curve)
                    if abs(peak - figures[sweep.figures[0]]) > CURVE_TOLERANCE:
                        figures, reason = None, f"curve peaks at {peak:.3f}, not at the printed {sweep.figures[0]}"
            if figures is None:
                rows.append({**row, "status": "failed", "reason": reason})
            elif sweep.curve:
                for freq_mhz, value in curve:
                    rows.append({**row, "freq_mhz": f"{freq_mhz:g}", sweep.curve_column: f"{value:.4f}",
                                 **{name: f"{figures[name]:g}" for name in sweep.figures},
                                 "status": "ok", "reason": ""})
            else:
                rows.append({**row, **{name: f"{figures[name]:g}" for name in sweep.figures},
                             "status": "ok", "reason": ""})
    return rows, commands


def columns(sweep):
    extra = ["freq_mhz", sweep.curve_column] if sweep.curve else []
    return ["corner", *sweep.parameters, *extra, *sweep.figures, "status", "reason"]


def write_record(sweep, rows, commands, revision):
    RECORDS.mkdir(parents=True, exist_ok=True)
    path = RECORDS / f"{sweep.name}.csv"
    with path.open("w", newline="") as stream:
        stream.write(f"# Generated by scripts/sweeps.py ({sweep.target}) at commit {revision}; do not edit.\n")
        for command in commands:
            stream.write(f"# {command}\n")
        writer = csv.DictWriter(stream, columns(sweep), restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return path


# records

def limit(name, bound):
    """A row's min or max from the limits file or the configuration."""
    for path in LIMIT_FILES:
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if row["name"] == name:
                if bound not in row:
                    raise ValueError(f"{path}: row {name} has no {bound}")
                return float(row[bound])
    raise ValueError(f"no row {name} in {', '.join(LIMIT_FILES)}")


def third_order_intercept(p_in_dbm, fundamental_dbv, im3_dbv):
    """Input and output third-order intercept from one two-tone point.

    The fundamental rises 1 dB/dB and IM3 3 dB/dB, so they meet (fundamental - IM3)/2
    above the input level. Returns (IIP3 in dBm, OIP3 in the output's unit).
    """
    gap = fundamental_dbv - im3_dbv
    if gap <= 0:
        raise ValueError(f"IM3 ({im3_dbv} dBV) is not below the fundamental ({fundamental_dbv} dBV)")
    iip3 = p_in_dbm + gap / 2
    return iip3, fundamental_dbv + gap / 2


def read_record(path):
    """Commit, commands and rows of a sweep record."""
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    lines = path.read_text().splitlines()
    match = re.fullmatch(r"# Generated by scripts/sweeps\.py \(make sweep-[\w-]+\) at commit (\w+); do not edit\.",
                         lines[0] if lines else "")
    if not match:
        raise ValueError(f"{path}: first line is not the generator's")
    commands = []
    body = 1
    while body < len(lines) and lines[body].startswith("# "):
        commands.append(lines[body][2:])
        body += 1
    rows = list(csv.DictReader(lines[body:]))
    if not commands or not rows:
        raise ValueError(f"{path}: no command or no rows")
    for number, row in enumerate(rows, start=body + 2):
        if None in row or None in row.values() or row.get("status") not in ("ok", "failed"):
            raise ValueError(f"{path}:{number}: garbled row")
    return match.group(1), commands, rows


def number(row, name):
    return float(row[name])


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *[line(row) for row in rows], rule, ""]


def pivot(rows, figure, column, row_key=lambda row: row["corner"], digits=2):
    """Table of figure with one line per row_key and one column per value of column."""
    keys = list(dict.fromkeys(row_key(row) for row in rows))
    values = sorted({float(row[column]) for row in rows if row[column]})
    cells = {}
    for row in rows:
        if not row[column]:
            cells.update({(row_key(row), value): "failed" for value in values})
            continue
        cell = f"{number(row, figure):.{digits}f}" if row["status"] == "ok" else "failed"
        cells[(row_key(row), float(row[column]))] = cell
    body = [[key, *[cells.get((key, value), "") for value in values]] for key in keys]
    return [f"{value:g}" for value in values], body


def failures(rows, parameters):
    lines = []
    for row in rows:
        if row["status"] == "failed":
            where = " ".join([row["corner"], *[f"{name}={row[name]}" for name in parameters if row.get(name)]])
            lines.append(f"- {where}: {row['reason']}")
    if lines:
        return ["These points failed and have no figure:", "", *lines, ""]
    return []


def extreme(rows, figure, worst_is_low):
    done = [row for row in rows if row["status"] == "ok"]
    if not done:
        return None, None
    ordered = sorted(done, key=lambda row: number(row, figure))
    return (ordered[0], ordered[-1]) if worst_is_low else (ordered[-1], ordered[0])


def where(row, parameters):
    words = [row["corner"]]
    for name in dict.fromkeys(parameters):
        if row.get(name):
            words.append({"frf_mhz": f"{row[name]} MHz", "lo_dbm": f"LO {row[name]} dBm",
                          "pblk_dbm": f"blocker {row[name]} dBm", "ibias_ua": f"IBIAS {row[name]} uA",
                          "ptone": f"{row[name]} dBm a tone", "freq_mhz": f"{row[name]} MHz"}[name])
    return ", ".join(words)


def section_iip3(rows):
    lines = []
    for lo_dbm in sorted({row["lo_dbm"] for row in rows}, key=float, reverse=False):
        part = [row for row in rows if row["lo_dbm"] == lo_dbm]
        header, body = pivot(part, "iip3_dbm", "frf_mhz")
        lines += [f"IIP3 in dBm at LO {lo_dbm} dBm, by lower tone frequency in MHz:", "",
                  *rst_table(["corner", *header], body)]
    worst, best = extreme(rows, "iip3_dbm", worst_is_low=True)
    if worst:
        lines += [f"IIP3 is lowest at {where(worst, ['frf_mhz', 'lo_dbm'])} ({number(worst, 'iip3_dbm'):.2f} dBm) "
                  f"and highest at {where(best, ['frf_mhz', 'lo_dbm'])} ({number(best, 'iip3_dbm'):.2f} dBm), "
                  f"against a limit of at least {limit('iip3_transistors', 'min'):g} dBm.", ""]
    return lines


def section_gain(rows, column, label, span):
    header, body = pivot(rows, "gain_db", column)
    lines = [f"Conversion gain in dB, by {label}:", "", *rst_table(["corner", *header], body)]
    worst, best = extreme(rows, "gain_db", worst_is_low=True)
    if worst:
        spans = []
        for corner in CORNERS:
            gains = [number(row, "gain_db") for row in rows if row["corner"] == corner and row["status"] == "ok"]
            if gains:
                spans.append(max(gains) - min(gains))
        lines += [f"Gain is lowest at {where(worst, [column, 'lo_dbm'])} ({number(worst, 'gain_db'):.2f} dB) and "
                  f"highest at {where(best, [column, 'lo_dbm'])} ({number(best, 'gain_db'):.2f} dB), against a limit "
                  f"of at least {limit('gain', 'min'):g} dB. At any one corner it moves by at most {max(spans):.3f} dB over {span}.", ""]
        compression = max(number(row, "compression_db") for row in rows if row["status"] == "ok")
        vce = max(number(row, "vce_max_v") for row in rows if row["status"] == "ok")
        lines += [f"Over these points the compression at -26 dBm is at most {compression:.3f} dB and the largest "
                  f"V_CE is {vce:.3f} V, against limits of {limit('compression', 'max'):g} dB and "
                  f"{limit('vce', 'max'):g} V.", ""]
    return lines


def section_s11(rows):
    done = [row for row in rows if row["status"] == "ok"]
    header, body = pivot(rows, "s11_at_freq_db", "freq_mhz", digits=1)
    keep = [index for index, value in enumerate(header) if float(value) % 20 == 0 or float(value) == 2450]
    header = [header[index] for index in keep]
    body = [[line[0], *[line[1 + index] for index in keep]] for line in body]
    lines = ["S11 in dB, by frequency in MHz (21 points from 2400 to 2500 MHz are recorded in "
             "doc/sweeps/s11.csv, seven are shown):", "", *rst_table(["corner", *header], body)]
    if done:
        worst, best = extreme(done, "s11_at_freq_db", worst_is_low=False)
        lines += [f"The match is worst at {where(worst, ['freq_mhz'])} ({number(worst, 's11_at_freq_db'):.1f} dB) and best "
                  f"at {where(best, ['freq_mhz'])} ({number(best, 's11_at_freq_db'):.1f} dB), against a limit of at most "
                  f"{limit('s11', 'max'):g} dB and a stretch of {limit('s11_stretch', 'max'):g} dB at typical.", ""]
    return lines


def section_nf(rows):
    header, body = pivot(rows, "nf_dsb_db", "lo_dbm")
    lines = ["DSB noise figure in dB, by LO power in dBm:", "", *rst_table(["corner", *header], body)]
    worst, best = extreme(rows, "nf_dsb_db", worst_is_low=False)
    if worst:
        lines += [f"The noise figure is highest at {where(worst, ['lo_dbm'])} ({number(worst, 'nf_dsb_db'):.2f} dB) "
                  f"and lowest at {where(best, ['lo_dbm'])} ({number(best, 'nf_dsb_db'):.2f} dB), against a limit "
                  f"of at most {limit('nf', 'max'):g} dB and a stretch of {limit('nf_stretch', 'max'):g} dB at typical.", ""]
    return lines


def section_twotone(rows):
    body = []
    for row in rows:
        if row["status"] == "ok":
            body.append([row["ptone"], f"{number(row, 'fundamental_dbv'):.2f}", f"{number(row, 'im3_dbv'):.2f}",
                         f"{number(row, 'iip3_dbm'):.2f}"])
        else:
            body.append([row["ptone"], "failed", "failed", "failed"])
    lines = ["Output tone and IM3 at tt and LO -10 dBm, in dBV (peak, differential at the IF load):", "",
             *rst_table(["dBm a tone", "fundamental", "IM3", "IIP3 (dBm)"], body)]
    done = {number(row, "ptone"): row for row in rows if row["status"] == "ok"}
    slopes = []
    levels = sorted(done)
    for low, high in zip(levels[::2], levels[2::2]):
        step = high - low
        im3 = (number(done[high], "im3_dbv") - number(done[low], "im3_dbv")) / step
        fundamental = (number(done[high], "fundamental_dbv") - number(done[low], "fundamental_dbv")) / step
        slopes.append(f"{fundamental:.2f} and {im3:.2f} dB/dB from {low:g} to {high:g} dBm")
    if slopes:
        lines += ["The fundamental and IM3 rise " + ", and ".join(slopes) + " a tone.", ""]
    if -40 in done:
        anchor = done[-40]
        iip3, _ = third_order_intercept(-40, number(anchor, "fundamental_dbv"), number(anchor, "im3_dbv"))
        lines += [f"Extrapolated from -40 dBm, the fundamental and the larger IM3 product meet at {iip3:.2f} dBm "
                  f"a tone, and the bench's IIP3 there (the worse of the two sides) is "
                  f"{number(anchor, 'iip3_dbm'):.2f} dBm.", ""]
    return lines


def first_crossing(levels, values, bound):
    """Input level at which a rising figure first reaches bound, by linear interpolation.

    Returns None when no point reaches it. A first point already at or over the bound
    is an error, because the crossing then lies below the sweep.
    """
    points = sorted(zip((float(level) for level in levels), (float(value) for value in values)))
    if not points:
        raise ValueError("no points to search")
    if points[0][1] >= bound:
        raise ValueError(f"already {points[0][1]:g} at the lowest level {points[0][0]:g}, over {bound:g}")
    for (low, below), (high, above) in zip(points, points[1:]):
        if above >= bound:
            return low + (high - low) * (bound - below) / (above - below)
    return None


def section_blocker(rows):
    bound = limit(V_CE_LIMIT, "max")
    header, body = pivot(rows, "vce_max_v", "pblk_dbm", digits=3)
    lines = ["Largest V_CE of any HBT in V, during and after the blocker, by blocker level in dBm:", "",
             *rst_table(["corner", *header], body)]
    header, body = pivot(rows, "gain_recovery_db", "pblk_dbm", digits=3)
    lines += ["Gain 100 ns after the blocker against its steady value, absolute difference in dB:", "",
              *rst_table(["corner", *header], body)]
    crossings = []
    for corner in CORNERS:
        part = [row for row in rows if row["corner"] == corner]
        if not part:
            continue
        if any(row["status"] != "ok" for row in part):
            crossings.append((corner, None, "not found, points failed"))
            continue
        try:
            level = first_crossing([row["pblk_dbm"] for row in part], [row["vce_max_v"] for row in part], bound)
        except ValueError as error:
            crossings.append((corner, None, f"below the sweep: {error}"))
            continue
        crossings.append((corner, level, "above the sweep" if level is None else f"{level:.1f}"))
    lines += [f"Blocker level at which the first HBT reaches {bound:g} V, interpolated between points, in dBm:", "",
              *rst_table(["corner", "level"], [[corner, text] for corner, _, text in crossings])]
    if crossings and all(level is not None for _, level, _ in crossings):
        corner, level, _ = min(crossings, key=lambda crossing: crossing[1])
        lines += [f"The absolute maximum RF input is therefore {level:.1f} dBm, set at {corner}.", ""]
    else:
        lines += ["The absolute maximum RF input is not stated from this record, because some corner has no "
                  "crossing inside the sweep.", ""]
    return lines


def section_ibias(rows):
    header, body = pivot(rows, "gain_db", "ibias_ua")
    lines = ["Conversion gain in dB at LO -10 dBm, by bench current in uA:", "", *rst_table(["corner", *header], body)]
    header, body = pivot(rows, "vce_max_v", "ibias_ua", digits=3)
    lines += ["Largest V_CE in V, normal mode at -26 dBm, by bench current in uA:", "",
              *rst_table(["corner", *header], body)]
    worst, _ = extreme(rows, "gain_db", worst_is_low=True)
    if worst:
        lines += [f"Gain is lowest at {where(worst, ['ibias_ua'])} ({number(worst, 'gain_db'):.2f} dB), against "
                  f"a limit of at least {limit('gain', 'min'):g} dB.", ""]
    return lines


def section_ibias_testmode(rows):
    header, body = pivot(rows, "vce_max_v", "ibias_ua", digits=3)
    lines = ["Largest V_CE in V in TM=01, by bench current in uA:", "", *rst_table(["corner", *header], body)]
    header, body = pivot(rows, "error_db", "ibias_ua", digits=3)
    lines += ["Test-mode prediction error in dB (constants frozen at 100 uA), by bench current in uA:", "",
              *rst_table(["corner", *header], body)]
    return lines


SECTIONS = {
    "blocker": section_blocker,
    "ibias": section_ibias,
    "ibias-tm": section_ibias_testmode,
    "iip3": section_iip3,
    "lo": lambda rows: section_gain(rows, "lo_dbm", "LO power in dBm", "the LO range"),
    "rf": lambda rows: section_gain(rows, "frf_mhz", "RF frequency in MHz", "the band"),
    "s11": section_s11,
    "nf": section_nf,
    "twotone": section_twotone,
}

NOTES = {
    "iip3": "The two tones are 10 MHz apart at -40 dBm each, with the lower one at the frequency shown, so "
            "both lie within 2.4 to 2.5 GHz. The LO stays at 2.2 GHz, so the IF tones move across 200 to 300 MHz. "
            "The 100 ns FFT window holds whole periods of every tone on the 10 MHz grid.",
    "lo": "The conv bench reads the gain at 2.45 GHz and -46 dBm, and the compression against -26 dBm.",
    "rf": "The conv bench reads its IF tone over a 20 ns window, which holds whole periods only on a "
          "50 MHz grid, so the band is covered at 2.40, 2.45 and 2.50 GHz (IF 200, 250 and 300 MHz).",
    "s11": "The curve is the s11 bench's AC analysis, 21 points from 2.4 to 2.5 GHz with the LO at -10 dBm.",
    "nf": "The figure is the noise bench's swept-DC-LO estimate at 2.45 GHz.",
    "blocker": "The blocker bench holds a CW tone at 2.45 GHz at the level shown for 30 ns, then returns "
               "to -46 dBm, with the LO at -10 dBm. V_CE is read over the whole run, during and after the tone.",
    "ibias": "The conv bench with the bench current at 80, 90, 110 and 120 uA in place of 100 uA.",
    "ibias-tm": "The testmode bench with the bench current at 80, 90, 110 and 120 uA in place of 100 uA.",
    "twotone": "The twotone bench runs its tones at 2.45 and 2.46 GHz here. The plot extrapolates the fundamental at 1 dB/dB and "
               "IM3 at 3 dB/dB from the -40 dBm point, which is where the IIP3 row is read.",
}


def write_report():
    lines = [
        ".. Generated by scripts/sweeps.py from doc/sweeps/*.csv; do not edit.",
        "",
        "Sweeps",
        "======",
        "",
        "These sweeps run outside CI, each from its own make target, and scripts/sweeps.py writes",
        "this page from their records in doc/sweeps/. Every point is a ``signoff sim`` run of",
        f"{CONFIG} with the core extracted from its layout (the limiter, IF buffer, test mode and",
        "inductors are schematics), at the configuration's corners: tt, ss_cold, ss_hot, ff_cold,",
        "ff_hot and the project's own ss_bcs_hot. A point that failed stays in its record with the",
        "reason. ``make plots`` draws the figure named in each section from the same records.",
        "",
    ]
    for name, sweep in SWEEPS.items():
        path = RECORDS / f"{name}.csv"
        lines += [sweep.title, "-" * len(sweep.title), ""]
        if not path.is_file():
            lines += [f"Not run yet ({sweep.target}).", ""]
            continue
        revision, commands, rows = read_record(path)
        lines += [f"Run with ``{sweep.target}`` at commit {revision}, netlist extracted core::", ""]
        lines += [f"    {command}" for command in commands] + [""]
        lines += [NOTES[name], f"The plot is {sweep.plot}." if sweep.plotted else "", ""]
        lines += SECTIONS[name](rows)
        lines += failures(rows, sweep.parameters)
    REPORT.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweeps", nargs="*", help=f"sweeps to run, of {', '.join(SWEEPS)}; none rewrites the report")
    parser.add_argument("-j", "--cores", type=int, default=3, help="cores for each signoff sim")
    args = parser.parse_args()
    unknown = [name for name in args.sweeps if name not in SWEEPS]
    if unknown:
        parser.error(f"no sweep {', '.join(unknown)}")
    failed = 0
    if args.sweeps:
        revision = commit()
        for name in args.sweeps:
            rows, commands = sweep_rows(SWEEPS[name], args.cores)
            print(f"wrote {write_record(SWEEPS[name], rows, commands, revision).relative_to(ROOT)}", flush=True)
            failed += sum(row["status"] == "failed" for row in rows)
    write_report()
    if failed:
        sys.exit(f"error: {failed} points failed, listed in {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
