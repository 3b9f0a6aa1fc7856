from pathlib import Path

import pytest

from benches import sim

HEADER = """* tt temp=-40 sample 3
.lib /kit/cornerMOShv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.option seed=3 method=gear reltol=1e-4 rshunt=1e12
.temp -40
.param vdd=3.3
.param vddd=1.2
.param iph=1e-05
.param zcode=7
.include "/kit/stdcell.spice"
"""


def corner(tmp_path, temp="-40"):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text("* The cells of bench trim\n.subckt otra p n\n.ends\n")
    return sim.Corner({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                       "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": temp,
                       "SIGNOFF_VDDD": "1.2"})


def test_header_drops_the_run_lines(tmp_path):
    text = sim.header(corner(tmp_path))
    assert "iph" not in text and "zcode" not in text and "sample 3" not in text
    assert text.count(".temp") == 1 and ".temp -40" in text
    assert "mos_tt_mismatch" in text and "seed=3" in text


def test_header_takes_the_deck_temperature_and_supplies(tmp_path):
    text = sim.header(corner(tmp_path), temp=27, supplies={"vdd": 3.6})
    assert ".temp 27" in text and ".temp -40" not in text
    assert ".param vdd=3.6" in text and ".param vddd=1.2" in text


def test_nominal_header_has_no_mismatch(tmp_path):
    text = sim.header(corner(tmp_path), nominal=True)
    assert "mismatch" not in text and "seed" not in text
    assert "mos_tt\n" in text and "method=gear" in text


def test_runs_at_other_temperatures_build_the_same_deck(tmp_path):
    cold = sim.deck(corner(tmp_path, "-40"), "vx x 0 1", temp=27)
    (tmp_path / "run").mkdir(exist_ok=True)
    hot = sim.deck(corner(tmp_path, "125"), "vx x 0 1", temp=27)
    assert cold == hot


def test_levels_come_only_with_a_transient_from_them(tmp_path):
    assert ".ic v(xb.xdut.vb)" not in sim.deck(corner(tmp_path), "vx x 0 1")
    assert ".ic v(xb.xdut.vb)" in sim.deck(corner(tmp_path), "vx x 0 1", levels=True)


def state(path, rows):
    path.write_text("\n".join(" ".join(str(field) for field in row) for row in rows) + "\n")
    return path


def test_nodesets_take_the_last_row(tmp_path):
    path = state(tmp_path / "state.txt", [["time", "xb.xdut.vb", "out", "vdd#branch"],
                                          [1e-6, 2.5, 1.2, -1e-3], [2e-6, 2.6, 1.4, -1e-3]])
    lines = sim.nodesets_of(path).splitlines()
    assert lines == [".nodeset v(xb.xdut.vb)=2.6", ".nodeset v(out)=1.4"]


@pytest.mark.parametrize("rows", [[["time", "xb.xdut.vb"]],
                                  [["time", "xb.xdut.vb"], [1e-6]],
                                  [["time", "xb.xdut.vb"], [1e-6, "n/a"]],
                                  [["time", "out"], [1e-6, 1.4]]])
def test_a_short_garbled_or_incomplete_state_fails(tmp_path, rows):
    with pytest.raises(sim.SimError):
        sim.nodesets_of(state(tmp_path / "state.txt", rows))


def test_a_missing_state_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.nodesets_of(tmp_path / "state.txt")


def test_steps_hold_each_value_until_the_next_time():
    assert sim._steps([(0.0, 0), (2e-5, 1), (3e-5, 0)]) == "pwl(0 0 2e-05 0 2.0001e-05 1 3e-05 1 3.0001e-05 0)"


def test_a_schedule_steps_the_lines_and_the_light(tmp_path):
    low = {line: 0 for line in sim.CONTROL_LINES}
    high = dict(low, tap=1)
    body = sim.receiver({}, "tran 1n 2n", schedule=[(0.0, low, 0.0), (2e-5, high, 1e-5)])
    assert "vlight light 0 dc 0 pwl(0 0 2e-05 0 2.0001e-05 1e-05)" in body
    assert "vline_tap level_tap 0 dc 0 pwl(0 0 2e-05 0 2.0001e-05 1)" in body
    assert "vline_t0 level_t0 0 dc 0 pwl(0 0 2e-05 0 2.0001e-05 0)" in body
    assert body.index("xb in out") < body.index("xline_t0")


def test_a_code_change_holds_longer_than_a_light_step(tmp_path, monkeypatch):
    seen = {}
    levels = {line: 0 for line in sim.CONTROL_LINES}
    monkeypatch.setattr(sim, "decode", lambda corner, states, name: [levels for _ in states])

    def fake(corner, name, text, wanted):
        seen["text"] = text
        return {key: 1.0 for key in wanted}

    monkeypatch.setattr(sim, "run", fake)
    states = [{"trim": 8, "test": 1, "zcode": 1}, {"trim": 8, "test": 1}, {"trim": 24, "test": 1, "zcode": 1},
              {"trim": 24, "test": 1}]
    values = sim.step_points(corner(tmp_path), states, ("atb",))
    assert sorted(values) == ["atb_0", "atb_1", "atb_2", "atb_3"]
    ends = [sim.SETTLE, sim.SETTLE + sim.HOLD, sim.SETTLE + sim.HOLD + sim.CODE_HOLD,
            sim.SETTLE + 2 * sim.HOLD + sim.CODE_HOLD]
    for index, end in enumerate(ends):
        assert f"meas tran atb_{index} avg v(atb) from={end - sim.READ:.9g} to={end:.9g}" in seen["text"]
    assert f"tran 10n {ends[-1]:.9g} 0" in seen["text"] and " uic" not in seen["text"]


def test_a_state_row_can_be_chosen(tmp_path):
    path = state(tmp_path / "state.txt", [["time", "xb.xdut.vb"], [1.19e-5, 2.5], [2e-5, 2.6]])
    assert sim.state_of(path, row=1) == {"xb.xdut.vb": 2.5}
    assert sim.state_of(path) == {"xb.xdut.vb": 2.6}


@pytest.mark.parametrize("node", ["atb", "xb.xdut.xls_t0.n1", "xb.xdut.t4b", "xb.xdut.ten", "xb.xdut.c_t4n", "tap",
                                  "xb.xdut.xtune.xtrim.l1_0", "xb.xdut.xpd.xzero.b1", "xb.xdut.xinj.s", "xctl.x"])
def test_nodes_set_by_the_lines_are_left_free(node):
    assert sim.CONTROLLED.match(node)


@pytest.mark.parametrize("node", ["xb.xdut.vb", "xb.xdut.vo1", "out", "in", "xb.xdut.xtune.tap", "xb.xdut.xtia.xamp.g1"])
def test_analog_nodes_keep_their_nodeset_from_the_base(node):
    assert not sim.CONTROLLED.match(node)


def test_an_operating_point_is_sought_again_from_the_base(tmp_path, monkeypatch):
    levels = {line: 0 for line in sim.CONTROL_LINES}
    monkeypatch.setattr(sim, "decode", lambda corner, states, name="decode": [levels for _ in states])
    monkeypatch.setattr(sim, "settle", lambda *args, **kwargs: {"xb.xdut.vb": 2.6, "atb": 1.0})
    monkeypatch.setattr(sim, "base_state", lambda corner: {"xb.xdut.vb": 2.5, "atb": 0.0})
    starts = []

    def attempt(state):
        starts.append(state.nodesets)
        if len(starts) == 1:
            raise sim.SimError("an operating point failed")
        return {"x": 1.0}

    assert sim.settled(corner(tmp_path), {"trim": 16, "zcode": 7}, attempt) == {"x": 1.0}
    assert starts == [".nodeset v(xb.xdut.vb)=2.6\n.nodeset v(atb)=1", ".nodeset v(xb.xdut.vb)=2.5"]


def test_a_second_failure_stops_the_run(tmp_path, monkeypatch):
    levels = {line: 0 for line in sim.CONTROL_LINES}
    monkeypatch.setattr(sim, "decode", lambda corner, states, name="decode": [levels for _ in states])
    monkeypatch.setattr(sim, "settle", lambda *args, **kwargs: {"xb.xdut.vb": 2.6})
    monkeypatch.setattr(sim, "base_state", lambda corner: {"xb.xdut.vb": 2.5})

    def attempt(state):
        raise sim.SimError("an operating point failed")

    with pytest.raises(sim.SimError):
        sim.settled(corner(tmp_path), {"trim": 16, "zcode": 7}, attempt)
