import re
from pathlib import Path

import pytest

from layout import drivers

SCHEMATIC = Path(__file__).resolve().parents[1] / "design" / "thinstep_drivers.sp"


def subcircuit(name):
    """Ports and device lines of one subcircuit of the schematic, continuation lines joined."""
    lines, joined = SCHEMATIC.read_text().splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    start = next(k for k, line in enumerate(joined) if line.split()[:2] == [".subckt", name])
    end = next(k for k in range(start, len(joined)) if joined[k].startswith(".ends"))
    return joined[start].split()[2:], joined[start + 1:end]


@pytest.fixture(scope="module")
def drawing():
    return drivers.draw()


def test_every_port_is_labelled_once_on_metal(drawing):
    ports, _ = subcircuit("thinstep_drivers")
    found = []
    for layer in drivers.primitives.METALS:
        texts = drawing.top.shapes(drawing.layout.layer(layer[0], drivers.primitives.TEXT))
        found += [shape.text_string for shape in texts.each()]
    assert sorted(found) == sorted(ports)


def test_outputs_leave_at_the_top_inside_their_slot(drawing):
    top = drawing.top.dbbox().top
    texts = drawing.top.shapes(drawing.layout.layer(drivers.METAL2[0], drivers.primitives.TEXT))
    where = {shape.text_string: shape.dtext for shape in texts.each()}
    for k in range(drivers.CELLS):
        swp, swn = where[f"swp{k}"], where[f"swn{k}"]
        centre = drivers.exit_x(k)
        assert centre - drivers.HALF < swp.x < swn.x < centre + drivers.HALF
        assert swp.y == pytest.approx(top - 0.25) and swn.y == pytest.approx(top - 0.25)


def test_dummy_widths_follow_the_schematic():
    _, devices = subcircuit("thinstep_drivers")
    widths = {}
    for line in devices:
        match = re.match(r"xmatch[pn](\d+) .* w=([0-9.]+)u", line)
        if match:
            widths.setdefault(int(match.group(1)), set()).add(float(match.group(2)))
    assert widths == {k: {fingers * drivers.DUMMY_W} for k, fingers in drivers.DUMMY_FINGERS.items()}


def test_jumpers_of_two_nets_may_not_overlap():
    lines = drivers.Lines()
    lines.add("pullp", 0.0, -3.69)
    lines.add("pullp", 1.0, -3.69)
    lines.add("pulln", 0.9, 3.69)
    with pytest.raises(ValueError, match="pullp and pulln"):
        lines.draw(drivers.primitives.Drawing("probe"), 1.0, "probe")


def test_jumpers_of_one_net_merge():
    lines = drivers.Lines()
    lines.add("pulln", 0.5, 3.69)
    lines.add("pulln", -1.0, 3.69)
    assert lines.spans["pulln"] == pytest.approx((-1.0 - drivers.END, 3.69 + drivers.END))
    probe = drivers.primitives.Drawing("probe")
    lines.draw(probe, 1.0, "probe")
    assert probe.region(drivers.METAL3).merged().count() == 1


def test_short_jumper_grows_to_the_metal3_area():
    lines = drivers.Lines()
    lines.add("mastercopy", -2.46, -2.87)
    probe = drivers.primitives.Drawing("probe")
    lines.draw(probe, 1.0, "probe")
    assert probe.region(drivers.METAL3).area() * drivers.primitives.DBU ** 2 >= 0.144


HELD = ("pullp", "pulln", "swp", "swn")


def cell_spans():
    """Heights that each column of one driver spans."""
    pairs, rows, _ = drivers.bands(10.0)
    reach = drivers.draw_driver(drivers.primitives.Drawing("probe"), 0.0, pairs, rows, None)
    return {net: (min(ys), max(ys)) for net, ys in reach.items()}


def test_a_shield_parts_every_held_column_from_the_switching_ones():
    spans = cell_spans()
    for held in HELD:
        for net, (low, high) in spans.items():
            if net in HELD or high < spans[held][0] or low > spans[held][1]:
                continue
            ends = sorted((drivers.COLUMNS[held], drivers.COLUMNS[net]))
            assert any(ends[0] < shield < ends[1] for shield in drivers.SHIELDS), (held, net)


def test_p_and_n_columns_mirror_each_other():
    for p_net, n_net in (("swp", "swn"), ("mastercopy", "masterb")):
        assert drivers.COLUMNS[p_net] == -drivers.COLUMNS[n_net]
    assert sorted(drivers.SHIELDS) == sorted(-x for x in drivers.SHIELDS)


def test_pullp_keeps_further_from_its_shield_than_pulln():
    pullp, pulln = -drivers.COLUMNS["pullp"], drivers.COLUMNS["pulln"]
    shield = max(drivers.SHIELDS)
    assert shield + drivers.PITCH <= pulln < pullp <= drivers.HALF - drivers.PITCH


def test_joined_diffusions_take_their_stub_inside():
    row = dict(kind="nmos", gap=0.51,
               chains=[["mastercopy", (0.4, 0.13, "clockb"), "pullp"], ["pullp", (0.15, 0.13, "pulln"), "vss"]])
    found, joins = drivers.terminals(row)
    [(x1, x2)] = joins
    assert [net for net, _ in found] == ["mastercopy", "pullp"]
    assert abs(dict(found)["pullp"]) == pytest.approx(min(abs(x1), abs(x2)))


def test_clock_feeds_only_in_the_middle_cell(drawing):
    metal4 = drawing.region(drivers.METAL4).bbox().to_dtype(drivers.primitives.DBU)
    centre = drivers.exit_x(drivers.MIDDLE_CELL)
    assert centre - drivers.HALF - 0.2 < metal4.left and metal4.right < centre + drivers.HALF + 0.2
