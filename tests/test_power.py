import numpy
import pytest

import deck
import power
from deck import BenchError
from edges import EdgeError

VDD = 0.7
RING_HZ = 4.0e9


def synthetic_run(scale=1.0):
    """Branch k draws k + 1 mA with a 5 mA ripple of whole cycles in every window, and the ring
    pair runs at 4 GHz."""
    t = numpy.linspace(0.0, power.T_END, 22001)
    columns = {}
    for index, (_, _, source) in enumerate(power.BRANCHES):
        ripple = 5e-3 * numpy.sin(2 * numpy.pi * RING_HZ * t + index)
        columns[f"i({source})"] = scale * ((index + 1) * 1e-3 + ripple)
    columns[power.RING] = 0.3 * numpy.sin(2 * numpy.pi * RING_HZ * t + 0.1)
    return t, columns


def write_run(path, t, columns):
    names = ["time"] + list(columns)
    rows = [" ".join(f"{value:.10e}" for value in row)
            for row in zip(t, *columns.values())]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def test_window_power_known_answer():
    t, columns = synthetic_run()
    powers = power.window_power_mw(t, columns, VDD, *power.FULL)
    assert list(powers) == [branch for branch, _, _ in power.BRANCHES]
    for index, value in enumerate(powers.values()):
        assert value == pytest.approx(0.7 * (index + 1), rel=1e-3)
    assert sum(powers.values()) == pytest.approx(0.7 * 21, rel=1e-3)


def test_window_power_takes_the_window_between_time_points():
    # a current rising at 1 mA a nanosecond averages to its value at the window's middle
    t = numpy.linspace(0.0, power.T_END, 37)
    columns = {f"i({source})": 1e6 * t for _, _, source in power.BRANCHES}
    powers = power.window_power_mw(t, columns, VDD, 1.23e-9, 5.23e-9)
    assert powers["ring"] == pytest.approx(0.7 * 3.23, rel=1e-9)


def test_window_power_rejects_a_source_turned_round():
    t, columns = synthetic_run(scale=-1.0)
    with pytest.raises(BenchError):
        power.window_power_mw(t, columns, VDD, *power.FULL)


@pytest.mark.parametrize("vdd", [0.0, -0.7, float("nan"), "0.7"])
def test_window_power_rejects_a_bad_supply(vdd):
    t, columns = synthetic_run()
    with pytest.raises(BenchError):
        power.window_power_mw(t, columns, vdd, *power.FULL)


def test_window_power_rejects_a_window_outside_the_run():
    t, columns = synthetic_run()
    with pytest.raises(BenchError):
        power.window_power_mw(t, columns, VDD, power.FALLBACK[0], power.T_END + 1e-9)
    with pytest.raises(BenchError):
        power.window_power_mw(t, columns, VDD, 2e-9, 2e-9)


def test_window_power_rejects_a_missing_or_broken_current():
    t, columns = synthetic_run()
    del columns["i(vtdc)"]
    with pytest.raises(BenchError):
        power.window_power_mw(t, columns, VDD, *power.FULL)
    t, columns = synthetic_run()
    columns["i(vring)"][100] = numpy.nan
    with pytest.raises(BenchError):
        power.window_power_mw(t, columns, VDD, *power.FULL)


def test_read_power_known_answer(tmp_path):
    path = write_run(tmp_path / "power.txt", *synthetic_run())
    full, fallback, frequency, fallback_frequency = power.read_power(path, VDD)
    assert sum(full.values()) == pytest.approx(0.7 * 21, rel=1e-3)
    assert sum(fallback.values()) == pytest.approx(0.7 * 21, rel=1e-3)
    assert frequency == pytest.approx(RING_HZ, rel=1e-4)
    assert fallback_frequency == pytest.approx(RING_HZ, rel=1e-4)


def test_read_power_rejects_a_run_without_the_ring(tmp_path):
    t, columns = synthetic_run()
    del columns[power.RING]
    with pytest.raises(BenchError):
        power.read_power(write_run(tmp_path / "power.txt", t, columns), VDD)


def test_read_power_rejects_a_missing_short_or_garbled_file(tmp_path):
    with pytest.raises(EdgeError):
        power.read_power(tmp_path / "absent.txt", VDD)

    t, columns = synthetic_run()
    short = t < power.FALLBACK[0]
    path = write_run(tmp_path / "short.txt", t[short], {name: value[short] for name, value in columns.items()})
    with pytest.raises(EdgeError):
        power.read_power(path, VDD)

    path = write_run(tmp_path / "garbled.txt", t, columns)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(EdgeError):
        power.read_power(path, VDD)


def test_other_benches_tie_every_branch_to_the_supply():
    assert deck.core_instance().endswith(" supply supply supply supply supply supply 0 core")
    assert deck.clocking_instance().endswith(" supply supply supply supply supply 0 clocking")
    split = deck.core_instance({"vdd_cmp": "comparators_supply"})
    assert split.endswith(" supply supply comparators_supply supply supply supply 0 core")
    with pytest.raises(BenchError):
        deck.core_instance({"vdd": "supply"})
