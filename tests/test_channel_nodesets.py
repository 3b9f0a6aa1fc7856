import pytest

from benches import sim

NETLIST = """.subckt mos_pair x ya yb va vb vss
X0 ya va x vss sg13_hv_nmos w=6u l=30u
X1 x vb yb vss sg13_hv_nmos w=6u l=30u
.ends
"""


def levels(**extra):
    values = {"in": 1.4, "xb.xdut.vo1": 0.4, "out": 0.6, "xb.xdut.xtia.n": 1.41, "xb.xdut.xpd.p": 1.42,
              "xb.xdut.xpd.n": 1.43, "xb.xdut.xtune.rout": 0.5, "xb.xdut.xtune.rn": 1.39, "xb.xdut.xtune.rp": 1.38}
    values.update(extra)
    return values


def nodesets(text):
    return {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in text.splitlines()}


def test_inner_nodes_lie_evenly_between_each_device_ends():
    found = nodesets(sim.channel_nodesets(NETLIST, levels()))
    # the first otra's feedback pair runs from vo1 (x) to its n input (ya) and to in (yb)
    assert found["xb.xdut.xtia.xfb.X0_c1"] == pytest.approx(1.41 + (0.4 - 1.41) / 8)
    assert found["xb.xdut.xtia.xfb.X1_c4"] == pytest.approx(0.4 + (1.4 - 0.4) / 2)
    assert found["xb.xdut.xtune.xpair.X0_c7"] == pytest.approx(1.39 + (0.5 - 1.39) * 7 / 8)
    assert len(found) == 4 * 2 * 7


def test_a_missing_end_fails():
    values = levels()
    del values["xb.xdut.xpd.p"]
    with pytest.raises(sim.SimError):
        sim.channel_nodesets(NETLIST, values)
