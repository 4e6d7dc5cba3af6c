import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(table, image):
    times, errors = [], []
    with open(table) as handle:
        for row in csv.DictReader(handle):
            times.append(float(row["time_ns"]))
            errors.append(float(row["error_ps"]))
    if len(times) < 2:
        sys.exit(f"{table} holds no phase error")

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(times, errors, marker=".", markersize=3, linewidth=0.8)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("feedback - reference (ps)")
    axis.set_title("lock transient, settling run at tt")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_loop.py phase_error.csv image.png")
    main(sys.argv[1], sys.argv[2])
