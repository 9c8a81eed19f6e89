"""Skew of the switch-gate crossings of the 19 drivers, from the driver_skew bench."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, post
from .model import bits

CELLS = 19

# Instants of the deck's stimulus: the clock source falls at each change, and the codes have reached
# the buffers 15 ns before it, after the previous edge has settled.
CHANGES = (("0_255", 60e-9, 0, 255), ("127_128", 100e-9, 127, 128))
LEAD = 15e-9
SETTLED = 4.5e-9
BEFORE = 0.2e-9

# Rising edges of the clock source at which the masters take a new code while the slaves still hold the
# last one, until the falling edge half a period later
HOLDS = ((50e-9, 0, 255), (70e-9, 255, 127), (90e-9, 127, 128))
HALF_PERIOD = 10e-9


def crossings(time, swp, swn):
    """Instants where swn - swp changes sign, interpolated between samples, and the sign after each."""
    time, difference = np.asarray(time, dtype=float), np.asarray(swn, dtype=float) - np.asarray(swp, dtype=float)
    found = []
    for k in np.flatnonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0):
        fraction = difference[k] / (difference[k] - difference[k + 1])
        found.append((float(time[k] + fraction * (time[k + 1] - time[k])), int(np.sign(difference[k + 1]))))
    # A sample that lands exactly on the crossing
    for k in np.flatnonzero(difference[1:-1] == 0) + 1:
        if np.sign(difference[k - 1]) * np.sign(difference[k + 1]) < 0:
            found.append((float(time[k]), int(np.sign(difference[k + 1]))))
    return sorted(found)


def change(data, edge, before, after, vdd):
    """Crossing instants and levels of the pairs that switch at one falling edge.

    Every pair must cross exactly once between the end of the previous cycle and the read after the
    edge if its input changes, in the direction of the change and not before the edge, and never
    otherwise.
    """
    time = data["time"]
    grid, _ = measure.window(time, time, edge - LEAD, edge + SETTLED)
    switching = bits(before) != bits(after)
    if not switching.any():
        raise measure.MeasureError(f"codes {before} and {after} switch no pair")
    instants, levels = [], []
    for k in range(CELLS):
        swp = np.interp(grid, time, data[f"v(swp{k})"])
        swn = np.interp(grid, time, data[f"v(swn{k})"])
        found = crossings(grid, swp, swn)
        if not switching[k]:
            if found:
                raise measure.MeasureError(f"pair {k} crosses at {found[0][0] * 1e9:.3f} ns but should hold")
            continue
        if len(found) != 1:
            raise measure.MeasureError(f"pair {k} crosses {len(found)} times from {before} to {after}, not once")
        instant, sign = found[0]
        if sign != (1 if bits(after)[k] else -1):
            raise measure.MeasureError(f"pair {k} crosses the wrong way from {before} to {after}")
        if instant < edge:
            raise measure.MeasureError(f"pair {k} crosses at {instant * 1e9:.3f} ns, before the clock edge")
        instants.append(instant)
        levels.append(float(np.interp(instant, grid, swp)) / vdd)
    return np.array(instants), np.array(levels)


def held_disturbance(data, edge, before, after):
    """Largest excursion of the switch gates of the cells whose master changes at a rising edge.

    Each gate is taken against its own level just before the edge, up to the falling edge that follows.
    """
    time = data["time"]
    grid, _ = measure.window(time, time, edge - BEFORE, edge + HALF_PERIOD)
    changing = np.flatnonzero(bits(before) != bits(after))
    if not len(changing):
        raise measure.MeasureError(f"codes {before} and {after} change no master")
    worst = 0.0
    for k in changing:
        for side in ("swp", "swn"):
            name = f"v({side}{k})"
            if name not in data:
                raise measure.MeasureError(f"{name} was not written")
            gate = np.interp(grid, time, data[name])
            worst = max(worst, float(np.max(np.abs(gate - gate[0]))))
    return worst


def main():
    try:
        data = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "driver_skew.dat")
        if "time" not in data:
            raise measure.MeasureError("driver_skew.dat has no time column")
        vdd = post.supply()
        reads = np.array([instant for _, edge, _, _ in CHANGES for instant in (edge - BEFORE, edge + SETTLED)])
        post.check_levels({name: measure.sample(data["time"], data[name], reads)
                           for name in post.gate_names() if name in data}, slice(None), vdd, "read")
        skews, levels, delays = {}, [], []
        for name, edge, before, after in CHANGES:
            instants, shares = change(data, edge, before, after, vdd)
            skews[name] = instants.max() - instants.min()
            levels.extend(shares)
            delays.extend(instants - edge)
        disturbance = max(held_disturbance(data, edge, before, after) for edge, before, after in HOLDS)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, skew in skews.items():
        print(f"skew_{name}_ps = {skew * 1e12:.2f}")
    print(f"skew_ps = {max(skews.values()) * 1e12:.2f}")
    print(f"crossing_level_pct = {100 * np.mean(levels):.1f}")
    print(f"delay_ns = {np.mean(delays) * 1e9:.3f}")
    print(f"held_disturbance_mv = {disturbance * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
