#!/usr/bin/env python3
"""Tuning range of the transistor DCO with the sub line, phase paths, divider and retimer attached."""

import deck
import edges
from deck import BenchError, Corner

TARGET_HZ = 4.0e9
BANDS = range(16)

# Each window settles after its step and then reads PERIODS_READ periods. The settling times
# after a fine and after a band step were set on runs holding bands 7 and 8 (and 14 and 15 at
# tt) for 4 ns a code. A read of these windows at that settling time or any longer one, in steps
# of 0.1 ns, came within 0.08% of the last 1.1 ns of the window. Other corners take the ss
# times, which are the longest.
SETTLE = {"tt": (0.6e-9, 0.3e-9), "ss": (1.1e-9, 0.6e-9), "ff": (0.3e-9, 0.1e-9)}

# Period at band 0 and its increase a band, at fine 63 and at fine 0. Over every band these came
# within 1.5% below and 13% above the periods measured at each corner, so a read of PERIODS_READ
# of them holds at least 1.18 periods. Other corners take the ss periods, which are the longest.
PERIOD = {
    "tt": {63: (0.206e-9, 0.0164e-9), 0: (0.228e-9, 0.0192e-9)},
    "ss": {63: (0.229e-9, 0.0205e-9), 0: (0.256e-9, 0.0200e-9)},
    "ff": {63: (0.177e-9, 0.0121e-9), 0: (0.200e-9, 0.0145e-9)},
}

# The four ring pairs cross zero on eight edges spaced an eighth of a period apart, so a window
# of 1.125 periods holds two crossings of at least one of them.
PAIRS = [(k, k + 8) for k in (0, 2, 4, 6)]
PERIODS_READ = 1.2

# 5 ps stalls the solver at the kick at tt and in the power-up at ff
FIRST_STEP = {"tt": "3p", "ff": "3p"}


def table_order():
    """Band and fine code of each window: every band at fine 63, then every band at fine 0 on the
    way back, so the fine code, which settles slowest, steps once."""
    fastest = [(band, 63) for band in BANDS]
    slowest = [(band, 0) for band in reversed(BANDS)]
    return fastest + slowest


def table_windows(order, corner):
    """Codes, length and settling time of each window; the first is held through power-up."""
    fine_settle, band_settle = SETTLE.get(corner, SETTLE["ss"])
    periods = PERIOD.get(corner, PERIOD["ss"])
    held = [(deck.codes_for(band=order[0][0], fine=order[0][1]), deck.POWER_UP, 0.0)]
    for (band, _), (next_band, fine) in zip(order, order[1:]):
        settle = band_settle if next_band != band else fine_settle
        start, increase = periods[fine]
        length = settle + PERIODS_READ * (start + increase * next_band)
        held.append((deck.codes_for(band=next_band, fine=fine), length, settle))
    return held


def ring_frequency(t, waves, start, stop):
    """Mean frequency over a window from the zero crossings of the ring pairs, each pair and edge
    read alone where it holds two or more."""
    estimates = []
    for wave in waves:
        for edge in ("rise", "fall"):
            times = edges.crossings(t, wave, 0.0, edge)
            times = times[(times >= start) & (times <= stop)]
            if len(times) >= 2:
                estimates.append((len(times) - 1) / (times[-1] - times[0]))
    if not estimates:
        raise BenchError(f"oscillator gave no whole period between {start:.4g} and {stop:.4g} s")
    return sum(estimates) / len(estimates)


def table(corner, name, held):
    """Frequency of each window of held, over its part after the settling time; the power-up
    window is read over its last MEASURE."""
    starts, reads, stops, moment = [0.0], [deck.POWER_UP - deck.MEASURE], [deck.POWER_UP], deck.POWER_UP
    for _, length, settle in held[1:]:
        starts.append(moment)
        reads.append(moment + settle)
        moment += length
        stops.append(moment)
    windows = list(zip(starts, [codes for codes, _, _ in held]))
    differences = " ".join(f"v(xcore.ph{a})-v(xcore.ph{b})" for a, b in PAIRS)
    text = deck.stepped_deck(corner, name, windows, moment, f"{name}.txt")
    text = deck.replaced(text, [(r"(?m)^wrdata .*$", f"wrdata {name}.txt {differences}")], name)
    text = deck.saving_only(text, [f"v(xcore.ph{k})" for pair in PAIRS for k in pair])
    data, _ = corner.run(name, text, moment, FIRST_STEP.get(corner.name, deck.STALL_STEPS[0]))
    t, columns = edges.read_wrdata(data, t_end=moment)
    if len(columns) != len(PAIRS):
        raise BenchError(f"{data} holds {len(columns)} ring pairs, not {len(PAIRS)}")
    waves = list(columns.values())
    return [ring_frequency(t, waves, read, stop) for read, stop in zip(reads, stops)]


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
    measured = dict(zip(order, table(corner, "table", table_windows(order, corner.name))))
    low = [measured[band, 0] for band in BANDS]
    high = [measured[band, 63] for band in BANDS]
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
