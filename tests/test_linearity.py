import pytest

from thinstep import linearity, measure

DECK = """Linearity title
* INCLUDE
.include ../design/thinstep_bias.sp
.include ../benches/include/reference.sp
vdda vdda 0 {vdd}
"""


def test_compose_puts_signoff_cells_in_place_of_the_design():
    text = linearity.compose(DECK, "/run/header.spice", "/run/cells.spice").splitlines()
    assert text[:3] == ["Linearity title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("design/" in line for line in text)
    assert f".include {linearity.ROOT / 'benches' / 'include' / 'reference.sp'}" in text
    assert text[-1] == "vdda vdda 0 {vdd}"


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
