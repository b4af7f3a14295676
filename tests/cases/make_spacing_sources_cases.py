#!/usr/bin/env python3
"""Writes the run folders of tests/cases/spacing_sources: spacings.csv and command.log as the
spacing bench writes them, with known spacing errors. Generated files, made by this script."""

from pathlib import Path

HERE = Path(__file__).resolve().parent / "spacing_sources"
PERIOD = 250.0

# seed: {set: {spacing index: error in ps}}
KNOWN = {1: {"trimmed": {0: 2.0, 1: -2.0}, "fallback": {3: 1.5, 4: -1.5}},
         2: {"trimmed": {5: 1.0, 6: -1.0}, "fallback": {0: 0.5, 1: -0.5}}}


def rows(order, garble=False):
    lines = ["seed,set,period_ps," + ",".join(f"spacing{k}_ps" for k in range(16))]
    for seed in order:
        for kind, count in (("trimmed", 16), ("fallback", 8)):
            values = [PERIOD / count + KNOWN[seed][kind].get(k, 0.0) for k in range(count)]
            cells = [f"{v:.4f}" for v in values] + [""] * (16 - count)
            if garble and seed == order[-1] and kind == "trimmed":
                cells[3] = "nan?"
            lines.append(f"{seed},{kind},{PERIOD:.4f}," + ",".join(cells))
    return "\n".join(lines) + "\n"


def write(name, text, log="seeds = 2\ncpu_s = 12.5\nseeds_off_target = 0\n"):
    folder = HERE / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "spacings.csv").write_text(text)
    (folder / "command.log").write_text(log)


def main():
    write("known", rows([1, 2]))
    write("reversed", rows([2, 1]))
    write("garbled", rows([1, 2], garble=True))
    write("fallback_only", "\n".join(line for line in rows([1, 2]).splitlines() if ",trimmed," not in line) + "\n")
    write("no_cpu", rows([1, 2]), log="seeds = 2\n")


if __name__ == "__main__":
    main()
