#!/usr/bin/env python3
"""Common-centroid check of the capacitor arrays, traced from the drawn plates and their wiring."""

import math
import sys
from collections import Counter, defaultdict, namedtuple

GRID = 6
LAYERS = {"met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
          "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}
FLIPS = {"left-right": lambda c, r: (GRID - 1 - c, r), "top-bottom": lambda c, r: (c, GRID - 1 - r),
         "both": lambda c, r: (GRID - 1 - c, GRID - 1 - r)}

Unit = namedtuple("Unit", "x y bottom top")


class CentroidError(Exception):
    pass


def read_units(path):
    """Every capm unit of the most common size, at its centre in um, with the nets of both plates."""
    try:
        import klayout.db as db
    except ImportError as error:
        raise CentroidError("klayout.db cannot be imported, install the klayout package (%s)" % error)
    layout = db.Layout()
    try:
        layout.read(path)
        top = layout.top_cell().flatten(-1, True)
    except (RuntimeError, AttributeError) as error:
        raise CentroidError("%s cannot be read (run make layout): %s" % (path, error))

    # connectivity from met1 up to the capm top plate
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}
    # A via3 over capm lands on the MIM top plate, never on the met3 under it.
    layers["via3_capm"], layers["via3_met3"] = layers["via3"] & layers["capm"], layers["via3"] - layers["capm"]
    chain = ["met1", "via1", "met2", "via2", "met3", "via3_met3", "met4", "via3_capm", "capm"]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower])
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["capm"])
    l2n.extract_netlist()

    # units and their plate nets
    capm = list(db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["capm"]))).merged().each())
    sizes = Counter((polygon.bbox().width(), polygon.bbox().height()) for polygon in capm)
    units = []
    for box in (polygon.bbox() for polygon in capm if polygon.is_box()):
        if (box.width(), box.height()) == sizes.most_common(1)[0][0]:
            bottom, plate = (l2n.probe_net(layers[name], box.center()) for name in ("met3", "capm"))
            centre = box.center().to_dtype(layout.dbu)
            if bottom is None:
                raise CentroidError("capm at %s um has no met3 bottom plate" % centre)
            units.append(Unit(centre.x, centre.y, bottom.cluster_id, plate.cluster_id))
    return units


def clusters(units):
    """Groups of units, each within twice the closest unit spacing of another in its group."""
    reach = 2 * min((math.dist(a[:2], b[:2]) for a in units for b in units if a is not b), default=0)
    groups = []
    for unit in units:
        joined = [group for group in groups if any(math.dist(unit[:2], other[:2]) <= reach for other in group)]
        groups = [group for group in groups if group not in joined] + [[unit] + sum(joined, [])]
    return groups


def axis(values):
    lines = sorted({round(value, 3) for value in values})
    pitch = (lines[-1] - lines[0]) / (GRID - 1)
    if len(lines) != GRID or any(abs(line - lines[0] - k * pitch) > 0.01 for k, line in enumerate(lines)):
        raise CentroidError("array near %.1f um is not on an even %d x %d grid" % (lines[0], GRID, GRID))
    return lines[0], pitch


def measure(units):
    (x0, pitch_x), (y0, pitch_y) = axis([u.x for u in units]), axis([u.y for u in units])
    middle = (GRID - 1) / 2
    cells = {(round((u.x - x0) / pitch_x), round((u.y - y0) / pitch_y)): u for u in units}

    # dummy ring
    ring = {(c, r) for c in range(GRID) for r in range(GRID) if {c, r} & {0, GRID - 1}}
    dummies = {cell: u.top for cell, u in cells.items() if u.bottom == u.top}
    problems = ["ring cell %s is empty" % (cell,) for cell in sorted(ring - set(cells))]
    problems += ["ring cell %s is not a dummy" % (cell,) for cell in sorted(ring & set(cells) - set(dummies))]
    if len(set(dummies.values())) > 1:
        problems.append("dummies tie to %d nets" % len(set(dummies.values())))

    # capacitors and centroids
    members = defaultdict(list)
    for cell, unit in sorted(cells.items()):
        if unit.bottom != unit.top:
            members[(unit.bottom, unit.top)].append(cell)
    if sorted(map(len, members.values())) != [4] * 4:
        problems.append("capacitors of %s units, expected 4 of 4" % sorted(map(len, members.values())))
    capacitors = []
    for group in sorted(members.values()):
        dx, dy = (sum(cell[k] for cell in group) / len(group) - middle for k in (0, 1))
        capacitors.append((group, dx, dy))
        if math.hypot(dx, dy) > 1:
            problems.append("capacitor %s centroid is %.2f steps off centre" % (group, math.hypot(dx, dy)))
    return {"centre": (x0 + middle * pitch_x, y0 + middle * pitch_y), "pitch": (pitch_x, pitch_y), "mirrors": [],
            "capacitors": capacitors, "pattern": {frozenset(group) for group in members.values()}, "problems": problems}


def check(units):
    arrays = sorted((measure(group) for group in clusters(units) if len(group) > GRID), key=lambda a: a["centre"])
    if not arrays:
        raise CentroidError("no capacitor array found")
    problems = ["array %d: %s" % (index, text) for index, array in enumerate(arrays) for text in array["problems"]]
    for index, array in enumerate(arrays[1:], 1):
        for name, flip in FLIPS.items():
            if {frozenset(flip(*cell) for cell in group) for group in arrays[0]["pattern"]} == array["pattern"]:
                array["mirrors"].append(name)
        problems += [] if array["mirrors"] else ["array %d is not a mirror image of array 0" % index]
    return arrays, problems


def report(arrays):
    lines = []
    for index, array in enumerate(arrays):
        lines.append("array %d at (%.2f, %.2f) um, pitch %.2f x %.2f um, mirror of array 0: %s" % (
            (index,) + array["centre"] + array["pitch"] + (", ".join(array["mirrors"]) or "-",)))
        lines += ["  cells %s  centroid offset x %+.2f y %+.2f steps" % (" ".join("%d,%d" % c for c in group), dx, dy)
                  for group, dx, dy in array["capacitors"]]
    return "\n".join(lines)


if __name__ == "__main__":
    arrays, problems = check(read_units((sys.argv[1:] or ["build/gds/core.gds"])[0]))
    print("\n".join([report(arrays)] + (problems or ["common centroid and dummy ring correct"])))
    sys.exit(1 if problems else 0)
