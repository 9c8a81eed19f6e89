import math
import warnings
from pathlib import Path

import numpy as np

LEVEL_LOW = 0.1
LEVEL_HIGH = 0.9


class MeasureError(ValueError):
    """The input cannot give the figure."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_vecnames set), by vector name in lower case."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    with path.open() as stream:
        names = [name.lower() for name in stream.readline().split()]
        if not names:
            raise MeasureError(f"{path} is empty")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("error")
                rows = np.loadtxt(stream, ndmin=2)
        except (ValueError, UserWarning) as error:
            raise MeasureError(f"{path}: {error}") from None
    if rows.size == 0:
        raise MeasureError(f"{path} holds no data rows")
    if rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


def _levels(values, count=None):
    levels = np.asarray(values, dtype=float)
    if levels.ndim != 1 or len(levels) < 3 or not np.all(np.isfinite(levels)):
        raise MeasureError("a transfer needs three or more finite levels")
    if count is not None and len(levels) != count:
        raise MeasureError(f"{len(levels)} levels, expected {count}")
    return levels


def lsb(levels):
    """Endpoint LSB of a rising transfer."""
    levels = _levels(levels)
    step = (levels[-1] - levels[0]) / (len(levels) - 1)
    if step <= 0:
        raise MeasureError("the transfer does not rise from its first code to its last")
    return step


def dnl(levels):
    """DNL of codes 1 to N-1, in LSB."""
    levels = _levels(levels)
    return np.diff(levels) / lsb(levels) - 1


def inl(levels):
    """Endpoint-fit INL of every code, in LSB."""
    levels = _levels(levels)
    return (levels - levels[0]) / lsb(levels) - np.arange(len(levels))


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("nothing finite to take a worst of")
    return float(values[np.argmax(np.abs(values))])


def mid_rail(levels, vdd):
    """Indices of gate levels between 10 % and 90 % of vdd."""
    levels = np.asarray(levels, dtype=float)
    if vdd <= 0 or not np.all(np.isfinite(levels)):
        raise MeasureError("gate levels need a positive supply and finite values")
    share = levels / vdd
    return np.flatnonzero((share > LEVEL_LOW) & (share < LEVEL_HIGH))


def sample(time, value, instants):
    """value at each instant, linearly interpolated; every instant must lie inside the record."""
    time, value, instants = (np.asarray(array, dtype=float) for array in (time, value, instants))
    if len(time) < 2 or len(time) != len(value):
        raise MeasureError("a waveform needs matching time and value arrays")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError("an instant lies outside the record")
    return np.interp(instants, time, value)


def ramp_step_error(time, value, instants):
    """Worst |step / LSB - 1| of a ramp sampled once a code, LSB from the endpoints."""
    return float(np.max(np.abs(dnl(sample(time, value, instants)))))


def settle_time(time, value, start, tolerance, final=None):
    """Time from start to the last entry into final +- tolerance; final defaults to the last value."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value):
        raise MeasureError("a waveform needs matching time and value arrays")
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError("the event lies outside the record")
    final = value[-1] if final is None else final
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(value - final) > tolerance))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the waveform never enters its band before the record ends")
    # Crossing of the band edge between the last sample outside and the next one inside
    edge = final + math.copysign(tolerance, value[last] - final)
    span = value[last + 1] - value[last]
    fraction = (edge - value[last]) / span if span else 0.0
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def window(time, value, first, last):
    """The record from first to last, with both ends interpolated."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if not time[0] <= first < last <= time[-1]:
        raise MeasureError("a window lies outside the record")
    inside = (time > first) & (time < last)
    grid = np.concatenate([[first], time[inside], [last]])
    return grid, np.interp(grid, time, value)


def area(time, value):
    """Trapezoidal integral of value over time."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    return float(np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2))


def excursion(time, value, first, last, start, end):
    """Area and peak of the part of value between first and last that lies beyond start, away from end.

    This is the glitch against a step from start to end.
    """
    if end == start:
        raise MeasureError("a step needs two different levels")
    grid, values = window(time, value, first, last)
    against = np.clip(-np.sign(end - start) * (values - start), 0, None)
    return area(grid, against), float(against.max())
