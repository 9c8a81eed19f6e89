import os

import pytest

from thinstep import cputime


def run_folder(root, bench, name, start, end, post=None):
    folder = root / bench / name
    folder.mkdir(parents=True)
    for stem, (first, last) in {"run": (start, end), **({"post": post} if post else {})}.items():
        command, log = folder / f"{stem}.log.cmd", folder / f"{stem}.log"
        command.write_text("ngspice")
        log.write_text("done")
        os.utime(command, (first, first))
        os.utime(log, (last, last))


def test_known_times_per_bench(tmp_path, capsys):
    run_folder(tmp_path, "ramp", "typ", 1000, 1600, post=(1600, 1610))
    run_folder(tmp_path, "wakeup", "typ", 1000, 1240)
    run_folder(tmp_path, "wakeup", "fast_hot", 2000, 2120)
    assert sorted(cputime.runs(tmp_path)) == [("ramp", 610), ("wakeup", 120), ("wakeup", 240)]
    assert cputime.main([str(tmp_path)]) == 0
    assert "cpu_minutes = 16.2" in capsys.readouterr().out


def test_log_older_than_command_fails(tmp_path):
    run_folder(tmp_path, "step", "typ", 2000, 1000)
    with pytest.raises(ValueError, match="older"):
        cputime.runs(tmp_path)


def test_missing_logs_fail(tmp_path):
    assert cputime.main([str(tmp_path / "nothing")]) == 1
    assert cputime.main([str(tmp_path)]) == 1
    folder = tmp_path / "step" / "typ"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice")
    assert cputime.main([str(tmp_path)]) == 1
