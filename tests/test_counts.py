import numpy as np
import pytest

from counts import edge_delay, ratio_errors, ratio_in_effect, restart_errors, trigger_indices
from divider import RATIOS, change_circuit
from divider_fast import top_frequency
from deck import BenchError
from edges import EdgeError, crossings, read_wrdata

PERIOD = 250e-12
VDD = 0.7


@pytest.fixture
def folder(cases):
    return cases.parent / "counts"


def load(path):
    t, columns = read_wrdata(path)
    clock = crossings(t, columns["v(clk)"], VDD / 2, "rise")
    out = crossings(t, columns["v(out)"], VDD / 2, "rise")
    return clock, out, t, columns["v(out)"]


def edge(index):
    return (index + 0.5) * PERIOD


def test_trigger_indices_known(folder):
    clock, out, _, _ = load(folder / "ratios.dat")
    assert list(trigger_indices(clock, out)) == [10, 26, 38, 51, 67]


def test_trigger_indices_bad_order():
    clock = np.arange(10) * PERIOD
    with pytest.raises(EdgeError):
        trigger_indices(clock, [5 * PERIOD, 3 * PERIOD])
    with pytest.raises(EdgeError):
        trigger_indices(clock[::-1], [3 * PERIOD])
    with pytest.raises(EdgeError):
        trigger_indices(clock, [-PERIOD])


def test_ratio_errors_none_when_writes_match(folder):
    clock, out, _, _ = load(folder / "ratios.dat")
    writes = [(0.0, 16), (edge(20), 12), (edge(30), 13), (edge(45), 16)]
    assert ratio_errors(clock, out, writes, edge(9), edge(68), 4) == 0


def test_ratio_errors_counts_each_wrong_period(folder):
    clock, out, _, _ = load(folder / "ratios.dat")
    assert ratio_errors(clock, out, [(0.0, 16)], edge(9), edge(68), 4) == 2
    assert ratio_errors(clock, out, [(0.0, 12)], edge(9), edge(68), 4) == 3


def test_ratio_errors_either_order(folder):
    clock, out, _, _ = load(folder / "ratios.dat")
    early_wrong = [(0.0, 15), (edge(20), 12), (edge(30), 13), (edge(45), 16)]
    late_wrong = [(0.0, 16), (edge(20), 12), (edge(30), 13), (edge(45), 15)]
    assert ratio_errors(clock, out, early_wrong, edge(9), edge(68), 4) == 1
    assert ratio_errors(clock, out, late_wrong, edge(9), edge(68), 4) == 1


def test_ratio_errors_missing_periods(folder):
    clock, out, _, _ = load(folder / "ratios.dat")
    writes = [(0.0, 16), (edge(20), 12), (edge(30), 13), (edge(45), 16)]
    assert ratio_errors(clock, out, writes, edge(9), edge(68), 6) == 2
    assert ratio_errors(clock, out, writes, edge(9), edge(9.5), 4) == 4


def test_ratio_in_effect():
    writes = [(0.0, 16), (1e-9, 12)]
    assert ratio_in_effect(writes, 0.5e-9) == 16
    assert ratio_in_effect(writes, 2e-9) == 12
    with pytest.raises(EdgeError):
        ratio_in_effect([], 1e-9)
    with pytest.raises(EdgeError):
        ratio_in_effect([(1e-9, 12)], 0.5e-9)
    with pytest.raises(EdgeError):
        ratio_in_effect([(1e-9, 12), (0.0, 16)], 2e-9)


def restart(ratio=12):
    return (edge(10) + 1.75 * PERIOD, edge(20) - 0.25 * PERIOD, ratio)


def test_restart_clean(folder):
    clock, out, t, level = load(folder / "restart.dat")
    assert restart_errors(clock, out, t, level, [restart()], VDD) == 0


def test_restart_wrong_count(folder):
    clock, out, t, level = load(folder / "restart.dat")
    assert restart_errors(clock, out, t, level, [restart(13)], VDD) == 1
    assert restart_errors(clock, out, t, level, [restart(6)], VDD) == 1


def test_restart_high_while_parked(folder):
    clock, out, t, level = load(folder / "restart_high.dat")
    assert restart_errors(clock, out, t, level, [restart()], VDD) == 1


def test_restart_edge_while_parked(folder):
    clock, out, t, level = load(folder / "restart.dat")
    early = (edge(5), edge(20) - 0.25 * PERIOD, 12)
    assert restart_errors(clock, out, t, level, [early], VDD) == 1


def test_restart_errors_either_order(folder):
    clock, out, t, level = load(folder / "restart.dat")
    good, bad = restart(), restart(13)
    assert restart_errors(clock, out, t, level, [good, bad], VDD) == 1
    assert restart_errors(clock, out, t, level, [bad, good], VDD) == 1


def test_restart_garbled(folder):
    clock, out, t, level = load(folder / "restart.dat")
    with pytest.raises(EdgeError):
        restart_errors(clock, out, t, level, [(edge(20), edge(10), 12)], VDD)
    with pytest.raises(EdgeError):
        restart_errors(clock, out, t, level[:-1], [restart()], VDD)
    with pytest.raises(EdgeError):
        restart_errors(clock, out, t, level, [(edge(10), edge(100), 12)], VDD)


def test_edge_delay(folder):
    clock, out, _, _ = load(folder / "ratios.dat")
    assert edge_delay(clock, out) == pytest.approx(55e-12, abs=1e-12)
    with pytest.raises(EdgeError):
        edge_delay(clock, [])


def test_cut_file(folder):
    with pytest.raises(EdgeError):
        read_wrdata(folder / "cut_row.dat")


def test_change_circuit_makes_every_change_once():
    order = change_circuit(RATIOS, 16)
    changes = list(zip(order, order[1:]))
    assert order[0] == 16 and order[-1] == 16
    assert sorted(changes) == sorted((a, b) for a in RATIOS for b in RATIOS if a != b)


def test_top_frequency():
    assert top_frequency("tt") == 5.2e9
    assert top_frequency("ss_cold") == 4.2e9
    assert top_frequency("ff_hot") == 7.0e9
    with pytest.raises(BenchError):
        top_frequency("nokit")
