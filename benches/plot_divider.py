#!/usr/bin/env python3
"""Plots of the first divider from the CSV files of `tclsh benches/divider.tcl curves DIR`."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path} holds no rows")
    return rows


def run_note(path):
    try:
        lines = dict(line.split(" ", 1) for line in path.read_text().splitlines() if " " in line)
    except OSError as error:
        sys.exit(f"{path}: {error}")
    for key in ("commit", "command", "netlist"):
        if key not in lines:
            sys.exit(f"{path} names no {key}")
    return f"commit {lines['commit']}, {lines['command']}\n{lines['netlist']}"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_divider.py CSV_FOLDER PLOT_FOLDER")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.mkdir(parents=True, exist_ok=True)
    note = run_note(source / "run.txt")

    fso = read(source / "fso.csv")
    figure, (by_code, by_gate) = plt.subplots(1, 2, figsize=(8, 3.8), dpi=100, sharey=True)
    for corner in ("slow", "tt", "fast"):
        rows = [r for r in fso if r["corner"] == corner]
        if not rows:
            sys.exit(f"fso.csv has no rows for corner {corner}")
        frequency = [float(r["fso_ghz"]) for r in rows]
        by_code.plot([int(r["code"]) for r in rows], frequency, marker="o", markersize=3, label=corner)
        by_gate.plot([float(r["vg_v"]) for r in rows], frequency, marker="o", markersize=3, label=corner)
    for axes in (by_code, by_gate):
        axes.axhline(16, color="grey", linewidth=0.8, linestyle="--")
        axes.grid(True, linewidth=0.3)
    by_code.set_xlabel("load DAC code")
    by_gate.set_xlabel("load gate voltage vg (V)")
    by_code.set_ylabel("fso (GHz, input equivalent)")
    by_code.legend()
    figure.suptitle("DIV1 self-oscillation, DIV1 extracted", fontsize=11)
    figure.text(0.01, 0.01, note, fontsize=6, family="monospace", va="bottom")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(target / "divider_fso.png")

    sensitivity = read(source / "sensitivity.csv")
    figure, axes = plt.subplots(figsize=(5, 3.8), dpi=100)
    axes.semilogy([float(r["fin_ghz"]) for r in sensitivity],
                  [1e3 * float(r["vpp_min_v"]) for r in sensitivity], marker="o", markersize=3)
    axes.axhline(300, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("minimum input (mV pp differential)")
    axes.set_title(f"DIV1 input sensitivity at code {sensitivity[0]['code']}, tt, DIV1 extracted", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, note, fontsize=6, family="monospace", va="bottom")
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(target / "divider_sensitivity.png")


if __name__ == "__main__":
    main()
