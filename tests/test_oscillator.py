import numpy as np
import pytest

from deck import BenchError
import oscillator

GHZ = 1e9


def ring_pairs(frequency, t):
    """Differences of the four ring pairs of a 16-phase ring, phase k lagging k/16 of a period."""
    return [np.sin(2 * np.pi * (frequency * t - k / 16)) for k, _ in oscillator.PAIRS]


# window order
def test_table_order_steps_the_fine_code_once():
    order = oscillator.table_order()
    assert order[:2] == [(0, 63), (1, 63)]
    assert order[15:17] == [(15, 63), (15, 0)]
    assert order[-1] == (0, 0)
    assert sorted(order) == sorted((band, fine) for band in oscillator.BANDS for fine in (0, 63))
    fine_steps = [a for a, b in zip(order, order[1:]) if a[1] != b[1]]
    assert fine_steps == [(15, 63)]
    assert all((a[0] == b[0]) != (a[1] == b[1]) for a, b in zip(order, order[1:]))


def test_table_windows_take_the_period_of_their_codes():
    held = oscillator.table_windows(oscillator.table_order(), "tt")
    assert held[0][1] == oscillator.deck.POWER_UP and held[0][2] == 0.0
    _, length, settle = held[1]
    assert settle == 0.3e-9
    assert length == pytest.approx(0.3e-9 + 1.2 * (0.206e-9 + 0.0164e-9))
    _, length, settle = held[16]
    assert settle == 0.6e-9
    assert length == pytest.approx(0.6e-9 + 1.2 * (0.228e-9 + 15 * 0.0192e-9))


def test_unknown_corner_takes_the_ss_times():
    assert oscillator.table_windows(oscillator.table_order(), "nokit") == \
        oscillator.table_windows(oscillator.table_order(), "ss")


# frequency from the ring pairs
def test_ring_frequency_of_a_steady_ring():
    t = np.arange(0, 2e-9, 0.1e-12)
    waves = ring_pairs(4.0 * GHZ, t)
    assert oscillator.ring_frequency(t, waves, 0.5e-9, 1.5e-9) == pytest.approx(4.0 * GHZ, rel=1e-5)


def test_ring_frequency_from_a_window_of_1_2_periods():
    t = np.arange(0, 2e-9, 0.1e-12)
    period = 1 / (3.1 * GHZ)
    waves = ring_pairs(3.1 * GHZ, t)
    for start in np.linspace(0.2e-9, 0.2e-9 + period, 7):
        measured = oscillator.ring_frequency(t, waves, start, start + 1.2 * period)
        assert measured == pytest.approx(3.1 * GHZ, rel=1e-5)


def test_ring_frequency_reads_only_its_window():
    t = np.arange(0, 4e-9, 0.1e-12)
    frequency = np.where(t < 2e-9, 3.0 * GHZ, 5.0 * GHZ)
    phase = np.cumsum(frequency) * 0.1e-12
    waves = [np.sin(2 * np.pi * (phase - k / 16)) for k, _ in oscillator.PAIRS]
    assert oscillator.ring_frequency(t, waves, 0.5e-9, 1.9e-9) == pytest.approx(3.0 * GHZ, rel=1e-4)
    assert oscillator.ring_frequency(t, waves, 2.1e-9, 3.5e-9) == pytest.approx(5.0 * GHZ, rel=1e-4)


def test_window_shorter_than_a_period_raises():
    t = np.arange(0, 2e-9, 0.1e-12)
    waves = ring_pairs(4.0 * GHZ, t)
    with pytest.raises(BenchError):
        oscillator.ring_frequency(t, waves, 0.5e-9, 0.5e-9 + 0.2e-9)


# band overlap
def test_overlap_of_evenly_shifted_bands():
    low = [5.0 * GHZ - 0.1 * GHZ * band for band in range(16)]
    high = [f + 0.3 * GHZ for f in low]
    assert oscillator.overlap_pct(low, high) == pytest.approx(100 * 0.2 / 0.3)
