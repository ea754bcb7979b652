#!/usr/bin/env python3
"""Wiring capacitance of IFP and IFN in the extracted core, in total and to VCC, and whether the two agree."""
import argparse
import re
import sys
from pathlib import Path

NETS = ("IFP", "IFN")
SUPPLY = "VCC"
LIMIT_PCT = 10.0

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


def value(word):
    match = NUMBER.fullmatch(word.lower())
    if match is None:
        raise ValueError(word)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def cards(text):
    """SPICE cards with their first line number, continuation lines joined."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1][1] += " " + line[1:]
        else:
            found.append([number, line])
    return found


def read(path):
    """Capacitance of each net in NETS, in total and to SUPPLY, in farads, and every node name seen."""
    totals = {net: 0.0 for net in NETS}
    supply = {net: 0.0 for net in NETS}
    nodes = set()
    for number, card in cards(path.read_text()):
        words = card.split()
        kind = words[0][0].upper()
        if words[0].lower() == ".subckt":
            nodes.update(word.upper() for word in words[2:] if "=" not in word)
        elif kind in "XRQMD":
            nodes.update(word.upper() for word in words[1:] if "=" not in word)
        elif kind == "C":
            try:
                first, second, farads = words[1].upper(), words[2].upper(), value(words[3])
            except (IndexError, ValueError):
                raise SystemExit(f"error: {path}:{number}: cannot read the capacitor '{card}'")
            nodes.update((first, second))
            for net, other in ((first, second), (second, first)):
                if net in totals:
                    totals[net] += farads
                    if other == SUPPLY:
                        supply[net] += farads
        elif not card.startswith("."):
            raise SystemExit(f"error: {path}:{number}: cannot read '{card}'")
    return totals, supply, nodes


def mismatch(a, b):
    """Difference as a percentage of the larger value, 0 when both are 0."""
    larger = max(abs(a), abs(b))
    return 0.0 if larger == 0 else 100.0 * abs(a - b) / larger


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/core.spice")
    args = parser.parse_args()
    path = Path(args.netlist)
    if not path.is_file():
        raise SystemExit(f"error: {path} is missing (run `signoff extract signoff/core.toml core`)")
    totals, supply, nodes = read(path)
    missing = [net for net in (*NETS, SUPPLY) if net not in nodes]
    if missing:
        raise SystemExit(f"error: {path} has no net {', '.join(missing)}")

    first, second = NETS
    results = {"total": mismatch(totals[first], totals[second]), "vcc": mismatch(supply[first], supply[second])}
    for net in NETS:
        print(f"{net.lower()}_ff = {totals[net] * 1e15:.2f}")
    for net in NETS:
        print(f"{net.lower()}_vcc_ff = {supply[net] * 1e15:.2f}")
    for key, percent in results.items():
        print(f"{key}_mismatch_pct = {percent:.1f}")
    failed = [key for key, percent in results.items() if percent > LIMIT_PCT]
    for key in failed:
        print(f"note: {first} and {second} differ by more than {LIMIT_PCT:g}% in {key} capacitance")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
