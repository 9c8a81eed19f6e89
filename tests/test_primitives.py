import klayout.db as db
import pytest

from layout import margins, primitives
from layout.primitives import ACTIV, CONT, GATPOLY, NWELL, PSD, box


def channel_area(drawing):
    return (drawing.region(ACTIV) & drawing.region(GATPOLY)).area() * primitives.DBU ** 2


# CUTS
def test_cuts_fill_a_span_evenly():
    # 0.8 um less 0.07 um at each end holds two 0.16 um cuts 0.18 um apart, and 0.98 um holds three.
    assert primitives.cuts_along(0, 0.8, 0.16, 0.18, 0.07) == pytest.approx([0.15, 0.65])
    assert primitives.cuts_along(0, 0.98, 0.16, 0.18, 0.07) == pytest.approx([0.15, 0.49, 0.83])


def test_cut_that_does_not_fit_is_left_out():
    assert primitives.cuts_along(0, 0.29, 0.16, 0.18, 0.07) == []
    assert primitives.cuts_along(0, 0.30, 0.16, 0.18, 0.07) == pytest.approx([0.15])


# MOS ROWS
@pytest.mark.parametrize("width, length, fingers", [(0.5, 0.13, 16), (2.0, 0.5, 1), (0.15, 2.0, 3)])
def test_row_channel_is_fingers_times_width_times_length(width, length, fingers):
    drawing = primitives.Drawing("row")
    primitives.mos_row(drawing, 0, 0, width, length, fingers, bars=("top", "bottom"))
    assert channel_area(drawing) == pytest.approx(fingers * width * length, rel=1e-6)
    assert (drawing.region(ACTIV) & drawing.region(GATPOLY)).count() == fingers


def test_row_pitch_for_wide_and_narrow_fingers():
    drawing = primitives.Drawing("rows")
    wide = primitives.mos_row(drawing, 0, 0, 1.0, 0.2, 2)
    narrow = primitives.mos_row(drawing, 0, 5, 0.15, 0.2, 2)
    # Contact 0.16 um with 0.11 um to each gate, or a 0.3 um pad with 0.07 um to each gate.
    assert wide.diffusions[1] - wide.diffusions[0] == pytest.approx(0.58)
    assert narrow.diffusions[1] - narrow.diffusions[0] == pytest.approx(0.64)


def test_row_contacts_every_diffusion_and_the_bar():
    drawing = primitives.Drawing("row")
    row = primitives.mos_row(drawing, 0, 0, 1.0, 0.13, 4, bars=("top",))
    cuts = drawing.region(CONT)
    for x in row.diffusions:
        assert not cuts.interacting(db.Region(box(x - 0.01, 0.4, x + 0.01, 0.6).to_itype(primitives.DBU))).is_empty()
    y1, y2 = row.bars["top"]
    assert y1 > row.y2
    assert not cuts.interacting(db.Region(box(0, y1, row.x2, y2).to_itype(primitives.DBU))).is_empty()


def test_pmos_row_has_select_over_the_gates():
    drawing = primitives.Drawing("row")
    primitives.mos_row(drawing, 0, 0, 1.0, 0.13, 2, pmos=True)
    gates = drawing.region(ACTIV) & drawing.region(GATPOLY)
    assert (gates - drawing.region(PSD)).is_empty()
    assert (gates.sized(300) - drawing.region(PSD)).is_empty()


def test_unknown_bar_side_fails():
    with pytest.raises(ValueError):
        primitives.mos_row(primitives.Drawing("row"), 0, 0, 1.0, 0.13, 1, bars=("left",))


# MARGINS
def test_tie_distance_leaves_out_n_plus_in_a_well():
    drawing = primitives.Drawing("ties")
    primitives.tie(drawing, box(-1.0, 0, -0.5, 1))
    drawing.add(ACTIV, box(0, 0, 4, 1))
    # An N-well tie 30 um away is N+ inside a well, which LU.b does not cover.
    primitives.tie(drawing, box(30, 0, 31, 1), nwell=True)
    found = primitives.measure(drawing)[0]
    assert found[1] == pytest.approx(4.5, abs=0.04)
    assert found[2] == pytest.approx(margins.TIE_DISTANCE - found[1])


def test_tie_distance_known_answer():
    drawing = primitives.Drawing("ties")
    primitives.tie(drawing, box(-1.0, 0, -0.5, 1))
    drawing.add(ACTIV, box(0, 0, 12, 1))
    # The far corner (12, 0) lies 12.5 um from the tie's right edge.
    assert primitives.measure(drawing)[0][1] == pytest.approx(12.5, abs=0.04)


def test_tie_in_a_well_is_no_substrate_tie():
    drawing = primitives.Drawing("ties")
    primitives.tie(drawing, box(-1.0, 0, -0.5, 1))
    drawing.add(ACTIV, box(0, 0, 12, 1))
    near = drawing.region(ACTIV).count()
    # A P+ area inside an NWell right beside the N+ must not count as its tie.
    drawing.add(ACTIV, box(12.5, 0, 13, 1))
    drawing.add(PSD, box(12.4, -0.1, 13.1, 1.1))
    drawing.add(NWELL, box(12.2, -0.5, 14, 1.5))
    assert drawing.region(ACTIV).count() > near
    assert primitives.measure(drawing)[0][1] == pytest.approx(12.5, abs=0.04)


def test_measure_without_a_tie_fails():
    drawing = primitives.Drawing("bare")
    drawing.add(ACTIV, box(0, 0, 4, 1))
    with pytest.raises(margins.MarginError):
        primitives.measure(drawing)


def test_report_fails_on_a_negative_margin(capsys):
    assert primitives.report([("space", 0.2, -0.02), ("other", None, None)]) is True
    assert primitives.report([("space", 0.3, 0.06), ("far", float("inf"), float("inf"))]) is False
    printed = capsys.readouterr().out
    assert "margin -0.020 um" in printed and "not drawn" in printed and "no such line" in printed


# VIAS
def test_via_pads_on_every_metal_or_between_only():
    for ends, padded in ((True, {"Metal1", "Metal2", "Metal3"}), (False, {"Metal2"})):
        drawing = primitives.Drawing("via")
        primitives.via(drawing, 0, 0, 1, 3, ends=ends)
        assert {name for name, layer in primitives.METAL_NAMES.items() if not drawing.region(layer).is_empty()} == padded
        assert drawing.region(primitives.VIA1).count() == 1 and drawing.region(primitives.VIA2).count() == 1
        assert drawing.region(primitives.VIA3).is_empty()
