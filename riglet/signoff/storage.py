"""S3: the storage nodes of each redundant DICE pair sit in different rows.

Measured on the layout: each storage node's drain diffusion is the part of
the diffusion between the two gates around each of its contacted columns;
the separation of a pair is the smallest distance between any drain
diffusion of one node and any of the other (edge to edge, um).
"""
import math

from riglet.cells import template as T


def drains(placed, net):
    """Boxes (nm) of the drain diffusion of ``net`` around its contacted columns: the
    diffusion under each of its contacts, up to the gates on either side."""
    out = []
    diffs = placed.layout.rects.get("diff", [])
    w = placed.col_half
    for x, n, lo, hi, _row in placed.contacts:
        if n != net:
            continue
        for (x1, y1, x2, y2) in diffs:
            if x1 <= x <= x2 and y1 < hi and lo < y2:
                out.append((max(x1, x - w), y1, min(x2, x + w), y2))
    return out


def box_distance(a, b):
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return math.hypot(dx, dy)


def separation(placed, pairs):
    """[(a, b, rows_a, rows_b, distance_um)] for each redundant pair of a placed and
    routed stick cell (riglet.cells.stick.Placed)."""
    out = []
    for a, b in pairs:
        da = drains(placed, a)
        db = drains(placed, b)
        if not da or not db:
            raise ValueError(f"storage pair ({a}, {b}): no drain diffusion of "
                             f"{a if not da else b} in the layout")
        ra = {0 if (y1 + y2) / 2 < T.ROW_H else 1 for (_, y1, _, y2) in da}
        rb = {0 if (y1 + y2) / 2 < T.ROW_H else 1 for (_, y1, _, y2) in db}
        d = min(box_distance(p, q) for p in da for q in db) / 1000
        out.append((a, b, sorted(ra), sorted(rb), d))
    return out


def check(placed, pairs, min_um=1.0):
    """ok iff each pair's nodes are in disjoint rows and at least min_um apart."""
    res = separation(placed, pairs)
    ok = all(not (set(ra) & set(rb)) and d >= min_um for _, _, ra, rb, d in res)
    return ok, res
