import math

import pytest

import crossing
import pushing
from deck import BenchError


def test_pushing_known_answer():
    # 0.5% up at 1% more supply and 0.5% down at 1% less
    assert pushing.pushing_pct_per_pct(4.02e9, 3.98e9) == pytest.approx(0.5, rel=1e-9)
    assert pushing.pushing_pct_per_pct(4.04e9, 3.96e9) == pytest.approx(1.0, rel=1e-9)


def test_pushing_is_per_percent_of_supply():
    assert pushing.pushing_pct_per_pct(4.04e9, 3.96e9, step=0.02) == pytest.approx(0.5, rel=1e-9)


def test_pushing_sign_follows_the_supply():
    assert pushing.pushing_pct_per_pct(3.96e9, 4.04e9) == pytest.approx(-1.0, rel=1e-9)


@pytest.mark.parametrize("plus, minus", [(0.0, 4e9), (4e9, -1.0), (math.nan, 4e9), (4e9, math.inf), ("4e9", 4e9)])
def test_pushing_rejects_bad_frequencies(plus, minus):
    with pytest.raises(BenchError):
        pushing.pushing_pct_per_pct(plus, minus)


def test_band_for_known_answer():
    # periods 200 ps at band 0 and 350 ps at band 15: 10 ps a band, 250 ps at band 5
    assert pushing.band_for(4.0e9, 5.0e9, 1 / 350e-12) == 5


def test_band_for_clamps_to_the_probed_bands():
    assert pushing.band_for(6.0e9, 5.0e9, 1 / 350e-12) == 0
    assert pushing.band_for(2.0e9, 5.0e9, 1 / 350e-12) == 15


@pytest.mark.parametrize("first, last", [(1 / 350e-12, 5.0e9), (4e9, 4e9), (0.0, 3e9), (5e9, 0.0)])
def test_band_for_rejects_probes_in_the_wrong_order(first, last):
    with pytest.raises(BenchError):
        pushing.band_for(4.0e9, first, last)


def test_with_supply_sets_the_scale():
    text = pushing.with_supply(crossing.TEMPLATE.read_text(), 1.01)
    assert "\n.param push=1.0100\n" in text and "\n.param push=1\n" not in text


def test_with_supply_needs_one_scale_line():
    with pytest.raises(BenchError):
        pushing.with_supply("title\n.param vdd=0.7\n", 1.01)
    with pytest.raises(BenchError):
        pushing.with_supply("title\n.param push=1\n.param push=1\n", 1.01)
