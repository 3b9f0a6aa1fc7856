import pytest

from benches import sim
from benches.ovd import PAIRS, overdrives, pair_size, sense_deck

LIT = {"xb.xdut.vb": 2.60, "xb.xdut.va": 2.95, "in": 1.40, "xb.xdut.xpd.n": 1.41, "xb.xdut.xpd.p": 1.39,
       "xb.xdut.xtune.rp": 1.42}
THRESHOLDS = {"tia": 0.90, "pd_in": 0.94, "pd_fb": 0.86, "replica": 0.98}


def test_overdrive_is_vb_above_the_pair_level_and_its_threshold():
    figures = overdrives(LIT, THRESHOLDS)
    assert figures["tia_mv"] == pytest.approx(300.0)
    assert figures["pd_in_mv"] == pytest.approx(250.0)
    assert figures["pd_fb_mv"] == pytest.approx(350.0)
    assert figures["replica_mv"] == pytest.approx(200.0)
    assert figures["ma_tia_mv"] == pytest.approx(650.0)
    assert figures["ga_over_g"] == pytest.approx(0.65 / 0.35)


def test_a_threshold_above_the_gate_drive_reads_negative():
    figures = overdrives(LIT, dict(THRESHOLDS, tia=1.30))
    assert figures["tia_mv"] == pytest.approx(-100.0)


def test_a_missing_level_fails():
    levels = dict(LIT)
    del levels["xb.xdut.xtune.rp"]
    with pytest.raises(KeyError):
        overdrives(levels, THRESHOLDS)


class Corner:
    def __init__(self, path):
        self.header = path
        self.temp = -40.0
        self.vdd = 3.0
        self.vddd = 1.08


def test_sense_deck_holds_each_source_at_its_level(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ss\n.temp -40\n")
    text = sense_deck(Corner(header), {"tia": 1.4, "replica": 1.5})
    assert "vs_tia s_tia 0 1.4" in text and "vs_replica s_replica 0 1.5" in text
    assert "xs_tia g_tia s_tia vdd 0 vt_sense w=12.65u l=31.6u" in text
    assert ".temp -40" in text and "vt_replica = $&vt_replica" in text
    assert set(PAIRS) == {"tia", "pd_in", "pd_fb", "replica"}


def test_the_pair_size_comes_from_the_schematic():
    text = ".subckt mos_pair x ya yb va vb vss\nxma x va ya vss sg13_hv_nmos w=12.65u l=31.6u ng=1\n.ends\n"
    assert pair_size(text) == ("12.65u", "31.6u")
    with pytest.raises(sim.SimError):
        pair_size(".subckt mos_pair x ya yb va vb vss\n.ends\n")
