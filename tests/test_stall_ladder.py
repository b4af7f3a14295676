import pytest

import deck
from deck import BenchError, Corner


def corner_in(folder):
    return Corner(name="tt", vdd=0.7, header=folder / "h", netlist=folder / "n", folder=folder)


def fake_ngspice(stall_at):
    """ngspice stand-in that stalls at the listed maximum steps and records each deck's step."""
    seen = []

    def run(name, folder, out):
        text = (folder / name).read_text()
        step = text.split(".tran")[1].split()[3]
        seen.append(step)
        out.write("doAnalyses: TRAN:  Timestep too small\n" if step in stall_at else "ok\n")
        return 0, 0.0

    return run, seen


DECK = "title\n.tran 1p 1e-09 0 5p uic\n.end\n"


def test_default_ladder_keeps_the_deck_step(tmp_path, monkeypatch):
    run, seen = fake_ngspice(stall_at=set())
    monkeypatch.setattr(deck, "ngspice", run)
    corner = corner_in(tmp_path)
    corner.run("a", DECK, 1e-9)
    assert seen == ["5p"] and corner.stalls == 0
    assert (tmp_path / "a.sp").read_text() == DECK


def test_ladder_steps_down_on_stalls(tmp_path, monkeypatch):
    run, seen = fake_ngspice(stall_at={"5p", "3p"})
    monkeypatch.setattr(deck, "ngspice", run)
    corner = corner_in(tmp_path)
    corner.run("a", DECK, 1e-9)
    assert seen == ["5p", "3p", "2p"] and corner.stalls == 2


def test_first_step_starts_lower(tmp_path, monkeypatch):
    run, seen = fake_ngspice(stall_at={"5p"})
    monkeypatch.setattr(deck, "ngspice", run)
    corner = corner_in(tmp_path)
    corner.run("a", DECK, 1e-9, first_step="3p")
    assert seen == ["3p"] and corner.stalls == 0
    assert ".tran 1p 1e-09 0 3p uic" in (tmp_path / "a.sp").read_text()


def test_stall_at_the_last_step_fails_from_any_start(tmp_path, monkeypatch):
    for first, expected in (("5p", ["5p", "3p", "2p", "1.5p"]), ("2p", ["2p", "1.5p"]), ("1.5p", ["1.5p"])):
        run, seen = fake_ngspice(stall_at={"5p", "3p", "2p", "1.5p"})
        monkeypatch.setattr(deck, "ngspice", run)
        with pytest.raises(BenchError):
            corner_in(tmp_path).run("a", DECK, 1e-9, first_step=first)
        assert seen == expected


def test_unknown_first_step_fails(tmp_path):
    with pytest.raises(ValueError):
        corner_in(tmp_path).run("a", DECK, 1e-9, first_step="4p")


def test_step_below_the_ladder_runs_alone(tmp_path, monkeypatch):
    run, seen = fake_ngspice(stall_at=set())
    monkeypatch.setattr(deck, "ngspice", run)
    corner_in(tmp_path).run("a", DECK, 1e-9, first_step="1p")
    assert seen == ["1p"]


def test_stall_below_the_ladder_fails_without_a_coarser_rerun(tmp_path, monkeypatch):
    run, seen = fake_ngspice(stall_at={"1p"})
    monkeypatch.setattr(deck, "ngspice", run)
    with pytest.raises(BenchError):
        corner_in(tmp_path).run("a", DECK, 1e-9, first_step="1p")
    assert seen == ["1p"]


def test_replaced_fails_on_a_missing_pattern():
    assert deck.replaced("a b", [(r"a", "c")], "deck") == "c b"
    with pytest.raises(BenchError):
        deck.replaced("a b", [(r"x", "c")], "deck")
