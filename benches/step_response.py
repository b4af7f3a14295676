"""Checks and figures of the short transistor cycles that follow a behavioural settling run."""

import numpy as np

from edges import EdgeError


def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise EdgeError(f"{name} must be a 1-d array of finite values")
    return values


def divider_counts(stop, input_period):
    """Input cycles between successive stop edges, rounded to whole cycles."""
    stop = _times(stop, "stop edges")
    if not input_period > 0:
        raise EdgeError("input period must be positive")
    if stop.size < 2:
        raise EdgeError(f"{stop.size} stop edges, need at least 2")
    intervals = np.diff(stop)
    if np.any(intervals <= 0):
        raise EdgeError("stop edges are out of order")
    return np.rint(intervals / input_period).astype(int)


def sampled_counts(t, lines, times, threshold):
    """Number of lines above threshold at each sample time, as the decoder counts ones."""
    t = _times(t, "time")
    times = _times(times, "sample times")
    if not lines:
        raise EdgeError("no lines to sample")
    if times.size == 0:
        raise EdgeError("no sample times")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise EdgeError("time must increase")
    if times.min() < t[0] or times.max() > t[-1]:
        raise EdgeError("a sample time lies outside the run")
    counts = np.zeros(times.size, dtype=int)
    for line in lines:
        line = _times(line, "line")
        if line.shape != t.shape:
            raise EdgeError("a line and time differ in length")
        counts += np.interp(times, t, line) > threshold
    return counts


def sampling_offset(differences, counts, taps):
    """Mean delay from each stop edge to the instant at which the tdc flops sample, from the tap
    times (after the reference edge) and the count each cycle read. A count of c places the
    instant between taps c-1 and c, and its middle is taken."""
    differences = _times(differences, "differences")
    taps = _times(taps, "taps")
    counts = np.asarray(counts)
    if differences.size == 0 or differences.shape != counts.shape:
        raise EdgeError("need one count for each difference")
    if taps.size < 2 or np.any(np.diff(taps) <= 0):
        raise EdgeError("taps must be at least two increasing times")
    if np.any(counts <= 0) or np.any(counts >= taps.size):
        raise EdgeError("a saturated count places no sampling instant")
    middles = (taps[counts - 1] + taps[counts]) / 2
    return float(np.mean(differences - middles))


def step_error_pct(transistor, model):
    """Normalised RMS difference of two phase-step responses, in % of the model's RMS."""
    transistor = _times(transistor, "transistor errors")
    model = _times(model, "model errors")
    if model.size == 0 or transistor.shape != model.shape:
        raise EdgeError("responses must have one error for each of the same cycles")
    scale = np.sqrt(np.mean(model ** 2))
    if not scale > 0:
        raise EdgeError("model response is zero")
    return float(100 * np.sqrt(np.mean((transistor - model) ** 2)) / scale)


def cycle_means(t, v, starts, period):
    """Time average of v over each cycle from its start, by the trapezoid rule."""
    t = _times(t, "time")
    v = _times(v, "signal")
    starts = _times(starts, "cycle starts")
    if t.size < 2 or t.shape != v.shape or np.any(np.diff(t) <= 0):
        raise EdgeError("time must increase and match the signal")
    if not period > 0:
        raise EdgeError("period must be positive")
    if starts.size == 0 or starts.min() < t[0] or starts.max() + period > t[-1]:
        raise EdgeError("a cycle lies outside the run")
    means = []
    for start in starts:
        inside = (t > start) & (t < start + period)
        times = np.concatenate([[start], t[inside], [start + period]])
        values = np.interp(times, t, v)
        means.append(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / period)
    return np.array(means)


def correction_fault(errors, codes, held):
    """Why the loop did not correct a phase step, or None. Over the cycles the code must sit on the
    side of the held code that shortens the error (a late stop edge asks for a faster oscillator
    and a higher code), and the error must end smaller than it started."""
    errors = _times(errors, "errors")
    codes = _times(codes, "codes")
    if errors.size < 2 or errors.shape != codes.shape:
        raise EdgeError("need a code for each error, over at least two cycles")
    if errors[0] == 0:
        raise EdgeError("the first error is zero, so no correction has a sign")
    shift = float(np.mean(codes - held))
    if np.sign(shift) != np.sign(errors[0]):
        return f"the code moved {shift:+.3f} lsb against a first error of {errors[0] * 1e12:+.1f} ps"
    if abs(errors[-1]) >= abs(errors[0]):
        return f"the error went from {errors[0] * 1e12:+.1f} to {errors[-1] * 1e12:+.1f} ps"
    return None


def frequency_correction_fault(codes, preset, held, settle=2):
    """Why the loop did not correct a fine-code offset, or None. After the cycles in which the
    logic still holds its preset, the code must lie on the held side of the preset on average."""
    codes = _times(codes, "codes")
    if codes.size <= settle:
        raise EdgeError(f"{codes.size} codes, need more than {settle}")
    if preset == held:
        raise EdgeError("the preset equals the held code, so no correction has a sign")
    shift = float(np.mean(codes[settle:]) - preset)
    if np.sign(shift) != np.sign(held - preset):
        return f"the code moved {shift:+.3f} lsb from the preset, away from the held code {held:.3f}"
    return None



def count_corrections(taps, lock_tap=7):
    """Move of the sampling instant from the lock point for each tdc count from 0 to the number of
    taps: the middle of the interval that the count places it in, less the time of the lock tap.
    The two saturated counts are taken half a step beyond the end taps."""
    taps = _times(taps, "taps")
    if taps.size < 2 or np.any(np.diff(taps) <= 0):
        raise EdgeError("taps must be at least two increasing times")
    if not 0 <= lock_tap < taps.size:
        raise EdgeError(f"lock tap {lock_tap} lies outside {taps.size} taps")
    step = (taps[-1] - taps[0]) / (taps.size - 1)
    bounds = np.concatenate([[taps[0] - step], taps, [taps[-1] + step]])
    return (bounds[:-1] + bounds[1:]) / 2 - taps[lock_tap]


def stop_drift(reference, differences, period, first=0, last=2):
    """Drift of the stop edge a reference period while the codes are held, from the stop edges
    of reference cycles first and last. It is read from the stop edges alone, so a move of the
    reference between those cycles does not enter it."""
    reference = _times(reference, "reference edges")
    differences = _times(differences, "differences")
    if reference.shape != differences.shape:
        raise EdgeError("need one difference for each reference edge")
    if not period > 0:
        raise EdgeError("period must be positive")
    if not 0 <= first < last < reference.size:
        raise EdgeError(f"cycles {first} and {last} do not lie in order within {reference.size}")
    stop = reference + differences
    return float((stop[last] - stop[first]) / (last - first) - period)
