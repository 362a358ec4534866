# ============================================================================
# latchup.py    LU.b distance of N+ active from substrate ties
# ============================================================================

import heapq
import itertools
import sys
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from overtrim import checks
from overtrim.layout.kit import LAYERS

# ---------------------------------------------------------------------------
# Rule
# ---------------------------------------------------------------------------
# The farthest point is searched to TOLERANCE dbu, well inside the half dbu
# that a reported distance must hold. A block side shorter than SMALLEST dbu
# is never halved again.
LIMIT     = 20.0
TOLERANCE = 0.05
SMALLEST  = 1e-3
LAYER     = "Activ"
TIE       = "substrate tie"


class InputError(ValueError):
    pass


@dataclass
class Result:
    cell:     str
    passed:   bool
    text:     str
    margin:   float = None
    distance: float = None
    point:    tuple = None
    area:     tuple = None
    figures:  dict = field(default_factory=dict)

    def __str__(self):
        return f"{'pass' if self.passed else 'fail'} {self.cell}: {self.text}"


def _count(number, noun):
    return f"{number} {noun}" + ("s" if number != 1 else "")


def _point(point):
    return f"({point[0]:.3f}, {point[1]:.3f}) um"


def _area(area):
    return f"N+ area from ({area[0]:.3f}, {area[1]:.3f}) to ({area[2]:.3f}, {area[3]:.3f}) um"


# ---------------------------------------------------------------------------
# Layout reading
# ---------------------------------------------------------------------------

def read(path):
    """The layout, its one top cell and the cell's Activ, pSD and NWell, flattened.

    The regions read their shapes from the layout on demand, so the caller
    must hold the layout while it uses them.
    """
    layout, top = checks.read_top(path, InputError)
    regions = {}
    for name in (LAYER, "pSD", "NWell"):
        index = layout.find_layer(*LAYERS[name])
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if regions[LAYER].is_empty():
        raise InputError(f"{path}: cell {top.name} has no {LAYER} layer "
                         f"({'/'.join(map(str, LAYERS[LAYER]))})")
    return layout, top.name, regions


def blocks(region, path, what):
    """Boxes of a Manhattan region as rows of x0, y0, x1, y1 (dbu)."""
    found = []
    for piece in region.decompose_trapezoids_to_region().each():
        box = piece.bbox()
        if not piece.is_box():
            raise InputError(f"{path}: {what} near ({box.center().x}, {box.center().y}) dbu "
                             f"is not Manhattan, so its distance is not measured")
        found.append((box.left, box.bottom, box.right, box.top))
    return np.array(found, dtype=float).reshape(-1, 4)


# ---------------------------------------------------------------------------
# Distance bounds
# ---------------------------------------------------------------------------
# The distance to one tie box is convex, so its largest value over a block
# is at a corner, and the least of those over the ties bounds the block from
# above. Between two ties that face each other across a block and span it
# (as the sides of a substrate ring do) the distance is flat along their
# midline, and corner bounds would close on that ridge only in blocks of
# TOLERANCE size. Half the gap between the two ties is taken as a second
# upper bound and a point on the midline as a lower one, so a block on such
# a ridge closes at once.

def apart(points, ties):
    """Distance of points (..., 2) from every tie box, shape (..., ties)."""
    x, y = points[..., 0, None], points[..., 1, None]
    dx = np.maximum(np.maximum(ties[:, 0] - x, x - ties[:, 2]), 0.0)
    dy = np.maximum(np.maximum(ties[:, 1] - y, y - ties[:, 3]), 0.0)
    return np.hypot(dx, dy)


def gaps(boxes, ties):
    """Distance between every box (n, 4) and every tie box, shape (n, ties)."""
    boxes = boxes[:, None, :]
    dx = np.maximum(np.maximum(ties[:, 0] - boxes[..., 2], boxes[..., 0] - ties[:, 2]), 0.0)
    dy = np.maximum(np.maximum(ties[:, 1] - boxes[..., 3], boxes[..., 1] - ties[:, 3]), 0.0)
    return np.hypot(dx, dy)


def facing(low, high, side_low, side_high, ties, axis):
    """Half the gap between the nearest ties facing across each box, and their midline.

    low and high are the boxes' extent along the axis, side_low and
    side_high across it. Where no pair faces, the half gap is inf and the
    midline runs through the box's middle. The midline is clipped to the box.
    """
    across = 1 - axis
    spans = (ties[:, across] <= side_low[:, None]) & (side_high[:, None] <= ties[:, across + 2])
    below = np.where(spans & (ties[:, axis + 2] <= low[:, None]), ties[:, axis + 2], -np.inf)
    above = np.where(spans & (ties[:, axis] >= high[:, None]), ties[:, axis], np.inf)
    nearest_below, nearest_above = below.max(axis=1), above.min(axis=1)
    both = np.isfinite(nearest_below) & np.isfinite(nearest_above)
    gap = np.where(both, (nearest_above - nearest_below) / 2, np.inf)
    middle = (np.where(both, nearest_above, high) + np.where(both, nearest_below, low)) / 2
    return gap, np.clip(middle, low, high)


def bounds(boxes, ties):
    """Upper and lower bounds of each box, and the point of the lower one."""
    x0, y0, x1, y1 = boxes.T
    xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
    wide, across_x = facing(x0, x1, y0, y1, ties, 0)
    high, across_y = facing(y0, y1, x0, x1, ties, 1)

    # corners first, then the centre and the two midline points
    xs = np.stack([x0, x1, x0, x1, xc, across_x, xc], axis=1)
    ys = np.stack([y0, y0, y1, y1, yc, yc, across_y], axis=1)
    points = np.stack([xs, ys], axis=2)
    distances = apart(points, ties)

    upper = np.minimum(distances[:, :4].max(axis=1).min(axis=1), np.minimum(wide, high))
    nearest = distances.min(axis=2)
    rows = np.arange(len(boxes))
    best = nearest.argmax(axis=1)
    return upper, nearest[rows, best], points[rows, best]


def halves(box, ties):
    """The two halves of a box across its longer side, with their bounds; None when tiny."""
    x0, y0, x1, y1 = box
    if max(x1 - x0, y1 - y0) < SMALLEST:
        return None
    if x1 - x0 >= y1 - y0:
        xm = (x0 + x1) / 2
        parts = np.array([[x0, y0, xm, y1], [xm, y0, x1, y1]])
    else:
        ym = (y0 + y1) / 2
        parts = np.array([[x0, y0, x1, ym], [x0, ym, x1, y1]])
    return parts, bounds(parts, ties)


# ---------------------------------------------------------------------------
# Farthest point
# ---------------------------------------------------------------------------

def farthest(areas, ties):
    """Largest distance of any N+ point from the ties (dbu), its point, area and block count.

    Blocks are taken best first by upper bound, and the search stops when no
    block can beat the best point found by more than TOLERANCE.
    """
    heap, order = [], itertools.count()
    best, point, where = -1.0, None, None
    count = 0
    for index, boxes in enumerate(areas):
        upper, lower, points = bounds(boxes, ties)
        reach = gaps(boxes, ties) <= upper[:, None]
        count += len(boxes)
        for row, box in enumerate(boxes):
            if lower[row] > best:
                best, point, where = lower[row], points[row], index
            # Only ties within the upper bound can be nearest to a point of
            # the box, and the same holds for every part of it.
            heapq.heappush(heap, (-upper[row], next(order), box, ties[reach[row]], index))

    while heap:
        upper, _, box, near, index = heapq.heappop(heap)
        if -upper <= best + TOLERANCE:
            break
        split = halves(box, near)
        if split is None:
            continue
        parts, (uppers, lowers, points) = split
        count += len(parts)
        for part, high, low, spot in zip(parts, uppers, lowers, points):
            if low > best:
                best, point, where = low, spot, index
            if high > best + TOLERANCE:
                heapq.heappush(heap, (-high, next(order), part, near, index))
    return best, point, where, count


# ---------------------------------------------------------------------------
# One layout, and the command line
# ---------------------------------------------------------------------------

def check_gds(path):
    """LU.b over the one top cell of a GDS; InputError when it cannot be judged."""
    layout, cell, regions = read(path)
    dbu = layout.dbu
    activ, psd, nwell = regions[LAYER], regions["pSD"], regions["NWell"]
    nplus = ((activ - psd) - nwell).merged()
    ties = ((activ & psd) - nwell).merged()

    polygons = sorted(nplus.each(), key=lambda polygon: (polygon.bbox().bottom,
                                                         polygon.bbox().left))
    figures = {"areas": len(polygons), "ties": ties.count(), "limit": LIMIT}
    if not polygons:
        return Result(cell, True, f"no N+ area outside an NWell, so nothing to judge "
                                  f"({_count(activ.count(), f'{LAYER} shape')}, "
                                  f"{_count(ties.count(), TIE)})", figures=figures)

    boxes = [box.to_dtype(dbu) for box in (polygon.bbox() for polygon in polygons)]
    spans = [(box.left, box.bottom, box.right, box.top) for box in boxes]
    if ties.is_empty():
        figures.update(distance=float("inf"), margin=float("-inf"))
        return Result(cell, False, f"LU.b no {TIE} (P+ active outside an NWell) in the "
                                   f"cell, so none of {len(polygons)} N+ areas has a finite "
                                   f"distance to one, least margin -inf um, first "
                                   f"{_area(spans[0])}",
                      float("-inf"), float("inf"), None, spans[0], figures)

    areas = [blocks(db.Region(polygon), path, "N+ area") for polygon in polygons]
    distance, point, index, count = farthest(areas, blocks(ties, path, TIE))
    distance = float(distance) * dbu
    point = (float(point[0]) * dbu, float(point[1]) * dbu)
    margin = LIMIT - distance
    figures.update(boxes=sum(len(area) for area in areas), blocks=count,
                   distance=distance, margin=margin)
    area = spans[index]

    if margin >= 0:
        return Result(cell, True, f"every part of {_count(len(polygons), 'N+ area')} lies "
                                  f"within {LIMIT:g} um of a {TIE}, least margin "
                                  f"{margin + 0.0:.3f} um, largest distance {distance:.3f} um "
                                  f"at {_point(point)} in the {_area(area)}",
                      margin, distance, point, area, figures)
    return Result(cell, False, f"LU.b {_area(area)} reaches {distance:.3f} um from the "
                               f"nearest {TIE} at {_point(point)}, limit {LIMIT:g} um, least "
                               f"margin {margin:.3f} um", margin, distance, point, area, figures)


def _one(path):
    result = check_gds(path)
    return result.passed, [str(result)]


def main(argv=None):
    return checks.main_layouts(argv, "overtrim.checks.latchup",
                               "LU.b distance of N+ active from substrate ties.",
                               _one, InputError)


if __name__ == "__main__":
    sys.exit(main())
