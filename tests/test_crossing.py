from pathlib import Path

import pytest

import crossing
from deck import BenchError
from edges import EdgeError

CASES = Path(__file__).resolve().parent / "cases" / "crossing"


@pytest.mark.parametrize("name, frequency", [("ring_4g2", 4.2e9), ("ring_2g6", 2.6e9)])
def test_ring_frequency_known_answer(name, frequency):
    assert crossing.ring_frequency(CASES / f"{name}.dat") == pytest.approx(frequency, rel=2e-3)


@pytest.mark.parametrize("name", ["dead", "two_vectors"])
def test_ring_frequency_rejects_a_dead_ring_or_extra_vectors(name):
    with pytest.raises(BenchError):
        crossing.ring_frequency(CASES / f"{name}.dat")


@pytest.mark.parametrize("name", ["short_run", "garbled", "missing"])
def test_ring_frequency_rejects_a_broken_file(name):
    with pytest.raises(EdgeError):
        crossing.ring_frequency(CASES / f"{name}.dat")


def test_codes_deck_sets_band_and_fine():
    text = crossing.codes_deck(crossing.TEMPLATE.read_text(), 15, 0)
    assert ".param band=15 fine=0\n" in text
    assert ".param band=0 fine=63" not in text


def test_codes_deck_needs_one_code_line():
    with pytest.raises(BenchError):
        crossing.codes_deck("title\n.param vdd=0.7\n", 0, 63)
    line = ".param band=0 fine=63\n"
    with pytest.raises(BenchError):
        crossing.codes_deck("title\n" + line + line, 0, 63)


def test_headers_set_each_crossing():
    cold = crossing.header(*crossing.CROSSINGS[0][:5])
    hot = crossing.header(*crossing.CROSSINGS[1][:5])
    assert "7nm_SS.pm" in cold and ".temp -40\n" in cold and ".param rscale=1.2\n" in cold
    assert "7nm_FF.pm" in hot and ".temp 125\n" in hot and ".param cscale=0.8\n" in hot
    assert ".param vdd=0.665\n" in cold and ".param vdd=0.665\n" in hot


def test_each_crossing_takes_the_band_extreme_that_its_row_needs():
    for name, _, _, _, _, band, fine, figure in crossing.CROSSINGS:
        if figure.endswith("_high_ghz"):
            assert (band, fine) == (0, 63), name
        else:
            assert figure.endswith("_low_ghz") and (band, fine) == (15, 0), name


def test_bench_headers_know_every_crossing():
    names = {c[0] for c in crossing.CROSSINGS}
    text = (Path(crossing.__file__).parent / "header.sh").read_text()
    assert all(f"  {name})" in text for name in names)
