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


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_divider.py CSV_FOLDER PLOT_FOLDER")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.mkdir(parents=True, exist_ok=True)

    fso = read(source / "fso.csv")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for corner in ("slow", "tt", "fast"):
        rows = [r for r in fso if r["corner"] == corner]
        if not rows:
            sys.exit(f"fso.csv has no rows for corner {corner}")
        axes.plot([int(r["code"]) for r in rows], [float(r["fso_ghz"]) for r in rows],
                  marker="o", markersize=3, label=corner)
    axes.axhline(16, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("load DAC code")
    axes.set_ylabel("fso (GHz, input equivalent)")
    axes.set_title("DIV1 self-oscillation, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(target / "divider_fso.png")

    sensitivity = read(source / "sensitivity.csv")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.semilogy([float(r["fin_ghz"]) for r in sensitivity],
                  [1e3 * float(r["vpp_min_v"]) for r in sensitivity], marker="o", markersize=3)
    axes.axhline(300, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("input frequency (GHz)")
    axes.set_ylabel("minimum input (mV pp differential)")
    axes.set_title(f"DIV1 input sensitivity at code {sensitivity[0]['code']}, tt, schematic", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target / "divider_sensitivity.png")


if __name__ == "__main__":
    main()
