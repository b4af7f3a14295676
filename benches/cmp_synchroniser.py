#!/usr/bin/env python3
"""Comparator inputs of the logic as Yosys synthesises it: each cmp bit through two flops on ref_clk."""

import json
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "hanvern_logic"
FLOPS = ("$_DFF_", "$_DFFE_", "$_SDFF", "$_DFFSR", "$_ALDFF")


class NetlistError(RuntimeError):
    pass


def rtl_sources():
    return sorted(ROOT.glob("rtl/*.sv"))


def synthesise(sources, netlist, top=TOP):
    """Flattened generic netlist of top as JSON, by the synthesis of the Makefile's rtl target."""
    netlist = Path(netlist)
    log = netlist.with_suffix(".log")
    script = (f"read_slang {' '.join(str(source) for source in sources)} --top {top}; "
              f"synth -flatten -top {top}; write_json {netlist}")
    try:
        status = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script],
                                stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL).returncode
    except OSError as failure:
        raise NetlistError(f"yosys did not start: {failure}") from failure
    if status != 0:
        raise NetlistError(f"yosys exited with {status}, see {log}")
    return netlist


def read_module(netlist, top=TOP):
    try:
        return json.loads(Path(netlist).read_text())["modules"][top]
    except (OSError, ValueError, KeyError, TypeError) as failure:
        raise NetlistError(f"no module {top} in {netlist}: {failure!r}") from failure


def loads(module, bit):
    """Every (cell, type, pin) that a net bit drives, with an output port as (port, 'port', '')."""
    found = [(name, "port", "") for name, port in module["ports"].items()
             if port["direction"] == "output" and bit in port["bits"]]
    for name, cell in module["cells"].items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "input" and bit in bits:
                found.append((name, cell["type"], pin))
    return found


def flop_stage(module, bit):
    """The flop whose data pin alone a bit drives, or None."""
    found = loads(module, bit)
    if len(found) == 1 and found[0][1].startswith(FLOPS) and found[0][2] == "D":
        return module["cells"][found[0][0]]
    return None


def net_name(module, bit):
    for name, net in module["netnames"].items():
        if bit in net["bits"] and not net["hide_name"]:
            return f"{name}[{net['bits'].index(bit)}]"
    return f"net {bit}"


def describe(module, bit):
    """The loads of a bit, each flop named by the net on its output."""
    names = []
    for name, cell_type, pin in loads(module, bit):
        cell = module["cells"].get(name)
        if cell_type.startswith(FLOPS):
            names.append(f"{cell_type}.{pin} of {net_name(module, cell['connections']['Q'][0])}")
        else:
            names.append(f"{cell_type}.{pin}" if cell else f"port {name}")
    return ", ".join(names) or "nothing"


def check(module, port="cmp", clock="ref_clk", width=4):
    """One line for each bit of port that does not pass two flops on clock; empty when all do."""
    try:
        ports = module["ports"]
        if port not in ports or ports[port]["direction"] != "input" or len(ports[port]["bits"]) != width:
            raise NetlistError(f"no {width}-bit input {port}")
        clock_bit = ports[clock]["bits"][0]

        faults = []
        for index, bit in enumerate(ports[port]["bits"]):
            first = flop_stage(module, bit)
            if first is None:
                faults.append(f"{port}[{index}] drives {describe(module, bit)}")
                continue
            (output,) = first["connections"]["Q"]
            second = flop_stage(module, output)
            if second is None:
                faults.append(f"{port}[{index}] first flop drives {describe(module, output)}")
            elif first["connections"]["C"] != [clock_bit] or second["connections"]["C"] != [clock_bit]:
                faults.append(f"{port}[{index}] synchroniser not on {clock}")
        return faults
    except (KeyError, TypeError, ValueError, AttributeError) as failure:
        raise NetlistError(f"unreadable netlist: {failure!r}") from failure


def main():
    folder = ROOT / "build" / "rtl"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = synthesise(rtl_sources(), folder / "cmp_synchroniser.json")
    faults = check(read_module(netlist))
    for fault in faults:
        print(f"fault: {fault}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cmp_faults = {len(faults)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 1 if faults else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as failure:
        print(f"cmp synchroniser: {failure}", file=sys.stderr)
        sys.exit(1)
