import re
from pathlib import Path

import klayout.db as db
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
    lines.add("master", 0.0, -2.85)
    lines.add("master", 1.0, -2.85)
    lines.add("slave", 0.9, 2.85)
    with pytest.raises(ValueError, match="master and slave"):
        lines.draw(drivers.primitives.Drawing("probe"), 1.0, "probe")


def test_jumpers_of_one_net_merge():
    lines = drivers.Lines()
    lines.add("slaveb", 0.5, 3.75)
    lines.add("slaveb", -1.0, 3.75)
    assert lines.spans["slaveb"] == pytest.approx((-1.0 - drivers.END, 3.75 + drivers.END))
    probe = drivers.primitives.Drawing("probe")
    lines.draw(probe, 1.0, "probe")
    assert probe.region(drivers.METAL3).merged().count() == 1


def test_no_clock_column_outside_the_middle_cell(drawing):
    metal2 = drawing.region(drivers.METAL2)
    for k in range(drivers.CELLS):
        for net in drivers.FEEDS:
            x = drivers.exit_x(k) + drivers.COLUMNS[net]
            probe = db.Region(db.DBox(x - 0.05, 0, x + 0.05, 40).to_itype(drivers.primitives.DBU))
            assert (metal2 & probe).is_empty() == (k != drivers.MIDDLE_CELL)
