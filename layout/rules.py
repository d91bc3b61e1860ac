#!/usr/bin/env python3
"""Our own measure of two IHP SG13G2 layout rules: LU.b and the wide-metal spacing rules."""

import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

import gdstk
import numpy as np

from mos import ACTIV, METAL1, METAL2, NWELL, PSD

# drawn layers beyond those we draw, from the kit's layer map
NSD_BLOCK = (7, 21)
IND = (27, 0)
PWELL_BLOCK = (46, 21)
METALS = {"metal1": METAL1, "metal2": METAL2, "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}

LU_B_LIMIT = 20.0

# (rule, wider than, parallel run above, minimum space) in um, the first class of each layer sets its figure
WIDE_RULES = {"metal1": [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]}
for number in range(2, 6):
    WIDE_RULES[f"metal{number}"] = [(f"M{number}.e", 0.39, 1.0, 0.24), (f"M{number}.f", 10.0, 10.0, 0.6)]
WIDE_RULES["topmetal2"] = [("TM2.bR", 5.0, 50.0, 5.0)]

PRECISION = 1e-4
SLIVER = 1e-6
LU_B_STEP = 1e-3
EDGE_CHUNK = 256


class RuleError(Exception):
    pass


def boolean(first, second, operation):
    return gdstk.boolean(first, second, operation, precision=PRECISION)


def load(path):
    """Polygons of the only top cell, flattened, by (layer, datatype), in um."""
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        raise RuleError(f"{path}: cannot read ({error})") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected exactly one")
    by_layer = defaultdict(list)
    for polygon in tops[0].get_polygons():
        by_layer[(polygon.layer, polygon.datatype)].append(polygon)
    if not by_layer:
        raise RuleError(f"{path}: top cell {tops[0].name} holds no shapes")
    return by_layer


# LU.b

def nplus_and_ties(by_layer):
    """N+ Activ in the p-well and the substrate ties, derived as the kit's DRC deck does.

    The deck also cuts a 1 nm rim around DigiSub out of the p-well. That moves no distance
    measurably, so we leave it out.
    """
    activ = by_layer.get(ACTIV, [])
    well = by_layer.get(NWELL, []) + by_layer.get(PWELL_BLOCK, [])
    outside = boolean(activ, well, "not")
    nplus = boolean(outside, by_layer.get(PSD, []) + by_layer.get(NSD_BLOCK, []), "not")
    ties = boolean(outside, by_layer.get(PSD, []), "and")
    return nplus, ties


def point_distances(points, polygons):
    """Euclidean distance of each point to the nearest polygon, zero inside one."""
    starts = np.concatenate([polygon.points for polygon in polygons])
    ends = np.concatenate([np.roll(polygon.points, -1, axis=0) for polygon in polygons])
    along = ends - starts
    length = np.maximum((along ** 2).sum(axis=1), 1e-24)
    found = np.empty(len(points))
    for first in range(0, len(points), EDGE_CHUNK):
        chunk = points[first:first + EDGE_CHUNK, None, :]
        share = np.clip(((chunk - starts) * along).sum(axis=2) / length, 0, 1)
        nearest = starts + share[..., None] * along
        found[first:first + EDGE_CHUNK] = np.sqrt(((chunk - nearest) ** 2).sum(axis=2)).min(axis=1)
    found[np.array(gdstk.inside(points, polygons), dtype=bool)] = 0
    return found


def uncovered(area, ties, reach):
    grown = gdstk.offset(ties, reach, join="round", tolerance=0.01, precision=PRECISION, use_union=True)
    return [polygon for polygon in boolean(area, grown, "not") if polygon.area() > SLIVER]


def farthest(area, ties):
    """Largest distance from any point of the area to the ties, and a point where it occurs.

    A corner of the area is tried first. When the far point lies inside the area instead (between
    two ties), we bisect on the reach at which the grown ties cover the whole area.
    """
    corners = np.concatenate([polygon.points for polygon in area])
    distances = point_distances(corners, ties)
    worst = int(distances.argmax())
    low, place = float(distances[worst]), tuple(corners[worst])
    rest = uncovered(area, ties, low + LU_B_STEP)
    if not rest:
        return low, place

    (left, bottom), (right, top) = gdstk.Cell("span").add(*area, *ties).bounding_box()
    high = math.hypot(right - left, top - bottom)
    while high - low > LU_B_STEP:
        middle = (low + high) / 2
        left_over = uncovered(area, ties, middle)
        if left_over:
            low, rest = middle, left_over
        else:
            high = middle
    (left, bottom), (right, top) = gdstk.Cell("rest").add(*rest).bounding_box()
    return high, ((left + right) / 2, (bottom + top) / 2)


def lu_b_distance(by_layer):
    """(figure, violations) for LU.b. The figure is None without N+ area and inf without a tie."""
    nplus, ties = nplus_and_ties(by_layer)
    if not nplus:
        return None, []
    if not ties:
        return math.inf, [("LU.b", "Activ", nplus[0].points[0], math.inf)]
    figure, _ = farthest(nplus, ties)
    violations = []
    for part in uncovered(nplus, ties, LU_B_LIMIT):
        distance, place = farthest([part], ties)
        if distance > LU_B_LIMIT + LU_B_STEP:
            violations.append(("LU.b", "Activ", place, distance))
    return figure, violations


# wide-metal spacing

def boundary_edges(polygons, layer):
    """Maximal axis-parallel boundary edges as {axis: array of (level, start, end, side)}.

    Axis "h" holds horizontal edges at y = level; side is +1 where the metal lies below or to
    the left of the edge. The cut lines gdstk draws into polygons with holes come in opposed
    pairs, so we add every edge with its sign along its line and keep what does not cancel.
    """
    lines = defaultdict(list)
    for polygon in polygons:
        points = np.round(polygon.points, 4)
        following = np.roll(points, -1, axis=0)
        turning = 1 if (points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1]).sum() > 0 else -1
        for (x0, y0), (x1, y1) in zip(points, following):
            if y0 == y1 and x0 != x1:
                # counter-clockwise, a rightward edge has the metal above it
                lines["h", y0].append((min(x0, x1), max(x0, x1), -turning * np.sign(x1 - x0)))
            elif x0 == x1 and y0 != y1:
                lines["v", x0].append((min(y0, y1), max(y0, y1), turning * np.sign(y1 - y0)))
            elif (x0, y0) != (x1, y1):
                raise RuleError(f"{layer}: edge from ({x0}, {y0}) to ({x1}, {y1}) is not axis-parallel")

    edges = {"h": [], "v": []}
    for (axis, level), spans in lines.items():
        cuts = sorted({value for span in spans for value in span[:2]})
        net = np.zeros(len(cuts))
        for start, end, side in spans:
            net[cuts.index(start):cuts.index(end)] += side
        for index, side in enumerate(net[:-1]):
            if side == 0:
                continue
            if edges[axis] and edges[axis][-1][0] == level and edges[axis][-1][2] == cuts[index] \
                    and edges[axis][-1][3] == side:
                edges[axis][-1][2] = cuts[index + 1]
            else:
                edges[axis].append([level, cuts[index], cuts[index + 1], side])
    return {axis: np.array(found, dtype=float).reshape(-1, 4) for axis, found in edges.items()}


def facing_pairs(wide, metal, least_run):
    """Space, run and place of every metal edge facing a wide edge over more than least_run."""
    found = []
    for axis in "hv":
        outer, inner = wide[axis], metal[axis]
        for first in range(0, len(outer), EDGE_CHUNK):
            block = outer[first:first + EDGE_CHUNK, None, :]
            space = (inner[None, :, 0] - block[..., 0]) * block[..., 3]
            start = np.maximum(block[..., 1], inner[None, :, 1])
            end = np.minimum(block[..., 2], inner[None, :, 2])
            keep = (inner[None, :, 3] == -block[..., 3]) & (space > PRECISION) & (end - start > least_run + PRECISION)
            rows, columns = np.nonzero(keep)
            for row, column in zip(rows, columns):
                level = (block[row, 0, 0] + inner[column, 0]) / 2
                along = (start[row, column] + end[row, column]) / 2
                place = (along, level) if axis == "h" else (level, along)
                found.append((float(space[row, column]), place))
    return found


def wide_spacing(by_layer):
    """{layer: (figure, violations)} for every metal layer the rules cover.

    The figure is the smallest space beside a part wider than the first width of the layer, over
    a run long enough for its rule, and None where there is no such pair.
    """
    results = {}
    for layer, rules in WIDE_RULES.items():
        metal = boolean(by_layer.get(METALS[layer], []), [], "or")
        edges = boundary_edges(metal, layer)
        candidate = boolean(metal, by_layer.get(IND, []), "not") if layer == "topmetal2" else metal
        figure, violations, seen = None, [], set()
        for index, (rule, width, run, space) in enumerate(rules):
            # an opening by just over half the width keeps exactly the parts wider than it
            shrink = width / 2 + 10 * PRECISION
            core = gdstk.offset(candidate, -shrink, join="miter", precision=PRECISION)
            wide = gdstk.offset(core, shrink, join="miter", precision=PRECISION)
            if not wide:
                continue
            pairs = facing_pairs(boundary_edges(wide, layer), edges, run)
            if index == 0 and pairs:
                figure = min(distance for distance, _ in pairs)
            for distance, place in pairs:
                key = (rule, round(distance, 4), round(place[0], 4), round(place[1], 4))
                if distance < space - PRECISION and key not in seen:
                    seen.add(key)
                    violations.append((rule, layer, place, distance))
        results[layer] = (figure, violations)
    return results


def check(path):
    """Figure lines and violation lines of one GDS; raises RuleError if it cannot be judged."""
    by_layer = load(path)
    name = Path(path).stem
    lines, violations = [], []

    figure, found = lu_b_distance(by_layer)
    violations += found
    if figure is None:
        lines.append(f"{name}.lu_b: no N+ area outside a well, nothing to judge")
    else:
        lines.append(f"{name}.lu_b_max_um = {figure:.2f}")

    for layer, (figure, found) in wide_spacing(by_layer).items():
        violations += found
        if figure is None:
            lines.append(f"{name}.{layer}: no wide metal with a neighbour along it")
        else:
            lines.append(f"{name}.{layer}_wide_space_min_um = {figure:.3f}")

    lines.append(f"{name}.violations = {len(violations)}")
    for rule, layer, (x, y), value in violations:
        what = "from the nearest substrate tie" if rule == "LU.b" else "space beside wide metal"
        lines.append(f"{name} violation {rule} {layer} at ({x:.3f}, {y:.3f}): {value:.3f} um {what}")
    return lines, len(violations)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    failed = False
    for path in parser.parse_args().gds:
        try:
            lines, count = check(path)
        except RuleError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(lines))
        failed |= count > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
