"""Emission: the shapes of a routed cell, and a fast geometric checker.

``shapes(grid, routed, r, fixed)`` turns a ``riglet.route.model.Routed`` on a
``riglet.route.grid.Grid`` into rectangles per layer (integer nm, every
coordinate on the 5 nm grid), rule-clean as emitted: no compactor runs after it.
``violations(shp, r, fixed)`` is the checker the router calls to find spacing
errors between nets before anything is drawn; ``draw`` adds shapes to a
``riglet.pcell.geom.Layout``.

Geometry (every figure from the stack or the rule table):

* A grid point (i, j) of layer L sits at x = the wire centre (``Track.wire``)
  of x line i's L track if it has one, else ``grid.x.pos[i]``; y likewise.
* A wire has L's width across, centred on its track's wire centre. Along, it
  runs between its end points; at an end where the net has a via landing on
  L, it reaches the far edge of that landing (cut/2 + end enclosure from the
  cut centre: where the cut sits on another layer's track than the wire's
  point, the wire still ends flush with the landing), else it stops half a
  wire width past the point (square corners at bends).
* A via's cut is centred, in each axis, on the upper layer's track centre
  (``Track.x``) on that line, else the lower layer's, else the line position.
  Each layer gets a landing centred on the cut: enclosure across on two
  opposite sides, the end enclosure on the other two, its long sides along the
  net's wire of that layer through the point (two landings where it has wires
  both ways; a stub with none: riglet.route.space.stub_direction, the layer's
  preferred direction, 'either' = horizontal, along the row gaps). A licon1 gets npc around its cut (licon.15); npc shapes closer
  than npc.2 merge into their bounding box (npc is a mask; a band's net is
  the names of the nets it covers, joined by commas).
* Same-net shapes of one layer closer than its space without touching are
  bridged (side by side: the gap over their common span, grown to a wire
  width; diagonal or meeting at a corner: a block over both facing corners);
  a connected same-net shape under the layer's minimum area (li.6, m1.6) is
  lengthened at both ends of its longer side (of a square one, along the
  layer's preferred direction, 'either' = vertical) by the same multiple of
  the 5 nm grid, the least that reaches the area.
* ``fixed`` shapes ((layer, net, rect): pins the cell builder draws) are not
  emitted but take part in bridging, minimum area and the checks (a pair of
  two fixed shapes is the builder's own and is not reported).
* The output per net has rectangles inside another dropped and rectangles
  sharing a whole side joined; the union is what was built.

Distances are Euclidean between rectangles, as Magic and the kit's KLayout
deck measure them.
"""
import functools
import math
from dataclasses import dataclass

import yaml

from riglet.route import tracks as T
from riglet.route.space import stub_direction
from riglet.tech.rules import GRID

ROUTING = ("poly", "li1", "met1")
CUTS = ("licon1", "mcon")
NPC = "npc"
OUT_LAYERS = ROUTING + CUTS + (NPC,)
AREA = {"li1": "li_area", "met1": "m1_area"}      # layer -> rule key (area in um^2)
NPC_ENC = "npc_enc_polycon"                       # licon.15
NPC_SPACE = "npc_space"                           # npc.2
NPC_CUT = "licon1"                                # the cut that takes npc around it
NPC_DIFF = "npc_space_licon_diff"                 # licon.4: a diffusion contact from npc


# ---- rules ---------------------------------------------------------------------
@functools.lru_cache(maxsize=None)
def _stack_keys():
    """{layer or cut: rule key of its space} from riglet/tech/stack.yaml."""
    spec = yaml.safe_load(T.STACK_YAML.read_text())
    return {d["name"]: d["space"] for d in spec["layers"] + spec["cuts"]}


@functools.lru_cache(maxsize=None)
def checks(r):
    """{layer: (rule name, need nm)} for spacing, and {layer: (rule name, need nm^2)} for area."""
    keys = _stack_keys()
    space = {name: (r.rule_name(keys[name]), getattr(r, keys[name])) for name in ROUTING + CUTS}
    space[NPC] = (r.rule_name(NPC_SPACE), getattr(r, NPC_SPACE))
    # areas are um^2 in the table: nm^2 here (Rules' attributes convert lengths only)
    area = {L: (r.rule_name(k), int(round(r.um(k) * 1_000_000))) for L, k in AREA.items()}
    return space, area


@functools.lru_cache(maxsize=None)
def widths(r):
    """{routing layer: (rule name, least width nm)} (poly.1a, li.1, m1.1)."""
    spec = yaml.safe_load(T.STACK_YAML.read_text())
    return {d["name"]: (r.rule_name(d["width"]), getattr(r, d["width"])) for d in spec["layers"]}


def narrow(items, need):
    """[(net, bbox, width)] where a net's shapes on one layer, merged, are narrower
    than ``need`` (KLayout's width check, Euclidean, on the union of the net's
    rectangles): ``items`` [(net, rect, fixed)]; a narrow place touching only
    fixed shapes (the PCells' own) is not reported."""
    import klayout.db as kdb
    by = {}
    for net, rect, fx in items:
        by.setdefault(net, []).append((tuple(rect), fx))
    out = []
    for net in sorted(by):
        reg = kdb.Region([kdb.Box(*r) for r, _ in by[net]])
        reg.merge()
        for ep in reg.width_check(need).each():
            bb = ep.bbox()
            box = (bb.left, bb.bottom, bb.right, bb.top)
            if all(fx for r, fx in by[net] if kdb.Box(*r).touches(bb)):
                continue
            out.append((net, box, int(ep.distance())))
    return out


# ---- rectangles ------------------------------------------------------------------
def _gaps(a, b):
    """(dx, dy): gaps between the projections (negative where they overlap)."""
    return max(b[0] - a[2], a[0] - b[2]), max(b[1] - a[3], a[1] - b[3])


def distance(a, b):
    """Euclidean distance of two rectangles, rounded down; <= 0 where they touch
    or overlap (minus the smaller overlap depth)."""
    dx, dy = _gaps(a, b)
    if dx >= 0 and dy >= 0:
        return math.isqrt(dx * dx + dy * dy)
    return max(dx, dy)


def _too_close(a, b, need):
    dx, dy = _gaps(a, b)
    if dx >= 0 and dy >= 0:
        return dx * dx + dy * dy < need * need
    return max(dx, dy) < need


def _touch(a, b):
    """Connected: overlapping, or sharing an edge of positive length (a corner is not)."""
    dx, dy = _gaps(a, b)
    return dx <= 0 and dy <= 0 and (dx < 0 or dy < 0)


def _contains(a, b):
    return a[0] <= b[0] and a[1] <= b[1] and a[2] >= b[2] and a[3] >= b[3]


def _minus(r, cut):
    """r minus cut as a list of rectangles."""
    if cut[0] >= r[2] or cut[2] <= r[0] or cut[1] >= r[3] or cut[3] <= r[1]:
        return [r]
    x1, y1, x2, y2 = r
    out = []
    if cut[0] > x1:
        out.append((x1, y1, cut[0], y2))
    if cut[2] < x2:
        out.append((cut[2], y1, x2, y2))
    mx1, mx2 = max(x1, cut[0]), min(x2, cut[2])
    if cut[1] > y1:
        out.append((mx1, y1, mx2, cut[1]))
    if cut[3] < y2:
        out.append((mx1, cut[3], mx2, y2))
    return out


def _covered(r, rects):
    rest = [r]
    for c in rects:
        rest = [p for q in rest for p in _minus(q, c)]
        if not rest:
            return True
    return not rest


def union_area(rects):
    """Area of the union of rectangles (coordinate compression)."""
    xs = sorted({v for r in rects for v in (r[0], r[2])})
    total = 0
    for xa, xb in zip(xs, xs[1:]):
        iv = sorted((r[1], r[3]) for r in rects if r[0] <= xa and r[2] >= xb)
        cov, cur = 0, None
        for lo, hi in iv:
            if cur is None or lo > cur[1]:
                if cur:
                    cov += cur[1] - cur[0]
                cur = [lo, hi]
            else:
                cur[1] = max(cur[1], hi)
        if cur:
            cov += cur[1] - cur[0]
        total += cov * (xb - xa)
    return total


def _bbox(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


def _pairs(items, reach, key=lambda it: it[1]):
    """Index pairs (a, b) of items whose rectangles (``key``) come within
    ``reach`` of each other in x (a sweep over x; y and the rule test are the
    caller's)."""
    order = sorted(range(len(items)), key=lambda k: key(items[k])[0])
    active = []
    for k in order:
        r = key(items[k])
        active = [m for m in active if key(items[m])[2] + reach > r[0]]
        for m in active:
            s = key(items[m])
            if s[1] - reach < r[3] and r[1] - reach < s[3]:
                yield (m, k) if m < k else (k, m)
        active.append(k)


def _components(rects):
    """Connected groups (lists of indices) of rectangles of one net."""
    from riglet.route.initial import UnionFind
    uf = UnionFind()
    for a, b in _pairs(rects, 1, key=lambda r: r):
        if _touch(rects[a], rects[b]):
            uf.union(a, b)
    groups = {}
    for k in range(len(rects)):
        groups.setdefault(uf.find(k), []).append(k)
    return sorted(groups.values())


def _snap_ok(rect, what):
    for v in rect:
        if v % GRID:
            raise ValueError(f"{what}: coordinate {v} nm off the {GRID} nm grid")
    return rect


def _centred(cx, cy, wx, wy, what):
    if wx % (2 * GRID) or wy % (2 * GRID):
        raise ValueError(f"{what}: size {wx} x {wy} nm cannot be centred on the {GRID} nm grid")
    return _snap_ok((cx - wx // 2, cy - wy // 2, cx + wx // 2, cy + wy // 2), what)


# ---- the grid's coordinates ---------------------------------------------------------
def _wire_at(axis, i, layer):
    t = axis.track(i, layer)
    return t.wire if t is not None else axis.pos[i]


def _cut_at(axis, i, cut):
    t = axis.track(i, cut.above) or axis.track(i, cut.below)
    return t.x if t is not None else axis.pos[i]


def _cut_centre(grid, at, cut):
    return _cut_at(grid.x, at[0], cut), _cut_at(grid.y, at[1], cut)


def _enc(cut, layer):
    """(across, along) enclosure of ``cut`` in ``layer``."""
    if layer == cut.below:
        return cut.enc_below, cut.enc_below_end
    return cut.enc_above, cut.enc_above_end


def _landing(cut, layer, c, orient):
    """The landing of ``cut`` in ``layer`` centred on c, long along 'v' (y) or 'h' (x)."""
    across, along = _enc(cut, layer)
    a, b = cut.size + 2 * across, cut.size + 2 * along
    wx, wy = (a, b) if orient == "v" else (b, a)
    return _centred(c[0], c[1], wx, wy, f"{cut.name} landing in {layer}")


# ---- emission ------------------------------------------------------------------------
def _route_shapes(grid, routed):
    """[(layer, net, rect)] of wires, landings and cuts."""
    st = grid.st
    wires = sorted(set(routed.wires), key=lambda w: (w.run.net, w.layer, w.run.axis, w.run.line,
                                                     w.run.lo, w.run.hi))
    vias = sorted(set(routed.vias), key=lambda v: (v.net, v.at, v.cut))
    for w in wires:
        if w.layer not in ROUTING:
            raise ValueError(f"net {w.run.net}: wire on {w.layer!r}; routing layers are {ROUTING}")
    for v in vias:
        if v.cut not in CUTS:
            raise ValueError(f"net {v.net}: via {v.cut!r} at {v.at}; cuts are {CUTS}")
        i, j = v.at
        if not (0 <= i < len(grid.x) and 0 <= j < len(grid.y)):
            raise ValueError(f"net {v.net}: {v.cut} at {v.at} is off the grid {grid.shape}")

    # (net, layer, point) -> wire directions through it; (net, layer, point) -> [(cut, centre)]
    through = {}
    for w in wires:
        for p in w.run.points():
            through.setdefault((w.run.net, w.layer, p), set()).add(w.run.axis)
    landing_at = {}
    out = []
    for v in vias:
        cut = st.cut(v.cut)
        c = _cut_centre(grid, v.at, cut)
        out.append((v.cut, v.net, _centred(c[0], c[1], cut.size, cut.size, f"{v.cut} of {v.net}")))
        for layer in (cut.below, cut.above):
            landing_at.setdefault((v.net, layer, v.at), []).append((cut, c))
            dirs = through.get((v.net, layer, v.at))
            if not dirs:
                dirs = {stub_direction(st.layer(layer))}
            for o in sorted(dirs):
                out.append((layer, v.net, _landing(cut, layer, c, o)))

    for w in wires:
        run, L = w.run, w.layer
        width = st.layer(L).width
        line_axis, along_axis = (grid.x, grid.y) if run.axis == "v" else (grid.y, grid.x)
        if not 0 <= run.line < len(line_axis) or not 0 <= run.lo <= run.hi < len(along_axis):
            raise ValueError(f"net {run.net}: {L} run {run} is off the grid {grid.shape}")
        t = line_axis.track(run.line, L)
        if t is None:
            raise ValueError(f"net {run.net}: {L} wire along {line_axis.axis} line {run.line} "
                             f"(at {line_axis.pos[run.line]} nm), which has no {L} track")
        k = 1 if run.axis == "v" else 0          # the coordinate along the wire
        lo = _wire_at(along_axis, run.lo, L) - width // 2
        hi = _wire_at(along_axis, run.hi, L) + width // 2
        p_lo, p_hi = run.ends
        for cut, c in landing_at.get((run.net, L, p_lo), ()):
            lo = min(lo, c[k] - cut.size // 2 - _enc(cut, L)[1])
        for cut, c in landing_at.get((run.net, L, p_hi), ()):
            hi = max(hi, c[k] + cut.size // 2 + _enc(cut, L)[1])
        if width % (2 * GRID):
            raise ValueError(f"{L}: width {width} nm cannot be centred on the {GRID} nm grid")
        a1, a2 = t.wire - width // 2, t.wire + width // 2
        rect = (a1, lo, a2, hi) if run.axis == "v" else (lo, a1, hi, a2)
        out.append((L, run.net, _snap_ok(rect, f"{L} wire of {run.net}")))
    return out


def _merge_npc(points, enc, space):
    """npc around each cut centre (``points``: (net, cut rect)), bands closer than
    ``space`` merged into their bounding box."""
    bands = [({net}, (r[0] - enc, r[1] - enc, r[2] + enc, r[3] + enc)) for net, r in points]
    changed = True
    while changed:
        changed = False
        for a in range(len(bands)):
            for b in range(a + 1, len(bands)):
                if _too_close(bands[a][1], bands[b][1], space):
                    nets = bands[a][0] | bands[b][0]
                    bands[a] = (nets, _bbox([bands[a][1], bands[b][1]]))
                    del bands[b]
                    changed = True
                    break
            if changed:
                break
    return [(",".join(sorted(n)), r) for n, r in bands]


def _span(lo, hi, need, lim_lo, lim_hi):
    """[lo, hi] grown about its middle to at least ``need`` long (on the grid),
    kept inside [lim_lo, lim_hi]."""
    if hi - lo >= need:
        return lo, hi
    a = lo - (need - (hi - lo)) // 2 // GRID * GRID
    b = -(-(a + need) // GRID) * GRID
    if b > lim_hi:
        a, b = a - (b - lim_hi), lim_hi
    if a < lim_lo:
        a, b = lim_lo, min(lim_hi, lim_lo + (b - a))
    return a, b


def _bridge(a, b, width):
    """A rectangle filling the gap between two same-net rectangles."""
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    if ox > 0:          # one above the other
        lo, hi = (a, b) if a[1] < b[1] else (b, a)
        x1, x2 = _span(max(a[0], b[0]), min(a[2], b[2]), width, min(a[0], b[0]), max(a[2], b[2]))
        return (x1, lo[3], x2, hi[1])
    if oy > 0:          # side by side
        lo, hi = (a, b) if a[0] < b[0] else (b, a)
        y1, y2 = _span(max(a[1], b[1]), min(a[3], b[3]), width, min(a[1], b[1]), max(a[3], b[3]))
        return (lo[2], y1, hi[0], y2)
    # diagonal (or meeting at a corner): a block over both facing corners
    L, R = (a, b) if a[0] < b[0] else (b, a)
    u = min(L[2] - L[0], R[2] - R[0], width)
    if L[1] < R[1]:     # L below R
        v = min(L[3] - L[1], R[3] - R[1], width)
        return (L[2] - u, L[3] - v, R[0] + u, R[1] + v)
    v = min(L[3] - L[1], R[3] - R[1], width)
    return (L[2] - u, R[3] - v, R[0] + u, L[1] + v)


def fill(net_rects, width, space, area, prefer="vertical"):
    """Bridge and lengthen one net's rectangles of one layer.
    ``net_rects``: [(rect, fixed)]; returns the emitted rectangles added."""
    rects = [r for r, _ in net_rects]
    fixed = [f for _, f in net_rects]
    for _round in range(8):
        added = False
        # bridges
        todo = []
        for a, b in _pairs(rects, space, key=lambda r: r):
            if not _touch(rects[a], rects[b]) and _too_close(rects[a], rects[b], space):
                todo.append(_bridge(rects[a], rects[b], width))
        for br in sorted(set(todo)):
            if br[2] > br[0] and br[3] > br[1] and not _covered(br, rects):
                rects.append(_snap_ok(br, "bridge"))
                fixed.append(False)
                added = True
        if added:
            continue
        # minimum area
        if area:
            for comp in _components(rects):
                rs = [rects[k] for k in comp]
                got = union_area(rs)
                if got >= area or all(fixed[k] for k in comp):
                    continue
                bx = _bbox(rs)
                w, h = bx[2] - bx[0], bx[3] - bx[1]
                horiz = w > h or (w == h and prefer == "horizontal")
                if horiz:
                    ends = [[(r[1], r[3]) for r in rs if r[0] == bx[0]],
                            [(r[1], r[3]) for r in rs if r[2] == bx[2]]]
                else:
                    ends = [[(r[0], r[2]) for r in rs if r[1] == bx[1]],
                            [(r[0], r[2]) for r in rs if r[3] == bx[3]]]
                cross = sum(union_area([(lo, 0, hi, 1) for lo, hi in e]) for e in ends)
                d = -(-(area - got) // (cross * GRID)) * GRID
                for side, e in enumerate(ends):
                    for lo, hi in sorted(set(e)):
                        if horiz:
                            ext = (bx[0] - d, lo, bx[0], hi) if side == 0 else (bx[2], lo, bx[2] + d, hi)
                        else:
                            ext = (lo, bx[1] - d, hi, bx[1]) if side == 0 else (lo, bx[3], hi, bx[3] + d)
                        rects.append(_snap_ok(ext, "area extension"))
                        fixed.append(False)
                added = True
        if not added:
            break
    return rects[len(net_rects):]


def _join(rs):
    """Rectangles of one net with two that abut or overlap along a whole common
    side joined into one (an area extension back onto the shape it lengthens)."""
    rs = sorted(set(rs))
    again = True
    while again:
        again = False
        for a in range(len(rs)):
            for b in range(a + 1, len(rs)):
                A, B = rs[a], rs[b]
                if ((A[1], A[3]) == (B[1], B[3]) and A[2] >= B[0] and B[2] >= A[0]) or \
                        ((A[0], A[2]) == (B[0], B[2]) and A[3] >= B[1] and B[3] >= A[1]):
                    rs[a] = _bbox([A, B])
                    del rs[b]
                    again = True
                    break
            if again:
                break
    return rs


def _tidy(items):
    """Sorted (net, rect): per net, rectangles inside another dropped and
    rectangles sharing a whole side joined (the union stays the same)."""
    by_net = {}
    for net, r in items:
        by_net.setdefault(net, []).append(tuple(r))
    out = []
    for net, rs in by_net.items():
        rs = sorted(set(rs), key=lambda r: (-(r[2] - r[0]) * (r[3] - r[1]), r))
        kept = []
        for r in rs:
            if not any(_contains(k, r) for k in kept):
                kept.append(r)
        out += [(net, r) for r in _join(kept)]
    return sorted(out)


def shapes(grid, routed, r, fixed=()):
    """layer -> sorted [(net, (x1, y1, x2, y2))] for poly, li1, met1, licon1, mcon, npc."""
    st = grid.st
    raw = _route_shapes(grid, routed)
    out = {L: [] for L in OUT_LAYERS}
    for layer, net, rect in raw:
        out[layer].append((net, rect))
    out[NPC] = npc_bands(out[NPC_CUT], r)
    space, area = checks(r)
    for L in ROUTING:
        nets = {}
        for net, rect in out[L]:
            nets.setdefault(net, []).append((rect, False))
        for layer, net, rect in fixed:
            if layer == L and net in nets:
                nets[net].append((tuple(rect), True))
        for net in sorted(nets):
            out[L] += [(net, x) for x in fill(nets[net], st.layer(L).width, space[L][1],
                                                    area.get(L, (None, 0))[1], st.layer(L).direction)]
    return {L: _tidy(out[L]) for L in OUT_LAYERS}


def draw(layout, shp):
    """Add every shape of ``shp`` to a riglet.pcell.geom.Layout."""
    for layer in sorted(shp):
        for _net, rect in shp[layer]:
            layout.add(layer, *rect)
    return layout


# ---- the checker ----------------------------------------------------------------------
@dataclass(frozen=True, order=True)
class Violation:
    layer: str
    rule: str
    net_a: str
    net_b: str
    a: tuple
    b: tuple
    need: int
    got: int

    def __str__(self):
        unit = "nm" if self.b else "nm^2"       # an area has no second shape
        who = f"{self.net_a}/{self.net_b}" if self.net_b else self.net_a
        return f"{self.rule} {self.layer} {who}: {self.got} < {self.need} {unit} at {self.a} {self.b}"


def npc_bands(cuts, r):
    """The npc emission draws around poly contacts ``cuts`` [(net, rect)]:
    [(nets joined by commas, rect)]."""
    return _merge_npc(cuts, getattr(r, NPC_ENC), getattr(r, NPC_SPACE))


def npc_near(bands, diff_cuts, need):
    """[(band, diffusion contact)] where a diffusion contact (licon1 on diffusion,
    the PCells') comes closer than ``need`` to an npc band or lies in it
    (licon.4, licon.4_a: npc is merged from several contacts' bands into their
    bounding box, which can reach a diffusion contact none of them would)."""
    out = []
    for b in bands:
        for d in diff_cuts:
            if _too_close(b[1], d, need) or distance(b[1], d) <= 0:
                out.append((b, tuple(d)))
    return out


def violations(shp, r, fixed=(), diff_cuts=()):
    """Sorted Violations of ``shp`` (from ``shapes``) together with ``fixed``;
    ``diff_cuts``: the cell's diffusion contacts, kept from npc (licon.4)."""
    space, area = checks(r)
    out = []
    need = getattr(r, NPC_DIFF)
    for (nets, band), d in npc_near(shp.get(NPC, ()), diff_cuts, need):
        out.append(Violation(NPC, r.rule_name(NPC_DIFF), nets, "(diffusion contact)", band, d, need,
                             distance(band, d)))
    for L in ROUTING:
        items = [(net, tuple(rect), False) for net, rect in shp.get(L, ())]
        items += [(net, tuple(rect), True) for layer, net, rect in fixed if layer == L]
        rule, need = space[L]
        for a, b in _pairs(items, need):
            A, B = items[a], items[b]
            if A[0] == B[0] or (A[2] and B[2]):
                continue
            if _too_close(A[1], B[1], need):
                (na, ra, _), (nb, rb, _) = sorted((A, B))
                out.append(Violation(L, rule, na, nb, ra, rb, need, distance(ra, rb)))
        rule, need = widths(r)[L]
        for net, where, got in narrow(items, need):
            out.append(Violation(L, rule, net, "", where, where, need, got))
        if L in area:
            rule, need = area[L]
            nets = {}
            for net, rect, fx in items:
                nets.setdefault(net, []).append((rect, fx))
            for net in sorted(nets):
                rs = [x for x, _ in nets[net]]
                for comp in _components(rs):
                    if all(nets[net][k][1] for k in comp):
                        continue
                    got = union_area([rs[k] for k in comp])
                    if got < need:
                        out.append(Violation(L, rule, net, "", _bbox([rs[k] for k in comp]), (),
                                             need, got))
    for L in CUTS + (NPC,):
        items = [(net, tuple(rect)) for net, rect in shp.get(L, ())]
        rule, need = space[L]
        for a, b in _pairs(items, need):
            A, B = items[a], items[b]
            dx, dy = _gaps(A[1], B[1])
            if dx < 0 and dy < 0:
                continue                  # overlapping cuts / npc: one shape
            if _too_close(A[1], B[1], need):
                (na, ra), (nb, rb) = sorted((A, B))
                out.append(Violation(L, rule, na, nb, ra, rb, need, distance(ra, rb)))
    return sorted(set(out))
