"""Shared pieces of the command benches: corner, deck assembly, ngspice runs."""

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))

import edges  # noqa: E402

OSDI = "{}/asap7/models/osdi/bsimcmg.osdi".format(os.environ.get("PDK_ROOT", "/opt/pdk"))

KICK = 3.0e-9

# maximum transient steps, the first for every run and the rest for reruns after a stall
STALL_STEPS = ["5p", "3p", "2p", "1.5p"]

# reference clock of the fine DAC's switched capacitor, and the run that settles the reference
# alone for the presets of every other deck
DAC_CLOCK_PERIOD = 4e-9
DAC_CLOCK_DELAY = 0.5e-9
DAC_CLOCK_EDGE = 40e-12
DAC_PRESET = Path(__file__).resolve().parent / "dac_preset.sp"
# presets of the reference's slow nodes by condition, and the files whose text sets them
DAC_TABLE = Path(__file__).resolve().parent / "dac_presets.json"
DAC_SOURCES = ["analog/fine_dac.sp", "analog/ref_buffer.sp", "analog/replica_bias.sp", "benches/dac_preset.sp"]
# the binary units below this line of fine_dac.sp load source_gate only through their gates, so
# they do not move the reference's settled point and stay out of the table's fingerprint
DAC_UNITS_LINE = "* binary units"
DAC_PRESET_RUN = 320e-9
DAC_PRESET_RUNS = 4
DAC_PRESET_STEP = "5p"
# a preset run whose tune still moved more than this over its last DRIFT_CYCLES reference
# cycles is continued from its end state
DAC_SETTLED_V = 0.02e-3
DAC_DRIFT_CYCLES = 20
# the bench switches that hold the slow nodes at their presets open just before the second
# rising clock edge, the phase at which the preset runs read them
DAC_RELEASE = DAC_CLOCK_DELAY + DAC_CLOCK_PERIOD - 0.1e-9
# tune at code 0 near -40, 25 and 125 C, the starting guess of the preset run
DAC_GUESS = {"TT": (0.30, 0.2769, 0.255), "SS": (0.315, 0.2958, 0.2758), "FF": (0.2738, 0.2425, 0.212)}

# frequency runs: power-up window, then one window per code set, measured at its end
POWER_UP = 6.0e-9
WINDOW = 1.5e-9
MEASURE = 1.1e-9

# logic pins of the core, in the order of the code-driver inputs
CONTROLS = (
    [f"band{i}" for i in range(4)]
    + [f"fine{i}" for i in range(6)]
    + ["dither"]
    + [f"trim{s}_{k}" for s in range(4) for k in range(6)]
    + [f"gate{j}" for j in range(8)]
    + ["chop", "cmp_en"]
    + [f"rsel{j}" for j in range(8)]
    + [f"ratio{i}" for i in range(5)]
    + ["restart"]
)

# supply branches of the core and of the clocking block, tied to the one bench supply node
# except in the power bench
CORE_SUPPLIES = ["vdd_ring", "vdd_sub", "vdd_cmp", "vdd_path", "vdd_div", "vdd_tdc"]
CLOCKING_SUPPLIES = ["vdd_ring", "vdd_sub", "vdd_path", "vdd_div", "vdd_tdc"]

CORE_PORTS = (
    ["ref_pin", "dac_ref"]
    + [name + "_n" for name in CONTROLS]
    + ["ref_clk", "sd_clk", "stop"]
    + [f"tdc{i}" for i in range(16)]
    + [f"cmp{s}" for s in range(4)]
    + [f"phase{k}" for k in range(16)]
    + CORE_SUPPLIES
    + ["vss"]
)


class BenchError(RuntimeError):
    pass


def guarded(name, main):
    """Run a bench's main; a bench failure exits non-zero with one line that signoff does not
    read as a simulator error."""
    try:
        main()
    except (BenchError, edges.EdgeError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        sys.exit(1)


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    cpu_s: float = 0.0
    stalls: int = 0
    simulated_s: float = 0.0
    time_points: int = 0
    runs: list = field(default_factory=list)
    # runs of one corner may go side by side on threads
    tally: threading.Lock = field(default_factory=threading.Lock, repr=False, compare=False)

    @classmethod
    def from_environment(cls):
        try:
            corner = cls(
                name=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                folder=Path(os.environ["SIGNOFF_DIR"]),
            )
        except KeyError as missing:
            raise BenchError(f"environment lacks {missing}, run through signoff") from None
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        corner.folder.mkdir(parents=True, exist_ok=True)
        (corner.folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {OSDI}\n"
        )
        return corner

    def includes(self, header=None):
        """The corner header (or another header for the same netlist), the listed leaf cells and
        every higher level that the netlist lacks."""
        defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", self.netlist.read_text()))
        lines = [f".include {header or self.header}", f".include {self.netlist}"]
        for path in sorted((ROOT / "analog").glob("*.sp")):
            names = re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text())
            if names and not set(n.lower() for n in names) & set(d.lower() for d in defined):
                lines.append(f".include {path}")
        return "\n".join(lines)

    def dac_presets(self, push=1.0, header=None):
        """Settled voltages of the fine DAC reference's slow nodes at this corner (or the condition
        of another header) and supply scale, from the table that benches/dac_presets.py writes
        (make dac_presets)."""
        return dac_table_presets((header or self.header).read_text(), push)

    def run(self, name, deck, t_end, first_step=STALL_STEPS[0]):
        """Run one deck in the corner folder; fail on an error, a crash or a run cut short.

        A transient that stalls with "timestep too small" is run again with a smaller maximum
        step. Most stalls seen so far came during power-up with the TSPC and gate nodes on slow
        clocks, and their cause is not known. Each rerun is counted in self.stalls, and a stall
        at the smallest step fails the run. A run that stalled at the larger steps in every run
        so far can start lower on the ladder with first_step, or below its last step, where a
        stall fails the run."""
        if first_step in STALL_STEPS:
            steps = STALL_STEPS[STALL_STEPS.index(first_step):]
        elif picoseconds(first_step) < picoseconds(STALL_STEPS[-1]):
            steps = [first_step]
        else:
            raise ValueError(f"first step {first_step} is neither on the stall ladder nor below it")
        for attempt, step in enumerate(steps):
            if attempt:
                with self.tally:
                    self.stalls += 1
            if attempt or step != STALL_STEPS[0]:
                deck = re.sub(r"(?m)^(\.tran \S+ \S+ \S+ )\S+", lambda m: f"{m[1]}{step}", deck)
            path = self.folder / f"{name}.sp"
            path.write_text(deck)
            log = self.folder / f"{name}.log"
            wall = time.time()
            with open(log, "w") as out:
                status, cpu = ngspice(path.name, self.folder, out)
            children = os.times()
            self.cpu_s = children.children_user + children.children_system
            self.runs.append((name, time.time() - wall, cpu))
            text = log.read_text(errors="replace")
            bad = [line for line in text.splitlines()
                   if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line.lower()]
            stalled = any("timestep too small" in line.lower() for line in bad)
            if status == 0 and not bad:
                points = count_rows(self.folder / f"{name}.txt")
                with self.tally:
                    self.simulated_s += t_end
                    self.time_points += points
                break
            if not stalled or attempt == len(steps) - 1:
                raise BenchError(f"ngspice run {name} failed ({status}): "
                                 + (bad[0].strip() if bad else f"see {log}"))
            log.rename(self.folder / f"{name}.stall{attempt + 1}.log")
        return self.folder / f"{name}.txt", t_end


def ngspice(name, folder, out):
    """Exit status and CPU seconds of one batch run of a deck. The CPU time comes from wait4,
    since the process totals mix runs that go side by side on threads."""
    process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def header_temperature(text):
    """Temperature of a corner header, from its one .temp line."""
    found = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"corner header has {len(found)} .temp lines, not one")
    return float(found[0])


def at_temperature(text, temperature):
    """A corner header that differs from the given one only in its .temp line."""
    header_temperature(text)
    return re.sub(r"(?m)^\.temp\s+\S+\s*$", f".temp {temperature:g}", text)


def picoseconds(step):
    """A step such as 1.5p as a number of picoseconds."""
    if not step.endswith("p"):
        raise ValueError(f"step {step} is not in picoseconds")
    return float(step[:-1])


def replaced(text, replacements, source):
    """The text with each (pattern, value) replaced once; a pattern that is not found fails."""
    for pattern, value in replacements:
        text, found = re.subn(pattern, lambda _: value, text, count=1)
        if not found:
            raise BenchError(f"{source} has no match for {pattern}")
    return text


def count_rows(path):
    """Time points in a wrdata file with its name line, or 0 when the deck wrote none."""
    if not path.is_file():
        return 0
    with open(path) as data:
        return max(0, sum(1 for _ in data) - 1)


def transistor_count(top, files):
    """Transistors under one subcircuit, expanding the hierarchy of the given files."""
    bodies = {}
    for path in files:
        current = None
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                bodies[current] = []
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current and words[0][0] in "Nn":
                bodies[current].append(None)
            elif current and words[0][0] in "Xx":
                bodies[current].append(next(w for w in reversed(words) if "=" not in w).lower())

    def count(name, depth=0):
        if name not in bodies or depth > 20:
            raise BenchError(f"subcircuit {name} is not defined")
        return sum(1 if child is None else count(child, depth + 1) for child in bodies[name])

    return count(top.lower())


def stepped_controls(windows, vdd):
    """Control pins stepped through windows of (start, codes): each driver inverts, so a set bit
    is a low input. Every pin is a PWL source with 10 ps transitions."""
    lines = []
    for name in CONTROLS:
        levels = [0.0 if codes.get(name, 0) else vdd for _, codes in windows]
        points = [f"0 {levels[0]:.4f}"]
        for (start, _), before, after in zip(windows[1:], levels, levels[1:]):
            points += [f"{start:.4e} {before:.4f}", f"{start + 10e-12:.4e} {after:.4f}"]
        lines.append(f"v{name} {name}_n 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def measured_frequency(t, v, start, stop):
    """Mean frequency from the rising zero crossings of a differential node pair in a window."""
    times = periods(t, v, start, stop)
    return (len(times) - 1) / (times[-1] - times[0])


def codes_for(band=0, fine=32, dither=0, trim=32, gates=0xFF, chop=0, cmp_en=0, rsel=0, ratio=16,
              restart=0):
    codes = {}
    for i in range(4):
        codes[f"band{i}"] = band >> i & 1
    for i in range(6):
        codes[f"fine{i}"] = fine >> i & 1
    codes["dither"] = dither
    for s in range(4):
        for k in range(6):
            codes[f"trim{s}_{k}"] = trim >> k & 1
    for j in range(8):
        codes[f"gate{j}"] = gates >> j & 1
    codes["chop"], codes["cmp_en"] = chop, cmp_en
    for j in range(8):
        codes[f"rsel{j}"] = int(j == rsel)
    for i in range(5):
        codes[f"ratio{i}"] = ratio >> i & 1
    codes["restart"] = restart
    return codes


def start_conditions(vdd, ring="xcore.", dac=None):
    """Power-up from zero: the dynamic logic has no DC operating point, so runs use uic under a
    supply ramp. The replica bias takes about 1.5 ns to come up at tt and 3 ns at ss, so a small
    charge kick into one ring node after that starts the ring the same way in every run, as noise
    would. The fine DAC's reference settles over hundreds of nanoseconds, so its slow nodes start
    from the corner's presets (Corner.dac_presets), held there through the supply ramp by ideal
    switches (dac_conditions): left free, the ramp kicked tune by a few hundredths of a millivolt,
    and the ring drifted 2 to 4 ps a reference cycle in the loop bench's held cycles."""
    low, high = vdd - 0.3, vdd
    levels = {0: high, 2: high, 4: low, 6: low}
    lines = []
    for k, value in levels.items():
        lines.append(f".ic v({ring}ph{k})={value:.3f} v({ring}ph{k + 8})={low + high - value:.3f}")
    lines.append(f"ikick {ring}ph0 {ring}ph8 pulse(0 20u {KICK:.3e} 5p 5p 20p 1)")
    if dac:
        lines.append(dac_conditions(dac, f"{ring}xdco.xdac."))
    return "\n".join(lines)


def settle_dac(corner, push=1.0):
    """The reference alone, started from a guess of its slow nodes, settles over hundreds of
    nanoseconds, slowest at ss. Each run goes on from the end state of the one before until tune
    moves less than DAC_SETTLED_V over the last DAC_DRIFT_CYCLES reference cycles. Returns the
    presets and that last drift."""
    guess = dac_guess(corner.header.read_text())
    start = {"hold": guess, "smooth": guess, "tune": guess}
    for index in range(DAC_PRESET_RUNS):
        name = f"dac_preset{index}"
        text = replaced(DAC_PRESET.read_text(), [
            (r"(?m)^\.include header\.spice\n\.include cells\.spice$", corner.includes()),
            (r"(?m)^\.param push=.*$", f".param push={push:.4f} hold0={start['hold']:.6f} "
                                        f"smooth0={start['smooth']:.6f} tune0={start['tune']:.6f}"),
            (r"(?m)^\.tran 1p \S+", f".tran 1p {DAC_PRESET_RUN:.4e}"),
            (r"(?m)^\* @clock$", dac_clock("dac_ref")),
            (r"(?m)^wrdata dac_preset\.txt", f"wrdata {name}.txt")], DAC_PRESET.name)
        data, _ = corner.run(name, text, DAC_PRESET_RUN, DAC_PRESET_STEP)
        t, columns = edges.read_wrdata(data, t_end=DAC_PRESET_RUN)
        start, drift = settled_presets(t, columns, DAC_PRESET_RUN)
        if abs(drift) < DAC_SETTLED_V:
            break
    return start, drift


def dac_fingerprint():
    """Hash of the netlist lines that set the reference's settled point: its cell down to the
    binary units, the reference buffer, the replica bias it feeds, the preset deck and the clock."""
    digest = hashlib.sha256()
    for name in DAC_SOURCES:
        text = (ROOT / name).read_text()
        if name.endswith("fine_dac.sp"):
            if DAC_UNITS_LINE not in text:
                raise BenchError(f"{name} lacks the line '{DAC_UNITS_LINE}'")
            text = text[:text.index(DAC_UNITS_LINE)]
        # comments and blank lines do not move the settled point
        lines = [" ".join(line.split()) for line in text.splitlines()]
        text = "\n".join(line for line in lines if line and not line.startswith("*"))
        digest.update(name.encode() + b"\0" + text.encode() + b"\0")
    digest.update(dac_clock("dac_ref").encode())
    return digest.hexdigest()[:16]


def dac_condition(header, push=1.0):
    """Key of a condition in the preset table: process, temperature, supply and passive scales,
    read from a corner header and the files it includes."""
    text = header
    for _ in range(3):
        for path in re.findall(r"(?m)^\.include\s+(\S+\.spice)\s*$", text):
            if Path(path).is_file():
                text = text.replace(f".include {path}", Path(path).read_text())
    found = {}
    patterns = {"process": r"7nm_(TT|SS|FF)\.pm", "temp": r"(?m)^\.temp\s+(\S+)",
                "vdd": r"(?m)^\.param vdd=(\S+)", "rscale": r"(?m)^\.param rscale=(\S+)",
                "cscale": r"(?m)^\.param cscale=(\S+)"}
    for name, pattern in patterns.items():
        match = re.search(pattern, text)
        if not match:
            raise BenchError(f"corner header gives no {name} for the fine DAC presets")
        found[name] = match[1]
    supply = float(found["vdd"]) * push
    return (f"{found['process']} {float(found['temp']):g}C {supply:.4f}V "
            f"r{float(found['rscale']):g} c{float(found['cscale']):g}")


def dac_table_presets(header, push=1.0, table=None):
    """Presets of one condition from the table, which must have been made for the present cells."""
    path = table or DAC_TABLE
    if not path.is_file():
        raise BenchError(f"{path.name} is missing: run make dac_presets")
    data = json.loads(path.read_text())
    if data.get("fingerprint") != dac_fingerprint():
        raise BenchError(f"{path.name} was made for other reference cells: run make dac_presets")
    key = dac_condition(header, push)
    if key not in data.get("presets", {}):
        raise BenchError(f"{path.name} has no presets at {key}: add the condition to benches/dac_presets.py")
    return data["presets"][key]


def dac_guess(header):
    """Starting guess of the reference's slow nodes from the process and temperature of a corner
    header, interpolated in temperature between -40, 25 and 125 C."""
    process = re.search(r"7nm_(TT|SS|FF)\.pm", header)
    temperature = re.search(r"(?m)^\.temp\s+(\S+)", header)
    if not process or not temperature:
        raise BenchError("corner header names no ASAP7 process file or no .temp line")
    points = DAC_GUESS[process[1]]
    return float(numpy.interp(float(temperature[1]), [-40.0, 25.0, 125.0], points))


def settled_presets(t, columns, t_end):
    """Slow-node voltages at the end of a preset run, each read at its level just before the last
    rising clock edge, and how far tune moved over the last DAC_DRIFT_CYCLES cycles."""
    cycles = int((t_end - DAC_CLOCK_DELAY) // DAC_CLOCK_PERIOD)
    if cycles < 2 * DAC_DRIFT_CYCLES:
        raise BenchError(f"preset run of {t_end:.3g} s holds only {cycles} reference cycles")
    presets, drift = {}, 0.0
    for node in ("hold", "smooth", "tune"):
        key = f"v(xdac.{node})"
        if key not in columns:
            raise BenchError(f"preset run lacks {key}")
        level = [float(numpy.interp(DAC_CLOCK_DELAY + k * DAC_CLOCK_PERIOD - 0.1e-9, t, columns[key]))
                 for k in (cycles - DAC_DRIFT_CYCLES, cycles)]
        presets[node] = level[-1]
        if node == "tune":
            drift = level[1] - level[0]
    return presets, drift


def dac_conditions(dac, path):
    """Initial conditions of the fine DAC reference's slow nodes under an instance path, and ideal
    switches that hold them at their presets through the power-up, opened just before the second
    rising clock edge, the phase at which the presets were read."""
    tag = re.sub(r"\W", "_", path)
    lines = [" ".join([".ic"] + [f"v({path}{node})={value:.6f}" for node, value in sorted(dac.items())])]
    lines.append(f"vpreset_{tag}gate preset_{tag}gate 0 pwl(0 1 {DAC_RELEASE:.4e} 1 {DAC_RELEASE + 1e-12:.4e} 0)")
    lines.append(f".model preset_{tag}switch sw(vt=0.5 vh=0.1 ron=10 roff=1e13)")
    for node, value in sorted(dac.items()):
        lines.append(f"vpreset_{tag}{node} preset_{tag}{node} 0 {value:.6f}")
        lines.append(f"spreset_{tag}{node} {path}{node} preset_{tag}{node} preset_{tag}gate 0 preset_{tag}switch")
    return "\n".join(lines)


def with_dac_reference(text, presets, source, path="xdco.xdac.", supply="supply"):
    """A deck template with its '* @dac_clock' line set to the fine DAC's reference clock on node
    dac_ref and its '* @dac_presets' line to the reference's presets under the instance path."""
    return replaced(text, [(r"(?m)^\* @dac_clock$", dac_clock("dac_ref", supply)),
                           (r"(?m)^\* @dac_presets$", dac_conditions(presets, path))], source)


def dac_clock(node, supply="supply"):
    """The 250 MHz reference for the fine DAC's switched capacitor, through a source impedance,
    pin capacitance and the reference buffer, as in the preset runs; every deck with the DCO runs
    it from the start. Its source edges take 40 ps: with 15 ps the ff oscillator table stalled at a
    falling edge at 2 ps (doc/notes/dac_reference_power_up.md)."""
    high = DAC_CLOCK_PERIOD / 2 - DAC_CLOCK_EDGE
    return "\n".join([
        f"vdac_clock dac_clock_source 0 pulse(0 {{vdd}} {DAC_CLOCK_DELAY:.3e} {DAC_CLOCK_EDGE:.3e} "
        f"{DAC_CLOCK_EDGE:.3e} {high:.6e} "
        f"{DAC_CLOCK_PERIOD:.6e})",
        "rdac_clock dac_clock_source dac_clock_pin {200*rscale}",
        "cdac_clock dac_clock_pin 0 {5f*cscale}",
        f"xdac_clock dac_clock_pin {node} {supply} 0 ref_buffer"])


def samplers():
    """One sense-amplifier flop on every phase output, as the receiver's sampler clock pin, with
    1 fF of route to it."""
    lines = ["* receiver samplers, data held just above its threshold",
             "rdata_top supply data_p {5k*rscale}", "rdata_bottom data_p 0 {5k*rscale}",
             "rdata_ref_top supply data_n {5.1k*rscale}", "rdata_ref_bottom data_n 0 {4.9k*rscale}"]
    for k in range(16):
        lines.append(f"xsampler{k} phase{k} data_p data_n sample{k} sampleb{k} supply 0 sa_flop")
        lines.append(f"croute{k} phase{k} 0 {{1f*cscale}}")
    return "\n".join(lines)


def reference_source(delay_s, period_s=4e-9, edge_s=15e-12):
    """Reference with real edges through a source impedance and pin capacitance."""
    high = period_s / 2 - edge_s
    return (f"vref ref_source 0 pulse(0 {{vdd}} {delay_s:.6e} {edge_s:.1e} {edge_s:.1e} "
            f"{high:.6e} {period_s:.6e})\n"
            "rref ref_source ref_pin {200*rscale}\n"
            "cref ref_pin 0 {5f*cscale}")


CLOCKING_PORTS = (
    [name + "_n" for name in CONTROLS]
    + ["ref_clk", "sd_clk", "stop", "chop", "cmp_en", "r6", "r8", "r10", "r12", "c6", "c8", "c10", "c12"]
    + [f"phase{k}" for k in range(16)]
)


def supply_nodes(ports, supplies=None):
    """Bench node of each supply port: the one supply node unless supplies names another."""
    supplies = supplies or {}
    unknown = sorted(set(supplies) - set(ports))
    if unknown:
        raise BenchError(f"no supply port {' '.join(unknown)}")
    return " ".join(supplies.get(port, "supply") for port in ports)


def clocking_instance(supplies=None):
    """Oscillator, sub line, phase paths, divider and retimer, without TDC and comparators, with
    the reference clock of the fine DAC."""
    return (dac_clock("ref_clk", (supplies or {}).get("vdd_tdc", "supply")) + "\n"
            + "xcore " + " ".join(CLOCKING_PORTS) + " " + supply_nodes(CLOCKING_SUPPLIES, supplies)
            + " 0 clocking")


def core_instance(supplies=None):
    """The core on the bench supply node, which is not named vdd because ngspice's parameter
    substitution turns a node named like the vdd parameter into a separate node on long lines,
    with the fine DAC's reference clock running from the start, also while a bench holds the
    TDC's reference."""
    signals = CORE_PORTS[:-len(CORE_SUPPLIES) - 1]
    return (dac_clock("dac_ref", (supplies or {}).get("vdd_tdc", "supply")) + "\n"
            + "xcore " + " ".join(signals) + " " + supply_nodes(CORE_SUPPLIES, supplies) + " 0 core")


def periods(t, v, start, stop):
    times = edges.crossings(t, v, 0.0, "rise")
    times = times[(times >= start) & (times <= stop)]
    if len(times) < 2:
        raise BenchError(f"oscillator gave {len(times)} edges between {start:.3g} and {stop:.3g} s")
    return times


def build_logic(folder, params, name="hanvern_cosim.so"):
    """d_cosim library of the logic with these parameters, built through vlnggen in its own folder."""
    shutil.rmtree(folder / "_obj_dir", ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (folder / ".so", folder / name):
        stale.unlink(missing_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    arguments = ["ngspice", "vlnggen", "--", "--top-module", "hanvern_cosim"]
    arguments += [f"-G{key}={value}" for key, value in params.items()] + sources
    with open(folder / "build.log", "w") as log:
        status = subprocess.run(arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode

    # vlnggen names the library after a .v source, and plain .so when there is none
    if status != 0 or not (folder / ".so").is_file():
        raise BenchError(f"logic build failed, see {folder / 'build.log'}")
    (folder / ".so").rename(folder / name)
    return folder / name


def stepped_deck(corner, title, windows, t_end, data):
    """The clocking block alone with its codes stepped through windows, for frequency only."""
    return "\n".join([
        title,
        corner.includes(),
        "vsupply supply 0 pwl(0 0 100p {vdd})",
        stepped_controls(windows, corner.vdd),
        clocking_instance(),
        samplers(),
        start_conditions(corner.vdd, dac=corner.dac_presets()),
        f".tran 1p {t_end:.4e} 0 5p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {data} v(xcore.ph0)-v(xcore.ph8)",
        ".endc",
        ".end",
    ]) + "\n"


def frequencies(corner, name, code_list, first_step=STALL_STEPS[0]):
    """Frequency of each code set, held in turn after the power-up window."""
    starts = [0.0] + [POWER_UP + i * WINDOW for i in range(len(code_list) - 1)]
    stops = starts[1:] + [POWER_UP + (len(code_list) - 1) * WINDOW]
    t_end = stops[-1]
    windows = list(zip(starts, code_list))
    data, _ = corner.run(name, stepped_deck(corner, name, windows, t_end, f"{name}.txt"), t_end, first_step)
    t, columns = edges.read_wrdata(data, t_end=t_end)
    v = next(iter(columns.values()))
    return [measured_frequency(t, v, stop - MEASURE, stop) for stop in stops]


def saving_only(text, vectors):
    """The deck with a .save line ahead of its .tran line, so that ngspice keeps only these vectors."""
    line = ".save " + " ".join(vectors)
    text, found = re.subn(r"(?m)^(\.tran )", lambda m: f"{line}\n{m[1]}", text, count=1)
    if not found:
        raise BenchError("deck has no .tran line to save ahead of")
    return text


def short_frequency(t, v, start, stop):
    """Mean frequency from the rising and the falling zero crossings in a window, each set read
    alone where it holds two or more, so a window of 1.5 periods is enough."""
    estimates = []
    for edge in ("rise", "fall"):
        times = edges.crossings(t, v, 0.0, edge)
        times = times[(times >= start) & (times <= stop)]
        if len(times) >= 2:
            estimates.append((len(times) - 1) / (times[-1] - times[0]))
    if not estimates:
        raise BenchError(f"oscillator gave no whole period between {start:.4g} and {stop:.4g} s")
    return sum(estimates) / len(estimates)


def held_frequencies(corner, name, held, first_step=STALL_STEPS[0]):
    """Frequency of each (codes, length, settle) window after the power-up window, over the part
    of it after settle. The first entry is held through power-up and read over its last MEASURE."""
    starts, reads, stops, moment = [0.0], [POWER_UP - MEASURE], [POWER_UP], POWER_UP
    for _, length, settle in held[1:]:
        starts.append(moment)
        reads.append(moment + settle)
        moment += length
        stops.append(moment)
    windows = list(zip(starts, [codes for codes, _, _ in held]))
    text = saving_only(stepped_deck(corner, name, windows, moment, f"{name}.txt"), ["v(xcore.ph0)", "v(xcore.ph8)"])
    data, _ = corner.run(name, text, moment, first_step)
    t, columns = edges.read_wrdata(data, t_end=moment)
    v = next(iter(columns.values()))
    return [short_frequency(t, v, read, stop) for read, stop in zip(reads, stops)]
