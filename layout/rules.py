import argparse
import math
import os
import sys

import klayout.db as db

# Layers as the layer definitions of the kit's KLayout DRC deck and its KLayout layer table give them
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0
DISK_POINTS = 256

# Rule, layer, width above, run above and least space in um,
# as the default values of the kit's KLayout DRC deck give them.
# The kit runs TM2.bR only as a recommended rule and leaves inductor areas out of its wide lines.
# The specification makes it a rule on all of TopMetal2, so it is always checked here, inductors included.
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read ({error})")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disk(radius):
    # Truncate the points towards the centre so that the polygon lies inside the circle.
    # A point then passes only when it is within reach, to 2 nm at 20 um.
    return db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                 int(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
        for k in range(DISK_POINTS)
    ])


def out_of_reach(nplus, ties, radius):
    # Chamfered sizing stays within the radius at each corner, and a disk on each corner fills the rest.
    # Region.minkowski_sum gives the same and is far slower on a tie with a hole, such as a guard ring.
    circle = disk(radius)
    corners = [circle.moved(edge.p1.x, edge.p1.y) for tie in ties.each() for edge in tie.each_edge()]
    return nplus - ties.sized(radius, 0) - db.Region(corners)


def worst_distance(nplus, ties, low, high):
    """The least reach in dbu, between low and high, that covers all of the N+."""
    while high - low > 1:
        # Only the N+ beyond the last failed reach and the ties near it decide the larger reaches.
        ties = ties.interacting(nplus.sized(high))
        middle = (low + high) // 2
        beyond = out_of_reach(nplus, ties, middle)
        if beyond.is_empty():
            high = middle
        else:
            low, nplus = middle, beyond
    return high


def latchup(layout, top):
    """LU.b: every part of an N+ area outside a well lies within 20 um of a substrate tie."""
    activ = flat(layout, top, ACTIV)
    if activ.is_empty():
        raise LayoutError(f"{top.name}: no Activ {ACTIV[0]}/{ACTIV[1]}, so LU.b cannot be judged")
    psd = flat(layout, top, PSD)
    wells = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)

    # N+ and ties as the kit's deck derives them for its latch-up rules (nactiv, ptap), where nBuLay is no well.
    # The deck also cuts a 1 nm rim along DigiSub out of the p-well, which changes no distance and is left out.
    nplus = activ - psd - flat(layout, top, NSD_BLOCK) - wells
    ties = (activ & psd) - wells
    if nplus.is_empty():
        return [], 0.0

    # Every part of the N+ counts, where the kit's deck passes a whole shape that touches the reach.
    reach = round(TIE_REACH / layout.dbu)
    uncovered = out_of_reach(nplus, ties, reach).merged()
    if ties.is_empty():
        return list(uncovered.each()), math.inf
    if uncovered.is_empty():
        worst = worst_distance(nplus, ties, 0, reach)
    else:
        bounds = (nplus + ties).bbox()
        worst = worst_distance(uncovered, ties, reach, reach + round(math.hypot(bounds.width(), bounds.height())))
    return list(uncovered.each()), worst * layout.dbu


def direction(pair):
    edge = pair.first
    return round(math.degrees(math.atan2(edge.dy(), edge.dx()))) % 180


def stretches(pairs, run):
    """The narrow stretches longer than the run, each with its least space."""
    # Join the pieces of one stretch across jogs in either line.
    # The kit's deck measures the run of each pair of edges alone, so a jog splits a run there;
    # the specification's parallel run is that of the two lines.
    pieces = {}
    for pair in pairs.each():
        pieces.setdefault(direction(pair), []).append(pair)
    for angle, group in pieces.items():
        along = (math.cos(math.radians(angle)), math.sin(math.radians(angle)))
        joined = db.Region([pair.normalized().polygon(0) for pair in group]).merged()
        for stretch in joined.each():
            positions = [point.x * along[0] + point.y * along[1] for point in stretch.each_point_hull()]
            length = max(positions) - min(positions)
            if length > run:
                inside = [pair for pair in group if stretch.inside(pair.bbox().center())]
                yield stretch, length, min(pair.distance() for pair in inside)


def wide_spacing(layout, top):
    """The space beside a wide line over a parallel run, for each rule of WIDE_RULES."""
    metals = {name: flat(layout, top, layer) for name, layer in METALS.items()}
    if all(metal.is_empty() for metal in metals.values()):
        raise LayoutError(f"{top.name}: no metal on {', '.join(METALS)}, so wide-line spacing cannot be judged")
    violations = []
    for rule, name, width, run, space in WIDE_RULES:
        metal = metals[name]
        half = round(width / 2 / layout.dbu)
        # Opening by half the width keeps the parts of lines wider than the width.
        wide = metal.sized(-half).sized(half)
        # Check edges, not polygons: the kit's deck checks the metal against its wide parts as polygons,
        # which finds no space between two parts of one polygon, such as the slot of a U.
        sides = metal.edges() & wide.edges()
        pairs = sides.separation_check(metal.edges(), round(space / layout.dbu), False, db.Metrics.Projection)
        for stretch, length, distance in stretches(pairs, round(run / layout.dbu)):
            violations.append((rule, stretch.bbox().center(), distance * layout.dbu, length * layout.dbu))
    return violations


def place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def count(number):
    return f"{number} violation" + ("" if number == 1 else "s")


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a layout.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, if the layout has more than one")
    arguments = parser.parse_args()
    try:
        layout, top = load(arguments.gds, arguments.top)
        uncovered, worst = latchup(layout, top)
        narrow = wide_spacing(layout, top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu

    places = ", ".join(place(piece.bbox().center(), dbu) for piece in uncovered)
    print(f"LU.b, N+ within {TIE_REACH:g} um of a substrate tie: {count(len(uncovered))}"
          + (f" at {places}" if places else ""))
    places = ", ".join(f"{rule} {space:.3f} um over {length:.3f} um at {place(centre, dbu)}"
                       for rule, centre, space, length in narrow)
    print(f"Wide-line spacing: {count(len(narrow))}" + (f", {places}" if places else ""))
    print(f"lu_b_violations = {len(uncovered)}")
    print(f"lu_b_worst_um = {worst:.3f}")
    print(f"wide_space_violations = {len(narrow)}")
    return 1 if uncovered or narrow else 0


if __name__ == "__main__":
    sys.exit(main())
