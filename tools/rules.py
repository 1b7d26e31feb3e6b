#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py   latch-up and wide-line spacing rules on a GDS
# ------------------------------------------------------------------------------
# KLayout's region engine is used rather than Magic's Tcl, because both rules
# are distance and projection checks between derived layers (booleans, sizing,
# Minkowski sums and separation with a projected-run filter), which klayout.db
# does directly and Magic's DRC language cannot express.
#
# Layer numbers and derivations follow the SG13G2 KLayout DRC deck. The deck
# flags an N+ area for LU.b only when no tie reaches any part of it, while
# this script holds every part of the area within 20 um of a contacted tie.

import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD_block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "DigiSub":     (16, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell_block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# Without these the figures would count nothing rather than measure.
NEEDED = ["Activ", "pSD", "Cont", "Metal1"]

# ------------------------------------------------------------------------------
# Rules (um)
# ------------------------------------------------------------------------------

LU_B_REACH = 20.0

# Each wide line rule: name, layer, width above which a line is wide, parallel
# run above which the space applies, least space.
WIDE_RULES = [
    ("M1.e",   "Metal1",    0.30, 1.0,  0.22),
    ("M1.f",   "Metal1",    10.0, 10.0, 0.60),
    ("M2.e",   "Metal2",    0.39, 1.0,  0.24),
    ("M2.f",   "Metal2",    10.0, 10.0, 0.60),
    ("M3.e",   "Metal3",    0.39, 1.0,  0.24),
    ("M3.f",   "Metal3",    10.0, 10.0, 0.60),
    ("M4.e",   "Metal4",    0.39, 1.0,  0.24),
    ("M4.f",   "Metal4",    10.0, 10.0, 0.60),
    ("M5.e",   "Metal5",    0.39, 1.0,  0.24),
    ("M5.f",   "Metal5",    10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.0,  50.0, 5.00),
]

# Sides of the polygon that stands in for a circle in the tie reach. Its
# vertices lie on the circle, so the reach falls short by at most
# R (1 - cos(pi/n)), 6 nm at 20 um.
CIRCLE_SIDES = 128


class RuleError(Exception):
    pass


def fail(message):
    print("rules.py: " + message, file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def load(path, top_name):
    if not os.path.isfile(path):
        raise RuleError("no such file: " + path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError("cannot read %s: %s" % (path, str(error).splitlines()[0]))

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError("no cell %s in %s" % (top_name, path))
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise RuleError("%s has %d top cells (%s), name one" % (path, len(tops), names))
        top = tops[0]
    return layout, top


def regions(layout, top):
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            shapes[name] = db.Region()
        else:
            shapes[name] = db.Region(top.begin_shapes_rec(index))
        shapes[name].merge()

    for name in NEEDED:
        if shapes[name].is_empty():
            number, datatype = LAYERS[name]
            raise RuleError("layer %s (%d/%d) has no shapes under %s"
                            % (name, number, datatype, top.name))
    return shapes


def place(box, dbu):
    centre = box.center()
    return "(%.3f, %.3f) um" % (centre.x * dbu, centre.y * dbu)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def circle(radius):
    points = []
    for k in range(CIRCLE_SIDES):
        angle = 2.0 * math.pi * k / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(shapes, top, dbu):
    # well and implant derivations as in the kit's deck
    chip = db.Region(top.bbox())
    digisub_gap = shapes["DigiSub"] - shapes["DigiSub"].sized(-1)
    pwell = chip - shapes["PWell_block"] - shapes["NWell"] - digisub_gap
    nactiv = shapes["Activ"] - (shapes["pSD"] + shapes["nSD_block"])
    n_area = nactiv & pwell
    ptap = (shapes["Activ"] & shapes["pSD"]) & pwell

    # A tie only counts with a contact on it.
    ties = ptap.interacting(shapes["Cont"])

    reach = ties.minkowski_sum(circle(LU_B_REACH / dbu)).merged() + ties
    far = n_area - reach

    census = ("note: LU.b %d N+ areas outside N-well, %d contacted substrate ties"
              % (n_area.count(), ties.count()))
    violations = []
    for polygon in n_area.each_merged():
        part = far & db.Region(polygon)
        if part.is_empty():
            continue
        box = part.bbox()
        violations.append("note: LU.b N+ area %.3f x %.3f um beyond %g um of a contacted "
                          "substrate tie, centred at %s"
                          % (box.width() * dbu, box.height() * dbu, LU_B_REACH, place(box, dbu)))
    return census, violations


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def wide_spacing(shapes, dbu, notes):
    markers = {}
    for rule, layer, width, run, space in WIDE_RULES:
        metal = shapes[layer]
        if metal.is_empty():
            continue
        half = round(width / 2.0 / dbu)
        source = metal - shapes["IND"] if layer == "TopMetal2" else metal
        wide = source.sized(-half).sized(half)
        notes.append("note: %s %d %s lines wider than %g um" % (rule, wide.count(), layer, width))
        if wide.is_empty():
            continue

        # The run must be more than the limit, so one database unit is added
        # to the least projection, as in the kit's deck. Shielding is off,
        # because a wide line's own edges shield its wide part, and with it on
        # (the deck's default) two wide lines facing each other are missed.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection,
                                       None, round(run / dbu) + 1, None, False)
        for pair in pairs.each():
            markers.setdefault(layer, []).append((rule, space, pair))

    for layer in sorted(set(rule[1] for rule in WIDE_RULES)):
        if shapes[layer].is_empty():
            notes.append("note: %s has no shapes, no wide-line spacing measured there" % layer)

    # Edge pairs of one gap (from both rules, or both lines when both are
    # wide) merge into one marker, reported with its least space.
    violations = []
    for layer, found in markers.items():
        areas = db.Region()
        for rule, space, pair in found:
            areas.insert(pair.polygon(1))
        for marker in areas.each_merged():
            region = db.Region(marker)
            inside = [(rule, space, pair) for rule, space, pair in found
                      if region.interacting(db.Region(pair.polygon(1))).count() > 0]
            gap = min(pair.distance() for rule, space, pair in inside) * dbu
            rule, limit = max(((rule, space) for rule, space, pair in inside), key=lambda x: x[1])
            violations.append("note: %s %s space %.3f um under %.2f um at %s"
                              % (rule, layer, gap, limit, place(marker.bbox(), dbu)))
    violations.sort()
    return violations


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    if len(arguments) not in (1, 2):
        fail("usage: rules.py LAYOUT.gds [TOP_CELL]")
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None

    try:
        layout, top = load(path, top_name)
        dbu = layout.dbu
        shapes = regions(layout, top)
        notes = []
        census, lu_b = latchup(shapes, top, dbu)
        notes.append(census)
        spacing = wide_spacing(shapes, dbu, notes)
    except RuleError as error:
        fail(str(error))
    except Exception as error:
        fail("measurement stopped: %s: %s" % (type(error).__name__, error))

    print("note: %s, top cell %s" % (path, top.name))
    for line in notes + lu_b + spacing:
        print(line)
    print("lu_b_violations = %d" % len(lu_b))
    print("wide_spacing_violations = %d" % len(spacing))


if __name__ == "__main__":
    main(sys.argv[1:])
