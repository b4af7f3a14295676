#!/usr/bin/env python3
"""Logic bench: Verilator cases around the real-number models, then the Icarus reset test."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic" / "logic_bench.sv"
RESET_TEST = ROOT / "benches" / "logic" / "reset_test.sv"

FIGURE = re.compile(r"^([a-z_]+) = (-?\d+)\s*$")
CASE = re.compile(r"^case (\w+) (pass|FAIL) \((\d+) failed checks\)\s*$")


class BenchError(RuntimeError):
    pass


def rtl_sources():
    return sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def sources():
    return rtl_sources() + sorted(str(path) for path in (ROOT / "model").glob("*.sv"))


def figures(text, names):
    """The named integer figures of a log, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the log")
    return found


def bench_results(text):
    """Failed checks, case count and each case's verdict from the Verilator bench's log."""
    totals = figures(text, ["failures", "cases"])
    verdicts = []
    for line in text.splitlines():
        match = CASE.match(line)
        if match:
            verdicts.append((match.group(1), match.group(2) == "pass", int(match.group(3))))
    if len(verdicts) != totals["cases"]:
        raise BenchError(f"{len(verdicts)} case verdicts against cases = {totals['cases']}")
    if sum(count for _, _, count in verdicts) != totals["failures"]:
        raise BenchError("failed checks of the cases do not add up to failures")
    if any(passed != (count == 0) for _, passed, count in verdicts):
        raise BenchError("a case verdict disagrees with its failed checks")
    return totals["failures"], totals["cases"], verdicts


def reset_results(text):
    return figures(text, ["unknown_outputs"])["unknown_outputs"]


def run(arguments, folder, log_name):
    """Runs one tool with its output in the run folder; a failed run stops the bench."""
    log = folder / log_name
    with open(log, "w") as out:
        try:
            status = subprocess.run(arguments, cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
        except OSError as failure:
            raise BenchError(f"{arguments[0]} did not start: {failure}") from failure
    if status != 0:
        raise BenchError(f"{arguments[0]} exited with {status}, see {log}")
    return log.read_text()


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Verilator cases, built from source in the run folder
    start = child_cpu()
    run(["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style",
         "--top-module", "logic_bench", "-Mdir", "verilator", "-o", "logic_bench", str(BENCH)] + sources(),
        folder, "verilator_build.log")
    build_cpu = child_cpu() - start
    start = child_cpu()
    failures, cases, verdicts = bench_results(
        run([str(folder / "verilator" / "logic_bench")], folder, "logic_bench.log"))
    bench_cpu = child_cpu() - start

    # Icarus reset test
    start = child_cpu()
    run(["iverilog", "-g2012", "-o", "reset_test.vvp", "-s", "reset_test", str(RESET_TEST)] + rtl_sources(),
        folder, "iverilog_build.log")
    unknown = reset_results(run(["vvp", "-n", "reset_test.vvp"], folder, "reset_test.log"))
    reset_cpu = child_cpu() - start

    for name, passed, count in verdicts:
        print(f"case {name}: {'pass' if passed else f'fail, {count} checks'}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    print(f"build_cpu_s = {build_cpu:.1f}")
    print(f"cpu_s = {bench_cpu + reset_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as failure:
        print(f"logic bench: {failure}", file=sys.stderr)
        sys.exit(1)
