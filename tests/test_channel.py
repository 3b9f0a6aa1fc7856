import re

import pytest

from benches import sim
from benches.sim import SimError

PAIR = """* cells
.subckt other a b
r1 a b 1k
.ends other
.subckt mos_pair x ya yb va vb vss
xma x va ya vss sg13_hv_nmos w=10u l=40u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ note
xmb x vb yb vss sg13_hv_nmos w=10u l=40u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends mos_pair
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_each_device_becomes_eight_segments_of_the_same_channel():
    text = sim.channel_pair(PAIR)
    assert text.splitlines()[0] == ".subckt mos_pair_channel x ya yb va vb vss"
    rows = devices(text)
    assert len(rows) == 16
    lengths = [float(re.search(r"\bl=([0-9.]+)u", " ".join(row)).group(1)) for row in rows]
    assert sum(lengths[:8]) == pytest.approx(40.0)
    assert sum(lengths[8:]) == pytest.approx(40.0)


def test_segments_run_from_x_to_the_right_end():
    rows = devices(sim.channel_pair(PAIR))
    ma = rows[:8]
    assert ma[0][1] == "x" and ma[-1][3] == "ya"
    assert all(row[2] == "va" for row in ma)
    assert all(ma[index][3] == ma[index + 1][1] for index in range(7))
    assert rows[8][1] == "x" and rows[15][3] == "yb" and rows[15][2] == "vb"


def test_only_the_outer_ends_keep_their_junctions():
    rows = [" ".join(row) for row in devices(sim.channel_pair(PAIR))[:8]]
    assert "ad=3.4p" in rows[0] and "as=1e-30" in rows[0]
    assert "as=3.4p" in rows[7] and "ad=1e-30" in rows[7]
    assert all("as=1e-30" in row and "ad=1e-30" in row for row in rows[1:7])


def test_parents_switch_to_the_segmented_pair():
    parent = ".subckt tia in vo1 va vb ib vdd vss\nxamp in n vo1 ib vdd vss otra\nxfb vo1 n in va vb vss mos_pair\n.ends\n"
    text = sim.channelled(parent)
    assert "xfb vo1 n in va vb vss mos_pair_channel" in text
    assert "otra" in text


def test_missing_pair_is_refused():
    with pytest.raises(SimError, match="no subcircuit mos_pair"):
        sim.channel_pair(".subckt other a b\n.ends other\n")


def test_a_pair_of_three_devices_is_refused():
    text = PAIR.replace("xmb x vb", "xmc x vb yb vss sg13_hv_nmos w=10u l=40u\nxmb x vb")
    with pytest.raises(SimError, match="3 devices, 1 on va and 2 on vb"):
        sim.channel_pair(text)


def test_a_drawn_pair_keeps_its_parts_and_wiring():
    drawn = """.subckt mos_pair x ya yb va vb vss
X0 ya va x vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=40u pre_layout=0
X1 x va ya vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=40u pre_layout=0
X2 yb vb x vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=40u pre_layout=0
X3 x vb yb vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=40u pre_layout=0
Cw0 va vb 3.57519e-15
Cw1 va vss 5.59155e-14
.ends mos_pair
"""
    text = sim.channel_pair(drawn)
    rows = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(rows) == 32
    assert rows[0][1] == "ya" and rows[7][3] == "x" and rows[8][1] == "x" and rows[15][3] == "ya"
    assert "Cw0 va vb 3.57519e-15" in text.splitlines()
    assert "Cw1 va vss 5.59155e-14" in text.splitlines()


def test_a_garbled_device_is_refused():
    text = PAIR.replace("xmb x vb yb vss sg13_hv_nmos w=10u l=40u", "xmb x vb yb vss sg13_hv_nmos w=10u")
    with pytest.raises(SimError, match="not a device with a length"):
        sim.channel_pair(text)
