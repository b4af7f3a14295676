from types import SimpleNamespace

import numpy as np
import pytest

from deck import BenchError, count_rows
from edges import EdgeError, held_frequency, settled_length
from loop import interpolated_preset, preset_first_stop, settle_error_pct

PS = 1e-12
NS = 1e-9
GHZ = 1e9
PERIOD = 4 * NS


# interpolated preset

def test_preset_known():
    assert interpolated_preset(33, 3.9970 * GHZ, 4.0070 * GHZ, 4.0 * GHZ) == pytest.approx(33.3)


def test_preset_outside_the_pair_extrapolates():
    assert interpolated_preset(33, 4.0020 * GHZ, 4.0100 * GHZ, 4.0 * GHZ) == pytest.approx(32.75)
    assert interpolated_preset(33, 3.9900 * GHZ, 3.9980 * GHZ, 4.0 * GHZ) == pytest.approx(34.25)


def test_preset_of_swapped_runs_fails():
    with pytest.raises(BenchError):
        interpolated_preset(33, 4.0070 * GHZ, 3.9970 * GHZ, 4.0 * GHZ)


@pytest.mark.parametrize("low, high", [(4.0 * GHZ, 4.0 * GHZ), (np.nan, 4.0 * GHZ), (3.99 * GHZ, np.inf)])
def test_preset_of_flat_or_garbled_runs_fails(low, high):
    with pytest.raises(BenchError):
        interpolated_preset(33, low, high, 4.0 * GHZ)


# first stop edge at the preset

def held(stop_ns):
    return SimpleNamespace(stop=np.asarray(stop_ns) * NS)


def test_first_stop_interpolated_and_carried_on():
    low, high = held([0.1, 4.5]), held([0.1, 4.49])
    assert preset_first_stop(low, high, 0.25) == pytest.approx(8.4975 * NS)
    low, high = held([3.5, 7.5]), held([3.49, 7.47])
    assert preset_first_stop(low, high, 0.5) == pytest.approx(7.485 * NS)


def test_first_stop_on_different_edges_fails():
    with pytest.raises(BenchError):
        preset_first_stop(held([3.5, 7.5]), held([3.5]), 0.5)


def test_first_stop_before_the_ring_runs_fails():
    with pytest.raises(BenchError):
        preset_first_stop(held([0.1]), held([0.1]), 0.5)


# run length

def test_settled_length_known():
    differences = np.array([40, 40, 40, 30, 20, 10, 5, 2, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]) * PS
    assert settled_length(differences, 4, 1.5 * PS) == 12
    assert settled_length(differences, 4, 5.5 * PS) == 10
    assert settled_length(differences, 4, 100 * PS) == 4


def test_settled_length_takes_both_signs():
    falling = np.array([40, 20, 10, -10, -12, -11, -12]) * PS
    assert settled_length(falling, 3, 2.5 * PS) == 6
    assert settled_length(-falling, 3, 2.5 * PS) == 6


@pytest.mark.parametrize("differences, last, band", [([40 * PS, 20 * PS, 0.0], 2, 1 * PS), ([], 1, 1 * PS),
                                                     ([0.0, np.nan, 0.0], 1, 1 * PS), ([0.0, 0.0], 0, 1 * PS),
                                                     ([0.0, 0.0], 1, 0.0)])
def test_settled_length_fails_without_a_window(differences, last, band):
    with pytest.raises(EdgeError):
        settled_length(differences, last, band)


# frequency in the held cycles

def test_held_frequency_known():
    slow = np.array([40, 44, 48, 30]) * PS
    assert held_frequency(slow, 2, PERIOD, 4 * GHZ) == pytest.approx(4 * GHZ * 4000 / 4004)
    fast = np.array([40, 36, 32, 30]) * PS
    assert held_frequency(fast, 2, PERIOD, 4 * GHZ) == pytest.approx(4 * GHZ * 4000 / 3996)


@pytest.mark.parametrize("differences, held", [([40 * PS, 44 * PS], 2), ([40 * PS, np.nan, 48 * PS], 1),
                                               ([40 * PS, 44 * PS, 48 * PS], 0)])
def test_held_frequency_fails_without_cycles(differences, held):
    with pytest.raises(EdgeError):
        held_frequency(differences, held, PERIOD, 4 * GHZ)


# settle against the model

def test_settle_error_from_own_lock_points():
    model = np.array([40, 40, 40, 25, 12, 5, 1, 0]) * PS
    assert settle_error_pct(model + 30 * PS, 30 * PS, model, 0.0) == pytest.approx(0.0, abs=1e-9)
    assert settle_error_pct(model / 2 - 5 * PS, -5 * PS, model, 0.0) == pytest.approx(50.0)
    assert settle_error_pct(-model, 0.0, model, 0.0) == pytest.approx(200.0)


def test_settle_error_is_not_symmetric():
    model = np.array([40, 40, 20, 0]) * PS
    assert settle_error_pct(2 * model, 0.0, model, 0.0) == pytest.approx(100.0)
    assert settle_error_pct(model, 0.0, 2 * model, 0.0) == pytest.approx(50.0)


@pytest.mark.parametrize("transistor, lock, model", [([40 * PS, 0.0], np.nan, [40 * PS, 0.0]),
                                                     ([40 * PS, 0.0], 0.0, [40 * PS]),
                                                     ([40 * PS, np.nan], 0.0, [40 * PS, 0.0]),
                                                     ([40 * PS, 0.0], 0.0, [0.0, 0.0])])
def test_settle_error_fails_on_garbled_runs(transistor, lock, model):
    with pytest.raises((BenchError, EdgeError)):
        settle_error_pct(transistor, lock, model, 0.0)


# time points of a run

def test_rows_counted_without_the_name_line(tmp_path):
    data = tmp_path / "loop.txt"
    data.write_text("time v(ref_clk) v(stop)\n0 0 0\n1e-12 0.1 0\n2e-12 0.2 0.1\n")
    assert count_rows(data) == 3


def test_rows_of_a_deck_without_data(tmp_path):
    assert count_rows(tmp_path / "missing.txt") == 0
    (tmp_path / "empty.txt").write_text("")
    assert count_rows(tmp_path / "empty.txt") == 0


# behavioural start: the first reference edge after the quiet time meets the aimed stop edge

def square(t, first, period=PERIOD):
    """A unit square wave high for half a period from first and every period after it."""
    phase = (t - first) % period
    return ((t >= first) & (phase < period / 2)).astype(float)


def fake_runs(monkeypatch, stop_first, lag):
    import loop
    calls = []

    def run(folder, library, values, t_end):
        calls.append(dict(values))
        # samples half a step off the whole picoseconds, so no edge falls on a sample
        t = np.arange(0.5 * PS, t_end, 1 * PS)
        return t, square(t, values["ref_delay"] + lag), square(t, stop_first), np.zeros_like(t)

    monkeypatch.setattr(loop, "behavioural_deck_run", run)
    return loop, calls


@pytest.mark.parametrize("quiet, reference_ns", [(0.1 * NS, 1.3 - 0.022), (5 * NS, 9.3 - 0.022)])
def test_behavioural_start_after_quiet(monkeypatch, quiet, reference_ns):
    loop, calls = fake_runs(monkeypatch, 1.3 * NS, 2 * PS)
    values = dict(ref_delay=1 * NS, release=0.5 * NS)
    loop.behavioural_from(None, None, values, 20 * PS, 30 * NS, quiet)
    assert calls[-1]["ref_delay"] == pytest.approx(reference_ns * NS, abs=0.01 * PS)


def test_behavioural_start_without_stop_edge_fails(monkeypatch, tmp_path):
    loop, _ = fake_runs(monkeypatch, 100 * NS, 2 * PS)
    with pytest.raises(BenchError):
        loop.behavioural_from(tmp_path, None, dict(ref_delay=1 * NS, release=0.5 * NS), 20 * PS, 30 * NS, 5 * NS)
