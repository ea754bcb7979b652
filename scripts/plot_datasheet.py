#!/usr/bin/env python3
"""Datasheet plots in doc/ from the sweep records in doc/sweeps/ (make plots)."""
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sweeps import CORNERS, RECORDS, SWEEPS, read_record, third_order_intercept  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMIT_FILES = ("signoff/rxfront.limits.toml", "signoff/rxfront.toml")
EXTRAPOLATE_FROM_DBM = -40
STYLE = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green",
         "ff_hot": "tab:orange", "ss_bcs_hot": "tab:purple"}


def limit(name, bound):
    """A row's min or max from the limits file or the configuration."""
    for path in LIMIT_FILES:
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            if row["name"] == name:
                if bound not in row:
                    raise ValueError(f"{path}: row {name} has no {bound}")
                return float(row[bound])
    raise ValueError(f"no row {name} in {', '.join(LIMIT_FILES)}")


def record(name):
    revision, commands, rows = read_record(RECORDS / f"{name}.csv")
    return revision, rows


def done(rows):
    return [row for row in rows if row["status"] == "ok"]


def new_axes():
    figure, axes = plt.subplots(figsize=(7.2, 4.2), dpi=90)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def finish(figure, axes, title, target, revision, rows, path):
    failed = len(rows) - len(done(rows))
    note = f", {failed} failed points (doc/sweeps.rst)" if failed else ""
    axes.set_title(f"{title}\nextracted core, make {target} at commit {revision}{note}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1), frameon=False)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def corner_curves(axes, rows, x_name, y_name, select=lambda row: True):
    for corner in CORNERS:
        points = sorted((float(row[x_name]), float(row[y_name])) for row in done(rows)
                        if row["corner"] == corner and select(row))
        if points:
            xs, ys = zip(*points)
            axes.plot(xs, ys, "o-", color=STYLE[corner], markersize=3, linewidth=1, label=corner)


def plot_s11():
    revision, rows = record("s11")
    figure, axes = new_axes()
    corner_curves(axes, rows, "freq_mhz", "s11_at_freq_db")
    axes.axhline(limit("s11", "max"), color="r", linewidth=1, label="limit")
    axes.axhline(limit("s11_stretch", "max"), color="r", linestyle="--", linewidth=1, label="stretch at tt")
    axes.set_xlabel("RF frequency (MHz)")
    axes.set_ylabel("S11 (dB)")
    finish(figure, axes, "S11 at RFIN, LO -10 dBm", "sweep-s11", revision, rows, ROOT / SWEEPS["s11"].plot)


def plot_gain(name, x_name, x_label, title):
    revision, rows = record(name)
    figure, axes = new_axes()
    corner_curves(axes, rows, x_name, "gain_db")
    axes.axhline(limit("gain", "min"), color="r", linewidth=1, label="limit")
    axes.set_xlabel(x_label)
    axes.set_ylabel("conversion gain (dB)")
    finish(figure, axes, title, f"sweep-{name}", revision, rows, ROOT / SWEEPS[name].plot)


def plot_iip3():
    revision, rows = record("iip3")
    figure, axes = new_axes()
    corner_curves(axes, rows, "frf_mhz", "iip3_dbm", lambda row: float(row["lo_dbm"]) == -10)
    points = sorted((float(row["frf_mhz"]), float(row["iip3_dbm"])) for row in done(rows)
                    if row["corner"] == "tt" and float(row["lo_dbm"]) == 0)
    if points:
        xs, ys = zip(*points)
        axes.plot(xs, ys, "s--", color="0.5", markersize=3, linewidth=1, label="tt, LO 0 dBm")
    axes.axhline(limit("iip3_transistors", "min"), color="r", linewidth=1, label="limit")
    axes.set_xlabel("lower tone frequency (MHz), upper tone 10 MHz above")
    axes.set_ylabel("cascade IIP3 (dBm)")
    finish(figure, axes, "Cascade IIP3, -40 dBm a tone, LO -10 dBm", "sweep-iip3", revision, rows,
           ROOT / SWEEPS["iip3"].plot)


def plot_twotone():
    revision, rows = record("twotone")
    points = sorted((float(row["ptone"]), float(row["fundamental_dbv"]), float(row["im3_dbv"])) for row in done(rows))
    anchor = [point for point in points if point[0] == EXTRAPOLATE_FROM_DBM]
    if not anchor:
        raise ValueError(f"no two-tone point at {EXTRAPOLATE_FROM_DBM} dBm to extrapolate from")
    p_in, fundamental, im3 = anchor[0]
    iip3, oip3 = third_order_intercept(p_in, fundamental, im3)

    figure, axes = new_axes()
    levels, fundamentals, im3s = zip(*points)
    axes.plot(levels, fundamentals, "o", color="tab:blue", label="fundamental")
    axes.plot(levels, im3s, "s", color="tab:red", label="IM3")
    span = [min(levels), iip3 + 3]
    axes.plot(span, [fundamental + x - p_in for x in span], "-", color="tab:blue", linewidth=0.8,
              label=f"1 dB/dB from {p_in:g} dBm")
    axes.plot(span, [im3 + 3 * (x - p_in) for x in span], "-", color="tab:red", linewidth=0.8,
              label=f"3 dB/dB from {p_in:g} dBm")
    axes.plot([iip3], [oip3], "k+", markersize=10)
    axes.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, oip3), textcoords="offset points", xytext=(-70, 6), fontsize=8)
    axes.set_ylim(min(im3s) - 10, oip3 + 10)
    axes.set_xlabel("input level (dBm a tone)")
    axes.set_ylabel("IF output (dBV, peak differential)")
    finish(figure, axes, "Two tones at 2.45 and 2.46 GHz, tt, LO -10 dBm", "sweep-twotone", revision, rows,
           ROOT / SWEEPS["twotone"].plot)


def plot_nf():
    revision, rows = record("nf")
    figure, axes = new_axes()
    for lo_dbm, marker, offset in (("-10", "o", -0.1), ("0", "s", 0.1)):
        points = [(CORNERS.index(row["corner"]) + offset, float(row["nf_dsb_db"])) for row in done(rows)
                  if row["lo_dbm"] == lo_dbm]
        if points:
            xs, ys = zip(*points)
            axes.plot(xs, ys, marker, linestyle="none", label=f"LO {lo_dbm} dBm")
    axes.axhline(limit("nf", "max"), color="r", linewidth=1, label="limit")
    axes.axhline(limit("nf_stretch", "max"), color="r", linestyle="--", linewidth=1, label="stretch at tt")
    axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=8)
    axes.set_ylim(0, limit("nf", "max") + 1)
    axes.set_xlabel("corner")
    axes.set_ylabel("DSB noise figure (dB)")
    finish(figure, axes, "DSB noise figure at 2.45 GHz, swept-DC-LO estimate", "sweep-nf", revision, rows,
           ROOT / SWEEPS["nf"].plot)


def main():
    plots = [
        plot_s11,
        lambda: plot_gain("rf", "frf_mhz", "RF frequency (MHz), LO 2.2 GHz",
                          "Conversion gain across the band, -46 dBm, LO -10 dBm"),
        lambda: plot_gain("lo", "lo_dbm", "LO power (dBm)", "Conversion gain against LO power, 2.45 GHz, -46 dBm"),
        plot_iip3,
        plot_twotone,
        plot_nf,
    ]
    errors = []
    for plot in plots:
        try:
            plot()
        except ValueError as error:
            errors.append(str(error))
    if errors:
        sys.exit("error: " + "\nerror: ".join(errors))


if __name__ == "__main__":
    main()
