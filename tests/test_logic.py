import pytest

from benches import logic

LOG = """FAIL at 151.0 ns, loaded from TEST 1 TRIM 0 ZSEL 0: got trim 00000, expected trim 00001
2060 comparisons, 512 pin combinations after a clock edge
failures = 3
checked = 512
tb/rx_ctrl_tb.sv:165: $finish called at 10405000 (1ps)
"""


def test_counts_of_a_log():
    assert logic.counts(LOG, ("failures", "checked")) == {"failures": 3, "checked": 512}


def test_missing_count_fails():
    with pytest.raises(logic.LogicError, match="checked"):
        logic.counts(LOG.replace("checked = 512\n", ""), ("failures", "checked"))


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "3 4", "nan"])
def test_garbled_count_fails(value):
    with pytest.raises(logic.LogicError, match="failures"):
        logic.counts(LOG.replace("failures = 3", f"failures = {value}"), ("failures", "checked"))


def test_count_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.counts(LOG + "failures = 0\n", ("failures", "checked"))


def test_clean_logic_passes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["failures = 0", "checked = 512", "reset_unknown = 0"]


@pytest.mark.parametrize("old, new, counted", [
    ("TEST & ~ZSEL[0]", "TEST & ZSEL[0]", "failures"),
    ("            inj  <= 1'b0;\n", "", "reset_unknown"),
])
def test_slips_are_counted(tmp_path, monkeypatch, capsys, old, new, counted):
    text = logic.RTL.read_text()
    assert old in text
    (tmp_path / "rx_ctrl.sv").write_text(text.replace(old, new))
    monkeypatch.setattr(logic, "RTL", tmp_path / "rx_ctrl.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    figures = logic.counts(capsys.readouterr().out, ("failures", "checked", "reset_unknown"))
    assert figures[counted] > 0 and figures["checked"] == 512


def test_rtl_that_does_not_compile_fails(tmp_path, monkeypatch):
    (tmp_path / "rx_ctrl.sv").write_text("module rx_ctrl (input logic CLK\n")
    monkeypatch.setattr(logic, "RTL", tmp_path / "rx_ctrl.sv")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
