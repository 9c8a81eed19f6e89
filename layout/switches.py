#!/usr/bin/env python3
"""Draws the switch pairs and their rppd loads below the source array and writes build/gds/thinstep_switches.gds."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if __name__ == "__main__":
    # The script's own folder would hide the standard array module.
    sys.path[0] = str(ROOT)

from layout import primitives  # noqa: E402
from layout.array import SITE_W, exit_x  # noqa: E402
from layout.primitives import CONT, GATPOLY, METAL1, METAL2, METAL3, PSD, VIA1, VIA2, VIA, box  # noqa: E402

TARGET = ROOT / "build" / "gds" / "thinstep_switches.gds"
TOP = "thinstep_switches"
FINGERS = [16] * 15 + [1, 2, 4, 8]

# LAYERS OF THE RPPD LOADS
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# PAIRS
# x is the array's own frame, so pair k sits centred under tail exit k. y runs up from the block's
# bottom edge, where the gates leave for the drivers, to its top edge under the array.
# The swp row is above the output buses and the swn row its mirror image below them.
W, L = 0.5, 0.13
HEIGHT = 7.8
MIDDLE = HEIGHT / 2
ROW = 1.6                                # Activ edge from the middle
STRAP = 1.2                              # tail strap from the middle
BUS = 0.6                                # output bus from the middle
LINE_W = 0.3                             # every strap, bus and Metal3 line
GATE_X = 1.0                             # swp line left and swn line right of the tail
RAIL = (0.3, 0.7)                        # tie Activ from the bottom and top edges
OUTPUTS = {"outp": MIDDLE + BUS, "outn": MIDDLE - BUS}

# LOADS
# Dummy, A, B, B, A, dummy from left to right: A is outp's load, B is outn's, two series segments
# each, so both loads share one centroid.
SEGMENT_W, SEGMENT_L = 2.0, 3.6
SEGMENT_PITCH = 3.0
HEAD = 0.43                              # GatPoly past the body, holding the contact bar
LOADS_GAP = 1.0                          # last dummy's SalBlock to cell 0's slot
ORDER = ["dummy", "outp", "outn", "outn", "outp", "dummy"]


def row(drawing, cell, upper):
    """One switch of a pair with its tail strap and output taps; returns the row and its gate bar's y."""
    fingers = FINGERS[cell]
    centre = exit_x(cell)
    pitch = 2 * (primitives.CONTACT / 2 + primitives.CONTACT_GATE) + L
    sign = 1 if upper else -1
    edge = MIDDLE + sign * ROW
    drawn = primitives.mos_row(drawing, centre - fingers * pitch / 2, edge if upper else edge - W, W, L, fingers,
                               bars=("top",) if upper else ("bottom",))
    middle = edge + sign * W / 2

    # TAIL AND OUTPUT TAPS
    # Sources sit at both ends, so every drain is shared and the outputs see the least junction.
    strap_y = MIDDLE + sign * STRAP
    bus_y = MIDDLE + sign * BUS
    sources = drawn.diffusions[0::2]
    for index, x in enumerate(drawn.diffusions):
        target = strap_y if index % 2 == 0 else bus_y
        drawing.add(METAL1, box(x - 0.13, middle, x + 0.13, target - sign * 0.15))
        drawing.cut(VIA1, x, target, VIA)
    left, right = min(sources[0], centre) - 0.2, max(sources[-1], centre) + 0.2
    drawing.add(METAL2, box(left, strap_y - LINE_W / 2, right, strap_y + LINE_W / 2))
    drawing.cut(VIA2, centre, strap_y, VIA)

    # GATE
    # One via stack on the bar, its Metal1 stretched where a short bar ends before the gate line.
    y1, y2 = drawn.bars["top" if upper else "bottom"]
    bar_y = (y1 + y2) / 2
    gate_x = centre - GATE_X if upper else centre + GATE_X
    drawing.add(METAL1, box(min(gate_x - 0.2, centre), y1 + 0.02, max(gate_x + 0.2, centre), y2 - 0.02))
    drawing.cut(VIA1, gate_x, bar_y, VIA)
    drawing.cut(METAL2, gate_x, bar_y, primitives.PAD[METAL2])
    drawing.cut(VIA2, gate_x, bar_y, VIA)
    return drawn, bar_y


def pair(drawing, cell):
    centre = exit_x(cell)
    upper, swp_y = row(drawing, cell, upper=True)
    _, swn_y = row(drawing, cell, upper=False)

    # METAL3 LINES AND PINS
    tail_bottom = MIDDLE - STRAP - 0.2
    drawing.add(METAL3, box(centre - LINE_W / 2, tail_bottom, centre + LINE_W / 2, HEIGHT))
    drawing.label(METAL3, f"tail{cell}", box(centre - LINE_W / 2, HEIGHT - 0.5, centre + LINE_W / 2, HEIGHT))
    for name, x, y in ((f"swp{cell}", centre - GATE_X, swp_y), (f"swn{cell}", centre + GATE_X, swn_y)):
        drawing.add(METAL3, box(x - LINE_W / 2, 0, x + LINE_W / 2, y + 0.2))
        drawing.label(METAL3, name, box(x - LINE_W / 2, 0, x + LINE_W / 2, 0.5))
    return upper.x1 - 0.3, upper.x2 + 0.3


def stack(drawing, xs, y, upper):
    """Vias from Metal1 up to Metal2 or Metal3 at each x, their pads joined."""
    pad = primitives.PAD[METAL2] / 2
    for layer in (METAL2, METAL3)[: upper - 1]:
        drawing.add(layer, box(min(xs) - pad, y - pad, max(xs) + pad, y + pad))
    for x in xs:
        drawing.cut(VIA1, x, y, VIA)
        if upper == 3:
            drawing.cut(VIA2, x, y, VIA)


def segment(drawing, x, y):
    """One rppd segment, body from (x, y), drawn as the kit's PCell draws a w = 2u, l = 3.6u, b = 0 device.

    Returns the Metal1 of its bottom and top heads.
    """
    top = y + SEGMENT_L
    drawing.add(GATPOLY, box(x, y - HEAD, x + SEGMENT_W, top + HEAD))
    drawing.add(POLYRES, box(x, y, x + SEGMENT_W, top))
    drawing.add(SALBLOCK, box(x - 0.2, y, x + SEGMENT_W + 0.2, top))
    drawing.add(PSD, box(x - 0.18, y - 0.61, x + SEGMENT_W + 0.18, top + 0.61))
    drawing.add(EXTBLOCK, box(x - 0.18, y - 0.61, x + SEGMENT_W + 0.18, y),
                box(x - 0.2, y, x + SEGMENT_W + 0.2, top), box(x - 0.18, top, x + SEGMENT_W + 0.18, top + 0.61))
    drawing.add(CONT, box(x + 0.07, y - 0.36, x + SEGMENT_W - 0.07, y - 0.2),
                box(x + 0.07, top + 0.2, x + SEGMENT_W - 0.07, top + 0.36))
    heads = [box(x + 0.02, y - HEAD, x + SEGMENT_W - 0.02, y - 0.13),
             box(x + 0.02, top + 0.13, x + SEGMENT_W - 0.02, top + HEAD)]
    drawing.add(METAL1, *heads)
    return heads


def loads(drawing, right):
    """The two loads and their dummies left of x = right; returns where each output bus starts, and the left end."""
    y = MIDDLE - SEGMENT_L / 2
    lefts = [right - SEGMENT_W - (len(ORDER) - 1 - index) * SEGMENT_PITCH for index in range(len(ORDER))]
    heads = [segment(drawing, x, y) for x in lefts]
    rail_low, rail_high = RAIL[1] - 0.02, HEIGHT - RAIL[1] + 0.02

    # DUMMIES
    # Both heads of a dummy go to the vss rails, so LVS sees a resistor shorted to one net.
    for index, name in enumerate(ORDER):
        if name == "dummy":
            bottom, top = heads[index]
            drawing.add(METAL1, box(bottom.left, rail_low, bottom.right, bottom.top),
                        box(top.left, top.bottom, top.right, rail_high))

    # SERIES CHAINS
    # vdda reaches the first segment of each load at the bottom, the two segments join at the top,
    # and the second segment's bottom head rises on Metal3 to its bus.
    first = {name: ORDER.index(name) for name in OUTPUTS}
    second = {name: len(ORDER) - 1 - ORDER[::-1].index(name) for name in OUTPUTS}
    vdda = box(heads[first["outp"]][0].left, heads[first["outp"]][0].bottom,
               heads[first["outn"]][0].right, heads[first["outn"]][0].top)
    drawing.add(METAL1, vdda)
    drawing.label(METAL1, "vdda", vdda)
    inner = heads[first["outn"]][1], heads[second["outn"]][1]
    drawing.add(METAL1, box(inner[0].left, inner[0].bottom, inner[1].right, inner[1].top))
    outer = heads[first["outp"]][1], heads[second["outp"]][1]
    taps = [outer[0].center().x - 0.3, outer[0].center().x + 0.3, outer[1].center().x - 0.3, outer[1].center().x + 0.3]
    stack(drawing, taps[:2], outer[0].center().y, 2)
    stack(drawing, taps[2:], outer[1].center().y, 2)
    drawing.add(METAL2, box(taps[0], outer[0].center().y - LINE_W / 2, taps[3], outer[0].center().y + LINE_W / 2))
    starts = {}
    for name, bus_y in OUTPUTS.items():
        head = heads[second[name]][0]
        xs = [head.center().x - 0.3, head.center().x + 0.3]
        stack(drawing, xs, head.center().y, 3)
        pad = primitives.PAD[METAL3] / 2
        drawing.add(METAL3, box(xs[0] - pad, head.center().y, xs[1] + pad, bus_y + 0.2))
        for x in xs:
            drawing.cut(VIA2, x, bus_y, VIA)
        starts[name] = xs[0] - 0.2
    return starts, lefts[0]


def draw():
    drawing = primitives.Drawing(TOP)

    # PAIRS
    spans = [pair(drawing, cell) for cell in range(len(FINGERS))]
    right = max(x2 for x1, x2 in spans)

    # LOADS AND OUTPUT BUSES
    # Both buses end at the same x on the right, so they differ only by the pitch between their loads.
    starts, left = loads(drawing, exit_x(0) - SITE_W / 2 - LOADS_GAP)
    left -= 1.0
    for name, bus_y in OUTPUTS.items():
        drawing.add(METAL2, box(starts[name], bus_y - LINE_W / 2, right, bus_y + LINE_W / 2))
        pin_x = exit_x(0) - SITE_W / 2
        drawing.label(METAL2, name, box(pin_x - 0.5, bus_y - LINE_W / 2, pin_x, bus_y + LINE_W / 2))

    # VSS RAILS
    # Metal1 joins the two rails at both ends; the substrate alone would leave them two nets in LVS.
    end = right + 1.0
    for y1, y2 in (RAIL, (HEIGHT - RAIL[1], HEIGHT - RAIL[0])):
        primitives.tie(drawing, box(left, y1, end, y2))
    for x in (left, end - 0.6):
        drawing.add(METAL1, box(x + 0.02, RAIL[0] + 0.02, x + 0.6, HEIGHT - RAIL[0] - 0.02))
    drawing.label(METAL1, "vss", box(left + 0.02, RAIL[0] + 0.02, left + 1.0, RAIL[1] - 0.02))
    return drawing


def picture(gds, path, left, width=1600):
    """The whole strip above a closer view of the loads and the first two pairs, in the kit's colours."""
    import klayout.lay as lay
    from PIL import Image

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    panels = []
    for area, height in ((None, 130), (box(left - 0.5, -0.5, exit_x(1) + SITE_W / 2, HEIGHT + 0.5), 330)):
        view.zoom_fit() if area is None else view.zoom_box(area)
        scratch = path.with_suffix(f".{len(panels)}.png")
        view.save_image(str(scratch), width, height)
        panels.append(Image.open(scratch).convert("RGB"))
        scratch.unlink()
    sheet = Image.new("RGB", (width, sum(panel.height for panel in panels)))
    sheet.paste(panels[0], (0, 0))
    sheet.paste(panels[1], (0, panels[0].height))
    sheet.quantize(64).save(path, optimize=True)


def main(argv=None):
    return primitives.run(argv, __doc__, draw, TARGET, None,
                          picture_of=lambda gds, path, bounds: picture(gds, path, bounds.left),
                          note=lambda bounds: f", x from {bounds.left:.2f} to {bounds.right:.2f} in the array's frame")


if __name__ == "__main__":
    sys.exit(main())
