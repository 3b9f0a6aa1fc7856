import pytest

from benches import runtime


def run(folder, name, seconds=None):
    """An ngspice run folder: its log, and the cpu time that the run wrote beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.log").write_text(f"Circuit: visoran {name}\nNote: Simulation executed\n")
    if seconds is not None:
        (folder / "cputime.txt").write_text(f"ngspice cpu time (s) = {seconds}\n")


def test_each_bench_adds_the_time_of_every_run(tmp_path):
    run(tmp_path / "spec/trim/tt/readings", "readings", 40.25)
    run(tmp_path / "spec/trim/tt/transimpedance", "transimpedance", 30)
    run(tmp_path / "spec/trim/slow/readings", "readings", 50)
    run(tmp_path / "spec/ovd/tt", "run", 25.5)
    (tmp_path / "spec/ovd/tt/command.log").write_text("trim: no ngspice here\n")
    usage = runtime.collect([tmp_path])
    assert usage.runs == {"trim": 2, "ovd": 1}
    assert usage.seconds["trim"] == pytest.approx(120.25)
    assert usage.seconds["ovd"] == pytest.approx(25.5)
    assert "total            3        146" in runtime.report(usage)


def test_a_run_without_its_time_is_named(tmp_path):
    run(tmp_path / "spec/loop/tt/settle", "settle")
    usage = runtime.collect([tmp_path])
    assert usage.seconds["loop"] == 0
    assert usage.untimed["loop"] == [str(tmp_path / "spec/loop/tt/settle/settle.log")]
    assert runtime.main(["runtime", str(tmp_path)]) == 1


def test_a_garbled_time_is_no_time(tmp_path):
    run(tmp_path / "spec/loop/tt/settle", "settle", "n/a")
    assert runtime.collect([tmp_path]).untimed["loop"]


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runtime.collect([tmp_path])
    assert runtime.main(["runtime", str(tmp_path)]) == 1
