#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# rules.py    latch-up and wide-line space figures of a GDS
# ------------------------------------------------------------------------------

import math
import sys

import klayout.db as db

# Layer numbers of the kit's KLayout technology (sg13g2.lyp)
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    'Metal1':    (8, 0),
    'Metal2':    (10, 0),
    'Metal3':    (30, 0),
    'Metal4':    (50, 0),
    'Metal5':    (67, 0),
    'TopMetal2': (134, 0),
}

# Latch-up rule LU.b (um)
TIE_DISTANCE = 20.0

# Wide-line space rules: name, layer, width above, parallel run above, space (um)
WIDE_RULES = [
    ('M1.e',   'Metal1',    0.30,  1.0,  0.22),
    ('M1.f',   'Metal1',    10.0,  10.0, 0.60),
    ('M2.e',   'Metal2',    0.39,  1.0,  0.24),
    ('M2.f',   'Metal2',    10.0,  10.0, 0.60),
    ('M3.e',   'Metal3',    0.39,  1.0,  0.24),
    ('M3.f',   'Metal3',    10.0,  10.0, 0.60),
    ('M4.e',   'Metal4',    0.39,  1.0,  0.24),
    ('M4.f',   'Metal4',    10.0,  10.0, 0.60),
    ('M5.e',   'Metal5',    0.39,  1.0,  0.24),
    ('M5.f',   'Metal5',    10.0,  10.0, 0.60),
    ('TM2.bR', 'TopMetal2', 5.0,   50.0, 5.0),
]

# Spaces are searched up to this multiple of the rule, so a far neighbour still gives a figure
SEARCH_FACTOR = 10.0

# Points on the disk used to grow the ties; the polygon is inscribed, so a
# distance is overstated by at most 0.12 %
DISK_POINTS = 64


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError('cannot read %s: %s' % (path, error)) from error
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError('%s has %d top cells, name one' % (path, len(tops)))
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError('%s has no cell %s' % (path, cell_name))
    if cell.bbox().empty():
        raise RuleError('cell %s of %s is empty' % (cell.name, path))
    return layout, cell


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


# ------------------------------------------------------------------------------
# LU.b, distance of N+ to the nearest substrate tie
# ------------------------------------------------------------------------------

def grown(pieces, distance):
    disk = db.Polygon([
        db.Point(round(distance * math.cos(2 * math.pi * k / DISK_POINTS)),
                 round(distance * math.sin(2 * math.pi * k / DISK_POINTS)))
        for k in range(DISK_POINTS)])
    result = pieces.minkowski_sum(disk)
    result.merge()
    return result


def tie_distance(layout, cell):
    """Largest distance (um) from a point of N+ in PWell to a pSD tie, and where."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    area = db.Region(cell.bbox())
    pwell = area - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    n_active = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if n_active.is_empty():
        return 0.0, None
    if ties.is_empty():
        return math.inf, n_active.bbox().center()

    # Convex pieces, so that the growth fills no hole of a guard ring
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False

    # Bisect on the growth that covers every N+ point
    low = 0
    high = int(math.hypot(area.bbox().width(), area.bbox().height())) + 1
    while high - low > 2:
        middle = (low + high) // 2
        if (n_active - grown(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle
    left = n_active - (grown(pieces, low) if low else ties)
    return high * layout.dbu, left.bbox().center() if not left.is_empty() else None


# ------------------------------------------------------------------------------
# Space beside wide lines
# ------------------------------------------------------------------------------

def wide_space(layout, cell, layer, width, run, space):
    """Smallest space (um) beside a line wider than width over a run above run.

    Returns None when the layer has no such line, and inf when a wide line has
    no neighbour within the search distance."""
    metal = region(layout, cell, METALS[layer])
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, None
    search = round(SEARCH_FACTOR * space / layout.dbu)
    pairs = metal.separation_check(
        wide, search, False, db.Metrics.Euclidian, None,
        round(run / layout.dbu) + 1, None, False)
    if pairs.is_empty():
        return math.inf, None
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    return closest.distance() * layout.dbu, closest.bbox().center()


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def place(point, dbu):
    if point is None:
        return ''
    return 'at (%.2f, %.2f)' % (point.x * dbu, point.y * dbu)


def report(path, cell_name=None, out=sys.stdout):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    violations = 0
    print('cell %s of %s' % (cell.name, path), file=out)

    distance, where = tie_distance(layout, cell)
    met = distance <= TIE_DISTANCE
    violations += not met
    print('%-7s %-32s %10.3f um   at most %6.2f um   %-8s %s' % (
        'LU.b', 'N+ to substrate tie, largest', distance, TIE_DISTANCE,
        'met' if met else 'VIOLATED', place(where, dbu)), file=out)

    for name, layer, width, run, space in WIDE_RULES:
        found, where = wide_space(layout, cell, layer, width, run, space)
        label = '%s beside w > %g, run > %g' % (layer, width, run)
        if found is None:
            print('%-7s %-32s %13s   at least %5.2f um   no wide line' % (
                name, label, '-', space), file=out)
            continue
        met = found >= space
        violations += not met
        figure = '%10.3f um' % found if found < math.inf else 'none < %.1f um' % (SEARCH_FACTOR * space)
        print('%-7s %-32s %13s   at least %5.2f um   %-8s %s' % (
            name, label, figure, space, 'met' if met else 'VIOLATED', place(where, dbu)), file=out)
    return violations


def main(argv):
    if len(argv) not in (2, 3):
        print('usage: rules.py GDS [CELL]', file=sys.stderr)
        return 2
    try:
        violations = report(*argv[1:])
    except RuleError as error:
        print('rules.py: %s' % error, file=sys.stderr)
        return 2
    return 1 if violations else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
