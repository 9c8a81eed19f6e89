import numpy as np
import pytest

from thinstep import measure


# TRANSFER
def test_ideal_transfer_has_no_error():
    levels = 0.5 + 0.01 * np.arange(256)
    assert np.allclose(measure.dnl(levels), 0)
    assert np.allclose(measure.inl(levels), 0)


def test_one_wide_step():
    levels = np.arange(9, dtype=float)
    levels[5:] += 0.5
    # LSB from the endpoints is 8.5 / 8, so the wide step reads 1.5 / 1.0625 - 1.
    assert measure.dnl(levels)[4] == pytest.approx(1.5 / 1.0625 - 1)
    assert measure.dnl(levels)[0] == pytest.approx(1 / 1.0625 - 1)


def test_bow_sign():
    code = np.arange(17, dtype=float)
    bowed = code + 0.04 * code * (16 - code)
    assert measure.inl(bowed)[8] == pytest.approx(2.56)
    assert measure.inl(2 * code - 0.04 * code * (16 - code))[8] == pytest.approx(-1.28)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.3, -0.5]) == -0.5
    assert measure.worst([-0.5, 0.3]) == -0.5
    assert measure.worst([0.2, 0.7, -0.1]) == 0.7


def test_falling_transfer_fails():
    with pytest.raises(measure.MeasureError):
        measure.dnl(np.arange(10.0)[::-1])


def test_garbled_levels_fail():
    with pytest.raises(measure.MeasureError):
        measure.inl([0.0, np.nan, 2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        measure.dnl([1.0, 2.0])


# RAMP
def test_ramp_step_error_from_samples():
    time = np.linspace(0, 10, 1001)
    staircase = np.floor(time)
    staircase[time >= 6] += 0.25
    instants = np.arange(10) + 0.5
    # Endpoint LSB is 9.25 / 9; the step into code 6 is 1.25 of it.
    assert measure.ramp_step_error(time, staircase, instants) == pytest.approx(1.25 * 9 / 9.25 - 1)


def test_sample_outside_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample([0, 1], [0, 1], [1.5])


# SETTLING
def test_settle_of_exponential():
    tau, step = 1.3e-9, 0.64
    time = np.linspace(0, 40e-9, 40001)
    rise = step * (1 - np.exp(-time / tau))
    tolerance = step / 510
    expected = tau * np.log(step / tolerance)
    assert measure.settle_time(time, rise, 0.0, tolerance, step) == pytest.approx(expected, rel=1e-3)
    fall = step - rise
    assert measure.settle_time(time, fall, 0.0, tolerance, 0.0) == pytest.approx(expected, rel=1e-3)


def test_settle_counts_from_event():
    time = np.linspace(0, 40e-9, 40001)
    delayed = np.where(time < 5e-9, 0.0, 1 - np.exp(-(time - 5e-9) / 1e-9))
    assert measure.settle_time(time, delayed, 5e-9, 0.01, 1.0) == pytest.approx(1e-9 * np.log(100), rel=1e-3)
    assert measure.settle_time(time, delayed, 0.0, 0.01, 1.0) == pytest.approx(5e-9 + 1e-9 * np.log(100), rel=1e-3)


def test_ringing_takes_last_entry():
    time = np.linspace(0, 20, 20001)
    ring = 1 - np.exp(-time / 2) * np.cos(3 * time)
    found = measure.settle_time(time, ring, 0.0, 0.01, 1.0)
    late = time[np.abs(ring - 1) > 0.01][-1]
    assert found == pytest.approx(late, abs=2e-3)


def test_never_settles_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 0.0, 0.01, 5.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 2.0, 0.01)


# LEVELS
def test_mid_rail_found():
    levels = np.array([0.0, 1.2, 0.05, 1.15, 0.6])
    assert list(measure.mid_rail(levels, 1.2)) == [4]
    assert list(measure.mid_rail(levels[:4], 1.2)) == []


# FILES
def test_read_wrdata(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(a) \n 0 1\n 1e-9 2\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(a)"]
    assert data["v(a)"][1] == 2


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 x\n", " time v(a)\n 0 1 2\n", " time v(a)\n 0 nan\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat")
