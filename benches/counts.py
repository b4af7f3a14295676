"""Divider output periods counted in input edges."""

import numpy as np

from edges import EdgeError


def trigger_indices(clock_edges, output_edges):
    """Index of the input edge that each output edge follows, the last one before it."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if clock_edges.ndim != 1 or output_edges.ndim != 1:
        raise EdgeError("edges must be 1-d arrays")
    if clock_edges.size < 2 or np.any(np.diff(clock_edges) <= 0):
        raise EdgeError("input edges must be at least two and increasing")
    if output_edges.size and np.any(np.diff(output_edges) <= 0):
        raise EdgeError("output edges must increase")
    if not (np.all(np.isfinite(clock_edges)) and np.all(np.isfinite(output_edges))):
        raise EdgeError("edges must be finite")
    index = np.searchsorted(clock_edges, output_edges, side="right") - 1
    if np.any(index < 0) or np.any(output_edges > clock_edges[-1] + np.diff(clock_edges).max()):
        raise EdgeError("output edge outside the input edges")
    return index


def ratio_in_effect(writes, time):
    """Ratio of the last write at or before time; writes are (time, ratio) in time order."""
    if not writes:
        raise EdgeError("no ratio written")
    times = [moment for moment, _ in writes]
    if any(b < a for a, b in zip(times, times[1:])):
        raise EdgeError("writes are not in time order")
    before = [ratio for moment, ratio in writes if moment <= time]
    if not before:
        raise EdgeError(f"no ratio written before {time:.4g} s")
    return before[-1]


def ratio_errors(clock_edges, output_edges, writes, start, stop, periods):
    """Output periods between start and stop whose input count is not the ratio written before
    the period began, plus every period more or fewer than expected."""
    output_edges = np.asarray(output_edges, dtype=float)
    index = trigger_indices(clock_edges, output_edges)
    inside = (output_edges >= start) & (output_edges <= stop)
    times, index = output_edges[inside], index[inside]
    wrong = 0
    for k in range(len(times) - 1):
        if index[k + 1] - index[k] != ratio_in_effect(writes, times[k]):
            wrong += 1
    return wrong + abs(max(len(times) - 1, 0) - periods)


def restart_errors(clock_edges, output_edges, t, out, restarts, vdd):
    """Restarts that fail: an output edge or a high output while parked, a first edge after
    release that is not the full ratio of input edges after the edge that sees the release, or a
    second period of the wrong count. restarts are (quiet_from, release, ratio)."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    if t.shape != out.shape or t.ndim != 1:
        raise EdgeError("time and output must be 1-d arrays of one length")
    index = trigger_indices(clock_edges, output_edges)
    failed = 0
    for quiet_from, release, ratio in restarts:
        if not quiet_from < release:
            raise EdgeError("a restart is released before it is parked")
        parked = (t >= quiet_from) & (t <= release)
        if not parked.any():
            raise EdgeError(f"no samples between {quiet_from:.4g} and {release:.4g} s")
        later = np.flatnonzero(clock_edges > release)
        if not later.size:
            raise EdgeError(f"no input edge after the release at {release:.4g} s")
        sample = later[0]
        quiet = not np.any((output_edges >= quiet_from) & (output_edges <= release))
        low = out[parked].max() < vdd / 2
        after = index[output_edges > release]
        counted = len(after) >= 2 and after[0] == sample + ratio and after[1] - after[0] == ratio
        if not (quiet and low and counted):
            failed += 1
    return failed


def edge_delay(clock_edges, output_edges):
    """Mean delay from each output edge's input edge to the output edge."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if not output_edges.size:
        raise EdgeError("no output edges")
    index = trigger_indices(clock_edges, output_edges)
    return float(np.mean(output_edges - clock_edges[index]))
