"""Collector-emitter voltages of every HBT from saved node waveforms."""

import csv
from pathlib import Path

import numpy as np

from .waveform import read_named_table


def load_hbt_table(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path}: no HBT listed")
    for number, row in enumerate(rows, start=1):
        if set(row) != {"device", "collector", "emitter"} or not all(row.values()):
            raise ValueError(f"{path}: row {number} is not device,collector,emitter")
    return [(row["device"], row["collector"], row["emitter"]) for row in rows]


def node_voltage(waveforms, node):
    """Waveform of a node, given as one name or as alternatives joined by '|'."""
    if node == "0":
        return 0.0
    for name in node.split("|"):
        if name in waveforms:
            return waveforms[name]
    raise ValueError(f"node {node} was not saved")


def vce_peaks(hbts, waveforms, start=None):
    """Largest V_CE of each HBT, optionally from time `start` on."""
    if "time" not in waveforms:
        raise ValueError("waveforms have no time vector")
    keep = slice(None) if start is None else waveforms["time"] >= start
    if start is not None and not np.any(keep):
        raise ValueError(f"no sample at or after {start}")
    peaks = {}
    for device, collector, emitter in hbts:
        vce = np.asarray(node_voltage(waveforms, collector) - node_voltage(waveforms, emitter))
        vce = np.broadcast_to(vce, waveforms["time"].shape)[keep]
        peaks[device] = float(np.max(vce))
    return peaks


def worst(peaks):
    if not peaks:
        raise ValueError("no V_CE peaks")
    device = max(peaks, key=peaks.get)
    return device, peaks[device]


def write_peaks(path, peaks):
    with open(path, "w") as table:
        table.write("device,vce_max_v\n")
        for device, value in peaks.items():
            table.write(f"{device},{value:.4f}\n")


def record_run(hbt_table, nodes_file, peaks_file):
    """V_CE peaks of one run: writes every device's peak and returns the worst."""
    peaks = vce_peaks(load_hbt_table(hbt_table), read_named_table(nodes_file))
    write_peaks(peaks_file, peaks)
    return worst(peaks)
