#!/usr/bin/env python3
"""Check the 3 dB/dB slope of the IM3 products over a 10 dB step of the two-tone level.

Run outside CI (`make twotone-slope`); it prints one line for each corner and LO level.
"""
import pathlib
import subprocess
import sys

from sweeps import read_points

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/rxfront.toml"
LEVELS = (-50, -40)
CORNERS = ("tt", "ff_cold")


def figures(corner):
    """im3_dbv and fundamental_dbv for each (lo_dbm, ptone) of one run."""
    at = "ptone=" + ",".join(str(level) for level in LEVELS)
    done = subprocess.run(["signoff", "sim", CONFIG, "twotone", "--corner", corner, "--at", at],
                          cwd=ROOT, capture_output=True, text=True)
    result = {}
    for (_, conditions), (numbers, reason) in read_points(done.stdout, "twotone").items():
        conditions = dict(conditions)
        if numbers is None:
            sys.exit(f"error: twotone at {corner} {conditions} failed: {reason}")
        key = (conditions["lo_dbm"], conditions["ptone"])
        result[key] = {name: numbers[name] for name in ("im3_dbv", "fundamental_dbv", "iip3_dbm")}
    if done.returncode != 0 or len(result) != 2 * len(LEVELS):
        sys.exit(f"error: twotone at {corner} gave {len(result)} of {2 * len(LEVELS)} runs\n{done.stdout}{done.stderr}")
    return result


def main():
    step = LEVELS[1] - LEVELS[0]
    for corner in CORNERS:
        result = figures(corner)
        for lo_dbm in sorted({key[0] for key in result}):
            low, high = result[(lo_dbm, LEVELS[0])], result[(lo_dbm, LEVELS[1])]
            im3_slope = (high["im3_dbv"] - low["im3_dbv"]) / step
            fundamental_slope = (high["fundamental_dbv"] - low["fundamental_dbv"]) / step
            print(f"{corner} lo_dbm={lo_dbm:g}: IM3 slope {im3_slope:.3f} dB/dB, fundamental {fundamental_slope:.3f} dB/dB, "
                  f"IIP3 {low['iip3_dbm']:.2f} dBm at {LEVELS[0]} dBm and {high['iip3_dbm']:.2f} dBm at {LEVELS[1]} dBm")


if __name__ == "__main__":
    main()
