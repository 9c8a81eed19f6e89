import numpy as np
import pytest

from thinstep import array_cells, measure

UNIT = 1.25e-6
IDEAL = UNIT * np.array([16.0] * 15 + [1, 2, 4, 8])


def write(folder, currents, vbias=0.55, names=None):
    names = names or ["vdda", "v(vbias)"] + [f"i(vtail{k})" for k in range(len(currents))]
    row = [1.2, vbias] + [-value for value in currents]
    (folder / "array_cells.dat").write_text(" ".join(names) + "\n" + " ".join(f"{value:.10e}" for value in row) + "\n")


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


# TRANSFER
def test_ideal_cells_give_a_straight_transfer():
    levels = array_cells.levels(IDEAL)
    assert np.allclose(levels, UNIT * np.arange(256))
    assert np.allclose(measure.dnl(levels), 0)


def test_unary_cells_turn_on_in_order():
    currents = IDEAL.copy()
    currents[14] *= 1.5
    levels = array_cells.levels(currents)
    # Cell 14 is the last unary cell, on from code 240 only.
    assert levels[239] == pytest.approx(UNIT * 239)
    assert levels[240] == pytest.approx(UNIT * (224 + 24))


def test_binary_bits_by_weight():
    levels = array_cells.levels(IDEAL) / UNIT
    assert levels[1] == pytest.approx(1)
    assert levels[8] == pytest.approx(8)
    # Bit 0 carrying the 8-unit cell breaks the transfer.
    swapped = IDEAL.copy()
    swapped[15], swapped[18] = swapped[18], swapped[15]
    assert array_cells.levels(swapped)[1] / UNIT == pytest.approx(8)


def test_one_wide_unary_cell():
    # Cell 0 at 16.5 units: the step into code 16 is 1.5 units, against an endpoint LSB of 255.5 / 255.
    currents = IDEAL.copy()
    currents[0] = 16.5 * UNIT
    dnl = measure.dnl(array_cells.levels(currents))
    assert dnl[15] == pytest.approx(1.5 * 255 / 255.5 - 1)
    assert abs(measure.worst(dnl)) == pytest.approx(1.5 * 255 / 255.5 - 1)


@pytest.mark.parametrize("high, low", [(3, 9), (9, 3)])
def test_worst_step_in_both_orders(folder, capsys, high, low):
    # One unary cell 0.3 units high and another 0.4 units low; the low one's step is the worst.
    currents = IDEAL.copy()
    currents[high] += 0.3 * UNIT
    currents[low] -= 0.4 * UNIT
    write(folder, currents)
    assert array_cells.main() == 0
    lsb = (255 - 0.1) / 255
    expected = max(abs((16 - 0.4 - 15) / lsb - 1), abs((16 + 0.3 - 15) / lsb - 1))
    assert float(figures(capsys)["dnl_lsb"]) == pytest.approx(expected, abs=1e-4)


def test_post_prints_full_scale_and_vbias(folder, capsys):
    write(folder, IDEAL, vbias=0.5812)
    assert array_cells.main() == 0
    found = figures(capsys)
    assert float(found["dnl_lsb"]) == pytest.approx(0, abs=1e-4)
    assert float(found["full_scale_ua"]) == pytest.approx(318.75, abs=1e-3)
    assert float(found["vbias_v"]) == pytest.approx(0.5812)


# BAD INPUT
def test_currents_of_the_wrong_sign_fail():
    with pytest.raises(measure.MeasureError):
        array_cells.levels(-IDEAL)


def test_wrong_count_or_nan_fails():
    with pytest.raises(measure.MeasureError):
        array_cells.levels(IDEAL[:18])
    garbled = IDEAL.copy()
    garbled[4] = np.nan
    with pytest.raises(measure.MeasureError):
        array_cells.levels(garbled)


def test_missing_file_fails(folder):
    assert array_cells.main() == 1


def test_missing_cell_fails(folder):
    write(folder, IDEAL[:18])
    assert array_cells.main() == 1


def test_garbled_file_fails(folder):
    (folder / "array_cells.dat").write_text("v(vbias) i(vtail0)\n0.55 nan-ish\n")
    assert array_cells.main() == 1
