import math
import sys
from pathlib import Path

import numpy as np
import pytest

import model_figures as figures
from deck import BenchError
from model import loop_figures

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_gains  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
F_REF = 250e6


def read(name):
    return (CASES / name).read_text()


def first_order_bandwidth(pole):
    """-3 dB frequency of (1 - a) / (1 - a z^-1)."""
    cosine = (1 + pole**2 - 2 * (1 - pole) ** 2) / (2 * pole)
    return math.acos(cosine) / (2 * math.pi) * F_REF


def loop_step(kp, ki, g, cycles=256, delay=0.0):
    """Step response of the sampled loop of model/loop_gains.py, in the time domain. A code
    reaches the DCO delay cycles after its edge, so each cycle moves by the codes in force."""
    whole = int(math.floor(delay))
    late = delay - whole
    output = np.zeros(cycles)
    code = np.zeros(cycles + 4)
    integral = 0.0

    def applied(k):
        return code[k] if k >= 0 else 0.0

    for k in range(cycles):
        if k:
            j = k - 2 - whole
            output[k] = output[k - 1] + g * ((1 - late) * applied(j) + late * applied(j - 1))
        error = 1.0 - output[k]
        integral += ki * error
        code[k] = kp * error + integral
    return output


# band choice
def test_band_for_picks_the_band_that_holds_the_target():
    low = [5.0e9, 4.6e9, 4.25e9, 3.9e9]
    high = [5.6e9, 5.2e9, 4.8e9, 4.4e9]
    band, code = figures.band_for(low, high, 4.0e9)
    assert band == 3
    assert code == pytest.approx((4.0e9 - 3.9e9) / 0.5e9 * 63)


@pytest.mark.parametrize("order", [1, -1])
def test_band_for_prefers_the_code_nearer_mid_scale_in_either_order(order):
    low, high = [3.7e9, 3.5e9][::order], [4.3e9, 4.1e9][::order]
    band, code = figures.band_for(low, high, 4.0e9)
    assert (low[band], high[band]) == (3.7e9, 4.3e9)
    assert code == pytest.approx(31.5)


def test_band_for_without_headroom_fails_plainly():
    # 4 GHz sits at code 3 of the only band that reaches it
    with pytest.raises(figures.FigureError, match="no band holds 4.000 GHz"):
        figures.band_for([3.98e9, 3.7e9], [4.4e9, 3.95e9], 4.0e9)


@pytest.mark.parametrize("low, high", [
    ([4.0e9, float("nan")], [4.5e9, 4.1e9]),
    ([4.0e9, 3.8e9], [4.5e9]),
    ([4.5e9, 3.8e9], [4.0e9, 4.1e9]),
    ([], []),
])
def test_band_for_rejects_a_garbled_table(low, high):
    with pytest.raises(figures.FigureError):
        figures.band_for(low, high, 4.0e9)


# block figures
def test_delay_modulo_folds_whole_periods_and_keeps_the_sign():
    early = np.array([0.0, 250.0, 500.0])
    assert figures.delay_modulo(early + 253.0, early, 250.0) == pytest.approx([3.0, 3.0, 3.0])
    assert figures.delay_modulo(early - 3.0, early, 250.0) == pytest.approx([-3.0, -3.0, -3.0])


def test_delay_modulo_rejects_bad_input():
    with pytest.raises(figures.FigureError):
        figures.delay_modulo([1.0, 2.0], [1.0], 250.0)
    with pytest.raises(figures.FigureError):
        figures.delay_modulo([1.0], [1.0], 0.0)


def test_fine_shape_runs_from_zero_to_one():
    shape = figures.fine_shape([3.70e9, 3.82e9, 3.94e9, 3.946e9, 4.06e9, 4.18e9])
    assert shape[0] == 0.0 and shape[-1] == 1.0
    assert shape[2] == pytest.approx(0.5)


@pytest.mark.parametrize("frequencies", [[4.18e9, 3.70e9], [4.0e9], [3.7e9, float("nan"), 4.1e9]])
def test_fine_shape_rejects_a_falling_or_broken_sweep(frequencies):
    with pytest.raises(figures.FigureError):
        figures.fine_shape(frequencies)


def test_line_lsb_per_stage():
    starts = np.array([100.0, 500.0, 900.0])
    assert figures.line_lsb(starts, starts + 93.0) == pytest.approx(6.2)
    assert figures.line_lsb(starts, starts + 186.0) == pytest.approx(12.4)


def test_line_lsb_rejects_swapped_or_missing_edges():
    starts = np.array([100.0, 500.0, 900.0])
    with pytest.raises(figures.FigureError):
        figures.line_lsb(starts + 93.0, starts)
    with pytest.raises(figures.FigureError):
        figures.line_lsb(starts[:2], starts[:2] + 93.0)


def test_clock_to_output_known_delay():
    clocks = np.arange(0.0, 10_000.0, 250.0)
    outputs = np.array([2_053.0, 6_053.0])
    assert figures.clock_to_output(clocks, outputs, 250.0, 16) == pytest.approx(53.0)


def test_clock_to_output_rejects_a_wrong_count():
    clocks = np.arange(0.0, 10_000.0, 250.0)
    with pytest.raises(figures.FigureError):
        figures.clock_to_output(clocks, np.array([2_053.0, 5_803.0]), 250.0, 16)
    with pytest.raises(figures.FigureError):
        figures.clock_to_output(clocks, np.array([2_053.0]), 250.0, 16)


def test_slope_of_a_trim_sweep():
    assert figures.slope([0, 32, 63], [-14.08, 0.0, 13.64]) == pytest.approx(0.44, rel=1e-3)
    assert figures.slope([63, 32, 0], [13.64, 0.0, -14.08]) == pytest.approx(0.44, rel=1e-3)
    assert figures.slope([0, 63], [5.0, -5.0]) < 0


@pytest.mark.parametrize("codes, values", [([32], [1.0]), ([32, 32], [1.0, 2.0]), ([0, 63], [1.0, float("inf")])])
def test_slope_rejects_a_degenerate_sweep(codes, values):
    with pytest.raises(figures.FigureError):
        figures.slope(codes, values)


# loop response
@pytest.mark.parametrize("pole", [0.8, 0.9])
def test_bandwidth_of_a_first_order_response(pole):
    step = 1 - pole ** (np.arange(256) + 1)
    bandwidth, peaking = figures.bandwidth_peaking(step, F_REF)
    assert bandwidth == pytest.approx(first_order_bandwidth(pole), rel=0.01)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_bandwidth_does_not_depend_on_the_step_size_or_sign():
    step = 1 - 0.8 ** (np.arange(256) + 1)
    reference, _ = figures.bandwidth_peaking(step, F_REF)
    assert figures.bandwidth_peaking(-24.0 * step, F_REF)[0] == pytest.approx(reference)


@pytest.mark.parametrize("kp_q8, ki_q12", [(41, 13), (41, 60)])
def test_second_order_loop_matches_its_transfer_function(kp_q8, ki_q12):
    kp, ki, g = kp_q8 / 256, ki_q12 / 4096, 1.0
    expected_bandwidth, expected_peaking = loop_gains.response(kp, ki, g, F_REF)
    bandwidth, peaking = figures.bandwidth_peaking(loop_step(kp, ki, g, 1024), F_REF)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.02)
    assert peaking == pytest.approx(expected_peaking, abs=0.05)


@pytest.mark.parametrize("delay", [0.75, 1.0, 1.4])
def test_delayed_loop_matches_its_transfer_function(delay):
    kp, ki, g = 37 / 256, 9 / 4096, 1.0
    expected_bandwidth, expected_peaking = loop_gains.response(kp, ki, g, F_REF, delay=delay)
    bandwidth, peaking = figures.bandwidth_peaking(loop_step(kp, ki, g, 1024, delay), F_REF)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.02)
    assert peaking == pytest.approx(expected_peaking, abs=0.05)


def test_word_delay_is_three_sd_clk_cycles():
    assert loop_gains.word_delay(16) == pytest.approx(0.75)
    assert loop_gains.word_delay(12) == pytest.approx(1.0)


def test_delay_costs_phase_margin():
    kp, ki = 41 / 256, 13 / 4096
    _, prompt = loop_gains.response(kp, ki, 1.0, F_REF)
    _, delayed = loop_gains.response(kp, ki, 1.0, F_REF, delay=0.75)
    assert delayed > prompt + 0.05
    assert loop_gains.is_stable(5 * kp, ki, 1.0)
    assert not loop_gains.is_stable(5 * kp, ki, 1.0, 0.75)


def test_design_holds_bandwidth_and_peaking_with_the_word_delay():
    lsb = 6e-12
    for ratio in (12, 16):
        f = ratio * F_REF
        kp_q8, ki_q12, bandwidth, peaking = loop_gains.design(f, ratio, f * f * lsb / ratio, lsb)
        assert bandwidth == pytest.approx(10e6, rel=0.05)
        assert peaking <= loop_gains.PEAKING_LIMIT_DB
        assert peaking == pytest.approx(loop_gains.response(
            kp_q8 / 256, ki_q12 / 4096, 1.0, F_REF, delay=loop_gains.word_delay(ratio))[1])
    assert loop_gains.design(16 * F_REF, 16, 16 * F_REF**2 * lsb, lsb)[:2] == (37, 9)


def test_more_integral_gain_gives_more_peaking():
    _, low = figures.bandwidth_peaking(loop_step(41 / 256, 13 / 4096, 1.0, 1024), F_REF)
    _, high = figures.bandwidth_peaking(loop_step(41 / 256, 60 / 4096, 1.0, 1024), F_REF)
    assert low < 1.0 < high


@pytest.mark.parametrize("step", [
    np.zeros(64),
    np.ones(64),
    np.array([0.0, 0.5, float("nan")] + [1.0] * 61),
    np.array([0.0, 1.0, 1.0]),
])
def test_bandwidth_rejects_a_bad_response(step):
    with pytest.raises(figures.FigureError):
        figures.bandwidth_peaking(step, F_REF)


def test_step_response_is_taken_against_the_cycles_before():
    errors = np.concatenate([np.full(20, 3.0), np.full(10, 27.0)])
    assert figures.step_response(errors, 20) == pytest.approx(np.full(10, 24.0))
    with pytest.raises(figures.FigureError):
        figures.step_response(errors, 5)


# settle and relock
def test_settle_time_known_answer():
    times = np.arange(0.0, 1000.0, 10.0)
    errors = np.where(times < 400.0, 12.0, 2.0)
    assert figures.settle_time(times, errors, 100.0, 10.0) == pytest.approx(300.0)
    assert figures.settle_time(times, -errors, 100.0, 10.0) == pytest.approx(300.0)
    assert figures.settle_time(times, errors, 100.0, 20.0) == pytest.approx(0.0)


def test_settle_time_fails_when_never_settled():
    times = np.arange(0.0, 100.0, 10.0)
    with pytest.raises(figures.FigureError):
        figures.settle_time(times, np.full(times.size, 12.0), 0.0, 10.0)
    with pytest.raises(figures.FigureError):
        figures.settle_time(times[::-1], np.zeros(times.size), 0.0, 10.0)
    with pytest.raises(figures.FigureError):
        figures.settle_time(times, np.zeros(times.size), 500.0, 10.0)


def test_relock_times_from_a_log():
    results = figures.relock_times(figures.parse_log(read("bench_pass.log")), 10.0)
    assert [(old, new) for old, new, _ in results] == [(16, 12), (16, 12)]
    assert [time for _, _, time in results] == pytest.approx([402_000.0, 802_000.0])


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_relock_in_either_order(order):
    results = [(16, 12, 402.0), (13, 14, 802.0), (12, 16, 310.0)][::order]
    assert figures.slowest(results) == (13, 14, 802.0)


def test_slowest_relock_rejects_empty_or_missing():
    with pytest.raises(figures.FigureError):
        figures.slowest([])
    with pytest.raises(figures.FigureError):
        figures.slowest([(16, 12, None)])
    with pytest.raises(figures.FigureError):
        figures.slowest([(16, 12, 402.0), (12, 13, float("nan"))])


def test_a_change_that_never_settles_has_no_relock_time():
    results = loop_figures(read("bench_unsettled.log"))
    assert results["relock_ns"] is None
    assert results["relock_failures"] == [(16, 12)]


def test_a_change_without_lock_has_no_relock_time():
    records = figures.parse_log(read("bench_pass.log") + "@nolock 6\n")
    assert [time for _, _, time in figures.relock_times(records, 10.0)] == [402_000.0, None]


# the whole log
def test_loop_figures_of_a_known_log():
    results = loop_figures(read("bench_pass.log"))
    assert results["relock_ns"] == pytest.approx(802.0)
    assert results["vernier_settle_ns"] == pytest.approx(268.0)
    assert results["bandwidth_mhz"] == pytest.approx(first_order_bandwidth(0.8) / 1e6, rel=0.01)
    assert results["peaking_db"] == pytest.approx(0.0, abs=0.01)
    assert results["pull_in_ns"] == pytest.approx(68092.0)
    assert results["vernier_fail"] == 0


def test_a_railed_vernier_gives_no_settle_time():
    results = loop_figures(read("bench_vernier_fail.log"))
    assert results["vernier_settle_ns"] is None
    assert results["vernier_fail"] == 1
    assert results["vernier_residual_ps"] == pytest.approx(6.0)
    assert results["relock_ns"] == pytest.approx(802.0)


@pytest.mark.parametrize("name", [
    "bench_truncated.log",
    "bench_garbled.log",
    "bench_violations.log",
    "bench_failed.log",
    "bench_twice.log",
    "bench_drift_missing.log",
    "bench_drift_short.log",
])
def test_bad_model_log_fails(name):
    with pytest.raises((BenchError, figures.FigureError)):
        loop_figures(read(name))


# tdc step against the model's own step
def test_tdc_step_of_an_exact_measurement():
    bias, measured, model = figures.tdc_step_error(10240, 16, 6.25e-12, F_REF)
    assert (measured, model) == (pytest.approx(5.0), pytest.approx(5.0))
    assert bias == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("scale, expected", [(20480, 100.0), (5120, -50.0), (10650, 4.004), (9830, -4.004)])
def test_tdc_step_error_keeps_its_sign_and_size(scale, expected):
    assert figures.tdc_step_error(scale, 16, 6.25e-12, F_REF)[0] == pytest.approx(expected, abs=0.001)


def test_tdc_step_does_not_depend_on_the_ratio():
    # at ratio 12 one main phase is 41.7 ps, 6.67 lsb of 6.25 ps, and the scale is the same
    bias, measured, _ = figures.tdc_step_error(10240, 12, 6.25e-12, F_REF)
    assert measured == pytest.approx(6.6667, abs=1e-4)
    assert bias == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("scale, ratio, lsb", [
    (10240, 0, 6.25e-12),
    (10240, 16.5, 6.25e-12),
    (float("nan"), 16, 6.25e-12),
    (-10240, 16, 6.25e-12),
    (10240, 16, 0.0),
])
def test_tdc_step_rejects_bad_inputs(scale, ratio, lsb):
    with pytest.raises(figures.FigureError):
        figures.tdc_step_error(scale, ratio, lsb, F_REF)


def test_tdc_step_record_of_a_known_log():
    results = loop_figures(read("bench_pass.log"))
    assert (results["tdc_scale"], results["tdc_ratio"], results["tdc_measured"]) == (10650, 16, 1)
    bias = figures.tdc_step_error(results["tdc_scale"], results["tdc_ratio"], 6.25e-12, F_REF)[0]
    assert bias == pytest.approx(4.004, abs=0.001)


def test_a_clipped_tdc_step_is_not_measured():
    assert loop_figures(read("bench_tdc_clipped.log"))["tdc_measured"] == 0


@pytest.mark.parametrize("name", ["bench_tdc_missing.log", "bench_tdc_short.log"])
def test_a_missing_or_short_tdc_step_record_fails(name):
    with pytest.raises((BenchError, figures.FigureError)):
        loop_figures(read(name))


# temperature drift
LOSS_CASE = "@drift 125 14 5 4 5 2 0 0 1"


def test_drift_of_a_known_log():
    drift = loop_figures(read("bench_pass.log"))["drift"]
    assert len(drift["cases"]) == 10
    assert (drift["losses"], drift["hops"], drift["saturated_cycles"]) == (0, 20, 0)
    assert drift["unlocked_at_end"] == 0 and drift["first_loss"] is None
    assert drift["losses_without_hop"] == 0
    assert drift["cases"][(-40, 16)] == {"start": 3, "lowest": 3, "highest": 4, "hops": 2, "losses": 0,
                                         "saturated_cycles": 0, "locked": 1}


def test_drift_losses_come_with_their_records():
    text = read("bench_pass.log").replace(
        LOSS_CASE, "@drift_loss 125 14 4 5 -12.50\n@drift_loss 125 14 5 5 80.00\n@drift 125 14 5 4 5 2 2 7 0")
    drift = loop_figures(text)["drift"]
    assert (drift["losses"], drift["saturated_cycles"], drift["unlocked_at_end"]) == (2, 7, 1)
    assert drift["first_loss"] == (125, 14, 4, 5, -12.5)
    assert drift["losses_without_hop"] == 1


@pytest.mark.parametrize("replacement", [
    "@drift 125 14 5 4 5 2 1 7 1",
    "@drift_loss 125 13 4 5 -12.50\n@drift 125 14 5 4 5 2 1 7 1",
    "@drift_loss 125 14 4 5 -12.50\n" + LOSS_CASE,
    LOSS_CASE + "\n" + LOSS_CASE,
    LOSS_CASE + "\n@drift 125 17 5 4 5 2 0 0 1",
    "@drift 125 14 5 6 7 2 0 0 1",
    "@drift 125 14 5 4 5 2 0 0 2",
    "@drift 125 14 5 4 5 2.5 0 0 1",
    "@drift_loss 125 14 4 5\n@drift 125 14 5 4 5 2 1 7 1",
])
def test_a_drift_record_that_does_not_add_up_fails(replacement):
    with pytest.raises(figures.FigureError):
        loop_figures(read("bench_pass.log").replace(LOSS_CASE, replacement))
