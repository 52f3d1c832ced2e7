#!/usr/bin/env python3
# ============================================================================
# rules.py                  latch-up tie distance and wide-line spacing
# ============================================================================

# Usage: python3 layout/rules.py GDS [GDS ...]
#        python3 layout/rules.py --netlist CELLS.spice --folder build/layout
# The second form measures FOLDER/CELL.gds for every .subckt of the netlist,
# so that sign-off judges the cells that it extracted.

import pathlib
import re
import sys

import klayout.db as db
import numpy as np

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_DISTANCE_UM = 20.0   # LU.b
SAMPLE_UM = 0.1          # grid over N+ areas; the distance is 1-Lipschitz

# name, layer, wide above (um), run above (um), least space (um)
SPACING = (
    ("m1_wide",  [(8, 0)],                                  0.30, 1.0, 0.22),
    ("mx_wide",  [(10, 0), (30, 0), (50, 0), (67, 0)],      0.39, 1.0, 0.24),
    ("m1_10um",  [(8, 0)],                                  10.0, 10.0, 0.60),
    ("mx_10um",  [(10, 0), (30, 0), (50, 0), (67, 0)],      10.0, 10.0, 0.60),
    ("tm2_wide", [(134, 0)],                                5.0, 50.0, 5.00),
)

# Spaces are searched up to this multiple of the rule, and a rule with no
# wide line that close prints the search distance itself.
SEARCH = 4.0


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable layout: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, layers):
    result = db.Region()
    for number, datatype in layers:
        index = layout.find_layer(number, datatype)
        if index is not None:
            result.insert(db.Region(cell.begin_shapes_rec(index)))
    return result.merged()


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def tie_distance(layout, cell):
    # N+ outside a well against substrate ties, both in um
    activ = region(layout, cell, [ACTIV])
    psd = region(layout, cell, [PSD])
    well = region(layout, cell, [NWELL])
    nplus = activ - psd - well
    ties = (activ & psd) - well
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        raise RuleError(f"{cell.name} has N+ area outside a well and no substrate tie")

    scale = layout.dbu
    boxes = np.array([[box.left, box.bottom, box.right, box.top]
                      for polygon in ties.each()
                      for box in _boxes(polygon)], dtype=float) * scale

    worst, violations = 0.0, 0
    for polygon in nplus.each():
        points = _samples(polygon, scale)
        distance = _distance(points, boxes).max()
        worst = max(worst, float(distance))
        violations += int(distance > TIE_DISTANCE_UM)
    return worst, violations


def _boxes(polygon):
    return [trapezoid.bbox() for trapezoid in polygon.decompose_trapezoids(db.Polygon.TD_simple)
            if trapezoid.is_box()] or [polygon.bbox()]


def _samples(polygon, scale):
    # grid inside the polygon plus its corners
    box = polygon.bbox()
    step = SAMPLE_UM / scale
    xs = np.arange(box.left, box.right + step, step)
    ys = np.arange(box.bottom, box.top + step, step)
    grid = [(x, y) for x in np.minimum(xs, box.right) for y in np.minimum(ys, box.top)
            if polygon.inside(db.Point(int(x), int(y)))]
    corners = [(point.x, point.y) for point in polygon.each_point_hull()]
    return np.array(grid + corners, dtype=float) * scale


def _distance(points, boxes):
    x, y = points[:, :1], points[:, 1:]
    dx = np.maximum(np.maximum(boxes[:, 0] - x, x - boxes[:, 2]), 0)
    dy = np.maximum(np.maximum(boxes[:, 1] - y, y - boxes[:, 3]), 0)
    return np.hypot(dx, dy).min(axis=1)


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def wide_spacing(metal, wide_um, run_um, space_um, dbu):
    """Least space beside a line wider than wide_um over a run above run_um, and the count below space_um."""
    if metal.is_empty():
        return SEARCH * space_um, 0

    # parts of the metal wider than the limit
    half = int(round(wide_um / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return SEARCH * space_um, 0

    reach = int(round(SEARCH * space_um / dbu))
    run = int(round(run_um / dbu))
    pairs = metal.space_check(reach, False, db.Metrics.Euclidian, 89.9, run + 1, None)

    least, violations = SEARCH * space_um, 0
    for pair in pairs.each():
        if not (_on(pair.first, wide, dbu) or _on(pair.second, wide, dbu)):
            continue
        space = pair.distance() * dbu
        least = min(least, space)
        violations += int(space < space_um - 1e-9)
    return least, violations


def _on(edge, wide, dbu):
    # The metal lies to the right of a hull edge, so step a little that way.
    length = edge.length()
    if length == 0:
        return False
    nudge = max(1, int(round(0.005 / dbu)))
    middle_x = (edge.p1.x + edge.p2.x) / 2
    middle_y = (edge.p1.y + edge.p2.y) / 2
    normal_x = (edge.p2.y - edge.p1.y) / length
    normal_y = -(edge.p2.x - edge.p1.x) / length
    for side in (1, -1):
        point = db.Point(int(round(middle_x + side * nudge * normal_x)), int(round(middle_y + side * nudge * normal_y)))
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if not (probe & wide).is_empty():
            return True
    return False


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def measure(path):
    layout, cell = load(path)
    figures = {}
    figures["lub_um"], figures["lub_violations"] = tie_distance(layout, cell)
    for name, layers, wide_um, run_um, space_um in SPACING:
        # each layer alone, since the rule spaces shapes on one layer
        least, count = SEARCH * space_um, 0
        for layer in layers:
            metal = region(layout, cell, [layer])
            space, violations = wide_spacing(metal, wide_um, run_um, space_um, layout.dbu)
            least, count = min(least, space), count + violations
        figures[f"{name}_space_um"], figures[f"{name}_violations"] = least, count
    return cell.name, figures


def combine(results):
    # worst over cells: largest distance and counts, least space
    worst = {}
    for _, figures in results:
        for name, value in figures.items():
            if name not in worst:
                worst[name] = value
            elif name.endswith("_space_um"):
                worst[name] = min(worst[name], value)
            elif name.endswith("_violations"):
                worst[name] += value
            else:
                worst[name] = max(worst[name], value)
    return worst


def layouts(arguments):
    if arguments[:1] != ["--netlist"]:
        return arguments
    if len(arguments) != 4 or arguments[2] != "--folder":
        raise RuleError("usage: rules.py --netlist CELLS.spice --folder FOLDER")
    netlist = pathlib.Path(arguments[1])
    if not netlist.is_file():
        raise RuleError(f"{netlist} not found")
    names = re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)
    if not names:
        raise RuleError(f"{netlist} holds no .subckt")
    return [str(pathlib.Path(arguments[3]) / f"{name}.gds") for name in names]


def main(arguments):
    if not arguments:
        raise RuleError("no layout given")
    results = [measure(path) for path in layouts(arguments)]
    lines = [f"{name} = {value:.6g}" for name, value in combine(results).items()]
    for cell, figures in results:
        lines += [f"{cell}_{name} = {value:.6g}" for name, value in figures.items()]
    return lines


if __name__ == "__main__":
    try:
        print("\n".join(main(sys.argv[1:])))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(1)
