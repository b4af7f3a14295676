"""Threshold mismatch keyed by seed and hierarchical instance path.

Every drawn transistor gets delvtrand from a normal draw seeded by a hash of "seed/path", so two
decks that hold the same transistor under the same path give it the same offset whatever else
they contain."""

import hashlib
import re

import numpy as np

from deck import BenchError

SIGMA_V = 0.015
SEEDS = tuple(range(1, 9))

# groups of the clocking block and the comparators, by instance path under the clocking
# instance xcore; code drivers, divider, retimer, prescaler, samplers and the dummy converters
# are not listed and get no draw
# The fine DAC is left undrawn: its draws move the ring by up to half its frequency, past what
# the bands reach, and the spacing is judged at 4.0 GHz (doc/notes/spacing_dac_reference_mismatch.md).
GROUPS = {
    "ring": [r"xcore\.xdco\.(?!xdac\.)"],
    "sub": [r"xcore\.xsub\.x(sub|replica)\d\."],
    "comparator": [r"xcmp\d\.", r"xcore\.x(clk|rclk)(6|8|10|12)\."],
    "path": [r"xcore\.xpath\d+\."],
}

RULE = ("delvtrand {sigma:g} mV sigma, one draw a transistor keyed by seed and instance path, "
        "on the ring with its band banks and replica bias, the sub and replica cells with their "
        "banks, the comparators with the converters feeding them, and the 16 phase paths")


def group_of(path):
    """Group of a transistor path, or None for a transistor that takes no draw."""
    for group, patterns in GROUPS.items():
        if any(re.match(pattern, path) for pattern in patterns):
            return group
    return None


def draw(seed, path, sigma=SIGMA_V):
    """Normal draw of one transistor, the same for the same seed and path."""
    digest = hashlib.sha256(f"{seed}/{path.lower()}".encode()).digest()
    rng = np.random.default_rng(int.from_bytes(digest[:8], "little"))
    return float(rng.normal(0.0, sigma))


def _cell_index(words):
    return max(i for i, word in enumerate(words) if "=" not in word)


class Mismatch:
    """Renamed per-instance copies of the subcircuits that hold drawn transistors."""

    def __init__(self, bodies, seed, sigma=SIGMA_V, groups=None):
        self.bodies = bodies
        self.seed = seed
        self.sigma = sigma
        self.groups = set(GROUPS) if groups is None else set(groups)
        unknown = self.groups - set(GROUPS)
        if unknown:
            raise BenchError(f"no mismatch group {' '.join(sorted(unknown))}")
        self.copies = []
        self.draws = {}

    def drawn(self, path):
        return group_of(path) in self.groups

    def _holds_draw(self, name, path, depth=0):
        if name not in self.bodies or depth > 20:
            raise BenchError(f"subcircuit {name} is not defined")
        for line in self.bodies[name][1:]:
            words = line.split()
            if not words:
                continue
            if words[0][0] in "Nn" and self.drawn(f"{path}.{words[0].lower()}"):
                return True
            if words[0][0] in "Xx":
                child = words[_cell_index(words)].lower()
                if self._holds_draw(child, f"{path}.{words[0].lower()}", depth + 1):
                    return True
        return False

    def cell(self, name, path, depth=0):
        """Cell name to instantiate at path: the plain cell when nothing under it is drawn, else
        a copy with a draw on every drawn transistor."""
        name = name.lower()
        if not self._holds_draw(name, path, depth):
            return name
        label = "mm{}_{}".format(self.seed, re.sub(r"\W", "_", path))
        words = self.bodies[name][0].split()
        lines = [" ".join([".subckt", label] + words[2:])]
        for line in self.bodies[name][1:]:
            words = line.split()
            if words and words[0][0] in "Nn":
                device = f"{path}.{words[0].lower()}"
                if self.drawn(device):
                    if any(word.lower().startswith("delvtrand=") for word in words):
                        raise BenchError(f"{device} already holds delvtrand")
                    self.draws[device] = draw(self.seed, device, self.sigma)
                    line = f"{line} delvtrand={self.draws[device]:.6f}"
            elif words and words[0][0] in "Xx":
                index = _cell_index(words)
                child = self.cell(words[index], f"{path}.{words[0].lower()}", depth + 1)
                line = " ".join(words[:index] + [child] + words[index + 1:])
            lines.append(line)
        lines.append(f".ends {label}")
        self.copies.append("\n".join(lines))
        return label

    def deck(self, text, path_of):
        """The deck with each top-level instance that holds drawn transistors moved onto its copy,
        and the copies placed ahead of the first instance line. path_of gives the hierarchical
        path of a top-level instance name."""
        self.copies = []
        out = []
        for line in re.sub(r"\n\+", " ", text).splitlines():
            words = line.split()
            if words and words[0][0] in "Xx" and not line.startswith("*"):
                index = _cell_index(words)
                cell = self.cell(words[index], path_of(words[0].lower()))
                line = " ".join(words[:index] + [cell] + words[index + 1:])
            out.append(line)
        copies = "\n\n".join(self.copies)
        text = "\n".join(out) + "\n"
        marker = "* @mismatch\n"
        if text.count(marker) != 1:
            raise BenchError(f"deck holds {text.count(marker)} lines '{marker.strip()}'")
        return text.replace(marker, f"* mismatched copies, seed {self.seed}\n{copies}\n")
