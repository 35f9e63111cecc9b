"""Ring frequency against vctrl for every band, one panel per corner, from the ring bench's tuning.csv."""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

WINDOW = (0.45, 1.25)
TARGET_MHZ = 800
SPAN_MHZ = (600, 800)
COLUMNS = ["band", "f_045_mhz", "f_125_mhz"]


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise ValueError(f"{path} is not a ring tuning table")
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise ValueError(f"{path} holds a value that is not a number") from None
    if values.ndim != 2 or values.shape[1] != len(COLUMNS) or len(values) < 2:
        raise ValueError(f"{path} has rows of the wrong length")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("tables", nargs="+", metavar="CORNER=TABLE")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    try:
        tables = []
        for item in args.tables:
            corner, _, path = item.partition("=")
            if not path:
                raise ValueError(f"{item} is not CORNER=TABLE")
            tables.append((corner, read_table(path)))
    except (OSError, ValueError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1

    top = max(table[:, 2].max() for _, table in tables) / 1e3
    figure, panels = plt.subplots(1, len(tables), figsize=(3.2 * len(tables), 4.2), dpi=100,
                                  sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")
    for axes, (corner, table) in zip(panels[0], tables):
        bands = len(table)
        axes.axhspan(*(f / 1e3 for f in SPAN_MHZ), color="0.92", zorder=0, label="600 to 800 MHz")
        for band, low, high in table:
            axes.plot(WINDOW, (low / 1e3, high / 1e3), color=colours(band / (bands - 1)), linewidth=0.9,
                      marker=".", markersize=3)
        axes.axhline(TARGET_MHZ / 1e3, color="tab:red", linestyle="--", linewidth=1, label="800 MHz")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("vctrl (V)")
        axes.set_xlim(0.4, 1.3)
        axes.set_ylim(0, 1.05 * top)
        axes.grid(True, linewidth=0.3)
    panels[0][0].set_ylabel("ring frequency (GHz)")
    panels[0][0].legend(fontsize=7, loc="upper left")
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, len(tables[0][1]) - 1))
    figure.colorbar(scale, ax=panels[0].tolist(), label="band code", fraction=0.03, pad=0.02)
    figure.suptitle(args.title, fontsize=9)
    figure.text(0.01, -0.02, "each band is measured at both ends of the vctrl window, and the lines join those points",
                fontsize=7)
    figure.savefig(args.output, bbox_inches="tight")
    return 0


if __name__ == "__main__":
    sys.exit(main())
