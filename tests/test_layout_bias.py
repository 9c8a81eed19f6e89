import numpy as np
import pytest

from layout import bias, primitives


def centroid(row, net):
    return np.mean(row.xs(net))


def fingers_on(row, net):
    """Fingers with a diffusion of net on either side."""
    names = dict(row.diffusions)
    near = lambda x: min(names, key=lambda at: abs(at - x))  # noqa: E731
    return sum(net in (names[near(x1 - bias.HALF)], names[near(x2 + bias.HALF)]) for x1, x2, _ in row.gates)


def drawn(nets, gates, size=(2.0, 0.3)):
    return bias.islands(primitives.Drawing("probe"), 0.0, 0.0, *size, nets, gates)


# BANK
@pytest.mark.parametrize("parts", [1, 5, 7])
def test_bank_rows_hold_every_unit(parts):
    sizes = bias.split(bias.BANK_UNITS, parts)
    assert sum(sizes) == bias.BANK_UNITS
    assert max(sizes) - min(sizes) <= 1
    assert sizes == sorted(sizes, reverse=True)


def test_bank_sub_rows_chain_from_vss_to_vbias():
    # An odd number of sub-rows for every device leaves each device's upper node on top.
    assert all(parts % 2 == 1 for _, _, parts, _, _ in bias.BANK_STACK)
    assert [stack[3] for stack in bias.BANK_STACK][0] == "vbias"
    assert [stack[4] for stack in bias.BANK_STACK][-1] == "vss"


# MIRROR
def test_mirror_ratio_and_input_in_the_middle():
    nets, gates = bias.main_nets()
    row = drawn(nets, gates)
    assert len(row.xs("is")) == 1
    assert len(row.xs("os")) == 2 * bias.MIRROR_UNITS
    assert gates.count("gate") == 2 * (2 * bias.MIRROR_UNITS + 1)
    assert centroid(row, "os") == pytest.approx(row.xs("is")[0])
    assert gates[0] == gates[-1] == "vdda"


def test_cascode_row_centred_on_the_input_unit():
    nets, gates = bias.cascode_nets()
    row = drawn(nets, gates, bias.CASCODE)
    assert centroid(row, "vbias") == pytest.approx(row.xs("gate")[0])
    assert centroid(row, "os") == pytest.approx(row.xs("gate")[0])
    assert len(row.xs("vbias")) == 2 * bias.MIRROR_UNITS


# NMOS STACKS
@pytest.mark.parametrize("rows, size, a, b, fingers", [
    (bias.top_nets, bias.TOP_DEVICE, "input", "cascode", 8),
    (bias.mid_nets, bias.MID_DEVICE, "m1a", "m1b", 2),
    (bias.bottom_nets, bias.BOTTOM_DEVICE, "m2a", "m2b", 2),
])
def test_stack_rows_share_one_centroid(rows, size, a, b, fingers):
    nets, gates = rows()
    row = drawn(nets, gates, size)
    assert centroid(row, a) == pytest.approx(centroid(row, b))
    assert fingers_on(row, a) == fingers_on(row, b) == fingers
    assert gates[0] == gates[-1] == "vss"
    assert size[0] * fingers == {"input": 32, "m1a": 8, "m2a": 2}[a]
