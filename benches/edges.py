#!/usr/bin/env python3
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class EdgeError(ValueError):
    pass


@dataclass
class LockFigures:
    spread: float
    start_error: float
    lock_time: float
    mean: float
    differences: np.ndarray


@dataclass
class Spacing:
    spacings: np.ndarray
    worst_error: float
    worst_index: int


def _field(text, path, line_number):
    if not NUMBER.fullmatch(text):
        raise EdgeError(f"{path} line {line_number}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise EdgeError(f"{path} line {line_number}: '{text}' is not finite")
    return value


def read_wrdata(path, t_end=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Lines starting with '#' are allowed above the header only. Returns the
    time array and a dict of the other columns keyed by their header names.
    """
    path = Path(path)
    if not path.is_file():
        raise EdgeError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise EdgeError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means the
    # writer stopped mid-row and the last field may be a cut number
    if not text.endswith("\n"):
        raise EdgeError(f"{path}: last row is cut off")

    lines = text.rstrip().split("\n")
    first = 0
    while first < len(lines) and lines[first].startswith("#"):
        first += 1
    if first == len(lines):
        raise EdgeError(f"{path}: no header")

    # header
    names = lines[first].split()
    if not names or NUMBER.fullmatch(names[0]):
        raise EdgeError(f"{path} line {first + 1}: no header of column names")
    if names[0] != "time" or len(names) < 2:
        raise EdgeError(f"{path} line {first + 1}: header must be time and at least one vector")
    if len(set(names)) != len(names):
        raise EdgeError(f"{path} line {first + 1}: repeated column name")

    # rows
    rows = []
    for index in range(first + 1, len(lines)):
        fields = lines[index].split()
        if len(fields) != len(names):
            raise EdgeError(f"{path} line {index + 1}: {len(fields)} fields, header has {len(names)}")
        rows.append([_field(field, path, index + 1) for field in fields])
    if len(rows) < 2:
        raise EdgeError(f"{path}: fewer than two time points")

    data = np.array(rows)
    t = data[:, 0]
    step = np.diff(t)
    if np.any(step <= 0):
        index = int(np.argmax(step <= 0))
        hint = " (repeated time point, print more digits with numdgt)" if step[index] == 0 else ""
        raise EdgeError(f"{path} line {index + first + 3}: time does not increase{hint}")

    if t_end is not None and t[-1] < t_end * (1 - 1e-3):
        raise EdgeError(f"{path}: run ends at {t[-1]:.6g} s, short of {t_end:.6g} s")

    return t, {name: data[:, column] for column, name in enumerate(names) if column > 0}


def crossings(t, v, level, edge, hysteresis=None):
    """Interpolated times where v crosses level on the given edge.

    An edge counts only once v has left the band level +- hysteresis/2 on
    one side and reached it on the other. The default band is 2% of the
    range of v.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise EdgeError("time and signal must be 1-d arrays of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise EdgeError("time or signal is not finite")
    if np.any(np.diff(t) <= 0):
        raise EdgeError("time does not increase")
    if edge == "fall":
        v, level = -v, -level
    elif edge != "rise":
        raise EdgeError(f"edge must be rise or fall, not {edge!r}")
    if hysteresis is None:
        hysteresis = 0.02 * (v.max() - v.min()) if v.size else 0.0
    if hysteresis < 0:
        raise EdgeError("hysteresis must not be negative")

    # zones outside the band
    zone = np.zeros(v.size, dtype=int)
    zone[v < level - hysteresis / 2] = -1
    zone[v > level + hysteresis / 2] = 1
    outside = np.flatnonzero(zone)
    sides = zone[outside]
    starts = np.flatnonzero((sides[:-1] == -1) & (sides[1:] == 1))

    # last upward pass of level between leaving low and reaching high
    times = []
    for start in starts:
        low, high = outside[start], outside[start + 1]
        for k in range(high - 1, low - 1, -1):
            if v[k] < level <= v[k + 1]:
                fraction = (level - v[k]) / (v[k + 1] - v[k])
                times.append(t[k] + fraction * (t[k + 1] - t[k]))
                break
    return np.array(times)


def _edge_times(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise EdgeError(f"{name} edges must be a 1-d array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise EdgeError(f"{name} edges are out of order")
    return edges


def edge_differences(reference, stop, period):
    """Stop minus reference for each reference edge, pairing the nearest stop edge."""
    reference = _edge_times(reference, "reference")
    stop = _edge_times(stop, "stop")
    if not period > 0:
        raise EdgeError("period must be positive")
    if reference.size == 0:
        raise EdgeError("no reference edges")
    if stop.size == 0:
        raise EdgeError("no stop edges")

    # nearest stop edge
    after = np.searchsorted(stop, reference)
    before = np.clip(after - 1, 0, stop.size - 1)
    after = np.clip(after, 0, stop.size - 1)
    pick = np.where(np.abs(stop[before] - reference) <= np.abs(stop[after] - reference), before, after)
    differences = stop[pick] - reference

    missing = np.flatnonzero(np.abs(differences) > period / 2)
    if missing.size:
        at = reference[missing[0]]
        raise EdgeError(f"reference edge at {at * 1e9:.4f} ns has no stop edge within half a period")
    shared = np.flatnonzero(np.diff(pick) == 0)
    if shared.size:
        at = stop[pick[shared[0]]]
        raise EdgeError(f"two reference edges pair with the stop edge at {at * 1e9:.4f} ns")

    # a stop edge left unpaired between paired ones is a glitch or an extra edge
    if pick[-1] - pick[0] + 1 != pick.size:
        unpaired = np.setdiff1d(np.arange(pick[0], pick[-1] + 1), pick)
        raise EdgeError(f"stop edge at {stop[unpaired[0]] * 1e9:.4f} ns has no reference edge")

    return differences


def lock_figures(reference, stop, period, last=10, settle_band=5e-12):
    differences = edge_differences(reference, stop, period)
    if differences.size < last + 1:
        raise EdgeError(f"{differences.size} reference cycles, need at least {last + 1}")

    window = differences[-last:]
    mean = float(window.mean())

    # lock time is the first reference edge after which the loop stays in the band
    outside = np.flatnonzero(np.abs(differences - mean) > settle_band)
    if outside.size == 0:
        lock_time = float(reference[0])
    elif outside[-1] + 1 < differences.size:
        lock_time = float(reference[outside[-1] + 1])
    else:
        lock_time = math.nan

    return LockFigures(
        spread=float(np.ptp(window)),
        start_error=float(differences[0] - mean),
        lock_time=lock_time,
        mean=mean,
        differences=differences,
    )


def _finite(differences):
    differences = np.asarray(differences, dtype=float)
    if differences.ndim != 1 or not np.all(np.isfinite(differences)):
        raise EdgeError("differences must be a 1-d array of finite times")
    return differences


def settled_length(differences, last, band):
    """Fewest leading cycles whose last `last` differences lie within a peak-to-peak band."""
    differences = _finite(differences)
    if last < 1 or not band > 0:
        raise EdgeError("need a window of at least one cycle and a positive band")
    for length in range(last, differences.size + 1):
        if np.ptp(differences[length - last:length]) <= band:
            return length
    raise EdgeError(f"no {last} successive cycles lie within {band * 1e12:.2f} ps")


def held_frequency(differences, held, period, target):
    """Oscillator frequency over the first cycles, in which the logic holds its preset: a stop
    edge that comes later every cycle means a slow oscillator."""
    differences = _finite(differences)
    if held < 1 or differences.size <= held:
        raise EdgeError(f"{differences.size} differences, need more than {held}")
    if not period > 0 or not target > 0:
        raise EdgeError("period and target must be positive")
    drift = (differences[held] - differences[0]) / held
    return target * period / (period + drift)


def adjacent_spacing(edges_by_phase, period, ordered=True):
    """Mean spacing of each phase to the next, the last phase wrapping to
    phase 0 of the next cycle, and the worst error against period/phases.

    With ordered left true, edges out of phase order fail. Edges already
    paired into cycles can pass ordered=False, so that a phase that passed
    its neighbour gives a negative spacing instead."""
    phases = [_edge_times(edges, f"phase {k}") for k, edges in enumerate(edges_by_phase)]
    count = len(phases)
    if count < 2:
        raise EdgeError("need at least two phases")
    if not period > 0:
        raise EdgeError("period must be positive")
    cycles = phases[0].size
    if any(edges.size != cycles for edges in phases):
        raise EdgeError("phases have different numbers of edges")
    if cycles < 2:
        raise EdgeError("need at least two cycles")

    # cycle by cycle, phase 0 first
    grid = np.column_stack(phases)
    order = grid.ravel()
    if ordered and np.any(np.diff(order) <= 0):
        bad = int(np.argmax(np.diff(order) <= 0))
        raise EdgeError(f"phase {(bad + 1) % count} edge in cycle {(bad + 1) // count} is out of order")

    spacings = np.empty(count)
    spacings[:-1] = np.diff(grid, axis=1).mean(axis=0)
    spacings[-1] = (grid[1:, 0] - grid[:-1, -1]).mean()
    errors = np.abs(spacings - period / count)
    worst = int(np.argmax(errors))
    return Spacing(spacings=spacings, worst_error=float(errors[worst]), worst_index=worst)


def _column(columns, name, path):
    for key in (name, name.lower(), f"v({name.lower()})"):
        if key in columns:
            return columns[key]
    raise EdgeError(f"{path}: no column {name}, columns are {' '.join(columns)}")


def _figure(value):
    return f"{round(value, 4) + 0.0:.4f}"


class _Parser(argparse.ArgumentParser):
    # argparse writes "prog: error:", which the signoff runner would read as a failed simulation
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"edges: {message}", file=sys.stderr)
        sys.exit(2)


def main(argv=None):
    parser = _Parser(prog="edges.py")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)
    lock = commands.add_parser("lock", help="lock figures of a stop clock against a reference")
    lock.add_argument("file")
    lock.add_argument("--reference", required=True)
    lock.add_argument("--stop", required=True)
    lock.add_argument("--period", type=float, required=True)
    lock.add_argument("--t-end", type=float)
    lock.add_argument("--t-start", type=float, default=0.0, help="ignore reference edges before this time")
    lock.add_argument("--edge", choices=("rise", "fall"), default="rise")
    lock.add_argument("--level", type=float, help="crossing level, default mid-range of each signal")
    lock.add_argument("--last", type=int, default=10)
    lock.add_argument("--settle-band", type=float, default=5e-12)
    arguments = parser.parse_args(argv)

    try:
        t, columns = read_wrdata(arguments.file, arguments.t_end)
        edges = {}
        for role in ("reference", "stop"):
            v = _column(columns, getattr(arguments, role), arguments.file)
            level = arguments.level if arguments.level is not None else (v.max() + v.min()) / 2
            edges[role] = crossings(t, v, level, arguments.edge)
        # a stop edge for a reference edge in the last half period may fall after the run ends
        reference = edges["reference"]
        reference = reference[(reference >= arguments.t_start) & (reference <= t[-1] - arguments.period / 2)]
        figures = lock_figures(reference, edges["stop"], arguments.period, arguments.last, arguments.settle_band)
    except EdgeError as failure:
        print(f"edges: {failure}", file=sys.stderr)
        return 1

    print(f"lock_spread_ps = {_figure(figures.spread * 1e12)}")
    print(f"start_error_ps = {_figure(figures.start_error * 1e12)}")
    if math.isnan(figures.lock_time):
        print(f"edges: differences never settle within {arguments.settle_band * 1e12:g} ps of their final mean", file=sys.stderr)
        return 1
    print(f"lock_time_ns = {_figure(figures.lock_time * 1e9)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
