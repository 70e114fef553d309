"""Latch-up tie distance (LU.b) and wide-metal spacing of a flattened IHP SG13G2 layout."""

import argparse
import math
import pathlib
import sys
from collections import defaultdict
from dataclasses import dataclass

import gdstk
import numpy as np

from kusxo import cli

# SG13G2 layers as (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

NM = 1000
PRECISION = 1e-3
TIE_STEP = 0.001
RESIDUE_UM2 = 1e-6


class RulesError(Exception):
    pass


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    space: float
    run: float


def spacing_rules():
    rules = [SpacingRule("M1.e", "Metal1", 0.3, 0.22, 1.0), SpacingRule("M1.f", "Metal1", 10.0, 0.6, 10.0)]
    for number in range(2, 6):
        rules += [
            SpacingRule(f"M{number}.e", f"Metal{number}", 0.39, 0.24, 1.0),
            SpacingRule(f"M{number}.f", f"Metal{number}", 10.0, 0.6, 10.0),
        ]
    rules.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))
    return rules


RULES = spacing_rules()


# Layout input

class Layout:
    def __init__(self, path, cell_name=None):
        path = pathlib.Path(path)
        if not path.is_file():
            raise RulesError(f"{path}: no such file")
        if path.stat().st_size == 0:
            raise RulesError(f"{path}: empty file")
        try:
            library = gdstk.read_gds(str(path), unit=1e-6)
        except OSError as error:
            raise RulesError(f"{path}: not a readable GDS file ({error})") from None
        if cell_name:
            cells = [cell for cell in library.cells if cell.name == cell_name]
            if not cells:
                raise RulesError(f"{path}: no cell {cell_name}")
        else:
            cells = library.top_level()
            if len(cells) != 1:
                names = ", ".join(cell.name for cell in cells) or "none"
                raise RulesError(f"{path}: name the top cell with --cell (top cells: {names})")
        self.cell = cells[0]
        self.layers = {}

    def get(self, layer):
        if layer not in self.layers:
            number, datatype = layer
            self.layers[layer] = self.cell.get_polygons(layer=number, datatype=datatype)
        return self.layers[layer]


# Region operations, all on merged polygons in um

def union(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def subtract(a, b):
    if not a:
        return []
    return gdstk.boolean(a, b, "not", precision=PRECISION) if b else union(a)


def intersect(a, b):
    return gdstk.boolean(a, b, "and", precision=PRECISION) if a and b else []


def grow(polygons, distance, join="miter"):
    if not polygons:
        return []
    return gdstk.offset(polygons, distance, join=join, tolerance=2 if join == "miter" else 0.001,
                        precision=PRECISION, use_union=True)


def wide_part(polygons, width):
    """Parts of the region that a square of the given width fits into, strictly."""
    # Large negative offsets of many small shapes are slow, so drop those too small first
    candidates = [polygon for polygon in polygons if np.ptp(polygon.points, axis=0).min() > width]
    return grow(grow(candidates, -width / 2), width / 2)


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def bounding_box(polygons):
    points = np.concatenate([polygon.points for polygon in polygons])
    return points.min(axis=0), points.max(axis=0)


# LU.b

def tie_regions(layout):
    """N+ active in the substrate and the substrate ties (pSD active there)."""
    digisub = layout.get(DIGISUB)
    digisub_border = subtract(digisub, grow(digisub, -0.001))
    wells = union(layout.get(NWELL) + layout.get(PWELL_BLOCK) + digisub_border)
    activ = union(layout.get(ACTIV))
    nplus = subtract(subtract(activ, layout.get(PSD) + layout.get(NSD_BLOCK)), wells)
    ties = subtract(intersect(activ, layout.get(PSD)), wells)
    return nplus, ties


def uncovered(nplus, ties, distance):
    left = subtract(nplus, grow(ties, distance, join="round"))
    return [polygon for polygon in left if polygon.area() > RESIDUE_UM2]


def tie_distance(nplus, ties):
    """Largest distance in um from a point of nplus to the nearest tie, and where it is."""
    low, high = bounding_box(nplus + ties)
    near, far = 0.0, float(np.hypot(*(high - low)))
    while far - near > TIE_STEP:
        middle = (near + far) / 2
        if uncovered(nplus, ties, middle):
            near = middle
        else:
            far = middle

    worst = uncovered(nplus, ties, near)
    return far, sum(bounding_box(worst)) / 2


# Boundary edges
#
# An edge on integer nm points runs along the primitive direction (a, b), with
# a > 0, or a == 0 and b > 0, and sign +1 or -1 for the way it is traversed.
# On its line, c = a*y - b*x is constant and t = a*x + b*y runs along it (both
# scaled by |(a, b)|). Polygons are turned counterclockwise, so the inside of a
# +1 edge lies at larger c.

@dataclass
class Edges:
    a: np.ndarray
    b: np.ndarray
    c: np.ndarray
    t1: np.ndarray
    t2: np.ndarray
    sign: np.ndarray


def boundary(polygons):
    """Maximal straight pieces of the region's outline."""
    spans = defaultdict(list)
    for polygon in polygons:
        points = np.rint(polygon.points * NM).astype(np.int64)
        x, y = points[:, 0], points[:, 1]
        if np.dot(x, np.roll(y, -1)) - np.dot(np.roll(x, -1), y) < 0:
            points = points[::-1]
        start, end = points, np.roll(points, -1, axis=0)
        delta = end - start
        keep = np.any(delta != 0, axis=1)
        start, end, delta = start[keep], end[keep], delta[keep]
        step = np.gcd(np.abs(delta[:, 0]), np.abs(delta[:, 1]))
        a, b = delta[:, 0] // step, delta[:, 1] // step
        sign = np.where((a < 0) | ((a == 0) & (b < 0)), -1, 1)
        a, b = a * sign, b * sign
        c = a * start[:, 1] - b * start[:, 0]
        t_start = a * start[:, 0] + b * start[:, 1]
        t_end = a * end[:, 0] + b * end[:, 1]
        for row in zip(a, b, c, np.minimum(t_start, t_end), np.maximum(t_start, t_end), sign):
            spans[row[:3]].append(row[3:])

    # Keyhole cuts cancel and collinear pieces join
    rows = []
    for (a, b, c), pieces in spans.items():
        events = defaultdict(int)
        for t1, t2, sign in pieces:
            events[t1] += sign
            events[t2] -= sign
        coverage, opened = 0, None
        for t in sorted(events):
            before, coverage = coverage, coverage + events[t]
            if before != coverage and before != 0:
                rows.append((a, b, c, opened, t, int(np.sign(before))))
            if before != coverage and coverage != 0:
                opened = t
    table = np.array(rows, dtype=np.int64).reshape(-1, 6)
    return Edges(*table.T)


# Wide-metal spacing
#
# The wide part of a layer is what survives shrinking and regrowing it by half the
# width, as in the kit's deck. Only parallel edges are paired, so a gap to a corner
# or between edges at an angle is not measured, and each run is the overlap of one
# straight piece of each side. A metal edge hidden behind another shape still counts.

def facing_gaps(metal, wide, rule):
    """Gaps under rule.space beside a wide edge over a run longer than rule.run.

    Returns rectangles in the (t, c) frame of each direction as
    (a, b, t_low, t_high, c_low, c_high), in scaled nm.
    """
    space_nm, run_nm = round(rule.space * NM), round(rule.run * NM)
    index = {}
    for key in set(zip(metal.a, metal.b, metal.sign)):
        chosen = np.flatnonzero((metal.a == key[0]) & (metal.b == key[1]) & (metal.sign == key[2]))
        chosen = chosen[np.argsort(metal.c[chosen], kind="stable")]
        index[key] = (metal.c[chosen], metal.t1[chosen], metal.t2[chosen])

    gaps = []
    for a, b, c, t1, t2, sign in zip(wide.a, wide.b, wide.c, wide.t1, wide.t2, wide.sign):
        found = index.get((a, b, -sign))
        if found is None:
            continue
        norm = math.hypot(a, b)
        reach = space_nm * norm
        lines, starts, ends = found

        # A +1 edge looks out toward smaller c, a -1 edge toward larger c
        if sign > 0:
            first, last = np.searchsorted(lines, c - reach, "right"), np.searchsorted(lines, c, "left")
        else:
            first, last = np.searchsorted(lines, c, "right"), np.searchsorted(lines, c + reach, "left")
        if first >= last:
            continue
        low = np.maximum(starts[first:last], t1)
        high = np.minimum(ends[first:last], t2)
        long = np.rint((high - low) / norm) > run_nm
        for other, t_low, t_high in zip(lines[first:last][long], low[long], high[long]):
            gaps.append((a, b, t_low, t_high, min(c, other), max(c, other)))
    return gaps


def merge_gaps(gaps):
    """Group gap rectangles that touch or overlap, so that two wide lines give one gap."""
    groups = []
    for gap in sorted(gaps):
        for group in groups:
            if any(touches(gap, member) for member in group):
                group.append(gap)
                break
        else:
            groups.append([gap])
    return groups


def touches(p, q):
    return p[:2] == q[:2] and p[2] <= q[3] and q[2] <= p[3] and p[4] <= q[5] and q[4] <= p[5]


def gap_report(rule, group):
    a, b = group[0][:2]
    norm2 = a * a + b * b
    t = (min(g[2] for g in group) + max(g[3] for g in group)) / 2
    c = (min(g[4] for g in group) + max(g[5] for g in group)) / 2
    centre = np.array([(a * t - b * c) / norm2, (b * t + a * c) / norm2]) / NM
    space = min(g[5] - g[4] for g in group) / math.sqrt(norm2) / NM
    run = max(g[3] - g[2] for g in group) / math.sqrt(norm2) / NM
    return (f"{rule.name} on {rule.layer}: space {space:.3f} um < {rule.space:g} um"
            f" over {run:.3f} um at {fmt_point(centre)}")


def spacing_violations(layout, rules=RULES):
    """Violations of each rule, as report lines."""
    found = []
    for layer in dict.fromkeys(rule.layer for rule in rules):
        metal = union(layout.get(METALS[layer]))
        if not metal:
            continue
        edges = boundary(metal)
        for rule in (rule for rule in rules if rule.layer == layer):
            body = subtract(metal, layout.get(IND)) if layer == "TopMetal2" else metal
            wide = boundary(wide_part(body, rule.width))
            found += [gap_report(rule, group) for group in merge_gaps(facing_gaps(edges, wide, rule))]
    return found


# Command

def fmt_point(point):
    return f"({point[0]:.3f}, {point[1]:.3f}) um"


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kusxo.rules", description=__doc__)
    parser.add_argument("gds", help="layout in GDS")
    parser.add_argument("--cell", help="top cell (default the only top-level cell)")
    return parser.parse_args(argv)


def measure(path, cell_name=None):
    """LU.b distance in um, spacing violations, and lines that locate them."""
    layout = Layout(path, cell_name)
    where = f"{path}: cell {layout.cell.name}"
    if layout.cell.bounding_box() is None:
        raise RulesError(f"{where} is empty")
    if not any(layout.get(layer) for layer in METALS.values()):
        raise RulesError(f"{where} holds no Metal1 to Metal5 or TopMetal2")

    nplus, ties = tie_regions(layout)
    if not nplus:
        raise RulesError(f"{where} holds no N+ active outside a well")
    if not ties:
        low, high = bounding_box(nplus)
        raise RulesError(f"{where} holds N+ active near {fmt_point((low + high) / 2)} and no substrate tie")
    distance, place = tie_distance(nplus, ties)

    violations = spacing_violations(layout)
    notes = [f"LU.b: farthest N+ from a substrate tie near {fmt_point(place)}"] + violations
    return distance, len(violations), notes


def figures(args):
    distance, count, notes = measure(args.gds, args.cell)
    for note in notes:
        print(f"# {note}", file=sys.stderr)
    return [f"lu_tie_um = {distance:.3f}", f"spacing_violations = {count}"]


def main(argv=None):
    cli.run("kusxo.rules", parse, figures, RulesError, argv)


if __name__ == "__main__":
    main()
