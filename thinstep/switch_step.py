"""Settling of the switches' full-scale step, and the lowest tails through it."""

import sys

import numpy as np

from . import measure, post

# STIMULUS OF THE DECK
# The inverter inputs change over EDGE from each instant below; settling counts from the middle of that edge.
UP, DOWN, END = 45e-9, 85e-9, 125e-9
EDGE = 100e-12
READ = 0.2e-9                            # before the next change
MSB_TAIL, LSB_TAIL = "v(tail0)", "v(tail15)"


def figures(data, vdd):
    """Settling times in s and lowest tails in V, from the columns of switch_step.dat."""
    for name in ("time", "v(outp)", "v(outn)", MSB_TAIL, LSB_TAIL):
        if name not in data:
            raise measure.MeasureError(f"{name} was not written")
    time = data["time"]
    value = data["v(outp)"] - data["v(outn)"]
    reads = np.array([UP, DOWN, END]) - READ
    sampled = {name: measure.sample(time, column, reads) for name, column in data.items() if name != "time"}
    post.check_levels(sampled, slice(None), vdd, "read instant")

    # FINAL LEVELS
    before, high, low = sampled["v(outp)"] - sampled["v(outn)"]
    if not high > max(before, low):
        raise measure.MeasureError("the output does not rise from code 0 to code 255")
    tolerance = 0.5 * (high - low) / 255

    # SETTLING
    up_start, down_start = UP + EDGE / 2, DOWN + EDGE / 2
    rise = measure.settle_time(*measure.window(time, value, up_start, reads[1]), up_start, tolerance, high)
    fall = measure.settle_time(*measure.window(time, value, down_start, reads[2]), down_start, tolerance, low)

    # TAILS
    after = time >= UP
    return {
        "settle_ns": max(rise, fall) * 1e9,
        "settle_up_ns": rise * 1e9,
        "settle_down_ns": fall * 1e9,
        "tail_min_msb_v": float(data[MSB_TAIL][after].min()),
        "tail_min_lsb_v": float(data[LSB_TAIL][after].min()),
    }


def main():
    try:
        found = figures(post.columns("switch_step.dat"), post.supply())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if name.endswith("_v") else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
