import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from edges import EdgeError, adjacent_spacing, crossings, edge_differences, lock_figures, main, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
NS = 1e-9
REFERENCE_PERIOD = 4 * NS


def rising(t, columns, name, level=0.35):
    return crossings(t, columns[name], level, "rise")


def clock_edges(differences, period=REFERENCE_PERIOD):
    reference = 1 * NS + period * np.arange(len(differences))
    return reference, reference + np.asarray(differences) * PS


def phase_edges(count, period, skew_ps=None, cycles=4):
    skew = np.zeros((cycles, count)) if skew_ps is None else np.broadcast_to(np.asarray(skew_ps) * PS, (cycles, count))
    start = period * np.arange(cycles)[:, None] + period / count * np.arange(count)[None, :] + skew
    return [start[:, k] for k in range(count)]


def skew_for(errors, count):
    """Phase skews in ps that give the wanted error on each pair (pair k is phase k to k+1)."""
    pairs = np.zeros(count)
    for pair, value in errors.items():
        pairs[pair] = value
    assert pairs.sum() == pytest.approx(0)
    return np.concatenate([[0.0], np.cumsum(pairs[:-1])])


def voiding_lines(text):
    return [line for line in text.splitlines() if re.match(r"(Error|error:)", line) or "Timestep too small" in line]


# file reading

def test_read_columns(cases):
    t, columns = read_wrdata(cases / "skew_12p5.dat")
    assert sorted(columns) == ["v(div)", "v(div_b)", "v(ref)"]
    assert all(values.shape == t.shape for values in columns.values())
    assert t[0] == 0 and t[-1] == pytest.approx(56 * NS)
    assert np.all(np.diff(t) > 0)


def test_read_run_end_tolerance(cases):
    read_wrdata(cases / "lock_settle.dat", t_end=56 * NS)
    read_wrdata(cases / "lock_settle.dat", t_end=56.05 * NS)
    with pytest.raises(EdgeError, match="short of"):
        read_wrdata(cases / "lock_settle.dat", t_end=56.1 * NS)


def test_truncated_run_reads_only_without_end(cases):
    t, _ = read_wrdata(cases / "truncated.dat")
    assert t[-1] == pytest.approx(30 * NS)
    with pytest.raises(EdgeError, match="short of"):
        read_wrdata(cases / "truncated.dat", t_end=56 * NS)


@pytest.mark.parametrize(
    "name, message",
    [
        ("cut_row.dat", "cut off"),
        ("no_header.dat", "no header"),
        ("repeated_name.dat", "repeated column"),
        ("header_only.dat", "fewer than two"),
        ("word_field.dat", "'high' is not a number"),
        ("nan_field.dat", "'nan' is not a number"),
        ("repeated_time.dat", "line 64: time does not increase"),
        ("short_row.dat", "line 43: 3 fields"),
    ],
)
def test_damaged_files_raise(cases, name, message):
    with pytest.raises(EdgeError, match=message):
        read_wrdata(cases / name, t_end=56 * NS)


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(EdgeError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat")
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(EdgeError, match="empty"):
        read_wrdata(tmp_path / "empty.dat")
    (tmp_path / "blank.dat").write_text("\n  \n")
    with pytest.raises(EdgeError, match="empty"):
        read_wrdata(tmp_path / "blank.dat")


@pytest.mark.parametrize(
    "text, message",
    [
        ("time v(a)\n0 0\n1e-9 inf\n", "not a number"),
        ("time v(a)\n0 0\n1e-9 1e999\n", "not finite"),
        ("time v(a)\n0 0\n1_0 0\n", "not a number"),
        ("time v(a)\n0 0\n\n1e-9 0\n", "0 fields"),
        ("time v(a)\n1e-9 0\n0 0\n", "does not increase"),
        ("time\n0\n1e-9\n", "at least one vector"),
        ("v(a) v(b)\n0 0\n1e-9 0\n", "header must be time"),
        ("time v(a) time v(b)\n0 0 0 0\n1e-9 0 1e-9 0\n", "repeated column"),
    ],
)
def test_malformed_text_raises(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(EdgeError, match=message):
        read_wrdata(path)


# crossings

def test_linear_ramp_crossing_is_exact():
    t = np.arange(0, 101) * PS
    v = np.interp(t, [20 * PS, 35 * PS], [0.0, 0.7])
    assert crossings(t, v, 0.35, "rise") == pytest.approx([27.5 * PS], abs=1e-3 * PS)
    assert crossings(t, v, 0.07, "rise") == pytest.approx([21.5 * PS], abs=1e-3 * PS)
    assert crossings(t, v, 0.35, "fall").size == 0


def test_rise_and_fall_of_one_clock(cases):
    t, columns = read_wrdata(cases / "skew_12p5.dat")
    rises = crossings(t, columns["v(div)"], 0.35, "rise")
    falls = crossings(t, columns["v(div)"], 0.35, "fall")
    assert rises.size == falls.size == 14
    assert rises[0] == pytest.approx(1 * NS + 12.5 * PS, abs=0.01 * PS)
    assert falls - rises == pytest.approx(np.full(14, 2 * NS), abs=0.01 * PS)
    assert crossings(t, columns["v(div_b)"], 0.35, "fall") == pytest.approx(rises, abs=0.01 * PS)


def test_start_inside_band_is_not_an_edge():
    t = np.arange(0, 60) * PS
    v = np.interp(t, [10 * PS, 20 * PS, 30 * PS, 40 * PS], [0.35, 0.7, 0.7, 0.0])
    assert crossings(t, v, 0.35, "rise").size == 0
    assert crossings(t, v, 0.35, "fall") == pytest.approx([35 * PS], abs=1e-3 * PS)


def test_plateau_at_level_gives_its_start():
    t = np.arange(0, 60) * PS
    v = np.interp(t, [10 * PS, 20 * PS, 30 * PS, 40 * PS], [0.0, 0.35, 0.35, 0.7])
    assert crossings(t, v, 0.35, "rise") == pytest.approx([20 * PS], abs=1e-3 * PS)


def test_hysteresis_suppresses_noise_edges(cases):
    t, columns = read_wrdata(cases / "noisy_edges.dat")
    plain = [crossings(t, columns[name], 0.35, "rise", hysteresis=0.0).size for name in ("v(ref)", "v(div)")]
    assert max(plain) > 6
    reference = rising(t, columns, "v(ref)")
    stop = rising(t, columns, "v(div)")
    assert reference.size == stop.size == 6
    assert edge_differences(reference, stop, 500 * PS) == pytest.approx(np.full(6, 12.5 * PS), abs=1.5 * PS)


def test_crossings_reject_bad_arguments():
    t = np.arange(5) * PS
    with pytest.raises(EdgeError, match="rise or fall"):
        crossings(t, t, 0.0, "up")
    with pytest.raises(EdgeError, match="one length"):
        crossings(t, t[:-1], 0.0, "rise")
    with pytest.raises(EdgeError, match="does not increase"):
        crossings(t[::-1], t, 0.0, "rise")


# edge differences

def test_known_skew(cases):
    t, columns = read_wrdata(cases / "skew_12p5.dat")
    differences = edge_differences(rising(t, columns, "v(ref)"), rising(t, columns, "v(div)"), REFERENCE_PERIOD)
    assert differences.size == 14
    assert differences == pytest.approx(np.full(14, 12.5 * PS), abs=0.05 * PS)


def test_swapped_clocks_negate(cases):
    t, columns = read_wrdata(cases / "lock_settle.dat")
    reference = rising(t, columns, "v(ref)")
    stop = rising(t, columns, "v(div)")
    forward = edge_differences(reference, stop, REFERENCE_PERIOD)
    assert forward[0] == pytest.approx(42.5 * PS, abs=0.05 * PS)
    assert edge_differences(stop, reference, REFERENCE_PERIOD) == pytest.approx(-forward, abs=1e-3 * PS)


def test_leading_stop_gives_negative_differences(cases):
    t, columns = read_wrdata(cases / "lock_settle.dat")
    lag = edge_differences(rising(t, columns, "v(ref)"), rising(t, columns, "v(div)"), REFERENCE_PERIOD)
    lead = edge_differences(rising(t, columns, "v(ref)"), rising(t, columns, "v(lead)"), REFERENCE_PERIOD)
    assert lead == pytest.approx(-lag, abs=0.05 * PS)
    assert np.all(lead < 0)


def test_wrong_stop_edge(cases):
    t, columns = read_wrdata(cases / "skew_12p5.dat")
    reference = rising(t, columns, "v(ref)")
    falls = crossings(t, columns["v(div)"], 0.35, "fall")
    with pytest.raises(EdgeError, match="no stop edge"):
        edge_differences(reference, falls, REFERENCE_PERIOD)
    differences = edge_differences(reference[1:], falls, REFERENCE_PERIOD)
    assert differences == pytest.approx(np.full(13, 12.5 * PS - 2 * NS), abs=0.05 * PS)


def test_missing_stop_edge_raises():
    reference, stop = clock_edges([12.5] * 12)
    with pytest.raises(EdgeError, match="reference edge at 21.0000 ns has no stop edge"):
        edge_differences(reference, np.delete(stop, 5), REFERENCE_PERIOD)
    with pytest.raises(EdgeError, match="no stop edge"):
        edge_differences(reference, stop[:-1], REFERENCE_PERIOD)
    with pytest.raises(EdgeError, match="no stop edges"):
        edge_differences(reference, [], REFERENCE_PERIOD)


def test_shared_stop_edge_raises():
    with pytest.raises(EdgeError, match="two reference edges"):
        edge_differences([0.0, 1 * NS], [0.5 * NS], REFERENCE_PERIOD)


def test_extra_stop_edge_raises():
    reference, stop = clock_edges([12.5] * 12)
    glitch = np.sort(np.append(stop, stop[4] + 1.5 * NS))
    with pytest.raises(EdgeError, match="has no reference edge"):
        edge_differences(reference, glitch, REFERENCE_PERIOD)


def test_stop_edges_outside_reference_span_are_allowed():
    reference, stop = clock_edges([12.5] * 12)
    early = np.concatenate([[stop[0] - REFERENCE_PERIOD], stop, [stop[-1] + REFERENCE_PERIOD]])
    assert edge_differences(reference, early, REFERENCE_PERIOD) == pytest.approx(np.full(12, 12.5 * PS))


def test_unordered_edges_raise():
    reference, stop = clock_edges([12.5] * 12)
    with pytest.raises(EdgeError, match="out of order"):
        edge_differences(reference[::-1], stop, REFERENCE_PERIOD)


# lock figures

def test_lock_figures_from_settling_run(cases):
    t, columns = read_wrdata(cases / "lock_settle.dat", t_end=56 * NS)
    figures = lock_figures(rising(t, columns, "v(ref)"), rising(t, columns, "v(div)"), REFERENCE_PERIOD)
    assert figures.spread == pytest.approx(6 * PS, abs=0.05 * PS)
    assert figures.start_error == pytest.approx(30 * PS, abs=0.05 * PS)
    assert figures.mean == pytest.approx(12.5 * PS, abs=0.05 * PS)
    assert figures.lock_time == pytest.approx(17 * NS, abs=1 * PS)
    assert figures.differences.size == 14


def test_lock_figures_with_leading_stop(cases):
    t, columns = read_wrdata(cases / "lock_settle.dat")
    figures = lock_figures(rising(t, columns, "v(ref)"), rising(t, columns, "v(lead)"), REFERENCE_PERIOD)
    assert figures.spread == pytest.approx(6 * PS, abs=0.05 * PS)
    assert figures.start_error == pytest.approx(-30 * PS, abs=0.05 * PS)
    assert figures.lock_time == pytest.approx(17 * NS, abs=1 * PS)


@pytest.mark.parametrize(
    "window",
    [
        [9, 2, 2, 2, 2, 2, 2, 2, 2, 1],
        [1, 2, 2, 2, 2, 2, 2, 2, 2, 9],
        [2, 2, 2, 2, 2, 2, 2, 2, 1, 9],
        [1, 9, 2, 2, 2, 2, 2, 2, 2, 2],
    ],
)
def test_spread_takes_both_ends_of_window(window):
    reference, stop = clock_edges([40, 50] + window)
    figures = lock_figures(reference, stop, REFERENCE_PERIOD)
    expected = max(window) - min(window)
    assert figures.spread == pytest.approx(expected * PS, abs=1e-3 * PS)
    assert figures.start_error == pytest.approx((40 - np.mean(window)) * PS, abs=1e-3 * PS)


def test_spread_ignores_cycle_before_window():
    reference, stop = clock_edges([0, 30] + [10, 12] * 5)
    figures = lock_figures(reference, stop, REFERENCE_PERIOD)
    assert figures.spread == pytest.approx(2 * PS, abs=1e-3 * PS)
    assert figures.lock_time == pytest.approx(reference[2])
    figures = lock_figures(reference, stop, REFERENCE_PERIOD, last=11)
    assert figures.spread == pytest.approx(20 * PS, abs=1e-3 * PS)


def test_start_error_sign():
    reference, stop = clock_edges([5] + [20] * 10)
    assert lock_figures(reference, stop, REFERENCE_PERIOD).start_error == pytest.approx(-15 * PS, abs=1e-3 * PS)
    reference, stop = clock_edges([35] + [20] * 10)
    assert lock_figures(reference, stop, REFERENCE_PERIOD).start_error == pytest.approx(15 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize(
    "differences, settled",
    [
        ([20] * 14, 0),
        ([40] + [20] * 13, 1),
        ([40, 20, 20, 20, 20, 20, 20, 34] + [20] * 6, 8),
        ([40, 30, 20, 20, 20, 20, 20, 20, 20, 20, 20, 20, 20, 20], 2),
    ],
)
def test_lock_time(differences, settled):
    reference, stop = clock_edges(differences)
    assert lock_figures(reference, stop, REFERENCE_PERIOD).lock_time == pytest.approx(reference[settled])


def test_settle_band_is_used():
    reference, stop = clock_edges([40, 24] + [20] * 12)
    assert lock_figures(reference, stop, REFERENCE_PERIOD).lock_time == pytest.approx(reference[1])
    assert lock_figures(reference, stop, REFERENCE_PERIOD, settle_band=3 * PS).lock_time == pytest.approx(reference[2])


def test_never_settled_gives_nan():
    reference, stop = clock_edges([20] * 10 + [40])
    assert math.isnan(lock_figures(reference, stop, REFERENCE_PERIOD).lock_time)


def test_too_few_cycles_raise():
    reference, stop = clock_edges([20] * 11)
    lock_figures(reference, stop, REFERENCE_PERIOD)
    with pytest.raises(EdgeError, match="need at least 11"):
        lock_figures(reference[:-1], stop, REFERENCE_PERIOD)
    with pytest.raises(EdgeError, match="need at least 6"):
        lock_figures(reference[:5], stop, REFERENCE_PERIOD, last=5)


# phase spacing

def test_spacing_from_sixteen_phase_file(cases):
    t, columns = read_wrdata(cases / "phases_16.dat")
    edges = [rising(t, columns, f"v(phase{k})") for k in range(16)]
    assert all(phase.size == 6 for phase in edges)
    result = adjacent_spacing(edges, 250 * PS)
    nominal = 250 * PS / 16
    assert result.worst_index == 8
    assert result.worst_error == pytest.approx(3 * PS, abs=0.05 * PS)
    assert result.spacings[9] == pytest.approx(nominal + 2 * PS, abs=0.05 * PS)
    assert result.spacings[10] == pytest.approx(nominal + 1 * PS, abs=0.05 * PS)
    assert result.spacings.sum() == pytest.approx(250 * PS, abs=0.05 * PS)


@pytest.mark.parametrize(
    "errors, worst, error",
    [
        ({0: 2, 7: -0.5, 15: -1.5}, 0, 2),
        ({0: 1.5, 7: 0.5, 15: -2}, 15, 2),
        ({5: -3, 6: 2, 7: 1}, 5, 3),
        ({5: 3, 6: -2, 7: -1}, 5, 3),
        ({4: -2, 9: 2.5, 12: -0.5}, 9, 2.5),
    ],
)
def test_spacing_worst_pair(errors, worst, error):
    result = adjacent_spacing(phase_edges(16, 250 * PS, skew_for(errors, 16)), 250 * PS)
    assert result.worst_index == worst
    assert result.worst_error == pytest.approx(error * PS, abs=1e-3 * PS)
    for pair, value in errors.items():
        assert result.spacings[pair] == pytest.approx(250 * PS / 16 + value * PS, abs=1e-3 * PS)


def test_spacing_of_eight_phases():
    result = adjacent_spacing(phase_edges(8, 250 * PS, skew_for({2: 4, 5: -3, 6: -1}, 8)), 250 * PS)
    assert result.spacings[2] == pytest.approx(250 * PS / 8 + 4 * PS, abs=1e-3 * PS)
    assert result.worst_index == 2
    assert result.worst_error == pytest.approx(4 * PS, abs=1e-3 * PS)


def test_spacing_averages_over_cycles():
    edges = phase_edges(16, 250 * PS)
    edges[3] = edges[3] + np.array([1, -1, 1, -1]) * PS
    result = adjacent_spacing(edges, 250 * PS)
    assert result.worst_error == pytest.approx(0, abs=1e-3 * PS)


def test_spacing_wraps_on_measured_cycle():
    result = adjacent_spacing(phase_edges(16, 252 * PS), 250 * PS)
    assert result.spacings == pytest.approx(np.full(16, 252 * PS / 16), abs=1e-3 * PS)
    assert result.worst_error == pytest.approx(0.125 * PS, abs=1e-3 * PS)


def test_spacing_rejects_bad_order():
    edges = phase_edges(16, 250 * PS)
    swapped = edges[:4] + [edges[5], edges[4]] + edges[6:]
    with pytest.raises(EdgeError, match="phase 5 edge in cycle 0 is out of order"):
        adjacent_spacing(swapped, 250 * PS)
    late = list(edges)
    late[15] = late[15] + 20 * PS
    with pytest.raises(EdgeError, match="out of order"):
        adjacent_spacing(late, 250 * PS)
    with pytest.raises(EdgeError, match="different numbers"):
        adjacent_spacing(edges[:15] + [edges[15][:-1]], 250 * PS)


# command line

def test_command_prints_lock_figures(cases, capsys):
    status = main(["lock", str(cases / "lock_settle.dat"), "--reference", "ref", "--stop", "div", "--period", "4e-9", "--t-end", "56e-9"])
    out = capsys.readouterr().out
    assert status == 0
    assert out.splitlines() == ["lock_spread_ps = 6.0000", "start_error_ps = 30.0000", "lock_time_ns = 17.0000"]


def test_command_start_window(cases, capsys):
    status = main(["lock", str(cases / "lock_settle.dat"), "--reference", "ref", "--stop", "div", "--period", "4e-9", "--t-start", "8e-9"])
    assert status == 0
    assert capsys.readouterr().out.splitlines() == ["lock_spread_ps = 6.0000", "start_error_ps = 10.0000", "lock_time_ns = 17.0000"]


def test_command_drops_reference_edge_at_run_end(cases, tmp_path, capsys):
    lines = (cases / "lock_settle.dat").read_text().splitlines(keepends=True)
    kept = lines[:2] + [line for line in lines[2:] if float(line.split()[0]) <= 53.0075 * NS]
    (tmp_path / "early_end.dat").write_text("".join(kept))
    t, columns = read_wrdata(tmp_path / "early_end.dat")
    assert rising(t, columns, "v(ref)")[-1] == pytest.approx(53 * NS, abs=1e-3 * PS)
    status = main(["lock", str(tmp_path / "early_end.dat"), "--reference", "ref", "--stop", "div", "--period", "4e-9"])
    assert status == 0
    assert capsys.readouterr().out.splitlines()[0] == "lock_spread_ps = 9.0000"


@pytest.mark.parametrize(
    "name, options",
    [
        ("truncated.dat", ["--t-end", "56e-9"]),
        ("cut_row.dat", []),
        ("nan_field.dat", []),
        ("lock_settle.dat", ["--stop", "missing"]),
        ("lock_settle.dat", ["--settle-band", "1e-12"]),
    ],
)
def test_command_fails_with_one_line(cases, capsys, name, options):
    arguments = ["lock", str(cases / name), "--reference", "ref", "--stop", "div", "--period", "4e-9"] + options
    status = main(arguments)
    captured = capsys.readouterr()
    assert status == 1
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("edges: ")
    assert not voiding_lines(captured.out + captured.err)


def test_command_usage_error_is_not_a_voiding_line(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["lock", "file.dat", "--period", "4e-9"])
    assert stop.value.code == 2
    err = capsys.readouterr().err
    assert err.splitlines()[-1].startswith("edges: ")
    assert not voiding_lines(err)


def test_script_entry_point(cases):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "edges.py"), "lock", str(cases / "truncated.dat"),
         "--reference", "ref", "--stop", "div", "--period", "4e-9", "--t-end", "56e-9"],
        capture_output=True, text=True, check=False,
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("edges: ")


# generated inputs

def test_case_files_match_generator(cases, tmp_path):
    spec = importlib.util.spec_from_file_location("make_edge_cases", ROOT / "tests" / "cases" / "make_edge_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    generator.main(tmp_path)
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made == sorted(path.name for path in cases.iterdir())
    for name in made:
        text = (cases / name).read_text()
        assert text.startswith("# generated by tests/cases/make_edge_cases.py\n")
        assert text == (tmp_path / name).read_text()
