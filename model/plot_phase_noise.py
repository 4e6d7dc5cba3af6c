import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LABELS = {
    "oscillator": "oscillator",
    "bias": "oscillator bias lines",
    "pump": "pump",
    "resistor": "filter resistor",
    "reference": "reference buffer",
    "pfd": "PFD",
    "shifters": "level shifters",
    "chain": "feedback chain",
    "output": "DIV1 and I/Q buffer",
}


def main(table, image, run):
    columns = {}
    with open(table) as handle:
        for row in csv.DictReader(handle):
            for key, value in row.items():
                columns.setdefault(key, []).append(float(value))
    needed = ["frequency_hz", "total_dbc_hz", "reference_floor_dbc_hz"] + [f"{name}_dbc_hz" for name in LABELS]
    missing = [key for key in needed if key not in columns]
    if missing or len(columns.get("frequency_hz", [])) < 2:
        sys.exit(f"{table} lacks {', '.join(missing) or 'rows'}")

    frequency = columns["frequency_hz"]
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, label in LABELS.items():
        axis.semilogx(frequency, columns[f"{name}_dbc_hz"], linewidth=0.9, label=label)
    axis.semilogx(frequency, columns["total_dbc_hz"], color="black", linewidth=1.6, label="total")
    axis.semilogx(frequency, columns["reference_floor_dbc_hz"], color="grey", linestyle="--", linewidth=0.9,
                  label="reference at -150 dBc/Hz (apart)")
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise at the I/Q output (dBc/Hz)")
    axis.set_ylim(bottom=max(-200, min(columns["total_dbc_hz"]) - 60))
    axis.set_title(f"estimated phase noise by source\n{run}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_phase_noise.py phase_noise.csv image.png 'run name'")
    main(*sys.argv[1:])
