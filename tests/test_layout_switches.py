import klayout.db as db
import pytest

from layout import primitives, switches
from layout.array import SITE_W, exit_x


@pytest.fixture(scope="module")
def drawing():
    return switches.draw()


def labels(drawing, layer):
    found = {}
    for shape in drawing.shapes((layer[0], primitives.TEXT)).each():
        text = shape.dtext
        found[text.string] = (text.x, text.y)
    return found


def test_tail_pins_sit_on_the_array_exits(drawing):
    pins = labels(drawing, primitives.METAL3)
    top = drawing.top.dbbox().top
    for cell in range(19):
        x, y = pins[f"tail{cell}"]
        assert x == pytest.approx(exit_x(cell), abs=1e-6)
        assert y > top - 0.5


def test_gate_pins_in_their_slot_at_the_bottom(drawing):
    pins = labels(drawing, primitives.METAL3)
    bottom = drawing.top.dbbox().bottom
    for cell in range(19):
        (swp_x, swp_y), (swn_x, swn_y) = pins[f"swp{cell}"], pins[f"swn{cell}"]
        assert exit_x(cell) - SITE_W / 2 < swp_x < swn_x < exit_x(cell) + SITE_W / 2
        assert max(swp_y, swn_y) < bottom + 0.5


def test_every_other_port_is_labelled(drawing):
    found = set(labels(drawing, primitives.METAL1)) | set(labels(drawing, primitives.METAL2))
    assert {"vdda", "vss", "outp", "outn"} <= found


def test_output_buses_mirror_each_other(drawing):
    # The buses end together on the right and differ on the left by the loads' pitch alone.
    metal = drawing.region(primitives.METAL2).merged()
    buses = {}
    for name, y in switches.OUTPUTS.items():
        probe = db.Region(db.DBox(-1.0, y - 0.01, 1.0, y + 0.01).to_itype(primitives.DBU))
        pieces = [polygon.bbox().to_dtype(primitives.DBU) for polygon in metal.interacting(probe).each()]
        assert len(pieces) == 1
        buses[name] = pieces[0]
    assert buses["outp"].right == pytest.approx(buses["outn"].right)
    assert buses["outp"].left - buses["outn"].left == pytest.approx(switches.SEGMENT_PITCH)
    assert buses["outp"].height() == pytest.approx(buses["outn"].height())


def test_margins_are_positive(drawing):
    found = primitives.measure(drawing)
    assert found and all(margin is None or margin >= 0 for _, _, margin in found)
