#!/usr/bin/env python3
"""Supply power of every analog block at 4.0 GHz by branch, with 16 phases and then in fallback."""

import math
import re

import numpy

import deck
import edges
from deck import BenchError, Corner

TEMPLATE = deck.ROOT / "benches" / "power.sp"

# band 3 is band_at_4ghz of the oscillator bench at tt, and fine 43 the whole part of the loop
# bench's tt preset (band 3, fine 43.125), both from the sign-off run of commit 46b9836
BAND = 3
FINE = 43

REFERENCE_PERIOD = 4e-9
REFERENCE_DELAY = 1e-9

# Without a restart the divider can come out of power-up parked, so restart is held until the
# ring runs, as the logic does after reset. The first output edge then falls in the first window.
RELEASE = 1e-9

# The ring reaches full swing and a steady supply current within 2 ns of power-up at tt, and
# the odd gates close within one ring period, so each window is one reference cycle after a
# short settle.
SETTLE = 2.5e-9
SWITCH_SETTLE = 0.5e-9
FULL = (SETTLE, SETTLE + REFERENCE_PERIOD)
FALLBACK_AT = FULL[1]
FALLBACK = (FALLBACK_AT + SWITCH_SETTLE, FALLBACK_AT + SWITCH_SETTLE + REFERENCE_PERIOD)
T_END = FALLBACK[1]

# figure, supply port of the core, 0 V source of power.sp
BRANCHES = [
    ("ring", "vdd_ring", "vring"),
    ("sub_line", "vdd_sub", "vsub_line"),
    ("comparators", "vdd_cmp", "vcomparators"),
    ("phase_paths", "vdd_path", "vphase_paths"),
    ("divider", "vdd_div", "vdivider"),
    ("tdc", "vdd_tdc", "vtdc"),
]
RING = "v(xcore.xclocking.ph0)-v(xcore.xclocking.ph8)"

# The run stalled at a 5 ps step 0.4 ns into the power-up, on the band0 code driver output. The
# ring edges set the step, so a start at 3 ps costs no more time points.
FIRST_STEP = "3p"

# the window ends are sums of floats and may pass the run's last point by a rounding step
ROUNDING = 1e-15


def window_power_mw(t, columns, vdd, start, stop):
    """Mean power of each branch over the window in mW, from the current into its 0 V source."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"supply must be a positive voltage, got {vdd!r}")
    t = numpy.asarray(t, dtype=float)
    if not stop > start or len(t) < 2 or t[0] > start + ROUNDING or t[-1] < stop - ROUNDING:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s is not inside the run")

    inside = (t > start) & (t < stop)
    grid = numpy.concatenate([[start], t[inside], [stop]])
    powers = {}
    for branch, _, source in BRANCHES:
        name = f"i({source})"
        if name not in columns:
            raise BenchError(f"no current {name}, columns are {' '.join(columns)}")
        current = numpy.asarray(columns[name], dtype=float)
        if current.shape != t.shape or not numpy.all(numpy.isfinite(current)):
            raise BenchError(f"current {name} is not a finite vector on the time points")
        mean = numpy.trapezoid(numpy.interp(grid, t, current), grid) / (stop - start)
        powers[branch] = 1e3 * vdd * mean

        # a branch cannot feed the supply, so a negative figure is a source turned round
        if powers[branch] <= 0:
            raise BenchError(f"{branch} branch draws {powers[branch]:.4g} mW")
    return powers


def read_power(path, vdd):
    """Branch powers and ring frequency in the full and the fallback window of a run."""
    t, columns = edges.read_wrdata(path, t_end=T_END)
    if RING not in columns:
        raise BenchError(f"{path}: no ring vector {RING}")
    full = window_power_mw(t, columns, vdd, *FULL)
    fallback = window_power_mw(t, columns, vdd, *FALLBACK)
    frequency = deck.measured_frequency(t, columns[RING], *FULL)
    fallback_frequency = deck.measured_frequency(t, columns[RING], *FALLBACK)
    return full, fallback, frequency, fallback_frequency


def power_deck(corner, template):
    """The template with the corner, cells, held codes and core filled in."""
    restart = deck.codes_for(band=BAND, fine=FINE, cmp_en=1, restart=1)
    running = deck.codes_for(band=BAND, fine=FINE, cmp_en=1)
    fallback = deck.codes_for(band=BAND, fine=FINE, gates=0, cmp_en=0)
    windows = [(0.0, restart), (RELEASE, running), (FALLBACK_AT, fallback)]
    core = "\n".join([
        deck.reference_source(REFERENCE_DELAY, REFERENCE_PERIOD),
        deck.stepped_controls(windows, corner.vdd),
        deck.core_instance({port: f"{branch}_supply" for branch, port, _ in BRANCHES}),
        deck.samplers(),
        deck.start_conditions(corner.vdd, "xcore.xclocking.", corner.dac_presets()),
    ]) + "\n"
    (corner.folder / "power_core.sp").write_text(core)

    text = template.replace(".include corner.sp\n.include cells.sp", corner.includes())
    text = text.replace(".include core.sp", ".include power_core.sp")
    text = re.sub(r"(?m)^\.param t_end=\S+$", f".param t_end={T_END:.4e}", text)
    if ".include corner.sp" in text or "power_core.sp" not in text or f"t_end={T_END:.4e}" not in text:
        raise BenchError("power.sp lacks its .include or .param lines")
    return text


def main():
    corner = Corner.from_environment()
    data, _ = corner.run("power", power_deck(corner, TEMPLATE.read_text()), T_END, FIRST_STEP)
    full, fallback, frequency, fallback_frequency = read_power(data, corner.vdd)

    print(f"band = {BAND}")
    print(f"fine = {FINE}")
    print(f"f_ghz = {frequency / 1e9:.4f}")
    print(f"fallback_f_ghz = {fallback_frequency / 1e9:.4f}")
    print(f"total_mw = {sum(full.values()):.4f}")
    for branch, value in full.items():
        print(f"{branch}_mw = {value:.4f}")
    print(f"fallback_mw = {sum(fallback.values()):.4f}")
    for branch, value in fallback.items():
        print(f"fallback_{branch}_mw = {value:.4f}")
    print(f"simulated_ns = {corner.simulated_s * 1e9:.1f}")
    print(f"time_points = {corner.time_points}")
    print(f"stalls = {corner.stalls}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("power", main)
