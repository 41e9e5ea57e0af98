import os

import pytest

from kaowake import runcost


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")
    os.utime(path, (when, when))


def test_deck_and_command_runs(tmp_path, capsys):
    touch(tmp_path / "top/kaowake/spec/chain/tt/run.sp", 1000)
    touch(tmp_path / "top/kaowake/spec/chain/tt/run.log", 1600)
    touch(tmp_path / "top/kaowake/spec/logic/tt/command.log.cmd", 2000)
    touch(tmp_path / "top/kaowake/spec/logic/tt/command.log", 2030)
    runs = runcost.runs_under(tmp_path / "top")
    assert [run.where for run in runs] == ["top/kaowake/spec/chain/tt", "top/kaowake/spec/logic/tt"]
    assert runcost.report(runs) == pytest.approx(10.5)
    assert "total = 10.5 core-minutes over 2 runs" in capsys.readouterr().out


def test_inner_runs_count_when_they_overlap(tmp_path):
    # four ngspice runs of 5 minutes side by side in a command run of 6 minutes
    folder = tmp_path / "top/kaowake/spec/model/ss_hot"
    touch(folder / "command.log.cmd", 0)
    touch(folder / "command.log", 360)
    for index in range(4):
        touch(folder / f"level{index}/deck.sp", 10)
        touch(folder / f"level{index}/deck.log", 310)
    (run,) = runcost.runs_under(tmp_path / "top")
    assert run.wall == pytest.approx(360)
    assert run.core == pytest.approx(1200)
    assert run.inner == 4


def test_bench_and_corner_from_path():
    assert runcost.bench_of("kaowake/spec/chain/tt") == ("kaowake:chain", "tt")
    assert runcost.bench_of("kaowake/spec/chain/tt/sample_3") == ("kaowake:chain", "tt/sample_3")


def test_unfinished_run_fails(tmp_path):
    touch(tmp_path / "top/kaowake/spec/chain/tt/run.sp", 1000)
    with pytest.raises(runcost.CostError, match="did not finish"):
        runcost.runs_under(tmp_path / "top")
    assert runcost.main([str(tmp_path / "top")]) == 1


def test_empty_folder_fails(tmp_path):
    with pytest.raises(runcost.CostError, match="no run folder"):
        runcost.runs_under(tmp_path)
