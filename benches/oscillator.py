#!/usr/bin/env python3
"""Tuning range of the transistor DCO with the sub line, phase paths, divider and retimer attached."""

import deck
from deck import Corner

TARGET_HZ = 4.0e9
BANDS = range(16)

# maximum step each table starts at, where it completed in every run so far
FIRST_STEP = {"tt": ("3p", deck.STALL_STEPS[0]), "ff": ("2p", "2p")}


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
    first_low, first_high = FIRST_STEP.get(corner.name, (deck.STALL_STEPS[0],) * 2)
    low = deck.frequencies(corner, "fine0", [deck.codes_for(band=b, fine=0) for b in BANDS], first_low)
    high = deck.frequencies(corner, "fine63", [deck.codes_for(band=b, fine=63) for b in BANDS], first_high)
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
    print(f"stalls = {corner.stalls}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("oscillator", main)
