#!/usr/bin/env python3
"""Band extremes of the DCO at the two crossings where its range is most at risk."""

import os
import re
from pathlib import Path

import deck
import edges
from deck import BenchError, Corner

TEMPLATE = Path(__file__).resolve().parent / "crossing.sp"
MODELS = "{}/asap7/models/ngspice".format(os.environ.get("PDK_ROOT", "/opt/pdk"))

T_END = 6.0e-9
MEASURE_FROM = 3.5e-9

# name, process, vdd, temperature, passive scale, band, fine, figure
CROSSINGS = [
    ("ss_cold", "SS", 0.665, -40, 1.2, 0, 63, "ss_cold_high_ghz"),
    ("ff_hot", "FF", 0.665, 125, 0.8, 15, 0, "ff_hot_low_ghz"),
]


def header(name, process, vdd, temperature, scale):
    return "\n".join([
        f"* {name}",
        f".include {MODELS}/7nm_{process}.pm",
        ".option seed=1 method=trap",
        f".temp {temperature}",
        f".param vdd={vdd}",
        f".param rscale={scale}",
        f".param cscale={scale}",
    ]) + "\n"


def codes_deck(template, band, fine):
    """The template with its code line set; the template must carry exactly one."""
    pattern = r"(?m)^\.param band=\S+ fine=\S+$"
    if len(re.findall(pattern, template)) != 1:
        raise BenchError("crossing deck lacks a single '.param band=.. fine=..' line")
    return re.sub(pattern, f".param band={band} fine={fine}", template)


def ring_frequency(path, start=MEASURE_FROM, stop=T_END):
    """Mean frequency of the ring's differential node pair over the end of the run."""
    t, columns = edges.read_wrdata(path, t_end=stop)
    if len(columns) != 1:
        raise BenchError(f"{path}: expected one vector, found {len(columns)}")
    return deck.measured_frequency(t, next(iter(columns.values())), start, stop)


def main():
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"environment lacks {missing}, run through signoff") from None
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    template = TEMPLATE.read_text()

    cpu_s, stalls, figures = 0.0, 0, {}
    for name, process, vdd, temperature, scale, band, fine, figure in CROSSINGS:
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "header.spice").write_text(header(name, process, vdd, temperature, scale))
        corner = Corner(name, vdd, run_folder / "header.spice", netlist, run_folder)
        (run_folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {deck.OSDI}\n")

        # cells.spice carries every level of the hierarchy after the header's own line
        (run_folder / "cells.spice").write_text("\n".join(corner.includes().splitlines()[1:]) + "\n")
        corner.run("ring", codes_deck(template, band, fine), T_END)
        figures[figure] = ring_frequency(run_folder / "ring.txt")
        cpu_s, stalls = cpu_s + corner.cpu_s, stalls + corner.stalls

    for figure, value in figures.items():
        print(f"{figure} = {value / 1e9:.4f}")
    print(f"stalls = {stalls}")
    print(f"cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    deck.guarded("crossing", main)
