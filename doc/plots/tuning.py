#!/usr/bin/env python3
"""Draws doc/plots/tuning.png from the osc bench's band tables (osc_bands.csv) at tt, ss_hot and ff_cold."""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import ScalarFormatter  # noqa: E402

COLOURS = {"tt": "k", "ss_hot": "b", "ff_cold": "r"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs=3, metavar="CSV", help="osc_bands.csv at tt, ss_hot and ff_cold")
    parser.add_argument("--output", default="doc/plots/tuning.png")
    options = parser.parse_args()

    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for (name, colour), path in zip(COLOURS.items(), options.tables):
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise SystemExit(f"{path} holds no bands")
        band = [int(row["band"]) for row in rows]
        low = [float(row["code_0_ghz"]) for row in rows]
        high = [float(row["code_1023_ghz"]) for row in rows]
        axis.fill_between(band, low, high, color=colour, alpha=0.15)
        axis.plot(band, low, colour + "-", lw=1, label=f"{name}, code 0 and 1023")
        axis.plot(band, high, colour + "-", lw=1)
    axis.axhspan(3.0, 6.0, color="0.85", zorder=0)
    axis.set_yscale("log")
    axis.set_xlabel("band code")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_xticks(range(0, 16, 3))
    axis.set_yticks([1, 2, 3, 4, 6, 8, 12])
    axis.get_yaxis().set_major_formatter(ScalarFormatter())
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title("DCO tuning, osc bench (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(options.output)


if __name__ == "__main__":
    main()
