import argparse
import heapq
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from tiles import specimens, tech as technology
from tiles.checks.layout import CheckError, read, region
from tiles.ota import layout

KIT = "ihp-sg13g2"

# The farthest-point search stops once no part of the N+ area can lie more than
# this much farther from a tie than the worst point found (nm).
TOLERANCE = 0.001
SEARCH_LIMIT = 200_000   # triangles examined per cell before the search gives up

# Spaces are measured out to the required space plus this much (nm). A wide line
# with no qualifying neighbour inside that reach has nothing to judge.
REACH = 2000


@dataclass(frozen=True)
class Result:
    rule: str
    status: str                # "pass", "FAIL" or "none" when the cell holds nothing to judge
    value: float = None        # nm, the worst distance or space found
    limit: int = None          # nm
    margin: float = None       # nm, positive when the rule is met
    where: tuple = None        # um
    note: str = ""


# LATCH-UP, LU.b
# The layers follow the default deck's derivations (ihp-sg13g2.drc) for its LU.b
# in feol/7_2_latchup.drc:
#   pwell    = layout extent - PWell:block (46/21) - NWell (31/0) - the 1 nm rim of DigiSub (60/0)
#   nact_fet = Activ (1/0) - pSD (14/0) - nSD:block (7/21), inside pwell   (the N+ area)
#   ptap     = Activ & pSD, inside pwell                                    (the substrate tie)
# The deck flags an N+ shape only when no part of it comes within 20 um of a
# tie. We measure the farthest point of the N+ area instead, which is stricter.

def latchup_layers(layout, tech):
    def layer(name):
        return region(layout, tech.LAYERS[name])

    extent = kdb.Region(layout.top_cell().bbox())
    digisub = layer("digisub")
    pwell = extent - layer("pwell_block") - layer("nwell") - (digisub - digisub.sized(-1))
    activ = layer("diff")
    p_implant = layer("p_implant")
    n_plus = (activ - p_implant - layer("n_implant_block")) & pwell
    ties = (activ & p_implant) & pwell
    return n_plus.merged(), ties.merged()


def _segment_distance(x, y, segment):
    x1, y1, x2, y2 = segment
    dx = x2 - x1
    dy = y2 - y1
    t = ((x - x1) * dx + (y - y1) * dy) / (dx * dx + dy * dy)
    t = min(1.0, max(0.0, t))
    return math.hypot(x - x1 - t * dx, y - y1 - t * dy)


def _bounds(vertices, sites):
    """Distances at the corners, an upper bound over the triangle and the sites still in reach."""
    # The distance to one tie edge is convex, so over a triangle it peaks at a
    # corner. The nearest-tie distance lies under each of these and under the mean
    # of any two, and the mean is what bounds a ridge between parallel tie edges.
    table = [[_segment_distance(x, y, site) for x, y in vertices] for site in sites]
    upper = min(max(row) for row in table)
    diameter = max(math.dist(a, b) for a, b in itertools.combinations(vertices, 2))

    # a site farther than the bound from every point of the triangle is never nearest
    kept = [index for index, row in enumerate(table) if max(row) - diameter <= upper]
    for first, second in itertools.combinations(kept, 2):
        upper = min(upper, max((a + b) / 2 for a, b in zip(table[first], table[second])))
    kept = [index for index in kept if max(table[index]) - diameter <= upper]

    corners = [min(table[index][corner] for index in kept) for corner in range(3)]
    return corners, upper, [sites[index] for index in kept]


def farthest_point(area, ties):
    """Worst distance (nm) from any point of the area to the nearest tie, and that point.

    Branch and bound over triangles of the area: a triangle is split into four
    until no point inside it can beat the worst corner found by more than TOLERANCE.
    """
    sites = [(float(edge.p1.x), float(edge.p1.y), float(edge.p2.x), float(edge.p2.y)) for edge in ties.edges()]
    if not sites:
        raise CheckError("no tie edge to measure from")
    best = -1.0
    witness = None
    heap = []
    order = itertools.count()

    # deeper triangles first among equal bounds, so a flat ridge is run down to the tolerance at one place
    def visit(vertices, candidates, depth):
        nonlocal best, witness
        corners, upper, kept = _bounds(vertices, candidates)
        for point, distance in zip(vertices, corners):
            if distance > best or (distance == best and point < witness):
                best, witness = distance, point
        if upper > best + TOLERANCE:
            heapq.heappush(heap, (-upper, -depth, next(order), vertices, kept, depth))

    for triangle in area.delaunay().each():
        points = [(float(point.x), float(point.y)) for point in triangle.each_point_hull()]
        if len(points) != 3:
            raise CheckError(f"triangulation gave a polygon of {len(points)} points")
        visit(points, sites, 0)

    examined = 0
    while heap:
        upper, _, _, vertices, kept, depth = heapq.heappop(heap)
        if -upper <= best + TOLERANCE:
            break
        examined += 1
        if examined > SEARCH_LIMIT:
            raise CheckError(f"farthest-point search did not settle within {SEARCH_LIMIT} triangles")
        a, b, c = vertices
        ab = ((a[0] + b[0]) / 2, (a[1] + b[1]) / 2)
        bc = ((b[0] + c[0]) / 2, (b[1] + c[1]) / 2)
        ca = ((c[0] + a[0]) / 2, (c[1] + a[1]) / 2)
        for child in ((a, ab, ca), (ab, b, bc), (ca, bc, c), (ab, bc, ca)):
            visit(child, kept, depth + 1)
    return best, witness


def check_latchup(layout, tech):
    limit = tech.RULES["ndiff_tie_distance"]
    n_plus, ties = latchup_layers(layout, tech)
    if n_plus.is_empty():
        return Result(limit.name, "none", limit=limit.nm, note="no N+ area outside an n-well")
    if ties.is_empty():
        return Result(limit.name, "FAIL", limit=limit.nm, note="N+ area outside an n-well and no substrate tie")
    distance, point = farthest_point(n_plus, ties)
    status = "FAIL" if distance > limit.nm else "pass"
    return Result(limit.name, status, distance, limit.nm, limit.nm - distance, (point[0] / 1000, point[1] / 1000))


# SPACE BESIDE WIDE LINES
# Same construction as the kit deck's M1.e, M1.f, Mn.e, Mn.f and TM2.bR: the wide
# part of a layer is what survives an undersize and oversize by half the width
# limit, and every edge of the layer facing it over a run (the projection of one
# edge on the other) longer than the run limit is measured.
# The separation is measured without shielding. With shielding, the deck lets a
# wide line's own edge hide it from a wide neighbour, so two wide lines too close
# together are not flagged there. Without it, a line is also measured through a
# nearer shape that lies between the two, which the deck does not do.

def wide_spaces(metal, wide, reach, run):
    """Each (space, location) between the layer and its wide part, spaces below reach only."""
    pairs = metal.separation_check(wide, reach, False, kdb.Metrics.Euclidian, None, run + 1, None, False)
    found = []
    for pair in pairs.each():
        box = pair.bbox()
        found.append((pair.distance(), (box.center().x / 1000, box.center().y / 1000)))
    return found


def check_wide_space(layout, tech, name):
    rule = tech.WIDE_SPACE[name]
    space, width, run = rule["space"].nm, rule["width"].nm, rule["run"].nm
    if width % 2:
        raise CheckError(f"{name}: width limit {width} nm is odd and cannot be halved on the grid")
    reach = space + REACH
    worst = None
    any_wide = False
    for layer in rule["layers"]:
        metal = region(layout, tech.LAYERS[layer]).merged()
        if metal.is_empty():
            continue
        candidates = metal
        if "except_under" in rule:
            candidates = metal - region(layout, tech.LAYERS[rule["except_under"]])
        wide = candidates.sized(-width // 2).sized(width // 2)
        if wide.is_empty():
            continue
        any_wide = True
        level = name.replace("Mn", "M" + layer.removeprefix("metal"))
        for distance, where in wide_spaces(metal, wide, reach, run):
            if worst is None or (distance, where) < worst[:2]:
                worst = (distance, where, level)
    layers = ", ".join(rule["layers"])
    if not any_wide:
        return Result(name, "none", limit=space, note=f"no line wider than {width / 1000:g} um on {layers}")
    if worst is None:
        return Result(name, "none", limit=space,
                      note=f"no neighbour within {reach / 1000:g} um over a run longer than {run / 1000:g} um")
    distance, where, level = worst
    status = "FAIL" if distance < space else "pass"
    return Result(name, status, distance, space, distance - space, where, note=level)


# CELL

def check_layout(layout, tech):
    results = [check_latchup(layout, tech)]
    results += [check_wide_space(layout, tech, name) for name in tech.WIDE_SPACE]
    return results


def check_file(path, tech):
    return check_layout(read(path), tech)


def describe(result):
    if result.value is None:
        return result.note
    measured = "farthest N+ point" if result.rule == "LU.b" else f"{result.note} space"
    x, y = result.where
    return (f"{measured} {result.value / 1000:.3f} um, limit {result.limit / 1000:g} um, "
            f"margin {result.margin / 1000:+.3f} um at ({x:.3f}, {y:.3f})")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the wide-line spaces of SG13G2, measured on GDS files")
    parser.add_argument("files", nargs="*", type=Path)
    parser.add_argument("--build", type=Path, help="check every SG13G2 specimen and OTA cell in BUILD/gds")
    args = parser.parse_args(argv)
    tech = technology.load(KIT)

    cells = [(path.stem, path) for path in args.files]
    if args.build:
        names = [specimens.cell_name(tech, specimen) for specimen in specimens.for_kit(tech, specimens.ALL)]
        cells += [(name, args.build / "gds" / f"{name}.gds") for name in names + layout.block_names(KIT)]
    if not cells:
        parser.error("give GDS files or --build")

    counts = {"pass": 0, "FAIL": 0, "none": 0}
    broken = 0
    width = max(len(name) for name, _ in cells)
    for name, path in cells:
        try:
            results = check_file(path, tech)
        except CheckError as error:
            broken += 1
            print(f"{name:<{width}}  {'all':<6}  ERROR  could not run: {error}")
            continue
        for result in results:
            counts[result.status] += 1
            print(f"{name:<{width}}  {result.rule:<6}  {result.status:<5}  {describe(result)}")
    print(f"ihp rules: {len(cells)} cells, {counts['pass']} passed, {counts['FAIL']} failed, "
          f"{counts['none']} with nothing to judge, {broken} could not run")
    return 1 if counts["FAIL"] or broken else 0


if __name__ == "__main__":
    sys.exit(main())
