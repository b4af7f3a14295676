#!/usr/bin/env python3
"""Closed loop with the logic in d_cosim, started away from lock at ratio 16: a behavioural settling run
followed by ten transistor cycles at every corner, or the full transistor settle at tt."""

import os
import sys
from types import SimpleNamespace

import numpy

import deck
import loop_behavioural
import step_response
from deck import ROOT, BenchError, Corner

sys.path.insert(0, str(ROOT / "model"))
import loop_gains  # noqa: E402

REF_PERIOD = 4e-9
TARGET_HZ = 4.0e9
RATIO = 16
RELEASE = 0.2e-9
# The first stop edge lands this much later than the tdc line's midpoint. The flops decide some
# 15 to 25 ps after their clock edge, so the lock point is about 25 ps earlier and the start error
# near 40 ps.
START_OFFSET = 12e-12
AIMED_START_ERROR = 40e-12
FIRST_STOP_AFTER = 6e-9
PROBE_EDGE = 1.5e-9
HELD_END = 5.5e-9
HELD_WINDOW = 1.5e-9
SPREAD_MARGIN = 2e-12
EXTRA_CYCLES = 1
MOST_CYCLES = 24
MODEL_QUIET = 5e-9
MODEL_END = 120e-9
SEARCH_BANDS = [0, 5, 10, 15]

# Runs start on the ladder of deck.Corner.run at the maximum step they completed at in every run
# so far. The full tt settle stalled at 5 ps about 20 minutes in, and the transistor cycles at
# 5 ps at every corner and at 3 ps at ff.
LOOP_STEP = "3p"
CYCLES_STEP = {"tt": "3p", "ss": "3p", "ff": "2p"}
SHORT_STEP = {"tt": {"bands": "3p", "settle": "3p", "timing": "3p"},
              "ff": {"bands": "2p", "settle": "3p", "timing": "3p"}}


def first_step(corner, run):
    return SHORT_STEP.get(corner.name, {}).get(run, deck.STALL_STEPS[0])


# two-run form
# The codes are held from power-up until the ring has settled: at ss it still moves some tens of
# ppm a nanosecond at 11.5 ns, while at tt and ff it is within 30 ppm of its end value from 5 ns.
HOLD = {"tt": 7.0e-9, "ff": 7.0e-9}
SLOWEST_HOLD = 11.5e-9
CYCLES = 10
STEP_LSB = 2
SHIFT_EDGE = 3
# A reference pulse moved by more than this from the low phase it is altered in would be cut
# short or doubled, so the move after the first edge is clipped to it.
REACH = 0.2e-9
# compose reads a negative entry as a subtraction from the one before, so the count corrections
# are written with this added
BIAS = 1e-9
# reference cycles in which the logic still holds its preset
HELD_CYCLES = 2
# The tdc reads a stop edge as if it came this much later (20 to 27 ps at ss), so the first edge
# is aimed at tap 7 less this delay. The estimate moves with the corner and the DAC, and only
# sets the first edge, whose tdc count places the second.
FLOP_DECISION = 20e-12
BEHAVIOURAL_START_OFFSET = 40e-12
BEHAVIOURAL_END = 160e-9
LAST = 10


def held_for(corner):
    return HOLD.get(corner.name, SLOWEST_HOLD)


def fine_pair(corner, band):
    return deck.frequencies(corner, f"fine{band}", [deck.codes_for(band=band, fine=16),
                                                    deck.codes_for(band=band, fine=48)])


def fine_settled(corner, band):
    """Code 32 held from power-up until the replica bias has settled, then code 48 for the gain.
    Each fine step reaches the ring through the replica amplifier's pole, and 1.5 ns after a step
    the ring shows only about 60% of its final change at ss, so the step window is twice as long
    as in the tt search. The low and high figures are referred to the settled code 32."""
    hold = held_for(corner)
    stops = [hold, hold + 2 * deck.WINDOW]
    name = f"settle{band}"
    windows = [(0.0, deck.codes_for(band=band, fine=32)), (hold, deck.codes_for(band=band, fine=48))]
    data, _ = corner.run(name, deck.stepped_deck(corner, name, windows, stops[-1], f"{name}.txt"), stops[-1],
                         first_step(corner, "settle"))
    t, columns = deck.edges.read_wrdata(data, t_end=stops[-1])
    v = next(iter(columns.values()))
    settled, high = [deck.measured_frequency(t, v, stop - deck.MEASURE, stop) for stop in stops]
    gain = (high - settled) / 16
    return [settled - 16 * gain, settled + 16 * gain, settled]


def find_codes(corner, fine_run=fine_pair):
    """Band from the period, which is linear in the band capacitance, then fine code and gain."""
    measured = deck.frequencies(corner, "bands", [deck.codes_for(band=b, fine=32) for b in SEARCH_BANDS],
                                first_step(corner, "bands"))
    slope, intercept = numpy.polyfit(SEARCH_BANDS, [1 / f for f in measured], 1)
    band = int(min(15, max(0, round((1 / TARGET_HZ - intercept) / slope))))
    for _ in range(3):
        fine_measured = fine_run(corner, band)
        low, high = fine_measured[:2]
        kdco = (high - low) / 32
        code = 16 + (TARGET_HZ - low) / kdco
        if 8 <= code <= 56:
            break
        band = min(15, max(0, band + (1 if code < 8 else -1)))
    else:
        raise BenchError(f"no band holds {TARGET_HZ / 1e9} GHz with fine headroom (band {band}, code {code:.1f})")
    sixteenths = int(round(code * 16))
    return band, sixteenths // 16, sixteenths % 16, kdco, fine_measured


def loop_deck(corner, name, library, reference_delay, t_end, probes, run=("run",)):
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
        deck.start_conditions(corner.vdd, "xcore.xclocking.", corner.dac_presets()),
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
        *run,
        f"wrdata {name}.txt " + " ".join(f"v({p})" for p in probes),
        ".endc",
        ".end",
    ]) + "\n"


def transistors(corner):
    files = [corner.netlist] + sorted((ROOT / "analog").glob("*.sp"))
    return deck.transistor_count("core", files) + 16 * deck.transistor_count("sa_flop", files)


def interpolated_preset(lower, lower_hz, upper_hz, target_hz):
    """Fine code at which the oscillator meets the target, from held runs on codes lower and lower + 1."""
    if not (numpy.isfinite(lower_hz) and numpy.isfinite(upper_hz) and upper_hz > lower_hz):
        raise BenchError(f"held runs give {lower_hz / 1e9:.5f} and {upper_hz / 1e9:.5f} GHz on codes "
                         f"{lower} and {lower + 1}, which do not rise with the code")
    return lower + (target_hz - lower_hz) / (upper_hz - lower_hz)


def held_run(corner, codes, name, edge=PROBE_EDGE, end=HELD_END):
    """The loop deck on a whole code with the loop gains at zero: the ring frequency over the last
    HELD_WINDOW before end, the stop edges, and the tdc tap times after the reference edge at edge
    with the reference insertion delay."""
    library = deck.build_logic(corner.folder / "logic", {**codes, "KP_Q8": 0, "KI_Q12": 0}, f"{name}.so")
    ring = ["xcore.xclocking.ph0", "xcore.xclocking.ph8"]
    probes = ["ref_clk", "stop"] + ring + [f"xcore.xtdc.tap{i}" for i in range(16)]
    data, _ = corner.run(name, loop_deck(corner, name, library, edge, end, probes), end,
                         first_step(corner, "timing"))
    t, columns = deck.edges.read_wrdata(data, t_end=end)
    half = corner.vdd / 2
    stop = deck.edges.crossings(t, columns["v(stop)"], half, "rise")
    start = deck.edges.crossings(t, columns["v(ref_clk)"], half, "rise")
    taps = [numpy.sort(numpy.concatenate([deck.edges.crossings(t, columns[f"v(xcore.xtdc.tap{i})"], half, rise)
                                          for rise in ("rise", "fall")])) for i in range(16)]
    if len(stop) == 0 or len(start) == 0 or any(len(x[x >= start[0]]) == 0 for x in taps):
        raise BenchError(f"held run {name} lacks a stop, reference or tap edge")
    differential = columns[f"v({ring[0]})"] - columns[f"v({ring[1]})"]
    frequency = deck.measured_frequency(t, differential, end - HELD_WINDOW, end)
    return SimpleNamespace(frequency=frequency, stop=stop, insertion=start[0] - edge,
                           taps=numpy.array([x[x >= start[0]][0] for x in taps]) - start[0])


def held_pair(corner, codes, estimate):
    """Held runs on the whole codes either side of the target, moved along when the target falls
    outside the pair."""
    held = {}
    lower = int(numpy.floor(estimate))
    for _ in range(3):
        if not 0 <= lower <= 62:
            raise BenchError(f"the held runs put the lock code near {lower}, outside the fine range")
        for code in (lower, lower + 1):
            if code not in held:
                held[code] = held_run(corner, {**codes, "FINE": code, "FRAC": 0}, f"held{code}")
        preset = interpolated_preset(lower, held[lower].frequency, held[lower + 1].frequency, TARGET_HZ)
        if lower <= preset <= lower + 1:
            return lower, preset, held[lower], held[lower + 1]
        lower = int(numpy.floor(preset))
    raise BenchError(f"no pair of held runs brackets {TARGET_HZ / 1e9} GHz (last code {preset:.3f})")


def preset_first_stop(low, high, fraction):
    """First stop edge after FIRST_STOP_AFTER at the preset, from the last stop edge of the two
    held runs. The preset meets the target, so later edges follow at the reference period."""
    edge = low.stop[-1]
    if edge < deck.KICK:
        raise BenchError(f"the held runs end before a stop edge of the running ring ({edge * 1e9:.4f} ns)")
    partner = high.stop[numpy.argmin(numpy.abs(high.stop - edge))]
    if abs(partner - edge) > REF_PERIOD / 4:
        raise BenchError(f"the held runs end on different stop edges ({edge * 1e9:.4f} and {partner * 1e9:.4f} ns)")
    edge += fraction * (partner - edge)
    return edge + numpy.ceil((FIRST_STOP_AFTER - edge) / REF_PERIOD) * REF_PERIOD


def model_from(folder, library, values, stop_at, t_end):
    """Behavioural run whose reference starts once the dither runs, its first edge meeting the stop
    edge at stop_at after it: a short run without reference finds the stop phase.

    The sigma-delta leaves reset some 3 ns after release and dithers only from then, as on
    transistors before their first reference edge, so an earlier reference would see the whole
    code alone in its first cycle."""
    quiet = loop_behavioural.RELEASE + MODEL_QUIET
    short = quiet + 2 * REF_PERIOD
    t, _, stop_wave, _ = behavioural_deck_run(folder, library, {**values, "ref_delay": 2 * short}, short)
    stop = deck.edges.crossings(t, stop_wave, 0.5, "rise")
    stop = stop[stop - stop_at > quiet]
    if len(stop) == 0:
        raise BenchError(f"behavioural run in {folder.name} gives no stop edge after {quiet * 1e9:.1f} ns")
    return behavioural_deck_run(folder, library, {**values, "ref_delay": stop[0] - stop_at}, t_end)


def predicted_cycles(corner, library, values, lsb):
    """Behavioural run from the preset and the aimed start error, and the reference cycles that the
    transistor run needs for its spread: the model's own last-cycle spread plus a margin is
    reached, and one cycle is added for what the model leaves out, up to MOST_CYCLES."""
    lock_point = 8 * lsb + 2e-12
    t, reference_wave, stop_wave, _ = model_from(corner.folder / "model", library, values,
                                                 lock_point + AIMED_START_ERROR, MODEL_END)
    reference = deck.edges.crossings(t, reference_wave, 0.5, "rise")
    reference = reference[reference < MODEL_END - REF_PERIOD / 2]
    model = deck.edges.lock_figures(reference, deck.edges.crossings(t, stop_wave, 0.5, "rise"), REF_PERIOD,
                                    last=LAST)
    needed = deck.edges.settled_length(model.differences, LAST, model.spread + SPREAD_MARGIN)
    return model, min(MOST_CYCLES, needed + EXTRA_CYCLES)


def settle_error_pct(differences, lock, model_differences, model_lock):
    """Settle of the transistor loop against the model's, each taken from its own lock point, as a
    normalised RMS difference in % of the model's."""
    if not (numpy.isfinite(lock) and numpy.isfinite(model_lock)):
        raise BenchError("a lock point is not a number")
    return step_response.step_error_pct(numpy.asarray(differences, dtype=float) - lock,
                                        numpy.asarray(model_differences, dtype=float) - model_lock)


def model_settle(corner, library, values, stop_at, start_error, count):
    """Stop minus reference of the model over count cycles, from the start error that the
    transistors showed. Each start error is taken from the mean of the run's own last cycles. An
    oscillator off frequency holds the loop some picoseconds away from the lock point for a long
    time, and that offset is not known before the run, so a second run corrects the aim."""
    folder = corner.folder / "comparison"
    t_end = loop_behavioural.RELEASE + MODEL_QUIET + REF_PERIOD * (count + 2)
    for _ in range(2):
        t, reference_wave, stop_wave, _ = model_from(folder, library, values, stop_at, t_end)
        reference = deck.edges.crossings(t, reference_wave, 0.5, "rise")
        reference = reference[reference > loop_behavioural.RELEASE][:count]
        if len(reference) < count:
            raise BenchError(f"the model comparison run gives {len(reference)} reference cycles of {count}")
        differences = deck.edges.edge_differences(reference, deck.edges.crossings(t, stop_wave, 0.5, "rise"),
                                                  REF_PERIOD)
        stop_at += start_error - (differences[0] - differences[-LAST:].mean())
    return differences


def full_run(corner):
    band, fine, fraction, kdco, _ = find_codes(corner)
    codes = dict(BAND=band, FINE=fine, FRAC=fraction, TRIM=32, RSEL=0, RATIO=RATIO, FALLBACK=0, CHOP=0)

    # held runs either side of the target, which also give the tdc timing
    lower, preset, low, high = held_pair(corner, codes, fine + fraction / 16)
    sixteenths = int(round(preset * 16))
    codes.update(FINE=sixteenths // 16, FRAC=sixteenths % 16)
    taps = (low.taps + high.taps) / 2
    insertion = (low.insertion + high.insertion) / 2
    lsb = (taps[15] - taps[0]) / 15
    middle = (taps[7] + taps[8]) / 2
    first_stop = preset_first_stop(low, high, preset - lower)

    # gains from the measured oscillator gain and tdc step
    kp_q8, ki_q12 = loop_gains.design(TARGET_HZ, RATIO, kdco, lsb, 10e6)[:2]
    library = deck.build_logic(corner.folder / "logic", {**codes, "KP_Q8": kp_q8, "KI_Q12": ki_q12}, "loop.so")

    # run length from the model
    values = dict(f_base=TARGET_HZ - kdco * sixteenths / 16, kdco=kdco, lsb=lsb, ref_delay=1e-9,
                  release=loop_behavioural.RELEASE)
    model, reference_cycles = predicted_cycles(corner, library, values, lsb)

    # transistor loop
    first_reference = first_stop - middle - START_OFFSET
    t_end = first_reference + (reference_cycles - 1) * REF_PERIOD + 0.6 * REF_PERIOD
    before = (corner.simulated_s, corner.time_points)
    data, _ = corner.run("loop", loop_deck(corner, "loop", library, first_reference - insertion, t_end,
                                           ["ref_clk", "stop"]), t_end, first_step=LOOP_STEP)
    loop_points = corner.time_points - before[1]
    t, columns = deck.edges.read_wrdata(data, t_end=t_end)
    half = corner.vdd / 2
    reference = deck.edges.crossings(t, columns["v(ref_clk)"], half, "rise")
    reference = reference[reference < t_end - REF_PERIOD / 2]
    stop = deck.edges.crossings(t, columns["v(stop)"], half, "rise")
    figures = deck.edges.lock_figures(reference, stop, REF_PERIOD, last=LAST)
    errors = figures.differences - figures.mean

    # the model from the same start, frequency, preset and gains
    f_start = deck.edges.held_frequency(figures.differences, HELD_CYCLES, REF_PERIOD, TARGET_HZ)
    model_differences = model_settle(corner, library, {**values, "f_base": f_start - kdco * sixteenths / 16},
                                     model.mean + figures.start_error, figures.start_error, len(errors))
    model_lock = model_differences[-LAST:].mean()
    step_pct = settle_error_pct(figures.differences, figures.mean, model_differences, model_lock)
    model_errors = model_differences - model_lock

    with open(corner.folder / "lock_differences.csv", "w") as out:
        out.write("time_s,stop_minus_reference_s,model_minus_lock_s\n")
        for row in zip(reference, figures.differences, model_errors):
            out.write("{:.6e},{:.6e},{:.6e}\n".format(*row))

    print(f"lock_spread_ps = {figures.spread * 1e12:.3f}")
    print(f"start_error_ps = {figures.start_error * 1e12:.3f}")
    print(f"lock_time_ns = {(figures.lock_time - reference[0]) * 1e9:.3f}")
    print("lock_run = full")
    print(f"phase_step_error_pct = {step_pct:.3f}")
    print("phase_step_run = full")
    print(f"reference_cycles = {len(errors)}")
    print(f"preset_drift_ps = {(figures.differences[HELD_CYCLES] - figures.differences[0]) / HELD_CYCLES * 1e12:.3f}")
    print(f"model_lock_spread_ps = {model.spread * 1e12:.3f}")
    print(f"band = {band}")
    print(f"fine_code = {sixteenths / 16:.4f}")
    print(f"held_codes = {lower}")
    print(f"held_low_ghz = {low.frequency / 1e9:.5f}")
    print(f"held_high_ghz = {high.frequency / 1e9:.5f}")
    print(f"kdco_mhz_per_lsb = {kdco / 1e6:.4f}")
    print(f"kdco_held_mhz_per_lsb = {(high.frequency - low.frequency) / 1e6:.4f}")
    print(f"tdc_lsb_ps = {lsb * 1e12:.3f}")
    print(f"kp_q8 = {kp_q8}")
    print(f"ki_q12 = {ki_q12}")
    print(f"transistors = {transistors(corner)}")
    print(f"stalls = {corner.stalls}")
    print(f"simulated_ns = {corner.simulated_s * 1e9:.1f}")
    print(f"time_points = {corner.time_points}")
    print(f"loop_simulated_ns = {(corner.simulated_s - before[0]) * 1e9:.1f}")
    print(f"loop_time_points = {loop_points}")
    children = os.times()
    print(f"cpu_s = {children.children_user + children.children_system:.1f}")


def held_timing(corner, codes):
    """A held run on the whole fine code of the preset to the end of the hold, with its reference
    edge a quarter period before that end. The clocking deck alone runs some 0.1% away from the
    loop deck at ss on the same codes, so the frequency that sets the preset is read here."""
    hold = held_for(corner)
    held = held_run(corner, {**codes, "FRAC": 0}, "timing", edge=hold - REF_PERIOD / 4, end=hold)
    return held.taps, held.insertion, held.frequency


def behavioural_deck_run(folder, library, values, t_end):
    folder.mkdir(parents=True, exist_ok=True)
    if library != folder / "hanvern_cosim.so":
        (folder / "hanvern_cosim.so").write_bytes(library.read_bytes())
    return loop_behavioural.run_deck(folder, values, t_end)


def behavioural_from(folder, library, values, stop_at, t_end):
    """Behavioural run whose first reference edge after release meets the stop edge at stop_at
    after it: a short run finds the stop phase, which holds until the loop acts."""
    t, _, stop_wave, _ = behavioural_deck_run(folder, library, values, loop_behavioural.RELEASE + 8e-9)
    stop = deck.edges.crossings(t, stop_wave, 0.5, "rise")
    stop = stop[stop - stop_at > loop_behavioural.RELEASE + 0.1e-9]
    if len(stop) == 0:
        raise BenchError(f"behavioural run in {folder.name} gives no stop edge")
    values = {**values, "ref_delay": stop[0] - stop_at}
    return behavioural_deck_run(folder, library, values, t_end)


def sample_codes(t, columns, starts, half):
    """Fine code with dither, averaged over the reference cycle before each edge; the pins are inverted."""
    code = sum((columns[f"v(fine{i}_n)"] < half) * 2 ** i for i in range(6)) + (columns["v(dither_n)"] < half)
    return step_response.cycle_means(t, code.astype(float), starts - REF_PERIOD, REF_PERIOD)


def settle(corner):
    """Codes, tdc timing and gains from short transistor runs, then the behavioural settling run
    fitted to the oscillator after the band and bias nodes settled."""
    band, fine, fraction, kdco, fine_measured = find_codes(corner, fine_settled)
    codes = dict(BAND=band, FINE=fine, FRAC=fraction, TRIM=32, RSEL=0, RATIO=RATIO, FALLBACK=0, CHOP=0)
    taps, insertion, held_frequency = held_timing(corner, codes)
    anchor = (fine, held_frequency)
    lsb = (taps[15] - taps[0]) / 15
    kp_q8, ki_q12 = loop_gains.design(TARGET_HZ, RATIO, kdco, lsb, 10e6)[:2]
    gains = dict(KP_Q8=kp_q8, KI_Q12=ki_q12)

    f_base = anchor[1] - anchor[0] * kdco
    preset = (TARGET_HZ - f_base) / kdco
    if not 1 <= preset <= 62:
        raise BenchError(f"settled fit puts the lock code at {preset:.2f}, outside the fine range")
    sixteenths = int(round(preset * 16))
    folder = corner.folder / "settling"
    library = deck.build_logic(folder, {**codes, "FINE": sixteenths // 16, "FRAC": sixteenths % 16, **gains})
    values = dict(f_base=f_base, kdco=kdco, lsb=lsb, ref_delay=1e-9, release=loop_behavioural.RELEASE)
    lock_point = 8 * lsb + 2e-12
    t, reference_wave, stop_wave, code = behavioural_from(folder, library, values,
                                                          lock_point + BEHAVIOURAL_START_OFFSET, BEHAVIOURAL_END)
    reference = deck.edges.crossings(t, reference_wave, 0.5, "rise")
    reference = reference[reference < BEHAVIOURAL_END - REF_PERIOD / 2]
    settling = deck.edges.lock_figures(reference, deck.edges.crossings(t, stop_wave, 0.5, "rise"), REF_PERIOD,
                                       last=LAST, settle_band=5e-12)
    final = step_response.cycle_means(t, code, reference[-LAST - 1:-1], REF_PERIOD).mean()
    return SimpleNamespace(band=band, codes=codes, kdco=kdco, fine_measured=fine_measured, anchor=anchor,
                           taps=taps, insertion=insertion, lsb=lsb, gains=gains, values=values,
                           settling=settling, held=int(round(final * 16)))


def stepped_reference(corner):
    """The reference source of the loop deck as two pulse sources, one moved earlier than the
    other, and a select pulse that hands over from the first to the second in a low phase. All
    three start parked and are set by alter during the run."""
    high = REF_PERIOD / 2 - 15e-12
    parked = f"pulse(0 {{vdd}} 1.0 15p 15p {high:.6e} {REF_PERIOD:.6e})"
    return "\n".join([f"vref ref_before 0 {parked}",
                      f"vref_step ref_after 0 {parked}",
                      "vselect select 0 pulse(0 {vdd} 1.0 1p 1p 1 2)",
                      f"bref ref_source 0 v={{v(select) > {corner.vdd / 2:.4f} ? v(ref_after) : v(ref_before)}}"])


def cycles(corner, settled, step_lsb, code_offset=0):
    """Ten transistor cycles from the settled codes, moved by code_offset sixteenths, with the
    reference moved step_lsb tdc steps earlier at edge SHIFT_EDGE; then the model over the same
    cycles from the same state. Returns the records and the faults found.

    The logic holds its preset until two reference edges have passed, and the reference starts
    only after a pause in the run at the end of the hold, at a phase set from the last stop edge
    and the estimated flop decision time. A second pause after the first edge reads its tdc count
    and moves the reference so that the second edge meets the lock point that count shows. The
    divider restarts on the reset pin, so the reset is released early as in the tt runs and the
    divider runs through the hold."""
    preset = settled.held + code_offset
    codes = {**settled.codes, "FINE": preset // 16, "FRAC": preset % 16}
    taps, lsb = settled.taps, settled.lsb
    library = deck.build_logic(corner.folder / "logic", {**codes, **settled.gains}, "cycles.so")
    offset = taps[7] - FLOP_DECISION + settled.insertion
    shift = step_lsb * lsb
    pause = held_for(corner) - 0.2e-9
    t_end = pause + 0.3e-9 + REF_PERIOD * CYCLES + offset + 0.3e-9
    high = REF_PERIOD / 2 - 15e-12
    half = corner.vdd / 2

    def pulse(source, delay):
        return f"alter @{source}[pulse] = [ 0 {corner.vdd:.4f} $&{delay} 1.5e-11 1.5e-11 {high:.6e} {REF_PERIOD:.6e} ]"

    # the period is taken as the target's, which the settled codes meet to about 0.1%
    corrections = step_response.count_corrections(taps)
    count = " + ".join(f"(v(tdc{i})[latest] gt {half:.4f})" for i in range(16))
    run = [f"stop when time > {pause:.4e}",
           "run",
           f"meas tran stop_last when v(stop)={half:.4f} rise=last",
           f"let edges = ceil(({pause + 0.3e-9 + offset:.6e} - stop_last) / {REF_PERIOD:.6e})",
           f"let delay = stop_last + edges * {REF_PERIOD:.6e} - {offset:.6e}",
           f"let reread = delay + {REF_PERIOD / 2 + 0.4e-9:.6e}",
           pulse("vref", "delay"),
           "delete all",
           "stop when time > $&reread",
           "resume",
           "",
           f"meas tran stop_first when v(stop)={half:.4f} rise=last",
           "let latest = length(time) - 1",
           "compose corrections values " + " ".join(f"{c + BIAS:.6e}" for c in corrections),
           f"let count = {count}",
           f"let moved = delay + (stop_first - stop_last) / edges - {REF_PERIOD:.6e} + corrections[count] - {BIAS:.1e}",
           f"if moved > delay + {REACH:.4e}",
           f"let moved = delay + {REACH:.4e}",
           "end",
           f"if moved < delay - {REACH:.4e}",
           f"let moved = delay - {REACH:.4e}",
           "end",
           f"let after = moved - {shift:.6e}",
           f"let handover = moved + {(SHIFT_EDGE - 0.25) * REF_PERIOD:.6e}",
           "print delay count moved",
           pulse("vref", "moved"),
           pulse("vref_step", "after"),
           f"alter @vselect[pulse] = [ 0 {corner.vdd:.4f} $&handover 1e-12 1e-12 1 2 ]",
           "delete all",
           "resume"]
    probes = (["ref_clk", "stop", "dither_n"] + [f"fine{i}_n" for i in range(6)] + [f"tdc{i}" for i in range(16)])
    text = loop_deck(corner, "cycles", library, 1.0, t_end, probes, run=run)
    parked = deck.reference_source(1.0).splitlines()[0]
    if parked not in text:
        raise BenchError("loop deck lacks the reference source line")
    text = text.replace(parked, stepped_reference(corner))
    data, _ = corner.run("cycles", text, t_end, first_step=CYCLES_STEP.get(corner.name, deck.STALL_STEPS[0]))
    t, columns = deck.edges.read_wrdata(data, t_end=t_end)
    reference = deck.edges.crossings(t, columns["v(ref_clk)"], half, "rise")
    falls = deck.edges.crossings(t, columns["v(ref_clk)"], half, "fall")
    reference = reference[reference > pause][:CYCLES]
    if len(reference) < CYCLES:
        raise BenchError(f"{len(reference)} reference cycles after the hold, need {CYCLES}")
    falls = numpy.array([falls[falls > edge][0] if numpy.any(falls > edge) else t[-1] for edge in reference])
    stop = deck.edges.crossings(t, columns["v(stop)"], half, "rise")
    differences = deck.edges.edge_differences(reference, stop, REF_PERIOD)
    window_stops = stop[(stop > reference[0] - REF_PERIOD / 2) & (stop < reference[-1] + REF_PERIOD / 2)]
    counts = step_response.divider_counts(window_stops, REF_PERIOD / RATIO)
    tdc = step_response.sampled_counts(t, [columns[f"v(tdc{i})"] for i in range(16)], falls, half)
    cycle_codes = sample_codes(t, columns, reference, half)
    with open(corner.folder / "cycles.csv", "w") as out:
        out.write("reference_s,stop_minus_reference_s,tdc_count,fine_code\n")
        for row in zip(reference, differences, tdc, cycle_codes):
            out.write("{:.6e},{:.6e},{},{:.4f}\n".format(*row))

    faults = []
    if numpy.any(counts != RATIO):
        faults.append(f"divider counts {sorted(set(counts.tolist()))} against {RATIO}")
    if numpy.any((tdc == 0) | (tdc == 16)):
        faults.append(f"tdc saturated in cycle {int(numpy.flatnonzero((tdc == 0) | (tdc == 16))[0])}")
    result = SimpleNamespace(faults=faults, errors=None, codes=cycle_codes, preset=preset / 16, step_pct=None,
                             shift=shift)
    if faults:
        return result
    result.errors = differences - (taps[7] + step_response.sampling_offset(differences, tdc, taps))

    # The model runs the same cycles with its first edge as far from its own lock point and its
    # reference moved at the same edge, so it reaches the step in the state the transistors do.
    # It runs at the frequency that the transistors ran in the held cycles. At ss the bias still
    # creeps for tens of nanoseconds after the hold, so the oscillator is some 0.1% off the fitted
    # code when the reference starts.
    result.preset_drift = step_response.stop_drift(reference, differences, REF_PERIOD, 0, HELD_CYCLES)
    f_start = TARGET_HZ * REF_PERIOD / (REF_PERIOD + result.preset_drift)
    values = {**settled.values, "f_base": f_start - settled.kdco * preset / 16, "ref_shift": shift,
              "shift_edge": SHIFT_EDGE}
    folder = corner.folder / "model"
    t_model = loop_behavioural.RELEASE + 0.2e-9 + REF_PERIOD * (CYCLES + 2)
    first = settled.settling.mean + result.errors[1] - result.preset_drift
    t, reference_wave, stop_wave, _ = behavioural_from(folder, library, values, first, t_model)
    model_reference = deck.edges.crossings(t, reference_wave, 0.5, "rise")
    model_reference = model_reference[model_reference > loop_behavioural.RELEASE][:CYCLES]
    model = deck.edges.edge_differences(model_reference, deck.edges.crossings(t, stop_wave, 0.5, "rise"),
                                        REF_PERIOD) - settled.settling.mean
    result.model = model
    result.step_pct = step_response.step_error_pct(result.errors[SHIFT_EDGE:], model[SHIFT_EDGE:])
    with open(corner.folder / "cycles_model.csv", "w") as out:
        out.write("cycle,transistor_error_s,model_error_s\n")
        for row in zip(range(CYCLES), result.errors, model):
            out.write("{},{:.6e},{:.6e}\n".format(*row))
    return result


def print_settled(corner, settled):
    print(f"band = {settled.band}")
    print(f"kdco_mhz_per_lsb = {settled.kdco / 1e6:.4f}")
    print(f"settled_ghz_at_32 = {settled.fine_measured[2] / 1e9:.5f}")
    print(f"anchor_code = {settled.anchor[0]:.4f}")
    print(f"anchor_ghz = {settled.anchor[1] / 1e9:.5f}")
    print(f"tdc_lsb_ps = {settled.lsb * 1e12:.3f}")
    print(f"kp_q8 = {settled.gains['KP_Q8']}")
    print(f"ki_q12 = {settled.gains['KI_Q12']}")
    print(f"transistors = {transistors(corner)}")
    print(f"stalls = {corner.stalls}")
    children = os.times()
    print(f"cpu_s = {children.children_user + children.children_system:.1f}")


def two_run(corner):
    settled = settle(corner)
    result = cycles(corner, settled, STEP_LSB)
    faults = list(result.faults)
    if not faults:
        fault = step_response.correction_fault(result.errors[SHIFT_EDGE:], result.codes[SHIFT_EDGE:],
                                               settled.held / 16)
        if fault:
            faults.append(fault)

    print(f"lock_spread_ps = {settled.settling.spread * 1e12:.3f}")
    print(f"start_error_ps = {settled.settling.start_error * 1e12:.3f}")
    print("lock_run = settling")
    if result.step_pct is not None:
        print(f"phase_step_error_pct = {result.step_pct:.3f}")
        print("phase_step_run = cycles")
        print(f"lock_entry_error_ps = {result.errors[1] * 1e12:.3f}")
        print(f"reference_shift_ps = {result.shift * 1e12:.3f}")
        print(f"step_start_error_ps = {result.errors[SHIFT_EDGE] * 1e12:.3f}")
        print(f"step_end_error_ps = {result.errors[-1] * 1e12:.3f}")
        print(f"model_step_start_error_ps = {result.model[SHIFT_EDGE] * 1e12:.3f}")
        print(f"model_step_end_error_ps = {result.model[-1] * 1e12:.3f}")
        print(f"preset_drift_ps = {result.preset_drift * 1e12:.3f}")
    print(f"fine_code = {settled.held / 16:.4f}")
    print(f"simulated_ns = {corner.simulated_s * 1e9:.1f}")
    print(f"time_points = {corner.time_points}")
    print_settled(corner, settled)
    if faults:
        raise BenchError("transistor cycles: " + "; ".join(faults))


def main():
    # The full transistor settle takes over 30 minutes at tt, so the sign-off run takes the two-run
    # form there too; make lock runs the full settle.
    corner = Corner.from_environment()
    if os.environ.get("LOOP_FULL_SETTLE") == "1":
        if corner.name != "tt":
            raise BenchError("the full transistor settle runs at tt alone")
        full_run(corner)
    else:
        two_run(corner)


if __name__ == "__main__":
    deck.guarded("loop", main)
