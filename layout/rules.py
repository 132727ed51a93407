import math
import sys
from pathlib import Path

import klayout.db as db

ACTIVE = (1, 0)
CONTACT = (6, 0)
METAL1 = (8, 0)
P_IMPLANT = (14, 0)
N_WELL = (31, 0)

LATCHUP_LIMIT_UM = 20.0
CIRCLE_POINTS = 512

# Rule, layer, GDS layer, line wider than, parallel run above, least space (um)
SPACING_RULES = [
    ("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
]
for number, gds_layer in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]:
    SPACING_RULES += [
        (f"M{number}.e", f"Metal{number}", gds_layer, 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", gds_layer, 10.0, 10.0, 0.6),
    ]
SPACING_RULES.append(("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0))

GDS_HEADER = b"\x00\x06\x00\x02"


class MeasurementError(Exception):
    pass


# READING
def read_cell(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: no such GDS file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise MeasurementError(f"{path}: not a GDS stream (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: unreadable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasurementError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def shapes(layout, cell, gds_layer):
    # Only datatype 0 is drawn metal. Magic's labels on datatype 25 and pins on datatype 2 stay out.
    index = layout.find_layer(*gds_layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def required(layout, cell, path, gds_layer, name):
    region = shapes(layout, cell, gds_layer)
    if region.is_empty():
        raise MeasurementError(f"{path}: no {name} ({gds_layer[0]}/{gds_layer[1]}) in cell {cell.name}")
    return region


# LU.B
def disk(radius):
    # The polygon's sides touch the circle, so it holds the whole disk. With 512 sides and one
    # database unit added for rounding, it overshoots the circle by less than 1.5 nm at 20 um.
    outer = radius / math.cos(math.pi / CIRCLE_POINTS) + 1
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle))))
    return db.Polygon(points)


def grown(region, radius):
    # The Minkowski sum of a region and a disk, built as the region, a band of the radius on
    # both sides of each edge and a disk on each corner. KLayout's own minkowski_sum took over
    # two seconds a step on the bias cell's tie.
    if radius == 0:
        return region
    edges = region.edges()
    circle = disk(radius)
    result = region + edges.extended(0, 0, radius, radius, False)
    for edge in edges.each():
        result.insert(circle.moved(edge.p1.x, edge.p1.y))
    return result


def latchup(layout, cell, path):
    active = required(layout, cell, path, ACTIVE, "Activ")
    metal1 = required(layout, cell, path, METAL1, "Metal1")
    p_implant = shapes(layout, cell, P_IMPLANT)
    n_well = shapes(layout, cell, N_WELL)
    contact = shapes(layout, cell, CONTACT)

    # N+ areas and substrate ties
    n_plus = active - p_implant - n_well
    if n_plus.is_empty():
        return None
    ties = ((active & p_implant) - n_well).interacting(contact & metal1)
    if ties.is_empty():
        raise MeasurementError(f"{path}: N+ area outside a well but no substrate tie in cell {cell.name}")

    # The worst distance is the least radius r at which the ties, grown by a disk of radius r,
    # cover all of the N+ area. Bisection finds it to one database unit; what the last radius
    # short of it leaves uncovered marks the place.
    # Worst distance
    box = n_plus.bbox() + ties.bbox()
    short, enough = 0, math.isqrt(box.width() ** 2 + box.height() ** 2) + 2
    while enough - short > 1:
        middle = (short + enough) // 2
        if (n_plus - grown(ties, middle)).is_empty():
            enough = middle
        else:
            short = middle
    uncovered = n_plus - grown(ties, short)
    place = next(uncovered.each()).bbox().center()
    return enough, place


# WIDE-METAL SPACING
def least_space(metal, width, run, start, reach):
    # Opening the layer by half the width (shrink, then grow back) keeps only lines wider
    # than it. Their sides are the layer's edges that lie on the opened region's boundary.
    half = width // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return "no wide line", None
    sides = metal.edges() & wide.edges()

    # Edges rather than polygons are checked, so a notch within one polygon counts as a space
    # too. The search distance doubles until a facing edge over the run is found.
    distance = start
    while distance <= 2 * reach:
        pairs = sides.separation_check(metal.edges(), distance, False, db.Metrics.Projection, None, run + 1, None)
        if not pairs.is_empty():
            closest = min(pairs.each(), key=lambda pair: pair.distance())
            return closest.distance(), closest.bbox().center()
        distance *= 2
    return "no neighbour", None


# TABLE
def measure(path):
    layout, cell = read_cell(path)
    dbu = layout.dbu
    rows = []

    # LU.b row
    worst = latchup(layout, cell, path)
    if worst is None:
        rows.append((cell.name, "LU.b", "Activ", "N+ outside a well to a substrate tie", "no N+ area",
                     f"at most {LATCHUP_LIMIT_UM:g} um", "no such area", ""))
    else:
        distance, place = worst
        verdict = "passes" if distance <= round(LATCHUP_LIMIT_UM / dbu) else "fails"
        rows.append((cell.name, "LU.b", "Activ", "N+ outside a well to a substrate tie", f"{distance * dbu:.3f} um",
                     f"at most {LATCHUP_LIMIT_UM:g} um", verdict, f"{place.x * dbu:.3f}, {place.y * dbu:.3f}"))

    # Spacing rows
    box = cell.bbox()
    reach = box.width() + box.height()
    for rule, name, gds_layer, width, run, limit in SPACING_RULES:
        applies = f"lines wider than {width:g} um, run above {run:g} um"
        metal = shapes(layout, cell, gds_layer)
        if metal.is_empty():
            figure, place = f"no {name}", None
        else:
            figure, place = least_space(metal, round(width / dbu), round(run / dbu), round(2 * limit / dbu), reach)
        if place is None:
            verdict = "no such space" if figure == "no neighbour" else "no such line"
            rows.append((cell.name, rule, name, applies, figure, f"at least {limit:g} um", verdict, ""))
            continue
        verdict = "passes" if figure >= round(limit / dbu) else "fails"
        rows.append((cell.name, rule, name, applies, f"{figure * dbu:.3f} um", f"at least {limit:g} um", verdict,
                     f"{place.x * dbu:.3f}, {place.y * dbu:.3f}"))
    return rows


def main():
    if len(sys.argv) < 2:
        print("usage: rules.py CELL.gds ...", file=sys.stderr)
        return 2
    rows = []
    try:
        for argument in sys.argv[1:]:
            rows += measure(Path(argument))
    except MeasurementError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    print("| Cell | Rule | Layer | Applies to | Figure | Limit | Result | Place (um) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    results = [row[6] for row in rows]
    print()
    print(f"{results.count('passes')} figures pass their limit and {results.count('fails')} fail it. "
          f"{len(results) - results.count('passes') - results.count('fails')} rows have no such area, line or space.")
    print(f"Measured on the drawn GDS {', '.join(sys.argv[1:])}. The kit's deck in signoff's DRC gives the verdict.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
