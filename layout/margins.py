"""Tie distance and wide-line space of a drawn layout, measured in um on klayout.db Regions."""

import math

import klayout.db as db
import numpy as np

DBU = 0.001

# RULES
# Latch-up: every N+ area outside a well within this distance of a substrate tie (LU.b)
TIE_DISTANCE = 20.0

# Space beside a wide line: (layer, width above, parallel run above, space)
WIDE_SPACE = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class MarginError(ValueError):
    """The geometry cannot give the measurement."""


def region(shapes):
    """A merged Region in database units from a Region, or from boxes given in um."""
    if shapes is None:
        raise MarginError("no geometry given")
    if isinstance(shapes, db.Region):
        merged = shapes.merged()
    else:
        merged = db.Region()
        for box in shapes:
            if not isinstance(box, db.DBox) or box.empty() or box.width() <= 0 or box.height() <= 0:
                raise MarginError(f"{box!r} is not a box with an area")
            merged.insert(box.to_itype(DBU))
        merged.merge()
    if merged.is_empty():
        raise MarginError("the geometry is empty")
    return merged


def boxes(merged):
    """Corners (x1, y1, x2, y2) in um of the rectangles that make up a Manhattan Region."""
    found = []
    for polygon in merged.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            if not piece.is_box():
                raise MarginError("only Manhattan geometry is measured")
            box = piece.bbox()
            found.append((box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
    return np.array(found)


def samples(rectangles, step):
    """Points on a grid no coarser than step over every rectangle, edges and corners included."""
    points = []
    for x1, y1, x2, y2 in rectangles:
        xs = np.linspace(x1, x2, max(2, math.ceil((x2 - x1) / step) + 1))
        ys = np.linspace(y1, y2, max(2, math.ceil((y2 - y1) / step) + 1))
        grid = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
        points.append(grid)
    return np.concatenate(points)


def nearest(points, rectangles, chunk=20000):
    """Euclidean distance from each point to the nearest rectangle (zero inside one)."""
    distances = np.empty(len(points))
    x1, y1, x2, y2 = (rectangles[:, index] for index in range(4))
    for start in range(0, len(points), chunk):
        x = points[start:start + chunk, 0:1]
        y = points[start:start + chunk, 1:2]
        dx = np.maximum(np.maximum(x1 - x, x - x2), 0)
        dy = np.maximum(np.maximum(y1 - y, y - y2), 0)
        distances[start:start + chunk] = np.sqrt(dx * dx + dy * dy).min(axis=1)
    return distances


def tie_distance(n_plus, ties, step=0.05):
    """Largest distance in um from any point of the N+ area to the nearest tie.

    The N+ area is sampled on a grid of step um, so the figure may read low by up to step / sqrt(2).
    """
    if step <= 0:
        raise MarginError("the sampling step must be positive")
    points = samples(boxes(region(n_plus)), step)
    return float(nearest(points, boxes(region(ties))).max())


def wide_parts(merged, width):
    """The parts of a merged Region that are wider than width um."""
    half = round(width / 2 / DBU) + 1
    return merged.sized(-half).sized(half) & merged


def wide_space(metal, width, run, reach=2.0):
    """Smallest space in um between a line wider than width and the metal that faces it over a run above run um.

    Spaces of reach um or more are not looked for; math.inf means none is closer.
    """
    if width <= 0 or run < 0 or reach <= 0:
        raise MarginError("width and reach must be positive, and run not negative")
    merged = region(metal)
    wide = wide_parts(merged, width)
    if wide.is_empty():
        return math.inf
    pairs = merged.space_check(round(reach / DBU), False, db.Metrics.Euclidian, None, round(run / DBU) + 1, None)

    # A pair counts where the middle of either edge lies on a wide part.
    probes, found = db.Region(), {}
    probes.merged_semantics = False
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
            probes.insert(db.Box(middle, middle).enlarged(1, 1))
            found.setdefault((middle.x, middle.y), []).append(pair.distance() * DBU)
    smallest = math.inf
    for probe in probes.interacting(wide).each():
        centre = probe.bbox().center()
        smallest = min([smallest, *found[(centre.x, centre.y)]])
    return smallest
