#!/usr/bin/env python3
"""Band extremes of the DCO at the crossings where its range is most at risk."""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import deck
import edges
from deck import BenchError, Corner

TEMPLATE = Path(__file__).resolve().parent / "crossing.sp"
MODELS = "{}/asap7/models/ngspice".format(os.environ.get("PDK_ROOT", "/opt/pdk"))

T_END = 6.0e-9
MEASURE_FROM = 3.5e-9
PARALLEL = 3
# With the switched-capacitor reference every ring run stalled at its end time at a 2 ps step
# and ran to the end at 3 ps.
RING_STEP = "3p"

# name, process, vdd, temperature, passive scale, band, fine, figure
# Band 0 at fine 63 must reach 4.0 GHz where the ring runs slowest, band 15 at fine 0 must come
# down to 3.0 GHz where it runs fastest.
CROSSINGS = [
    ("ss_cold", "SS", 0.665, -40, 1.2, 0, 63, "ss_cold_high_ghz"),
    ("ff_hot", "FF", 0.665, 125, 0.8, 15, 0, "ff_hot_low_ghz"),
    ("tt_cold", "TT", 0.665, -40, 1.0, 0, 63, "tt_cold_high_ghz"),
    ("ff_hot_rc_low", "FF", 0.735, 125, 0.8, 15, 0, "ff_hot_rc_low_low_ghz"),
    ("ss_rc_low", "SS", 0.665, 125, 0.8, 15, 0, "ss_rc_low_low_ghz"),
    ("ff_rc_high", "FF", 0.735, -40, 1.2, 0, 63, "ff_rc_high_high_ghz"),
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


def with_reference(text, corner, push=1.0):
    """The deck with the fine DAC's reference clock and its presets at the corner and supply scale."""
    return deck.with_dac_reference(text, corner.dac_presets(push), TEMPLATE.name)


def ring_frequency(path, start=MEASURE_FROM, stop=T_END):
    """Mean frequency of the ring's differential node pair over the end of the run."""
    t, columns = edges.read_wrdata(path, t_end=stop)
    if len(columns) != 1:
        raise BenchError(f"{path}: expected one vector, found {len(columns)}")
    return deck.measured_frequency(t, next(iter(columns.values())), start, stop)


def run_crossing(folder, netlist, template, crossing):
    """Ring frequency at one crossing, in a run folder of its own."""
    name, process, vdd, temperature, scale, band, fine, _ = crossing
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "header.spice").write_text(header(name, process, vdd, temperature, scale))
    corner = Corner(name, vdd, run_folder / "header.spice", netlist, run_folder)
    (run_folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {deck.OSDI}\n")

    # cells.spice carries every level of the hierarchy after the header's own line
    (run_folder / "cells.spice").write_text("\n".join(corner.includes().splitlines()[1:]) + "\n")
    corner.run("ring", with_reference(codes_deck(template, band, fine), corner), T_END, RING_STEP)
    return ring_frequency(run_folder / "ring.txt"), corner


def main():
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"environment lacks {missing}, run through signoff") from None
    if not netlist.is_file():
        raise BenchError(f"{netlist} is missing")
    template = TEMPLATE.read_text()

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = list(pool.map(lambda crossing: run_crossing(folder, netlist, template, crossing), CROSSINGS))

    for crossing, (frequency, _) in zip(CROSSINGS, results):
        print(f"{crossing[-1]} = {frequency / 1e9:.4f}")
    print(f"stalls = {sum(corner.stalls for _, corner in results)}")
    print(f"simulated_ns = {sum(corner.simulated_s for _, corner in results) * 1e9:.1f}")
    print(f"time_points = {sum(corner.time_points for _, corner in results)}")
    children = os.times()
    print(f"cpu_s = {children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    deck.guarded("crossing", main)
