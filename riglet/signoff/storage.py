"""S3: the storage nodes of each redundant DICE pair sit in different rows.

Measured on the layout: each storage node's drain diffusion is the part of
the diffusion between the two gates around each of its contacted columns;
the separation of a pair is the smallest distance between any drain
diffusion of one node and any of the other (edge to edge, um).
"""
import math

from riglet.cells import template as T


def drains(lay, grid, pins, net):
    """Boxes (nm) of the drain diffusion of ``net`` around its contacted columns."""
    out = []
    diffs = lay.rects.get("diff", [])
    for p in pins:
        if p.net != net or p.layer != "li1":
            continue
        x = grid.xs[p.col]
        for (x1, y1, x2, y2) in diffs:
            if x1 <= x <= x2 and y1 < p.hi and p.lo < y2:
                w = grid.xs[1] - grid.xs[0]     # one column on each side, up to the gates
                out.append((max(x1, x - w), y1, min(x2, x + w), y2))
    return out


def box_distance(a, b):
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


def separation(built, pairs):
    """[(a, b, rows_a, rows_b, distance_um)] for each redundant pair."""
    out = []
    for a, b in pairs:
        da = drains(built.layout, built.grid, built.pins, a)
        db = drains(built.layout, built.grid, built.pins, b)
        ra = {0 if (y1 + y2) / 2 < T.ROW_H else 1 for (_, y1, _, y2) in da}
        rb = {0 if (y1 + y2) / 2 < T.ROW_H else 1 for (_, y1, _, y2) in db}
        d = min(box_distance(p, q) for p in da for q in db) / 1000
        out.append((a, b, sorted(ra), sorted(rb), d))
    return out


def check(built, pairs, min_um=1.0):
    """ok iff each pair's nodes are in disjoint rows and at least min_um apart."""
    res = separation(built, pairs)
    ok = all(not (set(ra) & set(rb)) and d >= min_um for _, _, ra, rb, d in res)
    return ok, res
