"""Layers, cuts, MOS finger rows, ties and the rule margins shared by the layout scripts."""

import argparse
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from layout import margins

ROOT = Path(__file__).resolve().parents[1]
DBU = 0.001

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN, TEXT = 2, 25
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
METAL_NAMES = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5}

# RULES
CONTACT, CONTACT_SPACE = 0.16, 0.18
CONTACT_ENCLOSURE = 0.07                 # Activ and GatPoly round a contact
CONTACT_GATE = 0.11                      # contact to gate
VIA, VIA_SPACE = 0.19, 0.22
ENDCAP = 0.18                            # gate past the channel
GATE_SPACE = 0.18
NARROW = 0.30                            # least Activ width that holds a contact
PAD = {METAL1: 0.31, METAL2: 0.38, METAL3: 0.38, METAL4: 0.38, METAL5: 0.38}   # square pads of the minimum areas
PSD_OVER = (0.18, 0.30)                  # pSD past P+ Activ, and past the gate along its width
NWELL_OVER = 0.31                        # NWell past P+ Activ
NTAP_INSIDE = 0.24                       # NWell past an N+ tie


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Drawing:
    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(top)

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def add(self, layer, *boxes):
        for shape in boxes:
            self.shapes(layer).insert(shape)

    def cut(self, layer, x, y, size):
        self.add(layer, box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    def label(self, layer, name, shape):
        self.add((layer[0], PIN), shape)
        centre = shape.center()
        self.shapes((layer[0], TEXT)).insert(db.DText(name, centre.x, centre.y))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer)))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# CUTS
def cuts_along(start, stop, size, space, enclosure):
    """Centres of the cuts that fit between start and stop with the enclosure at both ends, spread evenly."""
    room = stop - start - 2 * enclosure
    if room < size - 1e-9:
        return []
    count = int((room - size) / (size + space) + 1e-9) + 1
    pitch = (room - size) / (count - 1) if count > 1 else 0.0
    first = start + enclosure + size / 2
    return [round((first + index * pitch) / 0.005) * 0.005 for index in range(count)]


def contacts(drawing, x, y1, y2):
    """A column of contacts centred on x between y1 and y2, the Activ or GatPoly edges."""
    for y in cuts_along(y1, y2, CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE):
        drawing.cut(CONT, x, y, CONTACT)


def via(drawing, x, y, lower, upper, pads=True, ends=True):
    """Vias from metal index lower up to metal index upper (1 is Metal1) at one point, with pads.

    Without ends, only the metals between lower and upper get pads, for a stack that lands on wires.
    """
    for index in range(lower, upper):
        drawing.cut(VIAS[index - 1], x, y, VIA)
    if pads:
        first, last = (lower, upper) if ends else (lower + 1, upper - 1)
        for index in range(first, last + 1):
            drawing.cut(METALS[index - 1], x, y, PAD[METALS[index - 1]])


# MOS ROWS
@dataclass
class Row:
    """Where a finger row was drawn: diffusion centres, gate spans, the channel's y span and the gate bars."""
    diffusions: list
    gates: list
    y1: float
    y2: float
    bars: dict = field(default_factory=dict)

    @property
    def x1(self):
        return self.diffusions[0]

    @property
    def x2(self):
        return self.diffusions[-1]


def mos_row(drawing, x, y, width, length, fingers, pmos=False, bars=("top",), bar_height=0.34):
    """A row of fingers of one width and length, left diffusion centred at x, channel from y to y + width.

    Every diffusion gets a contact column under a Metal1 strip; gates are joined by contacted poly bars
    on the sides named in bars ("top", "bottom"). A width under 0.3 um gets 0.3 um pads at the contacts.
    The caller draws the well and the wiring.
    """
    narrow = width < NARROW
    pad = max(width, NARROW)
    half = (NARROW / 2 + CONTACT_ENCLOSURE) if narrow else (CONTACT / 2 + CONTACT_GATE)
    pitch = 2 * half + length
    middle = y + width / 2
    diffusions = [x + index * pitch for index in range(fingers + 1)]
    gates = [(d + half, d + half + length) for d in diffusions[:-1]]

    # DIFFUSION
    outer = CONTACT / 2 + CONTACT_ENCLOSURE
    left, right = diffusions[0] - outer, diffusions[-1] + outer
    drawing.add(ACTIV, box(left, y, right, y + width))
    pad_y = (middle - pad / 2, middle + pad / 2)
    strip = max(pad - 0.04, 0.36) / 2
    for d in diffusions:
        if narrow:
            drawing.add(ACTIV, box(d - NARROW / 2, pad_y[0], d + NARROW / 2, pad_y[1]))
        contacts(drawing, d, *pad_y)
        drawing.add(METAL1, box(d - 0.13, middle - strip, d + 0.13, middle + strip))
    if pmos:
        drawing.add(PSD, box(left - PSD_OVER[0], y - PSD_OVER[1], right + PSD_OVER[0], y + width + PSD_OVER[1]))

    # GATES
    clear = max(pad / 2 + ENDCAP, strip + 0.16)          # Metal1 of the bar 0.18 um from the strips
    low, high = middle - clear, middle + clear
    spans = {}
    for side in bars:
        if side == "top":
            spans[side] = (high, high + bar_height)
        elif side == "bottom":
            spans[side] = (low - bar_height, low)
        else:
            raise ValueError(f"unknown gate bar side {side!r}")
    top = spans.get("top", (high, high))[1]
    bottom = spans.get("bottom", (low, low))[0]
    for x1, x2 in gates:
        drawing.add(GATPOLY, box(x1, bottom, x2, top))
    reach = max(0.0, (CONTACT + 2 * CONTACT_ENCLOSURE - (gates[-1][1] - gates[0][0])) / 2)
    bar_x = (gates[0][0] - reach, gates[-1][1] + reach)
    for y1, y2 in spans.values():
        drawing.add(GATPOLY, box(bar_x[0], y1, bar_x[1], y2))
        drawing.add(METAL1, box(bar_x[0], y1 + 0.02, bar_x[1], y2 - 0.02))
        for xc in cuts_along(bar_x[0], bar_x[1], CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE):
            contacts(drawing, xc, y1, y2)
    return Row(diffusions, gates, y, y + width, spans)


# TIES
def tie(drawing, shape, nwell=False):
    """A substrate tie (P+ in pSD) or, with nwell, an N+ well tie inside an NWell, contacted under Metal1."""
    drawing.add(ACTIV, shape)
    if nwell:
        drawing.add(NWELL, shape.enlarged(NTAP_INSIDE, NTAP_INSIDE))
    else:
        drawing.add(PSD, shape.enlarged(0.1, 0.1))
    drawing.add(METAL1, shape.enlarged(-0.02, -0.02) if min(shape.width(), shape.height()) > 0.34 else shape)
    if shape.width() >= shape.height():
        for xc in cuts_along(shape.left, shape.right, CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE):
            contacts(drawing, xc, shape.bottom, shape.top)
    else:
        for yc in cuts_along(shape.bottom, shape.top, CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE):
            for xc in cuts_along(shape.left, shape.right, CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE):
                drawing.cut(CONT, xc, yc, CONTACT)


# MARGINS
def measure(drawing):
    """Tie distance and wide-line spaces of a drawing: (what, value in um or None where not drawn, margin)."""
    activ, psd, nwell = drawing.region(ACTIV), drawing.region(PSD), drawing.region(NWELL)
    n_plus = activ - psd - nwell
    ties = (activ & psd) - nwell
    distance = margins.tie_distance(n_plus, ties)
    found = [("LU.b largest distance from N+ to a tie", distance, margins.TIE_DISTANCE - distance)]
    for name, wide, run, space in margins.WIDE_SPACE:
        what = f"{name} smallest space beside lines over {wide:g} um, run over {run:g} um"
        metal = drawing.region(METAL_NAMES[name]) if name in METAL_NAMES else db.Region()
        if metal.is_empty():
            found.append((what, None, None))
            continue
        value = margins.wide_space(metal, wide, run, reach=max(5.0, 2 * space))
        found.append((what, value, value - space))
    return found


def report(found):
    """Prints the margins; True when one is negative."""
    failed = False
    for what, value, margin in found:
        if value is None:
            print(f"{what}: not drawn")
        elif value == float("inf"):
            print(f"{what}: no such line with metal in reach")
        else:
            print(f"{what}: {value:.3f} um, margin {margin:.3f} um")
            failed |= margin < 0
    return failed


def picture(gds, path, width, height):
    """A small PNG of a written layout in the kit's colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), width, height)


# SCRIPT
def run(argv, description, draw, target, size, picture_of=None, note=None):
    """Draws a block, writes its GDS, prints its size, margins and CPU time; 1 when a margin is negative."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--png", type=Path, help="also write a picture of the layout here")
    arguments = parser.parse_args(argv)
    start = time.process_time()
    drawing = draw()
    drawing.write(target)
    bounds = drawing.top.dbbox()
    print(f"wrote {target.relative_to(ROOT)}: {bounds.width():.2f} x {bounds.height():.2f} um" + (note(bounds) if note else ""))
    failed = report(measure(drawing))
    if arguments.png:
        if picture_of:
            picture_of(target, arguments.png, bounds)
        else:
            picture(target, arguments.png, *size)
    print(f"cpu_s = {time.process_time() - start:.1f}")
    return 1 if failed else 0
