import json

import pytest

from benches import flow

SLACK_LOG = """Startpoint: TRIM[1] (input port clocked by clk)
Corner: fast
                                  0.12   slack (MET)
setup_slack_slow_ns = 14.6242
hold_slack_slow_ns = 0.3550
setup_slack_fast_ns = 15.3304
hold_slack_fast_ns = -0.0210
"""

DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>design rules: sg13g2_minimal | layout cell: rx_ctrl</description>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space = 0.18</description></category>
  <category><name>V1.a</name><description>Min. and max. Via1 width = 0.19</description></category>
 </categories>
 <cells><cell><name>rx_ctrl</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""

ITEM = "  <item><category>'M1.b'</category><cell>rx_ctrl</cell><values><value>edge-pair: (0,0;1,0)</value></values></item>"


def finished(tmp_path, route=0, antenna=0, placement=0, slew=0, cap=0, fanout=0, markers=0, unchecked=""):
    logs = tmp_path / "logs" / flow.STAGE
    reports = tmp_path / "reports" / flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 17, "detailedroute__route__drc_errors": route,
        "detailedroute__antenna__violating__nets": antenna}))
    (logs / "5_3_fillcell.json").write_text(json.dumps({"design__violations": placement}))
    (logs / "6_report.json").write_text(json.dumps({
        "finish__timing__drv__max_slew": slew, "finish__timing__drv__max_slew_limit": 0.878,
        "finish__timing__drv__max_cap": cap, "finish__timing__drv__max_fanout": fanout}))
    (tmp_path / "drc.lyrdb").write_text(DRC.format(items="\n".join([ITEM] * markers)))
    (reports / "check_setup.rpt").write_text(unchecked)
    (tmp_path / "slack.log").write_text(SLACK_LOG)
    return tmp_path


def test_figures_of_a_finished_flow(tmp_path):
    values = flow.figures(finished(tmp_path))
    assert values == {"violations": 0, "setup_slack_slow_ns": 14.6242, "hold_slack_slow_ns": 0.355,
                      "setup_slack_fast_ns": 15.3304, "hold_slack_fast_ns": -0.021}


def test_violations_of_every_check_add_up(tmp_path):
    work = finished(tmp_path, route=1, antenna=2, placement=4, slew=8, cap=16, fanout=32, markers=64)
    assert flow.figures(work)["violations"] == 127


@pytest.mark.parametrize("markers", [0, 1, 3])
def test_drc_markers_are_counted(tmp_path, markers):
    assert flow.drc_markers(finished(tmp_path, markers=markers) / "drc.lyrdb") == markers


def test_missing_metric_fails(tmp_path):
    work = finished(tmp_path)
    (work / "logs" / flow.STAGE / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.figures(work)


@pytest.mark.parametrize("value", ["\"0\"", "-1", "1.5", "null", "true"])
def test_garbled_metric_fails(tmp_path, value):
    work = finished(tmp_path)
    (work / "logs" / flow.STAGE / "5_3_fillcell.json").write_text(f'{{"design__violations": {value}}}')
    with pytest.raises(flow.FlowError, match="design__violations"):
        flow.figures(work)


def test_missing_drc_report_fails(tmp_path):
    work = finished(tmp_path)
    (work / "drc.lyrdb").unlink()
    with pytest.raises(flow.FlowError, match="DRC"):
        flow.figures(work)


@pytest.mark.parametrize("text", ["", "<report-database>", "<report-database><items/></report-database>",
                                  "<report-database><categories/><items/></report-database>"])
def test_garbled_or_empty_drc_report_fails(tmp_path, text):
    work = finished(tmp_path)
    (work / "drc.lyrdb").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.figures(work)


@pytest.mark.parametrize("name", flow.SLACKS)
def test_missing_slack_fails(tmp_path, name):
    work = finished(tmp_path)
    (work / "slack.log").write_text("\n".join(line for line in SLACK_LOG.splitlines() if not line.startswith(name)))
    with pytest.raises(flow.FlowError, match=name):
        flow.figures(work)


@pytest.mark.parametrize("value", ["", "nan", "-", "0.35 ns", "INF"])
def test_garbled_slack_fails(tmp_path, value):
    work = finished(tmp_path)
    (work / "slack.log").write_text(SLACK_LOG.replace("hold_slack_slow_ns = 0.3550", f"hold_slack_slow_ns = {value}"))
    with pytest.raises(flow.FlowError, match="hold_slack_slow_ns"):
        flow.figures(work)


def test_slack_printed_twice_fails(tmp_path):
    work = finished(tmp_path)
    (work / "slack.log").write_text(SLACK_LOG + "setup_slack_fast_ns = 1.0\n")
    with pytest.raises(flow.FlowError, match="twice"):
        flow.figures(work)


def test_unconstrained_paths_fail(tmp_path):
    work = finished(tmp_path, unchecked="Warning: There are 11 unconstrained endpoints.\n")
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.figures(work)


def test_missing_constraint_check_fails(tmp_path):
    work = finished(tmp_path)
    (work / "reports" / flow.STAGE / "check_setup.rpt").unlink()
    with pytest.raises(flow.FlowError, match="constraint"):
        flow.figures(work)


def test_failed_flow_script_fails(tmp_path, monkeypatch, capsys):
    script = tmp_path / "broken.sh"
    script.write_text("exit 2\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "exit code 2" in captured.err
