import os

import pytest

from thinstep import cputime


def command(folder, stem, first, last):
    folder.mkdir(parents=True, exist_ok=True)
    line, log = folder / f"{stem}.log.cmd", folder / f"{stem}.log"
    line.write_text("tool")
    log.write_text("done")
    os.utime(line, (first, first))
    os.utime(log, (last, last))


def run_folder(root, bench, name, start, end, post=None):
    folder = root / bench / name
    command(folder, "run", start, end)
    if post:
        command(folder, "post", *post)


def test_known_times_per_bench(tmp_path, capsys):
    run_folder(tmp_path, "ramp", "typ", 1000, 1600, post=(1600, 1610))
    run_folder(tmp_path, "wakeup", "typ", 1000, 1240)
    run_folder(tmp_path, "wakeup", "fast_hot", 2000, 2120)
    assert sorted(cputime.runs(tmp_path)) == [("ramp", 610), ("wakeup", 120), ("wakeup", 240)]
    assert cputime.main([str(tmp_path)]) == 0
    assert "cpu_minutes = 16.2" in capsys.readouterr().out


def test_commands_side_by_side_each_counted(tmp_path):
    # Three DRC decks start together in one folder: 5 + 3 + 6 s of work in 6 s of wall time.
    drc = tmp_path / "thinstep_array" / "drc"
    command(drc, "extra", 1000, 1005)
    command(drc, "front", 1000, 1003)
    command(drc, "back", 1000, 1006)
    assert cputime.runs(tmp_path) == [("thinstep_array", 14)]


def test_nested_fault_run_counted_once(tmp_path):
    fault = tmp_path / "faults" / "slip"
    command(fault, "patch", 1000, 1001)
    command(fault, "build", 1001, 1021)
    command(fault, "run", 1021, 1400)
    command(fault / "run" / "spec" / "linearity" / "typ", "command", 1022, 1300)
    command(fault / "run" / "spec" / "linearity" / "fast_hot", "command", 1022, 1250)
    assert sorted(cputime.runs(tmp_path)) == [("faults", 21), ("linearity", 228), ("linearity", 278)]


def test_one_command_without_log_fails(tmp_path):
    drc = tmp_path / "thinstep_array" / "drc"
    command(drc, "front", 1000, 1003)
    (drc / "back.log.cmd").write_text("tool")
    with pytest.raises(ValueError, match="back.log.cmd has no log"):
        cputime.runs(tmp_path)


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
