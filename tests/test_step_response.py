import numpy as np
import pytest

from edges import EdgeError
from step_response import (correction_fault, count_corrections, cycle_means, divider_counts, frequency_correction_fault,
                           sampled_counts, sampling_offset, step_error_pct, stop_drift)

PS = 1e-12
NS = 1e-9


def read_response(path):
    rows = [line.split(",") for line in path.read_text().splitlines()[1:]]
    return (np.array([float(row[1]) for row in rows]) * PS, np.array([float(row[2]) for row in rows]) * PS)


@pytest.fixture
def folder(cases):
    return cases.parent / "step_response"


# divider counts

def test_divider_counts_known():
    stop = 1 * NS + 4 * NS * np.arange(5)
    assert divider_counts(stop, 0.25 * NS).tolist() == [16] * 4


def test_divider_counts_catch_missing_and_extra_cycle():
    stop = np.cumsum([1 * NS, 4 * NS, 3.75 * NS, 4.25 * NS, 4 * NS])
    assert divider_counts(stop, 0.25 * NS).tolist() == [16, 15, 17, 16]


def test_divider_counts_halved_period_doubles():
    stop = 4 * NS * np.arange(3)
    assert divider_counts(stop, 0.125 * NS).tolist() == [32, 32]


@pytest.mark.parametrize("stop, period", [([1 * NS], 0.25 * NS), ([2 * NS, 1 * NS], 0.25 * NS),
                                          ([1 * NS, np.nan], 0.25 * NS), ([1 * NS, 5 * NS], 0)])
def test_divider_counts_bad_input(stop, period):
    with pytest.raises(EdgeError):
        divider_counts(stop, period)


# tdc counts

def test_sampled_counts_known():
    t = np.linspace(0, 10 * NS, 1001)
    lines = [np.where(t > k * NS, 0.7, 0.0) for k in range(1, 9)]
    assert sampled_counts(t, lines, [0.5 * NS, 3.5 * NS, 9.5 * NS], 0.35).tolist() == [0, 3, 8]


def test_sampled_counts_polarity():
    t = np.linspace(0, 10 * NS, 1001)
    lines = [np.where(t > k * NS, 0.0, 0.7) for k in range(1, 9)]
    assert sampled_counts(t, lines, [3.5 * NS], 0.35).tolist() == [5]


@pytest.mark.parametrize("times", [[11 * NS], [-1 * NS], [np.nan], []])
def test_sampled_counts_bad_times(times):
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(EdgeError):
        sampled_counts(t, [np.zeros(11)], times, 0.35)


def test_sampled_counts_bad_lines():
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(EdgeError):
        sampled_counts(t, [np.zeros(10)], [1 * NS], 0.35)
    with pytest.raises(EdgeError):
        sampled_counts(t, [], [1 * NS], 0.35)


# sampling instant of the flops

TAPS = 10 * PS + 6 * PS * np.arange(16)


def test_sampling_offset_known():
    # instants 5 ps before each stop edge, each in the middle of its tap interval
    counts = np.array([11, 9, 8, 7])
    differences = (TAPS[counts - 1] + TAPS[counts]) / 2 + 5 * PS
    assert sampling_offset(differences, counts, TAPS) == pytest.approx(5 * PS)


def test_sampling_offset_sign():
    counts = np.array([8, 8])
    differences = (TAPS[7] + TAPS[8]) / 2 - 4 * PS + np.zeros(2)
    assert sampling_offset(differences, counts, TAPS) == pytest.approx(-4 * PS)


@pytest.mark.parametrize("counts", [[0, 8], [8, 16], [8]])
def test_sampling_offset_rejects_saturated_or_short(counts):
    with pytest.raises(EdgeError):
        sampling_offset(np.array([40 * PS, 50 * PS]), np.array(counts), TAPS)


def test_sampling_offset_rejects_unordered_taps():
    with pytest.raises(EdgeError):
        sampling_offset(np.array([40 * PS]), np.array([3]), TAPS[::-1])


# phase-step agreement

def test_step_error_known(folder):
    transistor, model = read_response(folder / "response.csv")
    expected = 100 * np.sqrt(np.mean((transistor - model) ** 2) / np.mean(model ** 2))
    assert step_error_pct(transistor, model) == pytest.approx(expected)
    assert step_error_pct(transistor, model) == pytest.approx(5.240, abs=0.001)


def test_step_error_order_matters():
    model = np.array([30, 15, 7.5, 3.75]) * PS
    assert step_error_pct(2 * model, model) == pytest.approx(100)
    assert step_error_pct(model, 2 * model) == pytest.approx(50)


def test_step_error_sign():
    model = np.array([30, 15, 7.5, 3.75]) * PS
    assert step_error_pct(-model, model) == pytest.approx(200)
    assert step_error_pct(model, model) == 0


def test_step_error_garbled(folder):
    with pytest.raises(EdgeError, match="finite"):
        step_error_pct(*read_response(folder / "garbled.csv"))
    with pytest.raises(EdgeError):
        step_error_pct(np.ones(3) * PS, np.ones(4) * PS)
    with pytest.raises(EdgeError):
        step_error_pct(np.ones(3) * PS, np.zeros(3))


# cycle means

def test_cycle_means_known():
    t = np.linspace(0, 12 * NS, 1201)
    v = np.where(np.mod(t, 4 * NS) < 1 * NS, 1.0, 0.0)
    assert cycle_means(t, v, [0.0, 4 * NS], 4 * NS) == pytest.approx([0.25, 0.25], abs=0.01)
    assert cycle_means(t, v + 31, [2 * NS], 4 * NS) == pytest.approx([31.25], abs=0.01)


def test_cycle_means_ramp():
    t = np.linspace(0, 10 * NS, 11)
    assert cycle_means(t, t / NS, [1 * NS, 5 * NS], 4 * NS) == pytest.approx([3.0, 7.0])


@pytest.mark.parametrize("starts", [[8 * NS], [-1 * NS], []])
def test_cycle_means_outside(starts):
    t = np.linspace(0, 10 * NS, 11)
    with pytest.raises(EdgeError):
        cycle_means(t, t, starts, 4 * NS)


# correction of a phase step

def test_correction_right_sign_both_ways():
    errors = np.array([30, 30, 20, 12, 6]) * PS
    assert correction_fault(errors, np.array([31.5, 31.5, 32.4, 32.1, 31.8]), 31.5) is None
    assert correction_fault(-errors, np.array([31.5, 31.5, 30.6, 30.9, 31.2]), 31.5) is None


def test_correction_wrong_sign():
    errors = np.array([30, 30, 20, 12, 6]) * PS
    assert "moved" in correction_fault(errors, np.array([31.5, 31.5, 30.6, 30.9, 31.2]), 31.5)
    assert "moved" in correction_fault(-errors, np.array([31.5, 31.5, 32.4, 32.1, 31.8]), 31.5)


def test_correction_growing_error():
    errors = np.array([20, 25, 30]) * PS
    assert "went from" in correction_fault(errors, np.array([31.5, 32.5, 33.0]), 31.5)


def test_correction_bad_input():
    with pytest.raises(EdgeError):
        correction_fault(np.array([0.0, 1.0]) * PS, np.array([1.0, 2.0]), 1.0)
    with pytest.raises(EdgeError):
        correction_fault(np.array([1.0, 1.0]) * PS, np.array([1.0]), 1.0)


# correction of a fine-code offset

def test_frequency_correction_toward_held_both_ways():
    assert frequency_correction_fault(np.array([33.0, 33.0, 32.6, 32.2, 32.0]), 33.0, 32.0) is None
    assert frequency_correction_fault(np.array([31.0, 31.0, 31.4, 31.8, 32.0]), 31.0, 32.0) is None


def test_frequency_correction_away_from_held():
    assert "away" in frequency_correction_fault(np.array([33.0, 33.0, 33.4, 33.8, 34.0]), 33.0, 32.0)
    assert "away" in frequency_correction_fault(np.array([31.0, 31.0, 30.6, 30.2, 30.0]), 31.0, 32.0)


def test_frequency_correction_ignores_held_cycles():
    # the first two cycles still hold the preset; a late move of the right sign passes
    assert frequency_correction_fault(np.array([34.0, 34.0, 32.9, 32.9]), 33.0, 32.0) is None


def test_frequency_correction_bad_input():
    with pytest.raises(EdgeError):
        frequency_correction_fault(np.array([33.0, 33.0]), 33.0, 32.0)
    with pytest.raises(EdgeError):
        frequency_correction_fault(np.array([32.0, 32.0, 32.0]), 32.0, 32.0)
    with pytest.raises(EdgeError):
        frequency_correction_fault(np.array([33.0, np.nan, 32.0]), 33.0, 32.0)



# move of the reference from the count of one edge

def test_count_corrections_known():
    corrections = count_corrections(TAPS)
    assert corrections.size == 17
    assert corrections[8] == pytest.approx(3 * PS)
    assert corrections[7] == pytest.approx(-3 * PS)
    assert corrections[12] == pytest.approx(27 * PS)
    assert corrections[0] == pytest.approx(-45 * PS)
    assert corrections[16] == pytest.approx(51 * PS)


def test_count_corrections_unequal_taps():
    taps = np.array([0, 4, 12, 20]) * PS
    assert count_corrections(taps, lock_tap=2) == pytest.approx(np.array([-15.33, -10, -4, 4, 11.33]) * PS, abs=0.01 * PS)


def test_count_corrections_place_the_lock_point():
    # a stop edge that read count c from a sampling instant at the lock tap plus x lands at the
    # lock tap once the reference moves by the correction of c
    counts = np.array([3, 8, 13])
    instants = (TAPS[counts - 1] + TAPS[counts]) / 2
    assert instants - count_corrections(TAPS)[counts] == pytest.approx(np.full(3, TAPS[7]))


@pytest.mark.parametrize("taps, lock_tap", [(TAPS[::-1], 7), ([1 * PS], 0), ([1 * PS, np.nan], 0), (TAPS, 16)])
def test_count_corrections_bad_input(taps, lock_tap):
    with pytest.raises(EdgeError):
        count_corrections(np.array(taps), lock_tap)


# drift of the held oscillator

def test_stop_drift_known():
    reference = 4 * NS * np.arange(4)
    differences = 30 * PS + 2.5 * PS * np.arange(4)
    assert stop_drift(reference, differences, 4 * NS) == pytest.approx(2.5 * PS)
    assert stop_drift(reference, -differences, 4 * NS) == pytest.approx(-2.5 * PS)


def test_stop_drift_ignores_a_moved_reference():
    reference = 4 * NS * np.arange(3) + np.array([0, 12, 12]) * PS
    stop = 30 * PS + 4.001 * NS * np.arange(3)
    assert stop_drift(reference, stop - reference, 4 * NS) == pytest.approx(1 * PS)


@pytest.mark.parametrize("first, last", [(2, 0), (0, 5), (1, 1)])
def test_stop_drift_bad_cycles(first, last):
    with pytest.raises(EdgeError):
        stop_drift(4 * NS * np.arange(3), np.zeros(3), 4 * NS, first, last)


def test_stop_drift_garbled():
    with pytest.raises(EdgeError):
        stop_drift(4 * NS * np.arange(3), np.array([0, np.nan, 0]), 4 * NS)
    with pytest.raises(EdgeError):
        stop_drift(4 * NS * np.arange(3), np.zeros(2), 4 * NS)
