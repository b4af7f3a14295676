#!/usr/bin/env python3
"""Plot the DCO frequency against band and fine code from the oscillator bench."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    data = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for band in np.unique(data[:, 0]):
        rows = data[data[:, 0] == band]
        rows = rows[np.argsort(rows[:, 1])]
        axis.plot(rows[:, 1], rows[:, 2] / 1e9, "o-", markersize=3, label=f"{int(band)}")
    axis.axhspan(3.0, 4.0, color="grey", alpha=0.15)
    axis.set_xlabel("fine code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("DCO at fine codes 0 and 63, tt (schematic, oscillator bench)")
    axis.legend(title="band", fontsize=6, ncol=4)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
