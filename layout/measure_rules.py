"""Latch-up tie distance and wide-metal spacing"""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

# layer, GDS layer, wider than, run above, least space (um)
WIDE_RULES = [
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

TIE_LIMIT = 20.0
STEP = 0.01
CIRCLE_POINTS = 128


def fail(message):
    print(f"measure_rules: {message}", file=sys.stderr)
    sys.exit(1)


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")
    if not layout.top_cells():
        fail(f"{path} has no top cell")
    tops = [top for top in layout.top_cells() if not top.bbox().empty()]
    if not tops:
        fail(f"{path} is empty, with no shapes under its top cells")
    return layout, tops


def flat(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def farthest_from_ties(layout, top):
    """Return the greatest distance (um) from outside N+ to a tie and where it is, or None without N+

    The ties are grown by a circle and the radius is bisected until every N+ point is covered.
    The circle's corners lie on the radius, which keeps the figure at or above the true distance.
    """
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nwell = flat(layout, top, NWELL)
    nplus = activ - psd - nwell
    if nplus.is_empty():
        return None
    ties = ((activ & psd) - nwell).interacting(flat(layout, top, CONT))
    if ties.is_empty():
        fail(f"{top.name} has N+ active outside NWell but no substrate tie")

    # bracket the answer by the joint extent
    extent = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(extent.width(), extent.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 1
    step = max(1, round(STEP / layout.dbu))

    # bisect on the growth radius
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(circle(middle))).is_empty():
            high = middle
        else:
            low = middle

    spot = (nplus - ties.minkowski_sum(circle(low))).bbox().center()
    return high * layout.dbu, spot.to_dtype(layout.dbu)


def wide_violations(layout, metal, wider, run, space):
    """Return the edge pairs that break one wide-metal rule"""
    def to_dbu(value):
        return round(value / layout.dbu)

    # open the metal to keep the wide parts only
    half = to_dbu(wider / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # keep pairs with one side on a wide part for the whole run
    pairs = metal.space_check(to_dbu(space), metrics=db.Metrics.Projection, min_projection=to_dbu(run) + 1)
    found = []
    for pair in pairs.interacting(wide).each():
        for edge in (pair.first, pair.second):
            if (db.Edges([edge]) & wide).length() > to_dbu(run):
                found.append(pair)
                break
    return found


def main(paths):
    if not paths:
        fail("usage: measure_rules.py GDS [GDS ...]")

    # read every file before any figure
    designs = []
    for path in paths:
        print(f"reading {path}", flush=True)
        layout, tops = load(path)
        designs.append((path, layout, tops))

    distance = None
    violations = 0
    for path, layout, tops in designs:
        print(f"measuring {path}", flush=True)
        for top in tops:

            # measure the tie distance
            print(f"{top.name}: LU.b, ties grown by a circle, radius bisected to {STEP:g} um", flush=True)
            result = farthest_from_ties(layout, top)
            if result is None:
                print(f"{top.name}: no N+ active outside NWell")
            else:
                reach, spot = result
                print(f"{top.name}: farthest N+ point {reach:.2f} um from a tie (limit {TIE_LIMIT:g} um)"
                      f" at {spot.x:.3f},{spot.y:.3f}")
                distance = reach if distance is None else max(distance, reach)

            # check the wide-metal spacing, the strictest rule first
            for layer in dict.fromkeys(rule[0] for rule in WIDE_RULES):
                print(f"{top.name}: {layer} wide spacing", flush=True)
                flagged = []
                for name, spec, wider, run, space in WIDE_RULES:
                    if name != layer:
                        continue
                    metal = flat(layout, top, spec)
                    for pair in wide_violations(layout, metal, wider, run, space):

                        # count a pair once when it breaks both rules
                        marker = pair.bbox()
                        if any(marker.overlaps(seen) for seen in flagged):
                            continue
                        flagged.append(marker)
                        box = marker.to_dtype(layout.dbu)
                        print(f"violation {top.name} {layer}: space {pair.distance() * layout.dbu:.3f} um"
                              f" < {space:g} um beside a line wider than {wider:g} um over {run:g} um"
                              f" at {box.left:.3f},{box.bottom:.3f} to {box.right:.3f},{box.top:.3f}")
                violations += len(flagged)

    print(f"lub_distance_um = {0.0 if distance is None else distance:.2f}")
    print(f"wide_spacing_violations = {violations}")


if __name__ == "__main__":
    main(sys.argv[1:])
