#!/usr/bin/env python3
import argparse
import math
import sys
import traceback

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_REACH = 20.0  # um, LU.b (7.2)

# Wide-metal spacing of the SG13G2 layout rules: M1.e and M1.f (5.16), Mn.e and Mn.f
# for Metal2 to Metal5 (5.17) and the recommended TM2.bR (5.25). Each is the minimum
# space beside a line wider than width over a parallel run longer than run.
WIDE_SPACING = [  # rule, layer, space, width, run (um)
    ("M1.e", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", (8, 0), 0.6, 10.0, 10.0),
    ("M2.e", (10, 0), 0.24, 0.39, 1.0),
    ("M2.f", (10, 0), 0.6, 10.0, 10.0),
    ("M3.e", (30, 0), 0.24, 0.39, 1.0),
    ("M3.f", (30, 0), 0.6, 10.0, 10.0),
    ("M4.e", (50, 0), 0.24, 0.39, 1.0),
    ("M4.f", (50, 0), 0.6, 10.0, 10.0),
    ("M5.e", (67, 0), 0.24, 0.39, 1.0),
    ("M5.f", (67, 0), 0.6, 10.0, 10.0),
    ("TM2.bR", (134, 0), 5.0, 5.0, 50.0),
]

# Grid of points searched inside each uncovered patch for its farthest place
PATCH_GRID = 8

# Vertices of the polygons that stand in for a circle of the latch-up reach
CIRCLE_POINTS = 512


class CheckError(Exception):
    pass


# READING

def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise CheckError(f"{path} has no cells")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise CheckError(f"{path} has several top cells, name one of: {names}")
        top = tops[0]
    if top.bbox().empty():
        raise CheckError(f"cell {top.name} of {path} is empty")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.B

def circle(radius, outside, count=CIRCLE_POINTS):
    """Polygon inside (or, with outside, around) a circle of radius in database units."""
    step = 2 * math.pi / count
    if outside:
        radius = (radius + 1) / math.cos(step / 2)
    else:
        radius -= 1
    points = [db.Point(round(radius * math.cos(step * k)), round(radius * math.sin(step * k)))
              for k in range(count)]
    return db.Polygon(points)


def segment_distance(point, edge):
    x, y = point
    x1, y1, x2, y2 = edge
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length))
    return math.hypot(x - (x1 + t * dx), y - (y1 + t * dy))


def box_distance(box, point):
    x, y = point
    dx = max(box.left - x, 0, x - box.right)
    dy = max(box.bottom - y, 0, y - box.top)
    return math.hypot(dx, dy)


def box_gap(first, second):
    dx = max(first.left - second.right, 0, second.left - first.right)
    dy = max(first.bottom - second.top, 0, second.bottom - first.top)
    return math.hypot(dx, dy)


def patch_points(patch):
    points = [(edge.p1.x, edge.p1.y) for edge in patch.each_edge()]
    box = patch.bbox()
    for i in range(PATCH_GRID + 1):
        for j in range(PATCH_GRID + 1):
            point = db.Point(box.left + box.width() * i // PATCH_GRID,
                             box.bottom + box.height() * j // PATCH_GRID)
            if patch.inside(point):
                points.append((point.x, point.y))
    return points


def farthest(patch, ties):
    """Farthest place of a patch from every tie, and its distance in database units."""
    box = patch.bbox()
    nearby = sorted(((box_gap(box, tie[1]), tie) for tie in ties), key=lambda item: item[0])
    worst = (-1.0, None)
    for point in patch_points(patch):
        nearest = math.inf
        for gap, (tie, tie_box, edges) in nearby:
            if gap >= nearest:
                break
            if box_distance(tie_box, point) >= nearest:
                continue
            if tie.inside(db.Point(*point)):
                nearest = 0.0
                break
            nearest = min(nearest, min(segment_distance(point, edge) for edge in edges))
        if nearest > worst[0]:
            worst = (nearest, point)
    return worst


def latchup(layout, top):
    """Patches of N+Activ in PWell farther than the reach from every substrate tie."""
    activ = shapes(layout, top, ACTIV)
    nwell = shapes(layout, top, NWELL)
    pwell_block = shapes(layout, top, PWELL_BLOCK)
    pwell_drawn = shapes(layout, top, PWELL)
    psd = shapes(layout, top, PSD)
    pplus = activ & psd
    nplus = (activ - psd - shapes(layout, top, NSD_BLOCK)) + (activ & shapes(layout, top, NSD))

    # PWell is NOT (NWell OR PWell:block) OR PWell:drawing, and a substrate tie is P+Activ in PWell
    def in_pwell(region):
        return ((region - nwell - pwell_block) + (region & pwell_drawn)).merged()

    areas = in_pwell(nplus)
    ties = in_pwell(pplus)

    # The kit deck flags an N+ area only when no part of it is in reach of a tie.
    # Every part is checked here, against true circles: a patch outside the inner
    # circles may fall short of the reach and is confirmed by exact distances.
    # A coarse polygon first clears most of the area to keep large layouts fast.
    reach = round(LATCHUP_REACH / layout.dbu)
    rough = areas - ties.minkowski_sum(circle(reach, False, 16))
    near = ties.interacting(rough.sized(reach + 2))
    maybe = (rough - near.minkowski_sum(circle(reach, False))).merged()
    beyond = maybe.interacting(rough - near.minkowski_sum(circle(reach, True)))
    beyond = {patch for patch in beyond.each()}

    tie_list = []
    for tie in ties.each():
        edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in tie.each_edge()]
        tie_list.append((tie, tie.bbox(), edges))

    found = []
    for patch in maybe.each():
        distance, point = farthest(patch, tie_list)
        if patch in beyond or distance > reach:
            found.append((distance * layout.dbu, point[0] * layout.dbu, point[1] * layout.dbu))
    return found, areas.count(), ties.count()


# WIDE-METAL SPACING

BUCKET = 5000  # database units per side of a square in the wide-edge index


def edge_index(edges):
    index = {}
    for edge in edges.each():
        box = edge.bbox()
        for i in range(box.left // BUCKET, box.right // BUCKET + 1):
            for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                index.setdefault((i, j), []).append(edge)
    return index


def run_beside(edge, other, index):
    """Longest run of edge along a wide-line edge that faces other, in database units."""
    length = edge.length()
    if length == 0:
        return 0.0
    ux, uy = (edge.p2.x - edge.p1.x) / length, (edge.p2.y - edge.p1.y) / length

    def along(point):
        return (point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy

    def on_line(point):
        return (point.x - edge.p1.x) * (edge.p2.y - edge.p1.y) == (point.y - edge.p1.y) * (edge.p2.x - edge.p1.x)

    facing = sorted([along(other.p1), along(other.p2)])
    low, high = max(0.0, facing[0]), min(length, facing[1])
    box = edge.bbox()
    best = 0.0
    for i in range(box.left // BUCKET, box.right // BUCKET + 1):
        for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
            for wide in index.get((i, j), ()):
                if on_line(wide.p1) and on_line(wide.p2):
                    ends = sorted([along(wide.p1), along(wide.p2)])
                    best = max(best, min(high, ends[1]) - max(low, ends[0]))
    return best


def wide_spacing(metal, exempt, dbu, space, width, run):
    half = round(width / 2 / dbu)
    wide = (metal - exempt).sized(-half).sized(half)
    if wide.is_empty():
        return [], 0
    index = edge_index(wide.edges())
    limit = round(run / dbu)
    gap = round(space / dbu)

    # A single-layer space check reports each gap once. The two-layer form (metal
    # against its wide part) was seen to lose the gap between two wide lines to shielding.
    # Metal farther than the space from every wide line can neither face nor shield one.
    near = metal.interacting(wide.sized(gap))
    pairs = near.space_check(gap, min_projection=limit + 1).interacting(wide)
    found = []
    for pair in pairs.each():
        if max(run_beside(pair.first, pair.second, index), run_beside(pair.second, pair.first, index)) > limit:
            center = pair.bbox().center()
            found.append((pair.distance() * dbu, center.x * dbu, center.y * dbu))
    return found, wide.count()


# REPORT

def violations(count):
    return f"{count} violation{'' if count == 1 else 's'}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules of SG13G2.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
        print(f"{args.gds}, cell {top.name}")
        total = 0

        found, areas, ties = latchup(layout, top)
        line = f"{'LU.b':7s} {violations(len(found))}  ({areas} N+ areas in PWell, {ties} substrate ties)"
        if found:
            distance, x, y = max(found)
            if math.isinf(distance):
                line += f"  no substrate tie, an area at ({x:.3f}, {y:.3f})"
            else:
                line += f"  worst {distance:.3f} um from a tie at ({x:.3f}, {y:.3f})"
        print(line)
        total += len(found)

        # TM2.bR is not checked within IND
        metals = {layer: shapes(layout, top, layer) for _, layer, *_ in WIDE_SPACING}
        inductors = shapes(layout, top, IND)
        for rule, layer, space, width, run in WIDE_SPACING:
            exempt = inductors if rule == "TM2.bR" else db.Region()
            found, lines = wide_spacing(metals[layer], exempt, layout.dbu, space, width, run)
            line = f"{rule:7s} {violations(len(found))}  ({lines} lines wider than {width:g} um)"
            if found:
                distance, x, y = min(found)
                line += f"  worst space {distance:.3f} um (min {space:g}) at ({x:.3f}, {y:.3f})"
            print(line)
            total += len(found)
    except CheckError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    except Exception:
        # A crash must not read as a list of violations (exit 1)
        traceback.print_exc()
        return 2

    print(f"{'FAIL' if total else 'PASS'}: {violations(total)}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
