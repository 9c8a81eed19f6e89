#!/usr/bin/env python3
"""Draws the 19 latch drivers and the clock buffer and writes build/gds/thinstep_drivers.gds."""

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if __name__ == "__main__":
    # The script's own folder would hide the standard array module.
    sys.path[0] = str(ROOT)

from layout import primitives  # noqa: E402
from layout.array import SITE_W, exit_x  # noqa: E402
from layout.primitives import (  # noqa: E402
    ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, VIA, VIA1, VIA2, box,
)

TARGET = ROOT / "build" / "gds" / "thinstep_drivers.gds"
TOP = "thinstep_drivers"
CELLS = 19
UNARY = 15
MIDDLE_CELL = 9                          # the clock buffer sits under this cell
HALF = SITE_W / 2

# ROUTING
# Inside a driver, Metal2 runs vertically and Metal3 horizontally. Every net that joins two device rows
# has its own Metal2 column; a terminal reaches its column through a Metal2 stub and a Metal3 jumper at
# one of the levels beside its row. Gates reach the levels on their bar's side and diffusions those on
# the other side, where the rail is. The clock spines run through every cell between the clocked NMOS
# row and the clocked PMOS row, whose bars face them, so a clocked gate needs only a stub.
WIRE = 0.2
PITCH = 0.41                             # closest Metal2 centres: width and space
END = 0.145                              # wire past a via centre: half a via and the 0.05 um endcap
LEVEL = 0.45                             # jumper pitch within a group
GROUP = 0.5                              # between the groups of two rows, so their stubs never meet
RAIL = 0.3
SPINE_GAP = 1.5                          # clock and clockb switch together in opposite directions
SPINE_CLEAR = 1.0                        # spine to the nearest jumper level
SPINES = ("clockb", "clock")             # lower and upper spine
# slave and slaveb switch together in opposite directions, so masterb, which holds while they switch,
# runs between them.
COLUMNS = {
    "d": -4.2, "clockb": -3.75, "clock": -3.3, "master": -2.85, "swp": -2.4,
    "swn": 2.4, "slave": 2.85, "masterb": 3.3, "slaveb": 3.75,
}
FEEDS = ("clockb", "clock")              # columns drawn in the middle cell only, from the buffer
SPINE_REACH = 2.0                        # spine past the outer cells' centres, beyond their last stub
SUPPLIES = {"nmos": "vss", "pmos": "vdda"}
INNER = ("mfoot", "sfoot", "pstack", "nstack")
CHAIN_GAP = 0.6                          # diffusion centres of two chains in a row, 0.3 um of Activ apart

# DEVICE ROWS
# A chain lists diffusion nets and, between them, gates as (width, length, gate net); neighbours share
# their diffusion, which only works for widths that get the same contacts. Two chains whose facing
# diffusions carry one net are joined in Metal1. A flipped row has its bars below and its rail above.
# Levels number the jumpers below and above a row from the row outwards. No clock stub may run beside
# a clockb stub between the spines.
ROWS = [
    dict(kind="nmos",
         chains=[["masterb", (0.4, 0.13, "master"), "vss", (0.4, 0.13, "slaveb"), "slave"]],
         below={"slave": 0, "masterb": 1},
         above={"master": 0, "slaveb": 0}),
    dict(kind="nmos", gap=0.51,
         chains=[["d", (0.3, 0.13, "clock"), "master", (0.15, 0.13, "masterb"), "mfoot",
                  (0.15, 0.13, "clockb"), "vss", (0.15, 0.13, "clock"), "sfoot", (0.15, 0.13, "slave"),
                  "slaveb"],
                 ["slaveb", (0.4, 0.13, "clockb"), "masterb"]],
         below={"master": 0, "masterb": 0, "d": 1, "slaveb": 1},
         above={"masterb": 0, "slave": 1}),
    "spines",
    dict(kind="pmos", flip=True,
         chains=[["d", (0.45, 0.13, "clockb"), "master"],
                 ["vdda", (1.0, 0.18, "master"), "masterb"],
                 ["masterb", (0.8, 0.13, "clock"), "slaveb"]],
         below={"master": 0},
         above={"master": 0, "slaveb": 0, "d": 1, "masterb": 1}),
    dict(kind="pmos", flip=True,
         chains=[["master", (0.15, 1.0, "masterb"), "vdda", (0.15, 1.0, "slave"), "slaveb"]],
         below={"masterb": 0, "slave": 1},
         above={"master": 0, "slaveb": 0}),
    dict(kind="pmos", flip=True,
         chains=[["swp", (1.0, 0.18, "slave"), "vdda", (1.0, 0.18, "slaveb"), "swn"],
                 ["vdda", (0.8, 0.18, "slaveb"), "slave"]],
         below={"slave": 0, "slaveb": 1},
         above={"swp": 0, "swn": 0, "slave": 1}),
    dict(kind="nmos",
         chains=[["swp", (0.6, 0.13, "swn"), "pstack", (0.6, 0.13, "slave"), "vss", (0.6, 0.13, "slaveb"),
                  "nstack", (0.6, 0.13, "swp"), "swn"]],
         below={"swp": 0, "swn": 0},
         above={"swp": 0, "swn": 1, "slave": 2, "slaveb": 3}),
]

# LOAD MATCHING
# The dummy switch fingers of the binary cells: swp's grow from the left edge, swn's from the right.
DUMMY_W, DUMMY_L = 0.5, 0.13             # the schematic's finger
DUMMY_FINGERS = {15: 15, 16: 14, 17: 12, 18: 8}
DUMMY_EDGE = 4.1                         # outer Activ end from the cell's centre
DUMMY_GAP = 0.35                         # Activ clear of the gate contact, each side of the column

# CLOCK BUFFER
# Three inverters side by side under the middle cell, clockb's on the left beside the spine feeds,
# then clock's, then the input inverter with the clk pin: (output, input, NMOS (w, l, fingers), PMOS).
INVERTERS = [
    ("clockb", "clock", (0.74, 0.13, 3), (1.12, 0.13, 3)),
    ("clock", "clockin", (0.74, 0.13, 6), (1.33, 0.18, 6)),
    ("clockin", "clk", (0.74, 0.13, 2), (1.12, 0.13, 2)),
]
BUFFER_X = -2.5                          # first diffusion of the buffer, from the middle cell's centre


def snap(value):
    return round(value / 0.005) * 0.005


def pitch(width, length):
    half = (primitives.NARROW / 2 + primitives.CONTACT_ENCLOSURE) if width < primitives.NARROW else \
        (primitives.CONTACT / 2 + primitives.CONTACT_GATE)
    return 2 * half + length


def clearance(width):
    """Distances from a row's middle to its gate bar and to the near edge of its rail."""
    pad = max(width, primitives.NARROW)
    strip = max(pad - 0.04, 0.36) / 2
    clear = max(pad / 2 + primitives.ENDCAP, strip + 0.16)
    rail = max(width / 2 + 0.4, pad / 2 + 0.3, strip + 0.18, clear + 0.07)
    return clear, rail


def parse(chain):
    """Diffusion nets and gates of a chain, with the x of every diffusion from its left end."""
    nets, gates = chain[0::2], chain[1::2]
    xs = [0.0]
    for width, length, _ in gates:
        xs.append(xs[-1] + pitch(width, length))
    return nets, gates, xs


def row_layout(row):
    """x of every diffusion of a row, centred on the cell."""
    placed, start = [], 0.0
    for chain in row["chains"]:
        nets, gates, xs = parse(chain)
        placed.append((nets, gates, [start + x for x in xs]))
        start += xs[-1] + row.get("gap", CHAIN_GAP)
    shift = -(start - row.get("gap", CHAIN_GAP)) / 2
    return [(nets, gates, [snap(x + shift) for x in xs]) for nets, gates, xs in placed]


def group(levels, count_from, base):
    """Level heights of a group whose nearest level is index 0, stacked from base towards count_from."""
    count = max(levels.values(), default=-1) + 1
    return [snap(base + (count - 1 - k) * LEVEL) if count_from == "below" else snap(base + k * LEVEL)
            for k in range(count)]


@dataclass
class Band:
    """Vertical positions of one device row and its jumper levels."""
    rail: float
    middle: float
    below: list = field(default_factory=list)
    above: list = field(default_factory=list)


def bands(start):
    """Stacks the rows and the spines from start upwards; returns the spine heights, the bands and the top."""
    spines, found, top = {}, [], start - GROUP
    for row in ROWS:
        if row == "spines":
            spines = {SPINES[0]: snap(top + SPINE_CLEAR), SPINES[1]: snap(top + SPINE_CLEAR + SPINE_GAP)}
            top = spines[SPINES[1]] + SPINE_CLEAR - GROUP
            continue
        widths = [width for chain in row["chains"] for width, _, _ in parse(chain)[1]]
        clear = max(clearance(width)[0] for width in widths)
        to_rail = max(clearance(width)[1] for width in widths)
        below = group(row["below"], "below", top + GROUP)
        nearest = below[0] if below else top
        if row.get("flip"):
            bar = nearest + LEVEL
            middle = snap(bar + 0.17 + clear)
            rail = snap(middle + to_rail)
            above = group(row["above"], "above", rail + RAIL + 0.25)
        else:
            rail = snap(nearest + 0.25)
            middle = snap(rail + RAIL + to_rail)
            above = group(row["above"], "above", middle + clear + 0.17 + LEVEL)
        found.append(Band(rail, middle, below, above))
        top = above[-1] if above else rail + RAIL
    return spines, found, top


# DRAWING HELPERS
def vline(drawing, layer, x, y1, y2, width=WIRE):
    drawing.add(layer, box(x - width / 2, y1, x + width / 2, y2))


def hline(drawing, layer, y, x1, x2, width=WIRE):
    drawing.add(layer, box(x1, y - width / 2, x2, y + width / 2))


def stub(drawing, x, y_via1, y_level):
    """Via1 at a terminal, a Metal2 stub to a jumper level and Via2 there."""
    drawing.cut(VIA1, x, y_via1, VIA)
    vline(drawing, METAL2, x, min(y_via1, y_level) - END, max(y_via1, y_level) + END)
    drawing.cut(VIA2, x, y_level, VIA)


def chain(drawing, x, middle, gates, pmos, side="top"):
    """Devices of one chain sharing diffusions; returns the bars' (x1, x2, y centre) for each gate."""
    bars = []
    for width, length, _ in gates:
        row = primitives.mos_row(drawing, x, middle - width / 2, width, length, 1, pmos=pmos, bars=(side,))
        y1, y2 = row.bars[side]
        bars.append((row.gates[0][0], row.gates[0][1], (y1 + y2) / 2))
        x = row.diffusions[-1]
    return bars


class Lines:
    """Metal3 jumpers of one level, so that two nets never overlap."""

    def __init__(self):
        self.spans = {}

    def add(self, net, *xs):
        low, high = min(xs) - END, max(xs) + END
        old = self.spans.get(net)
        self.spans[net] = (min(low, old[0]), max(high, old[1])) if old else (low, high)

    def draw(self, drawing, y, where):
        spans = sorted(self.spans.items(), key=lambda item: item[1])
        for (net, (x1, x2)), (other, (x3, _)) in zip(spans, spans[1:]):
            if x3 - x2 < 0.21:
                raise ValueError(f"{where}: jumpers of {net} and {other} overlap at y = {y:.3f}")
        for _, (x1, x2) in spans:
            hline(drawing, METAL3, y, x1, x2)


# DRIVER CELL
def draw_driver(drawing, x0, spines, rows, dummies):
    """One driver centred on x0 with dummies as (fingers, dummy row heights) or None.

    Returns the heights of the vias on every column.
    """
    reach = {net: [] for net in COLUMNS}
    clocked = []
    devices = [row for row in ROWS if row != "spines"]
    for index, (row, band) in enumerate(zip(devices, rows)):
        pmos, flip = row["kind"] == "pmos", row.get("flip", False)
        supply = SUPPLIES[row["kind"]]
        gate_side, diffusion_side = ("below", "above") if flip else ("above", "below")
        lines = {side: [Lines() for _ in getattr(band, side)] for side in ("below", "above")}
        last = (None, None)
        for nets, gates, xs in row_layout(row):
            bars = chain(drawing, x0 + xs[0], band.middle, gates, pmos, "bottom" if flip else "top")

            # DIFFUSIONS
            for index_net, (net, x) in enumerate(zip(nets, xs)):
                if index_net == 0 and net == last[0]:
                    drawing.add(METAL1, box(x0 + last[1], band.middle - 0.13, x0 + x, band.middle + 0.13))
                elif net == supply:
                    vline(drawing, METAL1, x0 + x, band.middle, band.rail + RAIL / 2, 0.26)
                elif net not in INNER:
                    level = row[diffusion_side][net]
                    stub(drawing, x0 + x, band.middle, getattr(band, diffusion_side)[level])
                    lines[diffusion_side][level].add(net, x0 + x, x0 + COLUMNS[net])
            last = (nets[-1], xs[-1])

            # GATES
            for (x1, x2, y), (_, _, net) in zip(bars, gates):
                x = snap((x1 + x2) / 2)
                if net in spines:
                    clocked.append((net, x, y))
                    continue
                level = row[gate_side][net]
                stub(drawing, x, y, getattr(band, gate_side)[level])
                lines[gate_side][level].add(net, x, x0 + COLUMNS[net])

        for side in ("below", "above"):
            for lines_at, y in zip(lines[side], getattr(band, side)):
                lines_at.draw(drawing, y, f"row {index + 1} {side}")
                for net in lines_at.spans:
                    drawing.cut(VIA2, x0 + COLUMNS[net], y, VIA)
                    reach[net].append(y)

    draw_clocked(drawing, clocked, spines)
    if dummies:
        draw_dummies(drawing, x0, *dummies)
    return reach


def draw_clocked(drawing, clocked, spines):
    """Stubs from the clocked gates to their spines; stubs of one net that pass close are joined at the spine."""
    for index, (net, x, y) in enumerate(clocked):
        span = sorted((y, spines[net]))
        for other, x_other, y_other in clocked[index + 1:]:
            other_span = sorted((y_other, spines[other]))
            if abs(x - x_other) < PITCH and span[0] - END < other_span[1] + END and other_span[0] - END < span[1] + END:
                if other != net:
                    raise ValueError(f"{net} and {other} stubs run side by side at x = {x:.3f}")
                drawing.add(METAL2, box(min(x, x_other) - WIRE / 2, spines[net] - END,
                                        max(x, x_other) + WIRE / 2, spines[net] + END))
        drawing.cut(VIA1, x, y, VIA)
        vline(drawing, METAL2, x, span[0] - END, span[1] + END)
    placed = []
    for net, x, _ in clocked:
        if all(abs(x - x_other) >= PITCH for net_other, x_other in placed if net_other == net):
            drawing.cut(VIA2, x, spines[net], VIA)
            placed.append((net, x))


def dummy_rows(top):
    """Gate heights of the two dummy rows and the bottom of the vdda line between them."""
    low = snap(top + 0.8)
    line = snap(low + 0.45)
    high = snap(line + RAIL + 0.45)
    return low, line, high


def dummy_finger(drawing, x1, x2, y, column, line):
    """One dummy NMOS of the binary cells' load match, drain and source on vdda.

    The gate runs along x at y from x1 to x2, split at the column into two segments of Activ so that
    its contact sits between them. Each diffusion strip reaches the vdda line at line, the far strip
    through a Metal1 link at each segment's outer end. One long finger adds far less poly beside the
    switch gate than the schematic's 0.5 um fingers would, and LVS compares the summed width.
    """
    half = DUMMY_L / 2
    reach = half + primitives.CONTACT_GATE + primitives.CONTACT + primitives.CONTACT_ENCLOSURE
    strip = half + primitives.CONTACT_GATE + primitives.CONTACT / 2
    toward = 1 if line > y else -1
    segments = [(x1, column - DUMMY_GAP), (column + DUMMY_GAP, x2)]
    for left, right in segments:
        drawing.add(ACTIV, box(left, y - reach, right, y + reach))
        for side in (-1, 1):
            for x in primitives.cuts_along(left, right, primitives.CONTACT, primitives.CONTACT_SPACE,
                                           primitives.CONTACT_ENCLOSURE):
                drawing.cut(CONT, x, y + side * strip, primitives.CONTACT)
            near = y + side * strip
            drawing.add(METAL1, box(left, near - 0.13, right, near + 0.13))
        drawing.add(METAL1, box(left, y + toward * (strip - 0.13), right, line + (RAIL if toward < 0 else 0)))
        outer = left if right < column else right
        drawing.add(METAL1, box(outer - 0.13, y - toward * (strip + 0.13), outer + 0.13,
                                line + (RAIL if toward < 0 else 0)))
    drawing.add(GATPOLY, box(x1 - primitives.ENDCAP, y - half, x2 + primitives.ENDCAP, y + half))
    drawing.add(GATPOLY, box(column - 0.15, y - 0.15, column + 0.15, y + 0.15))
    drawing.cut(CONT, column, y, primitives.CONTACT)
    drawing.cut(METAL1, column, y, 0.3)
    drawing.cut(VIA1, column, y, VIA)


def draw_dummies(drawing, x0, fingers, heights):
    """Dummy switch fingers on swp (below the vdda line, from the left) and swn (above it, from the right)."""
    low, line, high = heights
    width = fingers * DUMMY_W + 2 * DUMMY_GAP
    dummy_finger(drawing, x0 - DUMMY_EDGE, x0 - DUMMY_EDGE + width, low, x0 + COLUMNS["swp"], line)
    dummy_finger(drawing, x0 + DUMMY_EDGE - width, x0 + DUMMY_EDGE, high, x0 + COLUMNS["swn"], line)


# CLOCK BUFFER
def draw_buffer(drawing, x0, bottom):
    """The clock buffer from BUFFER_X right of x0 over a vss rail at bottom.

    Returns the top of its vdda rail, its two rail heights, the x of the clk input and the lowest
    level of each output, where the middle cell's clock columns start.
    """
    n_clear, n_rail = clearance(0.74)
    n_middle = snap(bottom + RAIL + n_rail)
    n_bar = n_middle + n_clear + 0.17

    # Each output has a Metal3 line for its NMOS drains and one for its PMOS drains, so that their stubs
    # never meet side by side. An inverter's input sits above its output among the NMOS lines, clear of
    # its own drain stubs.
    order = ["clockb", "clock", "clockin"]
    levels = {(net, "nmos"): snap(n_bar + LEVEL * (1 + k)) for k, net in enumerate(order)}
    first_p = levels[("clockin", "nmos")] + GROUP
    levels |= {(net, "pmos"): snap(first_p + LEVEL * k) for k, net in enumerate(order)}
    p_bar = snap(levels[("clockin", "pmos")] + LEVEL)
    p_middle = snap(p_bar + 0.17 + max(clearance(p[0])[0] for _, _, _, p in INVERTERS))
    p_rail = snap(p_middle + max(clearance(p[0])[1] for _, _, _, p in INVERTERS))

    x = x0 + BUFFER_X
    spans = {key: [] for key in levels}
    links = {}
    for output, source, (nw, nl, nf), (pw, pl, pf) in INVERTERS:
        n_row = primitives.mos_row(drawing, x, n_middle - nw / 2, nw, nl, nf, bars=("top",))
        p_row = primitives.mos_row(drawing, x, p_middle - pw / 2, pw, pl, pf, pmos=True, bars=("bottom",))
        for row, kind, middle, rail_y in ((n_row, "nmos", n_middle, bottom), (p_row, "pmos", p_middle, p_rail)):
            for index, xd in enumerate(row.diffusions):
                if index % 2 == 0:
                    vline(drawing, METAL1, xd, min(middle, rail_y + RAIL / 2), max(middle, rail_y + RAIL / 2), 0.26)
                else:
                    stub(drawing, xd, middle, levels[(output, kind)])
                    spans[(output, kind)].append(xd)

        # GATE LINK
        # Metal1 over the first source joins the NMOS bar to the PMOS bar, clear of the drain stubs.
        link = x
        n_bar_y, p_bar_y = n_row.bars["top"], p_row.bars["bottom"]
        vline(drawing, METAL1, link, sum(n_bar_y) / 2, sum(p_bar_y) / 2, 0.3)
        for (y1, y2), gate_x in ((n_bar_y, n_row.gates[0][0]), (p_bar_y, p_row.gates[0][0])):
            drawing.add(METAL1, box(link - 0.15, y1 + 0.02, gate_x + 0.1, y2 - 0.02))
        links[source] = (link, sum(n_bar_y) / 2)
        x = max(n_row.diffusions[-1], p_row.diffusions[-1]) + CHAIN_GAP

    # INPUTS
    # clockin reaches the clock inverter's link from both its lines; clock comes in on its NMOS line.
    link, _ = links["clockin"]
    stub(drawing, link, levels[("clockin", "nmos")], levels[("clockin", "pmos")])
    drawing.cut(VIA2, link, levels[("clockin", "nmos")], VIA)
    spans[("clockin", "nmos")].append(link)
    spans[("clockin", "pmos")].append(link)
    link, _ = links["clock"]
    y = levels[("clock", "nmos")]
    drawing.cut(VIA1, link, y, VIA)
    vline(drawing, METAL2, link, y - 0.36, y + 0.36)
    drawing.cut(VIA2, link, y, VIA)
    spans[("clock", "nmos")].append(link)
    clk_x, clk_y = links["clk"]
    vline(drawing, METAL2, clk_x, 0, clk_y + END)
    drawing.cut(VIA1, clk_x, clk_y, VIA)

    # OUTPUT LINES
    feeds = {net: x0 + COLUMNS[net] for net in ("clock", "clockb")}
    for (net, kind), xs in spans.items():
        if net in feeds:
            xs.append(feeds[net])
            drawing.cut(VIA2, feeds[net], levels[(net, kind)], VIA)
        hline(drawing, METAL3, levels[(net, kind)], min(xs) - END, max(xs) + END)

    # WELL
    drawing.add(NWELL, box(x0 + BUFFER_X - 0.6, p_bar - 0.3, x - CHAIN_GAP + 0.6, p_rail + RAIL))
    starts = {net: levels[(net, "nmos")] for net in feeds}
    return p_rail + RAIL, (bottom, p_rail), clk_x, starts


# RAILS
def rail(drawing, y, x1, x2, nwell):
    """A supply rail over its tie across the whole block."""
    primitives.tie(drawing, box(x1, y, x2, y + RAIL), nwell=nwell)


def draw():
    drawing = primitives.Drawing(TOP)
    centres = [exit_x(k) for k in range(CELLS)]
    left, right = centres[0] - HALF, centres[-1] + HALF
    strap = {"vss": (left - 1.0, right + 1.0), "vdda": (left - 0.45, right + 0.45)}
    ends = {"vss": (left - 1.25, right + 1.25), "vdda": (left - 0.7, right + 0.7)}

    # CLOCK BUFFER
    middle = centres[MIDDLE_CELL]
    buffer_top, buffer_rails, clk_x, feeds = draw_buffer(drawing, middle, 0.5)
    rail(drawing, buffer_rails[0], *ends["vss"], nwell=False)
    rail(drawing, buffer_rails[1], *ends["vdda"], nwell=True)
    supplies = {"vss": [buffer_rails[0]], "vdda": [buffer_rails[1]]}

    # DRIVERS
    spines, rows, top = bands(snap(buffer_top + 0.5))
    heights = dummy_rows(top)
    reach = []
    for k, x0 in enumerate(centres):
        dummies = (DUMMY_FINGERS[k], heights) if k in DUMMY_FINGERS else None
        reach.append(draw_driver(drawing, x0, spines, rows, dummies))
    devices = [row for row in ROWS if row != "spines"]
    for row, band in zip(devices, rows):
        rail(drawing, band.rail, *ends[SUPPLIES[row["kind"]]], nwell=row["kind"] == "pmos")
        supplies[SUPPLIES[row["kind"]]].append(band.rail)
    _, line, high = heights
    drawing.add(METAL1, box(ends["vdda"][0], line, ends["vdda"][1], line + RAIL))
    supplies["vdda"].append(line)
    block_top = snap(high + 1.4)

    # Well over the PMOS rows, which are flipped, across the block
    wells = [band for row, band in zip(devices, rows) if row["kind"] == "pmos"]
    drawing.add(NWELL, box(ends["vdda"][0], wells[0].middle - 1.0, ends["vdda"][1], wells[-1].rail + RAIL + 0.3))

    # COLUMNS AND PINS
    for k, (x0, spans) in enumerate(zip(centres, reach)):
        for net, ys in spans.items():
            if net in FEEDS:
                if k != MIDDLE_CELL:
                    continue
                ys = [feeds[net], spines[net]]
            if not ys:
                raise ValueError(f"cell {k} has no terminal on column {net}")
            low_y, high_y = min(ys) - END, max(ys) + END
            if net == "d":
                low_y = 0.0
            if net in ("swp", "swn"):
                high_y = block_top
            vline(drawing, METAL2, x0 + COLUMNS[net], low_y, high_y)
        name = f"th{k}" if k < UNARY else f"bn{k - UNARY}"
        drawing.label(METAL2, name, box(x0 + COLUMNS["d"] - WIRE / 2, 0, x0 + COLUMNS["d"] + WIRE / 2, 0.5))
        for net in ("swp", "swn"):
            x = x0 + COLUMNS[net]
            drawing.label(METAL2, f"{net}{k}", box(x - WIRE / 2, block_top - 0.5, x + WIRE / 2, block_top))
    drawing.label(METAL2, "clk", box(clk_x - WIRE / 2, 0, clk_x + WIRE / 2, 0.5))

    # CLOCK SPINES
    # Symmetric about the block's centre; the middle cell's feed columns join them there.
    for net, y in spines.items():
        hline(drawing, METAL3, y, centres[0] - SPINE_REACH, centres[-1] + SPINE_REACH)
        drawing.cut(VIA2, middle + COLUMNS[net], y, VIA)

    # SUPPLY STRAPS
    for net, (x_left, x_right) in strap.items():
        ys = supplies[net]
        for x in (x_left, x_right):
            vline(drawing, METAL2, x, min(ys), max(ys) + RAIL, 0.3)
            for y in ys:
                drawing.cut(VIA1, x, y + RAIL / 2, VIA)
        drawing.label(METAL2, net, box(x_left - 0.15, max(ys) - 0.5, x_left + 0.15, max(ys) + RAIL))
    return drawing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--png", type=Path, help="also write a picture of the layout here")
    arguments = parser.parse_args(argv)
    start = time.process_time()
    drawing = draw()
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    drawing.write(TARGET)
    bounds = drawing.top.dbbox()
    print(f"wrote {TARGET.relative_to(ROOT)}: {bounds.width():.2f} x {bounds.height():.2f} um")

    failed = primitives.report(primitives.measure(drawing))
    if arguments.png:
        primitives.picture(TARGET, arguments.png, 1200, 300)
    print(f"cpu_s = {time.process_time() - start:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
