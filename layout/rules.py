"""Latch-up tie distance (LU.b) and wide-metal spacing on a GDS, flattened from one cell."""

import argparse
import itertools
import math
import sys
import traceback
from fractions import Fraction

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE_REACH = 20.0

# layer, GDS number, then (rule, line wider than, parallel run above, minimum space) in um
METALS = [
    ("Metal1", (8, 0), [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    *[(f"Metal{level}", number, [(f"M{level}.e", 0.39, 1.0, 0.24), (f"M{level}.f", 10.0, 10.0, 0.6)])
      for level, number in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]],
    ("TopMetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
]


class RuleError(Exception):
    pass


def load(path, name):
    try:
        with open(path, "rb") as file:
            header = file.read(4)
    except OSError as error:
        raise RuleError(f"{path}: {error.strerror}")
    if header != b"\x00\x06\x00\x02":
        raise RuleError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}")

    if name is not None:
        if not layout.has_cell(name):
            raise RuleError(f"{path}: no cell {name}")
        return layout, layout.cell(name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: {len(tops)} top cells ({names}), choose one with --cell")
    return layout, tops[0]


class Flat:
    """Merged, flattened layers of one cell in database units."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def region(self, number):
        index = self.layout.find_layer(*number)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def units(self, microns):
        value = microns / self.layout.dbu
        if abs(value - round(value)) > 1e-6:
            raise RuleError(f"{microns} um is not a whole number of database units ({self.layout.dbu} um)")
        return round(value)

    def microns(self, point):
        return f"({float(point[0]) * self.layout.dbu:.3f}, {float(point[1]) * self.layout.dbu:.3f})"


def tagged(region):
    """Each polygon of a merged region with its own property, so checks can tell shapes apart."""
    result = db.Region()
    for index, polygon in enumerate(region.each()):
        result.insert(db.PolygonWithProperties(polygon, {"shape": index}))
    return result


# LU.b

def uncovered_point(piece, sites, reach):
    """A point of piece farther than reach from every site, or None.

    The distance to the nearest site peaks at a corner of the piece, where an edge crosses
    the bisector of two sites, or at the circumcentre of three. Every candidate is exact
    (rational), so a point exactly at reach passes.
    """
    limit = reach * reach
    box = piece.bbox()

    def box_gap(site):
        dx = max(box.left - site[0], 0, site[0] - box.right)
        dy = max(box.bottom - site[1], 0, site[1] - box.top)
        return dx * dx + dy * dy

    near = [site for site in sites if box_gap(site) <= limit]
    edges = [((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)) for edge in piece.each_edge()]

    def gap(point, among):
        return min(((point[0] - x) ** 2 + (point[1] - y) ** 2 for x, y in among), default=math.inf)

    def inside(point):
        if not (box.left <= point[0] <= box.right and box.bottom <= point[1] <= box.top):
            return False
        crossings = 0
        for (x1, y1), (x2, y2) in edges:
            if (y1 > point[1]) != (y2 > point[1]):
                if point[0] < x1 + (point[1] - y1) * Fraction(x2 - x1, y2 - y1):
                    crossings += 1
        return crossings % 2 == 1

    def corners():
        return [start for start, _ in edges]

    def crossings():
        for a, b in itertools.combinations(near, 2):
            ux, uy = b[0] - a[0], b[1] - a[1]
            target = b[0] ** 2 + b[1] ** 2 - a[0] ** 2 - a[1] ** 2
            for (x1, y1), (x2, y2) in edges:
                denominator = 2 * (ux * (x2 - x1) + uy * (y2 - y1))
                if denominator == 0:
                    continue
                t = Fraction(target - 2 * (ux * x1 + uy * y1), denominator)
                if 0 <= t <= 1:
                    point = (x1 + t * (x2 - x1), y1 + t * (y2 - y1))
                    if gap(point, [a]) > limit:
                        yield point

    def centres():
        for (ax, ay), (bx, by), (cx, cy) in itertools.combinations(near, 3):
            denominator = 2 * (ax * (by - cy) + bx * (cy - ay) + cx * (ay - by))
            if denominator == 0:
                continue
            a, b, c = ax * ax + ay * ay, bx * bx + by * by, cx * cx + cy * cy
            centre = (Fraction(a * (by - cy) + b * (cy - ay) + c * (ay - by), denominator),
                      Fraction(a * (cx - bx) + b * (ax - cx) + c * (bx - ax), denominator))
            if gap(centre, [(ax, ay)]) > limit and inside(centre):
                yield centre

    # Points out of reach are ranked against every site to report the clearest one.
    for stage in (corners, crossings, centres):
        outside = [point for point in stage() if gap(point, near) > limit]
        if outside:
            return max(outside, key=lambda point: gap(point, sites))
    return None


def latchup(flat):
    activ = flat.region(ACTIV)
    if activ.is_empty():
        raise RuleError("no Activ (1/0) in the cell, LU.b cannot be judged")
    psd = flat.region(PSD)
    nwell = flat.region(NWELL)
    ties = (activ & psd) - nwell
    nplus = tagged((activ - psd) - nwell)

    # The strip argument below holds for Manhattan ties only. Anything else is refused.
    for polygon in ties.each():
        if not polygon.is_rectilinear():
            centre = polygon.bbox().center()
            raise RuleError(f"non-Manhattan substrate tie at {flat.microns((centre.x, centre.y))} um, "
                            "LU.b cannot be judged")

    # A point outside these strips that lies within reach of a Manhattan tie is within reach of
    # one of its corners. Only the leftover pieces are searched, against the tie corners.
    reach = flat.units(TIE_REACH)
    across = ties.minkowski_sum(db.Edge(-reach, 0, reach, 0))
    strips = across + ties.minkowski_sum(db.Edge(0, -reach, 0, reach))
    pieces = nplus.not_(strips, db.Region.NoPropertyConstraint)
    sites = [(edge.p1.x, edge.p1.y) for polygon in ties.each() for edge in polygon.each_edge()]

    # one violation per N+ area
    found = {}
    for piece in pieces.each():
        point = uncovered_point(piece, sites, reach)
        if point is not None:
            found.setdefault(piece.properties()["shape"], point)
    return [("LU.b", "Activ 1/0 N+", point, "") for point in found.values()]


# wide-metal spacing

def wide_part(polygon, width):
    # Opened on a doubled grid to keep a line exactly one database unit wider than the limit.
    doubled = db.Region(polygon).transformed(db.ICplxTrans(2.0))
    return doubled.sized(-(width + 1)).sized(width + 1).transformed(db.ICplxTrans(0.5))


def wide_spacing(flat):
    found = []
    drawn = False
    for layer, number, classes in METALS:
        metal = flat.region(number)
        if metal.is_empty():
            continue
        drawn = True
        shapes = tagged(metal)

        for rule, width, run, space in classes:
            wide = db.Region()
            for polygon in shapes.each():
                for part in wide_part(polygon, flat.units(width)).each():
                    wide.insert(db.PolygonWithProperties(part, polygon.properties()))

            # projection metric with the run strictly above the limit, never within one shape
            pairs = wide.separation_check(
                shapes, flat.units(space), False, db.Region.Projection, None, flat.units(run) + 1, None, True,
                db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
                db.Region.DifferentPropertiesConstraint)

            # one marker where both lines are wide
            markers = pairs.polygons().remove_properties().merged()
            for marker in markers.each():
                closest = min(pair.distance() for pair in pairs.each() if marker.inside(pair.bbox().center()))
                note = f" space {closest * flat.layout.dbu:.3f} um < {space}"
                centre = marker.bbox().center()
                found.append((rule, f"{layer} {number[0]}/{number[1]}", (centre.x, centre.y), note))

    if not drawn:
        raise RuleError("no metal (Metal1 to Metal5, TopMetal2) in the cell, spacing cannot be judged")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args()

    try:
        flat = Flat(*load(arguments.gds, arguments.cell))
        latchups = latchup(flat)
        spacings = wide_spacing(flat)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        return 2

    print(f"lub_violations = {len(latchups)}")
    print(f"wide_space_violations = {len(spacings)}")
    for rule, layer, point, note in sorted(latchups, key=lambda row: row[2]) + sorted(spacings):
        print(f"{rule} {layer} at {flat.microns(point)} um{note}")
    return 1 if latchups or spacings else 0


if __name__ == "__main__":
    sys.exit(main())
