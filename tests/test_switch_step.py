import math

import numpy as np
import pytest

from thinstep import measure, switch_step

VDD = 1.2
SWING = 0.32                             # each output's full-scale swing
UP, DOWN = switch_step.UP, switch_step.DOWN
TIME = np.arange(0, switch_step.END + 1e-12, 10e-12)
CHANGES = [UP - 40e-9, UP - 20e-9, UP, DOWN]  # 255, 0, 255, 0
START = [change + switch_step.EDGE / 2 for change in CHANGES]


def code_on():
    """1 while the code is 255."""
    on = np.zeros_like(TIME)
    for index, change in enumerate(CHANGES):
        on[TIME >= change] = 1.0 - index % 2
    return on


def differential(up_tau, down_tau):
    """Exponential settling from each change, with its own time constant, rising to +SWING and falling to -SWING."""
    value = np.full_like(TIME, -SWING)
    for index, start in enumerate(START):
        tau = up_tau if index % 2 == 0 else down_tau
        target = SWING if index % 2 == 0 else -SWING
        after = TIME >= start
        value[after] = target - 2 * target * np.exp(-(TIME[after] - start) / tau)
    return value


def write(folder, value, tails=None, drop=(), gate=None):
    on = code_on()
    columns = {"time": TIME, "v(outp)": 0.9 + value / 2, "v(outn)": 0.9 - value / 2}
    columns["v(tail0)"], columns["v(tail15)"] = tails or (np.full_like(TIME, 0.62), np.full_like(TIME, 0.6))
    for k in range(19):
        columns[f"v(swp{k})"] = VDD * (1 - on)
        columns[f"v(swn{k})"] = VDD * on
    if gate:
        name, level = gate
        columns[name] = np.full_like(TIME, level)
    names = [name for name in columns if name not in drop]
    table = np.column_stack([columns[name] for name in names])
    with (folder / "switch_step.dat").open("w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")


def settle(tau):
    """Time for an exponential of twice SWING to come within 0.5 LSB of the full-scale swing."""
    return tau * math.log(2 * SWING / (0.5 * 2 * SWING / 255))


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


# SETTLING
def test_known_settling_from_the_middle_of_the_edge(folder, capsys):
    write(folder, differential(1.2e-9, 1.2e-9))
    assert switch_step.main() == 0
    found = figures(capsys)
    # 1.2 ns x ln(510) = 7.48 ns; a tolerance off by 2 moves it by 0.83 ns, a start off by the edge 0.05 ns.
    assert found["settle_up_ns"] == pytest.approx(settle(1.2e-9) * 1e9, abs=0.02)
    assert found["settle_down_ns"] == pytest.approx(settle(1.2e-9) * 1e9, abs=0.02)


@pytest.mark.parametrize("up_tau, down_tau", [(1.2e-9, 0.8e-9), (0.8e-9, 1.2e-9)])
def test_worse_direction_in_both_orders(folder, capsys, up_tau, down_tau):
    write(folder, differential(up_tau, down_tau))
    assert switch_step.main() == 0
    found = figures(capsys)
    assert found["settle_up_ns"] == pytest.approx(settle(up_tau) * 1e9, abs=0.02)
    assert found["settle_down_ns"] == pytest.approx(settle(down_tau) * 1e9, abs=0.02)
    assert found["settle_ns"] == pytest.approx(settle(1.2e-9) * 1e9, abs=0.02)


def test_late_excursion_sets_the_settling(folder, capsys):
    # A 2 LSB kick 20 ns after a fast rise: the last entry into the band follows it.
    value = differential(0.3e-9, 0.3e-9)
    kick = (TIME > UP + 20e-9) & (TIME < UP + 21e-9)
    value[kick] += 2 * 2 * SWING / 255
    write(folder, value)
    assert switch_step.main() == 0
    assert figures(capsys)["settle_up_ns"] == pytest.approx(21 - 0.05, abs=0.02)


def test_swapped_sign_fails(folder, capsys):
    write(folder, -differential(1e-9, 1e-9))
    assert switch_step.main() == 1
    assert "does not rise" in capsys.readouterr().err


def test_output_still_moving_at_the_read(folder, capsys):
    # With an 8 ns time constant the level read 39.75 ns after the edge is itself 1.4 % short, and the band
    # around it is entered 37.76 ns after the edge, far past the row's limit.
    write(folder, differential(8e-9, 1e-9))
    assert switch_step.main() == 0
    found = figures(capsys)
    expected = -8 * math.log(math.exp(-39.75 / 8) + 1 / 510)
    assert found["settle_up_ns"] == pytest.approx(expected, abs=0.02)
    assert found["settle_ns"] == pytest.approx(expected, abs=0.02)


# TAILS
def test_lowest_tails_through_the_step_only(folder, capsys):
    msb, lsb = np.full_like(TIME, 0.62), np.full_like(TIME, 0.6)
    msb[(TIME > UP + 0.1e-9) & (TIME < UP + 0.2e-9)] = 0.41
    lsb[(TIME > DOWN + 0.1e-9) & (TIME < DOWN + 0.2e-9)] = 0.35
    # The warm-up changes before the measured steps are not counted.
    msb[(TIME > CHANGES[0] + 0.1e-9) & (TIME < CHANGES[0] + 0.2e-9)] = 0.1
    write(folder, differential(1e-9, 1e-9), tails=(msb, lsb))
    assert switch_step.main() == 0
    found = figures(capsys)
    assert found["tail_min_msb_v"] == pytest.approx(0.41)
    assert found["tail_min_lsb_v"] == pytest.approx(0.35)


# GATE LEVELS
@pytest.mark.parametrize("level", [0.5 * VDD, 0.11 * VDD, 0.89 * VDD])
def test_mid_rail_gate_fails(folder, capsys, level):
    write(folder, differential(1e-9, 1e-9), gate=("v(swn7)", level))
    assert switch_step.main() == 1
    assert "v(swn7)" in capsys.readouterr().err


# MISSING OR GARBLED INPUT
def test_missing_file_fails(folder, capsys):
    assert switch_step.main() == 1
    assert "switch_step.dat" in capsys.readouterr().err


@pytest.mark.parametrize("column", ["v(tail15)", "v(outn)", "v(swp18)"])
def test_missing_column_fails(folder, capsys, column):
    write(folder, differential(1e-9, 1e-9), drop=(column,))
    assert switch_step.main() == 1
    assert column in capsys.readouterr().err


def test_short_record_fails(folder):
    write(folder, differential(1e-9, 1e-9))
    data = measure.read_wrdata(folder / "switch_step.dat")
    short = {name: column[TIME < DOWN + 20e-9] for name, column in data.items()}
    with pytest.raises(measure.MeasureError):
        switch_step.figures(short, VDD)


def test_garbled_file_fails(folder, capsys):
    (folder / "switch_step.dat").write_text("time v(outp)\n0 0.9\n1e-9 nan-ish\n")
    assert switch_step.main() == 1


def test_missing_supply_fails(folder, monkeypatch):
    write(folder, differential(1e-9, 1e-9))
    monkeypatch.delenv("SIGNOFF_VDD")
    assert switch_step.main() == 1
