#!/usr/bin/env python3
"""Frequency step of the loop: ten transistor cycles started in phase with the fine code 0.2% of
frequency off the settled code, against the model over the same cycles."""

import deck
import loop
import step_response
from deck import BenchError, Corner

OFFSET = 0.002


def main():
    corner = Corner.from_environment()
    settled = loop.settle(corner)
    offset = int(round(16 * OFFSET * loop.TARGET_HZ / settled.kdco))
    result = loop.cycles(corner, settled, 0, offset)
    faults = list(result.faults)
    if not faults:
        fault = step_response.frequency_correction_fault(result.codes, result.preset, settled.held / 16,
                                                           loop.HELD_CYCLES)
        if fault:
            faults.append(fault)

    if result.step_pct is not None:
        print(f"freq_step_error_pct = {result.step_pct:.3f}")
        print(f"step_start_error_ps = {result.errors[0] * 1e12:.3f}")
        print(f"step_peak_error_ps = {result.errors[abs(result.errors).argmax()] * 1e12:.3f}")
        print(f"step_end_error_ps = {result.errors[-1] * 1e12:.3f}")
        print(f"preset_drift_ps = {result.preset_drift * 1e12:.3f}")
    print(f"fine_code = {settled.held / 16:.4f}")
    print(f"offset_code = {offset / 16:.4f}")
    loop.print_settled(corner, settled)
    if faults:
        raise BenchError("transistor cycles: " + "; ".join(faults))


if __name__ == "__main__":
    deck.guarded("fstep", main)
