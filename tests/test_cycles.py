import re
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

import cycles
import edges
import loop
from edges import EdgeError
from pulses import Counts
from step_response import step_error_pct

ROOT = loop.ROOT
PS = 1e-12
NS = 1e-9
T = loop.REF_PERIOD
FASTER = T * (1 - cycles.STEP)


@pytest.fixture
def folder():
    return ROOT / "tests" / "cases" / "cycles"


def read_response(path):
    rows = [line.split(",") for line in path.read_text().splitlines() if line[:1].isdigit()]
    return np.array([float(row[1]) for row in rows]) * PS, np.array([float(row[2]) for row in rows]) * PS


def rising_edges(folder, lines, t_end, node, control=("run",)):
    text = "\n".join(["reference step", *lines, f".tran 1p {t_end:.4e} 0 10p", ".control", "set wr_singlescale",
                      *control, f"wrdata edges.txt v({node})", ".endc", ".end"]) + "\n"
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=12\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(folder / "edges.txt")
    return edges.crossings(data[:, 0], data[:, 1], 0.35, "rise")


# reference step of the transistor cycles

@pytest.mark.parametrize("shift, period_after", [(0.0, FASTER), (0.0, T * 1.001), (12 * PS, FASTER)])
def test_transistor_reference_step(tmp_path, shift, period_after):
    lines = [".param vdd=0.7", loop.stepped_reference(SimpleNamespace(vdd=0.7))]
    control = ["stop when time > 2n", "run", "let moved = 3n", *loop.stepped_alters(0.7, shift, period_after),
               "delete all", "resume"]
    found = rising_edges(tmp_path, lines, 40 * NS, "ref_source", control)
    spacing = np.diff(found[found > 2 * NS])
    assert found[found > 2 * NS][0] == pytest.approx(3 * NS + 7.5 * PS, abs=0.5 * PS)
    assert spacing[:2] == pytest.approx([T, T], abs=0.5 * PS)
    assert spacing[2] == pytest.approx(period_after - shift, abs=0.5 * PS)
    assert spacing[3:] == pytest.approx(np.full(spacing.size - 3, period_after), abs=0.5 * PS)


# the same step in the model deck

@pytest.mark.parametrize("shift, period_after", [(0.0, FASTER), (0.0, T * 1.001), (12 * PS, FASTER)])
def test_model_reference_step(tmp_path, shift, period_after):
    text = (ROOT / "benches" / "loop_behavioural.sp").read_text()
    group = re.search(r"(?ms)^\* reference.*?^bref .*?$", text)[0]
    values = f".param ref_delay=1n ref_shift={shift:.4e} shift_edge={loop.SHIFT_EDGE} period_after={period_after:.6e}"
    found = rising_edges(tmp_path, [values, group], 40 * NS, "ref_a")
    spacing = np.diff(found)
    assert found[0] == pytest.approx(1 * NS, abs=0.5 * PS)
    assert spacing[:2] == pytest.approx([T, T], abs=0.5 * PS)
    assert spacing[2] == pytest.approx(period_after - shift, abs=0.5 * PS)
    assert spacing[3:] == pytest.approx(np.full(spacing.size - 3, period_after), abs=0.5 * PS)


# frequency-step comparison

def test_frequency_step_known(folder):
    transistor, model = read_response(folder / "frequency_step.csv")
    assert step_error_pct(transistor, model) == pytest.approx(
        100 * np.sqrt(np.mean((transistor - model) ** 2) / np.mean(model ** 2)))
    assert step_error_pct(transistor, model) == pytest.approx(5.661, abs=0.001)


def test_frequency_step_doubled_or_reversed(folder):
    _, model = read_response(folder / "frequency_step.csv")
    assert step_error_pct(2 * model, model) == pytest.approx(100)
    assert step_error_pct(-model, model) == pytest.approx(200)


def test_frequency_step_garbled_or_missing(folder):
    with pytest.raises(EdgeError, match="finite"):
        step_error_pct(*read_response(folder / "frequency_step_garbled.csv"))
    with pytest.raises(FileNotFoundError):
        read_response(folder / "frequency_step_missing.csv")


# gates in fallback

def counts(odd, even):
    return {name: (odd if k % 2 else even) for k, name in enumerate(cycles.OUTPUTS)}


def test_gating_fallback_holds():
    assert cycles.gating_faults(counts(Counts(0, 0), Counts(30, 0)), "after") == []


def test_gating_odd_still_running():
    faults = cycles.gating_faults(counts(Counts(1, 0), Counts(30, 0)), "after")
    assert len(faults) == 8 and all("full pulses after" in fault for fault in faults)


def test_gating_even_stopped():
    faults = cycles.gating_faults(counts(Counts(0, 0), Counts(0, 0)), "after")
    assert len(faults) == 8 and all("no full pulse" in fault for fault in faults)


def test_frequency_step_needs_a_higher_code():
    assert cycles.STEP > 0 and FASTER < T
