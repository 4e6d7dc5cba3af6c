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


def main(table, image, run, whole=None):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    times, errors = read_errors(table)
    start = times[0]
    axis.plot([t - start for t in times], errors, marker=".", markersize=3, linewidth=0.8,
              label="settling run")
    if whole:
        times, errors = read_errors(whole)
        start = times[0]
        axis.plot([t - start for t in times], errors, marker=".", markersize=3, linewidth=0.8,
                  label="whole transistor run")
        axis.legend()
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("time from the first reference edge (ns)")
    axis.set_ylabel("feedback - reference (ps)")
    axis.set_title(f"lock transient at tt\n{run}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: plot_loop.py phase_error.csv image.png 'run name' [transistor_full.csv]")
    main(*sys.argv[1:])
