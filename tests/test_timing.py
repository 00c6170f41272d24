import os

from cairn_shaper import timing


def _touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (when, when))


def test_deck_and_command_benches(tmp_path):
    _touch(tmp_path / "spec/pulse/tt/run.sp", 100.0)
    _touch(tmp_path / "spec/pulse/tt/run.log", 117.0)
    _touch(tmp_path / "spec/pulse/tt/post.log", 118.0)
    _touch(tmp_path / "spec/model/tt/command.log.cmd", 200.0)
    _touch(tmp_path / "spec/model/tt/command.log", 260.0)
    _touch(tmp_path / "spec/model/ss/command.log.cmd", 300.0)
    times = timing.bench_times(tmp_path)
    assert times == {"pulse": [18.0], "model": [60.0]}


def test_no_runs_fails(tmp_path, capsys):
    assert timing.main([str(tmp_path)]) == 1
    assert "no bench runs" in capsys.readouterr().err
