#!/usr/bin/env python3
"""Block measurements at the corner, then the real-number model with the loop logic in Verilator."""

import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import deck
import edges
import model_figures as figures
from deck import BenchError, Corner

TARGET_HZ = 4.0e9
REF_HZ = 250e6
BANDS = range(16)
RATIOS = range(12, 17)
FINE_CODES = 64
TRIM_CODES = (0, 32, 63)
FINE_POINTS = (0, 16, 31, 32, 48, 63)

# oscillator windows: a band change acts at once, a fine change settles through the bias filter
POWER_UP = 5.0e-9
BAND_WINDOW = 1.5e-9
FINE_SETTLE = 3.0e-9
MEASURE = 1.1e-9

# stated offsets of the vernier case: 15 mV of threshold mismatch moves a sub or replica cell by
# about 15% of 3T/16 (7 ps at 4 GHz), and the comparator may decide 3 ps off in each setting
MISMATCH_PS = (7.0, -7.0, 3.5, -3.5)
COMPARATOR_PS = (3.0, -3.0, 3.0, -3.0)
PAIR_TOLERANCE_PS = 1.0

# temperature drift after calibration, between the band tables at the ends of the range
DRIFT_ENDS = (-40, 125)

RELOCK_TOLERANCE_PS = 10.0
STEP_LSB = 4.0
STEP_WINDOW = 128

BENCH = deck.ROOT / "benches" / "model" / "model_bench.sv"

# differential node pair of each vernier pair, on the main ring and on the replica
PAIRS = [(6, 14), (8, 0), (10, 2), (12, 4)]


def ring_deck(corner, title, windows, t_end, data, probes, header=None):
    """Ring with the sub line and every node load, codes stepped through windows, at the corner
    or under another header for its netlist."""
    trims = " ".join(f"trim{s}_{k}" for s in range(4) for k in range(6))
    lines = [
        title,
        corner.includes(header),
        "",
        "* supplies",
        "vsupply supply 0 pwl(0 0 100p {vdd})",
        "",
        "* codes through their drivers",
        deck.stepped_controls(windows, corner.vdd),
    ]
    for name in [f"band{i}" for i in range(4)] + [f"fine{i}" for i in range(6)] + ["dither"] + trims.split():
        lines.append(f"xdrive_{name} {name}_n {name} supply 0 code_driver")
    lines += [
        "",
        "* oscillator and sub line",
        "xdco ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 vbn vbp band0 band1 band2 band3 "
        "fine0 fine1 fine2 fine3 fine4 fine5 dither dac_ref supply 0 dco",
        deck.dac_clock("dac_ref"),
        "xsub_line ph0 ph2 ph4 ph6 ph8 ph10 ph12 ph14 ph1 ph3 ph5 ph7 ph9 ph11 ph13 ph15",
        "+ rp0 rp2 rp4 rp6 rp8 rp10 rp12 rp14 vbn vbp band0 band1 band2 band3",
        f"+ {trims} supply 0 sub_line",
        "",
        "* four converter inputs a node at 0.5 fF each",
    ]
    for node in [f"ph{k}" for k in range(16)] + [f"rp{k}" for k in range(0, 16, 2)]:
        lines.append(f"cload_{node} {node} 0 2f")
    lines += [
        "",
        deck.start_conditions(corner.vdd, ring="", dac=corner.dac_presets(header=header)),
        f".tran 1p {t_end:.4e} 0 5p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {data} " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def band_table(corner, name="bands", header=None):
    """Frequency of every band at fine 0, then at fine 63."""
    windows = [(0.0, deck.codes_for(band=0, fine=0))]
    stops = [POWER_UP]
    for band in BANDS[1:]:
        windows.append((stops[-1], deck.codes_for(band=band, fine=0)))
        stops.append(stops[-1] + BAND_WINDOW)
    for index, band in enumerate(BANDS):
        windows.append((stops[-1], deck.codes_for(band=band, fine=FINE_CODES - 1)))
        stops.append(stops[-1] + (FINE_SETTLE if index == 0 else BAND_WINDOW))
    t_end = stops[-1]
    text = ring_deck(corner, "model oscillator band table", windows, t_end, f"{name}.txt",
                     ["v(ph0)-v(ph8)"], header)
    data, _ = corner.run(name, text, t_end)
    t, columns = edges.read_wrdata(data, t_end=t_end)
    v = next(iter(columns.values()))
    measured = [deck.measured_frequency(t, v, stop - MEASURE, stop) for stop in stops]
    return np.array(measured[:16]), np.array(measured[16:])


def trim_and_fine(corner, band, fine):
    """Pair delay error of each pair at trims 0, 32 and 63 at the fine code of 4 GHz, then the
    frequency at the fine codes of FINE_POINTS, all on the band of 4 GHz."""
    windows = [(0.0, deck.codes_for(band=band, fine=fine, trim=TRIM_CODES[0]))]
    stops = [POWER_UP]
    for code in TRIM_CODES[1:]:
        windows.append((stops[-1], deck.codes_for(band=band, fine=fine, trim=code)))
        stops.append(stops[-1] + BAND_WINDOW)
    for code in FINE_POINTS:
        windows.append((stops[-1], deck.codes_for(band=band, fine=code)))
        stops.append(stops[-1] + FINE_SETTLE)
    t_end = stops[-1]
    probes = []
    for positive, negative in PAIRS:
        probes += [f"v(ph{positive})-v(ph{negative})", f"v(rp{positive})-v(rp{negative})"]
    data, _ = corner.run("trim_fine", ring_deck(corner, "model sub line trim step and fine shape",
                                                windows, t_end, "trim_fine.txt", probes), t_end)
    t, columns = edges.read_wrdata(data, t_end=t_end)
    values = list(columns.values())

    # pair delays in the trim windows
    steps, centres = [], []
    for s in range(4):
        main, replica = values[2 * s], values[2 * s + 1]
        late = edges.crossings(t, replica, 0.0, "rise")
        if len(late) < 2:
            raise BenchError(f"replica of pair {s} gave {len(late)} edges")
        delays = []
        for stop in stops[:len(TRIM_CODES)]:
            early = deck.periods(t, main, stop - MEASURE, stop)
            period = float(np.mean(np.diff(early)))

            # the replica edge nearest each main edge
            nearest = late[np.abs(late[:, None] - early[None, :]).argmin(axis=0)]
            delays.append(float(np.mean(figures.delay_modulo(nearest, early, period))))
        steps.append(figures.slope(TRIM_CODES, delays))
        centres.append(delays[1])

    # fine shape, 0 at fine 0 and 1 at fine 63
    measured = [deck.measured_frequency(t, values[0], stop - MEASURE, stop)
                for stop in stops[len(TRIM_CODES):]]
    shape = figures.fine_shape(measured)
    return steps, centres, shape


def tdc_lsb(corner):
    """Line delay of the TDC from its reference buffer, tap 0 to tap 15, over three start edges."""
    t_end = 1.4e-9
    text = "\n".join([
        "model tdc lsb",
        corner.includes(),
        "",
        "* supply and start through the reference buffer",
        "vsupply supply 0 {vdd}",
        "vref refdrive 0 pulse(0 {vdd} 100p 15p 15p 200p 400p)",
        "rref refdrive refpin 1k",
        "xbuffer refpin start supply 0 ref_buffer",
        "cstart start 0 {1f*cscale}",
        "",
        "* stop late in each cycle, so the flops clock as in the loop",
        "vstop stop 0 pulse(0 {vdd} 300p 15p 15p 50p 400p)",
        "xtdc start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 supply 0 tdc",
        f".tran 1p {t_end:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata tdc.txt v(start) v(xtdc.tap0) v(xtdc.tap15)",
        ".endc",
        ".end",
    ]) + "\n"
    data, _ = corner.run("tdc", text, t_end)
    t, columns = edges.read_wrdata(data, t_end=t_end)
    _, first, last = columns.values()
    half = corner.vdd / 2
    return figures.line_lsb(edges.crossings(t, first, half, "fall"), edges.crossings(t, last, half, "rise"))


def divider_delay(corner):
    """Clock to output delay of the divider at ratio 16 and 4 GHz, after a restart."""
    period = 1 / TARGET_HZ
    release = 8 * period + 60e-12
    t_end = release + 40 * period
    text = "\n".join([
        "model divider delay",
        corner.includes(),
        "",
        "* supply ramp, the dynamic nodes have no dc solution",
        "vsupply supply 0 pwl(0 0 50p {vdd})",
        "",
        "* clock through a converter-like inverter",
        f"vsource source 0 pulse(0 {{vdd}} 0 15p 15p {period / 2 - 15e-12:.4e} {period:.4e})",
        "nsource_up clk source supply supply pmos_rvt l=20n nfin=2",
        "nsource_down clk source 0 0 nmos_rvt l=20n nfin=2",
        "cclk clk 0 {0.15f*cscale}",
        "",
        "* ratio 16 and a restart released on a clock edge",
        f"vrestart restart 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 15e-12:.4e} 0)",
        "vr0 r0 0 0",
        "vr1 r1 0 0",
        "vr2 r2 0 0",
        "vr3 r3 0 0",
        "vr4 r4 0 {vdd}",
        "xdivider clk r0 r1 r2 r3 r4 restart out supply 0 divider",
        "cout out 0 1f",
        f".tran 1p {t_end:.4e} 0 2p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata divider.txt v(clk) v(out)",
        ".endc",
        ".end",
    ]) + "\n"
    data, _ = corner.run("divider", text, t_end)
    t, columns = edges.read_wrdata(data, t_end=t_end)
    clock, out = columns.values()
    half = corner.vdd / 2
    outputs = edges.crossings(t, out, half, "rise")
    return figures.clock_to_output(edges.crossings(t, clock, half, "rise"), outputs[outputs > release],
                                   period, 16)


def drift_tables(corner):
    """Band tables at the two ends of the temperature range, each run under a header that differs
    from the corner's only in its .temp line, unless the end is the corner's own temperature."""
    text = corner.header.read_text()
    own = deck.header_temperature(text)
    runs = {}
    for temperature, end in zip(DRIFT_ENDS, ("cold", "hot")):
        if temperature != own:
            header = corner.folder / f"header_{end}.spice"
            header.write_text(deck.at_temperature(text, temperature))
            runs[temperature] = (f"bands_{end}", header)
    return own, runs


def package(low, high, ends, shape, lsb, step, delay, offsets, celsius):
    """The corner's model parameters as a SystemVerilog package, in ps and Hz, with the band
    tables at the cold and hot ends of the drift."""
    def array(values):
        return "'{" + ", ".join(f"{value:.6e}" for value in values) + "}"

    (cold_low, cold_high), (hot_low, hot_high) = (ends[temperature] for temperature in DRIFT_ENDS)
    return "\n".join([
        "package model_corner;",
        f"  localparam real BAND_LOW_HZ [16] = {array(low)};",
        f"  localparam real BAND_HIGH_HZ [16] = {array(high)};",
        f"  localparam real CORNER_C = {celsius:.2f};",
        f"  localparam int COLD_C = {DRIFT_ENDS[0]};",
        f"  localparam int HOT_C = {DRIFT_ENDS[1]};",
        f"  localparam real BAND_LOW_COLD_HZ [16] = {array(cold_low)};",
        f"  localparam real BAND_HIGH_COLD_HZ [16] = {array(cold_high)};",
        f"  localparam real BAND_LOW_HOT_HZ [16] = {array(hot_low)};",
        f"  localparam real BAND_HIGH_HOT_HZ [16] = {array(hot_high)};",
        f"  localparam real FINE_CODE [6] = {array(FINE_POINTS)};",
        f"  localparam real FINE_SHAPE [6] = {array(shape)};",
        f"  localparam real TDC_LSB_PS = {lsb * 1e12:.6f};",
        f"  localparam real TRIM_STEP_PS = {step * 1e12:.6f};",
        f"  localparam real DIVIDER_DELAY_PS = {delay * 1e12:.6f};",
        f"  localparam real STEP_PS = {STEP_LSB * lsb * 1e12:.6f};",
        f"  localparam real PAIR_OFFSET_PS [4] = {array(offsets)};",
        f"  localparam real COMPARATOR_OFFSET_PS [4] = {array(COMPARATOR_PS)};",
        "endpackage",
    ]) + "\n"


def run_model(corner, text):
    """Builds the model bench with the logic and runs it; returns its log."""
    (corner.folder / "model_corner.sv").write_text(text)
    sources = [str(corner.folder / "model_corner.sv"), str(BENCH)]
    sources += sorted(str(path) for path in (deck.ROOT / "rtl").glob("*.sv"))
    sources += sorted(str(path) for path in (deck.ROOT / "model").glob("*.sv"))
    build = ["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint",
             "-Wno-style", "--top-module", "model_bench", "-Mdir", "verilator", "-o", "model_bench"]
    for name, arguments in (("verilator_build", build + sources),
                            ("model_bench", [str(corner.folder / "verilator" / "model_bench")])):
        log = corner.folder / f"{name}.log"
        with open(log, "w") as out:
            status = subprocess.run(arguments, cwd=corner.folder, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=1200).returncode
        if status != 0:
            raise BenchError(f"{arguments[0]} exited with {status}, see {log}")
    return log.read_text()


def loop_figures(text):
    """Relock, vernier settle, bandwidth, peaking and pull-in from the model bench log."""
    records = figures.parse_log(text)
    if "fail" in records:
        reason = [line for line in text.splitlines() if line.startswith("model bench:")]
        raise BenchError(reason[0] if reason else "the model bench failed")
    if "done" not in records:
        raise BenchError("the model bench log ends early")
    violations = _single(records, "violations", 1)[0]
    if violations:
        raise BenchError(f"{int(violations)} model assertions fired, see model_bench.log")

    # relock after each ratio change
    relocks = figures.relock_times(records, RELOCK_TOLERANCE_PS)
    failed = [(old, new) for old, new, time in relocks if time is None]
    slowest = figures.slowest(relocks) if len(failed) < len(relocks) else None

    # Vernier from its first strobe. A search that rails sets vernier_fail and leaves its pair
    # outside the tolerance, so the bench then prints the residual and no settle time.
    trims = np.array(records["trim"])
    start = records["vernier"][0][0]
    _, vernier_fail = _single(records, "open", 2)
    residual = np.abs(trims[:, 1:]).max(axis=1)
    settle = None
    if not vernier_fail and residual[-1] <= PAIR_TOLERANCE_PS:
        settle = figures.settle_time(trims[:, 0], residual, start, PAIR_TOLERANCE_PS) / 1e3

    # reference phase steps, each scaled by its own size and averaged
    edge_rows = np.array(records["edge"])
    responses = []
    for episode, size in records["step"]:
        rows = edge_rows[edge_rows[:, 0] == episode]
        moved = np.flatnonzero(np.diff(rows[:, 3]) != 0)
        if moved.size != 1:
            raise BenchError(f"phase step {int(episode)} has {moved.size} reference moves")
        response = figures.step_response(rows[:, 2] + rows[:, 3], moved[0] + 1) / size
        if response.size < STEP_WINDOW:
            raise BenchError(f"phase step {int(episode)} has {response.size} cycles")
        responses.append(response[:STEP_WINDOW])
    bandwidth, peaking = figures.bandwidth_peaking(np.mean(responses, axis=0), REF_HZ)

    tdc_scale, tdc_ratio, tdc_measured = _single(records, "tdc_step", 3)

    pull_in = _single(records, "pull_in", 3)
    drift = figures.drift_cases(records, DRIFT_ENDS, RATIOS)
    return {
        "drift": drift,
        "tdc_scale": tdc_scale,
        "tdc_ratio": int(tdc_ratio),
        "tdc_measured": int(tdc_measured),
        "relock_ns": None if failed else slowest[2] / 1e3,
        "relock_failures": failed,
        "relock_worst": slowest[:2] if slowest else None,
        "vernier_settle_ns": settle,
        "vernier_fail": int(vernier_fail),
        "vernier_residual_ps": float(residual[-1]),
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
        "pull_in_ns": pull_in[0] / 1e3,
        "pull_in_band": int(pull_in[1]),
        "pull_in_dropped": int(pull_in[2]),
    }


def _single(records, name, count):
    """The one record of a name, with its count of numbers."""
    found = records.get(name, [])
    if len(found) != 1 or len(found[0]) != count:
        raise BenchError(f"the model log needs one {name} record of {count} numbers")
    return found[0]


def write_bands(path, columns):
    with open(path, "w") as out:
        out.write("band," + ",".join(columns) + "\n")
        for band in BANDS:
            out.write(f"{band}," + ",".join(f"{values[band]:.6e}" for values in columns.values()) + "\n")


def main():
    corner = Corner.from_environment()

    # band tables at the ends of the drift, side by side with the corner's own runs
    celsius, drift_runs = drift_tables(corner)
    with ThreadPoolExecutor(max_workers=len(DRIFT_ENDS)) as pool:
        pending = {temperature: pool.submit(band_table, corner, name, header)
                   for temperature, (name, header) in drift_runs.items()}

        # oscillator band table and the band of 4 GHz
        low, high = band_table(corner)
        write_bands(corner.folder / "bands.csv", {"f_fine0_hz": low, "f_fine63_hz": high})
        try:
            band, code = figures.band_for(low, high, TARGET_HZ)
        except figures.FigureError as failure:
            raise BenchError(f"at {corner.name} {failure}") from None
        kdco = (high[band] - low[band]) / (FINE_CODES - 1)

        # sub line, tdc and divider at that band
        steps, centres, shape = trim_and_fine(corner, band, int(round(code)))
        step = float(np.mean(steps))
        if not step > 0:
            raise BenchError(f"trim steps {steps} do not all add delay")
        lsb = tdc_lsb(corner)
        delay = divider_delay(corner)
        offsets = [centre * 1e12 + mismatch for centre, mismatch in zip(centres, MISMATCH_PS)]
        ends = {temperature: future.result() for temperature, future in pending.items()}
    if celsius in DRIFT_ENDS:
        ends[celsius] = (low, high)
    columns = {}
    for temperature, end in zip(DRIFT_ENDS, ("cold", "hot")):
        columns[f"{end}_f_fine0_hz"], columns[f"{end}_f_fine63_hz"] = ends[temperature]
    write_bands(corner.folder / "drift_bands.csv", columns)
    drift_names = {name for name, _ in drift_runs.values()}
    drift_cpu = sum(cpu for name, _, cpu in corner.runs if name in drift_names)

    # model with the logic
    text = run_model(corner, package(low, high, ends, shape, lsb, step, delay, offsets, celsius))
    results = loop_figures(text)
    cpu = os.times()

    print(f"band_at_4ghz = {band}")
    print(f"fine_code_at_4ghz = {code:.2f}")
    print(f"kdco_mhz_per_lsb = {kdco / 1e6:.4f}")
    print(f"tdc_lsb_ps = {lsb * 1e12:.3f}")
    print(f"trim_step_ps = {step * 1e12:.4f}")
    for code, value in zip(FINE_POINTS, shape):
        print(f"fine_shape_{code} = {value:.4f}")
    for pair, value in enumerate(offsets):
        print(f"pair{pair}_offset_ps = {value:.2f}")
    print(f"divider_delay_ps = {delay * 1e12:.2f}")
    # a change that never settles leaves the relock row without a value
    if results["relock_ns"] is not None:
        print(f"relock_ns = {results['relock_ns']:.1f}")
    if results["relock_worst"]:
        print(f"relock_worst_from = {results['relock_worst'][0]}")
        print(f"relock_worst_to = {results['relock_worst'][1]}")
    print(f"relock_failures = {len(results['relock_failures'])}")
    if results["relock_failures"]:
        print(f"relock_first_failed_from = {results['relock_failures'][0][0]}")
        print(f"relock_first_failed_to = {results['relock_failures'][0][1]}")
    if results["vernier_settle_ns"] is not None:
        print(f"vernier_settle_ns = {results['vernier_settle_ns']:.1f}")
    print(f"vernier_fail = {results['vernier_fail']}")
    print(f"vernier_residual_ps = {results['vernier_residual_ps']:.2f}")
    print(f"bandwidth_mhz = {results['bandwidth_mhz']:.3f}")
    print(f"peaking_db = {results['peaking_db']:.3f}")
    # a step measurement that clipped leaves the agreement row without a value
    print(f"tdc_step_measured = {results['tdc_measured']}")
    if results["tdc_measured"]:
        bias, measured, own = figures.tdc_step_error(results["tdc_scale"], results["tdc_ratio"], lsb, REF_HZ)
        print(f"tdc_step_lsb = {measured:.4f}")
        print(f"tdc_step_model_lsb = {own:.4f}")
        print(f"tdc_step_bias_pct = {bias:.3f}")
        print(f"tdc_step_error_pct = {abs(bias):.3f}")
    print(f"pull_in_ns = {results['pull_in_ns']:.1f}")
    print(f"pull_in_band = {results['pull_in_band']}")
    print(f"pull_in_lost_lock = {results['pull_in_dropped']}")
    drift = results["drift"]
    print(f"drift_cases = {len(drift['cases'])}")
    print(f"drift_lock_losses = {drift['losses']}")
    print(f"drift_hops = {drift['hops']}")
    print(f"drift_saturated_cycles = {drift['saturated_cycles']}")
    print(f"drift_unlocked_at_end = {drift['unlocked_at_end']}")
    print(f"drift_losses_without_hop = {drift['losses_without_hop']}")
    if drift["first_loss"]:
        calibrated, ratio, lost_band, hopped_from, temperature = drift["first_loss"]
        print(f"drift_first_loss_calibrated_c = {calibrated}")
        print(f"drift_first_loss_ratio = {ratio}")
        print(f"drift_first_loss_band = {lost_band}")
        print(f"drift_first_loss_hopped_from = {hopped_from}")
        print(f"drift_first_loss_at_c = {temperature:.2f}")
    print(f"drift_bands_cpu_s = {drift_cpu:.1f}")
    print(f"stalls = {corner.stalls}")
    print(f"cpu_s = {cpu.children_user + cpu.children_system:.1f}")


def guarded_figures():
    try:
        main()
    except figures.FigureError as failure:
        raise BenchError(str(failure)) from None


if __name__ == "__main__":
    deck.guarded("model", guarded_figures)
