#!/usr/bin/env python3
"""Datasheet plot of the sensitivity map: output power against gate bias at three corners and supplies."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
STYLES = {1.08: ":", 1.2: "-", 1.32: "--"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="pa_map.csv written by pa_map.py")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)

    with open(args.table) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{args.table}: no rows")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in COLOURS:
        for supply, style in STYLES.items():
            points = sorted((float(row["vbias"]), float(row["pout_dbm"])) for row in rows
                            if row["corner"] == corner and abs(float(row["vddpa"]) - supply) < 1e-6)
            if points:
                axes.plot(*zip(*points), style, color=COLOURS[corner], label=f"{corner} {supply:g} V")
    axes.axhline(-12, color="grey", linewidth=0.8)
    axes.set_xlabel("gate bias vbias (V)")
    axes.set_ylabel("output power (dBm)")
    axes.set_title("pa_core and pa_network into 50 ohm, schematic")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
