import math
import shutil
import subprocess

import pytest

from benches import loop
from benches.sim import SimError

PARENT = """.subckt stage in out vdd vss
xamp in fb out vdd vss amplifier
xfb out fb in vss feedback
.ends stage
"""


def test_break_on_the_fed_side():
    text, fed = loop.broken(PARENT, "tia", "xfb", 0, False)
    assert "xfb brk_tia fb in vss feedback" in text
    assert "vbrk_tia brk_tia out dc 0 ac {vinj_tia}" in text
    assert "ibrk_tia 0 brk_tia dc 0 ac {iinj_tia}" in text
    assert fed == "brk_tia"
    assert text.index("vbrk_tia") < text.index(".ends")


def test_break_on_the_driving_side():
    text, fed = loop.broken(PARENT, "tune", "xamp", 2, True)
    assert "xamp in fb brk_tune vdd vss amplifier" in text
    assert "vbrk_tune out brk_tune dc 0 ac {vinj_tune}" in text
    assert fed == "out"


def test_missing_instance_is_refused():
    with pytest.raises(SimError, match="no instance xnone"):
        loop.broken(PARENT, "tia", "xnone", 0, False)


# two equal poles and a dc loop gain of 10: crossing at w tau = 3, margin 180 - 2 atan(3)
TOY = """toy loop
.param vinj_toy=0 iinj_toy=0
e1 a 0 fed 0 -10
r1 a b 1k
c1 b 0 1n
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 1n
e3 drv 0 d 0 1
vbrk_toy fed drv dc 0 ac {vinj_toy}
ibrk_toy 0 fed dc 0 ac {iinj_toy}
rload fed 0 1meg
.control
%s
%s
.endc
.end
"""


def test_margin_of_a_known_loop(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    lines = loop.margin("toy", "ac1", "ac2", "fed", "vbrk_toy")
    sweeps = loop.injections("vbrk_toy")
    assert sweeps[0] == "alter @vbrk_toy[acmag]=1" and sweeps[3] == "alter @ibrk_toy[acmag]=1"
    (tmp_path / "toy.spice").write_text(TOY % ("\n".join(sweeps), "\n".join(lines)))
    result = subprocess.run(["ngspice", "-b", "toy.spice"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith(("phase_", "fu_")))
    tau = 1e3 * 1e-9
    margin = loop.phase_margin(float(figures["phase_toy_deg"]))
    assert margin == pytest.approx(180 - 2 * math.degrees(math.atan(3)), abs=0.5)
    assert float(figures["fu_toy_mhz"]) == pytest.approx(3 / (2 * math.pi * tau) / 1e6, rel=0.02)


@pytest.mark.parametrize("phase, margin", [(-120, 60), (245, 65), (-115, 65), (-200, -20), (-480, 60), (30, 210)])
def test_margin_from_any_unwrapped_phase(phase, margin):
    assert loop.phase_margin(phase) == pytest.approx(margin)


def test_break_node_starts_at_the_level_it_was_cut_from():
    texts, nodes = loop.instrumented(None)
    nodesets = ".nodeset v(xb.xdut.xtune.rout)=0.33\n.nodeset v(xb.xdut.vo1)=1.2\n.nodeset v(xb.xdut.vb)=2.4"
    lines = loop.break_nodesets(nodesets, nodes, texts).splitlines()
    assert ".nodeset v(xb.xdut.xtune.brk_replica)=0.33" in lines
    assert ".nodeset v(xb.xdut.xtia.brk_tia)=1.2" in lines
    assert ".nodeset v(xb.xdut.xtune.brk_tune)=2.4" in lines
    assert not any("brk_pd" in line for line in lines)


def test_break_without_its_source_is_refused():
    texts, nodes = loop.instrumented(None)
    path = loop.BREAKS["tia"][0]
    texts[path] = texts[path].replace("vbrk_tia", "vgone_tia")
    with pytest.raises(SimError, match="no break source of the tia loop"):
        loop.break_nodesets("", nodes, texts)
