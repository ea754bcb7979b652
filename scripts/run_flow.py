#!/usr/bin/env python3
"""Run tm_decode through the stock OpenROAD flow and print its routing violations and corner slacks."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from akebi_rxfront import flow_reports  # noqa: E402

DESIGN = "tm_decode"
PLATFORM = "ihp-sg13g2"
CONFIG = ROOT / "flow" / DESIGN / "config.mk"
SDC = ROOT / "flow" / DESIGN / "constraint.sdc"
WORK = ROOT / "build" / "flow"
NUM_CORES = 2

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

TIMING_TCL = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
puts "timing corner {corner} {liberty_name}"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full -digits 4
"""

DRC_TCL = """\
read_db {odb}
drt::check_drc -output_file {report} -marker_name FINAL
set category [[ord::get_db_block] findMarkerCategory FINAL]
if {{$category eq "NULL"}} {{
  error "check_drc left no marker category"
}}
puts "final drc markers [$category getMarkerCount]"
"""


class FlowError(Exception):
    pass


def tail(path, lines=30):
    text = path.read_text(errors="replace").splitlines() if path.is_file() else []
    return "\n".join(text[-lines:])


def flow_home():
    value = os.environ.get("FLOW_HOME")
    if not value:
        raise FlowError("FLOW_HOME is not set (the stock OpenROAD flow's flow/ folder)")
    home = Path(value)
    if not (home / "Makefile").is_file():
        raise FlowError(f"no flow Makefile in FLOW_HOME={home}")
    if not (home / "platforms" / PLATFORM / "config.mk").is_file():
        raise FlowError(f"platform {PLATFORM} is missing from {home / 'platforms'}")
    return home


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} not found on PATH")
    return path


def clean_environment():
    # Keep the caller's make flags and job server out of the flow's make
    return {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def run_flow(home, make):
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    log = WORK / "make.log"
    command = [make, "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={NUM_CORES}", "finish"]
    with log.open("w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=clean_environment())
    if result.returncode != 0:
        raise FlowError(f"the flow failed with exit code {result.returncode}, see {log}:\n{tail(log)}")
    return WORK / "results" / PLATFORM / DESIGN / "base", WORK / "logs" / PLATFORM / DESIGN / "base"


def run_openroad(openroad, script_text, name):
    script = WORK / f"{name}.tcl"
    log = WORK / f"{name}.log"
    script.write_text(script_text)
    with log.open("w") as output:
        result = subprocess.run([openroad, "-exit", "-no_init", "-threads", "1", str(script)],
                                stdout=output, stderr=subprocess.STDOUT, cwd=WORK)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "[ERROR" in text:
        raise FlowError(f"openroad {name} failed (exit code {result.returncode}), see {log}:\n{tail(log)}")
    return text


def required(path):
    if not path.is_file():
        raise FlowError(f"the flow left no {path}")
    return path


def main():
    start = time.monotonic()
    home = flow_home()
    make = tool("make")
    openroad = tool("openroad")
    tool("yosys")
    flow_reports.derates(SDC.read_text())

    results, logs = run_flow(home, make)
    odb = required(results / "6_final.odb")
    spef = required(results / "6_final.spef")
    required(logs / "6_report.log")
    print(f"flow: finished in {time.monotonic() - start:.0f} s, work folder {WORK.relative_to(ROOT)}")

    # Sign-off judges one corner at a time, so each session loads only that corner's Liberty.
    slacks = {}
    for corner, liberty_name in LIBERTY.items():
        liberty = required(home / "platforms" / PLATFORM / "lib" / liberty_name)
        text = run_openroad(openroad, TIMING_TCL.format(odb=odb, liberty=liberty, sdc=SDC, spef=spef,
                                                        corner=corner, liberty_name=liberty_name),
                            f"timing_{corner}")
        setup, hold = flow_reports.worst_slacks(text, corner)
        print(f"flow: {corner} corner, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
        slacks[corner] = min(setup, hold)

    route = flow_reports.route_errors(required(logs / "5_2_route.json").read_text())
    final = flow_reports.drc_markers(run_openroad(openroad, DRC_TCL.format(odb=odb, report=WORK / "final_drc.rpt"),
                                                  "final_drc"))
    print(f"flow: {route} violations after detailed routing, {final} in the final layout")

    print(f"route_violations = {max(route, final)}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ValueError, OSError) as error:
        print(f"run_flow: error: {error}", file=sys.stderr)
        sys.exit(1)
