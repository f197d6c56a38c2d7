#!/usr/bin/env python3

import argparse
import math
import sys

import klayout.db as db

# layer numbers of the kit's layer properties (sg13g2.lyp)
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_DISTANCE = 20.0

# name, layer, space (um), lines wider than (um), run above (um)
# The kit's deck checks TM2.bR only among its recommended rules, and leaves
# out lines under the inductor marker (IND 27/0). No inductor is drawn in the
# modulator, so every TopMetal2 line counts here.
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# The search reaches this multiple of each limit, so the smallest space is
# printed even where it passes.
SEARCH_FACTOR = 2.0

# Sides of the polygon that stands for a circle. The polygon lies inside the
# circle, so the LU.b figure can read high by 0.002 % at most (0.4 nm at 20 um).
CIRCLE_SIDES = 512


class InputError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"cannot read {path}: {error}".strip())

    if top_name:
        if not layout.has_cell(top_name):
            raise InputError(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise InputError(f"{path} needs --top, its top cells are: {names}")
        top = tops[0]

    regions = {}
    for layer in [ACTIV, CONT, NSD, PSD, NWELL] + list(METALS.values()):
        index = layout.find_layer(*layer)
        region = db.Region()
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        regions[layer] = region.merged()

    if all(region.is_empty() for region in regions.values()):
        raise InputError(f"{path}: cell {top.name} has no shape on any measured layer")
    return layout.dbu, regions


def circle(radius):
    points = []
    for k in range(CIRCLE_SIDES):
        angle = 2.0 * math.pi * k / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(region, radius):
    # Bands along the edges and a circle on every corner give the same shape
    # as a Minkowski sum, which is far slower on rings with large radii.
    disk = circle(radius)
    corners = db.Region()
    for edge in region.edges().each():
        corners.insert(disk.moved(edge.p1.x, edge.p1.y))
    bands = region.edges().extended(0, 0, radius, radius, False)
    return (region + bands + corners).merged()


def center(box, dbu):
    return (0.5 * (box.left + box.right) * dbu, 0.5 * (box.bottom + box.top) * dbu)


def first_place(region, dbu):
    places = sorted(center(polygon.bbox(), dbu)[::-1] for polygon in region.each())
    y, x = places[0]
    return x, y


def measure_latchup(regions, dbu):
    activ = regions[ACTIV]
    nwell = regions[NWELL]

    # N+ areas and substrate ties
    nplus = (activ & regions[NSD]) + (activ - regions[PSD])
    nplus = nplus.merged() - nwell
    ties = (activ & regions[PSD]) - nwell - regions[NSD]
    ties = ties.overlapping(regions[CONT])

    # The kit's deck flags only an N+ polygon that lies wholly beyond the grown
    # ties, so a long area that starts near a tie passes there. Here the
    # farthest point counts. The deck also grows ties in 0.5 um octagon steps,
    # takes uncontacted ties, and skips Activ under PWell:block (46/21).
    if nplus.is_empty():
        return None, None, "no N+ Activ outside NWell"
    if ties.is_empty():
        return math.inf, first_place(nplus, dbu), "no contacted substrate tie"

    def beyond(radius):
        if radius == 0:
            return nplus - ties
        return nplus - grown(ties, radius)

    # bisection on the radius in database units
    reach = nplus.bbox() + ties.bbox()
    low, high = 0, int(1.01 * math.hypot(reach.width(), reach.height())) + 2
    if beyond(low).is_empty():
        return 0.0, first_place(nplus, dbu), ""
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, first_place(beyond(low), dbu), ""


def run_length(pair):
    wide = pair.second
    length = wide.length()
    ux = (wide.p2.x - wide.p1.x) / length
    uy = (wide.p2.y - wide.p1.y) / length

    def span(edge):
        a = edge.p1.x * ux + edge.p1.y * uy
        b = edge.p2.x * ux + edge.p2.y * uy
        return min(a, b), max(a, b)

    first, second = span(pair.first), span(pair.second)
    return min(first[1], second[1]) - max(first[0], second[0])


def measure_spacing(metal, space, width, run, dbu):
    def to_dbu(value):
        return int(round(value / dbu))

    # wide parts by opening, so width means strictly wider than the value
    half = to_dbu(width) // 2
    wide = (metal.sized(-half, 2).sized(half, 2) & metal).merged()
    if wide.is_empty():
        return None, None

    # The kit's deck checks with shielding, under which the coincident edges of
    # two wide lines hide each other, so it misses two wide lines that face
    # each other. No pair is shielded here.
    pairs = metal.edges().separation_check(
        wide.edges(), to_dbu(SEARCH_FACTOR * space), False, db.Metrics.Projection)

    # The parallel run is the overlap of the two facing edges, which the
    # projection metric already trims to the part within reach.
    found = []
    for pair in pairs.each():
        if run_length(pair) > to_dbu(run):
            bbox = pair.bbox()
            found.append((pair.distance(), bbox.bottom + bbox.top, bbox.left + bbox.right, bbox))
    if not found:
        return None, None
    distance, _, _, bbox = min(found)
    return distance * dbu, center(bbox, dbu)


def report(name, value, place, limit, bound, note=""):
    if value is None:
        passed = True
        text = "none"
    else:
        passed = value <= limit if bound == "max" else value >= limit
        text = "inf" if math.isinf(value) else f"{value:.3f} um"
        if place:
            text += f" at ({place[0]:.3f}, {place[1]:.3f})"
    if note:
        text += f" ({note})"
    verdict = "PASS" if passed else "FAIL"
    print(f"{name} = {text}, {bound} {limit:.3f} um, {verdict}")
    return passed


def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the spacing beside wide lines on a drawn SG13G2 GDS.",
        epilog="Exit status: 0 when every figure meets its limit, 1 when one does not, "
               "2 when the GDS cannot be read or holds nothing to measure.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure when the file has several top cells")
    arguments = parser.parse_args()

    try:
        dbu, regions = load(arguments.gds, arguments.top)
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        print("rules: FAIL (input not measured)")
        return 2

    failures = 0

    # latch-up
    worst, place, note = measure_latchup(regions, dbu)
    failures += not report("LU.b", worst, place, LATCHUP_DISTANCE, "max", note)

    # spacing beside wide lines
    for name, layer, space, width, run in SPACING_RULES:
        value, place = measure_spacing(regions[METALS[layer]], space, width, run, dbu)
        note = f"no wide line with a run over {run:g} um within {SEARCH_FACTOR * space:g} um" if value is None else ""
        failures += not report(name, value, place, space, "min", note)

    if failures:
        print(f"rules: FAIL ({failures} over the limit)")
        return 1
    print("rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
