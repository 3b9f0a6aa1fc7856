import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)
RecordError = datasheet.RecordError

HEADER = "row,where,value,unit,netlist\n"
CELLS = "* The cells of bench trim\n* otra, extracted by Magic\n.subckt otra p n out ib vdd vss\n.ends\n" \
        "* bias\n.subckt bias vgn vcn vx\n.ends\n"


def value(row, where, figure):
    corner, at = datasheet.parse_where(where)
    return datasheet.Value(row, where, corner, at, figure, "", "schematic")


def row(low=None, high=None):
    return datasheet.Row("r", "bench.figure", "visoran", low, high, "mV")


# run conditions and numbers

def test_where_gives_corner_and_conditions():
    assert datasheet.parse_where("slow temp=-40 zcode=7") == ("slow", {"temp": -40.0, "zcode": 7.0})
    assert datasheet.parse_where("fast") == ("fast", {})
    assert datasheet.parse_where("tt temp=27.0 sample 3") == ("tt", {"temp": 27.0, "sample": 3.0})


@pytest.mark.parametrize("text", ["", "temp=27", "tt temp", "tt =3", "tt temp=", "tt sample x", "tt sample"])
def test_garbled_where_is_refused(text):
    with pytest.raises(RecordError):
        datasheet.parse_where(text)


def test_place_and_numbers():
    assert value("r", "slow temp=-40 zcode=7.0", 1.0).place() == "slow, -40 C, code 7"
    assert value("r", "fast test=1 iph=1e-05", 1.0).place() == "fast, test mode, 10 uA"
    assert value("r", "fast test=0 iph=0", 1.0).place() == "fast, normal mode, dark"
    assert datasheet.span([101.45, 99.2831]) == "99.28 to 101.5"
    assert datasheet.span([21.4687]) == "21.47"
    assert datasheet.span([]) == "not run"
    assert datasheet.number(3654.2) == "3654" and datasheet.number(-0.0891) == "-0.0891"
    assert datasheet.number(123456.0) == "123456" and datasheet.number(1.5e-5) == "1.5e-05"


def test_limits_in_words():
    assert datasheet.Row("zt", "trim.zt_kohm", "visoran", 96, 104, "kohm").limit() == "96 to 104 kohm"
    assert row(low=150).limit() == "at least 150 mV"
    assert row(high=8).limit() == "at most 8 mV"
    assert datasheet.Row("code", "c.code", "visoran", 21, 21).limit() == "21"


# worst figure of a row

@pytest.mark.parametrize("figures", [[336.3, 216.8], [216.8, 336.3]])
def test_worst_of_a_lower_bound_is_the_least(figures):
    values = [value("r", f"tt temp={index}", figure) for index, figure in enumerate(figures)]
    assert datasheet.worst(row(low=150), values).value == 216.8


@pytest.mark.parametrize("figures", [[1.247, 1.6], [1.6, 1.247]])
def test_worst_of_an_upper_bound_is_the_greatest(figures):
    values = [value("r", f"tt temp={index}", figure) for index, figure in enumerate(figures)]
    assert datasheet.worst(row(high=1.5), values).value == 1.6


@pytest.mark.parametrize("figures", [[-29.1, 4.3, -8.0], [4.3, -8.0, -29.1]])
def test_worst_of_a_window_is_furthest_out(figures):
    values = [value("r", f"tt zcode={index}", figure) for index, figure in enumerate(figures)]
    assert datasheet.worst(row(-15, 15), values).value == -29.1


@pytest.mark.parametrize("figures", [[97.0, 103.5], [103.5, 97.0]])
def test_worst_inside_a_window_is_nearest_a_bound(figures):
    values = [value("r", f"tt temp={index}", figure) for index, figure in enumerate(figures)]
    assert datasheet.worst(row(96, 104), values).value == 103.5


# records

def test_values_table_round_trip(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "zt_trimmed,slow temp=-40,99.2831,kohm,schematic\n")
    (read,) = datasheet.read_values(path)
    assert (read.row, read.corner, read.at, read.value) == ("zt_trimmed", "slow", {"temp": -40.0}, 99.2831)


def test_runs_of_a_row():
    assert datasheet.points({"at": {"temp": [-40, 125], "zcode": [0, 7], "test": [0, 1], "iph": [0, 1e-5]}}) == 16
    assert datasheet.points({"samples": 10, "at": {"temp": [-40, 27, 125]}}) == 30
    assert datasheet.points({"at": {"temp": 125}}) == 1


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\nzt,tt,1,kohm\n", "no column netlist"),
    (HEADER + "zt,tt,nan,kohm,layout\n", "not finite"),
    (HEADER + "zt,tt,99.2x,kohm,layout\n", "not a number"),
    (HEADER + "zt,tt\n", "short"),
    (HEADER + "zt,temp=27,1,kohm,layout\n", "names no corner"),
])
def test_garbled_values_table_is_refused(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        datasheet.read_values(path)


def test_missing_values_table_is_refused(tmp_path):
    with pytest.raises(RecordError, match="no values table"):
        datasheet.read_values(tmp_path / "values.csv")


def test_response_record_round_trip_and_faults(tmp_path):
    path = tmp_path / "zero_response.txt"
    path.write_text(" frequency gain_db phase_deg\n 1e4 0.01 1.2\n 2e4 0.03 2.4\n")
    assert datasheet.read_columns(path, datasheet.ZERO_COLUMNS) == [[1e4, 2e4], [0.01, 0.03], [1.2, 2.4]]
    for text, message in (("frequency gain_db\n1e4 0.01\n2e4 0.02\n", "does not begin"),
                          ("frequency gain_db phase_deg\n1e4 0.01 1\n2e4 x 2\n", "not numbers"),
                          ("frequency gain_db phase_deg\n1e4 0.01 1\n2e4 0.02\n", "columns, not 3"),
                          ("frequency gain_db phase_deg\n2e4 0.01 1\n1e4 0.02 2\n", "does not rise"),
                          ("frequency gain_db phase_deg\n1e4 0.01 1\n", "holds no data")):
        path.write_text(text)
        with pytest.raises(RecordError, match=message):
            datasheet.read_columns(path, datasheet.ZERO_COLUMNS)
    with pytest.raises(RecordError, match="no record"):
        datasheet.read_columns(tmp_path / "absent.txt", datasheet.ZERO_COLUMNS)


def test_cell_netlists(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    assert datasheet.netlists(tmp_path) == {"otra": "extracted", "bias": "schematic"}
    (tmp_path / "cells.spice").write_text("* The cells of bench trim\n")
    with pytest.raises(RecordError, match="names no cell"):
        datasheet.netlists(tmp_path)
    with pytest.raises(RecordError, match="no cell netlist"):
        datasheet.netlists(tmp_path / "absent")


def test_printed_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trim_code = 19\nzt_kohm = 99.5\n")
    assert datasheet.printed(log, "trim_code") == 19
    log.write_text("trim_code = 19\ntrim_code = 18\n")
    with pytest.raises(RecordError, match="2 times"):
        datasheet.printed(log, "trim_code")
    log.write_text("zt_kohm = 99.5\n")
    with pytest.raises(RecordError, match="0 times"):
        datasheet.printed(log, "trim_code")


def report(name="visoran", items=(("zt_trimmed", "pass"), ("noise_in", "fail")), notes=()):
    return {"name": name, "verdict": "OPEN", "checks": {"spec": {
        "items": [{"name": item, "status": state, "text": ""} for item, state in items], "notes": list(notes)}}}


def test_statuses_from_the_report():
    statuses = datasheet.read_statuses(report(notes=["stretch row thd, missed: -29.3 dBc"]), "report.json")
    assert statuses == {"zt_trimmed": "met", "noise_in": "missed", "thd": "stretch, missed"}
    listed = report(items=[("noise_in", "fail"), ("bandwidth", "error"), ("idd", "pass")])
    listed["checks"]["spec"]["items"][0]["pending"] = "the input stage"
    listed["checks"]["spec"]["items"][2]["pending"] = "listed but met"
    assert datasheet.read_statuses(listed, "report.json") == {"noise_in": "open", "bandwidth": "run failed",
                                                              "idd": "met"}
    with pytest.raises(RecordError, match="does not know"):
        datasheet.read_statuses(report(items=[("zt_trimmed", "maybe")]), "report.json")
    with pytest.raises(RecordError, match="no spec check"):
        datasheet.read_statuses({"name": "visoran", "verdict": "PARTIAL", "checks": {}}, "report.json")


def make_run(records, name="visoran", values="", report_text=None):
    folder = records / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + values)
    if report_text is not None:
        (folder / "report.json").write_text(report_text)
    return folder


def test_a_folder_without_a_report_is_refused(tmp_path):
    make_run(tmp_path)
    with pytest.raises(RecordError, match="not the folder of a sign-off run"):
        datasheet.read_run(tmp_path, "visoran")
    assert datasheet.read_run(tmp_path, "visoran", bench_runs=True).verdict is None


@pytest.mark.parametrize("text, message", [("{", "not JSON"), (json.dumps(report(name="pd_stage")), "not a report")])
def test_a_garbled_report_is_refused(tmp_path, text, message):
    make_run(tmp_path, report_text=text)
    with pytest.raises(RecordError, match=message):
        datasheet.read_run(tmp_path, "visoran")


# tables

def test_tables_print_the_figures_and_not_run(tmp_path):
    values = "zt_trimmed,tt temp=27,99.2831,kohm,schematic\nzt_trimmed,tt temp=125,101.45,kohm,schematic\n"
    make_run(tmp_path, values=values, report_text=json.dumps(report()))
    make_run(tmp_path, "pd_stage", "stage_zero,slow,-13.2,%,layout\n",
             json.dumps(report("pd_stage", [("stage_zero", "pass")])))
    for where, code in (("tt_temp_27", 16), ("tt_temp_125", 17)):
        folder = tmp_path / "visoran" / "spec" / "trim" / where
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS)
        (folder / "command.log").write_text(f"trim_code = {code}\n")
    stage = tmp_path / "pd_stage" / "spec" / "stage" / "slow"
    stage.mkdir(parents=True)
    (stage / "cells.spice").write_text(CELLS.replace("* bias", "* bias, extracted by Magic"))
    runs = {name: datasheet.read_run(tmp_path, name) for name in datasheet.CONFIGS}
    rows, corners = [], []
    for name in datasheet.CONFIGS:
        found, config_corners = datasheet.read_rows(name)
        rows += found
        corners = corners or config_corners
    text = datasheet.tables(runs, rows, corners, {"visoran:spec:noise_in": "the input stage"})

    lines = text.splitlines()
    assert lines[0].startswith(".. generated by doc/datasheet.py")
    assert "verdict OPEN" in text
    assert "In these runs otra is simulated from their extracted layouts, and bias from their extracted layouts " \
           "in some runs and their schematics in others." in text
    row_at = lines.index("   * - zt_trimmed")
    assert lines[row_at + 3:row_at + 9] == ["     - 96 to 104 kohm", "     - 99.28 to 101.5 (2 of 3 runs)",
                                            "     - not run", "     - not run", "     - 1 of 2 cells extracted",
                                            "     - met"]
    trim_row = text.index("     - 125 C\n     - 17\n     - 101.5\n     - not run")
    assert trim_row > 0
    assert "   * - noise_in\n     - at most 8 nA rms\n     - not run\n     - missed\n     - the input stage" in text
    assert "-3 dB bandwidth, zero off, 2 pF photodiode, extracted, dark, code 16" in text
    stage_row = lines.index("   * - stage_zero")
    assert lines[stage_row + 4:stage_row + 9] == ["     - not run", "     - -13.2", "     - not run",
                                                  "     - extracted", "     - met"]


def test_a_row_of_a_run_without_its_folder_fails(tmp_path):
    make_run(tmp_path, values="zt_trimmed,tt temp=27,99.2831,kohm,schematic\n", report_text=json.dumps(report()))
    make_run(tmp_path, "pd_stage", "", json.dumps(report("pd_stage", [])))
    runs = {name: datasheet.read_run(tmp_path, name) for name in datasheet.CONFIGS}
    rows, corners = datasheet.read_rows("visoran")
    with pytest.raises(RecordError, match="no run folder"):
        datasheet.tables(runs, rows, corners, {})


# plot data

def test_plot_data_and_a_missing_response(tmp_path):
    values = ("zero_position,tt zcode=2,-11.0,%,schematic\nzero_position,slow zcode=2,-25.7,%,schematic\n"
              "noise_in,slow temp=125,21.18,nA rms,schematic\nzt_trimmed,fast temp=125,101.4,kohm,schematic\n"
              "zt_trimmed,fast temp=-40,100.6,kohm,schematic\n")
    make_run(tmp_path, values=values, report_text=json.dumps(report()))
    zero = tmp_path / "visoran" / "spec" / "zero" / "tt_zcode_2" / "zero"
    noise = tmp_path / "visoran" / "spec" / "noise" / "slow_temp_125" / "noise"
    zero.mkdir(parents=True)
    noise.mkdir(parents=True)
    (zero / "zero_response.txt").write_text("frequency gain_db phase_deg\n1e4 0.0 1.0\n1e7 18.5 -30.0\n")
    (noise / "noise_density.txt").write_text(" ".join(datasheet.NOISE_COLUMNS) + "\n1e4 3e-11 3e-6\n6e6 9e-12 1e-6\n")
    run = datasheet.read_run(tmp_path, "visoran")

    assert datasheet.zero_curves(run) == {2: [[1e4, 1e7], [0.0, 18.5], [1.0, -30.0]]}
    ((value, columns),) = datasheet.noise_curves(run)
    assert value.value == 21.18 and columns == [[1e4, 6e6], [3e-11, 9e-12]]
    points = datasheet.transimpedance_points(run)
    assert points == {"tt": [], "slow": [], "fast": [(-40.0, 100.6), (125.0, 101.4)]}

    (zero / "zero_response.txt").unlink()
    with pytest.raises(RecordError, match="no record"):
        datasheet.zero_curves(run)
    (noise / "noise_density.txt").write_text("frequency inoise_spectrum\n1e4 3e-11\n6e6 9e-12\n")
    with pytest.raises(RecordError, match="does not begin with the columns"):
        datasheet.noise_curves(run)


def test_logic_rows_name_no_analog_netlist():
    class Row:
        bench = "logic"

    assert datasheet.source(None, Row(), [1.0]) == "RTL in Icarus"
    Row.bench = "flow"
    assert datasheet.source(None, Row(), [1.0]) == "routed netlist in OpenSTA"
    assert datasheet.source(None, Row(), []) == datasheet.NOT_RUN
