#!/usr/bin/env python3
"""Adjacent spacing of the 16 phases and of the 8 fallback phases at 4.0 GHz, over fixed mismatch
seeds, with the trim codes that the vernier search finds through the transistor comparators."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

import comparator
import comparator_sense
import deck
import edges
import mismatch
from deck import ROOT, BenchError, Corner

SEARCH = ROOT / "benches" / "spacing_search.sp"
MEASURE = ROOT / "benches" / "spacing_measure.sp"
SOURCES = [ROOT / "rtl" / "vernier.sv", ROOT / "rtl" / "mode_switch.sv", ROOT / "rtl" / "reset_sync.sv",
           ROOT / "benches" / "spacing_cosim.sv"]

TARGET_HZ = 4.0e9

# band and fine code of 4.0 GHz and the fine gain a code, from the model bench at each corner
AIM = {"tt": (3, 47, 7.93e6), "ss": (1, 23, 6.85e6), "ff": (5, 32, 8.82e6)}
BAND_STEP = 0.07
FINE_RANGE = (4, 59)

# The logic runs on a 4 GHz bench clock. The comparators strobe once a ring cycle, and each
# search decision reads the second synchroniser flop SETTLE + 1 = 5 cycles after the code moved,
# so the bit it reads was strobed at least one whole ring cycle after the trims settled.
REF_PERIOD = 250e-12
SEARCH_CYCLES = 65
READ_BEFORE_END = 60e-12

# Both decks power up and kick the ring at deck.KICK. The logic leaves reset once the converter
# biases have settled, and the frequency runs hold it in reset.
RELEASE = {"tt": 3.5e-9, "ss": 4.5e-9, "ff": 3.5e-9}
SEARCH_SETTLE = 2e-9


def release(corner):
    return RELEASE.get(corner, RELEASE["ss"])


# measurement windows after power-up and the kick into the ring at deck.KICK
SETTLE = {"tt": 4.0e-9, "ss": 5.0e-9, "ff": 4.0e-9}
CYCLES = 3


def windows(corner, frequency=TARGET_HZ):
    """Start of the 16-phase window, gate closing, start of the fallback window two periods later,
    and end of the run.

    A seed whose ring cannot reach the target runs slower, so the windows are made of periods of
    the slower of the target and the given frequency, less 5%."""
    period = 1 / (0.95 * min(frequency, TARGET_HZ))
    start = SETTLE.get(corner, SETTLE["ss"])
    close = start + (CYCLES + 0.5) * period
    fallback = close + 2 * period
    return start, close, fallback, fallback + (CYCLES + 0.5) * period

# The search stalled at 5 ps once the comparators strobed (comparator_sense), and at ff also at
# 2 ps in two of four seeds, while it ran to the end at 1.5 ps, so the ff search starts on the
# last step of the ladder.
SEARCH_STEP = {"tt": "3p", "ss": "3p", "ff": "1.5p"}
# The measurement stalled at 5 ps on the band nets in five of eight tt seeds (as the other
# clocking decks do), and at ff also at 3 ps, so it starts lower on the ladder.
MEASURE_STEP = {"tt": "3p", "ss": "3p", "ff": "2p"}

# The ff search at 1.5 ps takes the longest of the run, so its seeds run two at a time in the
# sign-off run.
SIDE_BY_SIDE = {"ff": 2}

# a seed further than this from the target is counted as off target
TARGET_TOLERANCE = 0.02

TRIMMED_HALF = (3, 5, 7, 9)
COMPLEMENT_HALF = (11, 13, 15, 1)
RAIL = 2
TOP_CODE = 63


@dataclass
class Seed:
    seed: int
    band: int = 0
    fine: int = 0
    codes: list = field(default_factory=list)
    search_hz: float = math.nan
    frequency_hz: float = math.nan
    trimmed: edges.Spacing = None
    fallback: edges.Spacing = None
    period: float = math.nan
    fallback_period: float = math.nan


# figures

def near_rail(code):
    return code <= RAIL or code >= TOP_CODE - RAIL


def worst(values):
    """(key, value) of the largest value of a dict, the lowest key on a tie."""
    if not values:
        raise BenchError("no values to take the worst of")
    for key, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"value of {key} is not a number")
    return max(sorted(values.items()), key=lambda item: item[1])


def half_errors(spacing, period, phases):
    """Worst error of the spacings that touch the given phases: the spacing into each phase and
    the one out of it."""
    count = len(spacing.spacings)
    touched = sorted({(p - 1) % count for p in phases} | {p % count for p in phases})
    return float(np.max(np.abs(spacing.spacings[touched] - period / count)))


def phase_edges(t, waves, phases, level, start, stop):
    """Rising edges of each listed phase, one a cycle, paired with the rising edges of the first
    listed phase that lie between start and stop less a period. Each phase takes the edge nearest
    its nominal place, phase p at p/16 of a period after the first, so that a phase far off
    its place still gives a spacing and not a reordering. Returns the edges by phase and the mean
    period of the first phase."""
    if len(waves) != len(phases):
        raise BenchError(f"{len(waves)} waves for {len(phases)} phases")
    rises = [edges.crossings(t, wave, level, "rise") for wave in waves]
    first = rises[0][(rises[0] >= start) & (rises[0] <= stop)]
    if len(first) < 2:
        raise BenchError(f"phase {phases[0]} gave {len(first)} edges between {start * 1e9:.3f} and "
                         f"{stop * 1e9:.3f} ns")
    period = float(np.mean(np.diff(first)))
    first = first[first + period <= stop]
    if len(first) < 2:
        raise BenchError(f"phase {phases[0]} gave {len(first)} whole cycles between {start * 1e9:.3f} "
                         f"and {stop * 1e9:.3f} ns, need 2")
    grid = []
    for phase, rise in zip(phases, rises):
        expected = first + (phase - phases[0]) * period / 16
        if not len(rise):
            raise BenchError(f"phase {phase} has no rising edge")
        nearest = rise[np.argmin(np.abs(rise[None, :] - expected[:, None]), axis=1)]
        off = np.abs(nearest - expected)
        if np.any(off >= period / 2):
            at = expected[int(np.argmax(off >= period / 2))]
            raise BenchError(f"phase {phase} has no edge within half a period of {at * 1e9:.4f} ns")
        if len(np.unique(nearest)) != len(nearest):
            raise BenchError(f"phase {phase} gives one edge to two cycles")
        grid.append(nearest)
    return grid, period


def spacing_of(t, waves, phases, level, start, stop):
    grid, period = phase_edges(t, waves, phases, level, start, stop)
    return edges.adjacent_spacing(grid, period, ordered=False), period


def read_trims(t, bits, vdd, moment):
    """Trim code of each pair from its six driver outputs at one moment."""
    if len(bits) != 24:
        raise BenchError(f"{len(bits)} trim bits, not 24")
    return [comparator_sense.read_codes(t, bits[6 * s:6 * s + 6], vdd, np.array([moment]))[0]
            for s in range(4)]


def aimed(band, fine, frequency, gain):
    """Band and fine code for the target from a measured frequency at a band and fine code. A
    fine code outside its range moves the band, each band about BAND_STEP of frequency."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise BenchError(f"frequency {frequency} is no frequency")
    wanted = fine + (TARGET_HZ - frequency) / gain
    step = BAND_STEP * TARGET_HZ / gain
    while wanted > FINE_RANGE[1] and band > 0:
        band, wanted = band - 1, wanted - step
    while wanted < FINE_RANGE[0] and band < 15:
        band, wanted = band + 1, wanted + step
    return band, int(min(max(round(wanted), 0), TOP_CODE))


# decks

def build_logic(folder):
    return comparator_sense.build_library(folder, "spacing_cosim", SOURCES)


def path_of(name):
    """Hierarchical path of a top-level instance, as it sits in the core."""
    if name == "xcore" or name.startswith("xcmp"):
        return name
    return f"xcore.{name}"


def search_deck(corner, draws, library, band, fine, name, t_end, reset_until, step):
    text = deck.replaced(SEARCH.read_text(), [
        (r"(?m)^\.param band=.*$", f".param band={band} fine={fine} ref_period={REF_PERIOD:.4e} "
                                   f"release={reset_until:.4e}"),
        (r"(?m)^\* @start$", deck.start_conditions(corner.vdd, ring="", dac=corner.dac_presets())),
        (r"(?m)^\* @dac_clock$", deck.dac_clock("dac_ref")),
        (r"(?m)^\.include header\.spice\n\.include cells\.spice$", corner.includes()),
        (r'simulation="spacing_cosim\.so"', f'simulation="{library}"'),
        (r"(?m)^wrdata waves\.txt", f"wrdata {name}.txt"),
        (r"(?m)^\.tran 1p \S+ 0 \S+", f".tran 1p {t_end:.4e} 0 {step}"),
    ], SEARCH.name)
    vectors = ["v(ph0)", "v(ph8)", "v(searched)"] + [f"v(trim{s}_{k})" for s in range(4) for k in range(6)]
    return deck.saving_only(draws.deck(text, path_of), vectors)


def measure_deck(corner, draws, band, fine, codes, name, frequency=TARGET_HZ):
    opened = deck.codes_for(band=band, fine=fine, gates=0xFF)
    for s, code in enumerate(codes):
        for k in range(6):
            opened[f"trim{s}_{k}"] = code >> k & 1
    closed = dict(opened, **{f"gate{j}": 0 for j in range(8)})
    _, close, _, end = windows(corner.name, frequency)
    text = deck.replaced(MEASURE.read_text(), [
        (r"(?m)^\.include header\.spice\n\.include cells\.spice$", corner.includes()),
        (r"(?m)^\* @controls$", deck.stepped_controls([(0.0, opened), (close, closed)], corner.vdd)),
        (r"(?m)^\* @clocking$", deck.clocking_instance()),
        (r"(?m)^\* @samplers$", deck.samplers()),
        (r"(?m)^\* @start$", deck.start_conditions(corner.vdd, dac=corner.dac_presets())),
        (r"(?m)^wrdata waves\.txt", f"wrdata {name}.txt"),
        (r"(?m)^\.tran 1p \S+", f".tran 1p {end:.4e}"),
    ], MEASURE.name)
    vectors = ["v(xcore.ph0)", "v(xcore.ph8)"] + [f"v(phase{k})" for k in range(16)]
    return deck.saving_only(draws.deck(text, path_of), vectors)


# runs

def run_seed(corner, bodies, library, seed, groups):
    result = Seed(seed)
    draws = mismatch.Mismatch(bodies, seed, groups=groups)
    band, fine, gain = AIM.get(corner.name, AIM["tt"])
    step = SEARCH_STEP.get(corner.name, "2p")

    # The search runs at the corner's codes for 4.0 GHz, and its own ring frequency aims the
    # measurement. The vernier balances a ratio of delays, so a search a few percent off the target
    # finds the same codes, and a separate frequency run would cost a power-up a seed.
    start = release(corner.name)
    search_end = start + SEARCH_CYCLES * REF_PERIOD
    name = f"seed{seed}_search"
    data, _ = corner.run(name, search_deck(corner, draws, library, band, fine, name, search_end, start, step),
                         search_end, step)
    t, columns = edges.read_wrdata(data, t_end=search_end)
    moment = search_end - READ_BEFORE_END
    if np.interp(moment, t, columns["v(searched)"]) < corner.vdd / 2:
        raise BenchError(f"seed {seed}: the search had not ended at {moment * 1e9:.3f} ns")
    result.codes = read_trims(t, [columns[f"v(trim{s}_{k})"] for s in range(4) for k in range(6)],
                              corner.vdd, moment)
    result.search_hz = deck.measured_frequency(t, columns["v(ph0)-v(ph8)"], start + SEARCH_SETTLE, search_end)
    result.band, result.fine = aimed(band, fine, result.search_hz, gain)

    # spacing, 16 phases and then fallback
    name = f"seed{seed}_measure"
    start, close, fallback, end = windows(corner.name, result.search_hz)
    data, _ = corner.run(name, measure_deck(corner, draws, result.band, result.fine, result.codes, name,
                                            result.search_hz), end,
                         MEASURE_STEP.get(corner.name, "2p"))
    t, columns = edges.read_wrdata(data, t_end=end)
    waves = [columns[f"v(phase{k})"] for k in range(16)]
    level = corner.vdd / 2
    result.trimmed, result.period = spacing_of(t, waves, list(range(16)), level, start, close)
    result.fallback, result.fallback_period = spacing_of(
        t, waves[0::2], list(range(0, 16, 2)), level, fallback, end)
    result.frequency_hz = 1 / result.period
    return result


def report(corner, results, groups):
    """Figures a seed at a time and the worst over seeds, and the spacing tables."""
    print(f"mismatch: {mismatch.RULE.format(sigma=mismatch.SIGMA_V * 1e3)}; seeds "
          f"{' '.join(str(r.seed) for r in results)}; groups {' '.join(sorted(groups)) or 'none'}")
    print(f"mismatch_sigma_mv = {mismatch.SIGMA_V * 1e3:g}")
    print(f"seeds = {len(results)}")
    trimmed, fallback, share, fallback_share, halves, complements = {}, {}, {}, {}, {}, {}
    rails = 0
    for r in results:
        n = r.seed
        trimmed[n] = r.trimmed.worst_error * 1e12
        fallback[n] = r.fallback.worst_error * 1e12
        share[n] = 100 * r.trimmed.worst_error / (r.period / 16)
        fallback_share[n] = 100 * r.fallback.worst_error / (r.fallback_period / 8)
        halves[n] = half_errors(r.trimmed, r.period, TRIMMED_HALF) * 1e12
        complements[n] = half_errors(r.trimmed, r.period, COMPLEMENT_HALF) * 1e12
        railed = sum(near_rail(code) for code in r.codes)
        rails += railed
        print(f"seed{n}_band = {r.band}")
        print(f"seed{n}_fine = {r.fine}")
        print(f"seed{n}_search_ghz = {r.search_hz / 1e9:.4f}")
        print(f"seed{n}_frequency_ghz = {r.frequency_hz / 1e9:.4f}")
        for s, code in enumerate(r.codes):
            print(f"seed{n}_code{s} = {code}")
        print(f"seed{n}_rail_codes = {railed}")
        print(f"seed{n}_trimmed_error_ps = {trimmed[n]:.3f}")
        print(f"seed{n}_trimmed_error_share_pct = {share[n]:.2f}")
        print(f"seed{n}_trimmed_half_error_ps = {halves[n]:.3f}")
        print(f"seed{n}_complement_half_error_ps = {complements[n]:.3f}")
        print(f"seed{n}_fallback_error_ps = {fallback[n]:.3f}")
        print(f"seed{n}_fallback_error_share_pct = {fallback_share[n]:.2f}")

    seed, value = worst(trimmed)
    print(f"trimmed_error_ps = {value:.3f}")
    print(f"trimmed_error_seed = {seed}")
    print(f"trimmed_error_share_pct = {worst(share)[1]:.2f}")
    print(f"trimmed_half_error_ps = {worst(halves)[1]:.3f}")
    print(f"complement_half_error_ps = {worst(complements)[1]:.3f}")
    seed, value = worst(fallback)
    print(f"fallback_error_ps = {value:.3f}")
    print(f"fallback_error_seed = {seed}")
    print(f"fallback_error_share_pct = {worst(fallback_share)[1]:.2f}")
    print(f"rail_codes = {rails}")
    print(f"seeds_off_target = {sum(abs(r.frequency_hz / TARGET_HZ - 1) > TARGET_TOLERANCE for r in results)}")
    print(f"stalls = {corner.stalls}")
    print(f"simulated_ns = {corner.simulated_s * 1e9:.2f}")
    print(f"time_points = {corner.time_points}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


def write_tables(folder, results):
    with open(folder / "spacings.csv", "w") as out:
        out.write("seed,set,period_ps," + ",".join(f"spacing{k}_ps" for k in range(16)) + "\n")
        for r in results:
            for name, spacing, period in (("trimmed", r.trimmed, r.period),
                                          ("fallback", r.fallback, r.fallback_period)):
                values = [f"{v * 1e12:.4f}" for v in spacing.spacings] + [""] * (16 - len(spacing.spacings))
                out.write(f"{r.seed},{name},{period * 1e12:.4f}," + ",".join(values) + "\n")
    with open(folder / "codes.csv", "w") as out:
        out.write("seed,band,fine,code0,code1,code2,code3,frequency_ghz\n")
        for r in results:
            out.write(f"{r.seed},{r.band},{r.fine},{','.join(map(str, r.codes))},{r.frequency_hz / 1e9:.4f}\n")


def main(argv=None):
    parser = edges._Parser(prog="spacing.py")
    parser.add_argument("--parallel", type=int, help="seeds run side by side (default: by corner)")
    parser.add_argument("--groups", nargs="+", choices=sorted(mismatch.GROUPS) + ["none"],
                        default=sorted(mismatch.GROUPS), help="mismatch groups that take a draw")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(mismatch.SEEDS))
    arguments = parser.parse_args(argv)
    corner = Corner.from_environment()
    parallel = SIDE_BY_SIDE.get(corner.name, 1) if arguments.parallel is None else arguments.parallel
    if parallel < 1:
        raise BenchError("--parallel must be at least 1")
    groups = [group for group in arguments.groups if group != "none"]

    bodies = comparator.cell_bodies(corner)
    library = build_logic(corner.folder / "logic")
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        results = list(pool.map(lambda seed: run_seed(corner, bodies, library, seed, groups), arguments.seeds))
    write_tables(corner.folder, results)
    report(corner, results, groups)


if __name__ == "__main__":
    deck.guarded("spacing", main)
