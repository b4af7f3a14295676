import math
from pathlib import Path

import numpy as np
import pytest

import comparator_sense
from deck import BenchError
from edges import EdgeError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases" / "comparator_sense"
PS = 1e-12
NS = 1e-9
VDD = 0.7
TIMES = comparator_sense.sample_times(stop=13 * NS)


def figures(name, start):
    t, columns = read_wrdata(CASES / name)
    return comparator_sense.start_figures(t, list(columns.values()), VDD, start, TIMES)


# whole start from the deck's waves

def test_early_pair_rising_is_toward_balance():
    row = figures("rising.dat", 16)
    assert row["error"] / PS == pytest.approx(-6.0, abs=0.1)
    assert row["codes"] == [16, 17, 18, 19]
    assert row["moved"] == 3
    assert row["toward"]


def test_late_pair_falling_is_toward_balance():
    row = figures("falling.dat", 48)
    assert row["error"] / PS == pytest.approx(7.5, abs=0.1)
    assert row["codes"] == [48, 47, 46, 45]
    assert row["moved"] == -3
    assert row["toward"]


def test_early_pair_falling_is_caught():
    row = figures("away.dat", 16)
    assert row["moved"] == -3
    assert not row["toward"]


def test_decisions_count_chop_changes():
    assert figures("rising.dat", 16)["decisions"] == 4


def test_half_way_trim_bit_raises():
    with pytest.raises(BenchError, match="trim bit 3"):
        figures("half_bit.dat", 16)


def test_missing_columns_raise():
    with pytest.raises(BenchError, match="not 10"):
        figures("eight.dat", 16)


def test_missing_file_raises():
    with pytest.raises(EdgeError, match="no such file"):
        figures("absent.dat", 16)


def test_wrong_start_raises():
    with pytest.raises(BenchError, match="not 48"):
        figures("rising.dat", 48)


# direction of a move

@pytest.mark.parametrize("start, codes, error, expected", [
    (16, [16, 17, 18], -4e-12, (2, True)),
    (48, [48, 47, 46, 45], 5e-12, (-3, True)),
    (16, [16, 15, 14, 13], -4e-12, (-3, False)),
    (48, [48, 49], 5e-12, (1, False)),
    (16, [16], -4e-12, (0, False)),
])
def test_move_known_answers(start, codes, error, expected):
    assert comparator_sense.move(start, codes, error) == expected


def test_move_swapped_error_sign_flips_the_verdict():
    assert comparator_sense.move(16, [16, 17], -4e-12)[1]
    assert not comparator_sense.move(16, [16, 17], 4e-12)[1]


@pytest.mark.parametrize("codes, error, match", [
    ([16, 18], -4e-12, "more than one code"),
    ([17, 18], -4e-12, "not 16"),
    ([], -4e-12, "no code"),
    ([16, 17], math.nan, "not a number"),
    ([16, 17], 0.4e-12, "too near balance"),
])
def test_move_bad_input_raises(codes, error, match):
    with pytest.raises(BenchError, match=match):
        comparator_sense.move(16, codes, error)


# codes the trims took

def test_passed_keeps_order_both_ways():
    assert comparator_sense.passed([16, 16, 17, 17, 18]) == [16, 17, 18]
    assert comparator_sense.passed([48, 47, 47, 46]) == [48, 47, 46]


def test_passed_empty_raises():
    with pytest.raises(BenchError, match="no trim codes"):
        comparator_sense.passed([])


def test_read_codes_weights_bits_least_significant_first():
    t = np.array([0.0, 1.0])
    bits = [np.full(2, VDD * b) for b in (1, 0, 0, 0, 0, 1)]
    assert comparator_sense.read_codes(t, bits, VDD, np.array([0.5])) == [33]


def test_read_codes_five_bits_raise():
    t = np.array([0.0, 1.0])
    with pytest.raises(BenchError, match="not 6"):
        comparator_sense.read_codes(t, [np.zeros(2)] * 5, VDD, np.array([0.5]))


def test_read_codes_times_outside_run_raise():
    t = np.array([0.0, 1.0])
    with pytest.raises(BenchError, match="outside the run"):
        comparator_sense.read_codes(t, [np.zeros(2)] * 6, VDD, np.array([1.5]))


def test_sample_times_fall_between_clock_edges():
    times = comparator_sense.sample_times(period=250 * PS, first=2 * NS, stop=3 * NS)
    assert list(np.round(times / PS)) == [2000, 2250, 2500, 2750, 3000]


# deck template

def test_fill_without_parameter_line_raises(tmp_path):
    class Corner:
        def includes(self):
            return "* includes"
    with pytest.raises(BenchError, match="no match"):
        comparator_sense.fill("title\n.include header.spice\n.include cells.spice\n", Corner(), 3,
                              tmp_path / "vernier_cosim.so", "from_16")


def test_fill_sets_band_library_and_data(tmp_path):
    class Corner:
        def includes(self):
            return "* corner includes"

        def dac_presets(self):
            return {"hold": 0.25}
    text = comparator_sense.fill(comparator_sense.TEMPLATE.read_text(), Corner(), 8,
                                 tmp_path / "vernier_cosim.so", "from_48")
    assert ".param band=8 fine=32" in text
    assert f'simulation="{tmp_path / "vernier_cosim.so"}"' in text
    assert "wrdata from_48.txt" in text
    assert "* corner includes" in text and "header.spice" not in text
    assert ".ic v(xdco.xdac.hold)=0.250000" in text and "xdac_clock dac_clock_pin dac_ref vdd 0 ref_buffer" in text
