#!/usr/bin/env python3
"""Spacing bench at tt with mismatch on one group at a time, and doc/spacing_sources.md from it.

Each group runs in its own folder under build/spacing_sources with the corner header and cells as
signoff writes them. With --report-only the table is written from folders already run."""

import argparse
import csv
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "spacing_sources"
TARGET = ROOT / "doc" / "spacing_sources.md"
GROUPS = ("ring", "sub", "comparator", "path")

# the plan's spacing budget in ps sigma of one adjacent spacing, trimmed and fallback
BUDGET = {
    "ring": ([("Ring stage mismatch", 1.0)], [("Ring stage mismatch", 1.0)]),
    "sub": ([("Sub and replica mismatch left after trim", 0.8), ("Sub-cell input edge against the output edge", 0.5),
             ("Trim step at balance", 0.3)], []),
    "comparator": ([("Comparator threshold after chopping", 0.5)], []),
    "path": ([("Phase path", 0.5)], [("Phase path", 0.5)]),
}
BUDGET_RSS = (1.6, 1.1)

DESCRIPTION = {
    "ring": "delay cells, band banks and replica bias",
    "sub": "sub and replica cells with their band and trim banks",
    "comparator": "bb_comparator with its sa_flop, and the clock converters feeding it",
    "path": "the 16 phase paths (converter, gate, buffer)",
}


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def bench_entry():
    with open(ROOT / "signoff" / "hanvern.toml", "rb") as file:
        for bench in tomllib.load(file)["bench"]:
            if bench["name"] == "spacing":
                return bench
    raise SystemExit("spacing_sources: no spacing bench in signoff/hanvern.toml")


def prepare(folder, cells):
    """Header and cells as signoff writes them at tt."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if stale.is_file():
            stale.unlink()
    header = subprocess.run([str(ROOT / "benches" / "header.sh"), "tt"], check=True, capture_output=True,
                            text=True).stdout
    (folder / "header.spice").write_text(header + ".option seed=1 method=trap\n")
    text = "* The cells of bench spacing\n"
    for cell in cells:
        text += f"* {cell}\n" + (ROOT / "analog" / f"{cell}.sp").read_text()
    (folder / "cells.spice").write_text(text)
    vdd = re.search(r"(?m)^\.param vdd=(\S+)", header)[1]
    return dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD=vdd, SIGNOFF_DIR=str(folder),
                SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"))


def run_group(group, parallel):
    entry = bench_entry()
    folder = RUNS / group
    environment = prepare(folder, entry["cell"])
    extra = ["--seeds", "1"] if group == "none" else ["--parallel", str(parallel)]
    (folder / "commit.txt").write_text(git("rev-parse", "--short", "HEAD") + ("+" if git("status", "--porcelain") else "")
                                       + "\n")
    with open(folder / "command.log", "w") as out, open(folder / "command.err", "w") as err:
        return subprocess.run(entry["command"].split() + ["--groups", group] + extra, cwd=ROOT, env=environment,
                              stdout=out, stderr=err).returncode


def run_groups(groups, parallel, jobs, nominal=True):
    """Every group, and the cells without mismatch on one seed, at most jobs groups at a time."""
    order = (["none"] if nominal else []) + list(groups)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        status = list(pool.map(lambda group: run_group(group, parallel), order))
    failed = [group for group, code in zip(order, status) if code != 0]
    if failed:
        raise SystemExit(f"spacing_sources: groups {' '.join(failed)} failed, see {RUNS}")


def figures(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def errors(path, kind):
    """Adjacent spacing errors of every seed, in ps, from a spacings.csv."""
    count = 16 if kind == "trimmed" else 8
    found = []
    with open(path) as data:
        for row in csv.DictReader(data):
            if row["set"] != kind:
                continue
            period = float(row["period_ps"])
            found += [float(row[f"spacing{k}_ps"]) - period / count for k in range(count)]
    if not found:
        raise SystemExit(f"spacing_sources: no {kind} rows in {path}")
    return np.array(found)


def summary(folder):
    """Sigma and worst of the trimmed and fallback errors, seeds and CPU time of one run folder."""
    values = figures(folder / "command.log")
    commit = folder / "commit.txt"
    row = {"commit": commit.read_text().strip() if commit.is_file() else "not recorded", "cpu_s": values["cpu_s"], "seeds": int(values["seeds"]), "off": int(values.get("seeds_off_target", 0))}
    for kind in ("trimmed", "fallback"):
        found = errors(folder / "spacings.csv", kind)
        row[f"{kind}_sigma"] = float(np.sqrt(np.mean(found ** 2)))
        row[f"{kind}_worst"] = float(np.max(np.abs(found)))
    return row


def budget_text(lines):
    if not lines:
        return "no line"
    rss = math.sqrt(sum(value ** 2 for _, value in lines))
    return f"{rss:.1f}" if len(lines) > 1 else f"{lines[0][1]:.1f}"


def report(groups, full, commit, cells):
    rows = {group: summary(RUNS / group) for group in groups}
    lines = [
        "# Phase spacing by mismatch source",
        "",
        "The spacing bench was run at tt with the 15 mV threshold draws kept on one group of transistors "
        "at a time and every other transistor left at its nominal threshold. The search, the "
        "measurement and the draws are those of the bench (benches/spacing.py), so a group's figures "
        "show what its mismatch alone leaves after the vernier trims the pairs. Sigma is the RMS of the "
        "adjacent spacing errors of all seeds (16 a seed trimmed, 8 in fallback), whose mean is zero "
        "because the spacings of a seed add up to its period. Worst is the largest error over the seeds.",
        "",
        f"The figures are from the schematic (transistors), made by `make spacing-sources` "
        f"(benches/spacing_sources.py, report of commit {commit}) on the cells of commit {cells}, "
        "one run folder a group under "
        "build/spacing_sources. The budget column is the plan's spacing budget at 4.0 GHz in ps "
        "sigma, with its lines for the sub line (sub and replica mismatch after trim 0.8, sub-cell input "
        "edge 0.5, trim step 0.3) added as a root sum of squares.",
        "",
        "| Group | Transistors drawn | Trimmed sigma (ps) | Trimmed worst (ps) | Budget, trimmed | "
        "Fallback sigma (ps) | Fallback worst (ps) | Budget, fallback | Seeds | Off target | CPU (s) | Bench commit |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for group in groups:
        row = rows[group]
        trimmed, fallback = BUDGET[group]
        lines.append(f"| {group} | {DESCRIPTION[group]} | {row['trimmed_sigma']:.2f} | {row['trimmed_worst']:.2f} | "
                     f"{budget_text(trimmed)} | {row['fallback_sigma']:.2f} | {row['fallback_worst']:.2f} | "
                     f"{budget_text(fallback)} | {row['seeds']} | {row['off']} | {row['cpu_s']:.0f} | {row['commit']} |")
    rss_trimmed = math.sqrt(sum(rows[g]["trimmed_sigma"] ** 2 for g in groups))
    rss_fallback = math.sqrt(sum(rows[g]["fallback_sigma"] ** 2 for g in groups))
    lines.append(f"| root sum of squares | | {rss_trimmed:.2f} | | {BUDGET_RSS[0]:.1f} | {rss_fallback:.2f} | | "
                 f"{BUDGET_RSS[1]:.1f} | | | | |")
    row = summary(RUNS / "none")
    lines.append(f"| none | no transistor drawn, one seed | {row['trimmed_sigma']:.2f} | {row['trimmed_worst']:.2f} | | "
                 f"{row['fallback_sigma']:.2f} | {row['fallback_worst']:.2f} | | 1 | {row['off']} | {row['cpu_s']:.0f} | {row['commit']} |")
    if full:
        row = summary(Path(full))
        lines.append(f"| all groups together | every group above | {row['trimmed_sigma']:.2f} | "
                     f"{row['trimmed_worst']:.2f} | {BUDGET_RSS[0]:.1f} | {row['fallback_sigma']:.2f} | "
                     f"{row['fallback_worst']:.2f} | {BUDGET_RSS[1]:.1f} | {row['seeds']} | {row['off']} | {row['cpu_s']:.0f} | {row['commit']} |")
    lines += [
        "",
        "A seed whose ring cannot reach 4.0 GHz at any band and fine code is measured at the frequency it "
        "reaches, and its errors are taken against T/16 of that frequency. The column off target counts "
        "the seeds more than 2% from 4.0 GHz. The row all groups together is the bench with every group "
        f"drawn, from {full}." if full else "",
        "",
        "The bench commit is the one the group ran with, a plus sign marking changes not yet committed. "
        "The bench changed between those commits in its ff step, its measurement windows (5% longer "
        "from commit f5d7019, and sized for a slow seed) and its seeds_off_target figure.",
        "",
        "Note that a group's sigma also holds the spacing error that the present cells give with no "
        "mismatch at all (the row none), since every run carries it. The root sum of squares therefore "
        "counts that error once for each group.",
        "",
        "The limits of the specification are 5 ps for the worst trimmed spacing and 4 ps for the worst "
        "fallback spacing over 8 seeds.",
        "",
    ]
    TARGET.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(prog="spacing_sources.py")
    parser.add_argument("--groups", nargs="+", choices=GROUPS, default=list(GROUPS))
    parser.add_argument("--parallel", type=int, default=1, help="seeds side by side in each group")
    parser.add_argument("--jobs", type=int, default=5, help="groups side by side")
    parser.add_argument("--full", help="run folder of the bench with every group, for the last row")
    parser.add_argument("--report-only", action="store_true")
    parser.add_argument("--no-nominal", action="store_true", help="keep the run without mismatch already made")
    arguments = parser.parse_args()
    if not arguments.report_only:
        run_groups(arguments.groups, arguments.parallel, arguments.jobs, not arguments.no_nominal)
    report(arguments.groups, arguments.full, git("rev-parse", "--short", "HEAD"),
           git("log", "-1", "--format=%h", "--", "analog"))


if __name__ == "__main__":
    main()
