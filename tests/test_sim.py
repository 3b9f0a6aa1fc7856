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
    assert "The cells of bench" not in cold


@pytest.mark.parametrize("node", ["atb", "xb.xdut.xls_t0.n1", "xb.xdut.t4b", "xb.xdut.ten", "xb.xdut.c_t4n",
                                  "xb.xdut.xtune.xref.a3", "xb.xdut.xpd.xzero.b1", "xb.xdut.xinj.s"])
def test_nodes_set_by_the_lines_get_no_nodeset(node):
    assert sim.CONTROLLED.match(node)


@pytest.mark.parametrize("node", ["xb.xdut.vb", "xb.xdut.va", "xb.xdut.vo1", "out", "in", "xb.xdut.xtune.tap",
                                  "xb.xdut.xinj.vcn", "xb.xdut.xtia.xamp.g1"])
def test_analog_nodes_keep_their_nodeset(node):
    assert not sim.CONTROLLED.match(node)


def test_a_shared_deck_runs_once(tmp_path, monkeypatch):
    calls = []

    def fake(folder, name, text):
        calls.append(folder)
        (folder / f"{name}.log").write_text("x = 1.5\n")
        return "x = 1.5\n"

    monkeypatch.setattr(sim, "SHARED", tmp_path / "shared")
    monkeypatch.setattr(sim, "_ngspice", fake)
    first = sim.shared_run(corner(tmp_path), "readings", "deck text", ("x",))
    second = sim.shared_run(corner(tmp_path), "readings", "deck text", ("x",))
    other = sim.shared_run(corner(tmp_path), "readings", "other deck", ("x",))
    assert first == second == other == {"x": 1.5}
    assert len(calls) == 2
    assert Path(tmp_path / "run" / "readings.where").read_text().strip() == str(calls[1])


def test_a_failed_shared_deck_is_not_kept(tmp_path, monkeypatch):
    def broken(folder, name, text):
        raise sim.SimError("ngspice failed")

    monkeypatch.setattr(sim, "SHARED", tmp_path / "shared")
    monkeypatch.setattr(sim, "_ngspice", broken)
    with pytest.raises(sim.SimError):
        sim.shared_run(corner(tmp_path), "settle", "deck text", ("x",))
    assert not any((tmp_path / "shared").glob("*/done"))


def test_a_sample_is_repeated_from_its_own_power_up(tmp_path, monkeypatch):
    seeds = []
    monkeypatch.setattr(sim, "power_up", lambda corner, temp=None, supplies=None, nominal=True:
                        "nominal" if nominal else "own")

    def attempt(nodesets):
        seeds.append(nodesets)
        if nodesets == "nominal":
            raise sim.SimError("an operating point failed")
        return {"x": 2.0}

    assert sim.seeded(corner(tmp_path), attempt) == {"x": 2.0}
    assert seeds == ["nominal", "own"]


def test_a_run_without_mismatch_is_not_repeated(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".lib /kit/cornerMOShv.lib mos_tt\n.temp 27\n")
    plain = sim.Corner({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "h"),
                        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_VDDD": "1.2"})
    seeds = []
    monkeypatch.setattr(sim, "power_up", lambda corner, temp=None, supplies=None, nominal=True: "nominal")

    def attempt(nodesets):
        seeds.append(nodesets)
        raise sim.SimError("an operating point failed")

    with pytest.raises(sim.SimError):
        sim.seeded(plain, attempt)
    assert seeds == ["nominal"]
