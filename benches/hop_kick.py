#!/usr/bin/env python3
"""Band-hop kick of the transistor oscillator, with the band step measured as the logic does."""

import re

import numpy as np

import deck
import edges
from deck import BenchError, Corner

TARGET_HZ = 4.0e9
REFERENCE_PERIOD = 4.0e-9
RATIO = 16

# band_search counts the divider over four windows of 1024 reference cycles
LONG_S = 4 * 1024 * REFERENCE_PERIOD

# band_hop thresholds in 1/16 lsb
LOW = 6 * 16
HIGH = 58 * 16
MID = 512
BEND_SHIFT = 10 + 11

# hop plan on one power-up: a span for the frequency before each hop and one period after it
FIT_SPAN = 1.5e-9
AFTER = 0.3e-9
HOP_UP = deck.POWER_UP + FIT_SPAN
RETURN = HOP_UP + REFERENCE_PERIOD + AFTER

# The return to the codes of the hop down moves the band bank back, so the fit span waits for the
# fine path and the band nodes to settle first.
RETURN_SETTLE = 1.0e-9
HOP_DOWN = RETURN + RETURN_SETTLE + FIT_SPAN
HOP_END = HOP_DOWN + REFERENCE_PERIOD + AFTER

# The band probes only pick the band that the step run checks, so they run shorter. The slowest
# band is held through power-up, which has the longest window for its few edges.
PROBE_BANDS = (15, 0, 8)
PROBE_POWER_UP = 5.0e-9
PROBE_WINDOW = 1.0e-9
PROBE_MEASURE = 0.7e-9

# a fine step settles within 0.7 ns, and its window ends with the usual measuring span
FINE_WINDOW = 0.7e-9 + deck.MEASURE

# The band nets stall the solver at a 5 ps step in most runs here, and a 3 ps step runs at the
# same speed because the ring edges set the step, so runs start at 3 ps. At ff every deck of the
# bench also stalled at 3 ps, some of them several nanoseconds in, so ff starts at 2 ps. The stall
# ladder is told the first step, because a run that stalls at 3 ps otherwise repeats that step.
FIRST_STEP = "3p"
CORNER_FIRST_STEP = {"ff": "2p"}


def band_holding(probes, target=TARGET_HZ):
    """Highest band still at or above target at mid code, from a few probed bands.

    The period is nearly linear in the band code, so 1/f is interpolated between probes. The
    result keeps a neighbour on each side."""
    if len(probes) < 2:
        raise BenchError("band choice needs at least two probed bands")
    bands = np.array(sorted(probes))
    inverse = np.array([1.0 / probes[b] for b in bands])
    if not np.all(np.isfinite(inverse)) or np.any(np.diff(inverse) <= 0):
        raise BenchError(f"probed bands are not ordered in frequency: {probes}")
    crossing = float(np.interp(1.0 / target, inverse, bands, left=-1.0, right=16.0))
    return int(min(max(np.floor(crossing), 1), 14))


def counts(frequency):
    """Divider count over the long window of band_search."""
    if not np.isfinite(frequency) or frequency <= 0:
        raise BenchError(f"frequency {frequency} cannot be counted")
    return int(frequency * LONG_S / RATIO)


def band_step(f_low, f_high, f_slower, f_faster):
    """Band steps toward the slower and the faster neighbour in 1/16 lsb, and gain32, from the
    fine codes 16 and 48 and both neighbours at 32, in the integer arithmetic of band_search."""
    low, high = counts(f_low), counts(f_high)
    slower, faster = counts(f_slower), counts(f_faster)
    gain32 = high - low
    if gain32 <= 0 or gain32 > 1023:
        raise BenchError(f"fine gain of {gain32} counts over 32 codes is out of range")
    steps = []
    for difference in (low + high - 2 * slower, 2 * faster - low - high):
        step = (max(difference, 0) << 8) // gain32
        if step > 1023:
            raise BenchError(f"band step of {step / 16:.1f} lsb does not fit the stored code")
        steps.append(step)
    return steps[0], steps[1], gain32


def landing(code, step, gain32, direction):
    """Landing code of band_hop in 1/16 lsb from the stored band, with the step of the pair
    crossed; direction +1 is a hop to the faster band."""
    if direction not in (1, -1):
        raise BenchError(f"hop direction {direction} is not +1 or -1")
    if direction > 0:
        return code - step - (((code - MID - step) * step * gain32) >> BEND_SHIFT)
    return code + step + (((code - MID + step) * step * gain32) >> BEND_SHIFT)


def hysteresis(step_down, step_up, gain32):
    """Least distance in lsb from a landing code to the opposite threshold, at the codes nearest
    that threshold from which a hop can start."""
    up = landing(HIGH, step_up, gain32, 1) - LOW
    down = HIGH - landing(LOW - 1, step_down, gain32, -1)
    return min(up, down) / 16


def worst_kick(up, down):
    if not (np.isfinite(up) and np.isfinite(down)):
        raise BenchError("a hop gave no kick")
    return max(abs(up), abs(down))


def whole_code(code):
    return min(max((code + 8) // 16, 0), 63)


def phase_error(times, hop, period=REFERENCE_PERIOD, span=FIT_SPAN):
    """Ring phase error in seconds one period after the hop, against the edges the ring would
    have had at the frequency fitted over the span before the hop. Returns that error, the edges
    after the hop and the error at each."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise BenchError("edge times must be finite and rising")
    first = np.searchsorted(times, hop - span)
    fitted = times[first:np.searchsorted(times, hop)]
    if len(fitted) < 4:
        raise BenchError(f"only {len(fitted)} edges before the hop")
    index = np.arange(len(fitted))
    slope, start = np.polyfit(index, fitted, 1)
    after = times[first + len(fitted):]
    if len(after) < 2 or after[-1] < hop + period:
        raise BenchError("the edges end before one period after the hop")
    expected = start + slope * np.arange(len(fitted), len(fitted) + len(after))
    errors = after - expected
    return float(np.interp(hop + period, after, errors)), after, errors


def residual_ppm(times, hop, period=REFERENCE_PERIOD, span=FIT_SPAN, tail=1.0e-9):
    """Frequency over the last stretch of the period after the hop against that before it."""
    times = np.asarray(times, dtype=float)
    before = times[(times >= hop - span) & (times <= hop)]
    end = times[(times >= hop + period - tail) & (times <= hop + period)]
    if len(before) < 3 or len(end) < 3:
        raise BenchError("too few edges to compare frequencies across the hop")
    f_before = (len(before) - 1) / (before[-1] - before[0])
    f_end = (len(end) - 1) / (end[-1] - end[0])
    return 1e6 * (f_end / f_before - 1)


def driver_skew(t, columns, hop, vdd, until=None):
    """Spread of the mid-supply crossings of the code-driver outputs that switch at the hop and
    hold until the next code change, if any."""
    if until is None:
        until = t[-1] + 1.0
    moments = []
    for name, wave in columns.items():
        if not re.fullmatch(r"(v\()?xcore\.(band|fine)\d\)?", name):
            continue
        wave = np.asarray(wave)
        before = wave[np.searchsorted(t, hop - 10e-12)]
        after = wave[min(np.searchsorted(t, until), len(t)) - 1]
        if abs(after - before) < vdd / 2:
            continue
        edge = "rise" if after > before else "fall"
        found = edges.crossings(t, wave, vdd / 2, edge)
        found = found[(found > hop - 10e-12) & (found < until)]
        if not len(found):
            raise BenchError(f"{name} never crosses mid-supply after the hop")
        moments.append(found[0])
    if not moments:
        raise BenchError("no code driver switched at the hop")
    return max(moments) - min(moments)


def held_frequencies(corner, name, held, power_up=deck.POWER_UP, measure=deck.MEASURE,
                     first_step=FIRST_STEP):
    """Frequency at the end of each (codes, length) window, the first being power-up and measured
    over the usual span."""
    starts, moment = [0.0], power_up
    for _, length in held[1:]:
        starts.append(moment)
        moment += length
    stops = starts[1:] + [moment]
    windows = list(zip(starts, [codes for codes, _ in held]))
    text = deck.stepped_deck(corner, name, windows, moment, f"{name}.txt")
    text = re.sub(r"(?m)^(\.tran \S+ \S+ \S+ )\S+", lambda m: f"{m[1]}{first_step}", text)
    text = deck.saving_only(text, ["v(xcore.ph0)", "v(xcore.ph8)"])
    data, _ = corner.run(name, text, moment, first_step=first_step)
    t, columns = edges.read_wrdata(data, t_end=moment)
    v = next(iter(columns.values()))
    spans = [deck.MEASURE] + [measure] * (len(stops) - 1)
    return [deck.measured_frequency(t, v, stop - span, stop) for stop, span in zip(stops, spans)]


def hop_deck(corner, name, windows):
    text = (deck.ROOT / "benches" / "hop_kick.sp").read_text()
    codes = "\n".join([
        deck.stepped_controls(windows, corner.vdd),
        deck.clocking_instance(),
        deck.samplers(),
        deck.start_conditions(corner.vdd, dac=corner.dac_presets()),
    ]) + "\n"
    (corner.folder / f"{name}_codes.sp").write_text(codes)
    text = text.replace(".include corner.sp\n.include cells.sp", corner.includes())
    text = text.replace(".include codes.sp", f".include {name}_codes.sp")
    text = re.sub(r"(?m)^\.param hop_up=.*$", f".param hop_up={HOP_UP:.4e} hop_down={HOP_DOWN:.4e}", text)
    text = re.sub(r"(?m)^(\.tran \S+ )\S+", lambda m: f"{m[1]}{HOP_END:.4e}", text)
    text = text.replace("wrdata hops.txt", f"wrdata {name}.txt")
    if ".include corner.sp" in text or f"{name}_codes.sp" not in text:
        raise BenchError("hop_kick.sp lacks its .include lines")
    return text


def hops(corner, name, up_from, up_to, down_from, down_to, first_step=FIRST_STEP):
    """Kick, residual and driver skew of the hop up and then the hop down, on one power-up."""
    windows = [(0.0, up_from), (HOP_UP, up_to), (RETURN, down_from), (HOP_DOWN, down_to)]
    data, _ = corner.run(name, hop_deck(corner, name, windows), HOP_END, first_step=first_step)
    t, columns = edges.read_wrdata(data, t_end=HOP_END)
    ring = next(iter(columns.values()))
    times = edges.crossings(t, ring, 0.0, "rise")

    results = []
    for label, hop, until in (("up", HOP_UP, RETURN), ("down", HOP_DOWN, HOP_END)):
        held = times[times < until]
        error, after_edges, errors = phase_error(held, hop)
        with open(corner.folder / f"hop_{label}.csv", "w") as out:
            out.write("t_after_hop_ps,phase_error_ps\n")
            for moment, value in zip(after_edges, errors):
                out.write(f"{(moment - hop) * 1e12:.2f},{value * 1e12:.3f}\n")
        results.append((error, residual_ppm(held, hop), driver_skew(t, columns, hop, corner.vdd, until)))
    return results


def main():
    corner = Corner.from_environment()
    first_step = CORNER_FIRST_STEP.get(corner.name, FIRST_STEP)

    # band holding the target at mid code
    probes = held_frequencies(corner, "bands", [(deck.codes_for(band=b, fine=32), PROBE_WINDOW)
                                                for b in PROBE_BANDS],
                              power_up=PROBE_POWER_UP, measure=PROBE_MEASURE, first_step=first_step)
    band = band_holding(dict(zip(PROBE_BANDS, probes)))
    for attempt in range(3):
        f_neighbour, f_low, f_high, f_faster = held_frequencies(corner, f"step{band}", [
            (deck.codes_for(band=band + 1, fine=32), 0.0),
            (deck.codes_for(band=band, fine=16), FINE_WINDOW),
            (deck.codes_for(band=band, fine=48), FINE_WINDOW),
            (deck.codes_for(band=band - 1, fine=32), FINE_WINDOW),
        ], first_step=first_step)
        middle = (f_low + f_high) / 2
        if middle >= TARGET_HZ > f_neighbour:
            break
        shifted = band - 1 if middle < TARGET_HZ else band + 1
        if not 1 <= shifted <= 14 or attempt == 2:
            raise BenchError(f"no band between 1 and 14 holds {TARGET_HZ / 1e9} GHz at mid code")
        band = shifted

    # band step and landing codes as band_search and band_hop compute them
    step_down, step_up, gain32 = band_step(f_low, f_high, f_neighbour, f_faster)
    up_code, down_code = HIGH, LOW - 16
    up_landing = whole_code(landing(up_code, step_up, gain32, 1))
    down_landing = whole_code(landing(down_code, step_down, gain32, -1))

    (kick_up, residual_up, skew_up), (kick_down, residual_down, skew_down) = hops(
        corner, "hops",
        deck.codes_for(band=band, fine=up_code // 16), deck.codes_for(band=band - 1, fine=up_landing),
        deck.codes_for(band=band, fine=down_code // 16), deck.codes_for(band=band + 1, fine=down_landing),
        first_step=first_step)

    with open(corner.folder / "hop_kick.csv", "w") as out:
        out.write("hop,band_from,fine_from,band_to,fine_to,kick_ps,residual_ppm,driver_skew_ps\n")
        out.write(f"up,{band},{up_code // 16},{band - 1},{up_landing},{kick_up * 1e12:.3f},{residual_up:.1f},"
                  f"{skew_up * 1e12:.2f}\n")
        out.write(f"down,{band},{down_code // 16},{band + 1},{down_landing},{kick_down * 1e12:.3f},"
                  f"{residual_down:.1f},{skew_down * 1e12:.2f}\n")
        out.write(f"# f16 {f_low:.6e} f48 {f_high:.6e} slower {f_neighbour:.6e} faster {f_faster:.6e} "
                  f"gain32 {gain32}\n")

    print(f"band = {band}")
    print(f"kick_ps = {worst_kick(kick_up, kick_down) * 1e12:.2f}")
    print(f"kick_up_ps = {abs(kick_up) * 1e12:.2f}")
    print(f"kick_down_ps = {abs(kick_down) * 1e12:.2f}")
    print(f"hysteresis_codes = {hysteresis(step_down, step_up, gain32):.2f}")
    print(f"band_step_lsb = {step_down / 16:.2f}")
    print(f"band_step_up_lsb = {step_up / 16:.2f}")
    print(f"stalls = {corner.stalls}")
    print(f"simulated_ns = {corner.simulated_s * 1e9:.1f}")
    print(f"time_points = {corner.time_points}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("hop_kick", main)
