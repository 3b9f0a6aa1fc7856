import pytest

from benches import runtime

LOG = "Circuit: visoran {name}\nngspice cpu time (s) = 1.5\nngspice cpu time (s) = {seconds}\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_each_bench_adds_the_last_time_of_every_log(tmp_path):
    write(tmp_path / "spec/trim/tt/readings/readings.log", LOG.format(name="readings", seconds=40.25))
    write(tmp_path / "spec/trim/tt/transimpedance/transimpedance.log", LOG.format(name="steps", seconds=30))
    write(tmp_path / "spec/trim/slow/readings/readings.log", LOG.format(name="readings", seconds=50))
    write(tmp_path / "spec/ovd/tt/run.log", LOG.format(name="ovd", seconds=25.5))
    write(tmp_path / "spec/ovd/tt/command.log", "trim: no ngspice here\n")
    usage = runtime.collect([tmp_path])
    assert usage.runs == {"trim": 2, "ovd": 1}
    assert usage.seconds["trim"] == pytest.approx(120.25)
    assert usage.seconds["ovd"] == pytest.approx(25.5)
    assert "total            3        146" in runtime.report(usage)


def test_a_log_without_its_time_is_named(tmp_path):
    write(tmp_path / "spec/loop/tt/settle/settle.log", "Circuit: visoran settle\nError: timestep too small\n")
    usage = runtime.collect([tmp_path])
    assert usage.seconds["loop"] == 0
    assert usage.untimed["loop"] == [str(tmp_path / "spec/loop/tt/settle/settle.log")]
    assert runtime.main(["runtime", str(tmp_path)]) == 1


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runtime.collect([tmp_path])
    assert runtime.main(["runtime", str(tmp_path)]) == 1
