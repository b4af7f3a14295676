#!/usr/bin/env python3
"""Step of the fine DAC at every code: DC current of analog/fine_dac.sp into the replica bias,
in LSB of its mean step, at one corner.

Usage: fine_dnl.py corner
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import deck  # noqa: E402
from block_corner import block_corner  # noqa: E402
from deck import BenchError  # noqa: E402

CODES = 64


def dnl_deck(corner):
    lines = ["fine DAC current at every code",
             corner.includes(),
             "",
             "* supply, the DAC and the replica bias it feeds; vmeas reads the DAC current",
             "vsupply vdd 0 {vdd}",
             "xdac ctl f0 f1 f2 f3 f4 f5 dith vdd 0 fine_dac",
             "vmeas ctl ctl_bias 0",
             "xbias ctl_bias vbn vbp vdd 0 replica_bias",
             "",
             "* code bits, set by the control section"]
    lines += [f"vf{bit} f{bit} 0 0" for bit in range(6)] + ["vdith dith 0 0", "", ".control"]
    for code in range(CODES):
        lines += [f"alter vf{bit} dc = {corner.vdd if code >> bit & 1 else 0}" for bit in range(6)]
        lines += ["op", f"echo code {code} $&i(vmeas)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def main():
    corner = block_corner("fine_dnl", sys.argv[1])
    folder = corner.folder

    (folder / "dnl.sp").write_text(dnl_deck(corner))
    run = subprocess.run(["ngspice", "-b", "dnl.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "dnl.log").write_text(run.stdout + run.stderr)
    current = {int(code): abs(float(value)) for code, value in re.findall(r"(?m)^code (\d+) (\S+)$", run.stdout)}
    if run.returncode != 0 or sorted(current) != list(range(CODES)):
        raise BenchError(f"ngspice gave {len(current)} of {CODES} codes, exit {run.returncode}; see {folder / 'dnl.log'}")

    lsb = (current[CODES - 1] - current[0]) / (CODES - 1)
    steps = [(current[code + 1] - current[code]) / lsb - 1 for code in range(CODES - 1)]
    for code in (15, 31, 47):
        print(f"dnl_{code}_to_{code + 1}_lsb = {steps[code]:.3f}")
    worst = max(range(CODES - 1), key=lambda code: abs(steps[code]))
    print(f"dnl_worst_lsb = {steps[worst]:.3f}")
    print(f"dnl_worst_code = {worst}")
    print(f"current_code0_ua = {current[0] * 1e6:.2f}")
    print(f"lsb_ua = {lsb * 1e6:.4f}")
    children = os.times()
    print(f"cpu_s = {children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    deck.guarded("fine_dnl", main)
