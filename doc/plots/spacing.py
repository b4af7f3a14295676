#!/usr/bin/env python3
"""Plot the 16 adjacent spacings of the worst seed from the spacing bench's spacings.csv."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def worst_seed(rows):
    """The trimmed row whose spacing lies furthest from a sixteenth of its period."""
    trimmed = [row for row in rows if row["set"] == "trimmed"]
    if not trimmed:
        raise SystemExit("spacing.py: no trimmed rows")

    def error(row):
        spacings = np.array([float(row[f"spacing{k}_ps"]) for k in range(16)])
        return np.max(np.abs(spacings - float(row["period_ps"]) / 16))

    return max(trimmed, key=error), error


def main(source, target, label=""):
    with open(source) as data:
        rows = list(csv.DictReader(data))
    row, error = worst_seed(rows)
    spacings = np.array([float(row[f"spacing{k}_ps"]) for k in range(16)])
    nominal = float(row["period_ps"]) / 16

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=90)
    colours = ["tab:blue" if k % 2 == 0 else "tab:orange" for k in range(16)]
    axis.bar(range(16), spacings, color=colours)
    axis.axhline(nominal, color="black", linewidth=0.8)
    axis.axhspan(nominal - 5, nominal + 5, color="grey", alpha=0.15)
    axis.set_xticks(range(16))
    axis.set_xticklabels([f"{k}-{(k + 1) % 16}" for k in range(16)], fontsize=6, rotation=90)
    axis.set_xlabel("phase pair")
    axis.set_ylabel("spacing (ps)")
    axis.set_title(f"Seed {row['seed']}, worst error {error(row):.2f} ps, T/16 = {nominal:.2f} ps{label}",
                   fontsize=9)
    axis.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:4])
