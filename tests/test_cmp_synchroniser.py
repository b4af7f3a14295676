import shutil
import subprocess
from pathlib import Path

import pytest

from cmp_synchroniser import NetlistError, check, read_module, rtl_sources, synthesise

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "synchroniser"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return synthesise(rtl_sources(), tmp_path_factory.mktemp("rtl") / "hanvern_logic.json")


def patched_tree(folder, patch):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(patch)], check=True)
    return sorted((folder / "rtl").glob("*.sv"))


# the logic as built

def test_every_cmp_bit_passes_two_flops(netlist):
    assert check(read_module(netlist)) == []


def test_first_flops_are_the_vernier_synchroniser(netlist):
    module = read_module(netlist)
    for index, bit in enumerate(module["ports"]["cmp"]["bits"]):
        cells = [cell for cell in module["cells"].values()
                 if bit in cell["connections"].get("D", [])]
        assert len(cells) == 1
        (output,) = cells[0]["connections"]["Q"]
        assert output in module["netnames"]["calibrated.trims.cmp_meta"]["bits"]
        assert cells[0]["connections"]["C"] == module["ports"]["ref_clk"]["bits"]


# a bit that also reaches a register must fail

def test_score_reading_cmp0_is_rejected(tmp_path):
    sources = patched_tree(tmp_path, CASES / "score_reads_cmp0.patch")
    faults = check(read_module(synthesise(sources, tmp_path / "hanvern_logic.json")))
    assert len(faults) == 1
    assert faults[0].startswith("cmp[0] drives ")
    assert "cmp_meta[0]" in faults[0]


def test_single_flop_is_rejected(tmp_path):
    module = read_module(synthesise([CASES / "single_flop.sv"], tmp_path / "single_flop.json", "single_flop"),
                         "single_flop")
    faults = check(module)
    assert [fault.split(" ")[0] for fault in faults] == ["cmp[0]", "cmp[1]", "cmp[2]", "cmp[3]"]
    assert all(" first flop drives " in fault for fault in faults)


def test_wrong_clock_is_rejected(netlist):
    module = read_module(netlist)
    module["ports"]["ref_clk"] = module["ports"]["sd_clk"]
    faults = check(module)
    assert len(faults) == 4
    assert all(fault.endswith("not on ref_clk") for fault in faults)


# netlists that cannot be judged

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        read_module(tmp_path / "absent.json")


def test_garbled_netlist_fails(netlist, tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(netlist.read_text()[:5000])
    with pytest.raises(NetlistError):
        read_module(garbled)


def test_other_top_fails(netlist):
    with pytest.raises(NetlistError):
        read_module(netlist, "vernier")


def test_netlist_without_cmp_fails(netlist):
    module = read_module(netlist)
    del module["ports"]["cmp"]
    with pytest.raises(NetlistError):
        check(module)


def test_narrow_cmp_fails(netlist):
    module = read_module(netlist)
    module["ports"]["cmp"]["bits"] = module["ports"]["cmp"]["bits"][:3]
    with pytest.raises(NetlistError):
        check(module)


def test_cells_without_connections_fail(netlist):
    module = read_module(netlist)
    for cell in module["cells"].values():
        del cell["connections"]
    with pytest.raises(NetlistError):
        check(module)


def test_failed_synthesis_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module hanvern_logic (input logic cmp;\n")
    with pytest.raises(NetlistError):
        synthesise([broken], tmp_path / "broken.json")
