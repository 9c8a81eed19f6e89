"""Figures of the thinstep benches, printed as 'name = value' from the files that a run wrote."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure

CELLS = 19
WEIGHTS = np.array([16] * 15 + [1, 2, 4, 8])


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def columns(*patterns):
    found = {}
    for pattern in patterns:
        paths = sorted(folder().glob(pattern))
        if not paths:
            raise measure.MeasureError(f"no {pattern} in {folder()}")
        for path in paths:
            found |= measure.read_wrdata(path)
    return found


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_VDD does not give the corner's supply") from None


def gate_names(prefix=""):
    return [f"v({prefix}swp{k})" for k in range(CELLS)] + [f"v({prefix}swn{k})" for k in range(CELLS)]


def check_levels(data, rows, vdd, what, prefix=""):
    """Fails the run where a switch gate sits mid-rail at a measured instant."""
    for name in gate_names(prefix):
        if name not in data:
            raise measure.MeasureError(f"{name} was not written")
        bad = measure.mid_rail(data[name][rows], vdd)
        if len(bad):
            raise measure.MeasureError(f"{name} lies between 10 % and 90 % of vdda at {what} {bad[0]}")


def unit_mc():
    data = columns("unit_mc_*.dat")
    cells = np.array([abs(data[f"i(vtail{k})"][0]) for k in range(CELLS)])
    singles = np.array([abs(value[0]) for name, value in data.items() if name.startswith("i(vsingle")])
    if len(singles) < 30:
        raise measure.MeasureError(f"only {len(singles)} single units")
    unit = cells.sum() / WEIGHTS.sum()
    steps = (cells[:15] - cells[15:].sum()) / unit - 1
    print(f"sigma_pct = {100 * singles.std(ddof=1) / singles.mean():.4f}")
    print(f"singles = {len(singles)}")
    print(f"step_sigma_lsb = {steps.std(ddof=1):.4f}")
    print(f"worst_step_lsb = {abs(measure.worst(steps)):.4f}")


# Code table of the linearity sweep, also typed into its deck by benches/decks.py
HOLD = 10e-9
EDGE = 100e-12
READ = 0.5e-9
REFERENCE = 10e-6


def linearity():
    data = columns("linearity_out.dat", "linearity_gates_*.dat")
    if "time" in data:
        # Code n is read READ before code n + 1 starts.
        instants = (np.arange(256) + 1) * HOLD - READ
        data = {name: measure.sample(data["time"], value, instants) for name, value in data.items() if name != "time"}
    levels = data["v(outp)"] - data["v(outn)"]
    if len(levels) != 256:
        raise measure.MeasureError(f"the sweep wrote {len(levels)} codes, not 256")
    check_levels(data, slice(None), supply(), "code")
    pin = np.mean(data["i(vpin)"])
    if pin <= 0:
        raise measure.MeasureError("no reference current flows into the pin")
    print(f"dnl_lsb = {abs(measure.worst(measure.dnl(levels))):.4f}")
    print(f"inl_lsb = {abs(measure.worst(measure.inl(levels))):.4f}")
    print(f"pin_ua = {1e6 * pin:.3f}")
    # Full scale against the reference: the sum of the cell currents scaled to a 10 uA pin current
    print(f"full_scale_ua = {1e6 * np.mean(np.abs(data['i(vload)'])) * REFERENCE / pin:.3f}")


def transient(name):
    data = columns(f"{name}_*.dat")
    if "time" not in data:
        raise measure.MeasureError(f"{name}: no time column")
    return data


def levels_at(data, instants):
    """Checks the switch gates at the given instants, read from the waveforms."""
    rows = {}
    for gate in gate_names("xdut."):
        if gate not in data:
            raise measure.MeasureError(f"{gate} was not written")
        rows[gate] = measure.sample(data["time"], data[gate], instants)
    for gate, values in rows.items():
        bad = measure.mid_rail(values, supply())
        if len(bad):
            raise measure.MeasureError(f"{gate} lies between 10 % and 90 % of vdda at {instants[bad[0]] * 1e9:.2f} ns")


def differential(data):
    return data["v(outp)"] - data["v(outn)"]


# Instants below follow the stimulus of each deck.
PERIOD = 20e-9
BEFORE_UPDATE = 0.2e-9


def ramp():
    data = transient("ramp")
    start = 60e-9
    instants = start + (np.arange(256) + 2) * PERIOD - BEFORE_UPDATE
    levels_at(data, instants)
    print(f"step_error_lsb = {measure.ramp_step_error(data['time'], differential(data), instants):.4f}")


def _window(data, first, last, value=None):
    """The record from the last sample at or before first up to last."""
    time = data["time"]
    begin = max(int(np.searchsorted(time, first, side="right")) - 1, 0)
    keep = slice(begin, int(np.searchsorted(time, last, side="right")))
    return time[keep], (differential(data) if value is None else value)[keep]


# Stretches of the step bench that hold their code across clock edges, a period clear of a step
HELD = ((30e-9, 60e-9 - BEFORE_UPDATE), (100e-9, 140e-9 - BEFORE_UPDATE), (160e-9, 200e-9 - BEFORE_UPDATE))


def step():
    data = transient("step")
    up, down, end = 80e-9, 140e-9, 200e-9
    high, low = measure.sample(data["time"], differential(data), [down - BEFORE_UPDATE, end - BEFORE_UPDATE])
    levels_at(data, np.array([down - BEFORE_UPDATE, end - BEFORE_UPDATE]))
    tolerance = 0.5 * (high - low) / 255
    rise = measure.settle_time(*_window(data, up, down - BEFORE_UPDATE), up, tolerance, high)
    fall = measure.settle_time(*_window(data, down, end - BEFORE_UPDATE), down, tolerance, low)
    print(f"settle_up_ns = {rise * 1e9:.3f}")
    print(f"settle_down_ns = {fall * 1e9:.3f}")
    print(f"settle_ns = {max(rise, fall) * 1e9:.3f}")

    # Glitch against each step, and clock feedthrough over cycles that hold their code
    lsb = (high - low) / 255
    time, value = data["time"], differential(data)
    start = measure.sample(time, value, [up - BEFORE_UPDATE])[0]
    up_area, up_peak = measure.excursion(time, value, up, down - BEFORE_UPDATE, start, high)
    down_area, down_peak = measure.excursion(time, value, down, end - BEFORE_UPDATE, high, low)
    print(f"glitch_up_pvs = {up_area * 1e12:.3f}")
    print(f"glitch_down_pvs = {down_area * 1e12:.3f}")
    print(f"glitch_full_scale_pvs = {max(up_area, down_area) * 1e12:.3f}")
    print(f"glitch_full_scale_peak_lsb = {max(up_peak, down_peak) / lsb:.2f}")
    feedthrough = 0.0
    for first, last in HELD:
        grid, held = measure.window(time, value, first, last)
        feedthrough = max(feedthrough, float(np.max(np.abs(held - held[-1]))))
    print(f"clock_feedthrough_lsb = {feedthrough / lsb:.3f}")


MIRROR_NODES = ["v(xdut.xbias.input)", "v(xdut.xbias.gate)", "v(xdut.xbias.cascode)"]


def release_instant(time, pd, level=None):
    """The last fall of pd through level, by default half its highest level."""
    time, pd = np.asarray(time, dtype=float), np.asarray(pd, dtype=float)
    level = pd.max() / 2 if level is None else level
    high = pd > level
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if pd.max() <= 0 or len(falls) == 0:
        raise measure.MeasureError("pd is never released")
    k = falls[-1]
    return float(time[k] + (level - pd[k]) / (pd[k + 1] - pd[k]) * (time[k + 1] - time[k]))


def wakeup():
    data = transient("wakeup")
    if "v(pd)" not in data:
        raise measure.MeasureError("v(pd) was not written")
    release, end = release_instant(data["time"], data["v(pd)"]), data["time"][-1]
    print(f"release_ns = {release * 1e9:.3f}")
    levels_at(data, np.array([end]))
    final = differential(data)[-1]
    if final <= 0:
        raise measure.MeasureError("the output at code 255 is not positive after wake-up")
    # 0.5 LSB of the differential output at code 255 is 1/255 of its value.
    time, value = _window(data, release, end)
    print(f"time_ns = {measure.settle_time(time, value, release, final / 255, final) * 1e9:.3f}")
    # 0.25 mV on vbias is about 0.2 % of the unit current at gm/ID near 8 /V.
    vbias = measure.settle_time(*_window(data, release, end, data["v(xdut.vbias)"]), release, 0.25e-3)
    print(f"vbias_settle_ns = {vbias * 1e9:.3f}")
    recovery = []
    for node in MIRROR_NODES:
        if node not in data:
            raise measure.MeasureError(f"{node} was not written")
        final_node = data[node][-1]
        recovery.append(measure.settle_time(*_window(data, release, end, data[node]), release, 0.01 * abs(final_node)))
    print(f"mirror_ns = {max(recovery) * 1e9:.3f}")


def quiet(name, instant=None):
    """Checks the switch gates at instant, or at the end of the record."""
    def check():
        data = transient(name)
        at = data["time"][-1] if instant is None else instant
        levels_at(data, np.array([at]))
        print(f"gates_checked_at_ns = {at * 1e9:.1f}")
    return check


COMMANDS = {"unit_mc": unit_mc, "linearity": linearity, "ramp": ramp, "step": step, "wakeup": wakeup,
            "supply": quiet("supply", 420e-9 - BEFORE_UPDATE), "powerdown": quiet("powerdown")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m thinstep.post {{{','.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    try:
        COMMANDS[argv[0]]()
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
