import re

from benches import sim


def sizes(text, pattern):
    match = re.search(pattern, text)
    assert match, pattern
    return match.group(1), match.group(2)


def test_the_sense_devices_have_the_pair_size():
    pair = sizes((sim.ROOT / "cells/mos_pair.spice").read_text(), r"(?im)^xma\s.*?\bw=(\S+)\s+l=(\S+)")
    deck = sizes((sim.ROOT / "benches/ovd.spice").read_text(), r"(?im)^\.param pair_w=(\S+) pair_l=(\S+)")
    assert deck == pair


def test_every_pair_has_a_sense_device_on_its_own_level():
    text = (sim.ROOT / "benches/ovd.spice").read_text()
    for name, node in (("tia", "in"), ("pd_in", "xb.xdut.xpd.n"), ("pd_fb", "xb.xdut.xpd.p"),
                       ("replica", "xb.xdut.xtune.rp")):
        assert f"e{name} s_{name} 0 {node} 0 1" in text
        assert f"xs{name} g_{name} s_{name} vdd 0 vt_sense" in text
