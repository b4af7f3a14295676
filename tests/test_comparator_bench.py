import re
from pathlib import Path

import numpy as np
import pytest

import comparator
from comparator import BenchError, Case, build_deck, mismatched, narrowed, subcircuits, votes_for_r, worst

CASES = Path(__file__).resolve().parent / "cases" / "comparator"
VDD = 0.7


def read(name):
    return (CASES / name).read_text()


def bisect(threshold_ps, steps=comparator.STEPS):
    low, high = comparator.FIRST_LOW, comparator.FIRST_HIGH
    for _ in range(steps):
        if high <= low:
            break
        middle = (low + high) / 2
        low, high = narrowed(low, high, 2 if middle > threshold_ps else 0)
    return (low + high) / 2


# votes from the output levels
def test_votes_follow_output_and_chop():
    names = ["early0", "early1", "split0", "late1", "late0"]
    votes = votes_for_r(read("decided.log"), names, [0, 1, 0, 1, 0], VDD)
    assert votes == {"early0": 2, "early1": 2, "split0": 1, "late1": 0, "late0": 0}


def test_chop_state_inverts_the_vote():
    assert votes_for_r(read("decided.log"), ["early0"], [1], VDD) == {"early0": 0}
    assert votes_for_r(read("decided.log"), ["late0"], [1], VDD) == {"late0": 2}


@pytest.mark.parametrize("name", ["missing.log", "garbled.log", "undecided.log", "twice.log"])
def test_bad_log_fails(name):
    with pytest.raises(BenchError):
        votes_for_r(read(name), ["early0"], [0], VDD)


def test_case_absent_from_log_fails():
    with pytest.raises(BenchError):
        votes_for_r(read("decided.log"), ["nominal0"], [0], VDD)


# bisection
@pytest.mark.parametrize("threshold", [3.3, -5.1, 0.4, -0.4, 12.7])
def test_bisection_finds_known_threshold(threshold):
    assert bisect(threshold) == pytest.approx(threshold, abs=comparator.RESOLUTION_PS / 2)


def test_resolution_within_steps():
    assert 2 * comparator.SPAN_PS / 2 ** comparator.STEPS <= comparator.RESOLUTION_PS


def test_threshold_beyond_span_rails():
    assert bisect(40.0) >= comparator.FIRST_HIGH - comparator.RESOLUTION_PS
    assert bisect(-40.0) <= comparator.FIRST_LOW + comparator.RESOLUTION_PS


def test_no_test_lands_on_a_zero_offset():
    low, high = comparator.FIRST_LOW, comparator.FIRST_HIGH
    for _ in range(comparator.STEPS):
        middle = (low + high) / 2
        assert abs(middle) >= comparator.RESOLUTION_PS / 4
        low, high = narrowed(low, high, 2 if middle > 0 else 0)
    assert (low + high) / 2 == 0.0


def test_split_vote_is_the_threshold():
    assert narrowed(-2.0, 6.0, 1) == (2.0, 2.0)
    assert narrowed(-2.0, 6.0, 2) == (-2.0, 2.0)
    assert narrowed(-2.0, 6.0, 0) == (2.0, 6.0)


@pytest.mark.parametrize("votes", [3, -1, None])
def test_impossible_vote_fails(votes):
    with pytest.raises(BenchError):
        narrowed(-2.0, 6.0, votes)


# worst of several thresholds
def test_worst_keeps_sign_in_both_orders():
    assert worst([0.5, -2.0]) == -2.0
    assert worst([-2.0, 0.5]) == -2.0
    assert worst([1.5, -0.25]) == 1.5
    assert worst([-0.25, 1.5]) == 1.5


@pytest.mark.parametrize("values", [[], [0.5, float("nan")], [float("inf")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(BenchError):
        worst(values)


# mismatched copies
def draws(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_every_transistor_instance_gets_its_own_draw():
    label, text = mismatched(subcircuits(read("cells.sp")), "pair", 3, 0.015)
    assert label == "pair_seed3"
    assert len(draws(text)) == 6
    assert len(set(draws(text))) == 6
    assert "pair_seed3_xone" in text and "pair_seed3_xtwo" in text
    assert re.search(r"(?m)^Xone out left vdd vss pair_seed3_xone$", text)
    assert "0.1f" in text and "Cout out vss 0.1f delvtrand" not in text


def test_draws_repeat_by_seed_and_scale_with_sigma():
    bodies = subcircuits(read("cells.sp"))
    assert draws(mismatched(bodies, "pair", 3, 0.015)[1]) == draws(mismatched(bodies, "pair", 3, 0.015)[1])
    assert draws(mismatched(bodies, "pair", 3, 0.015)[1]) != draws(mismatched(bodies, "pair", 4, 0.015)[1])
    spread = np.std([d for seed in range(1, 200) for d in draws(mismatched(bodies, "pair", seed, 0.015)[1])])
    assert 0.0125 < spread < 0.0175


def test_undefined_subcircuit_fails():
    with pytest.raises(BenchError):
        mismatched(subcircuits(read("cells.sp")), "broken", 1, 0.015)
    with pytest.raises(BenchError):
        mismatched(subcircuits(read("cells.sp")), "nowhere", 1, 0.015)


# deck assembly
def test_deck_repeats_the_case_group():
    template = comparator.TEMPLATE.read_text()
    cases = [Case("nominal0", 0), Case("seed2chop1", 1, "bb_comparator_seed2", low=1.0, high=2.0)]
    text = build_deck(template, cases, ".include header.spice")
    assert ".param offset_nominal0=0.0625p" in text
    assert ".param offset_seed2chop1=1.5000p" in text
    assert "x_seed2chop1 r_seed2chop1 c_seed2chop1 chop1 enable out_seed2chop1 supply 0 bb_comparator_seed2" in text
    assert "CASE" not in text and "CELL" not in text and "@" not in text
    assert text.index(".param offset") < text.index(".include header.spice") < text.index("x_nominal0")


def test_template_without_case_group_fails():
    with pytest.raises(BenchError):
        build_deck("title\n* @offsets\n* @includes\n.end\n", [Case("nominal0", 0)], "")
