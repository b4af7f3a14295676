#!/usr/bin/env python3
"""Divider counts at the highest oscillator frequency of the corner."""

import deck
from counts import edge_delay, ratio_errors, restart_errors
from deck import Corner
from divider import EARLY, RATIOS, SKEW, Schedule, change_circuit, run_schedule

# highest DCO frequency by process corner, from the oscillator bench
TOP_HZ = {"tt": 5.2e9, "ss": 4.2e9, "ff": 7.0e9}


def top_frequency(corner_name):
    process = corner_name.lower()[:2]
    if process not in TOP_HZ:
        raise deck.BenchError(f"no top frequency for corner {corner_name}")
    return TOP_HZ[process]


def main():
    corner = Corner.from_environment()
    frequency = top_frequency(corner.name)
    schedule = Schedule(1 / frequency)
    for ratio in change_circuit(RATIOS, 16)[1:]:
        schedule.change(ratio, "before_edge")
    schedule.close_check()
    schedule.restart_with(12, -0.5 + SKEW)
    schedule.restart_with(16, EARLY)

    clock, out, t, level = run_schedule(corner, "divider_fast", schedule)
    ratio_count = ratio_errors(clock, out, schedule.writes, schedule.check_start, schedule.check_stop,
                               schedule.periods)
    restart_count = restart_errors(clock, out, t, level, schedule.restarts, corner.vdd)
    print(f"input_ghz = {frequency / 1e9:.2f}")
    print(f"fast_errors = {ratio_count + restart_count}")
    print(f"delay_ps = {edge_delay(clock, out[out > schedule.check_start]) / 1e-12:.2f}")
    print(f"stalls = {corner.stalls}")
    print(f"simulated_ns = {corner.simulated_s * 1e9:.1f}")
    print(f"time_points = {corner.time_points}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("divider_fast", main)
