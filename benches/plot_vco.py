#!/usr/bin/env python3
import argparse
import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    bands = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"code", "vtune", "f_ghz"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: missing columns {', '.join(sorted(missing))}")
        for number, row in enumerate(reader, start=2):
            try:
                bands[int(row["code"])].append((float(row["vtune"]), float(row["f_ghz"])))
            except (TypeError, ValueError):
                raise ValueError(f"{path} line {number}: unreadable row {row}")
    if not bands:
        raise ValueError(f"{path}: no rows")
    return bands


def main():
    parser = argparse.ArgumentParser(description="tuning curves of the oscillator bank")
    parser.add_argument("table", help="tuning.csv written by the vco bench (code,vtune,f_ghz)")
    parser.add_argument("-o", "--output", default="doc/plots/vco_tuning.png")
    parser.add_argument("--title", default="Oscillator tuning, schematic")
    arguments = parser.parse_args()

    try:
        bands = read_table(arguments.table)
    except (OSError, ValueError) as problem:
        print(f"plot_vco: {problem}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=90)
    colours = plt.cm.viridis([code / max(1, len(bands) - 1) for code in range(len(bands))])
    for code, colour in zip(sorted(bands), colours):
        points = sorted(bands[code])
        axes.plot([v for v, _ in points], [f for _, f in points], marker=".", markersize=3,
                  linewidth=1.0, color=colour, label=str(code))

    # lock range of the specification
    axes.axhspan(15.6, 16.4, color="0.85", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(arguments.title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(title="band", fontsize=5, title_fontsize=6, ncol=2, loc="center left",
                bbox_to_anchor=(1.0, 0.5), frameon=False)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
