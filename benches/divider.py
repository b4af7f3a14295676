#!/usr/bin/env python3
"""Divider counts when the ratio is written early, midway and just before an output edge, and
across restarts."""

import math

import deck
import edges
from counts import edge_delay, ratio_errors, restart_errors
from deck import Corner

PERIOD = 250e-12
RATIOS = range(12, 17)
POWER_UP_CYCLES = 40

# two synchroniser periods, the longest count and the parking period
PARK_BOUND = 36

# write points from the input edge that starts an output period, in input periods; each keeps
# 0.2 periods from the corners of the clock source, because ngspice stalls on a ratio step that
# lands on a clock corner
EARLY = 2.7
BEFORE_EDGE = -0.25
SKEW = 0.2


def change_circuit(ratios, start):
    """Ratios in an order that makes every change from one to another exactly once."""
    unused = {ratio: [other for other in ratios if other != ratio] for ratio in ratios}
    stack, order = [start], []
    while stack:
        ratio = stack[-1]
        if unused[ratio]:
            stack.append(unused[ratio].pop(0))
        else:
            order.append(stack.pop())
    return order[::-1]


class Schedule:
    """Ratio writes and restarts, planned on input edge indices; edge m rises near (m + 0.5) T."""

    def __init__(self, period):
        self.period = period
        self.writes = [(0.0, 16)]
        self.restart = [(0.0, 1)]
        self.restarts = []
        self.ratio = 16
        release = self.time(POWER_UP_CYCLES) - 0.25 * period
        self.restart.append((release, 0))
        self.edge = POWER_UP_CYCLES + 16
        self.check_start = self.time(self.edge) - 0.5 * period
        self.periods = 0

    def time(self, index, offset=0.0):
        return (index + 0.5 + offset) * self.period

    def write(self, moment, ratio):
        self.writes.append((moment, ratio))

    def change(self, ratio, position):
        """One output period at the present ratio with the next ratio written at position."""
        if position == "early":
            moment = self.time(self.edge, EARLY)
        elif position == "middle":
            moment = self.time(self.edge, self.ratio / 2 + SKEW)
        else:
            moment = self.time(self.edge + self.ratio, BEFORE_EDGE)
        self.write(moment, ratio)
        self.edge += self.ratio
        self.ratio = ratio
        self.periods += 1

    def close_check(self):
        """End of the ratio check, after one more period at the last ratio."""
        self.edge += self.ratio
        self.periods += 1
        self.check_stop = self.time(self.edge, 0.75)

    def restart_with(self, ratio, assert_at):
        """Restart asserted at an offset from the present output edge, with the ratio written at
        the same moment as the logic does. The period in progress ends at no set count, and the
        chain must be parked with its output low from PARK_BOUND input periods on."""
        moment = self.time(self.edge, assert_at)
        self.restart.append((moment, 1))
        self.write(moment, ratio)
        release_edge = self.edge + math.ceil(assert_at + PARK_BOUND + 4)
        release = self.time(release_edge, -0.25)
        self.restart.append((release, 0))
        self.restarts.append((moment + PARK_BOUND * self.period, release, ratio))
        self.ratio = ratio

        # a third period, so that the next restart, which reopens the latches, lands after the two checked
        self.edge = release_edge + 3 * ratio

    def stop(self):
        return self.time(self.edge, 2.0)


def pwl(name, node, points, vdd, edge=10e-12):
    """Logic levels in time order as a PWL source with the given transition."""
    text = [f"0 {vdd * points[0][1]:.4f}"]
    for (moment, level), (_, before) in zip(points[1:], points):
        text += [f"{moment:.5e} {vdd * before:.4f}", f"{moment + edge:.5e} {vdd * level:.4f}"]
    return f"{name} {node} 0 pwl({' '.join(text)})"


def divider_deck(corner, title, schedule, data):
    period = schedule.period
    bits = []
    for bit in range(5):
        points = [(moment, ratio >> bit & 1) for moment, ratio in schedule.writes]
        bits.append(pwl(f"vr{bit}", f"r{bit}", points, corner.vdd))
    return "\n".join([
        title,
        corner.includes(),
        "",
        "* supply ramp, the dynamic nodes have no dc solution",
        "vsupply vdd 0 pwl(0 0 50p {vdd})",
        "",
        "* input clock through a converter-like inverter",
        "* 1 fF of route on clk, because ngspice stalls on its edge with the bare gate load",
        f"vsource source 0 pulse(0 {{vdd}} 0 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})",
        "nsource_up clk source vdd vdd pmos_rvt l=20n nfin=2",
        "nsource_down clk source 0 0 nmos_rvt l=20n nfin=2",
        "cclk clk 0 {1f*cscale}",
        "",
        "* ratio and restart",
        *bits,
        pwl("vrestart", "restart", schedule.restart, corner.vdd, edge=15e-12),
        "",
        "xdivider clk r0 r1 r2 r3 r4 restart out vdd 0 divider",
        "cload out 0 1f",
        "",
        f".tran 2p {schedule.stop():.5e} 0 5p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {data} v(clk) v(out)",
        ".endc",
        ".end",
    ]) + "\n"


def run_schedule(corner, name, schedule):
    """Input and output rising edges, the time axis and the output of one run."""
    data, t_end = corner.run(name, divider_deck(corner, name, schedule, f"{name}.txt"), schedule.stop())
    t, columns = edges.read_wrdata(data, t_end=t_end)
    clock = edges.crossings(t, columns["v(clk)"], corner.vdd / 2, "rise")
    out = edges.crossings(t, columns["v(out)"], corner.vdd / 2, "rise")
    return clock, out, t, columns["v(out)"]


def main():
    corner = Corner.from_environment()
    schedule = Schedule(PERIOD)
    circuit = change_circuit(RATIOS, 16)
    for position in ("early", "middle", "before_edge"):
        for ratio in circuit[1:]:
            schedule.change(ratio, position)
    schedule.close_check()
    schedule.restart_with(12, 5.5 + SKEW)
    schedule.restart_with(15, -0.5 + SKEW)
    schedule.restart_with(16, EARLY)

    clock, out, t, level = run_schedule(corner, "divider", schedule)
    ratio_count = ratio_errors(clock, out, schedule.writes, schedule.check_start, schedule.check_stop,
                               schedule.periods)
    restart_count = restart_errors(clock, out, t, level, schedule.restarts, corner.vdd)
    print(f"ratio_errors = {ratio_count}")
    print(f"restart_errors = {restart_count}")
    print(f"errors = {ratio_count + restart_count}")
    print(f"delay_ps = {edge_delay(clock, out[out > schedule.check_start]) / 1e-12:.2f}")
    print(f"stalls = {corner.stalls}")
    print(f"simulated_ns = {corner.simulated_s * 1e9:.1f}")
    print(f"time_points = {corner.time_points}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("divider", main)
