#!/usr/bin/env python3
"""Runts at the output of one phase path as its enable steps in 1 ps across 20 ps either side of
the rising and of the falling edge of the phase at the gate input, enabling and disabling. Where
the gate's latency changes between two steps, the bench narrows the step there to find the
enable time at which the gate decides."""

import numpy as np

import deck
import edges
import pulses
from deck import ROOT, BenchError, Corner

TEMPLATE = ROOT / "benches" / "gate.sp"
PERIOD = 250e-12
EDGES = ("rise", "fall")
OFFSETS = 1e-12 * np.arange(-20, 21)
RAMP = 10e-12
STEP = "1p"

# Each step lasts six cycles. The enable rises aimed at an edge of cycle k and falls aimed at the
# same edge of cycle k + 3. A gate acts on cycle k, k + 1 or k + 2, so cycle k + 2 must pass a
# full pulse and cycle k + 5 none.
FIRST_CYCLE = 12
CYCLES = 6
DISABLE = 3
PASSED = 2
CLOSED = 5

# narrowing: each round puts REFINE_POINTS steps inside the interval where the latency changed
REFINE_ROUNDS = 3
REFINE_POINTS = 7

# probe: the converter's edges with the gate closed and then open, after its bias has settled,
# and the code driver's delay each way
PROBE_CLOSED = (2.5e-9, 3.0e-9)
PROBE_RISE = 3.05e-9
PROBE_OPEN = (3.5e-9, 4.0e-9)
PROBE_FALL = 4.05e-9
PROBE_END = 4.2e-9

TOLERANCE = 5e-12
VECTORS = ["v(xpath.phase)", "v(en)", "v(out)", "v(inp)-v(inn)", "v(xpath.xgate.held)"]


def fill(corner, name, enable, t_end, vectors):
    """The deck with its corner includes, enable source, data file and run length."""
    replacements = [
        (r"(?m)^\.include header\.spice\n\.include cells\.spice$", corner.includes()),
        (r"(?m)^venable en_n 0 .*$", f"venable en_n 0 {enable}"),
        (r"(?m)^\.tran 1p \S+ 0 \S+$", f".tran 1p {t_end:.4e} 0 {STEP}"),
        (r"(?m)^wrdata waves\.txt .*$", f"wrdata {name}.txt " + " ".join(vectors)),
    ]
    return deck.replaced(TEMPLATE.read_text(), replacements, "gate.sp")


def enable_source(toggles, vdd):
    """PWL input of the code driver for (time, enabled) toggles, each a ramp centred on its time.
    The driver inverts, so an open gate is a low input."""
    level = vdd
    points = [f"0 {level:.4f}"]
    for moment, enabled in toggles:
        after = 0.0 if enabled else vdd
        points += [f"{moment - RAMP / 2:.9e} {level:.4f}", f"{moment + RAMP / 2:.9e} {after:.4f}"]
        level = after
    return f"pwl({' '.join(points)})"


def simulate(corner, name, toggles, t_end, vectors):
    text = fill(corner, name, enable_source(toggles, corner.vdd), t_end, vectors)
    data, _ = corner.run(name, text, t_end, STEP)
    t, columns = edges.read_wrdata(data, t_end=t_end)
    return t, list(columns.values())


def phase_timing(rises, falls, windows):
    """Mean time of the phase's rising and falling edges within the cycle, for each
    (enabled, (start, stop)) window, keyed by (edge, enabled). A falling edge is timed from the
    rising edge before it."""
    result = {}
    for enabled, (start, stop) in windows:
        up = rises[(rises >= start) & (rises < stop)]
        if len(up) < 2:
            raise BenchError(f"{len(up)} phase edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        rise = float(np.mean(up - np.round(up / PERIOD) * PERIOD))
        before = np.searchsorted(rises, falls, side="right") - 1
        highs = [fall - rises[k] for fall, k in zip(falls, before) if k >= 0 and start <= rises[k] < stop]
        if not highs or max(highs) > PERIOD:
            raise BenchError(f"no whole high phase between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        result["rise", enabled] = rise
        result["fall", enabled] = rise + float(np.mean(highs))
    return result


def probe(corner):
    """Times of the phase's edges at the gate input with the gate closed and open, and the code
    driver's delay from its input ramp to the enable's crossing of vdd/2, rising and falling. The
    gate's state moves the phase edges by a few tenths of a picosecond."""
    toggles = [(PROBE_RISE, True), (PROBE_FALL, False)]
    t, (phase, enable) = simulate(corner, "probe", toggles, PROBE_END, ["v(xpath.phase)", "v(en)"])
    half = corner.vdd / 2
    phase_delays = phase_timing(edges.crossings(t, phase, half, "rise"), edges.crossings(t, phase, half, "fall"),
                                ((False, PROBE_CLOSED), (True, PROBE_OPEN)))
    driver_delays = {}
    for enabled, edge, moment in ((True, "rise", PROBE_RISE), (False, "fall", PROBE_FALL)):
        found = edges.crossings(t, enable, half, edge)
        if len(found) != 1:
            raise BenchError(f"{len(found)} enable {edge} edges in the probe, not 1")
        driver_delays[enabled] = float(found[0] - moment)
    return phase_delays, driver_delays


def coarse_steps():
    """(edge, enabling offset, disabling offset) of every step of the sweep."""
    return [(edge, float(offset), float(offset)) for edge in EDGES for offset in OFFSETS]


def schedule(phase_delays, driver_delays, steps):
    """Enable toggles as (ramp centre, enabled) and the (cycle, offset, enabled, edge) aim of
    each. A toggle that opens the gate is aimed at the phase edge of a closed gate, and one that
    closes it at the edge of an open gate."""
    toggles, aims = [], []
    for number, (edge, on, off) in enumerate(steps):
        cycle = FIRST_CYCLE + CYCLES * number
        for shift, enabled, offset in ((0, True, on), (DISABLE, False, off)):
            moment = (cycle + shift) * PERIOD + phase_delays[edge, not enabled]
            toggles.append((moment + offset - driver_delays[enabled], enabled))
            aims.append((cycle + shift, offset, enabled, edge))
    return toggles, aims


def measured_offsets(phase_edges, enable_edges, aims):
    """Each enable edge less the nearest phase edge of the kind it was aimed at, in the order of
    the aims. phase_edges maps rise and fall to their times."""
    if len(enable_edges) != len(aims):
        raise BenchError(f"{len(enable_edges)} enable edges against {len(aims)} toggles")
    result = []
    for moment, (_, offset, _, edge) in zip(enable_edges, aims):
        times = np.asarray(phase_edges[edge], dtype=float)
        if len(times) < 2:
            raise BenchError(f"fewer than two phase edges of kind {edge}")
        measured = moment - times[np.argmin(np.abs(times - moment))]
        if abs(measured - offset) > TOLERANCE:
            raise BenchError(f"enable edge at {moment * 1e9:.4f} ns lands {measured * 1e12:.2f} ps from the "
                             f"phase {edge}, aimed at {offset * 1e12:.3f} ps")
        result.append(measured)
    return np.array(result)


def enable_edges(t, enable, vdd, aims):
    """Enable crossings of vdd/2 in time order, each of the direction its aim asks for."""
    rises = edges.crossings(t, enable, vdd / 2, "rise")
    falls = edges.crossings(t, enable, vdd / 2, "fall")
    expected = sum(1 for aim in aims if aim[2])
    if len(rises) != expected or len(falls) != len(aims) - expected:
        raise BenchError(f"enable rose {len(rises)} and fell {len(falls)} times, "
                         f"against {expected} and {len(aims) - expected} toggles")
    found = np.concatenate((rises, falls))
    order = np.argsort(found)
    directions = np.arange(found.size)[order] < rises.size
    if list(directions) != [aim[2] for aim in aims]:
        raise BenchError("enable edges are out of order")
    return found[order]


def peaks(t, out, cycles, phase_delay):
    """Highest output in the first 0.8 of each given cycle, from the phase's rising edge."""
    result = []
    for cycle in cycles:
        start = cycle * PERIOD + phase_delay
        inside = (t >= start) & (t <= start + 0.8 * PERIOD)
        if not inside.any():
            raise BenchError(f"no samples in cycle {cycle}")
        result.append(float(out[inside].max()))
    return np.array(result)


def check_steps(t, out, vdd, phase_delay, count):
    """Cycle k + 2 of every step passes a full-swing pulse and cycle k + 5 stays low."""
    for step in range(count):
        cycle = FIRST_CYCLE + CYCLES * step
        passed, closed = peaks(t, out, (cycle + PASSED, cycle + CLOSED), phase_delay)
        if passed < pulses.HIGH * vdd:
            raise BenchError(f"cycle {cycle + PASSED} of an open gate peaks at {passed:.3f} V")
        if closed > pulses.LOW * vdd:
            raise BenchError(f"cycle {cycle + CLOSED} of a closed gate reaches {closed:.3f} V")


def latencies(t, out, vdd, phase_delay, aims):
    """Cycles from each toggle's own cycle to the first cycle that follows it, a pulse above
    vdd/2 for an enabling toggle and none for a disabling one."""
    result = []
    for cycle, _, enabled, _ in aims:
        found = peaks(t, out, range(cycle, cycle + PASSED + 1), phase_delay) > vdd / 2
        acted = np.flatnonzero(found == enabled)
        if acted.size == 0:
            raise BenchError(f"the toggle of cycle {cycle} has not acted by cycle {cycle + PASSED}")
        result.append(int(acted[0]))
    return result


def brackets(results):
    """For each (edge, enabled), the first pair of neighbouring offsets between which the latency
    changes, from (offset, enabled, edge, latency) results; None where it never changes."""
    found = {}
    for edge in EDGES:
        for enabled in (True, False):
            points = sorted({(offset, latency) for offset, on, kind, latency in results
                             if on == enabled and kind == edge})
            found[edge, enabled] = None
            for (low, before), (high, after) in zip(points, points[1:]):
                if before != after:
                    found[edge, enabled] = (low, high)
                    break
    return found


def refine_steps(found, points=REFINE_POINTS):
    """Steps inside every interval of found. An edge with one interval uses it for both toggles
    of its steps."""
    steps = []
    for edge in EDGES:
        on, off = found[edge, True], found[edge, False]
        if on is None and off is None:
            continue
        on, off = on or off, off or on
        inner = np.linspace(0, 1, points + 2)[1:-1]
        steps += [(edge, on[0] + x * (on[1] - on[0]), off[0] + x * (off[1] - off[0])) for x in inner]
    return steps


def held_between_rails(t, held, phase, vdd):
    """Farthest that held stands from its nearest rail while the phase is high, as a share of
    vdd."""
    rises = edges.crossings(t, phase, vdd / 2, "rise")
    falls = edges.crossings(t, phase, vdd / 2, "fall")
    worst = 0.0
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0:
            break
        inside = (t >= rise) & (t <= after[0])
        if inside.any():
            worst = max(worst, float(np.max(np.minimum(held[inside], vdd - held[inside]))))
    return worst / vdd


def delays(t, drive, phase, out, vdd, cycles, phase_delay):
    """Mean delay from the drive's rising zero crossing to the output's rising crossing of vdd/2,
    and from the phase's rising crossing of vdd/2, over the output edges of the given cycles."""
    ends = edges.crossings(t, out, vdd / 2, "rise")
    starts = np.array(cycles) * PERIOD + phase_delay
    index = np.searchsorted(ends, starts)
    if np.any(index >= ends.size):
        raise BenchError("a passed cycle has no output edge to time")
    ends = ends[index]
    result = []
    for sources in (edges.crossings(t, drive, 0.0, "rise"), edges.crossings(t, phase, vdd / 2, "rise")):
        before = np.searchsorted(sources, ends) - 1
        if np.any(before < 0):
            raise BenchError("an output edge comes before its input edge")
        gaps = ends - sources[before]
        if np.any(gaps > PERIOD / 2):
            raise BenchError("an output edge has no input edge within half a period")
        result.append(float(np.mean(gaps)))
    return tuple(result)


def attribute(runt_times, enable_edges, aims):
    """Runts of enabling and of disabling toggles, each runt given to its nearest toggle."""
    counts = {True: 0, False: 0}
    by_toggle = [0] * len(aims)
    for moment in runt_times:
        nearest = int(np.argmin(np.abs(np.asarray(enable_edges) - moment)))
        counts[aims[nearest][2]] += 1
        by_toggle[nearest] += 1
    return counts[True], counts[False], by_toggle


def outcomes(runs):
    """(offset, enabled, edge, latency) of every toggle of the given decks."""
    return [(aim, enabled, edge, lag) for run in runs for _, _, edge, enabled, aim, _, lag, _ in run["rows"]]


def sweep(corner, name, steps, phase_delays, driver_delays):
    """One deck of steps: its runts, full pulses, toggle rows and figures."""
    toggles, aims = schedule(phase_delays, driver_delays, steps)
    t_end = (FIRST_CYCLE + CYCLES * len(steps) + 1) * PERIOD
    t, (phase, enable, out, drive, held) = simulate(corner, name, toggles, t_end, VECTORS)

    vdd = corner.vdd
    found = enable_edges(t, enable, vdd, aims)
    phase_edges = {edge: edges.crossings(t, phase, vdd / 2, edge) for edge in EDGES}
    offsets = measured_offsets(phase_edges, found, aims)
    open_delay = phase_delays["rise", True]
    check_steps(t, out, vdd, open_delay, len(steps))
    lags = latencies(t, out, vdd, open_delay, aims)
    start = (FIRST_CYCLE - 0.5) * PERIOD
    counts = pulses.count(t[t >= start], out[t >= start], vdd, PERIOD / 2)
    rising, falling, by_toggle = attribute(counts.runt_times, found, aims)
    passed = [FIRST_CYCLE + CYCLES * step + PASSED for step in range(len(steps))]
    timing = delays(t, drive, phase, out, vdd, passed, open_delay)
    rows = [(name, cycle, edge, enabled, aim, offset, lag, runts)
            for (cycle, aim, enabled, edge), offset, lag, runts in zip(aims, offsets, lags, by_toggle)]
    return dict(counts=counts, rising=rising, falling=falling, rows=rows, timing=timing,
                held=held_between_rails(t[t >= start], held[t >= start], phase[t >= start], vdd),
                error=float(np.max(np.abs(offsets - [aim[1] for aim in aims]))))


def main():
    corner = Corner.from_environment()
    phase_delays, driver_delays = probe(corner)

    runs = [sweep(corner, "sweep", coarse_steps(), phase_delays, driver_delays)]
    for round_number in range(1, REFINE_ROUNDS + 1):
        steps = refine_steps(brackets(outcomes(runs)))
        if not steps:
            break
        runs.append(sweep(corner, f"refine{round_number}", steps, phase_delays, driver_delays))
    found = brackets(outcomes(runs))

    with open(corner.folder / "toggles.csv", "w") as table:
        table.write("deck,cycle,edge,enabled,aim_ps,offset_ps,latency,runts\n")
        for run in runs:
            for name, cycle, edge, enabled, aim, offset, lag, runts in run["rows"]:
                table.write(f"{name},{cycle},{edge},{int(enabled)},{aim * 1e12:.4f},{offset * 1e12:.4f},"
                            f"{lag},{runts}\n")

    path_delay, gate_delay = runs[0]["timing"]
    print(f"runts = {sum(run['counts'].runts for run in runs)}")
    print(f"runts_enabling = {sum(run['rising'] for run in runs)}")
    print(f"runts_disabling = {sum(run['falling'] for run in runs)}")
    print(f"full_pulses = {sum(run['counts'].full for run in runs)}")
    for (edge, enabled), interval in found.items():
        name = f"decision_{'enabling' if enabled else 'disabling'}_{edge}_ps"
        if interval is not None:
            print(f"{name} = {0.5 * (interval[0] + interval[1]) * 1e12:.4f}")
    print(f"refine_decks = {len(runs) - 1}")
    print(f"held_between_rails_pct = {100 * max(run['held'] for run in runs):.2f}")
    print(f"offset_error_max_ps = {max(run['error'] for run in runs) * 1e12:.3f}")
    print(f"path_delay_ps = {path_delay * 1e12:.3f}")
    print(f"gate_delay_ps = {gate_delay * 1e12:.3f}")
    print(f"stalls = {corner.stalls}")
    print(f"simulated_ns = {corner.simulated_s * 1e9:.2f}")
    print(f"time_points = {corner.time_points}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("gate", main)
