#!/usr/bin/env python3
"""Transistor cycles started in lock: a step of the reference frequency against the model, then
the switch to fallback with the lock spread after it and runts counted on every output; the
switch back to sixteen phases on the clocking deck."""

import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy

import deck
import loop
import pulses
import step_response
from deck import ROOT, BenchError, Corner

# The reference period shortens by this share at loop.SHIFT_EDGE. The model holds the error about
# 26 ps from lock at tt after such a step, some 4 tdc steps, so the tdc keeps 3 steps of range.
STEP = 0.001
STEP_CYCLES = 8
FALLBACK_EDGE = loop.SHIFT_EDGE + STEP_CYCLES
FALLBACK_CYCLES = 12
LAST = 10
OUTPUTS = [f"phase{k}" for k in range(16)]
HIGH_TIME = 0.5 / loop.TARGET_HZ

# switch back: power-up in fallback, the stored trim codes reloaded, then the odd gates opened
RETURN_WINDOW = 4.5e-9
RETURN_RELOAD = 5.0e-9
RETURN_OPEN = 6.0e-9
RETURN_END = 7.0e-9
FALLBACK_TRIM = 32
STORED_TRIMS = (24, 28, 36, 40)


def output_pulses(t, columns, vdd, start, stop):
    """Full pulses and runts of each output between start and stop."""
    inside = (t >= start) & (t <= stop)
    return {name: pulses.count(t[inside], columns[f"v({name})"][inside], vdd, HIGH_TIME) for name in OUTPUTS}


def gating_faults(counts, when):
    """The odd outputs must be still and the even outputs running."""
    faults = []
    for k, name in enumerate(OUTPUTS):
        if k % 2 and counts[name].full:
            faults.append(f"{name} gave {counts[name].full} full pulses {when}")
        if k % 2 == 0 and not counts[name].full:
            faults.append(f"{name} gave no full pulse {when}")
    return faults


def trim_codes(trims, **codes):
    """Deck codes with one trim code on each pair."""
    result = deck.codes_for(**codes)
    for s, trim in enumerate(trims):
        for k in range(6):
            result[f"trim{s}_{k}"] = trim >> k & 1
    return result


def switch_back(corner, settled):
    """The clocking deck held in fallback, its trims reloaded and then its odd gates opened."""
    fine = settled.held // 16
    fallback = trim_codes([FALLBACK_TRIM] * 4, band=settled.band, fine=fine, gates=0, cmp_en=0)
    reloaded = trim_codes(STORED_TRIMS, band=settled.band, fine=fine, gates=0, cmp_en=0)
    running = trim_codes(STORED_TRIMS, band=settled.band, fine=fine, gates=0xFF, cmp_en=0)
    windows = [(0.0, fallback), (RETURN_RELOAD, reloaded), (RETURN_OPEN, running)]
    (corner.folder / "sources.spice").write_text(
        deck.stepped_controls(windows, corner.vdd) + "\n" + deck.start_conditions(corner.vdd) + "\n")

    text = (ROOT / "benches" / "cycles_return.sp").read_text()
    text = deck.replaced(text, [(r"(?m)^\.param t_end=.*$", f".param t_end={RETURN_END:.4e}"),
                                (r"(?m)^\.include header\.spice\n\.include cells\.spice$", corner.includes())],
                         "cycles_return.sp")
    data, _ = corner.run("return", text, RETURN_END, "3p")
    t, columns = deck.edges.read_wrdata(data, t_end=RETURN_END)
    before = output_pulses(t, columns, corner.vdd, RETURN_WINDOW, RETURN_OPEN)
    after = output_pulses(t, columns, corner.vdd, RETURN_OPEN, RETURN_END)
    faults = gating_faults(before, "in fallback before the gates open")
    faults += [f"{name} gave no full pulse after the gates opened" for name in OUTPUTS if not after[name].full]
    runts = sum(before[name].runts + after[name].runts for name in OUTPUTS)
    return runts, faults


def main():
    corner = Corner.from_environment()
    settled = loop.settle(corner)
    period_after = loop.REF_PERIOD * (1 - STEP)
    count = FALLBACK_EDGE + FALLBACK_CYCLES
    # The switch back needs only the settled codes, so its clocking deck runs beside the cycles
    # on a second core, which takes its 7 ns off the bench's wall time and not off its CPU.
    with ThreadPoolExecutor(max_workers=1) as pool:
        returning = pool.submit(switch_back, corner, settled)
        result = loop.cycles(corner, settled, 0, count=count, period_after=period_after,
                             model_count=FALLBACK_EDGE, fallback_edge=FALLBACK_EDGE, outputs=OUTPUTS)
        return_runts, return_faults = returning.result()
    faults = list(result.faults)

    # the loop asks for a higher code once the reference runs faster
    target = settled.held / 16 + STEP * loop.TARGET_HZ / settled.kdco
    fault = step_response.frequency_correction_fault(result.codes[loop.SHIFT_EDGE:FALLBACK_EDGE],
                                                     settled.held / 16, target)
    if fault:
        faults.append(fault)

    # fallback: lock spread over the last cycles, runts from half a period before the switch
    reference = result.reference[FALLBACK_EDGE:]
    stop = reference + result.differences[FALLBACK_EDGE:]
    fallback = deck.edges.lock_figures(reference, stop, period_after, last=LAST)
    t, columns = result.t, result.columns
    through = output_pulses(t, columns, corner.vdd, reference[0] - period_after, t[-1])
    late = output_pulses(t, columns, corner.vdd, reference[2], t[-1])
    faults += gating_faults(late, "two reference cycles after the switch to fallback")
    switch_runts = sum(counts.runts for counts in through.values())
    faults += return_faults

    with open(corner.folder / "fallback_differences.csv", "w") as out:
        out.write("reference_s,stop_minus_reference_s\n")
        for row in zip(reference, fallback.differences):
            out.write("{:.6e},{:.6e}\n".format(*row))

    if result.step_pct is not None:
        print(f"freq_step_error_pct = {result.step_pct:.3f}")
        print(f"step_peak_error_ps = {result.errors[loop.SHIFT_EDGE:FALLBACK_EDGE].max() * 1e12:.3f}")
        print(f"model_step_peak_error_ps = {result.model[loop.SHIFT_EDGE:].max() * 1e12:.3f}")
        print(f"lock_entry_error_ps = {result.errors[1] * 1e12:.3f}")
        print(f"preset_drift_ps = {result.preset_drift * 1e12:.3f}")
        print(f"held_code = {result.held_code:.4f}")
    print(f"reference_step_pct = {STEP * 100:.3f}")
    print(f"fallback_spread_ps = {fallback.spread * 1e12:.3f}")
    print(f"fallback_glitches = {switch_runts + return_runts}")
    print(f"switch_runts = {switch_runts}")
    print(f"return_runts = {return_runts}")
    print(f"fine_code = {settled.held / 16:.4f}")
    print(f"simulated_ns = {corner.simulated_s * 1e9:.1f}")
    print(f"time_points = {corner.time_points}")
    loop.print_settled(corner, settled)
    if faults:
        raise BenchError("transistor cycles: " + "; ".join(faults))


if __name__ == "__main__":
    deck.guarded("cycles", main)
