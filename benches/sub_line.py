#!/usr/bin/env python3
"""Trim span of the sub line, its delay at the trim code that balances each pair, and the
evenness of the trim's steps around the balance on the 4.0 GHz band."""

import math
import re
import sys

import numpy as np

import deck
import edges
from deck import ROOT, BenchError, Corner

# highest band holding 4.0 GHz in the oscillator bench, and band 3 at the crossings
BAND_AT_4GHZ = {"tt": 3, "ss": 3, "ff": 3}
FINE = 32
MID = 32
TOP = 63
# the window holds at least three rising edges of band 15 at ss (2.0 GHz)
T_END = 3.0e-9
WINDOW = (1.0e-9, 3.0e-9)

# trim codes of the first run at each band
SPAN_CODES = (0, MID, TOP, 16)

# step sweep
# Each pair walks up one code a window from its own start, so neighbouring pairs share an end
# code and one deck covers 24 to 40. The first window also holds the power-up.
STEP_CODES = range(24, 41)
STEP_STARTS = (24, 28, 32, 36)
STEP_FIRST = 1.5e-9
STEP_READ = 0.9e-9
STEP_SETTLE = 0.6e-9

# A trim cap switched off keeps the charge of that moment, and its inner nodes recover through
# the 200 kOhm bias resistors, about 0.55 ns a time constant for bits 3 and 4 at tt. The window
# that turns off bit 3 or higher therefore settles for longer.
STEP_SETTLE_LONG = 3.0e-9
STEP_LONG_BIT = 3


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


def pair_figures(t, waves, window=WINDOW):
    """Sub delay, pair error and ring period of each pair from the twelve waves of the deck:
    four ring nodes, four sub outputs, four replica outputs."""
    if len(waves) != 12:
        raise BenchError(f"{len(waves)} waves, not 12")
    ring, sub, replica = waves[0:4], waves[4:8], waves[8:12]

    # ring node 2s+6 is the complement of node 2s-2
    opposite = [ring[3], -ring[0], -ring[1], -ring[2]]
    result = []
    for s in range(4):
        delay, period = delay_after(t, ring[s], sub[s], *window)
        error = lead(t, opposite[s], replica[s], *window)
        result.append({"delay": delay, "error": error, "period": period})
    return result


def worst(rows):
    """Least span over both signs and bands, and the largest balanced sub error, or None
    when a band has no balance."""
    span = min(min(r["span_low_pct"], r["span_high_pct"]) for r in rows)
    if any("sub_error_ps" not in r for r in rows):
        return span, None
    return span, max(abs(r["sub_error_ps"]) for r in rows)


def simulate(corner, name, text, t_end):
    """Time and the twelve waves of one filled deck, and the sub-line current."""
    text = text.replace(".include header.spice\n.include cells.spice", corner.includes())
    text = deck.with_dac_reference(text, corner.dac_presets(), "sub_line.sp", supply="vdd")
    data, _ = corner.run(name, text.replace("waves.txt", f"{name}.txt"), t_end)
    t, columns = edges.read_wrdata(data, t_end=t_end)
    log = (corner.folder / f"{name}.log").read_text(errors="replace")
    current = re.search(r"(?m)^sub_current\s*=\s*(\S+)", log)
    if not current:
        raise BenchError(f"{name}: no sub_current in the log")
    return t, list(columns.values()), -float(current[1])


def run(corner, name, codes, band):
    """Pair figures of one run with a trim code on each pair, and the sub-line current."""
    t, waves, current = simulate(corner, name, fill(codes, band), T_END)
    result = pair_figures(t, waves)
    for row, code in zip(result, codes):
        row["code"] = code
    return result, current


def step_schedule(starts=STEP_STARTS, codes=STEP_CODES):
    """Trim code of each pair in each window, and the (start, stop) of each window's read."""
    count = (len(codes) - 1) // len(starts) + 1
    if starts[0] != codes[0] or starts[-1] + count - 1 != codes[-1]:
        raise BenchError(f"pairs starting at {starts} do not cover codes {codes[0]} to {codes[-1]}")
    schedule = [tuple(start + w for start in starts) for w in range(count)]
    reads = [(STEP_FIRST, STEP_FIRST + STEP_READ)]
    for before, after in zip(schedule, schedule[1:]):
        off = max((b & ~a).bit_length() for b, a in zip(before, after))
        settle = STEP_SETTLE_LONG if off > STEP_LONG_BIT else STEP_SETTLE
        begin = reads[-1][1] + settle
        reads.append((begin, begin + STEP_READ))
    return schedule, reads


def fill_steps(schedule, reads, band):
    """The deck with the trim drivers stepped from one window's codes to the next at the end of
    each read, through 10 ps ramps."""
    text = fill(schedule[0], band)
    changes = [stop for _, stop in reads[:-1]]

    def stepped(match):
        pair, bit = int(match[1]), int(match[2])
        levels = ["{vdd}" if not codes[pair] >> bit & 1 else "0" for codes in schedule]
        points = [f"0 {levels[0]}"]
        for moment, before, after in zip(changes, levels, levels[1:]):
            points += [f"{moment:.4e} {before}", f"{moment + 10e-12:.4e} {after}"]
        return f"vt{pair}_{bit} nt{pair}_{bit} 0 pwl({' '.join(points)})"

    text, found = re.subn(r"(?m)^vt(\d)_(\d) nt\1_\2 0 \{.*\}$", stepped, text)
    if found != 24:
        raise BenchError(f"sub_line.sp has {found} trim sources, not 24")
    text, found = re.subn(r"(?m)^\.tran (\S+) \S+", lambda m: f".tran {m[1]} {reads[-1][1]:.4e}", text, count=1)
    if not found:
        raise BenchError("sub_line.sp has no .tran line")
    return text


def stitch(sweeps):
    """One sweep from pair sweeps given as {code: error} in code order, each shifted to meet the
    one before it at the code they share, which removes the small offsets between pairs."""
    codes, errors = [], []
    for sweep in sweeps:
        shift = 0.0
        if codes:
            if codes[-1] not in sweep:
                raise BenchError(f"pair sweep from code {min(sweep)} does not share code {codes[-1]}")
            shift = errors[-1] - sweep[codes[-1]]
        for code in sorted(sweep):
            if codes and code <= codes[-1]:
                continue
            codes.append(code)
            errors.append(sweep[code] + shift)
    return codes, errors


def step_figures(codes, errors, expected=STEP_CODES):
    """Largest step of the pair error between adjacent codes, the code it steps into, the mean
    step and their ratio. Steps count by magnitude, so a step against the trend is as large as
    one with it. The sweep must hold every expected code once, each with a finite error."""
    if len(codes) != len(errors):
        raise BenchError(f"{len(codes)} codes against {len(errors)} errors")
    if sorted(codes) != list(expected):
        missing = sorted(set(expected) - set(codes))
        raise BenchError(f"sweep codes are not {expected[0]} to {expected[-1]} once each"
                         + (f", missing {missing}" if missing else ""))
    order = np.argsort(codes)
    try:
        values = np.array([float(errors[i]) for i in order])
    except (TypeError, ValueError):
        values = np.array([math.nan])
    if not np.all(np.isfinite(values)):
        raise BenchError("pair error is not a number")
    steps = np.abs(np.diff(values))
    mean = float(np.mean(steps))
    if not mean > 0:
        raise BenchError("mean trim step is zero")
    index = int(np.argmax(steps))
    return {"ratio": float(steps[index] / mean), "largest": float(steps[index]),
            "at_code": int(np.asarray(codes)[order][index + 1]), "mean": mean}


def read_steps(t, waves, schedule, reads):
    """The stitched sweep of codes and pair errors from the waves of a stepped deck."""
    sweeps = [{} for _ in schedule[0]]
    for codes, read in zip(schedule, reads):
        for pair, row in enumerate(pair_figures(t, waves, read)):
            sweeps[pair][codes[pair]] = row["error"]
    return stitch(sweeps)


def step_sweep(corner, band):
    """Trim step figures from one stepped deck on one band."""
    schedule, reads = step_schedule()
    t, waves, _ = simulate(corner, f"steps_band{band}", fill_steps(schedule, reads, band), reads[-1][1])
    return step_figures(*read_steps(t, waves, schedule, reads))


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
    steps = step_sweep(corner, BAND_AT_4GHZ.get(corner.name, 3))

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
    print(f"trim_step_largest_ps = {steps['largest'] * 1e12:.3f}")
    print(f"trim_step_at_code = {steps['at_code']}")
    print(f"trim_step_mean_ps = {steps['mean'] * 1e12:.3f}")
    print(f"trim_step_ratio = {steps['ratio']:.3f}")
    print(f"stalls = {corner.stalls}")
    print(f"simulated_ns = {corner.simulated_s * 1e9:.2f}")
    print(f"time_points = {corner.time_points}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("sub_line", main)
