#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rules.py  latch-up tie distance and wide-metal spacing checks
# ---------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys
from typing import NamedTuple

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers of ihp-sg13g2 (GDS layer, datatype)
# ---------------------------------------------------------------------------
ACTIV      = (1, 0)
CONT       = (6, 0)
NSD_BLOCK  = (7, 21)
PSD        = (14, 0)
NWELL      = (31, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------
TIE_DISTANCE   = 20.0    # um, LU.b
DISK_SIDES     = (16, 256)   # fewest and most vertices, distance disk
SAGITTA        = 2       # database units, distance disk
RESOLUTION     = 0.01    # um, worst-distance search step
GDS_HEADER     = b"\x00\x06\x00\x02"


class WideRule(NamedTuple):
    name: str
    metal: str
    width: float    # um, a line must be wider than this
    run: float      # um, parallel run must be longer than this
    space: float    # um, minimum space


WIDE_RULES = [
    WideRule("M1.e",   "Metal1",    0.30,  1.0,  0.22),
    WideRule("M2.e",   "Metal2",    0.39,  1.0,  0.24),
    WideRule("M2.f",   "Metal2",   10.0,  10.0,  0.60),
    WideRule("M3.e",   "Metal3",    0.39,  1.0,  0.24),
    WideRule("M3.f",   "Metal3",   10.0,  10.0,  0.60),
    WideRule("M4.e",   "Metal4",    0.39,  1.0,  0.24),
    WideRule("M4.f",   "Metal4",   10.0,  10.0,  0.60),
    WideRule("M5.e",   "Metal5",    0.39,  1.0,  0.24),
    WideRule("M5.f",   "Metal5",   10.0,  10.0,  0.60),
    WideRule("TM2.bR", "TopMetal2", 5.0,  50.0,  5.00),
]


class RuleError(Exception):
    """A layout that cannot be checked."""


class Result(NamedTuple):
    rule: str
    passed: bool
    detail: str
    locations: list     # (x, y) um of every violation, in reading order
    worst: float = None  # um, LU.b only

    def line(self):
        status = "pass" if self.passed else "fail"
        return f"{self.rule:<7} {status:<5} {self.detail}"


# ---------------------------------------------------------------------------
# Layout access
# ---------------------------------------------------------------------------

def load(path, cell_name="core"):
    """Read a GDS file and return the layout and its named cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDSII stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"{path}: no cell named {cell_name}")
    return layout, cell


def shapes(layout, cell, layer):
    """Flattened polygons of one GDS layer under a cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def microns(layout, value):
    return value * layout.dbu


def units(layout, value):
    return int(round(value / layout.dbu))


def reading_order(layout, boxes):
    """Centres of boxes in um, bottom row first."""
    boxes = sorted(boxes, key=lambda box: (box.bottom, box.left))
    return [(microns(layout, box.center().x), microns(layout, box.center().y))
            for box in boxes]


def where(location):
    return f"({location[0]:.3f}, {location[1]:.3f}) um"


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


# ---------------------------------------------------------------------------
# LU.b  N+ Activ outside NWell within reach of a substrate tie
# ---------------------------------------------------------------------------

def disk(radius):
    """Convex polygon inscribed in a circle, radius in database units."""
    # Vertices are spaced for a sagitta of about two units and rounded
    # towards the centre, so a distance is never underestimated. Denser
    # vertices round into a polygon that is not convex, and the Minkowski
    # sum with such a polygon is many times slower.
    sides = DISK_SIDES[0]
    if radius > SAGITTA:
        sides = math.ceil(math.pi / math.acos(1 - SAGITTA / radius))
        sides = min(max(sides, DISK_SIDES[0]), DISK_SIDES[1])
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        points.append(db.Point(int(radius * math.cos(angle)),
                               int(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, radius):
    """Area within a Euclidean distance of the ties."""
    return ties.minkowski_sum(disk(radius))


def farthest(area, ties, low, high, step):
    """Smallest radius whose reach covers the area, found by bisection."""
    while not (area - reach(ties, high)).is_empty():
        low, high = high, 2 * high
    while high - low > step:
        middle = (low + high) // 2
        rest = area - reach(ties, middle)
        if rest.is_empty():
            high = middle
            continue

        # Only the uncovered rest and the ties within reach of it matter
        # from here on, which keeps the later steps fast.
        low, area = middle, rest
        window = db.Region(area.bbox().enlarged(high, high))
        ties = ties.interacting(window)
    return high


def lu_b(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    contacts = shapes(layout, cell, CONT)

    # Derived layers
    # N+ Activ keeps the channel under GatPoly, as the kit's own latch-up
    # deck does, so that a transistor is measured as one area.
    nplus = (activ - psd - shapes(layout, cell, NSD_BLOCK) - nwell).merged()
    ties = ((activ & psd) - nwell).overlapping(contacts).merged()

    # Empty inputs
    # A layout without N+ outside NWell passes only when it holds Activ,
    # because an empty or misread Activ layer must never pass.
    if activ.is_empty():
        return Result("LU.b", False, "no Activ shapes, nothing can be checked",
                      [])
    if nplus.is_empty():
        return Result("LU.b", True,
                      "no N+ Activ outside NWell, nothing to check", [])
    if ties.is_empty():
        boxes = [area.bbox() for area in nplus.each()]
        locations = reading_order(layout, boxes)
        areas = counted(len(boxes), "N+ area")
        return Result("LU.b", False, f"no substrate tie for {areas}, "
                      f"first at {where(locations[0])}", locations)

    # Distance
    limit = units(layout, TIE_DISTANCE)
    step = max(1, units(layout, RESOLUTION))
    beyond = nplus - reach(ties, limit)
    if beyond.is_empty():
        worst = farthest(nplus, ties, 0, limit, step)
    else:
        worst = farthest(beyond, ties, limit, 2 * limit, step)
    worst = microns(layout, worst)

    # Report
    if beyond.is_empty():
        detail = f"worst {worst:.2f} um of {TIE_DISTANCE:g} um"
        return Result("LU.b", True, detail, [], worst)
    boxes = [(beyond & db.Region(area)).bbox()
             for area in nplus.interacting(beyond).each()]
    locations = reading_order(layout, boxes)
    areas = counted(len(boxes), "N+ area")
    return Result("LU.b", False,
                  f"{areas} beyond {TIE_DISTANCE:g} um, worst {worst:.2f} um, "
                  f"first at {where(locations[0])}", locations, worst)


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------

def wide_spacing(layout, cell, rule):
    metal = shapes(layout, cell, METALS[rule.metal])
    condition = (f"{rule.space:g} um beside width > {rule.width:g} um, "
                 f"run > {rule.run:g} um")

    # Empty layer
    # An unused metal layer passes only when another metal layer holds
    # shapes, so that a misread or empty layout cannot pass.
    if metal.is_empty():
        used = any(not shapes(layout, cell, layer).is_empty()
                   for layer in METALS.values())
        if used:
            return Result(rule.name, True,
                          f"no {rule.metal} shapes, nothing to check", [])
        return Result(rule.name, False, "no shapes on any metal layer", [])

    # Wide parts and their neighbours
    half = units(layout, rule.width / 2)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, units(layout, rule.space), False,
                                   db.Metrics.Projection, None,
                                   units(layout, rule.run) + 1, None)
    marks = pairs.polygons(1).merged()

    # Report
    locations = reading_order(layout, [mark.bbox() for mark in marks.each()])
    if not locations:
        return Result(rule.name, True, f"0 violations, {condition}", [])
    return Result(rule.name, False,
                  f"{counted(len(locations), 'violation')}, "
                  f"first at {where(locations[0])}, {condition}", locations)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def check(layout, cell):
    return [lu_b(layout, cell)] + [wide_spacing(layout, cell, rule)
                                   for rule in WIDE_RULES]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b and wide-line spacing on an ihp-sg13g2 layout")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", default="core", help="top cell (core)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        print("RULES FAIL")
        return 2

    results = check(layout, cell)
    for result in results:
        print(result.line())
    passed = all(result.passed for result in results)
    print("RULES PASS" if passed else "RULES FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
