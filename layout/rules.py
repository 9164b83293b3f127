"""Two of the kit's layout rules measured on a drawn GDS, printed as figures.

    python3 layout/rules.py build/layout/int1.gds [--cell int1] [--metals metal1,...,topmetal2]

- LU.b: the largest distance from any part of an N+ active area outside an
  n-well (Activ not under pSD, outside NWell) to the nearest substrate tie
  (P+ active outside NWell: Activ under pSD); limit 20 um. N+ is sampled
  every STEP um and at its corners, and the distance to the ties' edges is
  exact, so the figure is low by at most STEP/sqrt(2).
- Wide-metal spacing: per metal, the least space beside a wide line over a
  parallel run above the rule's run, measured as the kit's deck states the
  rule (wide parts are what survives shrinking by half the width and growing
  back; the space is the separation from any other metal edge, with the
  projection of one edge on the other above the run), but unshielded, so
  that the space between two wide lines counts too: Metal1 lines wider than
  0.3 um 0.22 um, Metal2 to Metal5 wider than 0.39 um 0.24 um, each over a run
  above 1 um; 0.6 um where width and run pass 10 um; TopMetal2 5 um beside
  lines wider than 5 um over a run above 50 um.

Prints one line a figure, 'NAME = VALUE um (limit ...) ok|OVER'. Exit 0 when
every figure is within its limit, 1 when one is not, 2 when the measurement
can't be made (an unreadable file, no such cell, a layer with no shapes).
The kit's DRC deck, run by signoff, stays the judge.
"""

import argparse
import math
import os
import sys

import klayout.db as db
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
TOPMETAL2 = kit.TOPMETAL2

STEP = 0.1       # LU.b sampling pitch (um)
LU_B = 20.0
# name: (layer, [(width above, run above, limit, search)])
METAL_RULES = {
    "metal1": (kit.METAL1, [(0.3, 1.0, 0.22, 2.0), (10.0, 10.0, 0.6, 5.0)]),
    "metal2": (kit.METAL2, [(0.39, 1.0, 0.24, 2.0), (10.0, 10.0, 0.6, 5.0)]),
    "metal3": (kit.METAL3, [(0.39, 1.0, 0.24, 2.0), (10.0, 10.0, 0.6, 5.0)]),
    "metal4": (kit.METAL4, [(0.39, 1.0, 0.24, 2.0), (10.0, 10.0, 0.6, 5.0)]),
    "metal5": (kit.METAL5, [(0.39, 1.0, 0.24, 2.0), (10.0, 10.0, 0.6, 5.0)]),
    "topmetal2": (TOPMETAL2, [(5.0, 50.0, 5.0, 20.0)]),
}


class CannotMeasure(Exception):
    pass


def load(path, cell=None):
    """The layout and its top cell (or the named one)."""
    if not os.path.isfile(path):
        raise CannotMeasure(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise CannotMeasure(f"{path} is not a readable layout: {str(err).splitlines()[0]}")
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise CannotMeasure(f"{path} has no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CannotMeasure(f"{path} has {len(tops)} top cells; name one with --cell")
        top = tops[0]
    return layout, top


def region(layout, top, layer, need=True):
    """The merged shapes of a layer, flattened, in dbu; CannotMeasure if it has none and need is set."""
    index = layout.find_layer(*layer)
    found = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    if need and found.is_empty():
        raise CannotMeasure(f"layer {layer[0]}/{layer[1]} has no shapes in {top.name}")
    return found.merged()


def farthest(points, ties):
    """The largest of the points' distances to the nearest tie edge: (distance, point)."""
    edges = np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in ties.edges()], dtype=float)
    best, where = -1.0, None
    ax, ay, bx, by = edges.T
    dx, dy = bx - ax, by - ay
    length2 = np.maximum(dx * dx + dy * dy, 1e-12)
    for chunk in np.array_split(points, max(1, len(points) // 2000)):
        px, py = chunk[:, :1], chunk[:, 1:]
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
        d = np.hypot(px - (ax + t * dx), py - (ay + t * dy)).min(axis=1)
        k = int(np.argmax(d))
        if d[k] > best:
            best, where = float(d[k]), tuple(chunk[k])
    return best, where


def lu_b(layout, top, step=STEP):
    """(largest distance um, (x, y) um) from N+ active outside NWell to a substrate tie, or None
    when there is no such N+."""
    activ = region(layout, top, kit.ACTIV)
    psd = region(layout, top, kit.PSD, need=False)
    nwell = region(layout, top, kit.NWELL, need=False)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise CannotMeasure(f"{top.name} has N+ active outside an n-well and no substrate tie")
    dbu = layout.dbu
    pitch = max(1, int(round(step / dbu)))
    points = []
    for poly in nplus.decompose_trapezoids_to_region().each():
        points.extend((p.x, p.y) for p in poly.each_point_hull())
        box = poly.bbox()
        xs = np.append(np.arange(box.left, box.right, pitch), box.right)
        ys = np.append(np.arange(box.bottom, box.top, pitch), box.top)
        grid = np.array(np.meshgrid(xs, ys)).reshape(2, -1).T
        if not poly.is_box():   # a sloped piece: only its points inside
            grid = np.array([g for g in grid if poly.inside(db.Point(int(g[0]), int(g[1])))]).reshape(-1, 2)
        points.extend(map(tuple, grid))
    d, (x, y) = farthest(np.array(points, dtype=float), ties)
    return d * dbu, (x * dbu, y * dbu)


def wide_space(layout, top, layer, width, run, search):
    """The least space (um) beside a part wider than width with a parallel run above run, found
    within search um; (None, 0) when nothing is that near, (None, -1) when no part is that wide."""
    metal = region(layout, top, layer)
    dbu = layout.dbu
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, -1
    # unshielded, so that the space between two wide lines counts too (a pair measured through a
    # third shape is only ever wider than the pairs beside it)
    pairs = metal.separation_check(wide, int(round(search / dbu)), False, db.Region.Euclidian, None,
                                   int(round(run / dbu)) + 1, None, False)
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        return None, 0
    return min(distances) * dbu, len(distances)


def measure(path, cell=None, metals=tuple(METAL_RULES)):
    """[(name, value or None, limit, words)] for the file; CannotMeasure when it can't be done."""
    layout, top = load(path, cell)
    rows = []
    found = lu_b(layout, top)
    if found is None:
        rows.append(("lu_b_um", None, LU_B, "no N+ active outside an n-well"))
    else:
        d, (x, y) = found
        rows.append(("lu_b_um", d, LU_B, f"farthest N+ at ({x:.2f}, {y:.2f}); sampled every {STEP} um"))
    for name in metals:
        if name not in METAL_RULES:
            raise CannotMeasure(f"no rule for {name}; known: {', '.join(METAL_RULES)}")
        layer, rules = METAL_RULES[name]
        for width, run, limit, search in rules:
            tag = f"{name}_space_w{width:g}_um"
            value, count = wide_space(layout, top, layer, width, run, search)
            if count == -1:
                rows.append((tag, None, limit, f"no line wider than {width:g} um"))
            elif value is None:
                rows.append((tag, None, limit, f"nothing within {search:g} um of a line wider than {width:g} um over a run above {run:g} um"))
            else:
                rows.append((tag, value, limit, f"beside lines wider than {width:g} um, run above {run:g} um"))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--metals", default=",".join(METAL_RULES), help="comma-separated: " + ",".join(METAL_RULES))
    args = parser.parse_args(argv)
    try:
        rows = measure(args.gds, args.cell, [m for m in args.metals.split(",") if m])
    except CannotMeasure as err:
        print(f"rules: can't measure: {err}", file=sys.stderr)
        return 2
    over = False
    for name, value, limit, words in rows:
        if value is None:
            print(f"{name}: none ({words})")
            continue
        bad = value > limit if name.startswith("lu_b") else value < limit - 1e-9
        over |= bad
        sense = "at most" if name.startswith("lu_b") else "at least"
        print(f"{name} = {value:.3f} um ({sense} {limit:g}; {words}) {'OVER' if bad else 'ok'}")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
