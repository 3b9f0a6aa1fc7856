import pytest

from benches.ovd import overdrives

LIT = {"vb": 2.60, "va": 2.95, "g_tia": 2.30, "g_pd_in": 2.35, "g_pd_fb": 2.25, "g_rep": 2.40}


def test_overdrive_is_the_gate_above_the_sensed_threshold():
    figures = overdrives(LIT)
    assert figures["tia_mv"] == pytest.approx(300.0)
    assert figures["pd_in_mv"] == pytest.approx(250.0)
    assert figures["pd_fb_mv"] == pytest.approx(350.0)
    assert figures["replica_mv"] == pytest.approx(200.0)
    assert figures["ma_tia_mv"] == pytest.approx(650.0)
    assert figures["ga_over_g"] == pytest.approx(650.0 / 350.0)


def test_a_sensed_gate_above_vb_reads_negative():
    figures = overdrives(dict(LIT, g_tia=2.70))
    assert figures["tia_mv"] == pytest.approx(-100.0)


def test_a_missing_level_fails():
    levels = dict(LIT)
    del levels["g_rep"]
    with pytest.raises(KeyError):
        overdrives(levels)
