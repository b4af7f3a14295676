#!/usr/bin/env python3
"""Tuning range of the transistor DCO with the sub line, phase paths, divider and retimer attached."""

import deck
from deck import Corner

TARGET_HZ = 4.0e9
BANDS = range(16)

# Each window settles after its step and then reads 1.6 periods at fine 0. The settling times
# after a fine and after a band step were set on runs holding bands 7 and 8 (and 14 and 15 at
# tt) for 4 ns a code. A read of these windows at that settling time or any longer one, in steps
# of 0.1 ns, came within 0.08% of the last 1.1 ns of the window. Other corners take the ss
# times, which are the longest.
SETTLE = {"tt": (0.6e-9, 0.3e-9), "ss": (1.1e-9, 0.6e-9), "ff": (0.3e-9, 0.1e-9)}

# period of band 0 at fine 0 and its increase a band at ss, with 5% added, for every corner;
# the ff table read over ff periods instead (28.4 ns) stalled at 2 ps at 16.8 ns
PERIOD = (0.26e-9, 0.02e-9)
PERIODS_READ = 1.6

# tt stalled at the kick at 5 ps, ff in its power-up at 5 and 3 ps
FIRST_STEP = {"tt": "3p", "ff": "2p"}


def table_order():
    """Band and fine code of each window, changing one of the two at a time."""
    order = []
    for band in BANDS:
        fines = (63, 0) if band % 2 == 0 else (0, 63)
        order += [(band, fine) for fine in fines]
    return order


def table_windows(order, corner):
    fine_settle, band_settle = SETTLE.get(corner, SETTLE["ss"])
    held = [(deck.codes_for(band=order[0][0], fine=order[0][1]), deck.POWER_UP, 0.0)]
    for (band, _), (next_band, fine) in zip(order, order[1:]):
        settle = band_settle if next_band != band else fine_settle
        length = settle + PERIODS_READ * (PERIOD[0] + PERIOD[1] * next_band)
        held.append((deck.codes_for(band=next_band, fine=fine), length, settle))
    return held


def overlap_pct(low, high):
    """Least overlap of adjacent bands, as a share of the narrower band; band code up lowers f."""
    shares = []
    for band in range(15):
        overlap = high[band + 1] - low[band]
        narrower = min(high[band] - low[band], high[band + 1] - low[band + 1])
        shares.append(100.0 * overlap / narrower)
    return min(shares)


def main():
    corner = Corner.from_environment()
    order = table_order()
    measured = deck.held_frequencies(corner, "table", table_windows(order, corner.name),
                                     FIRST_STEP.get(corner.name, deck.STALL_STEPS[0]))
    table = dict(zip(order, measured))
    low = [table[band, 0] for band in BANDS]
    high = [table[band, 63] for band in BANDS]
    with open(corner.folder / "tuning.csv", "w") as out:
        out.write("band,fine,f_hz\n")
        for band in BANDS:
            out.write(f"{band},0,{low[band]:.6e}\n{band},63,{high[band]:.6e}\n")

    holding = [b for b in BANDS if low[b] <= TARGET_HZ <= high[b]]
    band = holding[-1] if holding else min(BANDS, key=lambda b: abs(low[b] + high[b] - 2 * TARGET_HZ))
    step = (high[band] - low[band]) / 63
    print(f"f_low_ghz = {min(low) / 1e9:.4f}")
    print(f"f_high_ghz = {max(high) / 1e9:.4f}")
    print(f"overlap_pct = {overlap_pct(low, high):.3f}")
    print(f"band_at_4ghz = {band}")
    print(f"kdco_mhz_per_lsb = {step / 1e6:.4f}")
    print(f"fine_lsb_pct = {100 * step / TARGET_HZ:.4f}")
    print(f"fine_span_pct = {100 * (high[band] - low[band]) / low[band]:.3f}")
    print(f"simulated_ns = {corner.simulated_s * 1e9:.1f}")
    print(f"time_points = {corner.time_points}")
    print(f"stalls = {corner.stalls}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("oscillator", main)
