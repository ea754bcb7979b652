#!/usr/bin/env python3
"""Synthesise rtl/tm_decode.sv onto the SG13G2 standard cells and write circuits/tm_decode.sp."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
TOP = "tm_decode"
SOURCE = REPO / "rtl" / "tm_decode.sv"
OUTPUT = REPO / "circuits" / "tm_decode.sp"

# Subcircuit pins in order, with the RTL bit behind each signal pin
SIGNAL_PINS = [("TM0", "tm", 0), ("TM1", "tm", 1), ("TEST", "test", 0), ("MON", "mon", 0)]
SUPPLY_PIN = "VDDD"
GROUND_PIN = "GND"
CELL_SUPPLIES = {"VDD": SUPPLY_PIN, "VSS": GROUND_PIN}


def fail(message):
    print(f"gen_tm_decode: error: {message}", file=sys.stderr)
    sys.exit(1)


def stdcell_dir():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not path.is_dir():
        fail(f"standard cell directory not found: {path} (check PDK_ROOT)")
    return path


def typical_liberty(cell_dir):
    preferred = cell_dir / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    if preferred.is_file():
        return preferred
    candidates = sorted((cell_dir / "lib").glob("sg13g2_stdcell_typ_1p20V*.lib"))
    if not candidates:
        fail(f"no typical 1.20 V Liberty file in {cell_dir / 'lib'}")
    return candidates[0]


def spice_ports(spice_file):
    """Port order of every subcircuit in the kit SPICE file, continuation lines included."""
    ports = {}
    lines = spice_file.read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            fields = line.split()[1:]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                fields += lines[index][1:].split()
            name = fields[0]
            ports[name] = [field for field in fields[1:] if "=" not in field]
        index += 1
    return ports


def liberty_cells(liberty_file):
    return set(re.findall(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', liberty_file.read_text(), re.M))


def run_yosys(liberty, avoid, verilog_out, json_out):
    yosys = shutil.which("yosys")
    if yosys is None:
        fail("yosys not found on PATH")

    dont_use = " ".join(f"-dont_use {cell}" for cell in sorted(avoid))
    script = "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {SOURCE}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap {dont_use} -liberty {liberty}",
        f"abc {dont_use} -liberty {liberty}",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean -purge",
        "insbuf -buf sg13g2_buf_1 A X",
        "rename -enumerate -pattern U% t:*",
        "check -assert",
        "stat",
        f"write_verilog -noattr -noexpr {verilog_out}",
        f"write_json {json_out}",
    ])

    # abc writes its scratch files under TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:])
        sys.stderr.write(result.stderr[-4000:])
        fail(f"yosys failed with exit code {result.returncode}")


def convert(json_file, kit_ports, stdcell_spice):
    design = json.loads(json_file.read_text())
    module = design["modules"].get(TOP)
    if module is None:
        fail(f"module {TOP} missing from the Yosys netlist")

    # Net names for port bits
    names = {}
    for pin, port, bit in SIGNAL_PINS:
        if port not in module["ports"]:
            fail(f"RTL port {port} missing from the synthesised netlist")
        net = module["ports"][port]["bits"][bit]
        if net in names:
            fail(f"pins {names[net]} and {pin} share one net")
        names[net] = pin

    def net_name(bit):
        if bit in ("0", "1", "x", "z"):
            fail(f"constant '{bit}' left on a cell pin after tie-cell mapping")
        return names.setdefault(bit, f"n{bit}")

    instances = []
    for instance, cell in sorted(module["cells"].items()):
        cell_type = cell["type"]
        if cell_type not in kit_ports:
            fail(f"cell {cell_type} has no subcircuit in {stdcell_spice}")
        nodes = []
        for port in kit_ports[cell_type]:
            if port in CELL_SUPPLIES:
                nodes.append(CELL_SUPPLIES[port])
            elif port in cell["connections"]:
                bits = cell["connections"][port]
                if len(bits) != 1:
                    fail(f"{instance}: port {port} of {cell_type} is {len(bits)} bits wide")
                nodes.append(net_name(bits[0]))
            else:
                fail(f"{instance}: port {port} of {cell_type} is not connected")
        instances.append(f"X{instance} {' '.join(nodes)} {cell_type}")

    if not instances:
        fail("synthesis returned no cells")
    return instances


def write_spice(instances, liberty, stdcell_spice):
    pins = [pin for pin, _, _ in SIGNAL_PINS] + [SUPPLY_PIN, GROUND_PIN]
    lines = [
        f"* Generated by scripts/gen_tm_decode.py from rtl/{SOURCE.name}. Do not edit by hand.",
        f"* Cells mapped with {liberty.name}, subcircuits in {stdcell_spice.name} (include it before use).",
        f".subckt {TOP} {' '.join(pins)}",
        *instances,
        f".ends {TOP}",
        "",
    ]
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", type=Path, help="keep the structural Verilog netlist at this path")
    arguments = parser.parse_args()

    cell_dir = stdcell_dir()
    liberty = typical_liberty(cell_dir)
    stdcell_spice = cell_dir / "spice" / "sg13g2_stdcell.spice"
    if not stdcell_spice.is_file():
        fail(f"standard cell SPICE file not found: {stdcell_spice}")
    kit_ports = spice_ports(stdcell_spice)

    # Keep abc and dfflibmap off Liberty cells that have no transistor-level model
    avoid = liberty_cells(liberty) - set(kit_ports)

    with tempfile.TemporaryDirectory(prefix="gen_tm_decode_", dir="/tmp") as scratch:
        verilog_out = arguments.verilog or Path(scratch) / f"{TOP}_syn.v"
        json_out = Path(scratch) / f"{TOP}_syn.json"
        run_yosys(liberty, avoid, verilog_out, json_out)
        instances = convert(json_out, kit_ports, stdcell_spice)

    write_spice(instances, liberty, stdcell_spice)
    print(f"gen_tm_decode: wrote {os.path.relpath(OUTPUT, REPO)} with {len(instances)} cells")


if __name__ == "__main__":
    main()
