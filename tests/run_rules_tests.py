#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_rules_tests.py   tests of the rules.py layout rule script
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "tools", "rules.py")

LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "IND":       (27, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

passed = 0
failed = 0
misses = []

# ------------------------------------------------------------------------------
# Layout writers
# ------------------------------------------------------------------------------


def tie(x, y, size=1.0):
    """Contacted p+ tie with its lower left corner at (x, y)."""
    return [("Activ", x, y, x + size, y + size),
            ("pSD", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def n_area(x, y, width=2.0, height=2.0):
    return [("Activ", x, y, x + width, y + height)]


# A tied N+ area and a Metal1 stub far from everything, so that every needed
# layer is present and the base adds no violation.
BASE = tie(-200.0, -200.0) + n_area(-203.0, -200.0) + [("Metal1", -200.0, -190.0, -199.0, -189.0)]


def write(name, shapes, base=True, top="core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, x1, y1, x2, y2 in (BASE if base else []) + shapes:
        number, datatype = LAYERS[layer]
        index = layout.layer(number, datatype)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = os.path.join(CASES, "rules_%s.gds" % name)
    layout.write(path)
    return path


def lines(layer, wide, neighbour, space, run, length=None, vertical=True, wide_first=True):
    """A wide line of width wide and a neighbour of width neighbour, space apart,
    facing each other over run. Vertical lines stand side by side, horizontal
    ones one above the other. wide_first puts the wide line left or below."""
    length = length if length is not None else run + 4.0
    first, second = (wide, neighbour) if wide_first else (neighbour, wide)
    first_length, second_length = (length, run) if wide_first else (run, length)
    shapes = []
    # first line from 0 across, second beyond the space, runs centred
    spans = [(0.0, first, first_length), (first + space, second, second_length)]
    for start, width, extent in spans:
        low = (length - extent) / 2.0
        if vertical:
            shapes.append((layer, start, low, start + width, low + extent))
        else:
            shapes.append((layer, low, start, low + extent, start + width))
    return shapes


# ------------------------------------------------------------------------------
# Runner and checks
# ------------------------------------------------------------------------------


def run(path, *extra):
    result = subprocess.run([sys.executable, SCRIPT, path] + list(extra),
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        match = re.match(r"^(\S+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def record(name, problems):
    global passed, failed
    if problems:
        failed += 1
        misses.append(name)
        print("FAIL %s: %s" % (name, "; ".join(problems)))
    else:
        passed += 1
        print("ok   %s" % name)


def expect(name, shapes, lu_b=0, wide=0, notes=(), base=True):
    code, output, errors = run(write(name, shapes, base))
    problems = []
    if code != 0:
        problems.append("exit %d: %s" % (code, errors.strip()))
    figures = figures_of(output)
    for figure, value in (("lu_b_violations", lu_b), ("wide_spacing_violations", wide)):
        if figure not in figures:
            problems.append("%s missing" % figure)
        elif figures[figure] != str(value):
            problems.append("%s is %s, expected %d" % (figure, figures[figure], value))
    for pattern in notes:
        if not re.search(pattern, output, re.MULTILINE):
            problems.append("no line matches /%s/" % pattern)
    for line in output.splitlines():
        if not (line.startswith("note: ") or re.match(r"^\S+ = \d+$", line)):
            problems.append("stray line: %s" % line)
    record(name, problems)


def expect_failure(name, arguments, message):
    code, output, errors = run(*arguments)
    problems = []
    if code == 0:
        problems.append("exit 0")
    if not re.search(message, errors):
        problems.append("stderr lacks /%s/: %s" % (message, errors.strip()))
    if "_violations = " in output:
        problems.append("figures printed")
    record(name, problems)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

os.makedirs(CASES, exist_ok=True)

# A 2 um tie beside a 2 um N+ area, edges aligned, its near edge 19.9 or 20.1 um
# from the far edge of the area, on every side.
for side, (dx, dy) in {"right": (1, 0), "left": (-1, 0), "above": (0, 1), "below": (0, -1)}.items():
    for reach, count in ((19.9, 0), (20.1, 1)):
        x = reach if dx > 0 else (-reach if dx < 0 else 0.0)
        y = reach if dy > 0 else (-reach if dy < 0 else 0.0)
        expect("lu_%s_%s" % (side, "inside" if count == 0 else "outside"),
               n_area(0.0, 0.0) + tie(x, y, 2.0), lu_b=count,
               notes=[r"^note: LU\.b N\+ area 0\.1\d\d x 2\.000|^note: LU\.b N\+ area 2\.000 x 0\.1\d\d"]
               if count else [])

# A 0.2 um N+ area and a tie corner to corner, 14.0 um both ways (19.80 um)
# and 14.3 um (20.22 um). A square metric passes both, a Manhattan one fails
# both.
expect("lu_diagonal_inside", n_area(0.0, 0.0, 0.2, 0.2) + tie(14.0, 14.0), lu_b=0)
expect("lu_diagonal_outside", n_area(0.0, 0.0, 0.2, 0.2) + tie(14.3, 14.3), lu_b=1)

# an N+ area inside an N-well is not counted, the same area outside is
expect("lu_in_nwell", n_area(0.0, 0.0) + tie(60.0, 0.0) + [("NWell", -5.0, -5.0, 7.0, 7.0)],
       lu_b=0)
expect("lu_nwell_control", n_area(0.0, 0.0) + tie(60.0, 0.0), lu_b=1)

# An uncontacted tie 5 um away does not count.
expect("lu_tie_uncontacted", n_area(0.0, 0.0) + [("Activ", 7.0, 0.0, 8.0, 1.0),
                                                 ("pSD", 6.8, -0.2, 8.2, 1.2)], lu_b=1)

# A 40 um N+ strip with a tie at one end: the far end is 38 um away. The
# kit's deck passes it, because the tie reaches part of the strip.
expect("lu_long_strip", n_area(0.0, 0.0, 40.0, 2.0) + tie(-2.0, 0.5), lu_b=1,
       notes=[r"LU\.b N\+ area 21\.0\d\d x 2\.000 um"])

# two untied N+ areas far apart are two violations
expect("lu_two_areas", n_area(0.0, 0.0) + n_area(100.0, 0.0) + tie(-60.0, 0.0), lu_b=2)

# ------------------------------------------------------------------------------
# Wide-line spacing, 1 um run rules
# ------------------------------------------------------------------------------

# Metal1, 0.5 um line beside a 0.16 um neighbour over 5 um, both orders
for vertical in (True, False):
    for wide_first in (True, False):
        order = ("left" if wide_first else "right") if vertical else ("below" if wide_first else "above")
        for space, count in ((0.21, 1), (0.23, 0)):
            expect("m1_wide_%s_%s" % (order, str(space).replace(".", "p")),
                   lines("Metal1", 0.5, 0.16, space, 5.0, vertical=vertical, wide_first=wide_first),
                   wide=count,
                   notes=[r"^note: M1\.e Metal1 space 0\.210 um under 0\.22 um"] if count else [])

# Metal2 to Metal5, 0.5 um line beside a 0.2 um neighbour
for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
    number = layer[-1]
    for space, count in ((0.23, 1), (0.25, 0)):
        expect("m%s_wide_%s" % (number, str(space).replace(".", "p")),
               lines(layer, 0.5, 0.2, space, 5.0), wide=count,
               notes=[r"^note: M%s\.e %s space 0\.230 um under 0\.24 um" % (number, layer)]
               if count else [])
expect("m3_wide_right", lines("Metal3", 0.5, 0.2, 0.23, 5.0, wide_first=False), wide=1)
expect("m3_wide_above", lines("Metal3", 0.5, 0.2, 0.23, 5.0, vertical=False, wide_first=False),
       wide=1)

# run just under and over 1 um
expect("m1_run_under", lines("Metal1", 0.5, 0.16, 0.2, 0.99, length=5.0), wide=0)
expect("m1_run_over", lines("Metal1", 0.5, 0.16, 0.2, 1.01, length=5.0), wide=1)
expect("m2_run_under", lines("Metal2", 0.5, 0.2, 0.22, 0.99, length=5.0), wide=0)
expect("m2_run_over", lines("Metal2", 0.5, 0.2, 0.22, 1.01, length=5.0), wide=1)

# width just under and over the threshold
expect("m1_width_at", lines("Metal1", 0.30, 0.16, 0.2, 5.0), wide=0)
expect("m1_width_over", lines("Metal1", 0.31, 0.16, 0.2, 5.0), wide=1)
expect("m4_width_at", lines("Metal4", 0.39, 0.2, 0.22, 5.0), wide=0)
expect("m4_width_over", lines("Metal4", 0.40, 0.2, 0.22, 5.0), wide=1)

# two wide lines facing each other are one gap, two gaps are two
expect("m1_both_wide", lines("Metal1", 0.5, 0.5, 0.2, 5.0), wide=1)
expect("m1_two_gaps", lines("Metal1", 0.5, 0.16, 0.2, 5.0)
       + [("Metal1", -0.36, 2.0, -0.2, 7.0)], wide=2)

# place of the gap, centred between x = 0.5 and 0.71 over y = 0 to 9
expect("m1_place", lines("Metal1", 0.5, 0.16, 0.21, 5.0), wide=1,
       notes=[r"at \(0\.605, 4\.500\) um$"])

# ------------------------------------------------------------------------------
# Wide-line spacing, 10 um rules
# ------------------------------------------------------------------------------

# 10.5 um line, neighbour over 15 um, 0.6 um rule, both orders
for wide_first in (True, False):
    order = "left" if wide_first else "right"
    for space, count in ((0.59, 1), (0.61, 0)):
        expect("m1_ten_%s_%s" % (order, str(space).replace(".", "p")),
               lines("Metal1", 10.5, 0.5, space, 15.0, wide_first=wide_first), wide=count,
               notes=[r"^note: M1\.f Metal1 space 0\.590 um under 0\.60 um"] if count else [])
for space, count in ((0.59, 1), (0.61, 0)):
    expect("m5_ten_below_%s" % str(space).replace(".", "p"),
           lines("Metal5", 10.5, 0.5, space, 15.0, vertical=False), wide=count)
    expect("m5_ten_above_%s" % str(space).replace(".", "p"),
           lines("Metal5", 10.5, 0.5, space, 15.0, vertical=False, wide_first=False), wide=count)

# run just under and over 10 um at 0.4 um, which meets the 1 um run rule
expect("m1_ten_run_under", lines("Metal1", 10.5, 0.5, 0.4, 9.9, length=20.0), wide=0)
expect("m1_ten_run_over", lines("Metal1", 10.5, 0.5, 0.4, 10.1, length=20.0), wide=1)
expect("m2_ten_run_under", lines("Metal2", 10.5, 0.5, 0.4, 9.9, length=20.0), wide=0)
expect("m2_ten_run_over", lines("Metal2", 10.5, 0.5, 0.4, 10.1, length=20.0), wide=1)

# width just under and over 10 um
expect("m1_ten_width_under", lines("Metal1", 9.9, 0.5, 0.4, 15.0), wide=0)
expect("m1_ten_width_over", lines("Metal1", 10.1, 0.5, 0.4, 15.0), wide=1)

# ------------------------------------------------------------------------------
# TopMetal2
# ------------------------------------------------------------------------------

for vertical in (True, False):
    for wide_first in (True, False):
        order = ("left" if wide_first else "right") if vertical else ("below" if wide_first else "above")
        for space, count in ((4.9, 1), (5.1, 0)):
            expect("tm2_%s_%s" % (order, str(space).replace(".", "p")),
                   lines("TopMetal2", 6.0, 2.0, space, 60.0, vertical=vertical,
                         wide_first=wide_first),
                   wide=count,
                   notes=[r"^note: TM2\.bR TopMetal2 space 4\.900 um under 5\.00 um"]
                   if count else [])
expect("tm2_run_under", lines("TopMetal2", 6.0, 2.0, 4.9, 49.0, length=60.0), wide=0)
expect("tm2_run_over", lines("TopMetal2", 6.0, 2.0, 4.9, 51.0, length=60.0), wide=1)
expect("tm2_width_under", lines("TopMetal2", 4.9, 2.0, 4.9, 60.0), wide=0)
expect("tm2_width_over", lines("TopMetal2", 5.1, 2.0, 4.9, 60.0), wide=1)

# TopMetal2 inside the inductor's IND region is not held to the rule
expect("tm2_in_ind", lines("TopMetal2", 6.0, 2.0, 4.9, 60.0)
       + [("IND", -5.0, -5.0, 20.0, 70.0)], wide=0)

# ------------------------------------------------------------------------------
# Files and layers that stop the measurement
# ------------------------------------------------------------------------------

no_activ = write("no_activ", [("pSD", 0.0, 0.0, 1.0, 1.0), ("Cont", 0.4, 0.4, 0.56, 0.56),
                              ("Metal1", 0.0, 0.0, 1.0, 1.0)], base=False)
expect_failure("no_activ", [no_activ], r"Activ \(1/0\)")

no_metal1 = write("no_metal1", tie(0.0, 0.0) + n_area(3.0, 0.0), base=False)
expect_failure("no_metal1", [no_metal1], r"Metal1 \(8/0\)")

unreadable = os.path.join(CASES, "rules_unreadable.gds")
with open(unreadable, "wb") as handle:
    handle.write(b"this is not a stream file\n" * 8)
expect_failure("unreadable", [unreadable], r"cannot read")

expect_failure("missing_file", [os.path.join(CASES, "rules_absent.gds")], r"no such file")

named = write("named_top", [])
expect_failure("unknown_top", [named, "vco_other"], r"no cell vco_other")

code, output, errors = run(named, "core")
record("named_top", [] if code == 0 and "lu_b_violations = 0" in output
       else ["exit %d: %s" % (code, errors.strip())])

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

if misses:
    print("missed: " + ", ".join(misses))
print("%d passed, %d failed" % (passed, failed))
sys.exit(1 if failed else 0)
