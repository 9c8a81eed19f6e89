#!/usr/bin/env python3
"""Draws the 19 latch drivers and the clock buffer and writes build/gds/thinstep_drivers.gds."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if __name__ == "__main__":
    # The script's own folder would hide the standard array module.
    sys.path[0] = str(ROOT)

from layout import primitives  # noqa: E402
from layout.array import SITE_W, exit_x  # noqa: E402
from layout.primitives import (  # noqa: E402
    ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, VIA, VIA1, VIA2, VIA3, box,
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
# the other side, where the rail is. Each section has its own pair of clock spines between its clocked
# NMOS row and its clocked PMOS row, whose bars face them, so a clocked gate needs only a stub.
WIRE = 0.2
PITCH = 0.41                             # closest Metal2 centres: width and space
END = 0.145                              # wire past a via centre: half a via and the 0.05 um endcap
LEVEL = 0.45                             # jumper pitch within a group
GROUP = 0.5                              # between the groups of two rows, so their stubs never meet
SECTION = 0.9                            # between the master's last group and the slave's first
RAIL = 0.3
SPINE_GAP = 1.5                          # clock and clockb switch together in opposite directions
SPINE_CLEAR = 1.0                        # spine to the nearest jumper level
SLAVE_CLEAR = 1.45                       # the same beside the slave's held gate jumpers
SPINES = ("clockb", "clock")             # lower and upper spine of each pair

# The slave holds pulln, pullp, swp and swn through the master's changes, on weak keepers for the high
# side, so their columns sit outside a vss shield, away from every net that switches meanwhile. The
# p half mirrors the n half about the cell's centre, so the two gates of a pair see the same wiring,
# except that pullp keeps further from its shield than pulln and carries about 1 fF less. A falling
# cell's pullp sinks into mastercopy, whose pull-down weakens while masterb sags charging pulln, so
# with equal loads on both the falling cells cross late (15 ps at typ with 10 fF on each).
COLUMNS = {
    "master": -3.69, "pullp": -3.865, "mastercopy": -2.87, "swp": -2.46,
    "swn": 2.46, "masterb": 2.87, "pulln": 3.71, "d": 3.69,
}
# vss columns between the switching columns and the held ones over the slave, and between the master's
# inputs and its outputs over the master, where th switches first and would kick masterb the wrong way
# before the slave's NMOS pass has closed. One more runs along each cell edge beside the held columns.
SHIELDS = (-3.28, 3.28)
EDGE_SHIELD = -HALF
# The middle cell's buffer reaches both spine pairs on Metal4 at the cell's edges, clear of every
# held jumper, so no Metal2 slot is given up for it.
FEEDS = {"clockb": -HALF, "clock": HALF}
SPINE_REACH = 2.5                        # spine past the outer cells' centres, beyond their last stub
SUPPLIES = {"nmos": "vss", "pmos": "vdda"}
INNER = ("masterfoot", "swpstack", "swnstack")
CHAIN_GAP = 0.6                          # diffusion centres of two chains in a row, 0.3 um of Activ apart

# DEVICE ROWS
# A chain lists diffusion nets and, between them, gates as (width, length, gate net); neighbours share
# their diffusion, which only works for widths that get the same contacts. Two chains whose facing
# diffusions carry one net are joined in Metal1, and the inner of the two takes the stub, away from the
# pass gate's other side. A flipped row has its bars below and its rail above. Levels number the
# jumpers below and above a row from the row outwards. A net with no column (slavefoot) is joined by
# its jumper alone. No clock stub may run beside a clockb stub between the spines.
ROWS = [
    # MASTER
    dict(kind="nmos",
         chains=[["mastercopy", (0.4, 0.13, "masterb"), "vss", (0.4, 0.13, "master"), "masterb"],
                 ["vss", (0.15, 0.13, "clockb"), "masterfoot", (0.15, 0.13, "masterb"), "master",
                  (0.3, 0.13, "clock"), "d"]],
         below={"mastercopy": 0, "masterb": 0, "master": 1, "d": 1},
         above={"masterb": 0, "master": 1}),
    dict(spines=SPINE_CLEAR),
    dict(kind="pmos", flip=True,
         chains=[["mastercopy", (0.8, 0.18, "masterb"), "vdda"],
                 ["vdda", (1.0, 0.18, "master"), "masterb"],
                 ["vdda", (0.15, 1.0, "masterb"), "master"],
                 ["master", (0.45, 0.13, "clockb"), "d"]],
         below={"masterb": 0, "master": 1},
         above={"mastercopy": 0, "masterb": 0, "master": 1, "d": 1}),

    # SLAVE
    # Switching jumpers keep to the levels that face the master and held ones to those that face the
    # output stage, with an empty level between where the two would overlap.
    dict(kind="nmos", gap=0.51, space=SECTION,
         chains=[["mastercopy", (0.4, 0.13, "clockb"), "pullp"],
                 ["pullp", (0.15, 0.13, "pulln"), "slavefoot", (0.15, 0.13, "clock"), "vss",
                  (0.15, 0.13, "clock"), "slavefoot", (0.15, 0.13, "pullp"), "pulln"],
                 ["pulln", (0.4, 0.13, "clockb"), "masterb"]],
         below={"pullp": 0, "pulln": 0, "slavefoot": 1, "mastercopy": 2, "masterb": 2},
         above={"pullp": 0, "pulln": 1}),
    dict(spines=SLAVE_CLEAR),
    dict(kind="pmos", flip=True, gap=0.51,
         chains=[["mastercopy", (0.8, 0.13, "clock"), "pullp"],
                 ["pullp", (0.15, 1.0, "pulln"), "vdda", (0.15, 1.0, "pullp"), "pulln"],
                 ["pulln", (0.8, 0.13, "clock"), "masterb"]],
         below={"pulln": 0, "pullp": 1},
         above={"mastercopy": 0, "masterb": 0, "pullp": 2, "pulln": 2}),
    dict(kind="pmos", flip=True,
         chains=[["swp", (1.0, 0.18, "pullp"), "vdda", (1.0, 0.18, "pulln"), "swn"]],
         below={"pullp": 0, "pulln": 0},
         above={"swp": 0, "swn": 0}),
    dict(kind="nmos",
         chains=[["swp", (0.6, 0.13, "swn"), "swpstack", (0.6, 0.13, "pullp"), "vss", (0.6, 0.13, "pulln"),
                  "swnstack", (0.6, 0.13, "swp"), "swn"]],
         below={"swp": 0, "swn": 0},
         above={"pullp": 0, "pulln": 0, "swn": 2, "swp": 3}),
]

# LOAD MATCHING
# The dummy switch fingers of the binary cells: swp's grow from the left edge, swn's from the right.
DUMMY_W, DUMMY_L = 0.5, 0.13             # the schematic's finger
DUMMY_FINGERS = {15: 15, 16: 14, 17: 12, 18: 8}
DUMMY_EDGE = 4.1                         # outer Activ end from the cell's centre
DUMMY_GAP = 0.35                         # Activ clear of the gate contact, each side of the column

# CLOCK BUFFER
# Three inverters side by side under the middle cell, clockb's on the left, then clock's, then the input
# inverter with the clk pin: (output, input, NMOS (w, l, fingers), PMOS). Fewer, wider fingers than the
# schematic's keep the buffer inside the d and feed columns; LVS compares the summed widths.
INVERTERS = [
    ("clockb", "clock", (1.11, 0.13, 2), (1.68, 0.13, 2)),
    ("clock", "clockin", (1.11, 0.13, 4), (2.0, 0.18, 4)),
    ("clockin", "clk", (0.74, 0.13, 2), (1.12, 0.13, 2)),
]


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
    """Stacks the rows and the spine pairs from start upwards; returns the pairs, the bands and the top."""
    pairs, found, top = [], [], start - GROUP
    for row in ROWS:
        if "spines" in row:
            clear = row["spines"]
            pairs.append({SPINES[0]: snap(top + clear), SPINES[1]: snap(top + clear + SPINE_GAP)})
            top = pairs[-1][SPINES[1]] + clear - GROUP
            continue
        widths = [width for chain in row["chains"] for width, _, _ in parse(chain)[1]]
        clear = max(clearance(width)[0] for width in widths)
        to_rail = max(clearance(width)[1] for width in widths)
        below = group(row["below"], "below", top + row.get("space", GROUP))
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
    return pairs, found, top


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
        # A short jumper grows at both ends to the Metal3 minimum area, rounded outwards to the grid.
        least = primitives.PAD[METAL3] ** 2 / WIRE
        for net, (x1, x2) in self.spans.items():
            grow = max(0.0, least - (x2 - x1)) / 2
            if grow:
                self.spans[net] = (math.floor((x1 - grow) / 0.005) * 0.005, math.ceil((x2 + grow) / 0.005) * 0.005)
        spans = sorted(self.spans.items(), key=lambda item: item[1])
        for (net, (x1, x2)), (other, (x3, _)) in zip(spans, spans[1:]):
            if x3 - x2 < 0.21:
                raise ValueError(f"{where}: jumpers of {net} and {other} overlap at y = {y:.3f}")
        for _, (x1, x2) in spans:
            hline(drawing, METAL3, y, x1, x2)


# DRIVER CELL
def terminals(row):
    """Diffusions of a row that need a stub, as (net, x), and the Metal1 joins as (x1, x2).

    Of two joined diffusions the one nearer the cell's centre takes the stub.
    """
    supply = SUPPLIES[row["kind"]]
    found, joins, last = [], [], (None, None)
    for nets, _, xs in row_layout(row):
        for index, (net, x) in enumerate(zip(nets, xs)):
            if index == 0 and net == last[0]:
                joins.append((last[1], x))
                if net != supply and abs(x) < abs(last[1]):
                    found[-1] = (net, x)
                continue
            if net != supply and net not in INNER:
                found.append((net, x))
        last = (nets[-1], xs[-1])
    return found, joins


def draw_driver(drawing, x0, pairs, rows, dummies):
    """One driver centred on x0 with dummies as (fingers, dummy row heights) or None.

    Returns the heights of the vias on every column.
    """
    reach = {net: [] for net in COLUMNS}
    clocked = []
    devices = [row for row in ROWS if "spines" not in row]
    for index, (row, band) in enumerate(zip(devices, rows)):
        pmos, flip = row["kind"] == "pmos", row.get("flip", False)
        supply = SUPPLIES[row["kind"]]
        gate_side, diffusion_side = ("below", "above") if flip else ("above", "below")
        lines = {side: [Lines() for _ in getattr(band, side)] for side in ("below", "above")}
        for nets, gates, xs in row_layout(row):
            bars = chain(drawing, x0 + xs[0], band.middle, gates, pmos, "bottom" if flip else "top")
            for net, x in zip(nets, xs):
                if net == supply:
                    vline(drawing, METAL1, x0 + x, band.middle, band.rail + RAIL / 2, 0.26)

            # GATES
            for (x1, x2, y), (_, _, net) in zip(bars, gates):
                x = snap((x1 + x2) / 2)
                if net in SPINES:
                    clocked.append((net, x, y))
                    continue
                level = row[gate_side][net]
                stub(drawing, x, y, getattr(band, gate_side)[level])
                lines[gate_side][level].add(net, x, *([x0 + COLUMNS[net]] if net in COLUMNS else []))

        # DIFFUSIONS
        found, joins = terminals(row)
        for x1, x2 in joins:
            drawing.add(METAL1, box(x0 + x1, band.middle - 0.13, x0 + x2, band.middle + 0.13))
        for net, x in found:
            level = row[diffusion_side][net]
            stub(drawing, x0 + x, band.middle, getattr(band, diffusion_side)[level])
            lines[diffusion_side][level].add(net, x0 + x, *([x0 + COLUMNS[net]] if net in COLUMNS else []))

        for side in ("below", "above"):
            for lines_at, y in zip(lines[side], getattr(band, side)):
                lines_at.draw(drawing, y, f"row {index + 1} {side}")
                for net in lines_at.spans:
                    if net in COLUMNS:
                        drawing.cut(VIA2, x0 + COLUMNS[net], y, VIA)
                        reach[net].append(y)

    draw_clocked(drawing, clocked, pairs)
    if dummies:
        draw_dummies(drawing, x0, *dummies)
    return reach


def draw_clocked(drawing, clocked, pairs):
    """Stubs from the clocked gates to the nearer spine pair; stubs of one net that pass close are joined
    at the spine."""
    targets = [min((pair[net] for pair in pairs), key=lambda spine: abs(spine - y)) for net, _, y in clocked]
    for index, ((net, x, y), spine) in enumerate(zip(clocked, targets)):
        span = sorted((y, spine))
        for (other, x_other, y_other), spine_other in zip(clocked[index + 1:], targets[index + 1:]):
            other_span = sorted((y_other, spine_other))
            if abs(x - x_other) < PITCH and span[0] - END < other_span[1] + END and other_span[0] - END < span[1] + END:
                if other != net or spine_other != spine:
                    raise ValueError(f"{net} and {other} stubs run side by side at x = {x:.3f}")
                drawing.add(METAL2, box(min(x, x_other) - WIRE / 2, spine - END,
                                        max(x, x_other) + WIRE / 2, spine + END))
        drawing.cut(VIA1, x, y, VIA)
        vline(drawing, METAL2, x, span[0] - END, span[1] + END)
    placed = []
    for (net, x, _), spine in zip(clocked, targets):
        if all(abs(x - x_other) >= PITCH for spine_other, x_other in placed if spine_other == spine):
            drawing.cut(VIA2, x, spine, VIA)
            placed.append((spine, x))


def dummy_rows(top):
    """Gate heights of the two dummy rows and the bottom of the vdda line between them."""
    low = snap(top + 0.8)
    line = snap(low + 0.45)
    high = snap(line + RAIL + 0.45)
    return low, line, high


def dummy_finger(drawing, x1, x2, y, column, line):
    """One dummy NMOS of the binary cells' load match, drain and source on vdda.

    The gate runs along x at y from x1 to x2, split at the column into two segments of Activ so that
    its contact sits between them. Each segment's two diffusion strips are contacted only at its outer
    end, where one Metal1 bar takes both to the vdda line, so no Metal1 runs along the gate. One long
    finger adds far less poly beside the switch gate than the schematic's 0.5 um fingers would, and LVS
    compares the summed width.
    """
    half = DUMMY_L / 2
    reach = half + primitives.CONTACT_GATE + primitives.CONTACT + primitives.CONTACT_ENCLOSURE
    strip = half + primitives.CONTACT_GATE + primitives.CONTACT / 2
    toward = 1 if line > y else -1
    inset = primitives.CONTACT_ENCLOSURE + primitives.CONTACT / 2
    segments = [(x1, column - DUMMY_GAP), (column + DUMMY_GAP, x2)]
    for left, right in segments:
        drawing.add(ACTIV, box(left, y - reach, right, y + reach))
        x = left + inset if right < column else right - inset
        for side in (-1, 1):
            drawing.cut(CONT, x, y + side * strip, primitives.CONTACT)
        drawing.add(METAL1, box(x - 0.13, y - toward * (strip + 0.13), x + 0.13, line + (RAIL if toward < 0 else 0)))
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
def buffer_width():
    """Span of the buffer's diffusion centres."""
    spans = [max(fingers * pitch(width, length) for width, length, fingers in (n, p)) for _, _, n, p in INVERTERS]
    return sum(spans) + CHAIN_GAP * (len(spans) - 1)


def draw_buffer(drawing, x0, bottom):
    """The clock buffer centred on x0 over a vss rail at bottom.

    Returns the top of its vdda rail, its two rail heights, the x of the clk input and the lowest
    level of each output, where the middle cell's clock columns start.
    """
    n_clear = max(clearance(n[0])[0] for _, _, n, _ in INVERTERS)
    n_rail = max(clearance(n[0])[1] for _, _, n, _ in INVERTERS)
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

    first = snap(x0 - buffer_width() / 2)
    x = first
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
    feeds = {net: x0 + x for net, x in FEEDS.items()}
    for (net, kind), xs in spans.items():
        if net in feeds:
            xs.append(feeds[net])
            drawing.cut(VIA3, feeds[net], levels[(net, kind)], VIA)
        hline(drawing, METAL3, levels[(net, kind)], min(xs) - END, max(xs) + END)

    # WELL
    drawing.add(NWELL, box(first - 0.6, p_bar - 0.3, x - CHAIN_GAP + 0.6, p_rail + RAIL))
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
    strap = {"vss": (left - 1.15, right + 1.15), "vdda": (left - 0.6, right + 0.6)}
    ends = {"vss": (left - 1.4, right + 1.4), "vdda": (left - 0.85, right + 0.85)}

    # CLOCK BUFFER
    middle = centres[MIDDLE_CELL]
    buffer_top, buffer_rails, clk_x, feeds = draw_buffer(drawing, middle, 0.5)
    rail(drawing, buffer_rails[0], *ends["vss"], nwell=False)
    rail(drawing, buffer_rails[1], *ends["vdda"], nwell=True)
    supplies = {"vss": [buffer_rails[0]], "vdda": [buffer_rails[1]]}

    # DRIVERS
    pairs, rows, top = bands(snap(buffer_top + 0.5))
    heights = dummy_rows(top)
    reach = []
    for k, x0 in enumerate(centres):
        dummies = (DUMMY_FINGERS[k], heights) if k in DUMMY_FINGERS else None
        reach.append(draw_driver(drawing, x0, pairs, rows, dummies))
    devices = [row for row in ROWS if "spines" not in row]
    for row, band in zip(devices, rows):
        rail(drawing, band.rail, *ends[SUPPLIES[row["kind"]]], nwell=row["kind"] == "pmos")
        supplies[SUPPLIES[row["kind"]]].append(band.rail)
    _, line, high = heights
    drawing.add(METAL1, box(ends["vdda"][0], line, ends["vdda"][1], line + RAIL))
    supplies["vdda"].append(line)
    block_top = snap(high + 1.4)

    # WELLS
    # One well across the block over each run of PMOS rows, which are flipped
    runs, run = [], []
    for row in ROWS:
        if "spines" not in row and row["kind"] == "pmos":
            run.append(rows[devices.index(row)])
        elif run:
            runs.append(run)
            run = []
    runs += [run] if run else []
    for run in runs:
        drawing.add(NWELL, box(ends["vdda"][0], run[0].middle - 1.0, ends["vdda"][1], run[-1].rail + RAIL + 0.3))

    # COLUMNS AND PINS
    for k, (x0, spans) in enumerate(zip(centres, reach)):
        for net, ys in spans.items():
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

        # SHIELDS
        low_y = min(y for ys in spans.values() for y in ys) - END
        high_y = max(spans["pullp"] + spans["pulln"]) + END
        edges = [EDGE_SHIELD] + ([-EDGE_SHIELD] if k == CELLS - 1 else [])
        for x in list(SHIELDS) + edges:
            vline(drawing, METAL2, x0 + x, low_y, high_y)
            for y in supplies["vss"]:
                if low_y < y and y + RAIL < high_y:
                    drawing.cut(VIA1, x0 + x, y + RAIL / 2, VIA)
    drawing.label(METAL2, "clk", box(clk_x - WIRE / 2, 0, clk_x + WIRE / 2, 0.5))

    # CLOCK SPINES
    # Symmetric about the block's centre; the middle cell's feeds join them there.
    for pair in pairs:
        for net, y in pair.items():
            hline(drawing, METAL3, y, centres[0] - SPINE_REACH, centres[-1] + SPINE_REACH)
            drawing.cut(VIA3, middle + FEEDS[net], y, VIA)
    for net, x in FEEDS.items():
        ys = [feeds[net]] + [pair[net] for pair in pairs]
        vline(drawing, METAL4, middle + x, min(ys) - END, max(ys) + END)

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
    return primitives.run(argv, __doc__, draw, TARGET, (1200, 300))


if __name__ == "__main__":
    sys.exit(main())
