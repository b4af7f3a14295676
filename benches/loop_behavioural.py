#!/usr/bin/env python3
"""Behavioural closed loop around the loop logic: lock from a start offset, with and without dither."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402
import edges  # noqa: E402
import loop_gains  # noqa: E402

F_TARGET = 4e9
RATIO = 16
REF_PERIOD = 4e-9
KDCO = 6e6
LSB = 6e-12
RELEASE = 0.5e-9
START_OFFSET = 40e-12
LAST = 10

# lock code of each case, chosen for no dither, half dither and a fraction next to a whole code
CASES = {"whole": 32.0, "half": 31.5, "edge": 31 + 15.5 / 16}


BenchError = deck.BenchError


def build_logic(folder, params):
    deck.build_logic(folder, params)


def run_deck(folder, values, t_end):
    """Runs the deck with its .param values replaced and returns time, reference, stop and code."""
    deck = (ROOT / "benches" / "loop_behavioural.sp").read_text()
    values = {"ref_shift": 0.0, "shift_edge": 1000, "period_after": 4e-9, **values}
    parameters = " ".join(f"{name}={value:.6e}" for name, value in values.items())
    deck = re.sub(r"^\.param .*$", f".param {parameters}", deck, count=1, flags=re.M)
    deck = re.sub(r"^\.tran .*$", f".tran 1p {t_end:.4e} 0 2p", deck, count=1, flags=re.M)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=12\n")
    (folder / "edges.txt").unlink(missing_ok=True)
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "ngspice.log").read_text()
    if status != 0 or re.search(r"^error|timestep too small", text, re.I | re.M):
        raise BenchError(f"ngspice failed, see {folder / 'ngspice.log'}")
    data = np.loadtxt(folder / "edges.txt")
    if data.ndim != 2 or data[-1, 0] < 0.999 * t_end:
        raise BenchError(f"run ended early, see {folder / 'ngspice.log'}")

    # an event-driven step can repeat a time point, and the later row holds the settled values
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def run_case(folder, lock_code, gains, t_end):
    fine, fraction = divmod(int(round(lock_code * 16)), 16)
    params = dict(FINE=fine, FRAC=fraction, KP_Q8=gains[0], KI_Q12=gains[1], RATIO=RATIO)
    build_logic(folder, params)
    values = dict(f_base=F_TARGET - KDCO * lock_code, kdco=KDCO, lsb=LSB, ref_delay=1e-9, release=RELEASE)

    # the first stop edge comes before the loop acts, so a short run fixes the reference phase
    t, _, stop_wave, _ = run_deck(folder, values, RELEASE + 8e-9)
    first_stop = edges.crossings(t, stop_wave, 0.5, "rise")[0]
    lock_point = 8 * LSB + 2e-12
    values["ref_delay"] = (first_stop - lock_point - START_OFFSET) % REF_PERIOD

    t, reference_wave, stop_wave, code = run_deck(folder, values, t_end)
    reference = edges.crossings(t, reference_wave, 0.5, "rise")
    reference = reference[reference < t_end - REF_PERIOD / 2]
    figures = edges.lock_figures(reference, edges.crossings(t, stop_wave, 0.5, "rise"), REF_PERIOD,
                                 last=LAST, settle_band=8e-12)
    np.savetxt(folder / "differences.txt", np.column_stack([reference, figures.differences]),
               header="reference_s difference_s")
    return dict(
        lock_spread_ps=figures.spread * 1e12,
        start_error_ps=figures.start_error * 1e12,
        lock_time_ns=(figures.lock_time - reference[0]) * 1e9,
        mean_code=code[t > t[-1] - LAST * REF_PERIOD].mean(),
    )


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "loop_behavioural")
    parser.add_argument("--t-end", type=float, default=160e-9)
    parser.add_argument("--case", choices=sorted(CASES), action="append")
    arguments = parser.parse_args()

    kp_q8, ki_q12, bandwidth, peaking = loop_gains.design(F_TARGET, RATIO, KDCO, LSB, 10e6)
    print(f"kp_q8 = {kp_q8}")
    print(f"ki_q12 = {ki_q12}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    for name in arguments.case or list(CASES):
        figures = run_case(arguments.folder / name, CASES[name], (kp_q8, ki_q12), arguments.t_end)
        for key, value in figures.items():
            label = key if name == "whole" else f"{key}_{name}"
            print(f"{label} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, edges.EdgeError) as failure:
        print(f"loop_behavioural: {failure}", file=sys.stderr)
        sys.exit(1)
