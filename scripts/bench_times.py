#!/usr/bin/env python3
"""Print the time of each bench of the last signoff run, from its run folders.

Every run is one single-threaded ngspice or command process, so the span from its
deck to its last file is taken as its CPU time.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    spec = ROOT / "build" / "signoff" / "rxfront" / "spec"
    if not spec.is_dir():
        sys.exit(f"error: {spec} is missing")
    total = 0.0
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        seconds, count = 0.0, 0
        for run in (p for p in bench.iterdir() if p.is_dir()):
            times = [f.stat().st_mtime for f in run.rglob("*") if f.is_file()]
            if not times:
                sys.exit(f"error: {run} holds no file")
            seconds += max(times) - min(times)
            count += 1
        total += seconds
        print(f"bench {bench.name}: {count} runs, {seconds:.0f} s")
    print(f"all benches: {total:.0f} s of single-thread run time")


if __name__ == "__main__":
    main()
