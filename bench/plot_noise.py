"""Phase noise at the output by source, from the model bench's phase_noise.csv."""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"ring_free": "ring, free running", "ring": "ring in loop", "pump": "charge pump",
          "filter": "loop filter", "pfd": "PFD", "dividers": "dividers", "ref_buffer": "reference buffer"}


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "frequency_hz":
        raise ValueError(f"{path} is not a phase noise table")
    names = rows[0]
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if values.shape[1] != len(names):
        raise ValueError(f"{path} has rows of the wrong length")
    return {name: values[:, column] for column, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    try:
        table = read_table(args.table)
    except (OSError, ValueError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1

    frequency = table["frequency_hz"]
    band = (frequency >= 1e4) & (frequency <= 1e8)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = sum(table[name][band] for name in table if name not in ("frequency_hz", "ring_free"))
    for name, label in LABELS.items():
        style = "--" if name == "ring_free" else "-"
        axes.semilogx(frequency[band], 10 * np.log10(table[name][band]), style, label=label, linewidth=1)
    axes.semilogx(frequency[band], 10 * np.log10(total), "k", label="total", linewidth=2)
    axes.axvspan(1e4, 25e6, color="0.93", zorder=0)
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -50)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
