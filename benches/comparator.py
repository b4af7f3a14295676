#!/usr/bin/env python3
"""Threshold of the bang-bang comparator in each chop state, found by bisection on the edge offset."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import deck
from deck import BenchError, Corner

TEMPLATE = Path(__file__).with_name("comparator.sp")
TOP = "bb_comparator"

# the offset is c's edge time minus r's, so a positive offset has r early
SPAN_PS = 16.0
RESOLUTION_PS = 0.125
STEPS = math.ceil(math.log2(2 * SPAN_PS / RESOLUTION_PS))

# The bracket is shifted by half a step so that no test lands on a zero offset, where the
# nominal arbiter sees an exact tie and solver round-off picks the winner.
FIRST_LOW = -SPAN_PS + RESOLUTION_PS / 2
FIRST_HIGH = SPAN_PS + RESOLUTION_PS / 2

SEEDS = range(1, 9)
SIGMA_V = 0.015


@dataclass
class Case:
    name: str
    chop: int
    cell: str = TOP
    low: float = FIRST_LOW
    high: float = FIRST_HIGH

    @property
    def offset(self):
        return (self.low + self.high) / 2


def narrowed(low, high, votes):
    """Next bracket from the votes for r early (0, 1 or 2) at its middle; a split vote is the threshold."""
    middle = (low + high) / 2
    if votes == 2:
        return low, middle
    if votes == 0:
        return middle, high
    if votes == 1:
        return middle, middle
    raise BenchError(f"{votes} votes out of 2")


def votes_for_r(log_text, names, chops, vdd):
    """Decisions that r was early, two a case, from the output levels after each test edge pair.

    The output is set when the edge routed to the first arbiter side wins, which is r at chop 0
    and c at chop 1. A level between 20% and 80% of the supply is no decision and fails."""
    votes = {}
    for name, chop in zip(names, chops):
        count = 0
        for which in ("first", "second"):
            found = re.findall(rf"(?im)^\s*{which}_{re.escape(name)}\s*=\s*(\S+)", log_text)
            if len(found) != 1:
                raise BenchError(f"{which}_{name}: found {len(found)} values")
            try:
                level = float(found[0])
            except ValueError:
                raise BenchError(f"{which}_{name}: '{found[0]}' is not a number") from None
            if not math.isfinite(level) or abs(level - vdd / 2) < 0.3 * vdd:
                raise BenchError(f"{which}_{name}: output at {level} V is no decision")
            count += int((level > vdd / 2) != bool(chop))
        votes[name] = count
    return votes


def subcircuits(text):
    """Bodies of the subcircuits in a netlist, keyed by lower-case name, with their .subckt line."""
    bodies = {}
    current = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            bodies[current] = [line]
        elif words and words[0].lower().startswith(".ends"):
            current = None
        elif current:
            bodies[current].append(line)
    return bodies


def mismatched(bodies, top, seed, sigma):
    """A copy of top with its own threshold offset on every transistor instance, drawn from a
    fixed seed. Each subcircuit instance becomes its own renamed copy, so a cell used twice does
    not share its draws."""
    rng = np.random.default_rng(seed)
    copies = []

    def copy(name, label, depth=0):
        if name not in bodies or depth > 20:
            raise BenchError(f"subcircuit {name} is not defined")
        words = bodies[name][0].split()
        lines = [" ".join([".subckt", label] + words[2:])]
        for line in bodies[name][1:]:
            words = line.split()
            if words and words[0][0] in "Nn":
                line = f"{line} delvtrand={rng.normal(0.0, sigma):.6f}"
            elif words and words[0][0] in "Xx":
                index = max(i for i, w in enumerate(words) if "=" not in w)
                child_label = f"{label}_{words[0].lower()}"
                copy(words[index].lower(), child_label, depth + 1)
                line = " ".join(words[:index] + [child_label] + words[index + 1:])
            lines.append(line)
        lines.append(f".ends {label}")
        copies.append("\n".join(lines))

    label = f"{top}_seed{seed}"
    copy(top.lower(), label)
    return label, "\n\n".join(copies)


def cell_bodies(corner):
    """Subcircuits of the signoff netlist, with the higher levels taken from analog/."""
    bodies = {}
    for path in [corner.netlist] + sorted((deck.ROOT / "analog").glob("*.sp")):
        for name, body in subcircuits(path.read_text()).items():
            bodies.setdefault(name, body)
    return bodies


def build_deck(template, cases, includes):
    """The template with its offsets and includes filled in and its case group repeated."""
    for marker in ("* @offsets\n", "* @includes\n", "* @case\n", "* @end\n"):
        if template.count(marker) != 1:
            raise BenchError(f"template holds {template.count(marker)} lines '{marker.strip()}'")
    head, rest = template.split("* @case\n", 1)
    group, tail = rest.split("* @end\n", 1)
    offsets = "\n".join(f".param offset_{case.name}={case.offset:.4f}p" for case in cases)
    blocks = [group.replace("CASE", case.name).replace("CHOP", f"chop{case.chop}")
              .replace("CELL", case.cell) for case in cases]
    head = head.replace("* @offsets\n", offsets + "\n").replace("* @includes\n", includes + "\n")
    return head + "".join(blocks) + tail


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise BenchError(f"no worst of {values}")
    return max(values, key=abs)


def main():
    corner = Corner.from_environment()
    cases = [Case("nominal0", 0), Case("nominal1", 1)]
    copies = {TOP: ""}
    if corner.name == "tt":
        bodies = cell_bodies(corner)
        for seed in SEEDS:
            label, text = mismatched(bodies, TOP, seed, SIGMA_V)
            copies[label] = text
            cases += [Case(f"seed{seed}chop0", 0, label), Case(f"seed{seed}chop1", 1, label)]
    includes = corner.includes()
    template = TEMPLATE.read_text()

    # one deck a cell, because a deck with every seed runs several times slower than the sum
    for step in range(STEPS):
        for number, (cell, copy) in enumerate(copies.items()):
            active = [case for case in cases if case.cell == cell and case.high > case.low]
            if not active:
                continue
            name = f"cell{number}_step{step}"
            corner.run(name, build_deck(template, active, includes + "\n\n" + copy), 0)
            log = corner.folder / f"{name}.log"
            votes = votes_for_r(log.read_text(errors="replace"), [c.name for c in active],
                                [c.chop for c in active], corner.vdd)
            for case in active:
                case.low, case.high = narrowed(case.low, case.high, votes[case.name])

    with open(corner.folder / "thresholds.csv", "w") as out:
        out.write("case,chop,threshold_ps\n")
        for case in cases:
            out.write(f"{case.name},{case.chop},{case.offset:.4f}\n")
    first, second = cases[0].offset, cases[1].offset
    print(f"threshold_chop0_ps = {first:.4f}")
    print(f"threshold_chop1_ps = {second:.4f}")
    print(f"threshold_ps = {abs(worst([first, second])):.4f}")
    if len(cases) > 2:
        print(f"seed_worst_ps = {abs(worst(case.offset for case in cases[2:])):.4f}")
    print(f"stalls = {corner.stalls}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("comparator", main)
