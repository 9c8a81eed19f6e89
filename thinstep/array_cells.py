"""Worst DNL of the transfer built from the source array's 19 cell currents."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure

UNARY = 15
BITS = 4
CELLS = UNARY + BITS
CODES = 256


def levels(currents):
    """Output current at every code: unary cells k < n // 16 and binary bit j of n % 16 are on."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CELLS,) or not np.all(np.isfinite(currents)):
        raise measure.MeasureError(f"expected {CELLS} finite cell currents")
    if np.any(currents <= 0):
        raise measure.MeasureError("a cell current is not positive")
    codes = np.arange(CODES)
    unary = np.concatenate([[0.0], np.cumsum(currents[:UNARY])])[codes // 16]
    binary = sum(((codes >> bit) & 1) * currents[UNARY + bit] for bit in range(BITS))
    return unary + binary


def cell_currents(folder):
    """The 19 currents that the array draws from its tails, in A, and vbias in V."""
    data = measure.read_wrdata(Path(folder) / "array_cells.dat")
    try:
        currents = [-data[f"i(vtail{k})"][0] for k in range(CELLS)]
        vbias = data["v(vbias)"][0]
    except KeyError as missing:
        raise measure.MeasureError(f"array_cells.dat lacks {missing}") from None
    return np.array(currents), vbias


def main():
    try:
        currents, vbias = cell_currents(os.environ.get("SIGNOFF_DIR", "."))
        dnl = measure.dnl(levels(currents))
        print(f"dnl_lsb = {abs(measure.worst(dnl)):.4f}")
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"full_scale_ua = {1e6 * currents.sum():.3f}")
    print(f"vbias_v = {vbias:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
