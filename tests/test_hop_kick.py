import re

import numpy as np
import pytest

from deck import BenchError
from edges import EdgeError, crossings, read_wrdata
import hop_kick

CASES = hop_kick.deck.ROOT / "tests" / "cases" / "hop_kick"
HOP = 7.5e-9
PS = 1e-12


def ring_edges(name):
    t, columns = read_wrdata(CASES / name)
    return crossings(t, next(iter(columns.values())), 0.0, "rise")


# phase error one reference period after the hop
def test_faster_ring_runs_early():
    error, after, errors = hop_kick.phase_error(ring_edges("faster.dat"), HOP)
    assert error / PS == pytest.approx(-4000 * (1 - 1 / 1.01), abs=0.5)
    assert len(after) == len(errors) and after[0] > HOP


def test_slower_ring_runs_late():
    error, _, _ = hop_kick.phase_error(ring_edges("slower.dat"), HOP)
    assert error / PS == pytest.approx(4000 * 0.005, abs=0.5)


def test_residual_frequency():
    assert hop_kick.residual_ppm(ring_edges("faster.dat"), HOP) == pytest.approx(1e4, rel=0.02)
    assert hop_kick.residual_ppm(ring_edges("slower.dat"), HOP) == pytest.approx(-4975, rel=0.02)


def test_edges_ending_early_raise():
    with pytest.raises(BenchError):
        hop_kick.phase_error(ring_edges("short.dat"), HOP)


def test_too_few_edges_before_hop_raise():
    times = ring_edges("faster.dat")
    with pytest.raises(BenchError):
        hop_kick.phase_error(times[times > HOP - 0.5e-9], HOP)


def test_garbled_edges_raise():
    times = ring_edges("faster.dat").copy()
    times[5] = np.nan
    with pytest.raises(BenchError):
        hop_kick.phase_error(times, HOP)
    with pytest.raises(BenchError):
        hop_kick.phase_error(times[::-1], HOP)


def test_cut_ring_file_raises():
    with pytest.raises(EdgeError):
        ring_edges("cut.dat")
    with pytest.raises(EdgeError):
        ring_edges("missing.dat")


# worst of the two hops
def test_worst_kick_in_both_orders():
    assert hop_kick.worst_kick(-12e-12, 5e-12) == pytest.approx(12e-12)
    assert hop_kick.worst_kick(5e-12, -12e-12) == pytest.approx(12e-12)
    assert hop_kick.worst_kick(3e-12, 7e-12) == pytest.approx(7e-12)
    with pytest.raises(BenchError):
        hop_kick.worst_kick(float("nan"), 1e-12)


# band steps and landing codes in the logic's arithmetic
def test_band_steps_from_counts():
    step_down, step_up, gain32 = hop_kick.band_step(3.90e9, 4.14e9, 3.76e9, 4.30e9)
    assert gain32 == 4239 - 3993
    assert step_down == (532 << 8) // 246
    assert step_up == (574 << 8) // 246
    assert step_down / 16 == pytest.approx(0.26e9 / (0.24e9 / 32), abs=0.3)
    assert step_up / 16 == pytest.approx(0.28e9 / (0.24e9 / 32), abs=0.3)


def test_swapped_fine_codes_raise():
    with pytest.raises(BenchError):
        hop_kick.band_step(4.14e9, 3.90e9, 3.76e9, 4.30e9)


def test_bad_frequency_raises():
    with pytest.raises(BenchError):
        hop_kick.band_step(float("nan"), 4.14e9, 3.76e9, 4.30e9)
    with pytest.raises(BenchError):
        hop_kick.band_step(3.90e9, 4.14e9, 3.76e9, float("nan"))
    with pytest.raises(BenchError):
        hop_kick.counts(-1.0)


def test_landing_moves_against_the_band():
    assert hop_kick.landing(896, 528, 0, 1) == 368
    assert hop_kick.landing(112, 528, 0, -1) == 640
    assert hop_kick.landing(896, 528, 245, 1) == 896 - 528 + 9
    assert hop_kick.landing(127, 528, 245, -1) == 127 + 528 + 8
    with pytest.raises(BenchError):
        hop_kick.landing(896, 528, 245, 0)


def test_hysteresis_takes_the_nearer_threshold():
    assert hop_kick.hysteresis(528, 528, 0) == pytest.approx(19.0)
    assert hop_kick.hysteresis(528, 528, 245) == pytest.approx((928 - 629) / 16)
    assert hop_kick.hysteresis(720, 528, 245) < hop_kick.hysteresis(528, 528, 245)
    assert hop_kick.hysteresis(528, 720, 245) < hop_kick.hysteresis(528, 528, 245)


def test_whole_code_rounds_and_clips():
    assert hop_kick.whole_code(368) == 23
    assert hop_kick.whole_code(376) == 24
    assert hop_kick.whole_code(-40) == 0
    assert hop_kick.whole_code(1100) == 63


# band choice
def test_band_holding_interpolates_period():
    assert hop_kick.band_holding({8: 3.9e9, 0: 5.3e9, 15: 3.0e9}) == 7
    assert hop_kick.band_holding({8: 4.2e9, 0: 5.3e9, 15: 3.0e9}) == 8
    assert hop_kick.band_holding({8: 3.5e9, 0: 3.9e9, 15: 3.0e9}) == 1


def test_unordered_probes_raise():
    with pytest.raises(BenchError):
        hop_kick.band_holding({8: 5.5e9, 0: 5.3e9, 15: 3.0e9})
    with pytest.raises(BenchError):
        hop_kick.band_holding({8: 4.0e9})


# code-driver skew
def driver_columns(band_at, fine_at, vdd=0.7):
    t = np.arange(0.0, 8e-9, 1e-12)
    fall = np.clip((band_at + 5e-12 - t) / 10e-12, 0, 1) * vdd
    rise = np.clip((t - fine_at + 5e-12) / 10e-12, 0, 1) * vdd
    still = np.full_like(t, vdd)
    return t, {"v(xcore.band0)": fall, "v(xcore.fine3)": rise, "v(xcore.fine0)": still}


def test_driver_skew_in_both_orders():
    t, columns = driver_columns(HOP - 7e-9 + 5e-12, HOP - 7e-9 + 25e-12)
    assert hop_kick.driver_skew(t, columns, HOP - 7e-9, 0.7) == pytest.approx(20e-12, abs=0.5e-12)
    t, columns = driver_columns(HOP - 7e-9 + 25e-12, HOP - 7e-9 + 5e-12)
    assert hop_kick.driver_skew(t, columns, HOP - 7e-9, 0.7) == pytest.approx(20e-12, abs=0.5e-12)


def test_no_switching_driver_raises():
    t, columns = driver_columns(HOP - 7e-9 + 5e-12, HOP - 7e-9 + 25e-12)
    with pytest.raises(BenchError):
        hop_kick.driver_skew(t, {"v(xcore.fine0)": columns["v(xcore.fine0)"]}, HOP - 7e-9, 0.7)


# stall ladder from the first step
class StepRecorder:
    vdd = 0.7

    def __init__(self, folder):
        self.folder = folder
        self.calls = []

    def includes(self):
        return ".include header.spice\n.include cells.spice"

    def dac_presets(self):
        return {"hold": 0.27, "smooth": 0.27, "tune": 0.27}

    def run(self, name, text, t_end, first_step=hop_kick.deck.STALL_STEPS[0]):
        deck_step = re.search(r"(?m)^\.tran \S+ \S+ \S+ (\S+)", text)[1]
        self.calls.append((name, first_step, deck_step))
        raise BenchError("recorded")


def test_runs_start_on_the_ladder_at_the_first_step(tmp_path):
    corner = StepRecorder(tmp_path)
    codes = hop_kick.deck.codes_for(band=8, fine=32)
    with pytest.raises(BenchError):
        hop_kick.held_frequencies(corner, "bands", [(codes, 1.5e-9)])
    with pytest.raises(BenchError):
        hop_kick.hops(corner, "hops", codes, hop_kick.deck.codes_for(band=7, fine=0), codes,
                      hop_kick.deck.codes_for(band=9, fine=0))
    assert corner.calls == [("bands", "3p", "3p"), ("hops", "3p", "3p")]
    assert hop_kick.FIRST_STEP in hop_kick.deck.STALL_STEPS[1:]
