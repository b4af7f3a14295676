"""Measurements of the model bench: band choice, block figures and loop responses."""

import math
import re

import numpy as np

LINE = re.compile(r"^(\w+)((?: -?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)*)\s*$")


class FigureError(ValueError):
    pass


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise FigureError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise FigureError(f"{name} holds a value that is not finite")
    return values


def band_for(low, high, target, headroom=8, codes=64):
    """Band whose fine range holds the target with headroom codes at each end, and its fine code.

    Band code up lowers the frequency. Of the bands that hold the target, the one whose code lies
    nearest mid-scale is taken."""
    low = _finite(low, "low band edges")
    high = _finite(high, "high band edges")
    if low.size != high.size:
        raise FigureError("low and high band edges differ in length")
    if np.any(high <= low):
        raise FigureError("a band's fine range does not rise with the code")
    best = None
    for band, (bottom, top) in enumerate(zip(low, high)):
        code = (target - bottom) / (top - bottom) * (codes - 1)
        if headroom <= code <= codes - 1 - headroom:
            if best is None or abs(code - (codes - 1) / 2) < abs(best[1] - (codes - 1) / 2):
                best = (band, code)
    if best is None:
        raise FigureError(f"no band holds {target / 1e9:.3f} GHz with {headroom} fine codes of headroom "
                          f"(bands span {low.min() / 1e9:.3f} to {high.max() / 1e9:.3f} GHz)")
    return best


def fine_shape(frequencies):
    """Frequencies at a rising list of fine codes as a share of the span from the first to the last."""
    frequencies = _finite(frequencies, "fine frequencies")
    if frequencies.size < 2 or not frequencies[-1] > frequencies[0]:
        raise FigureError("the fine codes do not raise the frequency from the first to the last")
    return (frequencies - frequencies[0]) / (frequencies[-1] - frequencies[0])


def delay_modulo(late, early, period):
    """Delay of each late edge after its early edge, folded into plus or minus half a period."""
    late = _finite(late, "late edges")
    early = _finite(early, "early edges")
    if late.size != early.size:
        raise FigureError("edge lists differ in length")
    if not period > 0:
        raise FigureError("period must be positive")
    difference = late - early
    return difference - period * np.round(difference / period)


def line_lsb(starts, ends, stages=15, count=3):
    """Mean delay per stage from each start edge to the matching end edge of a delay line."""
    starts = _finite(starts, "start edges")
    ends = _finite(ends, "end edges")
    if starts.size < count or ends.size < count:
        raise FigureError(f"{starts.size} start and {ends.size} end edges, need {count} of each")
    delays = ends[:count] - starts[:count]
    if np.any(delays <= 0):
        raise FigureError("an end edge comes before its start edge")
    return float(delays.mean()) / stages


def clock_to_output(clocks, outputs, period, ratio):
    """Delay of the second output edge after the clock edge before it, with the output period
    checked against the ratio."""
    clocks = _finite(clocks, "clock edges")
    outputs = _finite(outputs, "output edges")
    if outputs.size < 2:
        raise FigureError(f"{outputs.size} output edges, need two")
    counted = (outputs[1] - outputs[0]) / period
    if abs(counted - ratio) > 0.1:
        raise FigureError(f"the output period is {counted:.2f} clock periods, not {ratio}")
    before = clocks[clocks < outputs[1]]
    if before.size == 0:
        raise FigureError("no clock edge before the output edge")
    return float(outputs[1] - before[-1])


def slope(codes, values):
    """Least-squares change of a value for one code."""
    codes = _finite(codes, "codes")
    values = _finite(values, "values")
    if codes.size != values.size or codes.size < 2 or np.ptp(codes) == 0:
        raise FigureError("a slope needs two or more distinct codes with one value each")
    return float(np.polyfit(codes, values, 1)[0])


def step_response(errors, start, before=16):
    """Phase error after a step at index start, less its mean over the cycles before."""
    errors = _finite(errors, "errors")
    if start < before or start >= errors.size - 1:
        raise FigureError(f"step at cycle {start} leaves too few cycles on one side")
    return errors[start:] - errors[start - before:start].mean()


def frequency_response(step, f_ref, frequencies):
    """Transfer function from a step response sampled once a reference cycle, normalised to its
    final value."""
    step = _finite(step, "step response")
    if step.size < 8:
        raise FigureError("step response is shorter than 8 cycles")
    final = step[-max(4, step.size // 8):].mean()
    if abs(final) < 1e-12:
        raise FigureError("step response ends at zero")
    impulse = np.diff(np.concatenate([[0.0], step / final]))
    z = np.exp(-2j * np.pi * np.outer(np.asarray(frequencies), np.arange(impulse.size)) / f_ref)
    return z @ impulse


def bandwidth_peaking(step, f_ref, points=2000):
    """-3 dB bandwidth (Hz) and peaking (dB) of a closed loop from its step response."""
    if not f_ref > 0:
        raise FigureError("reference frequency must be positive")
    frequencies = np.logspace(math.log10(f_ref) - 4, math.log10(f_ref / 2), points)
    magnitude = 20 * np.log10(np.abs(frequency_response(step, f_ref, frequencies)) + 1e-30)
    peaking = max(float(magnitude.max()), 0.0)
    below = np.flatnonzero(magnitude < -3.0)
    if below.size == 0:
        raise FigureError("the response never falls 3 dB below its low-frequency gain")
    i = below[0]
    if i == 0:
        raise FigureError("the response is already 3 dB down at the lowest frequency")

    # interpolate the crossing in log frequency
    x0, x1 = math.log10(frequencies[i - 1]), math.log10(frequencies[i])
    y0, y1 = magnitude[i - 1], magnitude[i]
    return 10 ** (x0 + (x1 - x0) * (-3.0 - y0) / (y1 - y0)), peaking


def settle_time(times, errors, start, tolerance):
    """Time from start until the error stays within tolerance; the last sample must be inside."""
    times = _finite(times, "times")
    errors = _finite(errors, "errors")
    if times.size != errors.size:
        raise FigureError("times and errors differ in length")
    if np.any(np.diff(times) <= 0):
        raise FigureError("times do not increase")
    if not tolerance > 0:
        raise FigureError("tolerance must be positive")
    after = times >= start
    if not np.any(after):
        raise FigureError("no sample after the start")
    times, errors = times[after], errors[after]
    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if outside.size == 0:
        return float(times[0] - start)
    if outside[-1] == errors.size - 1:
        raise FigureError(f"error {errors[-1]:.3g} still outside {tolerance:.3g} at the last sample")
    return float(times[outside[-1] + 1] - start)


def slowest(results):
    """The (old, new, time) of the slowest relock among those that settled."""
    settled = [result for result in results if result[2] is not None]
    if not settled:
        raise FigureError("no relock settled")
    times = _finite([time for _, _, time in settled], "relock times")
    return settled[int(times.argmax())]


def tdc_step_error(scale, ratio, lsb, f_ref):
    """Measured TDC step of one main phase against the model's own step, in percent, signed.

    The logic's tdc_scale is the ratio times the summed step of 64 phase steps in half LSB, and
    the model's retimer delays the stop by T/8 of the locked DCO period a phase."""
    values = _finite([scale, ratio, lsb, f_ref], "tdc step inputs")
    scale, ratio, lsb, f_ref = values
    if ratio != round(ratio) or not 8 <= ratio <= 31:
        raise FigureError(f"ratio {ratio} is not a divider ratio")
    if not (lsb > 0 and f_ref > 0 and scale > 0):
        raise FigureError("tdc scale, lsb and reference frequency must be positive")
    measured = scale / (ratio * 128)
    model = 1 / (8 * ratio * f_ref * lsb)
    return (measured / model - 1) * 100, measured, model


def parse_log(text):
    """Records of the model bench log: each line a word followed by numbers."""
    records = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("@"):
            continue
        match = LINE.match(line[1:])
        if not match:
            raise FigureError(f"line {number} of the model log is garbled: {line!r}")
        values = [float(word) for word in match.group(2).split()]
        records.setdefault(match.group(1), []).append(values)
    return records


def relock_times(records, tolerance, tail=200):
    """Time from each ratio write until the edge error stays within tolerance of its final mean,
    or None for a change that did not lock or settle within its log.

    Records: 'change' (episode, time of the write in ps, old ratio, new ratio), 'edge' (episode,
    time in ps, stop minus reference in ps, reference shift in ps) and 'nolock' (episode)."""
    changes = records.get("change", [])
    edges = records.get("edge", [])
    if not changes:
        raise FigureError("no ratio change in the model log")
    unlocked = {int(_record(values, 1, "nolock")[0]) for values in records.get("nolock", [])}
    times = {}
    for episode, time, error, _ in (_record(edge, 4, "edge") for edge in edges):
        times.setdefault(int(episode), []).append((time, error))
    results = []
    for episode, written, old, new in (_record(change, 4, "change") for change in changes):
        samples = np.array(times.get(int(episode), []))
        if samples.shape[0] < tail + 2:
            raise FigureError(f"change {int(old)} to {int(new)} has {samples.shape[0]} edges")
        final = samples[-tail:, 1].mean()
        try:
            settled = settle_time(samples[:, 0], samples[:, 1] - final, written, tolerance)
        except FigureError:
            if not np.all(np.isfinite(samples)):
                raise
            settled = None
        results.append((int(old), int(new), None if int(episode) in unlocked else settled))
    return results


def _record(values, count, name):
    if len(values) != count:
        raise FigureError(f"{name} record has {len(values)} numbers, not {count}")
    return values


def drift_cases(records, ends, ratios):
    """Cases of the temperature drift, one for each end of calibration and ratio, with their
    totals and the first loss of lock.

    Records: 'drift' (end of calibration in C, ratio, band at the start, lowest and highest band
    in lock, hops, losses of lock, saturated cycles in lock, locked at the end) and 'drift_loss'
    (end of calibration, ratio, band, band before the last hop since lock or the band itself
    when there was none, temperature of the band table)."""
    expected = {(int(end), int(ratio)) for end in ends for ratio in ratios}
    cases = {}
    for values in records.get("drift", []):
        values = _whole(_record(values, 9, "drift"), "drift")
        calibrated, ratio, start, lowest, highest, hops, losses, saturated, locked = values
        key = (calibrated, ratio)
        if key not in expected:
            raise FigureError(f"drift record of no case: calibrated at {calibrated} C, ratio {ratio}")
        if key in cases:
            raise FigureError(f"two drift records for calibration at {calibrated} C and ratio {ratio}")
        bands_in_order = 0 <= lowest <= start <= highest <= 15
        if not bands_in_order or min(hops, losses, saturated) < 0 or locked not in (0, 1):
            raise FigureError(f"drift record {values} holds impossible values")
        cases[key] = {"start": start, "lowest": lowest, "highest": highest, "hops": hops,
                      "losses": losses, "saturated_cycles": saturated, "locked": locked}
    missing = sorted(expected - set(cases))
    if missing:
        raise FigureError(f"no drift record for calibration at {missing[0][0]} C and ratio {missing[0][1]}")

    # each loss of lock must come with its own record
    losses = []
    for values in records.get("drift_loss", []):
        calibrated, ratio, band, hopped_from = _whole(_record(values, 5, "drift_loss")[:4], "drift_loss")
        losses.append((calibrated, ratio, band, hopped_from, float(values[4])))
    for key, case in cases.items():
        found = sum(1 for loss in losses if loss[:2] == key)
        if found != case["losses"]:
            raise FigureError(f"calibration at {key[0]} C and ratio {key[1]} counts {case['losses']} "
                              f"losses of lock with {found} loss records")
    if len(losses) != sum(case["losses"] for case in cases.values()):
        raise FigureError("a drift loss record belongs to no case")
    return {
        "cases": cases,
        "losses": sum(case["losses"] for case in cases.values()),
        "hops": sum(case["hops"] for case in cases.values()),
        "saturated_cycles": sum(case["saturated_cycles"] for case in cases.values()),
        "unlocked_at_end": sum(1 - case["locked"] for case in cases.values()),
        "losses_without_hop": sum(1 for loss in losses if loss[2] == loss[3]),
        "first_loss": losses[0] if losses else None,
    }


def _whole(values, name):
    if any(value != round(value) for value in values):
        raise FigureError(f"{name} record {values} holds a value that is not a whole number")
    return [int(value) for value in values]
