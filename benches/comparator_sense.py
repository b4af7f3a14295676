#!/usr/bin/env python3
"""Sense of the trim loop on transistors: pair 0 of the sub line with its comparator on the ring,
and the vernier logic in d_cosim tracking from a low and a high trim code."""

import math
import shutil
import subprocess

import numpy as np

import deck
import edges
import sub_line
from deck import ROOT, BenchError, Corner

TEMPLATE = ROOT / "benches" / "comparator_sense.sp"
SOURCES = [ROOT / "rtl" / "vernier.sv", ROOT / "rtl" / "mode_switch.sv", ROOT / "rtl" / "reset_sync.sv",
           ROOT / "benches" / "vernier_cosim.sv"]
STARTS = (16, 48)
FINE = 32

# The logic runs on a 4 GHz bench clock, so a tracking step of four decisions nine cycles apart
# takes 9 ns. Every chop state still spans eight ring cycles before it is read.
REF_PERIOD = 250e-12
RELEASE = 1e-9
T_END = 31e-9

# start code on the trims from about 1.7 ns, first tracking step at 12.1 ns
ERROR_WINDOW = (4e-9, 12e-9)
FIRST_SAMPLE = 2e-9

# The transient stalled at 5 ps at tt and at 3 ps at ff once the comparator began to strobe, as
# the loop deck does, so it starts at the step that completed.
FIRST_STEP = {"ff": "2p"}

# a pair error this close to zero leaves the side of balance to the comparator's offset
LEAST_ERROR = 1e-12


def build_library(folder, top, sources, parameters=()):
    """d_cosim library of one top module, built through vlnggen in its own folder."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    arguments = ["ngspice", "vlnggen", "--", "--top-module", top] + [f"-G{p}" for p in parameters]
    arguments += [str(path) for path in sources]
    with open(folder / "build.log", "w") as log:
        status = subprocess.run(arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not (folder / ".so").is_file():
        raise BenchError(f"logic build failed, see {folder / 'build.log'}")
    (folder / ".so").rename(folder / f"{top}.so")
    return folder / f"{top}.so"


def build_logic(folder, trim):
    """d_cosim library of the vernier top starting at one trim code."""
    return build_library(folder, "vernier_cosim", SOURCES, [f"TRIM={trim}"])


def fill(template, corner, band, library, name):
    """The deck with its band, library, data file and corner includes filled in."""
    replacements = [
        (r"(?m)^\.param band=.*$", f".param band={band} fine={FINE} ref_period={REF_PERIOD:.4e} "
                                   f"release={RELEASE:.4e}"),
        (r"(?m)^\.include header\.spice\n\.include cells\.spice$", corner.includes()),
        (r'simulation="vernier_cosim\.so"', f'simulation="{library}"'),
        (r"(?m)^wrdata waves\.txt", f"wrdata {name}.txt"),
        (r"(?m)^\.tran 1p \S+", f".tran 1p {T_END:.4e}"),
    ]
    text = deck.replaced(template, replacements, "comparator_sense.sp")
    return deck.with_dac_reference(text, corner.dac_presets(), "comparator_sense.sp", supply="vdd")


def sample_times(period=REF_PERIOD, first=FIRST_SAMPLE, stop=T_END):
    """Falling edges of the bench clock, half a cycle after the logic moves the trims."""
    count = int(math.floor(stop / period))
    times = period * np.arange(1, count + 1)
    return times[times >= first]


def read_codes(t, bits, vdd, times):
    """Trim code on the six driver outputs, least significant first, at each sample time. A level
    between 20% and 80% of the supply is no code."""
    if len(bits) != 6:
        raise BenchError(f"{len(bits)} trim bits, not 6")
    if not len(times) or times[0] < t[0] or times[-1] > t[-1]:
        raise BenchError("sample times outside the run")
    codes = np.zeros(len(times), dtype=int)
    for k, wave in enumerate(bits):
        levels = np.interp(times, t, wave)
        if not np.all(np.isfinite(levels)):
            raise BenchError(f"trim bit {k} is not a number")
        unsettled = np.abs(levels - vdd / 2) < 0.3 * vdd
        if np.any(unsettled):
            first = times[np.argmax(unsettled)]
            raise BenchError(f"trim bit {k} at {levels[np.argmax(unsettled)]:.3f} V at {first * 1e9:.3f} ns")
        codes += (levels > vdd / 2).astype(int) << k
    return [int(code) for code in codes]


def passed(codes):
    """The codes in the order the trims took them."""
    if not len(codes):
        raise BenchError("no trim codes")
    result = [codes[0]]
    for code in codes[1:]:
        if code != result[-1]:
            result.append(code)
    return result


def move(start, codes, pair_error):
    """Net move of the trim code from the start, and whether it went toward balance. A late pair
    (positive error) needs a lower code. Tracking steps one code at a time, so a larger step is a
    misread."""
    if not math.isfinite(pair_error):
        raise BenchError("pair error is not a number")
    if abs(pair_error) < LEAST_ERROR:
        raise BenchError(f"pair error of {pair_error * 1e12:.3f} ps at code {start} is too near balance "
                         "to give a side")
    if not codes or codes[0] != start:
        raise BenchError(f"trims started at {codes[0] if codes else 'no code'}, not {start}")
    if any(abs(b - a) != 1 for a, b in zip(codes, codes[1:])):
        raise BenchError(f"tracking jumped more than one code: {codes}")
    moved = codes[-1] - start
    return moved, moved != 0 and (moved > 0) == (pair_error < 0)


def decisions(t, chop, vdd, start, stop):
    """Chop changes between two times; tracking swaps the chopper at every decision."""
    inside = (t >= start) & (t <= stop)
    return sum(len(edges.crossings(t[inside], chop[inside], vdd / 2, edge)) for edge in ("rise", "fall"))


def start_figures(t, waves, vdd, start, times, window=ERROR_WINDOW):
    """Pair error, codes passed, move and decisions of one start from the ten waves of the deck:
    ring phase 6, replica output, six trim bits, chop and the comparator output."""
    if len(waves) != 10:
        raise BenchError(f"{len(waves)} waves, not 10")
    error = sub_line.lead(t, waves[0], waves[1], *window)
    codes = passed(read_codes(t, waves[2:8], vdd, times))
    moved, toward = move(start, codes, error)
    return {"start": start, "error": error, "codes": codes, "moved": moved, "toward": toward,
            "decisions": decisions(t, waves[8], vdd, times[0], times[-1])}


def run_start(corner, band, start):
    name = f"from_{start}"
    library = build_logic(corner.folder / f"logic_{start}", start)
    text = fill(TEMPLATE.read_text(), corner, band, library, name)
    data, _ = corner.run(name, text, T_END, FIRST_STEP.get(corner.name, "3p"))
    t, columns = edges.read_wrdata(data, t_end=T_END)
    return start_figures(t, list(columns.values()), corner.vdd, start, sample_times())


def main():
    corner = Corner.from_environment()
    band = sub_line.BAND_AT_4GHZ.get(corner.name, 3)
    rows = [run_start(corner, band, start) for start in STARTS]

    with open(corner.folder / "codes.csv", "w") as out:
        out.write("start,pair_error_ps,codes\n")
        for row in rows:
            out.write(f"{row['start']},{row['error'] * 1e12:.3f},{' '.join(map(str, row['codes']))}\n")
    for row in rows:
        print(f"pair_error_from_{row['start']}_ps = {row['error'] * 1e12:.3f}")
        print(f"moves_from_{row['start']} = {row['moved']}")
        print(f"decisions_from_{row['start']} = {row['decisions']}")
    print(f"sense_wrong_moves = {sum(not row['toward'] for row in rows)}")
    print(f"stalls = {corner.stalls}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("comparator_sense", main)
