#!/usr/bin/env python3
"""Closed loop on transistors with the logic in d_cosim, started away from lock at ratio 16."""

import sys

import numpy

import deck
from deck import ROOT, BenchError, Corner

sys.path.insert(0, str(ROOT / "model"))
import loop_gains  # noqa: E402

REF_PERIOD = 4e-9
TARGET_HZ = 4.0e9
RATIO = 16
RELEASE = 0.2e-9
# the first stop edge lands this much later than the tdc line's midpoint; the flops decide some
# 15 to 25 ps after their clock edge, so the lock point is earlier and the start error larger
START_OFFSET = 30e-12
T_END = 100e-9
FIRST_STOP_AFTER = 6e-9
PROBE_EDGE = 1.5e-9
SEARCH_BANDS = [0, 5, 10, 15]


def find_codes(corner):
    """Band from the period, which is linear in the band capacitance, then fine code and gain."""
    measured = deck.frequencies(corner, "bands", [deck.codes_for(band=b, fine=32) for b in SEARCH_BANDS])
    slope, intercept = numpy.polyfit(SEARCH_BANDS, [1 / f for f in measured], 1)
    band = int(min(15, max(0, round((1 / TARGET_HZ - intercept) / slope))))
    for _ in range(3):
        low, high = deck.frequencies(corner, f"fine{band}", [deck.codes_for(band=band, fine=16),
                                                         deck.codes_for(band=band, fine=48)])
        kdco = (high - low) / 32
        code = 16 + (TARGET_HZ - low) / kdco
        if 8 <= code <= 56:
            break
        band = min(15, max(0, band + (1 if code < 8 else -1)))
    else:
        raise BenchError(f"no band holds {TARGET_HZ / 1e9} GHz with fine headroom (band {band}, code {code:.1f})")
    sixteenths = int(round(code * 16))
    return band, sixteenths // 16, sixteenths % 16, kdco


def loop_deck(corner, name, library, reference_delay, t_end, probes):
    """The transistor loop: core, samplers, reference, and the logic behind bridges."""
    inputs = ["ref_clk", "sd_clk", "reset_n"] + [f"tdc{i}" for i in range(16)] + [f"cmp{s}" for s in range(4)]
    outputs = [pin + "_n" for pin in deck.CONTROLS]
    return "\n".join([
        "transistor closed loop",
        corner.includes(),
        "vsupply supply 0 pwl(0 0 100p {vdd})",
        deck.reference_source(reference_delay),
        f"vreset reset_n 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 10e-12:.4e} {{vdd}})",
        deck.core_instance(),
        deck.samplers(),
        deck.start_conditions(corner.vdd, "xcore.xclocking."),
        "",
        "* logic behind bridges",
        "ain [" + " ".join(inputs) + "] [" + " ".join("d_" + n for n in inputs) + "] to_logic",
        f".model to_logic adc_bridge(in_low={0.45 * corner.vdd:.4f} in_high={0.55 * corner.vdd:.4f} "
        "rise_delay=1p fall_delay=1p)",
        "alogic [" + " ".join("d_" + n for n in reversed(inputs)) + "] ["
        + " ".join("d_" + n for n in reversed(outputs)) + "] logic",
        f'.model logic d_cosim(simulation="{library}" delay=20p)',
        "aout [" + " ".join("d_" + n for n in outputs) + "] [" + " ".join(outputs) + "] from_logic",
        f".model from_logic dac_bridge(out_low=0 out_high={corner.vdd:.4f} out_undef={corner.vdd:.4f} "
        "t_rise=10p t_fall=10p)",
        "",
        "* ngspice drops trtol to 1 once XSPICE devices are present, which shortens the steps",
        "* of the analog part; the bridges only carry codes and clocks sampled a cycle later",
        ".option xtrtol=7",
        f".tran 1p {t_end:.4e} 0 5p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt " + " ".join(f"v({p})" for p in probes),
        ".endc",
        ".end",
    ]) + "\n"


def transistors(corner):
    files = [corner.netlist] + sorted((ROOT / "analog").glob("*.sp"))
    return deck.transistor_count("core", files) + 16 * deck.transistor_count("sa_flop", files)


def main():
    corner = Corner.from_environment()
    band, fine, fraction, kdco = find_codes(corner)
    codes = dict(BAND=band, FINE=fine, FRAC=fraction, TRIM=32, RSEL=0, RATIO=RATIO, FALLBACK=0, CHOP=0)

    # timing run: first stop edge and the tdc line, with the loop not yet acting
    gains = dict(KP_Q8=0, KI_Q12=0)
    library = deck.build_logic(corner.folder / "logic", {**codes, **gains}, "timing.so")
    t_probe = FIRST_STOP_AFTER + REF_PERIOD + 0.5e-9
    probes = ["ref_clk", "stop"] + [f"xcore.xtdc.tap{i}" for i in range(16)]
    data, _ = corner.run("timing", loop_deck(corner, "timing", library, PROBE_EDGE, t_probe, probes), t_probe)
    t, columns = deck.edges.read_wrdata(data, t_end=t_probe)
    half = corner.vdd / 2
    stop_edges = deck.edges.crossings(t, columns["v(stop)"], half, "rise")
    start = deck.edges.crossings(t, columns["v(ref_clk)"], half, "rise")
    taps = [numpy.sort(numpy.concatenate([deck.edges.crossings(t, columns[f"v(xcore.xtdc.tap{i})"], half, edge)
                                          for edge in ("rise", "fall")])) for i in range(16)]
    if len(stop_edges) == 0 or len(start) == 0 or any(len(x) == 0 for x in taps):
        raise BenchError("timing run lacks a stop, reference or tap edge")
    tap_times = [x[x >= start[0]][0] for x in taps]
    lsb = (tap_times[15] - tap_times[0]) / 15
    middle = (tap_times[7] + tap_times[8]) / 2 - start[0]
    later = stop_edges[stop_edges > FIRST_STOP_AFTER]
    if len(later) == 0:
        raise BenchError(f"no stop edge after {FIRST_STOP_AFTER * 1e9:.1f} ns in the timing run")
    first_stop = later[0]

    # gains from the measured oscillator gain and tdc step
    kp_q8, ki_q12 = loop_gains.design(TARGET_HZ, RATIO, kdco, lsb, 10e6)[:2]
    library = deck.build_logic(corner.folder / "logic", {**codes, "KP_Q8": kp_q8, "KI_Q12": ki_q12}, "loop.so")
    insertion = start[0] - PROBE_EDGE
    reference_delay = first_stop - middle - START_OFFSET - insertion

    data, _ = corner.run("loop", loop_deck(corner, "loop", library, reference_delay, T_END,
                                           ["ref_clk", "stop"]), T_END)
    t, columns = deck.edges.read_wrdata(data, t_end=T_END)
    reference = deck.edges.crossings(t, columns["v(ref_clk)"], half, "rise")
    reference = reference[reference < T_END - REF_PERIOD / 2]
    stop = deck.edges.crossings(t, columns["v(stop)"], half, "rise")
    figures = deck.edges.lock_figures(reference, stop, REF_PERIOD)
    with open(corner.folder / "lock_differences.csv", "w") as out:
        out.write("time_s,stop_minus_reference_s\n")
        for when, difference in zip(reference, figures.differences):
            out.write(f"{when:.6e},{difference:.6e}\n")

    print(f"lock_spread_ps = {figures.spread * 1e12:.3f}")
    print(f"start_error_ps = {figures.start_error * 1e12:.3f}")
    print(f"lock_time_ns = {(figures.lock_time - reference[0]) * 1e9:.3f}")
    print(f"band = {band}")
    print(f"fine_code = {fine + fraction / 16:.4f}")
    print(f"kdco_mhz_per_lsb = {kdco / 1e6:.4f}")
    print(f"tdc_lsb_ps = {lsb * 1e12:.3f}")
    print(f"kp_q8 = {kp_q8}")
    print(f"ki_q12 = {ki_q12}")
    print(f"transistors = {transistors(corner)}")
    print(f"stalls = {corner.stalls}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("loop", main)
