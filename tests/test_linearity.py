import pytest

from thinstep import linearity, measure

DECK = """Linearity title
* INCLUDE
.include ../design/thinstep_bias.sp
.include ../benches/include/reference.sp
.param vdd=1.2 period=20n
vdda vdda 0 {vdd}
"""


def test_compose_puts_signoff_cells_in_place_of_the_design():
    text = linearity.compose(DECK, "/run/header.spice", "/run/cells.spice").splitlines()
    assert text[:3] == ["Linearity title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("design/" in line for line in text)
    assert f".include {linearity.ROOT / 'benches' / 'include' / 'reference.sp'}" in text
    assert text[-1] == "vdda vdda 0 {vdd}"
    assert ".param vdd=1.2 period=20n" in text


def test_compose_drops_the_deck_value_of_a_corner_parameter():
    text = linearity.compose(DECK, "h", "n", {"vdd", "vddd"}).splitlines()
    assert ".param period=20n" in text
    assert not any("vdd=1.2" in line for line in text)


def test_compose_drops_a_corner_parameter_written_with_spaces():
    deck = DECK.replace(".param vdd=1.2 period=20n", ".param vdd = 1.2 period = {2*10n}")
    text = linearity.compose(deck, "h", "n", {"vdd"}).splitlines()
    assert ".param period={2*10n}" in text
    assert not any("1.2" in line for line in text)


def test_compose_drops_a_param_line_left_empty():
    text = linearity.compose(DECK.replace(" period=20n", ""), "h", "n", {"vdd"}).splitlines()
    assert not any(line.startswith(".param") for line in text)


def test_parameter_names_of_a_header():
    header = ".lib models mos_ss\n.temp -40\n.param vdd=1.08\n.param VDDD=1.32 seed = 3\n"
    assert linearity.parameter_names(header) == {"vdd", "vddd", "seed"}


def test_compose_needs_a_title():
    with pytest.raises(measure.MeasureError, match="title"):
        linearity.compose(".include x.sp\n", "h", "n")


def test_committed_deck_composes():
    text = linearity.compose(linearity.DECK.read_text(), "h", "n")
    assert "wrdata linearity_out.dat" in text and "i(vpin)" in text


def test_command_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert linearity.main() == 1


def test_failed_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    (tmp_path / "ngspice").write_text("#!/bin/sh\necho 'Error: no such vector'\nexit 0\n")
    (tmp_path / "ngspice").chmod(0o755)
    with pytest.raises(measure.MeasureError, match="ngspice failed"):
        linearity.simulate(tmp_path, "title\n.end\n")


def test_header_without_vdd_fails(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert linearity.main() == 1


def test_without_klu_keeps_every_other_option():
    header = ".lib models mos_tt\n.option seed=3 method=gear KLU reltol=1e-4\n.options klu\n.param vdd=1.2\n"
    assert linearity.without_klu(header).splitlines() == [
        ".lib models mos_tt", ".option seed=3 method=gear reltol=1e-4", ".param vdd=1.2"]


def test_model_decks_compose():
    noise = linearity.compose(linearity.NOISE_DECK.read_text(), "h", "n", {"vdd"})
    step = linearity.compose(linearity.STEP_DECK.read_text(), "h", "n", {"vdd", "vddd"})
    assert "noise v(outp,outn) vload" in noise and "klu" not in noise.lower()
    assert "wrdata model_step_out.dat v(outp) v(outn)" in step
    assert not any(line.startswith(".param vdd=") for line in step.splitlines())
