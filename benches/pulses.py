"""Full pulses and runts on a clock output.

The waveform is split into a low zone below 0.2 vdd, a high zone above 0.8 vdd and the band
between them. An excursion from the low zone back into it is a full pulse when it reaches the high
zone and stays above vdd/2 for FULL_SHARE of the nominal width, from its first rising crossing of
vdd/2 to its last falling one, and a runt otherwise. A dip from the high zone into the band and
back is a runt as well. An output that rests high is mirrored first. Excursions cut by the start
or end of the record are not counted.
"""

from dataclasses import dataclass

import numpy as np

from edges import EdgeError

LOW = 0.2
HIGH = 0.8
FULL_SHARE = 0.6


@dataclass(frozen=True)
class Counts:
    full: int
    runts: int
    runt_times: tuple = ()


def _inputs(t, v, vdd, width):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
        vdd, width = float(vdd), float(width)
    except (TypeError, ValueError):
        raise EdgeError("time, signal, vdd and width must be numbers") from None
    if t.ndim != 1 or t.shape != v.shape:
        raise EdgeError("time and signal must be 1-d arrays of one length")
    if t.size < 3:
        raise EdgeError(f"{t.size} samples, need at least 3")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise EdgeError("time or signal is not finite")
    if np.any(np.diff(t) <= 0):
        raise EdgeError("time does not increase")
    if not (np.isfinite(vdd) and vdd > 0 and np.isfinite(width) and width > 0):
        raise EdgeError("vdd and the nominal width must be positive")
    if width > t[-1] - t[0]:
        raise EdgeError("the waveform is shorter than one nominal width")
    return t, v, vdd, width


def _crossing(t, v, k, level):
    """Time at which v crosses level between samples k and k + 1."""
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def count(t, v, vdd, width, rest="low"):
    """Full pulses and runts of v, with width the nominal high time of a pulse (the nominal low
    time with rest="high"). runt_times holds the time each runt leaves its zone."""
    t, v, vdd, width = _inputs(t, v, vdd, width)
    if rest == "high":
        v = vdd - v
    elif rest != "low":
        raise EdgeError(f"rest must be low or high, not {rest!r}")

    zone = np.ones(v.size, dtype=int)
    zone[v < LOW * vdd] = 0
    zone[v > HIGH * vdd] = 2
    change = np.flatnonzero(np.diff(zone)) + 1
    runs = zone[np.concatenate(([0], change))]
    starts = np.concatenate(([0], change))

    full, runt_times = 0, []
    middle = vdd / 2

    # dips of the high zone that turn back
    for i in range(1, len(runs) - 1):
        if runs[i] == 1 and runs[i - 1] == 2 and runs[i + 1] == 2:
            runt_times.append(_crossing(t, v, starts[i] - 1, HIGH * vdd))

    # excursions from the low zone back into it
    lows = np.flatnonzero(runs == 0)
    for i, j in zip(lows, lows[1:]):
        first, last = starts[i + 1], starts[j]
        leave = _crossing(t, v, first - 1, LOW * vdd)
        if runs[i + 1:j].max() < 2:
            runt_times.append(leave)
            continue
        above = np.flatnonzero(v[first:last] >= middle) + first
        rise = _crossing(t, v, above[0] - 1, middle)
        fall = _crossing(t, v, above[-1], middle)
        if fall - rise >= FULL_SHARE * width:
            full += 1
        else:
            runt_times.append(leave)
    runt_times.sort()
    return Counts(full=full, runts=len(runt_times), runt_times=tuple(runt_times))
