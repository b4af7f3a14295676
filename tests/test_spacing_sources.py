import math

import pytest

import spacing_sources
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "spacing_sources"


def test_known_sigma_and_worst():
    row = spacing_sources.summary(CASES / "known")
    assert row["trimmed_sigma"] == pytest.approx(math.sqrt(10 / 32), abs=1e-4)
    assert row["trimmed_worst"] == pytest.approx(2.0, abs=1e-4)
    assert row["fallback_sigma"] == pytest.approx(math.sqrt(5 / 16), abs=1e-4)
    assert row["fallback_worst"] == pytest.approx(1.5, abs=1e-4)
    assert row["seeds"] == 2 and row["cpu_s"] == 12.5


def test_seed_order_does_not_move_the_figures():
    forward = spacing_sources.summary(CASES / "known")
    backward = spacing_sources.summary(CASES / "reversed")
    for key in ("trimmed_sigma", "trimmed_worst", "fallback_sigma", "fallback_worst"):
        assert forward[key] == pytest.approx(backward[key])


def test_errors_keep_their_sign():
    found = spacing_sources.errors(CASES / "known" / "spacings.csv", "trimmed")
    assert found.max() == pytest.approx(2.0, abs=1e-4)
    assert found.min() == pytest.approx(-2.0, abs=1e-4)


def test_garbled_spacing_fails():
    with pytest.raises(ValueError):
        spacing_sources.summary(CASES / "garbled")


def test_missing_set_fails():
    with pytest.raises(SystemExit):
        spacing_sources.summary(CASES / "fallback_only")


def test_missing_figure_fails():
    with pytest.raises(KeyError):
        spacing_sources.summary(CASES / "no_cpu")


def test_missing_folder_fails():
    with pytest.raises(OSError):
        spacing_sources.summary(CASES / "absent")


def test_budget_lines_add_as_root_sum_of_squares():
    assert spacing_sources.budget_text(spacing_sources.BUDGET["sub"][0]) == f"{math.sqrt(0.8**2 + 0.5**2 + 0.3**2):.1f}"
    assert spacing_sources.budget_text(spacing_sources.BUDGET["ring"][1]) == "1.0"
    assert spacing_sources.budget_text([]) == "no line"
