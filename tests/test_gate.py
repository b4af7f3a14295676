import numpy as np
import pytest

import gate
import pulses
from deck import BenchError
from edges import EdgeError, read_wrdata

PS = 1e-12
VDD = 0.7
WIDTH = 125 * PS


@pytest.fixture
def folder(cases):
    return cases.parent / "gate"


def load(path):
    t, columns = read_wrdata(path)
    return t, columns["v(out)"]


# runt counter

def test_runts_counted(folder):
    found = pulses.count(*load(folder / "runts.dat"), VDD, WIDTH)
    assert found.full == 4
    assert found.runts == 3
    assert found.runt_times == pytest.approx([623.111 * PS, 1372.0 * PS, 2181.233 * PS], abs=0.01 * PS)


def test_full_pulses_not_runts(folder):
    found = pulses.count(*load(folder / "full.dat"), VDD, WIDTH)
    assert (found.full, found.runts, found.runt_times) == (3, 0, ())


def test_resting_high_is_mirrored(folder):
    t, v = load(folder / "runts.dat")
    assert pulses.count(t, VDD - v, VDD, WIDTH, rest="high") == pulses.count(t, v, VDD, WIDTH)


def test_pulses_cut_by_the_record_not_counted(folder):
    t, v = load(folder / "full.dat")
    inside = (t > 400 * PS) & (t < 1400 * PS)
    assert pulses.count(t[inside], v[inside], VDD, WIDTH).full == 1


def test_garbled_or_missing_fails(folder):
    with pytest.raises(EdgeError, match="time does not increase"):
        load(folder / "garbled.dat")
    rows = np.loadtxt(folder / "garbled.dat", comments="#", skiprows=2)
    with pytest.raises(EdgeError, match="time does not increase"):
        pulses.count(rows[:, 0], rows[:, 1], VDD, WIDTH)
    with pytest.raises(EdgeError, match="no such file"):
        load(folder / "missing.dat")


def test_bad_arguments_fail(folder):
    t, v = load(folder / "full.dat")
    with pytest.raises(EdgeError, match="not finite"):
        pulses.count(t, np.where(t == t[10], np.nan, v), VDD, WIDTH)
    with pytest.raises(EdgeError, match="rest"):
        pulses.count(t, v, VDD, WIDTH, rest="middle")
    with pytest.raises(EdgeError, match="shorter"):
        pulses.count(t[:20], v[:20], VDD, WIDTH)


# gate bench schedule and offsets

DELAYS = {("rise", False): 11.0 * PS, ("rise", True): 11.5 * PS,
          ("fall", False): 137.0 * PS, ("fall", True): 136.0 * PS}
DRIVER = {True: 4.0 * PS, False: 3.0 * PS}


def test_schedule_known():
    toggles, aims = gate.schedule(DELAYS, DRIVER, [("rise", -5 * PS, -5 * PS), ("fall", 2 * PS, 3 * PS)])
    assert [enabled for _, enabled in toggles] == [True, False, True, False]
    assert np.array([moment for moment, _ in toggles]) / PS == pytest.approx(
        [3002.0, 3753.5, 4635.0, 5386.0])
    assert aims == [(12, -5 * PS, True, "rise"), (15, -5 * PS, False, "rise"),
                    (18, 2 * PS, True, "fall"), (21, 3 * PS, False, "fall")]


def test_measured_offsets_known():
    _, aims = gate.schedule(DELAYS, DRIVER, [("rise", -5 * PS, -5 * PS), ("fall", 2 * PS, 3 * PS)])
    cycles = np.arange(40) * 250 * PS
    phase = {"rise": cycles + 11.2 * PS, "fall": cycles + 136.4 * PS}
    found = np.array([3006.0, 3757.0, 4638.9, 5389.9]) * PS
    assert gate.measured_offsets(phase, found, aims) / PS == pytest.approx([-5.2, -4.2, 2.5, 3.5])
    with pytest.raises(BenchError, match="aimed at"):
        gate.measured_offsets(phase, found + 10 * PS, aims)
    with pytest.raises(BenchError, match="against"):
        gate.measured_offsets(phase, found[:3], aims)


def test_phase_timing_known():
    rises = np.arange(20) * 250 * PS + 11 * PS
    falls = rises + 126 * PS
    found = gate.phase_timing(rises, falls, ((False, (0.0, 2e-9)), (True, (2e-9, 4e-9))))
    assert found["rise", False] == pytest.approx(11 * PS)
    assert found["fall", True] == pytest.approx(137 * PS)


def test_brackets_and_refinement_known():
    results = [(offset * PS, True, "rise", int(offset >= -4)) for offset in range(-20, 21)]
    results += [(offset * PS, False, "rise", 1) for offset in range(-20, 21)]
    found = gate.brackets(results)
    assert found["rise", True] == pytest.approx((-5 * PS, -4 * PS))
    assert found["rise", False] is None and found["fall", True] is None
    steps = gate.refine_steps(found, points=3)
    assert [edge for edge, _, _ in steps] == ["rise"] * 3
    assert np.array([on for _, on, _ in steps]) / PS == pytest.approx([-4.75, -4.5, -4.25])
    assert [on for _, on, _ in steps] == [off for _, _, off in steps]


def test_held_between_rails_known():
    t = np.arange(0, 1000) * PS
    phase = np.where((t % (250 * PS)) < 125 * PS, VDD, 0.0)
    held = np.full(t.size, VDD)
    held[(t > 260 * PS) & (t < 270 * PS)] = 0.5
    held[(t > 400 * PS) & (t < 450 * PS)] = 0.35
    assert gate.held_between_rails(t, held, phase, VDD) == pytest.approx(0.2 / VDD)
