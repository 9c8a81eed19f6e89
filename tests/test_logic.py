import pytest

from thinstep import logic

FUNCTION = ("failures", "checks")
RESET = ("reset_unknowns", "reset_checks")

OUTPUT = """sampled at 9031.0 ns: code 5a expects th 000000000011111 bn 1010, got th 000000000111111 bn 1010
checks = 2332
failures = 3
thinstep_logic_tb.sv:133: $finish called at 15611000 (1ps)
"""


# PARSING
def test_known_output():
    assert logic.figures(OUTPUT, FUNCTION, 2332) == {"failures": 3, "checks": 2332}


def test_either_order():
    text = "reset_unknowns = 7\nreset_checks = 95\n"
    swapped = "reset_checks = 95\nreset_unknowns = 7\n"
    assert logic.figures(text, RESET, 95) == {"reset_unknowns": 7, "reset_checks": 95}
    assert logic.figures(swapped, RESET, 95) == {"reset_unknowns": 7, "reset_checks": 95}


def test_spacing_and_other_names():
    text = "  failures=0  \nchecks =2400\nrefailures = 9\n"
    assert logic.figures(text, FUNCTION, 2332) == {"failures": 0, "checks": 2400}


def test_missing_line_fails():
    with pytest.raises(logic.LogicError, match="failures"):
        logic.figures("checks = 2332\n", FUNCTION, 2332)
    with pytest.raises(logic.LogicError, match="reset_checks"):
        logic.figures("reset_unknowns = 0\n", RESET, 95)
    with pytest.raises(logic.LogicError):
        logic.figures("", FUNCTION, 2332)


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures =", "failures = 3 4"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.LogicError, match="count"):
        logic.figures(f"checks = 2332\n{line}\n", FUNCTION, 2332)


def test_repeated_line_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.figures(OUTPUT + "failures = 3\n", FUNCTION, 2332)
    with pytest.raises(logic.LogicError, match="twice"):
        logic.figures("reset_checks = 95\nreset_unknowns = 0\nreset_checks = 95\n", RESET, 95)


def test_low_check_count_fails():
    with pytest.raises(logic.LogicError, match="below"):
        logic.figures("failures = 0\nchecks = 1166\n", FUNCTION, 2332)
    with pytest.raises(logic.LogicError, match="below"):
        logic.figures("reset_unknowns = 0\nreset_checks = 94\n", RESET, 95)


# SIMULATION
def test_real_benches_pass(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "failures = 0",
        f"checks = {logic.FUNCTION_CHECKS}",
        "reset_unknowns = 0",
        f"reset_checks = {logic.RESET_CHECKS}",
    ]


def test_missing_folder_variable_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() == 1
    assert "iverilog" in capsys.readouterr().err


def test_broken_bench_fails(tmp_path, monkeypatch, capsys):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "thinstep_logic_tb.sv").write_text("module thinstep_logic_tb;\n  initial $display(\"checks = \"\nendmodule\n")
    monkeypatch.setattr(logic, "BENCH_FOLDER", benches)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 1
    assert "iverilog exited" in capsys.readouterr().err
