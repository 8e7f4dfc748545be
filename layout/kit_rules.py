#!/usr/bin/env python3
import argparse
import sys
from collections import defaultdict

import numpy as np

try:
    import gdstk
except ImportError:
    gdstk = None

# kit layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_UM = 20.0

# name, kit rule, layer, width above, run above, space
WIDE_RULES = [
    ("m1_wide", "M1.e", METAL1, 0.30, 1.0, 0.22),
    ("m1_wide10", "M1.f", METAL1, 10.0, 10.0, 0.60),
    ("m2_wide", "M2.e", METAL2, 0.39, 1.0, 0.24),
    ("m2_wide10", "M2.f", METAL2, 10.0, 10.0, 0.60),
    ("m3_wide", "M3.e", METAL3, 0.39, 1.0, 0.24),
    ("m3_wide10", "M3.f", METAL3, 10.0, 10.0, 0.60),
    ("m4_wide", "M4.e", METAL4, 0.39, 1.0, 0.24),
    ("m4_wide10", "M4.f", METAL4, 10.0, 10.0, 0.60),
    ("m5_wide", "M5.e", METAL5, 0.39, 1.0, 0.24),
    ("m5_wide10", "M5.f", METAL5, 10.0, 10.0, 0.60),
    ("tm2_wide", "TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]

# geometry runs on the 1 nm grid
GRID = 1e-3
NM = 1000

LU_TOLERANCE_UM = 0.001
LU_CELL_LIMIT = 4_000_000
TILE_UM = 10.0


class CheckError(Exception):
    pass


def to_nm(value):
    return int(round(value * NM))


# reading

def load_cell(path, name):
    if gdstk is None:
        raise CheckError("gdstk is not installed (python3 -m pip install gdstk==1.0.2)")
    try:
        library = gdstk.read_gds(path, unit=1e-6)
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}")
    cells = {cell.name: cell for cell in library.cells}
    if not cells:
        raise CheckError(f"{path} holds no cell (empty or unreadable GDS)")
    if name is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells, name one with --cell")
        return tops[0]
    if name not in cells:
        raise CheckError(f"cell {name} is not in {path}")
    return cells[name]


def shapes(cell, layer):
    return cell.get_polygons(apply_repetitions=True, include_paths=True, depth=None,
                             layer=layer[0], datatype=layer[1])


# region operations

def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=GRID)


def subtract(polygons, others):
    if not polygons:
        return []
    return gdstk.boolean(polygons, others, "not", precision=GRID)


def intersect(polygons, others):
    if not polygons or not others:
        return []
    return gdstk.boolean(polygons, others, "and", precision=GRID)


def clusters(polygons):
    # gdstk leaves shapes that only share an edge as separate polygons, so shapes are grouped
    # by touching bounding boxes before anything is done shape by shape
    boxes = [polygon.bounding_box() for polygon in polygons]
    parent = list(range(len(polygons)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    order = sorted(range(len(polygons)), key=lambda index: boxes[index][0][0])
    active = []
    for index in order:
        (x0, y0), (x1, y1) = boxes[index]
        active = [other for other in active if boxes[other][1][0] >= x0 - GRID]
        for other in active:
            (_, other_y0), (_, other_y1) = boxes[other]
            if other_y0 <= y1 + GRID and other_y1 >= y0 - GRID:
                parent[root(other)] = root(index)
        active.append(index)

    groups = defaultdict(list)
    for index, polygon in enumerate(polygons):
        groups[root(index)].append(polygon)
    return list(groups.values())


def opening(polygons, half):
    # square corners, like the deck's sized(-w/2).sized(w/2); a line of width exactly w vanishes.
    # Shapes apart from each other never share a square of the opening, so each group is
    # opened on its own to keep the clipper calls small.
    result = []
    for group in clusters(polygons):
        shrunk = gdstk.offset(group, -half, join="miter", use_union=True, precision=GRID)
        if shrunk:
            result += gdstk.offset(shrunk, half, join="miter", use_union=True, precision=GRID)
    return result


# boundary edges

def directed_edges(polygons):
    edges = []
    for polygon in polygons:
        points = np.rint(polygon.points * NM).astype(np.int64)
        if len(points) < 3:
            continue
        x, y = points[:, 0], points[:, 1]
        area = np.sum(x * np.roll(y, -1) - np.roll(x, -1) * y)
        if area == 0:
            continue
        if area < 0:
            points = points[::-1]
        following = np.roll(points, -1, axis=0)
        for (x0, y0), (x1, y1) in zip(points.tolist(), following.tolist()):
            if (x0, y0) != (x1, y1):
                edges.append((x0, y0, x1, y1))
    return edges


def boundary_edges(polygons, label):
    """Maximal boundary edges of a merged region as (axis, position, low, high, normal).

    Axis 0 is horizontal (position is y), axis 1 vertical (position is x), and
    the normal (+1 or -1) points out of the region. Hole cut lines and edges
    shared by touching polygons cancel out.
    """
    coverage = defaultdict(list)
    slanted = defaultdict(int)
    for x0, y0, x1, y1 in directed_edges(polygons):
        if y0 == y1:
            sign = 1 if x1 > x0 else -1
            coverage[(0, y0)].append((min(x0, x1), max(x0, x1), sign))
        elif x0 == x1:
            sign = 1 if y1 > y0 else -1
            coverage[(1, x0)].append((min(y0, y1), max(y0, y1), sign))
        else:
            slanted[(x0, y0, x1, y1)] += 1
            slanted[(x1, y1, x0, y0)] -= 1
    if any(count for count in slanted.values()):
        raise CheckError(f"{label} has a non-Manhattan edge, which this check does not handle")

    edges = []
    for (axis, position), pieces in coverage.items():
        points = sorted({value for low, high, _ in pieces for value in (low, high)})
        index = {value: number for number, value in enumerate(points)}
        delta = np.zeros(len(points), dtype=np.int64)
        for low, high, sign in pieces:
            delta[index[low]] += sign
            delta[index[high]] -= sign
        net = np.cumsum(delta)[:-1]
        start = None
        for number, value in enumerate(net.tolist() + [0]):
            current = 0 if value == 0 else (1 if value > 0 else -1)
            if start is not None and current != start[1]:
                edges.append((axis, position, start[0], points[number], start[1]))
                start = None
            if start is None and current != 0:
                start = (points[number], current)
    result = []
    for axis, position, low, high, sign in edges:
        # counter-clockwise walk: +x runs along a bottom edge, +y along a right edge
        normal = -sign if axis == 0 else sign
        result.append((axis, position, low, high, normal))
    return np.array(result, dtype=np.int64).reshape(-1, 5)


def rectangles(polygons, label):
    """Exact slab decomposition of a merged Manhattan region, in nm."""
    edges = boundary_edges(polygons, label)
    vertical = edges[edges[:, 0] == 1]
    if len(vertical) == 0:
        return np.zeros((0, 4), dtype=np.int64)
    levels = np.unique(np.concatenate([vertical[:, 2], vertical[:, 3]]))
    boxes = []
    for bottom, top in zip(levels[:-1], levels[1:]):
        crossing = vertical[(vertical[:, 2] <= bottom) & (vertical[:, 3] >= top)]
        if len(crossing) == 0:
            continue
        crossing = crossing[np.argsort(crossing[:, 1], kind="stable")]
        winding = 0
        left = None
        for position, normal in zip(crossing[:, 1].tolist(), crossing[:, 4].tolist()):
            winding += -normal
            if winding > 0 and left is None:
                left = position
            elif winding <= 0 and left is not None:
                if position > left:
                    boxes.append((left, bottom, position, top))
                left = None
    return np.array(boxes, dtype=np.int64).reshape(-1, 4)


# wide-metal spacing

def facing_pairs(metal_edges, wide_edges, run_nm, space_nm):
    """Metal edges facing an edge of the wide part over more than the run.

    Follows the deck's metal.sep(wide, space, projection_limits(run + 1 nm, nil)),
    where the overlap of the two opposite edges counts as the parallel run.
    Returns (space, run, point) in nm for every pair closer than space_nm and
    for the nearest pair of each wide edge, nearest first.
    """
    groups = {}
    for axis in (0, 1):
        for normal in (-1, 1):
            chosen = metal_edges[(metal_edges[:, 0] == axis) & (metal_edges[:, 4] == normal)]
            groups[(axis, normal)] = chosen[np.argsort(chosen[:, 1], kind="stable")]

    pairs = []
    for axis, position, low, high, normal in wide_edges.tolist():
        group = groups[(axis, -normal)]
        if normal > 0:
            order = np.arange(np.searchsorted(group[:, 1], position, side="right"), len(group))
        else:
            order = np.arange(np.searchsorted(group[:, 1], position, side="left") - 1, -1, -1)

        # candidates come nearest first, so the scan stops once it is past the space
        found = False
        start = 0
        chunk = 64
        while start < len(order):
            block = group[order[start:start + chunk]]
            start += chunk
            chunk *= 2
            gap = (block[:, 1] - position) * normal
            overlap_low = np.maximum(block[:, 2], low)
            run = np.minimum(block[:, 3], high) - overlap_low
            qualifies = run > run_nm
            keep = qualifies & (gap < space_nm)
            if not found and qualifies.any():
                keep[np.argmax(qualifies)] = True
                found = True
            for space, length, begin in zip(gap[keep].tolist(), run[keep].tolist(),
                                            overlap_low[keep].tolist()):
                middle = begin + length // 2
                outside = position + normal * (space // 2)
                point = (outside, middle) if axis == 1 else (middle, outside)
                pairs.append((space, length, point))
            if found and gap[-1] >= space_nm:
                break
    pairs.sort()
    return pairs


def check_wide(region, rule):
    name, kit_name, layer, width, run, space = rule
    metal = region(layer)
    source = metal
    if kit_name.startswith("TM2"):
        source = subtract(metal, region(IND))
    wide = opening(source, width / 2)
    pairs = facing_pairs(boundary_edges(metal, f"layer {layer[0]}/{layer[1]}"),
                         boundary_edges(wide, f"wide part of {layer[0]}/{layer[1]}"),
                         to_nm(run), to_nm(space))
    violations = [pair for pair in pairs if pair[0] < to_nm(space)]
    return sum(polygon.area() for polygon in wide), pairs, violations


# latch-up tie distance

def box_distance(points, ties):
    dx = np.maximum(np.maximum(ties[None, :, 0] - points[:, 0:1], 0.0), points[:, 0:1] - ties[None, :, 2])
    dy = np.maximum(np.maximum(ties[None, :, 1] - points[:, 1:2], 0.0), points[:, 1:2] - ties[None, :, 3])
    return np.sqrt(dx * dx + dy * dy)


def tie_distance(points, ties, tile=TILE_UM):
    # per tile, only ties that can be the nearest one for some point of the tile are kept
    result = np.empty(len(points))
    keys = np.floor(points / tile).astype(np.int64)
    order = np.lexsort((keys[:, 1], keys[:, 0]))
    sorted_keys = keys[order]
    breaks = np.flatnonzero(np.any(np.diff(sorted_keys, axis=0) != 0, axis=1)) + 1
    for members in np.split(order, breaks):
        block = points[members]
        low = block.min(axis=0)
        high = block.max(axis=0)
        corners = np.array([[low[0], low[1]], [high[0], low[1]], [low[0], high[1]], [high[0], high[1]]])
        farthest = box_distance(corners, ties).max(axis=0).min()
        gap_x = np.maximum(np.maximum(ties[:, 0] - high[0], 0.0), low[0] - ties[:, 2])
        gap_y = np.maximum(np.maximum(ties[:, 1] - high[1], 0.0), low[1] - ties[:, 3])
        near = ties[np.sqrt(gap_x * gap_x + gap_y * gap_y) <= farthest + GRID]
        chunk = max(1, 2_000_000 // len(near))
        for start in range(0, len(members), chunk):
            part = members[start:start + chunk]
            result[part] = box_distance(points[part], near).min(axis=1)
    return result


def worst_tie_distance(regions, ties, tolerance=LU_TOLERANCE_UM, limit=LU_CELL_LIMIT):
    """Largest distance from any point of the regions to the nearest tie, in um.

    Branch and bound over rectangles: the distance is 1-Lipschitz, so a cell
    whose centre value plus half-diagonal cannot beat the best point found by
    more than the tolerance is dropped. The answer is within the tolerance of
    the exact maximum.
    """
    cells = regions.astype(float) / NM
    ties = ties.astype(float) / NM
    corners = np.concatenate([cells[:, [0, 1]], cells[:, [2, 1]],
                              cells[:, [0, 3]], cells[:, [2, 3]]])
    values = tie_distance(corners, ties)
    best_index = int(np.argmax(values))
    best = float(values[best_index])
    location = corners[best_index]

    visited = 0
    while len(cells):
        visited += len(cells)
        if visited > limit:
            raise CheckError(f"LU.b search passed {limit} cells without converging")
        centres = np.column_stack([(cells[:, 0] + cells[:, 2]) / 2, (cells[:, 1] + cells[:, 3]) / 2])
        widths = cells[:, 2] - cells[:, 0]
        heights = cells[:, 3] - cells[:, 1]
        values = tie_distance(centres, ties)
        top = int(np.argmax(values))
        if values[top] > best:
            best = float(values[top])
            location = centres[top]
        bound = values + np.hypot(widths, heights) / 2
        open_cells = bound > best + tolerance
        cells = cells[open_cells]
        centres = centres[open_cells]
        widths = widths[open_cells]
        heights = heights[open_cells]

        split_x = widths >= heights / 2
        split_y = heights >= widths / 2
        pieces = []
        for x_cut, y_cut in ((True, True), (True, False), (False, True)):
            chosen = (split_x == x_cut) & (split_y == y_cut)
            if not chosen.any():
                continue
            part = cells[chosen]
            middle = centres[chosen]
            x_ranges = [(part[:, 0], middle[:, 0]), (middle[:, 0], part[:, 2])] if x_cut else [(part[:, 0], part[:, 2])]
            y_ranges = [(part[:, 1], middle[:, 1]), (middle[:, 1], part[:, 3])] if y_cut else [(part[:, 1], part[:, 3])]
            for x_low, x_high in x_ranges:
                for y_low, y_high in y_ranges:
                    pieces.append(np.column_stack([x_low, y_low, x_high, y_high]))
        cells = np.concatenate(pieces) if pieces else np.zeros((0, 4))
    return best, location


def check_latchup(region, passive=False):
    activ = region(ACTIV)
    if not activ:
        raise CheckError("no Activ (1/0) in the cell, so LU.b cannot run")
    psd = region(PSD)
    nsd_block = region(NSD_BLOCK)
    nwell = region(NWELL)
    pwell_block = region(PWELL_BLOCK)
    digisub = region(DIGISUB)

    # deck: pwell = extent not pwell_block not nwell not (digisub not digisub sized -1 nm)
    digisub_gap = subtract(digisub, gdstk.offset(digisub, -GRID, join="miter", precision=GRID))
    not_pwell = merge(nwell + pwell_block + digisub_gap)

    # deck: nactiv = activ not (psd join nsd_block), ptap = activ and psd and pwell
    nactiv = subtract(activ, merge(psd + nsd_block))
    if passive:
        if nactiv:
            raise CheckError("N+ Activ in a cell given as passive, which has only substrate ties")
        return None, None
    if not nactiv:
        raise CheckError("no N+ Activ (Activ outside pSD and nSD:block), so LU.b cannot run")
    nact_fet = subtract(nactiv, not_pwell)
    ptap = subtract(intersect(activ, psd), not_pwell)

    if not nact_fet:
        return None, None
    regions = rectangles(nact_fet, "N+ Activ")
    ties = rectangles(ptap, "substrate tie")
    if len(ties) == 0:
        return float("inf"), None
    return worst_tie_distance(regions, ties)


# report

def run(path, cell_name, passive=False):
    cell = load_cell(path, cell_name)
    merged = {}

    def region(layer):
        if layer not in merged:
            merged[layer] = merge(shapes(cell, layer))
        return merged[layer]

    if not region(METAL1):
        raise CheckError("no Metal1 (8/0) in the cell, so the wide-metal check cannot run")

    lines = []
    problems = []

    worst, location = check_latchup(region, passive)
    if worst is None:
        lines.append("lu_b_worst_um = none")
    else:
        lines.append(f"lu_b_worst_um = {worst:.3f}")
        if worst > LU_B_UM:
            if location is None:
                problems.append("LU.b: N+ Activ outside the n-well, but no substrate tie in the cell")
            else:
                problems.append(f"LU.b: N+ Activ at ({location[0]:.3f}, {location[1]:.3f}) is "
                                f"{worst:.3f} um from the nearest tie, limit {LU_B_UM} um")

    for rule in WIDE_RULES:
        name, kit_name, _, _, run_um, space_um = rule
        area, pairs, violations = check_wide(region, rule)
        lines.append(f"{name}_area_um2 = {area:.3f}")
        if pairs:
            lines.append(f"{name}_space_min_um = {pairs[0][0] / NM:.3f}")
        else:
            lines.append(f"{name}_space_min_um = none")
        for space, length, (x, y) in violations:
            problems.append(f"{kit_name}: space {space / NM:.3f} um over a run of {length / NM:.3f} um "
                            f"at ({x / NM:.3f}, {y / NM:.3f}), limit {space_um} um beyond {run_um} um")

    lines.append(f"violations = {len(problems)}")
    return lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a flattened GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top-level cell)")
    parser.add_argument("--passive", action="store_true",
                        help="the cell holds resistors, capacitors and substrate ties only, so LU.b has nothing to judge")
    arguments = parser.parse_args(argv)

    try:
        lines, problems = run(arguments.gds, arguments.cell, arguments.passive)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    for problem in problems:
        print(f"violation: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
