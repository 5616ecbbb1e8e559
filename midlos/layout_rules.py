"""Latch-up tie distance and wide-metal spacing on a GDS."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

# Layer numbers of the kit's layer table (sg13g2.lyp, drawing purpose)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH = 20.0


@dataclass(frozen=True)
class SpaceRule:
    wide: float        # a line is wide when wider than this
    run: float         # and runs beside its neighbour for more than this
    space: float       # then the space must be at least this


# Wide-metal spacing; a line that passes a later entry is held to it too
SPACE_RULES = {
    "Metal1": [SpaceRule(0.3, 1.0, 0.22), SpaceRule(10.0, 10.0, 0.6)],
    "Metal2": [SpaceRule(0.39, 1.0, 0.24), SpaceRule(10.0, 10.0, 0.6)],
    "Metal3": [SpaceRule(0.39, 1.0, 0.24), SpaceRule(10.0, 10.0, 0.6)],
    "Metal4": [SpaceRule(0.39, 1.0, 0.24), SpaceRule(10.0, 10.0, 0.6)],
    "Metal5": [SpaceRule(0.39, 1.0, 0.24), SpaceRule(10.0, 10.0, 0.6)],
    "TopMetal2": [SpaceRule(5.0, 50.0, 5.0)],
}

EPSILON = 0.0005


class LayoutError(Exception):
    """A GDS that can't be read or judged."""


@dataclass
class Violation:
    rule: str
    value: float
    limit: float
    x: float
    y: float
    text: str

    def __str__(self):
        return f"{self.rule}: {self.text} at ({self.x:.3f}, {self.y:.3f})"


def read_layout(path):
    """Flat polygons of the only top cell, by (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: not a readable GDS ({error})") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    shapes = {}
    for polygon in tops[0].get_polygons(depth=None):
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    if not shapes:
        raise LayoutError(f"{path}: the top cell {tops[0].name} holds no shapes")
    return tops[0].name, shapes


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def difference(first, second):
    if not first:
        return []
    return gdstk.boolean(first, second, "not") if second else merged(first)


def intersection(first, second):
    if not first or not second:
        return []
    return gdstk.boolean(first, second, "and")


def point_distance(point, polygon):
    """Distance from a point to a polygon's area (zero inside)."""
    if polygon.contain(point):
        return 0.0
    x, y = point
    best = math.inf
    points = polygon.points
    for index in range(len(points)):
        (x0, y0), (x1, y1) = points[index - 1], points[index]
        dx, dy = x1 - x0, y1 - y0
        length = dx * dx + dy * dy
        share = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x0) * dx + (y - y0) * dy) / length))
        best = min(best, math.hypot(x - x0 - share * dx, y - y0 - share * dy))
    return best


# Latch-up: N+ active in the substrate and its ties

def substrate_ties(shapes):
    """P+ active outside any NWell that holds a contact."""
    pplus = difference(intersection(shapes.get(ACTIV, []), shapes.get(PSD, [])), shapes.get(NWELL, []))
    contacts = shapes.get(CONT, [])
    return [tie for tie in pplus if intersection([tie], contacts)]


def nplus_in_substrate(shapes):
    """Active without pSD, outside any NWell."""
    return difference(difference(shapes.get(ACTIV, []), shapes.get(PSD, [])), shapes.get(NWELL, []))


def check_latchup(shapes, reach=TIE_REACH):
    """Every part of an N+ area in the substrate within reach of a tie: (violations, worst distance)."""
    nplus = nplus_in_substrate(shapes)
    ties = substrate_ties(shapes)
    print(f"LU.b: {len(nplus)} N+ areas in the substrate, {len(ties)} substrate ties", flush=True)
    if not nplus:
        return [], 0.0
    covered = gdstk.offset(ties, reach, join="round", tolerance=0.001) if ties else []
    violations = []
    worst = 0.0
    for area in nplus:
        far = max((min((point_distance(tuple(point), tie) for tie in ties), default=math.inf)
                   for point in area.points), default=0.0)
        worst = max(worst, far)
        for part in difference([area], covered):
            distance = max(min((point_distance(tuple(point), tie) for tie in ties), default=math.inf)
                           for point in part.points)
            (x0, y0), (x1, y1) = part.bounding_box()
            text = ("no substrate tie at all" if not ties else
                    f"N+ active {distance:.3f} um from the nearest substrate tie, more than {reach:g} um")
            violations.append(Violation("LU.b", distance, reach, (x0 + x1) / 2, (y0 + y1) / 2, text))
    return violations, worst


# Wide-metal spacing

def orientation(points):
    area = sum(points[index - 1][0] * points[index][1] - points[index][0] * points[index - 1][1]
               for index in range(len(points)))
    return 1 if area > 0 else -1


def edges(polygon):
    """Axis-parallel edges with their outward normals: (x0, y0, x1, y1, nx, ny)."""
    points = [tuple(point) for point in polygon.points]
    turn = orientation(points)
    found = []
    for index in range(len(points)):
        (x0, y0), (x1, y1) = points[index - 1], points[index]
        dx, dy = x1 - x0, y1 - y0
        if abs(dx) > EPSILON and abs(dy) > EPSILON:
            continue
        length = math.hypot(dx, dy)
        if length < EPSILON:
            continue
        found.append((x0, y0, x1, y1, turn * dy / length, -turn * dx / length))
    return found


def wide_parts(polygons, width):
    """The parts of the polygons that are wider than width."""
    half = width / 2 + EPSILON
    shrunk = gdstk.offset(polygons, -half, join="miter", tolerance=0.001)
    return gdstk.offset(shrunk, half, join="miter", tolerance=0.001) if shrunk else []


def facing(edge, other):
    """(space, run, x, y) between an edge and another that faces it from outside, else None."""
    x0, y0, x1, y1, nx, ny = edge
    u0, v0, u1, v1, mx, my = other
    if abs(nx + mx) > EPSILON or abs(ny + my) > EPSILON:
        return None
    if abs(nx) > 0.5:
        space = (u0 - x0) * nx
        low, high = max(min(y0, y1), min(v0, v1)), min(max(y0, y1), max(v0, v1))
        place = (x0 + u0) / 2, (low + high) / 2
    else:
        space = (v0 - y0) * ny
        low, high = max(min(x0, x1), min(u0, u1)), min(max(x0, x1), max(u0, u1))
        place = (low + high) / 2, (y0 + v0) / 2
    if space <= EPSILON or high - low <= EPSILON:
        return None
    return space, high - low, place[0], place[1]


def on_boundary(edge, polygon):
    """True when the edge's middle lies on the polygon's outside."""
    x0, y0, x1, y1, nx, ny = edge
    outside = ((x0 + x1) / 2 + nx * 0.002, (y0 + y1) / 2 + ny * 0.002)
    return not polygon.contain(outside)


def check_spacing(shapes):
    """Space beside every wide line: (violations, smallest space met beside a wide line by layer)."""
    violations = []
    smallest = {}
    for name, layer in METALS.items():
        lines = merged(shapes.get(layer, []))
        if not lines:
            continue
        all_edges = [edge for line in lines for edge in edges(line)]
        count = 0
        for rule in SPACE_RULES[name]:
            for line in lines:
                for part in wide_parts([line], rule.wide):
                    for edge in edges(part):
                        if not on_boundary(edge, line):
                            continue
                        count += 1
                        for other in all_edges:
                            found = facing(edge, other)
                            if not found:
                                continue
                            space, run, x, y = found
                            if run <= rule.run + EPSILON or space >= rule.space * 4:
                                continue
                            smallest[name] = min(smallest.get(name, math.inf), space)
                            if space < rule.space - EPSILON:
                                violations.append(Violation(
                                    f"{name} wide space", space, rule.space, x, y,
                                    f"{space:.3f} um beside a line wider than {rule.wide:g} um over a "
                                    f"{run:.3f} um run, needs {rule.space:g} um"))
        print(f"{name}: {len(lines)} shapes, {count} wide edges checked", flush=True)
    return violations, smallest


def check(path):
    """Both rules on one GDS: (violations, figures)."""
    top, shapes = read_layout(path)
    print(f"checking {top} in {path}", flush=True)
    latchup, worst = check_latchup(shapes)
    spacing, smallest = check_spacing(shapes)
    figures = {"lu_worst_um": worst}
    figures.update({f"{name.lower()}_wide_space_um": value for name, value in smallest.items()})
    return latchup + spacing, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch-up tie distance and wide-metal spacing on a GDS")
    parser.add_argument("gds", help="layout to check")
    options = parser.parse_args(argv)
    try:
        violations, figures = check(options.gds)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for violation in violations:
        print(violation)
    if violations:
        worst = {}
        for violation in violations:
            worse = max if violation.rule == "LU.b" else min
            worst[violation.rule] = worse(worst.get(violation.rule, violation.value), violation.value)
        for rule, value in worst.items():
            print(f"worst {rule} = {value:.4f} um")
        print(f"{len(violations)} violations")
        return 1
    print("no violation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
