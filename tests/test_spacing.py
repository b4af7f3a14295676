import re
from pathlib import Path

import numpy as np
import pytest

import edges
import mismatch
import spacing
from deck import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "spacing"
VDD = 0.7
PS = 1e-12
T16 = 250 * PS / 16


def measured(name, phases=tuple(range(16))):
    t, columns = edges.read_wrdata(CASES / name)
    waves = [columns[f"v(phase{k})"] for k in phases]
    return spacing.spacing_of(t, waves, list(phases), VDD / 2, 0.1e-9, 1.0e-9)


# spacings from waves
def test_even_phases_give_no_error():
    result, period = measured("even.dat")
    assert period == pytest.approx(250 * PS, abs=0.01 * PS)
    assert result.worst_error < 0.02 * PS


def test_late_phase_known_answer():
    result, period = measured("phase7_late.dat")
    assert result.worst_error == pytest.approx(2 * PS, abs=0.05 * PS)
    assert result.spacings[6] - period / 16 == pytest.approx(2 * PS, abs=0.05 * PS)
    assert result.spacings[7] - period / 16 == pytest.approx(-2 * PS, abs=0.05 * PS)


def test_swapped_edges_show_as_a_negative_spacing():
    result, period = measured("swapped.dat")
    assert result.spacings[3] == pytest.approx(-T16, abs=0.05 * PS)
    assert result.worst_error == pytest.approx(2 * T16, abs=0.05 * PS)


def test_fallback_phases_against_an_eighth():
    result, period = measured("phase7_late.dat", tuple(range(0, 16, 2)))
    assert len(result.spacings) == 8
    assert result.worst_error < 0.02 * PS


def test_missing_phase_fails():
    with pytest.raises(BenchError, match="phase 9"):
        measured("phase9_missing.dat")


def test_truncated_run_fails():
    with pytest.raises(edges.EdgeError, match="cut off"):
        measured("truncated.dat")


def test_too_short_a_window_fails():
    t, columns = edges.read_wrdata(CASES / "even.dat")
    waves = [columns[f"v(phase{k})"] for k in range(16)]
    with pytest.raises(BenchError, match="whole cycles"):
        spacing.spacing_of(t, waves, list(range(16)), VDD / 2, 0.1e-9, 0.5e-9)


# the two halves of each trimmed pair
def test_trimmed_phase_shows_in_its_own_half():
    result, period = measured("trimmed_late.dat")
    assert spacing.half_errors(result, period, spacing.TRIMMED_HALF) == pytest.approx(3 * PS, abs=0.05 * PS)
    assert spacing.half_errors(result, period, spacing.COMPLEMENT_HALF) < 0.05 * PS


def test_complement_phase_shows_in_its_own_half():
    result, period = measured("complement_late.dat")
    assert spacing.half_errors(result, period, spacing.COMPLEMENT_HALF) == pytest.approx(3 * PS, abs=0.05 * PS)
    assert spacing.half_errors(result, period, spacing.TRIMMED_HALF) < 0.05 * PS


def test_phase_one_wraps_into_the_complement_half():
    spacings = np.full(16, T16)
    spacings[0] += 1 * PS
    spacings[15] -= 1 * PS
    result = edges.Spacing(spacings=spacings, worst_error=1 * PS, worst_index=0)
    assert spacing.half_errors(result, 16 * T16, spacing.COMPLEMENT_HALF) == pytest.approx(1 * PS)
    assert spacing.half_errors(result, 16 * T16, spacing.TRIMMED_HALF) == pytest.approx(0, abs=1e-18)


# worst over seeds
def test_worst_takes_the_largest_in_either_order():
    assert spacing.worst({1: 2.0, 2: 5.0}) == (2, 5.0)
    assert spacing.worst({1: 5.0, 2: 2.0}) == (1, 5.0)
    assert spacing.worst({3: 4.0, 1: 4.0}) == (1, 4.0)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(BenchError):
        spacing.worst({})
    with pytest.raises(BenchError):
        spacing.worst({1: 2.0, 2: float("nan")})


# codes
def test_rail_codes():
    assert [spacing.near_rail(code) for code in (0, 2, 3, 31, 60, 61, 63)] == [
        True, True, False, False, False, True, True]


def test_aim_moves_fine_then_band():
    assert spacing.aimed(3, 47, 4.0e9, 8e6) == (3, 47)
    assert spacing.aimed(3, 47, 3.92e9, 8e6) == (3, 57)
    # 35 codes a band at 8 MHz a code
    assert spacing.aimed(3, 47, 4.4e9, 8e6) == (4, 32)
    assert spacing.aimed(3, 47, 3.6e9, 8e6) == (1, 27)
    assert spacing.aimed(0, 60, 3.0e9, 8e6) == (0, 63)


def test_aim_refuses_a_missing_frequency():
    with pytest.raises(BenchError):
        spacing.aimed(3, 47, float("nan"), 8e6)


# mismatch draws
def test_draw_repeats_for_one_seed_and_path():
    path = "xcore.xsub.xsub0.nleft_a"
    assert mismatch.draw(3, path) == mismatch.draw(3, path)
    assert mismatch.draw(3, path) == mismatch.draw(3, path.upper())
    assert mismatch.draw(3, path) != mismatch.draw(4, path)
    assert mismatch.draw(3, path) != mismatch.draw(3, "xcore.xsub.xsub0.nright_a")


def test_draw_sigma():
    values = np.array([mismatch.draw(seed, f"xcore.xdco.xstage0.n{k}") for seed in (1, 2) for k in range(2000)])
    assert abs(values.mean()) < 0.001
    assert values.std() == pytest.approx(0.015, rel=0.05)


@pytest.mark.parametrize("path, group", [
    ("xcore.xdco.xstage0.nleft", "ring"),
    ("xcore.xdco.xdac.nsource0", None),
    ("xcore.xdco.xbias.namp_tail", "ring"),
    ("xcore.xsub.xsub0.xtrim_a.nswitch0", "sub"),
    ("xcore.xsub.xreplica3.nleft_a", "sub"),
    ("xcore.xsub.ndummy0", None),
    ("xcmp2.xflop.nntail", "comparator"),
    ("xcore.xclk6.npull_up", "comparator"),
    ("xcore.xrclk12.nout_down", "comparator"),
    ("xcore.xclk0.npull_up", None),
    ("xcore.xdsub3.npull_up", None),
    ("xcore.xpath15.xgate.npass_n", "path"),
    ("xcore.xdrv_trim0_0.npull_up", None),
    ("xcore.xdiv.xstage0.nclock", None),
    ("xsampler3.nntail", None),
])
def test_groups(path, group):
    assert mismatch.group_of(path) == group


BODIES = {
    "pair": [".subckt pair a b vdd vss", "Nleft b a vss vss nmos_slvt l=20n nfin=4",
             "Nright a b vss vss nmos_slvt l=20n nfin=4"],
    "dco": [".subckt dco a b vdd vss", "Xstage0 a b vdd vss pair", "Xstage1 b a vdd vss pair"],
    "clocking": [".subckt clocking a b vdd vss", "Xdco a b vdd vss dco", "Xdrv a b vdd vss code_driver"],
    "code_driver": [".subckt code_driver in out vdd vss", "Nup out in vdd vdd pmos_lvt l=20n nfin=8"],
}


def draws_of(text):
    return [float(re.search(r"delvtrand=(\S+)", line)[1]) for line in text.splitlines() if "delvtrand=" in line]


def test_same_transistor_same_draw_in_both_decks():
    first = mismatch.Mismatch(BODIES, 5)
    search = first.deck("title\n* @mismatch\nxdco a b supply 0 dco\nxdrv in out supply 0 code_driver\n",
                        spacing.path_of)
    second = mismatch.Mismatch(BODIES, 5)
    measure = second.deck("title\n* @mismatch\nxcore a b supply 0 clocking\n", spacing.path_of)
    assert set(first.draws) == {f"xcore.xdco.xstage{k}.n{side}" for k in (0, 1) for side in ("left", "right")}
    assert first.draws["xcore.xdco.xstage1.nleft"] == mismatch.draw(5, "xcore.xdco.xstage1.nleft")
    assert "code_driver" in search and "mm5_xcore_xdrv" not in search
    assert len(set(draws_of(search))) == 4
    assert second.draws == first.draws
    assert sorted(draws_of(measure)) == sorted(draws_of(search))


def test_ring_alone_leaves_the_path_plain():
    draws = mismatch.Mismatch(BODIES, 1, groups=["path"])
    text = draws.deck("title\n* @mismatch\nxdco a b supply 0 dco\n", spacing.path_of)
    assert "delvtrand" not in text
    assert "xdco a b supply 0 dco" in text


def test_unknown_group_fails():
    with pytest.raises(BenchError):
        mismatch.Mismatch(BODIES, 1, groups=["nokit"])


def test_deck_without_marker_fails():
    with pytest.raises(BenchError):
        mismatch.Mismatch(BODIES, 1).deck("title\nxdco a b supply 0 dco\n", spacing.path_of)


def test_windows_hold_three_cycles_of_a_slow_seed():
    for frequency in (4.0e9, 4.6e9, 2.7e9):
        start, close, fallback, end = spacing.windows("tt", frequency)
        period = 1 / min(frequency, 4.0e9)
        assert close - start >= 3.5 * period
        assert end - fallback >= 3.5 * period
        assert fallback - close >= 2 * period
