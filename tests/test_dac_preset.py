import json

import numpy as np
import pytest

import dac_presets
import deck
from deck import BenchError

HEADER = "* tt\n.include /opt/pdk/asap7/models/ngspice/7nm_{process}.pm\n.option seed=1\n.temp {temperature}\n"


def decay(t, final, start, tau=70e-9):
    return final + (start - final) * np.exp(-t / tau)


def waves(t_end, finals, start=0.27):
    t = np.linspace(0.0, t_end, 20001)
    return t, {f"v(xdac.{node})": decay(t, value, start) for node, value in finals.items()}


def test_presets_are_the_end_levels_of_the_run():
    finals = {"hold": 0.2836, "smooth": 0.2834, "tune": 0.2835}
    t, columns = waves(320e-9, finals, start=0.2837)
    presets, drift = deck.settled_presets(t, columns, 320e-9)
    for node, value in finals.items():
        assert presets[node] == pytest.approx(value, abs=5e-6)
    assert drift < 0 and abs(drift) < deck.DAC_SETTLED_V


def test_a_run_still_moving_reports_its_drift():
    t, columns = waves(320e-9, {"hold": 0.281, "smooth": 0.279, "tune": 0.2835}, start=0.27)
    presets, drift = deck.settled_presets(t, columns, 320e-9)
    assert drift > deck.DAC_SETTLED_V
    assert presets["tune"] < 0.2835


def test_presets_of_a_settled_run_do_not_move():
    t, columns = waves(200e-9, {"hold": 0.25, "smooth": 0.25, "tune": 0.25}, start=0.25)
    presets, drift = deck.settled_presets(t, columns, 200e-9)
    assert presets["tune"] == pytest.approx(0.25) and drift == pytest.approx(0.0, abs=1e-9)


def test_presets_need_every_slow_node():
    t, columns = waves(320e-9, {"hold": 0.28, "tune": 0.28})
    with pytest.raises(BenchError, match="smooth"):
        deck.settled_presets(t, columns, 320e-9)


def test_presets_need_a_run_of_several_cycles():
    t, columns = waves(20e-9, {"hold": 0.28, "smooth": 0.28, "tune": 0.28})
    with pytest.raises(BenchError, match="cycles"):
        deck.settled_presets(t, columns, 20e-9)


@pytest.mark.parametrize("process, temperature, guess", [("TT", 25, 0.2769), ("SS", -40, 0.315), ("FF", 125, 0.212)])
def test_guess_follows_process_and_temperature(process, temperature, guess):
    assert deck.dac_guess(HEADER.format(process=process, temperature=temperature)) == pytest.approx(guess)


def test_guess_interpolates_between_temperatures():
    middle = deck.dac_guess(HEADER.format(process="TT", temperature=75))
    assert 0.255 < middle < 0.2769


def test_guess_needs_process_and_temperature():
    with pytest.raises(BenchError):
        deck.dac_guess("* tt\n.temp 25\n")
    with pytest.raises(BenchError):
        deck.dac_guess("* tt\n.include 7nm_TT.pm\n")


def test_conditions_name_each_node_under_the_path():
    lines = deck.dac_conditions({"tune": 0.28, "hold": 0.2812345}, "xcore.xdco.xdac.").splitlines()
    assert lines[0] == ".ic v(xcore.xdco.xdac.hold)=0.281234 v(xcore.xdco.xdac.tune)=0.280000"


def test_presets_are_held_through_the_power_up_by_switches_that_open_before_a_clock_edge():
    text = deck.dac_conditions({"tune": 0.28, "hold": 0.2812345}, "xcore.xdco.xdac.")
    assert "vpreset_xcore_xdco_xdac_tune preset_xcore_xdco_xdac_tune 0 0.280000" in text
    assert ("spreset_xcore_xdco_xdac_hold xcore.xdco.xdac.hold preset_xcore_xdco_xdac_hold "
            "preset_xcore_xdco_xdac_gate 0 preset_xcore_xdco_xdac_switch") in text
    release = deck.DAC_RELEASE
    assert f"pwl(0 1 {release:.4e} 1" in text
    assert (release - deck.DAC_CLOCK_DELAY) % deck.DAC_CLOCK_PERIOD == pytest.approx(deck.DAC_CLOCK_PERIOD - 0.1e-9)


def test_reference_placeholders_are_filled_and_required():
    text = "title\n* @dac_clock\n* @dac_presets\n"
    filled = deck.with_dac_reference(text, {"tune": 0.3}, "test.sp")
    assert "xdac_clock dac_clock_pin dac_ref supply 0 ref_buffer" in filled
    assert ".ic v(xdco.xdac.tune)=0.300000" in filled
    assert "spreset_xdco_xdac_tune xdco.xdac.tune" in filled
    with pytest.raises(BenchError, match="no match"):
        deck.with_dac_reference("title\n* @dac_clock\n", {"tune": 0.3}, "test.sp")


CORNER_HEADER = ("* tt\n.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.option seed=1 method=trap\n"
                 ".temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")


def test_condition_names_process_temperature_supply_and_passives():
    assert deck.dac_condition(CORNER_HEADER) == "TT 25C 0.7000V r1 c1"
    assert deck.dac_condition(CORNER_HEADER, 1.01) == "TT 25C 0.7070V r1 c1"


def test_condition_follows_an_included_header(tmp_path):
    inner = tmp_path / "header.spice"
    inner.write_text(CORNER_HEADER.replace("TT", "SS").replace("25", "125"))
    assert deck.dac_condition(f".include {inner}\n") == "SS 125C 0.7000V r1 c1"


def test_condition_needs_every_parameter():
    with pytest.raises(BenchError, match="cscale"):
        deck.dac_condition(CORNER_HEADER.replace(".param cscale=1.0\n", ""))


def test_table_made_for_other_cells_stops_the_bench(tmp_path):
    table = tmp_path / "presets.json"
    table.write_text('{"fingerprint": "0", "presets": {}}')
    with pytest.raises(BenchError, match="other reference cells"):
        deck.dac_table_presets(CORNER_HEADER, table=table)


def test_table_without_the_condition_stops_the_bench(tmp_path):
    table = tmp_path / "presets.json"
    table.write_text('{"fingerprint": "%s", "presets": {}}' % deck.dac_fingerprint())
    with pytest.raises(BenchError, match="no presets at TT 25C"):
        deck.dac_table_presets(CORNER_HEADER, table=table)


def test_fingerprint_leaves_out_the_binary_units(tmp_path, monkeypatch):
    text = (deck.ROOT / "analog" / "fine_dac.sp").read_text()
    assert deck.DAC_UNITS_LINE in text
    copy = tmp_path / "analog"
    copy.mkdir()
    for name in deck.DAC_SOURCES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((deck.ROOT / name).read_text())
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    before = deck.dac_fingerprint()
    (copy / "fine_dac.sp").write_text(text.replace("Nsource5 s5 source_gate vss vss nmos_rvt l=20n nfin=32", "Nsource5 s5 source_gate vss vss nmos_rvt l=20n nfin=16"))
    assert deck.dac_fingerprint() == before
    (copy / "fine_dac.sp").write_text(text.replace("Chold hold vss {2p*cscale}", "Chold hold vss {1p*cscale}"))
    assert deck.dac_fingerprint() != before


def test_committed_table_holds_every_corner_at_its_supply_steps():
    for corner, vdd, scale in (("TT 25", 0.7, 1.0), ("SS 125", 0.665, 1.2), ("FF -40", 0.735, 0.8)):
        process, temperature = corner.split()
        header = CORNER_HEADER.replace("TT", process).replace(".temp 25", f".temp {temperature}")
        header = header.replace("vdd=0.7", f"vdd={vdd}").replace("scale=1.0", f"scale={scale}")
        for push in (1.0, 1.01, 0.99):
            presets = deck.dac_table_presets(header, push)
            assert set(presets) == {"hold", "smooth", "tune"}


def test_fingerprint_ignores_comments(tmp_path, monkeypatch):
    for name in deck.DAC_SOURCES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((deck.ROOT / name).read_text())
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    before = deck.dac_fingerprint()
    path = tmp_path / "analog" / "fine_dac.sp"
    path.write_text(path.read_text().replace("* reference\n", "* reference, reworded\n\n"))
    assert deck.dac_fingerprint() == before


def test_committed_table_holds_every_corner_at_the_ends_of_the_drift():
    for process, vdd, scale, own in (("TT", 0.7, 1.0, 25), ("SS", 0.665, 1.2, 125), ("FF", 0.735, 0.8, -40)):
        for temperature in (-40, 125):
            if temperature == own:
                continue
            header = CORNER_HEADER.replace("TT", process).replace(".temp 25", f".temp {temperature}")
            header = header.replace("vdd=0.7", f"vdd={vdd}").replace("scale=1.0", f"scale={scale}")
            assert set(deck.dac_table_presets(header)) == {"hold", "smooth", "tune"}


def test_drift_conditions_are_the_corners_at_their_other_ends():
    keys = sorted(deck.dac_condition(header, push) for _, header, _, push in dac_presets.drift_conditions())
    assert keys == ["FF 125C 0.7350V r0.8 c0.8", "SS -40C 0.6650V r1.2 c1.2",
                    "TT -40C 0.7000V r1 c1", "TT 125C 0.7000V r1 c1"]


def test_every_condition_is_run_once():
    conditions = dac_presets.all_conditions()
    groups = dac_presets.corner_conditions() + dac_presets.crossing_conditions() + dac_presets.drift_conditions()
    assert set(conditions) == {deck.dac_condition(header, push) for _, header, _, push in groups}
    assert len({name for name, *_ in conditions.values()}) == len(conditions)


def fake_settle(ran):
    def settle(condition, cells):
        _, header, _, push = condition
        key = deck.dac_condition(header, push)
        ran.append(key)
        return key, {"hold": 0.25, "smooth": 0.25, "tune": 0.25}, 1e-6, 1.0
    return settle


@pytest.fixture
def generator(tmp_path, monkeypatch):
    committed = json.loads(deck.DAC_TABLE.read_text())
    table = tmp_path / "presets.json"
    monkeypatch.setattr(deck, "DAC_TABLE", table)
    monkeypatch.setattr(dac_presets, "RUNS", tmp_path / "runs")
    ran = []
    monkeypatch.setattr(dac_presets, "settle", fake_settle(ran))
    return committed, table, ran


def test_missing_runs_only_the_conditions_the_table_lacks(generator):
    committed, table, ran = generator
    dropped = ["TT -40C 0.7000V r1 c1", "SS 125C 0.6650V r0.8 c0.8"]
    partial = json.loads(json.dumps(committed))
    for key in dropped:
        del partial["presets"][key]
    table.write_text(json.dumps(partial))
    dac_presets.main(["--missing"])
    assert sorted(ran) == sorted(dropped)
    written = json.loads(table.read_text())
    assert written["fingerprint"] == committed["fingerprint"]
    assert set(written["presets"]) == set(dac_presets.all_conditions())
    for key, values in written["presets"].items():
        expected = {"hold": 0.25, "smooth": 0.25, "tune": 0.25} if key in dropped else committed["presets"][key]
        assert values == expected
        assert written["tune_drift_mv"][key] == (0.001 if key in dropped else committed["tune_drift_mv"][key])


def test_missing_runs_everything_for_a_table_of_other_cells(generator):
    committed, table, ran = generator
    table.write_text(json.dumps(dict(committed, fingerprint="0")))
    dac_presets.main(["--missing"])
    assert sorted(ran) == sorted(dac_presets.all_conditions())
    assert json.loads(table.read_text())["fingerprint"] == deck.dac_fingerprint()


def test_a_full_run_ignores_the_committed_table(generator):
    committed, table, ran = generator
    table.write_text(json.dumps(committed))
    dac_presets.main([])
    assert sorted(ran) == sorted(dac_presets.all_conditions())
