#!/usr/bin/env python3
"""Writes benches/dac_presets.json: the settled voltages of the fine DAC reference's slow nodes
(hold, smooth and tune) at every condition that a bench runs, from runs of the reference alone
(benches/dac_preset.sp), each continued, up to four runs of 320 ns, until tune holds within
0.02 mV over 80 ns; the table gives that last drift beside the presets. The reference settles
over hundreds of nanoseconds, so each bench deck starts these three nodes from the table
instead of settling them itself. The table carries a
fingerprint of the files that set the settled point, and a bench stops when it does not match.

Run with `make dac_presets` after a change to the reference, its clock, the replica bias or the
preset deck. The runs go to build/dac_presets, eight side by side. With --missing only the
conditions that the committed table lacks are run, and its other entries are kept when its
fingerprint matches, since the runs are deterministic.
"""

import argparse
import json
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import crossing
import deck
import model
import pushing
from deck import Corner

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "dac_presets"
LIMITS = ROOT / "signoff" / "hanvern.limits.toml"
PARALLEL = 8


def sign_off_corners():
    with LIMITS.open("rb") as file:
        corners = tomllib.load(file)["corner"]
    for corner in corners:
        params = corner.get("params", {})
        if params.get("rscale", 1.0) != params.get("cscale", 1.0):
            raise deck.BenchError(f"corner {corner['name']} has unequal passive scales")
    return corners


def corner_header(corner, temperature):
    return crossing.header(corner["name"], corner["process"].upper(), corner["vdd"], temperature,
                           corner.get("params", {}).get("rscale", 1.0))


def corner_conditions():
    """The sign-off corners, each at its supply and at the pushing bench's two supply steps."""
    conditions = []
    for corner in sign_off_corners():
        header = corner_header(corner, corner["temp"])
        for push in (1.0, 1.0 + pushing.STEP, 1.0 - pushing.STEP):
            conditions.append((f"{corner['name']}_{push:.2f}", header, corner["vdd"], push))
    return conditions


def crossing_conditions():
    """The crossing bench's conditions at their own supply."""
    return [(name, crossing.header(name, process, vdd, temperature, scale), vdd, 1.0)
            for name, process, vdd, temperature, scale, *_ in crossing.CROSSINGS]


def drift_conditions():
    """The sign-off corners at each end of the model bench's temperature drift other than their
    own temperature."""
    conditions = []
    for corner in sign_off_corners():
        for temperature in model.DRIFT_ENDS:
            if temperature != corner["temp"]:
                end = "cold" if temperature < corner["temp"] else "hot"
                conditions.append((f"{corner['name']}_drift_{end}", corner_header(corner, temperature),
                                   corner["vdd"], 1.0))
    return conditions


def all_conditions():
    """Every condition once, by its table key; the groups share some."""
    conditions = {}
    for condition in corner_conditions() + crossing_conditions() + drift_conditions():
        _, header, _, push = condition
        conditions.setdefault(deck.dac_condition(header, push), condition)
    return conditions


def committed_entries(keys, table=None):
    """Presets and drifts of the committed table at these keys, or nothing when the table is
    missing or was made for other reference cells."""
    path = table or deck.DAC_TABLE
    if not path.is_file():
        return {}
    data = json.loads(path.read_text())
    if data.get("fingerprint") != deck.dac_fingerprint():
        return {}
    drifts = data.get("tune_drift_mv", {})
    return {key: (data["presets"][key], drifts[key]) for key in keys
            if key in data.get("presets", {}) and key in drifts}


def settle(condition, cells):
    name, header, vdd, push = condition
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {deck.OSDI}\n")
    corner = Corner(name, vdd, folder / "header.spice", cells, folder)
    presets, drift = deck.settle_dac(corner, push)
    return deck.dac_condition(header, push), presets, drift, sum(cpu for _, _, cpu in corner.runs)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="settled presets of the fine DAC reference")
    parser.add_argument("--missing", action="store_true",
                        help="run only the conditions that the committed table lacks")
    options = parser.parse_args(arguments)

    conditions = all_conditions()
    kept = committed_entries(conditions) if options.missing else {}
    if options.missing and not kept:
        print("the committed table is missing or was made for other reference cells, so every condition runs")
    pending = [condition for key, condition in conditions.items() if key not in kept]

    RUNS.mkdir(parents=True, exist_ok=True)
    # every cell, so that the preset deck needs nothing from a bench's list
    cells = RUNS / "cells.spice"
    cells.write_text("\n".join(path.read_text() for path in sorted((ROOT / "analog").glob("*.sp"))))
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda c: settle(c, cells), pending))

    presets = {key: values for key, (values, _) in kept.items()}
    drifts = {key: drift for key, (_, drift) in kept.items()}
    for key, values, drift, _ in results:
        presets[key] = {node: round(value, 6) for node, value in sorted(values.items())}
        drifts[key] = round(drift * 1e3, 4)
    table = {
        "note": "Generated by benches/dac_presets.py (make dac_presets); do not edit.",
        "fingerprint": deck.dac_fingerprint(),
        "presets": dict(sorted(presets.items())),
        "tune_drift_mv": dict(sorted(drifts.items())),
    }
    deck.DAC_TABLE.write_text(json.dumps(table, indent=1) + "\n")
    for key, values, drift, cpu in sorted(results):
        print(f"{key}: " + " ".join(f"{n}={v:.6f}" for n, v in sorted(values.items()))
              + f", tune moved {drift * 1e3:.4f} mV over its last {deck.DAC_DRIFT_CYCLES} cycles ({cpu:.0f} CPU s)")
    if kept:
        print(f"kept {len(kept)} conditions of the committed table")
    return 0


if __name__ == "__main__":
    sys.exit(main())
