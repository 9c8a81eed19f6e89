import os
import sys
from pathlib import Path

import numpy as np

from . import measure, post

DATA = "bias_settle.dat"
TOLERANCE = 0.002                        # 0.5 LSB of full scale
FINAL_WINDOW = 10e-9


def release(time, pd):
    """Instant of pd's last fall through half its level, interpolated between samples."""
    time, pd = np.asarray(time, dtype=float), np.asarray(pd, dtype=float)
    if len(time) < 2 or len(time) != len(pd):
        raise measure.MeasureError("pd needs matching time and value arrays")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not increase")
    high, low = pd.max(), pd.min()
    if high <= 0 or high - low < 0.5 * high:
        raise measure.MeasureError("pd never swings between its levels")
    return post.release_instant(time, pd, (high + low) / 2)


def final_value(time, current, window=FINAL_WINDOW):
    """Time average of the current over the last window of the record."""
    grid, values = measure.window(time, current, time[-1] - window, time[-1])
    return measure.area(grid, values) / window


def settle_ns(time, pd, current):
    """Time from the release of pd to the current's last entry into 0.2 % of its final value, in ns."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    start = release(time, pd)
    if start >= time[-1] - FINAL_WINDOW:
        raise measure.MeasureError("the release lies inside the final window")
    final = final_value(time, current)
    if final <= 0:
        raise measure.MeasureError("the array current does not settle to a positive value")
    band = TOLERANCE * final
    if abs(np.interp(start, time, current) - final) <= band:
        raise measure.MeasureError("the array current was already settled at the release")
    return 1e9 * measure.settle_time(time, current, start, band, final)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / DATA
    try:
        data = measure.read_wrdata(path)
        missing = [name for name in ("time", "v(pd)", "iarray") if name not in data]
        if missing:
            raise measure.MeasureError(f"{path} lacks {', '.join(missing)}")
        value = settle_ns(data["time"], data["v(pd)"], data["iarray"])
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
