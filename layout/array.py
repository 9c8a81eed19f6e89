#!/usr/bin/env python3
"""Draws the TST source array from the placement table and writes build/gds/thinstep_array.gds."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if __name__ == "__main__":
    # The script's own folder would hide the standard array module.
    sys.path[0] = str(ROOT)

from layout import primitives  # noqa: E402
from layout.primitives import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, PSD, VIA1, VIA2, VIA, box  # noqa: E402

sys.path.insert(0, str(ROOT / "design"))
import array_netlist  # noqa: E402

PLACEMENT = ROOT / "design" / "placement.txt"
TARGET = ROOT / "build" / "gds" / "thinstep_array.gds"
TOP = "thinstep_array"
TAILS = 19

# UNIT
# Unit coordinates: x from the source end, y from the bottom of the active area, with the drain and
# the vss rail on the +y side and the gate contact and the vbias line on the -y side.
# Diffusions from the source end: s, m4, m3, m2, m1, d. Each inner one holds a contact 0.11 um clear of
# both gates; m1 is wider, so the step from MS to MD width sits 0.2 um from MS1 and 0.36 um from MD (Act.c).
MS_W, MS_L = 0.5, 1.3
MD_W, MD_L = 1.0, 0.5
END = 0.34                               # outer diffusion: 0.07 + 0.16 contact + 0.11
GAPS = [0.40, 0.40, 0.40, 0.56]          # m4, m3, m2, m1
ENDCAP = 0.18
SPINE = (-0.34, -0.18)                   # gate poly that joins the five fingers
GATE_PAD = (-0.48, -0.18)                # spine widened round the gate contact
GATE_FINGER = 2                          # gate contact below MS2
DUMMY_TIES = ("s", "m4", "m3", "m2", "m1", "d")
CONTACT = 0.16
DIFFUSION_PAD = (0.05, 0.45)             # Metal1 over the single contacts, 0.104 um2 (M1.d)
DRAIN_M2 = (0.3, 1.38)
JOG = (1.0, 1.38)                        # drain Metal2 to the tail track, beside the gates rather than over them
RAIL_SIDE = 1.5                          # where the vss rail starts
VBIAS_SIDE = -0.77                       # where the vbias line starts

# ROW PAIRS
# Two rows share one vbias line between their gate sides; pairs share the vss rails over the ties,
# which keeps every N+ area within about 1.7 um of a tie.
SITE_W = 8.9
UNIT_X = 0.4
RAIL_H = 0.6
TIE = (0.12, 0.48)                       # tie Activ in the rail
TIE_PSD = (0.02, 0.58)
VBIAS_W = 0.5
LOWER = RAIL_H + RAIL_SIDE               # origin of the lower row, drawn mirrored
VBIAS = (LOWER - VBIAS_SIDE, LOWER - VBIAS_SIDE + VBIAS_W)
UPPER = VBIAS[1] - VBIAS_SIDE
PAIR_H = UPPER + RAIL_SIDE

# TAIL TRACKS
TRACK_W = 0.2
SLOTS = [1.0 + 0.8 * index for index in range(9)]
BUS_PITCH, BUS_W = 1.0, 0.3
STUB_W = 0.3
STUB_X = -0.25                           # first tail exit, left of column 0's tracks; one a site after it

# EDGES
STRAP = 1.0                              # vss Metal1 and tie down both sides
STRAP_GAP = 0.2
VBIAS_STRAP = 1.0                        # Metal3 beyond the right vss strap


def fingers():
    """(x1, x2, width) of the gates from the source end, the x of every diffusion's contact, and the length."""
    gates, contacts, x = [], {"s": END - 0.11 - CONTACT / 2}, END
    for index, (length, width) in enumerate([(MS_L, MS_W)] * 4 + [(MD_L, MD_W)]):
        gates.append((x, x + length, width))
        x += length
        if index < 4:
            contacts[["m4", "m3", "m2", "m1"][index]] = x + GAPS[index] / 2
            x += GAPS[index]
    contacts["d"] = x + 0.11 + CONTACT / 2
    return gates, contacts, x + END


GATES, CONTACTS, LENGTH = fingers()
STEP = CONTACTS["m1"] - 0.08             # MS to MD width in m1
GATE_X = sum(GATES[GATE_FINGER][:2]) / 2
GATE_Y = sum(GATE_PAD) / 2


def draw_unit(drawing, x0, y0, flip, dummy):
    """One TST unit at (x0, y0), mirrored in y if flip; a dummy ties its gate and every diffusion to the vss rail."""
    sign = -1 if flip else 1
    at = lambda x1, y1, x2, y2: box(x0 + x1, y0 + sign * y1, x0 + x2, y0 + sign * y2)  # noqa: E731
    cut = lambda layer, x, y, size: drawing.cut(layer, x0 + x, y0 + sign * y, size)  # noqa: E731

    # DEVICE
    drawing.add(ACTIV, at(0, 0, STEP, MS_W), at(STEP, 0, LENGTH, MD_W))
    for x1, x2, width in GATES:
        drawing.add(GATPOLY, at(x1, -ENDCAP, x2, width + ENDCAP))
    drawing.add(GATPOLY, at(GATES[0][0], SPINE[0], GATES[-1][1], SPINE[1]))
    drawing.add(GATPOLY, at(GATE_X - 0.15, GATE_PAD[0], GATE_X + 0.15, GATE_PAD[1]))

    # CONTACTS AND VIAS
    half = 0.13
    for node, x in CONTACTS.items():
        cut(CONT, x, MS_W / 2, CONTACT)
        if node == "d":
            cut(CONT, x, MD_W - MS_W / 2, CONTACT)
            drawing.add(METAL1, at(x - half, DIFFUSION_PAD[0], x + half, MD_W - DIFFUSION_PAD[0]))
            cut(VIA1, x, MD_W / 2, VIA)
            drawing.add(METAL2, at(x - 0.19, DRAIN_M2[0], x + 0.19, DRAIN_M2[1]))
        else:
            drawing.add(METAL1, at(x - half, DIFFUSION_PAD[0], x + half, DIFFUSION_PAD[1]))
    cut(CONT, GATE_X, GATE_Y, CONTACT)
    cut(VIA1, GATE_X, GATE_Y, VIA)
    drawing.add(METAL1, at(GATE_X - 0.155, GATE_Y - 0.155, GATE_X + 0.155, GATE_Y + 0.155))
    drawing.add(METAL2, at(GATE_X - 0.2, GATE_Y - 0.2, GATE_X + 0.2, GATE_Y + 0.2))

    # WIRING
    # Metal1 fingers up to the vss rail: the source of every unit, and a dummy's gate and tied nodes.
    rail = RAIL_SIDE + 0.1
    up = [CONTACTS["s"]]
    if dummy:
        up += [CONTACTS[node] for node in DUMMY_TIES if node != "s"]
        drawing.add(METAL1, at(GATE_X - 0.155, GATE_Y, GATE_X + 0.155, rail))
    else:
        drawing.add(METAL2, at(GATE_X - 0.2, VBIAS_SIDE - 0.1, GATE_X + 0.2, GATE_Y))
    for x in up:
        drawing.add(METAL1, at(x - half, DIFFUSION_PAD[0], x + half, rail))


def exit_x(tail):
    """x of a tail's exit at the array's bottom edge."""
    return STUB_X + tail * SITE_W


def tail_of(name):
    return array_netlist.tail(name)


def draw(rows):
    drawing = primitives.Drawing(TOP)
    count = len(rows)
    if count % 2:
        raise ValueError("the placement table needs an even number of rows")
    pairs = count // 2
    width, height = count * SITE_W, pairs * PAIR_H

    def unit(row, column):
        """Origin and mirroring of the unit in a site; the bottom row of the table is the lower row of pair 0."""
        pair, upper = divmod(count - 1 - row, 2)
        return column * SITE_W + UNIT_X, pair * PAIR_H + (UPPER if upper else LOWER), not upper

    # UNITS
    for row, names in enumerate(rows):
        for column, name in enumerate(names):
            x, y, flip = unit(row, column)
            draw_unit(drawing, x, y, flip, dummy=tail_of(name) is None)

    # TAIL TRACKS
    # Each column gives one Metal3 track to every tail that it holds, from the topmost unit down to the bus.
    drain_x = CONTACTS["d"]
    jog_middle = sum(JOG) / 2
    bus_y = [-1.0 - BUS_PITCH * tail for tail in range(TAILS)]
    reach = {tail: [] for tail in range(TAILS)}
    for column in range(count):
        tails = sorted({tail_of(rows[row][column]) for row in range(count)} - {None})
        if len(tails) > len(SLOTS):
            raise ValueError(f"column {column} holds {len(tails)} tails, more than {len(SLOTS)} tracks")
        for slot, tail in zip(SLOTS, tails):
            x = column * SITE_W + slot
            top = -1e9
            for row in range(count):
                if tail_of(rows[row][column]) != tail:
                    continue
                ux, uy, flip = unit(row, column)
                sign = -1 if flip else 1
                drawing.add(METAL2, box(x - 0.2, uy + sign * JOG[0], ux + drain_x, uy + sign * JOG[1]))
                drawing.cut(VIA2, x, uy + sign * jog_middle, VIA)
                top = max(top, uy + sign * jog_middle)
            drawing.add(METAL3, box(x - TRACK_W / 2, top + 0.15, x + TRACK_W / 2, bus_y[tail] - 0.15))
            drawing.cut(VIA2, x, bus_y[tail], VIA)
            reach[tail].append(x)

    # TAIL BUS AND PINS
    # Bus lines run under the array. Tail k leaves the bottom edge on a Metal3 stub between columns k - 1
    # and k, clear of the tracks, so the switch pairs below sit on the site pitch in tail order.
    if count + 1 < TAILS:
        raise ValueError(f"{count} columns leave too few exits for {TAILS} tails")
    bottom = bus_y[-1] - 0.5
    for tail in range(TAILS):
        stub = exit_x(tail)
        xs = reach[tail] + [stub]
        drawing.add(METAL2, box(min(xs) - 0.2, bus_y[tail] - BUS_W / 2, max(xs) + 0.2, bus_y[tail] + BUS_W / 2))
        drawing.cut(VIA2, stub, bus_y[tail], VIA)
        drawing.add(METAL3, box(stub - STUB_W / 2, bus_y[tail] + 0.15, stub + STUB_W / 2, bottom))
        drawing.label(METAL3, f"tail{tail}", box(stub - STUB_W / 2, bottom, stub + STUB_W / 2, bottom + 0.5))

    # VSS RAILS AND TIES
    left, right = -STRAP_GAP - STRAP, width + STRAP_GAP + STRAP
    for pair in range(pairs + 1):
        y = pair * PAIR_H
        drawing.add(METAL1, box(left, y, right, y + RAIL_H))
        drawing.add(ACTIV, box(left + 0.12, y + TIE[0], right - 0.12, y + TIE[1]))
        drawing.add(PSD, box(left + 0.02, y + TIE_PSD[0], right - 0.02, y + TIE_PSD[1]))
        x = left + 0.3
        while x < right - 0.3:
            drawing.cut(CONT, x, y + RAIL_H / 2, CONTACT)
            x += 0.5
    top_rail = height + RAIL_H
    for x1 in (left, width + STRAP_GAP):
        drawing.add(METAL1, box(x1, 0, x1 + STRAP, top_rail))
        drawing.add(ACTIV, box(x1 + 0.12, TIE[0], x1 + STRAP - 0.12, top_rail - 0.12))
        drawing.add(PSD, box(x1 + 0.02, TIE_PSD[0], x1 + STRAP - 0.02, top_rail - 0.02))
        for pair in range(pairs):
            y = pair * PAIR_H + RAIL_H + 0.3
            while y < (pair + 1) * PAIR_H - 0.3:
                drawing.cut(CONT, x1 + STRAP / 2, y, CONTACT)
                y += 0.5
    drawing.label(METAL1, "vss", box(left, top_rail - 1.0, left + STRAP, top_rail))

    # VBIAS
    strap_x = right + 0.4
    for pair in range(pairs):
        y = pair * PAIR_H
        drawing.add(METAL2, box(0, y + VBIAS[0], strap_x + VBIAS_STRAP, y + VBIAS[1]))
        for offset in (0.25, 0.75):
            drawing.cut(VIA2, strap_x + offset, y + sum(VBIAS) / 2, VIA)
    drawing.add(METAL3, box(strap_x, VBIAS[0], strap_x + VBIAS_STRAP, top_rail))
    drawing.label(METAL3, "vbias", box(strap_x, top_rail - 1.0, strap_x + VBIAS_STRAP, top_rail))
    return drawing


def main(argv=None):
    return primitives.run(argv, __doc__, lambda: draw(array_netlist.read(PLACEMENT)), TARGET, (900, 420))


if __name__ == "__main__":
    sys.exit(main())
