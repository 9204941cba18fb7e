"""Routing modification: rip-up and reroute, with layers, of the nets in the
error list, until no two nets' shapes come too close.

Seed paper: "Routing Modifications", "Local Routing Modification", "Global
Routing Modification", "Procedure for rerouting nets".

* ``errors``: every pair of nets whose shapes on one layer (or whose cuts)
  break the space (riglet.route.space: wire squares, landings along their
  wire, cuts, the fixed shapes), and every net left open: the paper's error
  list.
* ``Rerouter``: the initial routing's search, but over (point, layer,
  direction): along a layer's track, or through a cut to the next layer where
  the cut may stand and both landings have room. Equivalent pins, area ports
  and virtual pins as in the initial routing. Costs: length x the layer's
  cost (x NONPREF off its preferred direction), a via VIA.
* ``modify``: each pass rips up every net of the error list and reroutes it;
  a route may still cross another net's shape, at a cost that grows each pass
  (present conflicts) plus the history of the place (negotiated congestion),
  so that the nets settle where they do not meet. Obstacles and fixed shapes
  are never crossed. ``passes`` bounds the rounds (a count). The paper's
  shove-aside (a wire moved to the next track) is what the least-cost reroute
  of a net next to a conflict does.
"""
import heapq
from collections import defaultdict
from dataclasses import dataclass

from riglet.route.initial import RoutingFailed, UnionFind
from riglet.route.model import Routed, Run, Via, Wire
from riglet.route.space import stub_direction

VIA = 1.5          # cost of a via, in units of the mean line spacing
NONPREF = 3.0      # cost factor of wire off a layer's preferred direction


def footprint(routed_net, grid):
    """{(layer, point): kind} of a net's wires and vias: a landing where it has a
    cut, along its wire there (riglet.route.space)."""
    wires, vias = routed_net
    st = grid.st
    land = {}
    for v in vias:
        c = st.cut(v.cut)
        land.setdefault((c.below, v.at), set()).add(v.cut)
        land.setdefault((c.above, v.at), set()).add(v.cut)
    dirs = {}
    out = {}
    for w in wires:
        for p in w.run.points():
            out[(w.layer, p)] = "wire"
            dirs.setdefault((w.layer, p), set()).add(w.run.axis)
    for v in vias:
        out[(v.cut, v.at)] = "cut"
    for (L, p), cuts in land.items():
        d = dirs.get((L, p), set())
        if d == {"h"}:
            k = "landing-h"
        elif d == {"v"}:
            k = "landing-v"
        elif d:
            k = "landing"
        else:
            k = "landing-" + stub_direction(st.layer(L))
        out[(L, p)] = k + "/" + ",".join(sorted(cuts))
    return out


def occupy(space, net, routed_net, grid):
    for (L, p), kind in sorted(footprint(routed_net, grid).items()):
        space.occupy(net, L, p, kind)


def errors(space, routed, grid, terminals=()):
    """Sorted error list: (net_a, net_b, layer, point) where net_a's shape at point
    on layer comes too close to net_b's (or to a fixed shape of net_b)."""
    pin_pts = {(t.net, t.layer, p) for t in terminals if not getattr(t, "port", False) for p in t.points}
    out = set()
    for net in routed.nets():
        for (L, p), kind in sorted(footprint(routed.of(net), grid).items()):
            for other in space.conflicts(net, L, p, kind):
                out.add((min(net, other), max(net, other), L, p))
            if (net, L, p) not in pin_pts and not space.free(net, L, p, kind, fixed_only=True):
                out.add((net, "(fixed)", L, p))
    out |= bridge_errors(space, routed, grid)
    return sorted(out)


def bridge_errors(space, routed, grid):
    """Errors of the bridges emission will add (riglet.route.emit: two shapes of one
    net closer than the layer's space, not touching, are joined by a bridge): a
    bridge that comes too close to another net's shape is an error of the net at
    the grid point nearest the bridge, so that the room model and the emitted
    shapes agree (the seed paper's routing modification then moves the net)."""
    from riglet.route import emit
    out = set()
    gx, gy = grid.x.pos, grid.y.pos

    def nearest(pos, v):
        return min(range(len(pos)), key=lambda k: (abs(pos[k] - v), k))
    for net in routed.nets():
        wires, vias = routed.of(net)
        by_layer = {}
        for L, _n, rect in emit._route_shapes(grid, Routed(wires, vias)):
            if L in emit.ROUTING:
                by_layer.setdefault(L, []).append(rect)
        for L, rects in sorted(by_layer.items()):
            s = space.space[L]
            width = grid.st.layer(L).width
            items = [(r, False) for r in rects] + [(r, True) for r in space.fixed_rects(net, L)]
            allr = [r for r, _ in items]
            for a, b in emit._pairs(items, s, key=lambda it: it[0]):
                (ra, fa), (rb, fb) = items[a], items[b]
                if (fa and fb) or emit._touch(ra, rb) or not emit._too_close(ra, rb, s):
                    continue
                br = emit._bridge(ra, rb, width)
                if br[2] <= br[0] or br[3] <= br[1] or emit._covered(br, allr):
                    continue
                others = space.rect_conflicts(net, L, br)
                if others:
                    p = (nearest(gx, (br[0] + br[2]) / 2), nearest(gy, (br[1] + br[3]) / 2))
                    for o in others:
                        out.add((min(net, o), max(net, o), L, p))
    return out


@dataclass
class Stats:
    passes: int = 0
    reroutes: int = 0
    failed: int = 0


class Rerouter:
    def __init__(self, grid, space, terminals, layer_cost=None):
        self.g, self.space, self.st = grid, space, grid.st
        self.terms = list(terminals)
        self.names = list(self.st.names)
        self.ports = {(p, t.layer) for t in self.terms if getattr(t, "port", False) for p in t.points}
        self.pref = {L.name: {"vertical": "v", "horizontal": "h"}.get(L.direction, "either")
                     for L in self.st.layers}
        self.lcost = layer_cost or {L.name: L.cost for L in self.st.layers}
        nx, ny = grid.shape
        self.nx, self.ny = nx, ny
        sx = (grid.x.pos[-1] - grid.x.pos[0]) / max(1, nx - 1)
        sy = (grid.y.pos[-1] - grid.y.pos[0]) / max(1, ny - 1)
        self.unit = (sx + sy) / 2
        self.soft = None          # (present-conflict factor, history {(layer, point): cost})
        self.blockers = set()
        self._conf = {}           # conflicts per shape during one route(): the others stay put

    def _moves(self, p, L):
        i, j = p
        if L in self.g.x.lines[i].tracks:
            for jj in (j - 1, j + 1):
                if 0 <= jj < self.ny:
                    yield (i, jj), "v"
        if L in self.g.y.lines[j].tracks:
            for ii in (i - 1, i + 1):
                if 0 <= ii < self.nx:
                    yield (ii, j), "h"

    def _present(self, p, L):
        return L in self.g.x.lines[p[0]].tracks or L in self.g.y.lines[p[1]].tracks

    def _cut_ok(self, net, p, a, b):
        lo, hi = (a, b) if self.names.index(a) < self.names.index(b) else (b, a)
        cut = self.st.cut_between(lo, hi).name
        return self._present(p, a) and self._present(p, b) and not self.space.blocked(net, cut, p)

    def _penalty(self, net, L, p, kind, fo):
        """None where the shape may not go (an obstacle, a fixed shape, or in hard
        mode another net's shape); else its extra cost (soft mode: the present
        conflicts and the history of the place)."""
        sp = self.space
        if not sp.fixed_ok(net, L, p, kind):
            return None
        if fo:
            return 0.0
        key = (net, L, p, kind)
        conf = self._conf.get(key)
        if conf is None:
            conf = self._conf[key] = sp.conflicts(net, L, p, kind)
        if self.soft is None:
            return None if conf else 0.0
        pres, hist = self.soft
        return (pres * len(conf) + hist.get((L, p), 0.0)) * self.unit

    def search(self, net, sources, targets, own_pts, ignore=False, landed=None):
        """Cheapest path over states (point, layer, o, v) from ``sources`` to
        ``targets`` (sets of (point, layer)): o the direction of the layer at the
        point ('h' or 'v': of the wire, or of the landing a cut put there), v
        whether a cut put a landing there. A landing lies along its wire, so
        turning at a landing needs the landing's room both ways."""
        sp = self.space
        fo = ignore          # fixed shapes only: other nets' routes do not count
        shaped = targets - self.ports     # pin points with a shape of their own
        dist, prev = {}, {}
        heap = []
        landed = landed or {}
        for (p, L) in sorted(sources):
            # where the net's own route already put a landing, it lies along its wire:
            # leaving that way is free, turning needs the landing's room both ways
            kind = landed.get((p, L))
            starts = [(o, "") for o in ("h", "v")]
            if kind and kind.startswith("landing-"):
                base, cuts = kind.split("/")
                starts = [(base[-1], cuts)]
            for o, v0 in starts:
                s = (p, L, o, v0)
                dist[s] = 0.0
                heapq.heappush(heap, (0.0, s))
        end = None
        while heap:
            c, s = heapq.heappop(heap)
            if dist.get(s, float("inf")) < c:
                continue
            p, L, o, v = s
            if (p, L) in targets and (p, L) not in sources:
                end = s
                break
            for q, d in self._moves(p, L):
                extra = 0.0
                if v and d != o:
                    e = self._penalty(net, L, p, "landing/" + v, fo)
                    if e is None:
                        continue
                    extra += e
                if (q, L) not in shaped and (q, L) not in own_pts:
                    e = self._penalty(net, L, q, "wire", fo)
                    if e is None:
                        continue
                    extra += e
                length = abs(self.g.x.pos[q[0]] - self.g.x.pos[p[0]]) + abs(self.g.y.pos[q[1]] - self.g.y.pos[p[1]])
                f = self.lcost[L] * (1 if self.pref[L] in (d, "either") else NONPREF)
                t = (q, L, d, "")
                nc = c + length * f + extra
                if nc < dist.get(t, float("inf")):
                    dist[t] = nc
                    prev[t] = s
                    heapq.heappush(heap, (nc, t))
            # a cut here: this layer's landing along o (a landing with no wire lies
            # along the layer's stub direction), the next layer's along either way
            if v and o != sp.stub[L]:
                continue
            k = self.names.index(L)
            for kk in (k - 1, k + 1):
                if not 0 <= kk < len(self.names):
                    continue
                L2 = self.names[kk]
                if not self._cut_ok(net, p, L, L2):
                    continue
                cut = self.st.cut_between(*sorted((L, L2), key=self.names.index)).name
                # a landing may be larger than the pin it sits on: always checked
                e1 = self._penalty(net, L, p, f"landing-{o}/{cut}", fo)
                if e1 is None:
                    continue
                for o2 in ("h", "v"):
                    if (p, L2) in targets and (p, L2) not in shaped and o2 != sp.stub[L2]:
                        continue     # ends here: a landing with no wire lies the stub way
                    e2 = self._penalty(net, L2, p, f"landing-{o2}/{cut}", fo)
                    if e2 is None:
                        continue
                    e3 = self._penalty(net, cut, p, "cut", fo)
                    if e3 is None:
                        continue
                    t = (p, L2, o2, cut)
                    nc = c + VIA * self.unit + e1 + e2 + e3
                    if nc < dist.get(t, float("inf")):
                        dist[t] = nc
                        prev[t] = s
                        heapq.heappush(heap, (nc, t))
        if end is None:
            return None
        path = [end]
        while path[-1] in prev:
            path.append(prev[path[-1]])
        out = []
        for (p, L, _o, _v) in path[::-1]:
            if not out or out[-1] != (p, L):
                out.append((p, L))
        return out

    def route(self, net):
        """Route ``net`` from its pins with layers, among the others' shapes in
        ``space``; returns (wires, vias) or raises RoutingFailed."""
        self._conf = {}
        comps = defaultdict(set)
        virt = defaultdict(set)
        for t in self.terms:
            if t.net != net:
                continue
            pts = t.points
            if getattr(t, "port", False):
                # an area port: only where the net's shape has room now
                pts = [p for p in pts if self.space.free(net, t.layer, p, "wire")]
            (virt if getattr(t, "virtual", False) else comps)[t.component].update((p, t.layer) for p in pts)
        # an area port is reached at one of its points: the others are not the net's
        # (the port comes last, so searches start from real pins)
        ports = {t.component for t in self.terms if t.net == net and getattr(t, "port", False)}
        keys = sorted(comps, key=lambda k: (k in ports, k))
        if len(keys) < 2:
            return [], []
        uf = UnionFind()
        where = {}
        for k in keys:
            for s in comps[k]:
                if s in where:
                    uf.union(where[s], k)
                else:
                    where[s] = k
        vwhere = {s: k for k in sorted(virt) for s in virt[k] if s not in where}
        paths = []
        while True:
            real = sorted({uf.find(k) for k in keys}, key=lambda k: (k in ports, k))
            if len(real) < 2:
                break
            src = real[0]
            own = {s for s, k in where.items() if uf.find(k) == src}
            targets = {s for s, k in where.items() if uf.find(k) != src}
            targets |= {s for s, k in vwhere.items() if uf.find(k) != src}
            ws, vs = to_wires(net, paths, self.g)
            landed = footprint((ws, vs), self.g)
            path = self.search(net, own, targets, own - self.ports, landed=landed)
            if path is None:
                alt = self.search(net, own, targets, own - self.ports, ignore=True, landed=landed)
                self.blockers = set()
                if alt is not None:
                    ws, vs = to_wires(net, [alt], self.g)
                    for (L, p), kind in footprint((ws, vs), self.g).items():
                        self.blockers |= self.space.conflicts(net, L, p, kind)
                raise RoutingFailed(f"net {net}: no legal path with layers between its pins"
                                    + (f" (blocked by {', '.join(sorted(self.blockers))})" if self.blockers else ""))
            paths.append(path)
            dest = where.get(path[-1], vwhere.get(path[-1]))
            if dest in ports:
                where = {s: k for s, k in where.items() if k != dest or s == path[-1]}
            for s in path:
                where.setdefault(s, src)
            uf.union(src, dest)
            wires, vias = to_wires(net, [path], self.g)
            occupy(self.space, net, (wires, vias), self.g)
            # the net's own cuts now count against its next cuts (cut spacing)
            self._conf = {k: v for k, v in self._conf.items() if k[1] not in self.space.cuts}
        return to_wires(net, paths, self.g)


def to_wires(net, paths, grid):
    """Runs (one per straight piece of one layer) and vias of (point, layer) paths."""
    st = grid.st
    names = list(st.names)
    wires, vias = [], set()
    for path in paths:
        k = 0
        while k < len(path) - 1:
            (p, L), (q, L2) = path[k], path[k + 1]
            if p == q:
                a, b = sorted((names.index(L), names.index(L2)))
                vias.add(Via(net, p, st.cut_between(names[a], names[b]).name))
                k += 1
                continue
            axis = "v" if p[0] == q[0] else "h"
            m = k + 1
            while m + 1 < len(path) and path[m + 1][1] == L and path[m + 1][0] != path[m][0] and \
                    (("v" if path[m][0][0] == path[m + 1][0][0] else "h") == axis):
                m += 1
            a, b = path[k][0], path[m][0]
            if axis == "v":
                wires.append(Wire(Run(net, "v", a[0], min(a[1], b[1]), max(a[1], b[1])), L))
            else:
                wires.append(Wire(Run(net, "h", a[1], min(a[0], b[0]), max(a[0], b[0])), L))
            k = m
    return wires, sorted(vias, key=lambda v: (v.at, v.cut))


PRES0, GROWTH, HIST_STEP, PRES_MAX = 0.5, 1.2, 0.5, 20.0


def modify(grid, space, routed, terminals, passes=30):
    """Rip up the nets of the error list and reroute them with layers, one by
    one, by negotiation: a route may still cross another net's shape, at a cost
    that grows each pass (present conflicts x PRES0 x GROWTH^pass, at most
    PRES_MAX, so that the search keeps telling paths apart) plus the history of
    the place (HIST_STEP for every pass it was in conflict), until
    the error list is empty or ``passes`` rounds are done (a count). Obstacles
    and fixed shapes are never crossed. ``space`` holds the fixed shapes;
    returns (routed, errors, Stats)."""
    rr = Rerouter(grid, space, terminals)
    nets = {n: routed.of(n) for n in routed.nets()}
    for t in terminals:
        nets.setdefault(t.net, ([], []))
    for n in sorted(nets):
        occupy(space, n, nets[n], grid)
    st = Stats()
    order = {n: k for k, n in enumerate(sorted(nets, key=lambda n: (_span(grid, terminals, n), n)))}
    hist = {}

    def current():
        return Routed([w for n in sorted(nets) for w in nets[n][0]],
                      [v for n in sorted(nets) for v in nets[n][1]])

    def all_errors():
        errs = errors(space, current(), grid, terminals)
        errs += [(n, "(open)", "", ()) for n in sorted(nets)
                 if not connected(nets[n], terminals, n, grid.st)]
        return errs

    errs = all_errors()
    pres = PRES0
    while errs and st.passes < passes:
        st.passes += 1
        for _a, _b, L, p in errs:
            if L:
                hist[(L, p)] = hist.get((L, p), 0.0) + HIST_STEP
        rr.soft = (pres, hist)
        bad = sorted({n for e in errs for n in e[:2] if n in nets}, key=order.get)
        for n in bad:
            space.release(n)
            st.reroutes += 1
            try:
                nets[n] = rr.route(n)
            except RoutingFailed:
                st.failed += 1
            space.release(n)
            occupy(space, n, nets[n], grid)
        pres = min(pres * GROWTH, PRES_MAX)
        errs = all_errors()
    rr.soft = None
    return current(), errs, st


def _span(grid, terminals, net):
    xs = [grid.x.pos[p[0]] for t in terminals if t.net == net for p in t.points]
    ys = [grid.y.pos[p[1]] for t in terminals if t.net == net for p in t.points]
    return (max(xs) - min(xs) + max(ys) - min(ys)) if xs else 0


def connected(routed_net, terminals, net, st):
    """Every non-virtual component of the net is joined by its wires and vias; an
    area port (a terminal with ``port``) is reached where one of its points lies
    on the joined route."""
    comps = {}
    ports = set()
    for t in terminals:
        if t.net != net or getattr(t, "virtual", False):
            continue
        if getattr(t, "port", False):
            ports.update((p, t.layer) for p in t.points)
        else:
            comps.setdefault(t.component, set()).update((p, t.layer) for p in t.points)
    if len(comps) < 2 and not ports:
        return True
    wires, vias = routed_net
    uf = UnionFind()
    on_route = set()
    for w in wires:
        pts = w.run.points()
        on_route.update((a, w.layer) for a in pts)
        for a, b in zip(pts, pts[1:]):
            uf.union((a, w.layer), (b, w.layer))
    for v in vias:
        c = st.cut(v.cut)
        on_route.update({(v.at, c.below), (v.at, c.above)})
        uf.union((v.at, c.below), (v.at, c.above))
    for pts in comps.values():
        lst = sorted(pts)
        for s in lst[1:]:
            uf.union(lst[0], s)
    roots = {uf.find(sorted(pts)[0]) for pts in comps.values()}
    if len(roots) > 1:
        return False
    if ports:
        reached = {uf.find(s) for s in ports & on_route}
        return bool(reached) and (not roots or roots <= reached)
    return True
