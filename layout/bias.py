#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if __name__ == "__main__":
    sys.path[0] = str(ROOT)

import klayout.db as db  # noqa: E402

from layout import primitives  # noqa: E402
from layout.primitives import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD,  # noqa: E402
                               TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, VIA, box, via)

TARGET = ROOT / "build" / "gds" / "thinstep_bias.gds"
TOP = "thinstep_bias"

# WIRING
TRACK = 0.3                              # Metal2 tracks and Metal3 risers
HALF = 0.19                              # diffusion contact centre to gate edge
OUTER = 0.15                             # diffusion contact centre to Activ end
ISLAND = 2 * OUTER + 0.21                # contact centres of two Activ islands side by side

# FINGER ROWS
class Fingers:
    """Diffusions (x, net) and gates (x1, x2, net) of a row drawn by islands()."""

    def __init__(self, y, width):
        self.y, self.width = y, width
        self.diffusions, self.gates = [], []

    def xs(self, net):
        return [x for x, name in self.diffusions if name == net]

    def spans(self, net):
        return [(x1, x2) for x1, x2, name in self.gates if name == net]


def islands(drawing, x, y, width, length, nets, gates, pmos=False):
    """Fingers over the diffusion nets left to right; None between two nets starts a new Activ island.

    gates names the net of every finger in order.
    """
    row, gates = Fingers(y, width), list(gates)
    group, cursor = [], x
    for net in nets + [None]:
        if net is not None:
            group.append(net)
            continue
        drawn = primitives.mos_row(drawing, cursor, y, width, length, len(group) - 1, pmos=pmos, bars=())
        row.diffusions += list(zip(drawn.diffusions, group))
        row.gates += [(x1, x2, gates.pop(0)) for x1, x2 in drawn.gates]
        cursor, group = drawn.diffusions[-1] + ISLAND, []
    if gates:
        raise ValueError("more gate nets than fingers")
    return row


def bar(drawing, spans, y1, y2, gaps=()):
    """Contacted poly bar with Metal1 over gates from the first span to the last, broken in Metal1 at gaps."""
    left, right = spans[0][0], spans[-1][1]
    reach = max(0.0, (primitives.CONTACT + 2 * primitives.CONTACT_ENCLOSURE - (right - left)) / 2)
    left, right = left - reach, right + reach
    drawing.add(GATPOLY, box(left, y1, right, y2))
    pieces, start = [], left
    for gap_left, gap_right in sorted(gaps):
        pieces.append((start, gap_left))
        start = gap_right
    pieces.append((start, right))
    for x1, x2 in pieces:
        drawing.add(METAL1, box(x1, y1 + 0.02, x2, y2 - 0.02))
        for xc in primitives.cuts_along(x1, x2, primitives.CONTACT, primitives.CONTACT_SPACE,
                                        primitives.CONTACT_ENCLOSURE):
            primitives.contacts(drawing, xc, y1, y2)
    return left, right


def gate_bar(drawing, row, net, side, gaps=()):
    """The bar of a row's gates of one net on side ("top" or "bottom"); returns its (x1, y1, x2, y2)."""
    if side == "top":
        y1 = row.y + row.width + primitives.ENDCAP
        y2 = y1 + 0.34
    else:
        y2 = row.y - primitives.ENDCAP
        y1 = y2 - 0.34
    left, right = bar(drawing, row.spans(net), y1, y2, gaps)
    return left, y1, right, y2


def strips(drawing, row, nets, side, reach):
    """Metal1 from the diffusions of nets out of the row's side to y = reach."""
    edge = row.y + row.width - 0.02 if side == "top" else row.y + 0.02
    for x, net in row.diffusions:
        if net in nets:
            drawing.add(METAL1, box(x - 0.13, edge, x + 0.13, reach))


def dummies(drawing, row, supply, side, reach):
    """Ties every finger whose gate is the supply, with both its diffusions, to Metal1 at y = reach on side."""
    sign = 1 if side == "top" else -1
    edge = row.y + row.width if side == "top" else row.y
    xs = [x for x, _ in row.diffusions]
    for x1, x2, net in row.gates:
        if net != supply:
            continue
        middle = (x1 + x2) / 2
        pad = (edge + sign * 0.1, edge + sign * 0.4)
        drawing.add(GATPOLY, box(x1, edge, x2, pad[1]), box(middle - 0.15, pad[0], middle + 0.15, pad[1]))
        drawing.cut(CONT, middle, sum(pad) / 2, primitives.CONTACT)
        left = max(x for x in xs if x < x1)
        right = min(x for x in xs if x > x2)
        drawing.add(METAL1, box(left - 0.13, row.y + 0.02, right + 0.13, row.y + row.width - 0.02))
        drawing.add(METAL1, box(left - 0.13, edge - sign * 0.02, right + 0.13, reach))


def track(drawing, row, net, offset, extra=(), width=TRACK):
    """A Metal2 track at offset above the row's Activ bottom over the diffusions of net, with a Via1 on each.

    extra lists more x that the track must reach. Returns (x1, x2, y).
    """
    y = row.y + offset
    xs = row.xs(net)
    for x in xs:
        drawing.cut(VIA1, x, y, VIA)
    x1, x2 = min(xs + list(extra)), max(xs + list(extra))
    drawing.add(METAL2, box(x1 - 0.2, y - width / 2, x2 + 0.2, y + width / 2))
    return x1, x2, y


def riser(drawing, x, y1, y2):
    """A vertical Metal3 line with a Via2 down to a Metal2 track at both ends."""
    drawing.add(METAL3, box(x - TRACK / 2, min(y1, y2) - 0.2, x + TRACK / 2, max(y1, y2) + 0.2))
    for y in (y1, y2):
        drawing.cut(VIA2, x, y, VIA)


# BANK
# Five devices of 129 fingers in the array unit's geometry, folded into sub-rows that share their
# node buses: each sub-row sits between the buses of its two nodes, so neighbours share one bus.
BANK_UNITS = 129
MD = (1.0, 0.5)                          # w, l
MS = (0.5, 1.3)
BANK_STACK = [("md", MD, 5, "vbias", "n1"), ("ms1", MS, 7, "n1", "n2"), ("ms2", MS, 7, "n2", "n3"),
              ("ms3", MS, 7, "n3", "n4"), ("ms4", MS, 7, "n4", "vss")]
BUS_H = 0.4
BAR_H = 0.3
BAR_PAD = 0.57                           # gate bar contact left of the first diffusion
BUS_LEFT = 0.2                           # bus start left of the first diffusion, 0.22 from the bar pad
BANK_X = 1.6                             # first diffusion; the vbias strap and the left tie lie left of it
BANK_Y = 4.5                             # active bottom of the lowest sub-row, over the timer resistor
JUMPERS = {"n1": 0.6, "n3": 0.6, "n2": 1.2, "n4": 1.2}   # Metal2 columns right of the widest sub-row


def split(count, parts):
    """count fingers over parts sub-rows, the larger sub-rows first."""
    size, extra = divmod(count, parts)
    return [size + (index < extra) for index in range(parts)]


def bank_row(drawing, x, y, width, length, fingers, top_net, bottom_net, bus_top, bus_bottom):
    """One sub-row: even diffusions rise to the bus above, odd ones drop across the gate bar to the bus below.

    The gate bar runs under the channel without Metal1 and is contacted at its left end only.
    Returns the x of the right end of the sub-row.
    """
    pitch = 2 * HALF + length
    diffusions = [x + index * pitch for index in range(fingers + 1)]
    drawing.add(ACTIV, box(x - OUTER, y, diffusions[-1] + OUTER, y + width))
    bar = (y - primitives.ENDCAP - BAR_H, y - primitives.ENDCAP)
    for index, d in enumerate(diffusions):
        primitives.contacts(drawing, d, y, y + width)
        if index % 2 == 0:
            drawing.add(METAL1, box(d - 0.13, y + 0.02, d + 0.13, bus_top))
        else:
            drawing.add(METAL1, box(d - 0.13, bus_bottom, d + 0.13, y + width - 0.02))
        if index < fingers:
            drawing.add(GATPOLY, box(d + HALF, bar[0], d + HALF + length, y + width + primitives.ENDCAP))
    pad = x - BAR_PAD
    drawing.add(GATPOLY, box(pad - 0.15, bar[0], diffusions[-1] - HALF, bar[1]))
    drawing.cut(CONT, pad, sum(bar) / 2, primitives.CONTACT)
    drawing.add(METAL1, box(pad - 0.15, bar[0], pad + 0.15, bar[1]))
    drawing.cut(VIA1, pad, sum(bar) / 2, VIA)
    return diffusions[-1]


def draw_bank(drawing, tie_above):
    """The bank between its vss bus (bottom) and its vbias bus (top), with the left tie running on
    tie_above um past the top; returns the bank's extent."""
    rows = []
    for name, (width, length), parts, upper, lower in reversed(BANK_STACK):
        for fingers in split(BANK_UNITS, parts):
            rows.append((name, width, length, fingers))

    # Bus nets from the bottom: each sub-row's lower bus carries the node that the one below left on top.
    nets = ["vss"]
    for name, _, _, _ in rows:
        upper, lower = next((up, low) for n, _, _, up, low in BANK_STACK if n == name)
        nets.append(upper if nets[-1] == lower else lower)

    # Bus y spans and sub-rows
    buses, y = [], BANK_Y - 0.5 - BUS_H
    buses.append((y, y + BUS_H))
    right, actives = [], []
    for index, (name, width, length, fingers) in enumerate(rows):
        active = buses[-1][1] + 0.5
        top = active + width + 0.2
        end = bank_row(drawing, BANK_X, active, width, length, fingers, nets[index + 1], nets[index], top, buses[-1][1])
        right.append(end)
        actives.append(active + width / 2)
        buses.append((top, top + BUS_H))
    widest = max(right)

    # Buses: vbias reaches the left rail, vss the right tie, and every inner node a jumper column on
    # the right. Nodes that share a column never share a height.
    columns = {net: [index for index, name in enumerate(nets) if name == net] for net in JUMPERS}
    tie_x = widest + max(JUMPERS.values()) + 0.8
    for index, (net, (y1, y2)) in enumerate(zip(nets, buses)):
        stop = max(right[row] for row in (index - 1, index) if 0 <= row < len(rows)) + 0.13
        left = BANK_X - BUS_LEFT
        if net == "vbias":
            # The bar pad of the sub-row above joins its bus.
            left = BANK_X - BAR_PAD - 0.15
            if index < len(rows):
                drawing.add(METAL1, box(left, y2 - 0.01, left + 0.3, y2 + 0.05))
            else:
                drawing.cut(VIA1, BANK_X - BAR_PAD, (y1 + y2) / 2, VIA)
        elif net == "vss":
            stop = tie_x + 0.3
        else:
            stop = widest + JUMPERS[net] + 0.2
            drawing.cut(VIA1, widest + JUMPERS[net], (y1 + y2) / 2, VIA)
        drawing.add(METAL1, box(left, y1, stop, y2))
    for net, offset in JUMPERS.items():
        x = widest + offset
        drawing.add(METAL2, box(x - TRACK / 2, buses[columns[net][0]][0], x + TRACK / 2, buses[columns[net][-1]][1]))

    # vbias rail under the strap
    rail = BANK_X - BAR_PAD
    drawing.add(METAL2, box(rail - 0.2, buses[0][1], rail + 0.2, buses[-1][1]))
    for y in actives:
        drawing.cut(VIA2, rail, y, VIA)

    # Ties down both sides and under the vss bus
    bottom, top = buses[0][0] - 0.6, buses[-1][1]
    for shape in (box(0.1, bottom, tie_x + 0.6, bottom + 0.6), box(0.1, bottom + 0.6, 0.5, top + tie_above),
                  box(tie_x, bottom + 0.6, tie_x + 0.6, top)):
        primitives.tie(drawing, shape)
        drawing.add(METAL1, shape)
    return {"right": tie_x + 0.6, "top": top, "bottom": bottom}


# KIT PCELLS
def pcell(drawing, name, parameters, x, y, turn=False):
    """Places a kit PCell with its body's lower left corner at (x, y); turn lays a resistor along x."""
    if "SG13_dev" not in db.Library.library_names():
        kit = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python"))
        sys.path += [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
        import sg13g2_pycell_lib  # noqa: F401
    cell = drawing.layout.create_cell(name, "SG13_dev", parameters)
    if turn:
        width = float(parameters["w"].rstrip("u"))
        trans = db.DCplxTrans(1, 270, False, x, y + width)
    else:
        trans = db.DCplxTrans(1, 0, False, x, y)
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))


def flatten(drawing):
    """Flattens the PCells into the top cell without their pins and texts, so only our labels make ports."""
    layout = drawing.layout
    for cell in layout.each_cell():
        if cell.cell_index() == drawing.top.cell_index():
            continue
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            shapes = cell.shapes(index)
            if info.datatype == primitives.PIN or info.layer == 63:
                shapes.clear()
            for text in [shape for shape in shapes.each() if shape.is_text()]:
                shapes.erase(text)
    drawing.top.flatten(True)


# MIRROR AND BOOST SWITCH
# Two PMOS rows in one NWell under the vdda rail: the main devices above, the cascodes below, with the
# 1:16 units interleaved round the input unit in the middle and a dummy at both ends.
# The boost switch sits at the left end of the well, next to its resistor and the vbias strap.
MIRROR_UNITS = 8                         # output units on each side of the input unit
MAIN = (2.0, 0.3)                        # finger w, l: two fingers make one 4/0.3 unit
CASCODE = (2.0, 0.2)
BOOST = (2.0, 0.18, 10)                  # 20/0.18 as ten fingers
BOOST_R = ("2u", "14.8u")
CLAMP_GATE = (1.0, 0.13)
CLAMP_VBIAS = (2.0, 0.13)
STRAP_W = 1.23


def main_nets():
    nets, gates = ["vdda", "vdda"], ["vdda"]
    for unit in range(2 * MIRROR_UNITS + 1):
        nets += ["is" if unit == MIRROR_UNITS else "os", "vdda"]
        gates += ["gate", "gate"]
    return nets + ["vdda"], gates + ["vdda"]


def cascode_nets():
    half = ["os"] + ["vbias", "os"] * MIRROR_UNITS
    nets = ["vdda", "vdda", None] + half + [None, "is", "gate", "is", None] + half + [None, "vdda", "vdda"]
    gates = ["vdda"] + ["cascode"] * (4 * MIRROR_UNITS + 2) + ["vdda"]
    return nets, gates


def draw_mirror(drawing, base, right_edge, gate_x, cascode_x):
    """The PMOS strip from y = base; the gate and cascode bars run on to x = gate_x and cascode_x."""
    cascode_y = base + 1.4
    main_y = cascode_y + 3.3
    well_top = main_y + 3.2
    well_left = 17.4
    ends = {}

    # BOOST RESISTOR
    body = (STRAP_W - 0.4, main_y)
    length = float(BOOST_R[1].rstrip("u"))
    pcell(drawing, "rppd", {"w": BOOST_R[0], "l": BOOST_R[1], "b": "0"}, *body, turn=True)
    head_left = body[0] - 0.28
    head_right = body[0] + length + 0.28
    for y in (main_y + 0.5, main_y + 1.5):
        via(drawing, head_left, y, 1, 3, ends=False)
        drawing.cut(METAL2, head_left, y, 0.38)

    # BOOST SWITCH
    boost_x = well_left + 1.5
    width, length, fingers = BOOST
    nets = ["vdda" if index % 2 == 0 else "boost_drain" for index in range(fingers + 1)]
    boost = islands(drawing, boost_x, main_y, width, length, nets, ["boost_n"] * fingers, pmos=True)
    ends["boost_n"] = gate_bar(drawing, boost, "boost_n", "bottom")
    strips(drawing, boost, ["vdda"], "top", main_y + 2.3)
    x1, x2, y = track(drawing, boost, "boost_drain", 1.0, extra=[head_right])
    drawing.cut(VIA1, head_right, y, VIA)

    # MAIN ROW
    main_x = boost.diffusions[-1][0] + 1.8
    nets, gates = main_nets()
    main = islands(drawing, main_x, main_y, *MAIN, nets, gates, pmos=True)
    centre = main.xs("is")[0]
    gate = gate_bar(drawing, main, "gate", "bottom")
    strips(drawing, main, ["vdda"], "top", main_y + 2.3)
    dummies(drawing, main, "vdda", "top", main_y + 2.3)
    main_os = track(drawing, main, "os", 0.45)
    main_is = track(drawing, main, "is", 1.55, extra=[centre - 0.58])

    # CASCODE ROW
    nets, gates = cascode_nets()
    pitch = 2 * HALF + CASCODE[1]
    offset = 2 * pitch + 2 * ISLAND + 2 * MIRROR_UNITS * pitch
    cascode = islands(drawing, centre - offset, cascode_y, *CASCODE, nets, gates, pmos=True)
    if abs(cascode.xs("gate")[0] - centre) > 1e-6:
        raise ValueError("the input cascode is not under the input device")
    # The input cascode's drain rises through a break in the cascode bar to the gate bar.
    cascode_bar = gate_bar(drawing, cascode, "cascode", "top", gaps=[(centre - 0.31, centre + 0.31)])
    drawing.add(METAL1, box(centre - 0.13, cascode_y + 1.0, centre + 0.13, gate[1] + 0.05))
    dummies(drawing, cascode, "vdda", "bottom", base + 0.5)
    vbias = track(drawing, cascode, "vbias", 0.45, extra=[0.3])
    cascode_os = track(drawing, cascode, "os", 1.0)
    cascode_is = track(drawing, cascode, "is", 1.55)
    riser(drawing, centre - 0.58, cascode_is[2], main_is[2])
    for shift in (-8, -3, 3, 8):
        riser(drawing, centre + shift, cascode_os[2], main_os[2])
    for x in (0.4, 0.85):
        drawing.cut(VIA2, x, vbias[2], VIA)

    # CLAMP OF THE GATE NODE
    clamp_x = main.diffusions[-1][0] + 1.6
    clamp = islands(drawing, clamp_x, main_y, *CLAMP_GATE, ["gate", "vdda"], ["pdb"], pmos=True)
    x1, y1, x2, y2 = gate_bar(drawing, clamp, "pdb", "top")
    drawing.add(METAL1, box(x2, y1 + 0.02, x2 + 1.1, y2 - 0.02))
    ends["pdb"] = (x2 + 0.9, y1, x2 + 0.9, y2)
    drawing.add(METAL1, box(gate[2], gate[1] + 0.02, gate_x + 0.2, gate[3] - 0.02))
    drawing.add(METAL1, box(clamp_x - 0.13, gate[3] - 0.05, clamp_x + 0.13, main_y + 0.5))
    source = clamp.xs("vdda")[0]
    drawing.cut(VIA1, source, main_y + 0.5, VIA)
    drawing.cut(VIA1, source, main_y + 2.6, VIA)
    drawing.add(METAL2, box(source - 0.15, main_y + 0.3, source + 0.15, main_y + 2.8))
    drawing.add(METAL1, box(cascode_bar[2], cascode_bar[1] + 0.02, cascode_x + 0.2, cascode_bar[3] - 0.02))
    well_right = clamp_x + 2.0
    ends["gate"] = (gate[1] + gate[3]) / 2
    ends["cascode"] = (cascode_bar[1] + cascode_bar[3]) / 2

    # CLAMP OF VBIAS
    # Beside the strap, with its drain on the vbias track and its source on the bank's left tie.
    clamp = islands(drawing, STRAP_W + 0.6, cascode_y + 0.2, *CLAMP_VBIAS, ["vss", "vbias"], ["pd"])
    ends["pd"] = gate_bar(drawing, clamp, "pd", "bottom")
    drawing.cut(VIA1, clamp.xs("vbias")[0], vbias[2], VIA)
    source = clamp.xs("vss")[0]
    drawing.add(METAL1, box(0.1, cascode_y + 1.6, source + 0.13, cascode_y + 2.18))

    # WELL, TIES AND RAILS
    drawing.add(NWELL, box(well_left, base, well_right, well_top))
    rails = [box(well_left + 0.35, base + 0.35, well_right - 0.35, base + 0.75),
             box(well_left + 0.35, main_y + 2.6, well_right - 0.35, main_y + 2.95)]
    for shape in rails:
        primitives.tie(drawing, shape, nwell=True)
    drawing.add(METAL1, box(well_left + 0.35, base + 0.35, well_right - 0.35, base + 0.75))
    drawing.add(METAL1, box(well_left + 0.35, main_y + 2.3, right_edge, main_y + 3.0))
    drawing.add(METAL1, box(well_left + 0.35, base + 0.35, well_left + 0.75, main_y + 3.0))
    ends["vdda"] = box(right_edge - 2.0, main_y + 2.3, right_edge, main_y + 3.0)
    ends["top"] = well_top
    return ends


# NMOS STACKS
# The diode (A) and the sink (B) stacks share every row in the order ABBA, so a linear gradient cancels;
# each row holds one device of each stack, with a dummy at both ends and the input gate on a bar.
TOP_DEVICE = (4.0, 0.3)                  # two fingers a unit, four units a side: 32/0.3
MID_DEVICE = (4.0, 0.3)                  # one finger a unit, two units a side: 8/0.3
BOTTOM_DEVICE = (1.0, 0.5)               # one finger a unit, two units a side: 2/0.5
SWITCH = (8.0, 0.2)                      # one finger: in weak inversion at slow_cold, narrower fingers add drop
CLAMP_INPUT = (0.5, 0.5)


def span(nets, length):
    """Width from the first diffusion to the last of an islands() row."""
    pitch = 2 * HALF + length
    total, count = 0.0, 0
    for net in nets + [None]:
        if net is None:
            total += (count - 1) * pitch + ISLAND
            count = 0
        else:
            count += 1
    return total - ISLAND


def unit(drain, source):
    return [source, drain, source]


def top_nets():
    a, b = unit("input", "m1a"), unit("cascode", "m1b")
    pair = lambda first: first + first[1:]  # noqa: E731
    nets = ["vss", "vss", None] + a + [None] + pair(b) + [None] + pair(a) + [None] + pair(b) + [None] + a
    return nets + [None, "vss", "vss"], ["vss"] + ["input"] * 16 + ["vss"]


def mid_nets():
    nets = ["vss", "vss", None, "m2a", "m1a", None] + unit("m1b", "m2b") + [None, "m1a", "m2a", None, "vss", "vss"]
    return nets, ["vss"] + ["input"] * 4 + ["vss"]


def bottom_nets():
    # Fingers of 0.5 um would raise the threshold by the narrow-channel effect and lift the input node.
    nets = ["vss", "vss", None, "m2a", "vss", "m2b", "vss", "m2a", None, "vss", "vss"]
    return nets, ["vss"] + ["input"] * 4 + ["vss"]


def draw_stacks(drawing, centre, top, join):
    """The three rows under y = top, centred on x = centre, with vss rails out to x = join; returns net ends."""
    top_y = top - 0.82 - TOP_DEVICE[0]
    rail = (top_y - 1.5, top_y - 0.9)
    mid_y = rail[0] - 0.6 - MID_DEVICE[0]
    bottom_y = mid_y - 0.52 - 0.22 - 0.52 - BOTTOM_DEVICE[0]
    low = (bottom_y - 2.25, bottom_y - 1.65)
    ends = {}

    rows = {}
    for name, (width, length), (nets, gates), y in [("top", TOP_DEVICE, top_nets(), top_y),
                                                     ("mid", MID_DEVICE, mid_nets(), mid_y),
                                                     ("bottom", BOTTOM_DEVICE, bottom_nets(), bottom_y)]:
        rows[name] = islands(drawing, centre - span(nets, length) / 2, y, width, length, nets, gates)
    top_row, mid_row, bottom_row = rows["top"], rows["mid"], rows["bottom"]
    left = min(x for x, _ in top_row.diffusions + mid_row.diffusions + bottom_row.diffusions) - 1.0
    right = max(x for x, _ in top_row.diffusions + mid_row.diffusions + bottom_row.diffusions) + 0.6

    # Gate bars, all on the input
    bars = [gate_bar(drawing, top_row, "input", "top"), gate_bar(drawing, mid_row, "input", "bottom"),
            gate_bar(drawing, bottom_row, "input", "top")]
    for x1, y1, x2, y2 in bars:
        drawing.add(METAL1, box(left - 0.2, y1 + 0.02, x1, y2 - 0.02))
    drawing.add(METAL1, box(left - 0.2, bars[2][1] + 0.02, left + 0.2, bars[1][3] - 0.02))
    for x1, y1, x2, y2 in bars[:2]:
        via(drawing, left, (y1 + y2) / 2, 1, 3, ends=False)

    # Dummies and vss
    dummies(drawing, top_row, "vss", "bottom", rail[1])
    dummies(drawing, mid_row, "vss", "top", rail[0])
    dummies(drawing, bottom_row, "vss", "bottom", low[1])
    strips(drawing, bottom_row, ["vss"], "bottom", low[1])
    for y1, y2 in (rail, low):
        drawing.add(METAL1, box(join, y1, right + 0.5, y2))
        primitives.tie(drawing, box(left - 0.4, y1 + 0.1, right + 0.4, y2 - 0.1))

    # Tracks and risers between the rows
    spread = [centre - 2.5, centre - 1.0, centre + 1.0, centre + 2.5]
    top_input = track(drawing, top_row, "input", 0.5, extra=[left])
    ends["cascode"] = track(drawing, top_row, "cascode", 1.5)
    levels = {}
    levels["m1a"] = [track(drawing, top_row, "m1a", 2.5)[2], track(drawing, mid_row, "m1a", 0.5, spread)[2]]
    levels["m1b"] = [track(drawing, top_row, "m1b", 3.5)[2], track(drawing, mid_row, "m1b", 1.5, spread)[2]]
    levels["m2a"] = [track(drawing, mid_row, "m2a", 2.5, spread)[2]]
    levels["m2b"] = [track(drawing, mid_row, "m2b", 3.5, spread)[2]]
    for net, offset in (("m2a", -0.75), ("m2b", -1.25)):
        y = bottom_y + offset
        strips(drawing, bottom_row, [net], "bottom", y - 0.15)
        levels[net].append(track(drawing, bottom_row, net, offset, spread, 0.22)[2])
    for net, x in zip(("m2a", "m1a", "m1b", "m2b"), spread):
        riser(drawing, x, *levels[net])

    # INPUT SWITCH AND INPUT CLAMP
    switch_y = low[0] - 1.0 - SWITCH[0]
    switch = islands(drawing, left + 1.65, switch_y, *SWITCH, ["input", "iref"], ["pdb"])
    clamp_x = switch.diffusions[-1][0] + 1.8
    clamp = islands(drawing, clamp_x, switch_y + SWITCH[0] - 0.75, *CLAMP_INPUT, ["input", "vss"], ["pd"])
    switch_bar = gate_bar(drawing, switch, "pdb", "bottom")
    clamp_bar = gate_bar(drawing, clamp, "pd", "bottom")
    strips(drawing, clamp, ["vss"], "top", low[0] + 0.1)
    input_track = track(drawing, switch, "input", SWITCH[0] - 0.5, extra=[left, clamp_x])
    drawing.cut(VIA1, clamp_x, input_track[2], VIA)
    ends["iref"] = track(drawing, switch, "iref", 0.5)
    riser(drawing, left, sum(bars[0][1::2]) / 2, input_track[2])
    drawing.cut(VIA2, left, top_input[2], VIA)
    ends["switch_bar"] = switch_bar
    ends["clamp_bar"] = clamp_bar
    return ends


# LOGIC
# Inverters and the NAND stand in one row of columns, NMOS under PMOS, each input on a poly pad
# between them and each output on Metal1; nets between the columns run on Metal3 lines.
LOGIC_Y = 3.0                            # vss rail, joined to the bank's
N_Y, P_Y = 4.2, 9.0
JOG = 8.3
LINES = {"pd": 5.6, "expired": 6.3, "boost_n": 6.3, "running": 7.0, "timer": 7.0, "pdb": 7.7}
GATES = [
    # gate x, pad offset, P (w, l), N (w, l), P nets, N nets, input
    ([39.0], [-0.3], (1.0, 0.13), (0.5, 0.13), ["vdda", "pdb"], ["vss", "pdb"], ["pd"]),
    ([40.6], [-0.3], (1.0, 0.13), (0.5, 0.13), ["vdda", "pd_delayed"], ["vss", "pd_delayed"], ["pdb"]),
    ([42.8], [-0.3], (2.0, 0.13), (0.15, 2.0), ["vdda", "expired"], ["vss", "expired"], ["timer"]),
    ([45.2], [-0.3], (1.0, 0.13), (0.5, 0.13), ["vdda", "running"], ["vss", "running"], ["expired"]),
    ([46.8, 47.31], [-0.3, 0.8], (1.0, 0.13), (1.0, 0.13), ["vdda", "boost_n", "vdda"],
     ["vss", "nand_mid", "boost_n"], ["running", "pdb"]),
]
OUTPUT_LINES = {"pdb": 7.7, "expired": 6.3, "running": 7.0, "boost_n": 6.3}
LOGIC_WELL = (38.0, 49.0)


def draw_logic(drawing, right_edge):
    """The logic row from the vss rail at LOGIC_Y; returns the x of its input pads and outputs."""
    found = {"pads": {}, "outputs": {}}
    for xs, offsets, (p_w, p_l), (n_w, n_l), p_nets, n_nets, inputs in GATES:
        half_p = HALF if p_w >= primitives.NARROW else 0.22
        half_n = HALF if n_w >= primitives.NARROW else 0.22
        p_row = islands(drawing, xs[0] - half_p - p_l / 2, P_Y, p_w, p_l, p_nets, inputs, pmos=True)
        n_row = islands(drawing, xs[0] - half_n - n_l / 2, N_Y, n_w, n_l, n_nets, inputs)
        strips(drawing, p_row, ["vdda"], "top", 11.3)
        strips(drawing, n_row, ["vss"], "bottom", LOGIC_Y + 0.6)

        # Gates and input pads
        for x, offset, net in zip(xs, offsets, inputs):
            y = LINES[net]
            drawing.add(GATPOLY, box(x - 0.065, N_Y + n_w, x + 0.065, P_Y))
            pad = x + offset
            drawing.add(GATPOLY, box(min(pad - 0.15, x), y - 0.15, max(pad + 0.15, x), y + 0.15))
            drawing.cut(CONT, pad, y, primitives.CONTACT)
            drawing.add(METAL1, box(pad - 0.15, y - 0.15, pad + 0.15, y + 0.15))
            found["pads"].setdefault(net, []).append(pad)

        # Output
        net = p_nets[1]
        x_p = p_row.xs(net)[0]
        x_n = n_row.xs(net)[-1]
        top = P_Y + p_w - 0.02
        if x_p == x_n:
            drawing.add(METAL1, box(x_n - 0.13, N_Y + 0.02, x_n + 0.13, top))
        else:
            drawing.add(METAL1, box(x_n - 0.13, N_Y + 0.02, x_n + 0.13, JOG + 0.13),
                        box(min(x_n, x_p) - 0.13, JOG - 0.13, max(x_n, x_p) + 0.13, JOG + 0.13),
                        box(x_p - 0.13, JOG - 0.13, x_p + 0.13, top))
        found["outputs"][net] = x_n

    # Lines between the columns
    pads, outputs = found["pads"], found["outputs"]
    for net in ("pdb", "expired", "running", "boost_n"):
        via(drawing, outputs[net], OUTPUT_LINES[net], 1, 3, ends=False)
    for net in ("pd", "pdb", "expired", "running"):
        for x in pads[net]:
            via(drawing, x, LINES[net], 1, 3, ends=False)
    lines = {"pd": (pads["pd"][0], right_edge), "expired": (outputs["expired"], pads["expired"][0]),
             "running": (outputs["running"], pads["running"][0]), "boost_n": (outputs["boost_n"], STACK_M4["boost_n"]),
             "pdb": (SWITCH_GATE_X, STACK_M4["pdb"])}
    for net, (x1, x2) in lines.items():
        drawing.add(METAL3, box(x1 - 0.2, LINES[net] - TRACK / 2, x2 + 0.2, LINES[net] + TRACK / 2))
    found["timer"] = pads["timer"][0]
    found["pd_delayed"] = outputs["pd_delayed"]

    # Rails and well
    drawing.add(METAL1, box(36.0, LOGIC_Y, right_edge, LOGIC_Y + 0.6), box(LOGIC_WELL[0], 11.3, right_edge, 12.1))
    primitives.tie(drawing, box(36.5, LOGIC_Y + 0.1, right_edge - 0.3, LOGIC_Y + 0.5))
    drawing.add(PSD, box(36.0, LOGIC_Y - 0.1, 36.6, LOGIC_Y + 0.7))
    primitives.tie(drawing, box(LOGIC_WELL[0] + 0.3, 11.6, LOGIC_WELL[1] - 0.3, 12.0), nwell=True)
    drawing.add(NWELL, box(LOGIC_WELL[0], P_Y - 0.4, LOGIC_WELL[1], 12.4))
    return found


# RESISTORS AND TIMER CAPACITOR
# Both long resistors are folded into two straight segments of the schematic's total length,
# with both ends on one side: the timer's along the bottom edge, the cascode bias's at the right edge.
TIMER_R = ("0.5u", "36.4u", 5.5, (0.3, 1.8))   # w, l of a segment, x of the bodies, y of the bodies
CASCODE_R = ("0.5u", "23.1u", (56.0, 57.5))    # w, l of a segment, x of the bodies
CAPACITOR = ("13u", (40.1, 20.6))
STACK_CENTRE = 46.5
RIGHT = 59.0
SWITCH_GATE_X = 38.2                     # Metal3 from the pdb line up to the input switch
# Metal4 columns up the right side: a net that turns left higher up lies further right.
STACK_M4 = {"pd": 54.0, "boost_n": 54.6, "pdb": 55.2, "vdda": 58.7}


def draw_resistors(drawing, cascode_top):
    w, l, x, (y1, y2) = TIMER_R
    length = float(l.rstrip("u"))
    for y in (y1, y2):
        pcell(drawing, "rppd", {"w": w, "l": l, "b": "0"}, x, y, turn=True)
    drawing.add(METAL1, box(x - 0.43, y1 + 0.02, x - 0.13, y2 + 0.48))
    timer_heads = (x + length + 0.28, y1 + 0.25, y2 + 0.25)

    w, l, (x1, x2) = CASCODE_R
    length = float(l.rstrip("u"))
    bottom = cascode_top - length
    for x in (x1, x2):
        pcell(drawing, "rppd", {"w": w, "l": l, "b": "0"}, x, bottom)
    drawing.add(METAL1, box(x1 + 0.02, bottom - 0.43, x2 + 0.48, bottom - 0.13))
    return timer_heads, (x1 + 0.25, x2 + 0.25, cascode_top + 0.28)


def draw_capacitor(drawing):
    size, (x, y) = CAPACITOR
    pcell(drawing, "cmim", {"w": size, "l": size}, x, y)
    # Top plate out on TopMetal1 to a TopVia1 beside the plate, down to Metal4.
    middle = (x + 2.4, y - 2.4)
    drawing.add(TOPMETAL1, box(middle[0] - 0.82, middle[1] - 0.8, middle[0] + 0.82, y + 0.4))
    drawing.cut(TOPVIA1, *middle, 0.42)
    drawing.cut(METAL5, *middle, 1.0)
    drawing.cut(VIA4, *middle, VIA)
    drawing.cut(METAL4, *middle, 0.38)
    # Bottom plate to vss on Metal4
    corner = (x - 0.3, y - 0.3)
    drawing.cut(VIA4, *corner, VIA)
    return middle, corner


def draw():
    drawing = primitives.Drawing(TOP)
    bank = draw_bank(drawing, tie_above=4.6)
    base = bank["top"] + 1.0
    gate_x, cascode_x = CASCODE_R[2][0] + 0.25, CASCODE_R[2][1] + 0.25
    mirror = draw_mirror(drawing, base, RIGHT, gate_x, cascode_x)
    stacks = draw_stacks(drawing, STACK_CENTRE, base, bank["right"] - 0.3)
    logic = draw_logic(drawing, RIGHT)
    timer, cascode = draw_resistors(drawing, base - 1.5)
    plate, corner = draw_capacitor(drawing)

    # MIRROR NODES
    via(drawing, gate_x, mirror["gate"], 1, 3, ends=False)
    via(drawing, gate_x, cascode[2], 1, 3, ends=False)
    drawing.add(METAL3, box(gate_x - TRACK / 2, cascode[2] - 0.2, gate_x + TRACK / 2, mirror["gate"] + 0.2))
    via(drawing, cascode_x, mirror["cascode"], 1, 3, ends=False)
    via(drawing, cascode_x, cascode[2], 1, 3, ends=False)
    x1, x2, y = stacks["cascode"]
    drawing.add(METAL2, box(x2, y - TRACK / 2, cascode_x + 0.2, y + TRACK / 2))
    drawing.cut(VIA2, cascode_x, y, VIA)
    drawing.add(METAL3, box(cascode_x - TRACK / 2, y - 0.2, cascode_x + TRACK / 2, mirror["cascode"] + 0.2))

    # TIMER
    x, low, high = timer
    drawing.cut(VIA1, x, low, VIA)
    drawing.cut(VIA1, x, high, VIA)
    delayed = logic["pd_delayed"]
    drawing.add(METAL2, box(delayed - 0.15, low - 0.15, delayed + 0.15, N_Y + 0.35),
                box(delayed - 0.15, low - 0.15, x + 0.2, low + 0.15))
    drawing.cut(VIA1, delayed, N_Y + 0.25, VIA)
    pad = logic["timer"]
    via(drawing, pad, LINES["timer"], 1, 4, ends=False)
    drawing.add(METAL2, box(pad - 0.15, high - 0.15, pad + 0.15, LINES["timer"]),
                box(x - 0.2, high - 0.15, pad + 0.15, high + 0.15))
    drawing.add(METAL4, box(pad - 0.15, LINES["timer"] - 0.2, pad + 0.15, plate[1] + 0.19))
    if abs(pad - plate[0]) > 1e-6:
        raise ValueError("the timer pad is not under the capacitor's top plate via")
    via(drawing, corner[0], LOGIC_Y + 0.3, 1, 4, ends=False)
    drawing.add(METAL4, box(corner[0] - 0.15, LOGIC_Y + 0.1, corner[0] + 0.15, corner[1] + 0.2))

    # LOGIC TO THE SWITCHES
    # Long runs go on Metal4, ordered so that none crosses another.
    for net, y in (("pd", LINES["pd"]), ("boost_n", LINES["boost_n"]), ("pdb", LINES["pdb"])):
        drawing.cut(VIA3, STACK_M4[net], y, VIA)
    targets = {"pd": mirror["pd"], "boost_n": mirror["boost_n"], "pdb": mirror["pdb"]}
    for net, (x1, y1, x2, y2) in targets.items():
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        via(drawing, x, y, 1, 4, ends=False)
        drawing.add(METAL4, box(STACK_M4[net] - 0.15, LINES[net] - 0.15, STACK_M4[net] + 0.15, y + 0.15),
                    box(x - 0.15, y - 0.15, STACK_M4[net] + 0.15, y + 0.15))
    x1, y1, x2, y2 = stacks["clamp_bar"]
    y = (y1 + y2) / 2
    via(drawing, (x1 + x2) / 2, y, 1, 4, ends=False)
    drawing.add(METAL4, box((x1 + x2) / 2 - 0.15, y - 0.15, STACK_M4["pd"], y + 0.15))
    x1, y1, x2, y2 = stacks["switch_bar"]
    y = (y1 + y2) / 2
    drawing.add(METAL1, box(SWITCH_GATE_X - 0.2, y1 + 0.02, x1, y2 - 0.02))
    via(drawing, SWITCH_GATE_X, y, 1, 3, ends=False)
    drawing.add(METAL3, box(SWITCH_GATE_X - 0.15, LINES["pdb"] - 0.15, SWITCH_GATE_X + 0.15, y + 0.15))

    # SUPPLIES
    x = STACK_M4["vdda"]
    via(drawing, x, 11.7, 1, 4, ends=False)
    via(drawing, x, mirror["vdda"].center().y, 1, 4, ends=False)
    drawing.add(METAL4, box(x - 0.15, 11.5, x + 0.15, mirror["vdda"].center().y + 0.2))

    # VBIAS STRAP AND PORTS
    drawing.add(METAL3, box(0, bank["bottom"], STRAP_W, mirror["top"]))
    drawing.label(METAL3, "vbias", box(0, mirror["top"] - 2.0, STRAP_W, mirror["top"]))
    drawing.label(METAL1, "vdda", mirror["vdda"])
    drawing.label(METAL1, "vss", box(RIGHT - 2.0, LOGIC_Y, RIGHT, LOGIC_Y + 0.6))
    x1, x2, y = stacks["iref"]
    drawing.add(METAL2, box(x2, y - TRACK / 2, RIGHT, y + TRACK / 2))
    drawing.label(METAL2, "iref", box(RIGHT - 1.0, y - TRACK / 2, RIGHT, y + TRACK / 2))
    drawing.label(METAL3, "pd", box(RIGHT - 1.0, LINES["pd"] - TRACK / 2, RIGHT, LINES["pd"] + TRACK / 2))
    flatten(drawing)
    return drawing


def main(argv=None):
    return primitives.run(argv, "Draws the bias mirror and writes build/gds/thinstep_bias.gds.", draw, TARGET, (700, 700))


if __name__ == "__main__":
    sys.exit(main())
