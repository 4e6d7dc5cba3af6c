import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_errors(table):
    times, errors = [], []
    with open(table) as handle:
        for row in csv.DictReader(handle):
            times.append(float(row["time_ns"]))
            errors.append(float(row["error_ps"]))
    if len(times) < 2:
        sys.exit(f"{table} holds no phase error")
    return times, errors


def main(image, run, runs):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for label, table in runs:
        times, errors = read_errors(table)
        start = times[0]
        axis.plot([t - start for t in times], errors, marker=".", markersize=2, linewidth=0.8, label=label)
    axis.legend(fontsize=7)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("time from the first reference edge (ns)")
    axis.set_ylabel("feedback - reference (ps)")
    axis.set_title(f"lock transient at tt\n{run}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    runs = [argument.split("=", 1) for argument in sys.argv[3:]]
    if len(sys.argv) < 4 or any(len(pair) != 2 for pair in runs):
        sys.exit("usage: plot_loop.py image.png 'run name' LABEL=phase_error.csv [LABEL=...]")
    main(sys.argv[1], sys.argv[2], runs)
