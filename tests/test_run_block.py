import subprocess

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "blocks"


def run_block(name):
    return subprocess.run([str(ROOT / "benches" / "run_block.sh"), str(CASES / f"{name}.sp"), "tt"],
                          capture_output=True, text=True)


def test_measure_named_error_passes():
    result = run_block("measure_named_error")
    assert result.returncode == 0, result.stderr
    assert "error_delay" in result.stdout


def test_real_error_fails():
    result = run_block("undefined_node_vector")
    assert result.returncode != 0
    assert "failed at tt" in result.stderr
