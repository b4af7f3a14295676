#!/usr/bin/env python3
"""Trim span of the sub line and its delay at the trim code that balances each pair."""

import math
import re
import sys

import numpy as np

import deck
import edges
from deck import ROOT, BenchError, Corner

# highest band holding 4.0 GHz in the oscillator bench, and band 3 at the crossings
BAND_AT_4GHZ = {"tt": 3, "ss": 2, "ff": 6}
FINE = 32
MID = 32
TOP = 63
T_END = 2.5e-9
WINDOW = (1.0e-9, 2.5e-9)

# trim codes of the first run at each band
SPAN_CODES = (0, MID, TOP, 16)


def _source_edges(t, source, start, stop):
    rises = edges.crossings(t, source, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 3:
        raise BenchError(f"{len(rises)} source edges between {start:.3g} and {stop:.3g} s")
    return rises, (rises[-1] - rises[0]) / (len(rises) - 1)


def delay_after(t, source, target, start, stop):
    """Mean delay from each rising crossing of source in the window to the next rising crossing
    of target, and the mean period of source."""
    rises, period = _source_edges(t, source, start, stop)
    targets = edges.crossings(t, target, 0.0, "rise")
    delays = []
    for edge in rises[rises + period < t[-1]]:
        later = targets[targets > edge]
        if not len(later) or later[0] - edge > period:
            raise BenchError(f"no target edge within a period of the source edge at {edge:.4g} s")
        delays.append(later[0] - edge)
    return float(np.mean(delays)), float(period)


def lead(t, early, late, start, stop):
    """Mean time by which the nearest rising crossing of late follows each one of early."""
    rises, period = _source_edges(t, early, start, stop)
    targets = edges.crossings(t, late, 0.0, "rise")
    if not len(targets):
        raise BenchError("no target edges")
    differences = []
    for edge in rises[(rises - period / 2 > t[0]) & (rises + period / 2 < t[-1])]:
        nearest = targets[np.argmin(np.abs(targets - edge))]
        if abs(nearest - edge) >= period / 2:
            raise BenchError(f"no target edge within half a period of the source edge at {edge:.4g} s")
        differences.append(nearest - edge)
    return float(np.mean(differences))


def balance_code(codes, errors):
    """Trim code where the pair error crosses zero, by linear interpolation between the codes
    that bracket it. The error must rise with the code."""
    if len(codes) != len(errors) or len(codes) < 2:
        raise BenchError("balance needs at least two codes, each with an error")
    order = np.argsort(codes)
    codes = np.asarray(codes, dtype=float)[order]
    errors = np.asarray(errors, dtype=float)[order]
    if not np.all(np.isfinite(errors)):
        raise BenchError("pair error is not a number")
    if np.any(np.diff(errors) <= 0):
        raise BenchError("pair error does not rise with the trim code")
    if errors[0] > 0 or errors[-1] < 0:
        raise BenchError(f"pair error keeps one sign from code {codes[0]:.0f} ({errors[0] * 1e12:.2f} ps) "
                         f"to {codes[-1]:.0f} ({errors[-1] * 1e12:.2f} ps)")
    return float(np.interp(0.0, errors, codes))


def span_pct(low, mid, high):
    """Trim span below and above the mid code, each as a share of the delay at the mid code."""
    values = (low, mid, high)
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise BenchError(f"delays must be positive numbers, got {values}")
    if not low < mid < high:
        raise BenchError("sub delay does not rise from the lowest to the highest trim code")
    return 100.0 * (mid - low) / mid, 100.0 * (high - mid) / mid


def fill(codes, band):
    """The deck with one trim code a pair."""
    text = (ROOT / "benches" / "sub_line.sp").read_text()
    values = f".param band={band} fine={FINE} " + " ".join(f"trim{s}={c}" for s, c in enumerate(codes))
    text, found = re.subn(r"(?m)^\.param band=.*$", values, text, count=1)
    if not found:
        raise BenchError("sub_line.sp has no parameter line")
    return text


def pair_figures(t, waves):
    """Sub delay, pair error and ring period of each pair from the twelve waves of the deck:
    four ring nodes, four sub outputs, four replica outputs."""
    if len(waves) != 12:
        raise BenchError(f"{len(waves)} waves, not 12")
    ring, sub, replica = waves[0:4], waves[4:8], waves[8:12]

    # ring node 2s+6 is the complement of node 2s-2
    opposite = [ring[3], -ring[0], -ring[1], -ring[2]]
    result = []
    for s in range(4):
        delay, period = delay_after(t, ring[s], sub[s], *WINDOW)
        error = lead(t, opposite[s], replica[s], *WINDOW)
        result.append({"delay": delay, "error": error, "period": period})
    return result


def worst(rows):
    """Least span over both signs and bands, and the largest balanced sub error, or None
    when a band has no balance."""
    span = min(min(r["span_low_pct"], r["span_high_pct"]) for r in rows)
    if any("sub_error_ps" not in r for r in rows):
        return span, None
    return span, max(abs(r["sub_error_ps"]) for r in rows)


def run(corner, name, codes, band):
    """Pair figures of one run with a trim code on each pair, and the sub-line current."""
    text = fill(codes, band)
    text = text.replace(".include header.spice\n.include cells.spice", corner.includes())
    data, _ = corner.run(name, text.replace("waves.txt", f"{name}.txt"), T_END)
    t, columns = edges.read_wrdata(data, t_end=T_END)
    result = pair_figures(t, list(columns.values()))
    for row, code in zip(result, codes):
        row["code"] = code
    log = (corner.folder / f"{name}.log").read_text(errors="replace")
    current = re.search(r"(?m)^sub_current\s*=\s*(\S+)", log)
    if not current:
        raise BenchError(f"{name}: no sub_current in the log")
    return result, -float(current[1])


def band_figures(corner, band):
    first, current = run(corner, f"span_band{band}", SPAN_CODES, band)
    by_code = {row["code"]: row for row in first}
    low, high = span_pct(by_code[0]["delay"], by_code[MID]["delay"], by_code[TOP]["delay"])
    figures = {
        "band": band,
        "span_low_pct": low,
        "span_high_pct": high,
        "f_ghz": 1e-9 / by_code[MID]["period"],
        "untrimmed_over_t16": 16 * by_code[MID]["delay"] / by_code[MID]["period"],
        "pair_error_low_ps": by_code[0]["error"] * 1e12,
        "pair_error_high_ps": by_code[TOP]["error"] * 1e12,
        "sub_current_ma": current * 1e3,
    }

    # a pair that keeps one sign over the whole trim gets no balanced figure
    codes, errors = [row["code"] for row in first], [row["error"] for row in first]
    if min(errors) > 0 or max(errors) < 0:
        return figures
    estimate = balance_code(codes, errors)
    start = min(max(int(math.floor(estimate)) - 1, 0), TOP - 3)
    near, _ = run(corner, f"balance_band{band}", tuple(range(start, start + 4)), band)
    best = min(near, key=lambda row: abs(row["error"]))
    figures.update({
        "balance_code": best["code"],
        "pair_error_ps": best["error"] * 1e12,
        "sub_over_t16": 16 * best["delay"] / best["period"],
        "sub_error_ps": (best["delay"] - 3 * best["period"] / 16) * 1e12,
    })
    return figures


def main():
    corner = Corner.from_environment()
    bands = (0, BAND_AT_4GHZ.get(corner.name, 3), 15)
    rows = [band_figures(corner, band) for band in bands]

    for row in rows:
        band = row["band"]
        for key, value in row.items():
            if key != "band":
                print(f"band{band}_{key} = {value:.4f}")
    span, balanced = worst(rows)
    print(f"trim_span_pct = {span:.3f}")
    if balanced is None:
        unbalanced = [str(r["band"]) for r in rows if "sub_error_ps" not in r]
        print(f"no trim code balances the pair on band {', '.join(unbalanced)}", file=sys.stderr)
    else:
        print(f"sub_delay_balanced_ps = {balanced:.3f}")
    print(f"sub_current_ma = {max(r['sub_current_ma'] for r in rows):.4f}")
    print(f"stalls = {corner.stalls}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("sub_line", main)
