#!/usr/bin/env python3
"""Plot the divider edge against the reference over the transistor lock run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    data = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 2:
        raise SystemExit(f"lock_transient: {source} holds too few cycles")
    time_ns = data[:, 0] * 1e9
    difference_ps = data[:, 1] * 1e12
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time_ns, difference_ps, "o-", markersize=3)
    axis.axhline(np.mean(difference_ps[-10:]), color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("stop minus reference (ps)")
    axis.set_title("Transistor loop at tt, ratio 16 (schematic, loop bench)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
