"""Measure the LU.b tie distance and the wide-metal spacing rules on a GDS with KLayout."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

SHOWN_VIOLATIONS = 10
CIRCLE_POINTS = 256

# Pairs up to this many times the rule's space are counted as judged
LOOK_AHEAD = 2


@dataclass(frozen=True)
class SpacingRule:
    name: str
    metal: str
    layer: tuple
    width: float
    run: float
    space: float
    exclude: tuple = None


@dataclass(frozen=True)
class Kit:
    activ: tuple
    psd: tuple
    nsd_block: tuple
    nwell: tuple
    pwell_block: tuple
    digisub: tuple
    tie_distance: float
    spacing: tuple


def metal_rules(metal, number, layer, width, space):
    prefix = f"M{number}"
    return (
        SpacingRule(f"{prefix}.e", metal, layer, width, 1.0, space),
        SpacingRule(f"{prefix}.f", metal, layer, 10.0, 10.0, 0.6),
    )


# Layers and values of the kit's KLayout deck (layers_def.drc, sg13g2_tech_default.json)
KITS = {
    "ihp-sg13g2": Kit(
        activ=(1, 0),
        psd=(14, 0),
        nsd_block=(7, 21),
        nwell=(31, 0),
        pwell_block=(46, 21),
        digisub=(60, 0),
        tie_distance=20.0,
        spacing=(
            *metal_rules("Metal1", 1, (8, 0), 0.3, 0.22),
            *metal_rules("Metal2", 2, (10, 0), 0.39, 0.24),
            *metal_rules("Metal3", 3, (30, 0), 0.39, 0.24),
            *metal_rules("Metal4", 4, (50, 0), 0.39, 0.24),
            *metal_rules("Metal5", 5, (67, 0), 0.39, 0.24),
            SpacingRule("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0, exclude=(27, 0)),
        ),
    ),
}


class CheckError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    text: str


@dataclass
class LatchupResult:
    areas: int
    ties: int
    violations: list


@dataclass
class SpacingResult:
    rule: SpacingRule
    pairs: int = 0
    violations: list = field(default_factory=list)


@dataclass
class Report:
    cell: str
    latchup: LatchupResult
    spacing: list


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"KLayout cannot read {path} as GDS or OASIS: {error}") from None

    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise CheckError(f"no cell {cell_name} in {path}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"more than one top cell in {path} ({names}), name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(value, layout):
    return round(value / layout.dbu)


def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def circle(radius):
    # Circumscribed polygon plus 1 dbu, so the whole disk is covered after rounding to the grid
    outer = (radius + 1) / math.cos(math.pi / CIRCLE_POINTS)
    steps = [2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS)]
    return db.Polygon([db.Point(round(outer * math.cos(a)), round(outer * math.sin(a))) for a in steps])


def check_latchup(layout, cell, kit):
    get = lambda layer: shapes(layout, cell, layer)

    # No p-well, as the deck derives it, which also cuts a 1 nm border of DigiSub out of the p-well
    digisub = get(kit.digisub)
    digisub_border = digisub - digisub.sized(-max(1, to_dbu(0.001, layout)))
    no_pwell = get(kit.nwell) + get(kit.pwell_block) + digisub_border

    # N+ areas and ties
    activ = get(kit.activ)
    psd = get(kit.psd)
    areas = ((activ - (psd + get(kit.nsd_block))) - no_pwell).merged()
    ties = ((activ & psd) - no_pwell).merged()

    # Parts beyond the tie distance
    reach = ties.minkowski_sum(circle(to_dbu(kit.tie_distance, layout))).merged()
    far = areas - reach
    violations = []
    for area in areas.interacting(far).each():
        beyond = far & db.Region(area)
        text = (
            f"N+ area {box_text(area.bbox(), layout.dbu)} has {beyond.area() * layout.dbu ** 2:.3f} um2 "
            f"in {box_text(beyond.bbox(), layout.dbu)} beyond {kit.tie_distance:g} um of a substrate tie"
        )
        violations.append(Violation("LU.b", text))
    return LatchupResult(areas.count(), ties.count(), violations)


def collinear_part(edge, line):
    """The part of edge lying on the segment line, as two float points, or None."""
    dx, dy = line.dx(), line.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return None
    for point in (edge.p1, edge.p2):
        if abs((point.x - line.p1.x) * dy - (point.y - line.p1.y) * dx) / length > 0.5:
            return None
    ux, uy = dx / length, dy / length
    project = lambda point: (point.x - line.p1.x) * ux + (point.y - line.p1.y) * uy
    low = max(min(project(edge.p1), project(edge.p2)), 0.0)
    high = min(max(project(edge.p1), project(edge.p2)), length)
    if high - low <= 0.5:
        return None
    start = (line.p1.x + low * ux, line.p1.y + low * uy)
    end = (line.p1.x + high * ux, line.p1.y + high * uy)
    return start, end


def overlap(segment, edge):
    """Length of the projection of segment onto edge that lies within edge."""
    dx, dy = edge.dx(), edge.dy()
    length = math.hypot(dx, dy)
    project = lambda x, y: ((x - edge.p1.x) * dx + (y - edge.p1.y) * dy) / length
    values = [project(*point) for point in segment]
    return max(0.0, min(max(values), length) - max(min(values), 0.0))


def ends(edge):
    return (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)


def point_to_segment(point, segment):
    (x, y), ((x1, y1), (x2, y2)) = point, segment
    dx, dy = x2 - x1, y2 - y1
    square = dx * dx + dy * dy
    t = 0.0 if square == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / square))
    return math.hypot(x1 + t * dx - x, y1 + t * dy - y)


def gap(first, second):
    # Pair edges face each other and do not cross, so the least distance is found at an end point
    return min(
        [point_to_segment(point, second) for point in first] + [point_to_segment(point, first) for point in second]
    )


def check_spacing(layout, cell, rule):
    result = SpacingResult(rule)
    metal = shapes(layout, cell, rule.layer)
    source = metal - shapes(layout, cell, rule.exclude) if rule.exclude else metal
    half = to_dbu(rule.width / 2, layout)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return result

    run = to_dbu(rule.run, layout)
    space = to_dbu(rule.space, layout)
    wide_edges = db.Shapes()
    wide_edges.insert(wide.edges())

    # Space check of the metal itself, so notches count and a neighbour shields what lies behind it.
    # The deck checks the metal against its own wide part, where the coincident edges of two wide
    # lines shield each other and such pairs go unreported.
    found = metal.space_check(LOOK_AHEAD * space, False, db.Region.Euclidian, None, run + 1, None)

    for pair in found.each():
        best = None
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for shape in wide_edges.each_touching(edge.bbox()):
                segment = collinear_part(edge, shape.edge)
                if segment is None:
                    continue
                length = overlap(segment, other)
                if best is None or length > best[0]:
                    best = (length, segment, other)
        if best is None or best[0] < run + 0.5:
            continue

        result.pairs += 1
        length, segment, other = best
        distance = gap(segment, ends(other))
        if distance < space - 1e-6:
            centre = pair.bbox().center()
            text = (
                f"space {distance * layout.dbu:.3f} um over a run of {length * layout.dbu:.3f} um "
                f"at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"
            )
            result.violations.append(Violation(rule.name, text))
    return result


def check(path, cell_name=None, kit_name="ihp-sg13g2"):
    if kit_name not in KITS:
        raise CheckError(f"unknown kit {kit_name}, known: {', '.join(sorted(KITS))}")
    kit = KITS[kit_name]
    layout, cell = load(path, cell_name)
    latchup = check_latchup(layout, cell, kit)
    spacing = [check_spacing(layout, cell, rule) for rule in kit.spacing]
    return Report(cell.name, latchup, spacing)


def summary(report, kit):
    lines = []
    latchup = report.latchup
    if latchup.areas == 0:
        lines.append(f"LU.b in {report.cell}: no N+ active outside an n-well, nothing judged")
    else:
        lines.append(
            f"LU.b in {report.cell}: {latchup.areas} N+ areas outside an n-well judged against "
            f"{latchup.ties} substrate ties, {len(latchup.violations)} with a part beyond {kit.tie_distance:g} um"
        )

    metals = {}
    for result in report.spacing:
        metals.setdefault(result.rule.metal, []).append(
            f"{result.rule.name} {result.pairs} pairs {len(result.violations)} violations"
        )
    for metal, parts in metals.items():
        lines.append(f"{metal}: {', '.join(parts)}")

    violations = latchup.violations + [item for result in report.spacing for item in result.violations]
    for item in violations[:SHOWN_VIOLATIONS]:
        lines.append(f"violation {item.rule}: {item.text}")
    if len(violations) > SHOWN_VIOLATIONS:
        lines.append(f"and {len(violations) - SHOWN_VIOLATIONS} more violations")
    return lines


def require_subcircuit(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"can't read the netlist {path}: {error}") from None
    defined = {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    if name.lower() not in defined:
        raise CheckError(f"the netlist {path} defines no {name}, so it was not extracted from this GDS")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--netlist", help="a netlist extracted from the same GDS, which must define its top cell")
    args = parser.parse_args(argv)

    try:
        report = check(args.gds, args.cell, args.kit)
        if args.netlist is not None:
            require_subcircuit(args.netlist, report.cell)
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    print(f"lub_areas = {report.latchup.areas}")
    print(f"lub_violations = {len(report.latchup.violations)}")
    print(f"spacing_pairs = {sum(result.pairs for result in report.spacing)}")
    print(f"spacing_violations = {sum(len(result.violations) for result in report.spacing)}")
    for line in summary(report, KITS[args.kit]):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
