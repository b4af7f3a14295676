#!/usr/bin/env python3
"""Fine gain of the clocking block read in the loop bench's windows against the settled gain.

Usage: fine_step.py corner band
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import deck  # noqa: E402
import edges  # noqa: E402
from block_corner import block_corner  # noqa: E402

SETTLE = 6.0e-9


def main():
    corner_name, band = sys.argv[1], int(sys.argv[2])
    corner = block_corner("fine_step", corner_name)

    # fine 16 through the power-up, 48 as in the loop bench, then both held until settled
    step = deck.POWER_UP
    windows = [(0.0, deck.codes_for(band=band, fine=16)),
               (step, deck.codes_for(band=band, fine=48)),
               (step + SETTLE, deck.codes_for(band=band, fine=16))]
    t_end = step + 2 * SETTLE
    data, _ = corner.run("step", deck.stepped_deck(corner, "fine step", windows, t_end, "step.txt"), t_end)
    t, columns = edges.read_wrdata(data, t_end=t_end)
    v = next(iter(columns.values()))
    stops = {"f16_window": step, "f48_window": step + deck.WINDOW, "f48_settled": step + SETTLE,
             "f16_step_down": step + SETTLE + deck.WINDOW, "f16_settled": t_end}
    f = {name: deck.measured_frequency(t, v, stop - deck.MEASURE, stop) for name, stop in stops.items()}

    window = (f["f48_window"] - f["f16_window"]) / 32
    settled = (f["f48_settled"] - f["f16_settled"]) / 32
    for name, value in f.items():
        print(f"{name}_ghz = {value / 1e9:.4f}")
    print(f"gain_window_mhz = {window / 1e6:.4f}")
    print(f"gain_settled_mhz = {settled / 1e6:.4f}")
    print(f"gain_error_pct = {100 * (window / settled - 1):.2f}")
    print(f"stalls = {corner.stalls}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("fine_step", main)
