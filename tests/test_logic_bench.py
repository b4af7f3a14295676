from pathlib import Path

import pytest

from logic import BenchError, bench_results, reset_results

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


def test_passing_bench():
    failures, cases, verdicts = bench_results(read("bench_pass.log"))
    assert (failures, cases) == (0, 9)
    assert [name for name, _, _ in verdicts][:3] == ["cold_start_16", "cold_start_12", "ratio_change"]
    assert all(passed for _, passed, _ in verdicts)


def test_failing_case_is_counted_and_named():
    failures, cases, verdicts = bench_results(read("bench_fail.log"))
    assert (failures, cases) == (2, 9)
    failed = [(name, count) for name, passed, count in verdicts if not passed]
    assert failed == [("band_hop", 2)]


@pytest.mark.parametrize("name", [
    "bench_wrong_sum.log",
    "bench_verdict_mismatch.log",
    "bench_no_cases.log",
    "bench_garbled.log",
    "bench_twice.log",
    "bench_truncated.log",
    "bench_lost_case.log",
])
def test_bad_bench_log_fails(name):
    with pytest.raises(BenchError):
        bench_results(read(name))


def test_reset_figure():
    assert reset_results(read("reset_pass.log")) == 0
    assert reset_results(read("reset_unknown.log")) == 67


def test_reset_without_figure_fails():
    with pytest.raises(BenchError):
        reset_results(read("reset_empty.log"))
    with pytest.raises(BenchError):
        reset_results(read("reset_pass.log").replace("unknown_outputs = 0", "unknown_outputs = x"))


def test_missing_tool_fails(tmp_path):
    from logic import run

    with pytest.raises(BenchError):
        run(["no-such-simulator"], tmp_path, "missing.log")


def test_failing_tool_fails(tmp_path):
    from logic import run

    with pytest.raises(BenchError):
        run(["false"], tmp_path, "false.log")
