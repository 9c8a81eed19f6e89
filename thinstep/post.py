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


def gate_names():
    return [f"v(xdut.swp{k})" for k in range(CELLS)] + [f"v(xdut.swn{k})" for k in range(CELLS)]


def check_levels(data, rows, vdd, what):
    """Fails the run where a switch gate sits mid-rail at a measured instant."""
    for name in gate_names():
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


COMMANDS = {"unit_mc": unit_mc}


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
