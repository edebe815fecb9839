#!/usr/bin/env python3
# $PYTHON_EXE layout/kit_rules.py GDS [TOPCELL]: figures on stdout, the first violations on stderr
import math
import os
import sys

import klayout.db as db

# drawing layers as the kit's deck reads them
LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "nsd_block": (7, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "metal4": (50, 0),
    "digisub": (60, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

LATCHUP_REACH = 20.0

# rule, layer, a line wider than this (um), over a run above this (um), needs this space (um)
WIDE_RULES = [
    ("M1.e", "metal1", 0.3, 1.0, 0.22),
    ("M1.f", "metal1", 10.0, 10.0, 0.6),
] + [
    rule
    for level in range(2, 6)
    for rule in (
        (f"M{level}.e", f"metal{level}", 0.39, 1.0, 0.24),
        (f"M{level}.f", f"metal{level}", 10.0, 10.0, 0.6),
    )
] + [
    ("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
]

# the rules whose wide lines are counted as examined; the .f lines are a subset of these
COUNTED_RULES = {"M1.e", "M2.e", "M3.e", "M4.e", "M5.e", "TM2.bR"}

# regular polygons standing in for a circle, from a rough one that brackets a reach to the fine
# one that measures it
CIRCLE_SIDES = (16, 64, 256)

REPORT_LIMIT = 20


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            raise LayoutError(f"no cell {top_name} in {path}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"no cells in {path}")
        if len(tops) > 1:
            names = " ".join(sorted(cell.name for cell in tops))
            raise LayoutError(f"{path} has several top cells ({names}), name one")
        top = tops[0]

    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius, sides):
    # vertices are truncated toward the centre, so the polygon lies inside the true circle and a
    # point that it leaves out may be nearer than the radius by about 2 nm at 20 um and 256 sides
    points = []
    for step in range(sides):
        angle = 2 * math.pi * step / sides
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(nplus, ties, radius, sides=CIRCLE_SIDES[-1]):
    rough = nplus - ties.minkowski_sum(circle(radius, CIRCLE_SIDES[0]))
    if rough.is_empty() or sides == CIRCLE_SIDES[0]:
        return rough

    # a finer circle is slow, so it is grown only from ties that can reach what the rough one left
    near = ties.interacting(rough.extents(radius + 2))
    return rough - near.minkowski_sum(circle(radius, sides))


def farthest(nplus, ties, high):
    low = 0
    for sides in CIRCLE_SIDES:
        while high - low > 1:
            middle = (low + high) // 2
            if beyond(nplus, ties, middle, sides).is_empty():
                high = middle
            else:
                low = middle
        low = max(0, int(low * math.cos(math.pi / sides)) - 2)
    return high


def latchup(layout, top):
    dbu = layout.dbu
    names = ("activ", "psd", "nsd_block", "cont", "nwell", "pwell_block", "digisub")
    layer = {name: region(layout, top, name) for name in names}

    # wells and diffusions, derived as in the kit's deck
    chip = db.Region(top.bbox())
    digisub_gap = layer["digisub"] - layer["digisub"].sized(-1)
    pwell = chip - layer["pwell_block"] - layer["nwell"] - digisub_gap
    nactiv = layer["activ"] - (layer["psd"] + layer["nsd_block"])
    nplus = (nactiv & pwell).merged()
    ptap = layer["activ"] & layer["psd"] & pwell
    ties = ptap.interacting(layer["cont"]).merged()

    reach = int(round(LATCHUP_REACH / dbu))
    far = beyond(nplus, ties, reach)
    offenders = nplus.interacting(far)
    figures = {
        "lub_nplus_areas": nplus.count(),
        "lub_ties": ties.count(),
        "lub_violations": offenders.count(),
    }
    for polygon in list(offenders.each())[:REPORT_LIMIT]:
        box = polygon.bbox().to_dtype(dbu)
        print(f"LU.b: N+ area at {box} reaches beyond {LATCHUP_REACH} um of a tie", file=sys.stderr)

    if nplus.count() and ties.count():
        span = (nplus + ties).bbox()
        high = int(math.hypot(span.width(), span.height())) + 2
        figures["lub_farthest_um"] = f"{farthest(nplus, ties, high) * dbu:.3f}"
    return figures


def projection(edge, onto):
    direction = onto.d()
    length = math.hypot(direction.x, direction.y)
    ends = [((point - onto.p1).x * direction.x + (point - onto.p1).y * direction.y) / length
            for point in (edge.p1, edge.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def wide_run(pair, wide_edges, run):
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (db.Edges([edge]) & wide_edges).each():
            if projection(part, other) > run:
                return True
    return False


def wide_spacing(layout, top):
    dbu = layout.dbu
    lines = 0
    violations = set()
    for rule, name, width, run, space in WIDE_RULES:
        metal = region(layout, top, name)
        half = int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half) & metal
        if rule in COUNTED_RULES:
            lines += wide.count()
        if wide.is_empty():
            continue

        # every space of the layer, notches included, then only the run that faces the wide part
        # of an edge counts, because one outline edge can run on from a wide line into a narrow one
        run_dbu = int(round(run / dbu))
        wide_edges = wide.edges() & metal.edges()
        pairs = metal.space_check(
            int(round(space / dbu)), False, db.Metrics.Projection, None, run_dbu + 1, None
        )
        for pair in pairs.each():
            if not wide_run(pair, wide_edges, run_dbu):
                continue
            key = (name,) + tuple(sorted((str(pair.first), str(pair.second))))
            if key in violations:
                continue
            violations.add(key)
            if len(violations) <= REPORT_LIMIT:
                where = pair.bbox().to_dtype(dbu)
                print(f"{rule}: {pair.distance() * dbu:.3f} um beside a line wider than {width} um at {where}",
                      file=sys.stderr)
    return {"wide_lines": lines, "wide_violations": len(violations)}


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: kit_rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else None
    try:
        layout, top = load(path, top_name)
    except LayoutError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1

    figures = latchup(layout, top)
    figures.update(wide_spacing(layout, top))
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
