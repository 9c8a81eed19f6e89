import numpy as np
import pytest

from thinstep import driver_skew, measure

VDD = 1.2
STEP = 20e-12
CELLS = 19
# Changes of the deck: (falling clock edge, code after it)
EDGES = ((60e-9, 255), (80e-9, 127), (100e-9, 128))
DELAY = 0.8e-9


def ramps(crossing, rising):
    """Breakpoints of the gate that rises and the one that falls, crossing at 90 % of VDD."""
    up = [(crossing - 0.18e-9, 0.0), (crossing + 0.02e-9, VDD)]
    down = [(crossing - 0.02e-9, VDD), (crossing + 0.18e-9, 0.0)]
    return (up, down) if rising else (down, up)


def waveforms(crossings=None, skip=(), glitch=None, bumps=()):
    """Switch gates that follow the deck's codes, each pair crossing DELAY after its edge unless told.

    crossings maps (edge, cell) to a crossing instant; skip lists (edge, cell) pairs that never switch;
    glitch is a (cell, instant) where a holding pair swaps over and back; bumps lists (gate, instant,
    height) triangles 0.2 ns wide added to a gate.
    """
    crossings = crossings or {}
    time = np.arange(40e-9, 105e-9 + STEP / 2, STEP)
    data = {"time": time}
    for k in range(CELLS):
        state = bool(driver_skew.bits(0)[k])
        swn = [(time[0], VDD * state)]
        swp = [(time[0], VDD * (not state))]
        for edge, code in EDGES:
            new = bool(driver_skew.bits(code)[k])
            if new == state or (edge, k) in skip:
                continue
            rise_n, fall_p = ramps(crossings.get((edge, k), edge + DELAY), new)
            swn += rise_n
            swp += fall_p
            state = new
        if glitch and glitch[0] == k:
            instant = glitch[1]
            for wave, level in ((swn, VDD * state), (swp, VDD * (not state))):
                wave += [(instant - 0.1e-9, level), (instant, VDD - level), (instant + 0.1e-9, level)]
        for name, wave in ((f"v(swn{k})", swn), (f"v(swp{k})", swp)):
            wave.sort()
            data[name] = np.interp(time, [t for t, _ in wave], [v for _, v in wave])
    for gate, instant, height in bumps:
        data[gate] = data[gate] + np.interp(time, [instant - 0.1e-9, instant, instant + 0.1e-9], [0, height, 0])
    return data


def write(folder, data, drop=None):
    names = [name for name in data if name != drop]
    rows = np.column_stack([data[name] for name in names])
    np.savetxt(folder / "driver_skew.dat", rows, header=" ".join(names), comments="", fmt="%.9e")


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


# CODES
def test_bits_of_the_measured_codes():
    assert driver_skew.bits(127).tolist() == [True] * 7 + [False] * 8 + [True] * 4
    assert driver_skew.bits(128).tolist() == [True] * 8 + [False] * 7 + [False] * 4
    assert driver_skew.bits(255).all() and not driver_skew.bits(0).any()
    with pytest.raises(measure.MeasureError):
        driver_skew.bits(256)


# CROSSINGS
def test_crossing_between_samples_is_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    swp = np.array([1.0, 1.0, 0.2, 0.0])
    swn = np.array([0.0, 0.4, 1.0, 1.0])
    # swn - swp goes from -0.6 to 0.8 between 1 and 2, so it crosses 0.6 / 1.4 of the way.
    [(instant, sign)] = driver_skew.crossings(time, swp, swn)
    assert instant == pytest.approx(1 + 0.6 / 1.4)
    assert sign == 1


def test_crossing_on_a_sample_is_found_once():
    time = np.arange(5.0)
    swp = np.array([1.0, 0.8, 0.5, 0.2, 0.0])
    swn = np.array([0.0, 0.2, 0.5, 0.8, 1.0])
    assert driver_skew.crossings(time, swp, swn) == [(2.0, 1)]
    assert driver_skew.crossings(time, swn, swp) == [(2.0, -1)]


# FIGURES
def test_known_skews_and_level(folder, capsys):
    # 0 to 255: cell 3 late by 12 ps and cell 17 early by 5 ps; 127 to 128: the bn cells 30 ps after cell 7.
    late = {(60e-9, 3): 60.812e-9, (60e-9, 17): 60.795e-9}
    late |= {(100e-9, k): 100.83e-9 for k in range(15, 19)}
    write(folder, waveforms(late))
    assert driver_skew.main() == 0
    found = figures(capsys)
    assert found["skew_0_255_ps"] == pytest.approx(17.0, abs=0.01)
    assert found["skew_127_128_ps"] == pytest.approx(30.0, abs=0.01)
    assert found["skew_ps"] == pytest.approx(30.0, abs=0.01)
    assert found["crossing_level_pct"] == pytest.approx(90.0, abs=0.05)
    # 19 crossings at 0.8 ns except two, then 1 at 0.8 ns and 4 at 0.83 ns
    delays = [0.8] * 17 + [0.812, 0.795] + [0.8] + [0.83] * 4
    assert found["delay_ns"] == pytest.approx(np.mean(delays), abs=1e-3)


@pytest.mark.parametrize("first, second", [(25e-12, 8e-12), (8e-12, 25e-12)])
def test_row_takes_the_larger_change_in_both_orders(folder, capsys, first, second):
    late = {(60e-9, 11): 60e-9 + DELAY + first, (100e-9, 16): 100e-9 + DELAY + second}
    write(folder, waveforms(late))
    assert driver_skew.main() == 0
    found = figures(capsys)
    assert found["skew_0_255_ps"] == pytest.approx(first * 1e12, abs=0.01)
    assert found["skew_127_128_ps"] == pytest.approx(second * 1e12, abs=0.01)
    assert found["skew_ps"] == pytest.approx(max(first, second) * 1e12, abs=0.01)


@pytest.mark.parametrize("early, late", [(0, 18), (18, 0)])
def test_skew_is_latest_minus_earliest_in_both_orders(folder, capsys, early, late):
    crossings = {(60e-9, early): 60.79e-9, (60e-9, late): 60.814e-9}
    write(folder, waveforms(crossings))
    assert driver_skew.main() == 0
    assert figures(capsys)["skew_0_255_ps"] == pytest.approx(24.0, abs=0.01)


def test_holding_pairs_do_not_count(folder, capsys):
    # Cells 8 to 14 fall at 80 ns only; a late fall there must not enter either figure.
    write(folder, waveforms({(80e-9, 9): 80.95e-9}))
    assert driver_skew.main() == 0
    found = figures(capsys)
    assert found["skew_0_255_ps"] == pytest.approx(0, abs=0.01)
    assert found["skew_127_128_ps"] == pytest.approx(0, abs=0.01)


# HELD GATES
def test_known_held_disturbance(folder, capsys):
    # 127 to 128 changes the masters of cells 7 and 15 to 18 at 90 ns; swn16 dips 7 mV meanwhile.
    write(folder, waveforms(bumps=[("v(swn16)", 90.4e-9, -7e-3)]))
    assert driver_skew.main() == 0
    assert figures(capsys)["held_disturbance_mv"] == pytest.approx(7.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(5e-3, 9e-3), (9e-3, 5e-3)])
def test_held_disturbance_takes_the_larger_in_both_orders(folder, capsys, first, second):
    # 0 to 255 changes every master at 50 ns, 255 to 127 those of cells 7 to 14 at 70 ns.
    write(folder, waveforms(bumps=[("v(swp3)", 50.3e-9, first), ("v(swn11)", 70.3e-9, -second)]))
    assert driver_skew.main() == 0
    assert figures(capsys)["held_disturbance_mv"] == pytest.approx(max(first, second) * 1e3, abs=0.01)


def test_held_disturbance_skips_cells_whose_master_holds(folder, capsys):
    # Cell 2's master keeps its code at 90 ns, and the slaves open only after the falling edge at 100 ns.
    write(folder, waveforms(bumps=[("v(swp2)", 90.4e-9, 20e-3), ("v(swn17)", 90.4e-9, 3e-3)]))
    assert driver_skew.main() == 0
    assert figures(capsys)["held_disturbance_mv"] == pytest.approx(3.0, abs=0.01)


def test_held_gates_with_no_bump_read_zero(folder, capsys):
    write(folder, waveforms())
    assert driver_skew.main() == 0
    assert figures(capsys)["held_disturbance_mv"] == pytest.approx(0.0, abs=0.01)


def test_held_disturbance_needs_a_changing_master():
    data = waveforms()
    with pytest.raises(measure.MeasureError, match="change no master"):
        driver_skew.held_disturbance(data, 90e-9, 128, 128)


def test_record_that_starts_after_a_hold_fails():
    # The record starts at 52 ns, after the rising edge at 50 ns.
    data = {name: values[600:] for name, values in waveforms().items()}
    with pytest.raises(measure.MeasureError, match="outside the record"):
        driver_skew.held_disturbance(data, 50e-9, 0, 255)


def test_held_gate_that_was_not_written_fails():
    data = waveforms()
    del data["v(swp16)"]
    with pytest.raises(measure.MeasureError, match="swp16"):
        driver_skew.held_disturbance(data, 90e-9, 127, 128)


# FAILURES
def test_pair_that_does_not_switch_fails(folder, capsys):
    write(folder, waveforms(skip=[(100e-9, 18)]))
    assert driver_skew.main() == 1
    assert "pair 18 crosses 0 times" in capsys.readouterr().err


def test_holding_pair_that_crosses_fails(folder, capsys):
    write(folder, waveforms(glitch=(2, 101e-9)))
    assert driver_skew.main() == 1
    assert "pair 2 crosses" in capsys.readouterr().err


def test_pair_that_switches_on_the_rising_edge_fails(folder, capsys):
    # A latch that runs through switches half a period early.
    write(folder, waveforms({(60e-9, 5): 50.8e-9}))
    assert driver_skew.main() == 1
    assert "before the clock edge" in capsys.readouterr().err


def test_gate_left_mid_rail_fails(folder, capsys):
    data = waveforms()
    data["v(swp4)"] = np.where(data["time"] > 64e-9, 0.6, data["v(swp4)"])
    write(folder, data)
    assert driver_skew.main() == 1
    assert "v(swp4) lies between 10 % and 90 %" in capsys.readouterr().err


def test_wrong_direction_fails(folder, capsys):
    data = waveforms()
    data["v(swp15)"], data["v(swn15)"] = data["v(swn15)"].copy(), data["v(swp15)"].copy()
    write(folder, data)
    assert driver_skew.main() == 1
    assert "pair 15 crosses the wrong way" in capsys.readouterr().err


def test_missing_file_fails(folder):
    assert driver_skew.main() == 1


def test_missing_gate_fails(folder):
    write(folder, waveforms(), drop="v(swn12)")
    assert driver_skew.main() == 1


def test_missing_time_fails(folder):
    write(folder, waveforms(), drop="time")
    assert driver_skew.main() == 1


def test_short_record_fails(folder):
    # The record stops at 80 ns, before the second measured change.
    data = {name: values[:2000] for name, values in waveforms().items()}
    write(folder, data)
    assert driver_skew.main() == 1


def test_garbled_file_fails(folder):
    (folder / "driver_skew.dat").write_text("time v(swp0)\n1e-9 garbled\n")
    assert driver_skew.main() == 1
