import math
from pathlib import Path

import numpy as np
import pytest

import sub_line
from deck import BenchError
from edges import EdgeError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases" / "sub_line"
PS = 1e-12
PERIOD = 250 * PS


def waves(name):
    t, columns = read_wrdata(CASES / name)
    return t, list(columns.values())


def square(t, lag, period=PERIOD):
    return np.where(((t - lag) % period) < period / 2, 1.0, -1.0)


# pair figures from the deck's waves

def test_pair_figures_known_delays_and_errors():
    rows = sub_line.pair_figures(*waves("pairs.dat"))
    assert [row["delay"] / PS for row in rows] == pytest.approx([46.875, 44.0, 50.0, 47.5], abs=0.05)
    assert [row["error"] / PS for row in rows] == pytest.approx([2.0, -3.0, 0.5, -1.25], abs=0.05)
    assert all(row["period"] == pytest.approx(PERIOD, rel=1e-4) for row in rows)


def test_pair_figures_eleven_waves_raise():
    with pytest.raises(BenchError, match="not 12"):
        sub_line.pair_figures(*waves("eleven.dat"))


def test_pair_figures_stuck_output_raises():
    with pytest.raises(BenchError, match="no target edge"):
        sub_line.pair_figures(*waves("stuck.dat"))


def test_pair_figures_missing_file_raises():
    with pytest.raises(EdgeError, match="no such file"):
        waves("absent.dat")


# delay from a source edge to the next target edge

def test_delay_after_is_not_the_lead():
    t = np.arange(0, 2.5e-9, 0.5 * PS)
    source, target = square(t, 0.0), square(t, 200 * PS)
    delay, period = sub_line.delay_after(t, source, target, 1e-9, 2.5e-9)
    assert delay / PS == pytest.approx(200, abs=0.6)
    assert period / PS == pytest.approx(250, abs=0.1)
    assert sub_line.lead(t, source, target, 1e-9, 2.5e-9) / PS == pytest.approx(-50, abs=0.6)


def test_lead_sign_follows_the_late_wave():
    t = np.arange(0, 2.5e-9, 0.5 * PS)
    early, late = square(t, 0.0), square(t, 7 * PS)
    assert sub_line.lead(t, early, late, 1e-9, 2.5e-9) / PS == pytest.approx(7, abs=0.6)
    assert sub_line.lead(t, late, early, 1e-9, 2.5e-9) / PS == pytest.approx(-7, abs=0.6)


def test_delay_after_without_edges_raises():
    t = np.arange(0, 2.5e-9, 0.5 * PS)
    with pytest.raises(BenchError, match="source edges"):
        sub_line.delay_after(t, np.zeros_like(t), square(t, 0.0), 1e-9, 2.5e-9)


# balance code

def test_balance_code_interpolates():
    assert sub_line.balance_code([0, 16, 32, 63], [-20e-12, -10e-12, 2e-12, 20e-12]) == pytest.approx(
        16 + 16 * 10 / 12)


def test_balance_code_any_order():
    forward = sub_line.balance_code([0, 32, 63, 16], [-20e-12, 2e-12, 20e-12, -10e-12])
    backward = sub_line.balance_code([16, 63, 32, 0], [-10e-12, 20e-12, 2e-12, -20e-12])
    assert forward == pytest.approx(backward) == pytest.approx(16 + 16 * 10 / 12)


@pytest.mark.parametrize("errors", [
    [1e-12, 2e-12, 3e-12, 4e-12],
    [-4e-12, -3e-12, -2e-12, -1e-12],
])
def test_balance_code_one_sign_raises(errors):
    with pytest.raises(BenchError, match="one sign"):
        sub_line.balance_code([0, 16, 32, 63], errors)


def test_balance_code_falling_error_raises():
    with pytest.raises(BenchError, match="does not rise"):
        sub_line.balance_code([0, 16, 32, 63], [20e-12, 2e-12, -10e-12, -20e-12])


@pytest.mark.parametrize("codes, errors", [
    ([0, 63], [-1e-12, math.nan]),
    ([0, 63, 32], [-1e-12, 1e-12]),
    ([0], [0.0]),
])
def test_balance_code_garbled_raises(codes, errors):
    with pytest.raises(BenchError):
        sub_line.balance_code(codes, errors)


# span

def test_span_known_answer():
    assert sub_line.span_pct(40e-12, 50e-12, 60e-12) == pytest.approx((20.0, 20.0))
    assert sub_line.span_pct(45e-12, 50e-12, 56e-12) == pytest.approx((10.0, 12.0))


@pytest.mark.parametrize("delays", [
    (60e-12, 50e-12, 40e-12),
    (40e-12, 50e-12, math.nan),
    (-1e-12, 50e-12, 60e-12),
])
def test_span_garbled_raises(delays):
    with pytest.raises(BenchError):
        sub_line.span_pct(*delays)


# worst over bands

def band(low, high, error=None):
    row = {"span_low_pct": low, "span_high_pct": high}
    if error is not None:
        row["sub_error_ps"] = error
    return row


def test_worst_picks_least_span_and_largest_error_in_both_orders():
    rows = [band(20.0, 14.0, -1.5), band(13.0, 25.0, 0.4), band(18.0, 16.0, 1.2)]
    assert sub_line.worst(rows) == (13.0, 1.5)
    assert sub_line.worst(rows[::-1]) == (13.0, 1.5)
    rows = [band(20.0, 11.0, 0.3), band(12.0, 25.0, -0.2)]
    assert sub_line.worst(rows) == (11.0, 0.3)
    assert sub_line.worst(rows[::-1]) == (11.0, 0.3)


def test_worst_without_balance_gives_no_error_figure():
    assert sub_line.worst([band(20.0, 14.0, 0.5), band(15.0, 16.0)]) == (14.0, None)


def test_fill_sets_band_and_codes():
    text = sub_line.fill((1, 2, 3, 63), 15)
    assert ".param band=15 fine=32 trim0=1 trim1=2 trim2=3 trim3=63" in text


# trim steps

def sweep(name):
    """Codes and pair errors in seconds from a sweep case; a field that is not a number is
    passed on as read."""
    codes, errors = [], []
    for line in (CASES / name).read_text().splitlines()[2:]:
        code, error = line.split(",")
        codes.append(int(code))
        try:
            errors.append(float(error) * PS)
        except ValueError:
            errors.append(error)
    return codes, errors


def test_step_figures_known_answer():
    figures = sub_line.step_figures(*sweep("steps_known.csv"))
    assert figures["largest"] / PS == pytest.approx(3.0, rel=1e-6)
    assert figures["mean"] / PS == pytest.approx(18 / 16, rel=1e-6)
    assert figures["ratio"] == pytest.approx(3.0 / (18 / 16), rel=1e-6)
    assert figures["at_code"] == 32


@pytest.mark.parametrize("name, at_code", [("steps_big_early.csv", 25), ("steps_big_late.csv", 39)])
def test_step_figures_picks_the_largest_early_and_late(name, at_code):
    figures = sub_line.step_figures(*sweep(name))
    assert figures["at_code"] == at_code
    assert figures["largest"] / PS == pytest.approx(2.5, rel=1e-6)
    assert figures["mean"] / PS == pytest.approx((14 + 2.5 + 1.8) / 16, rel=1e-6)


def test_step_against_the_trend_counts_by_magnitude():
    figures = sub_line.step_figures(*sweep("steps_against.csv"))
    assert figures["at_code"] == 30
    assert figures["largest"] / PS == pytest.approx(2.2, rel=1e-6)
    assert figures["mean"] / PS == pytest.approx((15 + 2.2) / 16, rel=1e-6)
    assert figures["ratio"] == pytest.approx(2.2 / ((15 + 2.2) / 16), rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("steps_missing.csv", "missing \\[31\\]"),
    ("steps_garbled.csv", "not a number"),
    ("steps_flat.csv", "mean trim step is zero"),
])
def test_step_figures_bad_sweep_raises(name, message):
    with pytest.raises(BenchError, match=message):
        sub_line.step_figures(*sweep(name))


def test_step_figures_repeated_code_raises():
    codes, errors = sweep("steps_known.csv")
    codes[5] = codes[4]
    with pytest.raises(BenchError, match="once each"):
        sub_line.step_figures(codes, errors)


def test_stitch_removes_pair_offsets():
    codes, errors = sub_line.stitch([{1: 0.0, 2: 1.0, 3: 2.0}, {3: 7.0, 4: 10.0}, {4: -1.0, 5: -0.5}])
    assert codes == [1, 2, 3, 4, 5]
    assert errors == pytest.approx([0.0, 1.0, 2.0, 5.0, 5.5])


def test_stitch_without_shared_code_raises():
    with pytest.raises(BenchError, match="does not share"):
        sub_line.stitch([{1: 0.0, 2: 1.0}, {3: 7.0, 4: 10.0}])


def test_schedule_covers_the_sweep_once_a_pair():
    schedule, reads = sub_line.step_schedule()
    for pair, start in enumerate(sub_line.STEP_STARTS):
        assert [codes[pair] for codes in schedule] == list(range(start, start + len(schedule)))
    assert sorted(set(code for codes in schedule for code in codes)) == list(sub_line.STEP_CODES)
    assert all(stop - start >= sub_line.STEP_READ * 0.999 for start, stop in reads)
    assert all(later[0] > earlier[1] for earlier, later in zip(reads, reads[1:]))


def test_schedule_settles_longer_where_bit_3_or_above_turns_off():
    schedule, reads = sub_line.step_schedule()
    settles = [later[0] - earlier[1] for earlier, later in zip(reads, reads[1:])]
    long = [codes for codes, settle in zip(schedule[1:], settles) if settle > sub_line.STEP_SETTLE * 1.5]
    assert long == [(28, 32, 36, 40)]


def test_fill_steps_walks_each_pair_up():
    schedule, reads = sub_line.step_schedule()
    text = sub_line.fill_steps(schedule, reads, 3)
    assert ".param band=3 fine=32 trim0=24 trim1=28 trim2=32 trim3=36" in text
    assert f".tran 1p {reads[-1][1]:.4e} 0 2p" in text
    line = next(line for line in text.splitlines() if line.startswith("vt1_5 "))
    last = f"{reads[-2][1]:.4e} {{vdd}} {reads[-2][1] + 10e-12:.4e} 0)"
    assert line.startswith("vt1_5 nt1_5 0 pwl(0 {vdd} ") and line.endswith(last)


def test_read_steps_known_answer_from_stepped_waves():
    schedule, reads = sub_line.step_schedule()
    t, columns = read_wrdata(CASES / "steps.dat")
    codes, errors = sub_line.read_steps(t, list(columns.values()), schedule, reads)
    assert codes == list(sub_line.STEP_CODES)
    assert [(b - a) / PS for a, b in zip(errors, errors[1:])] == pytest.approx(
        [3.0 if code == 32 else 1.0 for code in codes[1:]], abs=0.05)
    figures = sub_line.step_figures(codes, errors)
    assert figures["ratio"] == pytest.approx(3.0 / (18 / 16), rel=0.02)
    assert figures["at_code"] == 32
