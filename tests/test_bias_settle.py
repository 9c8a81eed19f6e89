import numpy as np
import pytest

from thinstep import bias_settle, measure

FULL = 320e-6
TAU = 8e-9
EDGE = 100e-12
END = 500e-9


def pd_wave(time, pulses, level=1.2):
    """pd high over each (start, stop) pulse, with linear edges."""
    wave = np.zeros_like(time)
    for start, stop in pulses:
        rise = np.clip((time - start) / EDGE, 0, 1)
        fall = np.clip((time - stop) / EDGE, 0, 1)
        wave = np.maximum(wave, level * (rise - fall))
    return wave


def recovery(time, release, tau=TAU, final=FULL):
    """Zero up to the release, then an exponential approach to final."""
    return np.where(time > release, final * (1 - np.exp(-(time - release) / tau)), 0.0)


def grid(end=END):
    return np.linspace(0, end, 50001)


def write(folder, time, pd, current, names=("time", "v(pd)", "iarray")):
    rows = np.column_stack([time, pd, current])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"
    (folder / bias_settle.DATA).write_text(text)


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


# RELEASE
def test_release_at_half_of_the_fall():
    time = grid()
    assert bias_settle.release(time, pd_wave(time, [(50e-9, 300e-9)])) == pytest.approx(300e-9 + EDGE / 2, abs=2e-12)


def test_release_at_half_of_a_low_supply():
    time = grid()
    assert bias_settle.release(time, pd_wave(time, [(50e-9, 300e-9)], 1.08)) == pytest.approx(300.05e-9, abs=2e-12)


@pytest.mark.parametrize("pulses", [[(20e-9, 60e-9), (100e-9, 300e-9)], [(20e-9, 200e-9), (250e-9, 300e-9)]])
def test_release_is_the_last_fall_whichever_pulse_is_longer(pulses):
    time = grid()
    assert bias_settle.release(time, pd_wave(time, pulses)) == pytest.approx(300.05e-9, abs=2e-12)


def test_rising_edge_alone_is_no_release():
    time = grid()
    with pytest.raises(measure.MeasureError):
        bias_settle.release(time, pd_wave(time, [(300e-9, 1.0)]))


def test_pd_that_never_swings_is_refused():
    time = grid()
    with pytest.raises(measure.MeasureError):
        bias_settle.release(time, np.full_like(time, 1.2))


# SETTLING
def test_exponential_recovery_settles_at_tau_times_log_of_the_band():
    time = grid()
    pd = pd_wave(time, [(50e-9, 300e-9)])
    value = bias_settle.settle_ns(time, pd, recovery(time, 300.05e-9))
    assert value == pytest.approx(1e9 * TAU * np.log(1 / bias_settle.TOLERANCE), rel=0.005)


def test_settling_scales_with_the_time_constant():
    time = grid()
    pd = pd_wave(time, [(50e-9, 300e-9)])
    slow = bias_settle.settle_ns(time, pd, recovery(time, 300.05e-9, tau=2 * TAU))
    fast = bias_settle.settle_ns(time, pd, recovery(time, 300.05e-9, tau=TAU))
    assert slow / fast == pytest.approx(2, rel=0.01)


@pytest.mark.parametrize("early, late", [(0.01, 0.004), (0.004, 0.01)])
def test_the_last_excursion_counts_whichever_is_larger(early, late):
    # Two bumps out of the band, at 40 ns and 70 ns after the release; the answer is the end of the second.
    time = grid()
    pd = pd_wave(time, [(50e-9, 300e-9)])
    current = recovery(time, 300.05e-9, tau=1e-9)
    for at, size in ((340e-9, early), (370e-9, late)):
        current = current + FULL * size * np.exp(-(((time - at) / 2e-9) ** 2))
    value = bias_settle.settle_ns(time, pd, current)
    # Gaussian bump of height size falls to 0.2 % at sqrt(ln(size / 0.002)) widths past its peak
    expected = 70 + 2 * np.sqrt(np.log(late / bias_settle.TOLERANCE))
    assert value == pytest.approx(expected - 0.05, abs=0.1)


def test_overshoot_settles_from_above():
    time = grid()
    pd = pd_wave(time, [(50e-9, 300e-9)])
    current = FULL * (1 + 0.05 * np.exp(-(time - 320e-9) / 5e-9))
    current = np.where(time > 300.05e-9, np.where(time > 320e-9, current, FULL * 1.05), 0.0)
    value = bias_settle.settle_ns(time, pd, current)
    assert value == pytest.approx(20 - 0.05 + 5 * np.log(0.05 / 0.002), abs=0.05)


def test_current_that_never_settles_is_refused():
    time = grid()
    pd = pd_wave(time, [(50e-9, 300e-9)])
    current = recovery(time, 300.05e-9) * (1 + 0.01 * np.sin(2 * np.pi * time / 3e-9))
    with pytest.raises(measure.MeasureError):
        bias_settle.settle_ns(time, pd, current)


def test_current_that_ignores_power_down_is_refused():
    time = grid()
    pd = pd_wave(time, [(50e-9, 300e-9)])
    with pytest.raises(measure.MeasureError):
        bias_settle.settle_ns(time, pd, np.full_like(time, FULL))


def test_negative_current_is_refused():
    time = grid()
    pd = pd_wave(time, [(50e-9, 300e-9)])
    with pytest.raises(measure.MeasureError):
        bias_settle.settle_ns(time, pd, -recovery(time, 300.05e-9))


# SCRIPT
def test_main_prints_the_figure(folder, capsys):
    time = grid()
    write(folder, time, pd_wave(time, [(50e-9, 300e-9)]), recovery(time, 300.05e-9))
    assert bias_settle.main() == 0
    assert float(figures(capsys)["settle_ns"]) == pytest.approx(1e9 * TAU * np.log(500), rel=0.005)


def test_missing_file_fails(folder, capsys):
    assert bias_settle.main() == 1
    assert "missing" in capsys.readouterr().err


def test_missing_column_fails(folder, capsys):
    time = grid()
    names = ("time", "v(pd)", "i(vtail)")
    write(folder, time, pd_wave(time, [(50e-9, 300e-9)]), recovery(time, 300.05e-9), names)
    assert bias_settle.main() == 1
    assert "iarray" in capsys.readouterr().err


def test_garbled_file_fails(folder, capsys):
    (folder / bias_settle.DATA).write_text("time v(pd) iarray\n0 1.2 0\n1e-9 garbage 1e-6\n")
    assert bias_settle.main() == 1
    assert figures(capsys) == {}
