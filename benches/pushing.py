#!/usr/bin/env python3
"""Supply pushing of the DCO at the band holding 4.0 GHz, on the ring deck of the crossing bench."""

import math
import re

import crossing
import deck
from deck import BenchError, Corner

TARGET_HZ = 4.0e9
FINE = 32
STEP = 0.01
PROBE_BANDS = (0, 15)


def pushing_pct_per_pct(f_plus, f_minus, step=STEP):
    """Frequency change in percent for one percent of supply, from runs at vdd plus and minus step."""
    for value in (f_plus, f_minus, step):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"pushing needs positive frequencies and step, got {value!r}")
    return (f_plus - f_minus) / (f_plus + f_minus) / step


def band_for(target, f_first, f_last, bands=PROBE_BANDS):
    """Band whose period is nearest the target's, the period being linear in the band capacitance."""
    if not (0 < f_last < f_first):
        raise BenchError(f"band probes {f_first:.4g} and {f_last:.4g} Hz do not fall with the band code")
    first, last = bands
    slope = (1 / f_last - 1 / f_first) / (last - first)
    return int(min(last, max(first, round(first + (1 / target - 1 / f_first) / slope))))


def with_supply(template, scale):
    """The template with its supply scale set; the template must carry exactly one such line."""
    pattern = r"(?m)^\.param push=1$"
    if len(re.findall(pattern, template)) != 1:
        raise BenchError("ring deck lacks a single '.param push=1' line")
    return re.sub(pattern, f".param push={scale:.4f}", template)


def main():
    signoff_corner = Corner.from_environment()

    # the ring deck includes header.spice and cells.spice from its own folder
    folder = signoff_corner.folder / "ring"
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text(f".include {signoff_corner.header}\n")
    (folder / "cells.spice").write_text("\n".join(signoff_corner.includes().splitlines()[1:]) + "\n")
    (folder / ".spiceinit").write_text((signoff_corner.folder / ".spiceinit").read_text())
    corner = Corner(signoff_corner.name, signoff_corner.vdd, signoff_corner.header, signoff_corner.netlist, folder)
    template = crossing.TEMPLATE.read_text()

    def ring(name, band, fine, scale=1.0):
        text = with_supply(crossing.codes_deck(template, band, fine), scale)
        corner.run(name, crossing.with_reference(text, corner, scale), crossing.T_END, crossing.RING_STEP)
        return crossing.ring_frequency(corner.folder / "ring.txt")

    probes = [ring(f"band{b}", b, FINE) for b in PROBE_BANDS]
    band = band_for(TARGET_HZ, *probes)
    f_plus = ring("plus", band, FINE, 1 + STEP)
    f_minus = ring("minus", band, FINE, 1 - STEP)

    print(f"pushing_band = {band}")
    print(f"f_plus_ghz = {f_plus / 1e9:.4f}")
    print(f"f_minus_ghz = {f_minus / 1e9:.4f}")
    print(f"pushing_pct_per_pct = {pushing_pct_per_pct(f_plus, f_minus):.4f}")
    print(f"stalls = {corner.stalls}")
    print(f"cpu_s = {corner.cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("pushing", main)
