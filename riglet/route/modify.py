"""Routing modification: rip-up and reroute, with layers, of the nets in the
error list, until no two nets' shapes come too close.

Seed paper: "Routing Modifications", "Local Routing Modification", "Global
Routing Modification", "Procedure for rerouting nets".

* ``errors``: every pair of nets whose shapes on one layer (or whose cuts)
  break the space (riglet.route.space: wire squares, landings along their
  wire, cuts, the fixed shapes), every shape emission will add that comes
  too close to another net (``fill_errors``: emission's own fill, so that the
  room model and the emitted shapes agree), and every net left open: the
  paper's error list.
* ``Rerouter``: the initial routing's search, but over (point, layer,
  direction): along a layer's track, or through a cut to the next layer where
  the cut may stand and both landings have room. Equivalent pins, area ports
  and virtual pins as in the initial routing. Costs: length x the layer's
  cost (x NONPREF off its preferred direction), a via VIA. It may keep part
  of a net's route and search only inside a window (a windowed reroute).
* ``modify``: each pass rips up every net of the error list and reroutes it
  by negotiation: a route may still cross another net's shape, at a cost
  that grows each pass (present conflicts) plus the history of the place, so
  that the nets settle where they do not meet. Then the paper's local
  modification (``_local``): each net still in error rerouted in hard mode
  (meeting no other net) inside a window around its errors, widened step by
  step (WINDOWS), the rest of its route kept; the paper's shove-aside (a
  wire moved to the next track to make room) is what such a reroute of a
  net beside a conflict does. When ``passes`` (a count) are spent with
  errors left, the paper's global modification (``_global``): each net in
  error ripped up whole and rerouted in hard mode, then each pair of nets
  in error both ripped up, their routes kept aside, rerouted one after the
  other in either order and restored where either fails. A local or global
  change is kept only where the nets it moved are then in no error.
  Obstacles and fixed shapes are never crossed. riglet.route.route iterates
  this with layer assignment (the paper's loop).
"""
import heapq
from collections import defaultdict
from dataclasses import dataclass

from riglet.route.initial import RoutingFailed, UnionFind
from riglet.route.model import Routed, Run, Via, Wire
from riglet.route.space import stub_direction

KEPT = "(kept)"     # component key of a kept piece of a net's route (Rerouter.route)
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


# A pin a block router reaches (an area port with ``access``) keeps room, where
# the net's route meets it, for the block router's mcon and its met1 landing: the
# reservation, a shape of the net in the room model that emission does not draw.
RESERVE = {"mcon": "cut", "met1": "landing-h/mcon"}


def reservation(space, p):
    """{(layer, point): kind} of the reservation at p."""
    return {(L, p): kind for L, kind in RESERVE.items()}


def _reserve(space, net, fp):
    """Choose where ``net`` keeps room for access: among its route's li1 points on
    its access port (``fp``: the route's footprint), the first (in point order)
    whose reservation meets no other net and no fixed shape, else the first."""
    pts = sorted(p for (L, p) in fp if L == "li1" and p in space.access.get(net, ()))
    if not pts:
        space.reserve.pop(net, None)
        return
    for p in pts:
        if all(space.free(net, L, q, kind) for (L, q), kind in reservation(space, p).items()):
            space.reserve[net] = p
            return
    space.reserve[net] = pts[0]


def with_reserve(space, net, fp):
    """Footprint ``fp`` of ``net`` with the net's reservation added, if it has one."""
    if net in space.reserve:
        for k, kind in reservation(space, space.reserve[net]).items():
            fp.setdefault(k, kind)
    return fp


def shapes_of(space, net, routed_net, grid):
    """The net's footprint with its reservation, chosen anew (``_reserve``)."""
    fp = footprint(routed_net, grid)
    if net in space.access:
        _reserve(space, net, fp)
    return with_reserve(space, net, fp)


def occupy(space, net, routed_net, grid):
    for (L, p), kind in sorted(shapes_of(space, net, routed_net, grid).items()):
        space.occupy(net, L, p, kind)


def errors(space, routed, grid, terminals=()):
    """Sorted error list: (net_a, net_b, layer, point) where net_a's shape at point
    on layer comes too close to net_b's (or to a fixed shape of net_b)."""
    pin_pts = {(t.net, t.layer, p) for t in terminals if not getattr(t, "port", False) for p in t.points}
    out = set()
    for net in routed.nets():
        fp = with_reserve(space, net, footprint(routed.of(net), grid))
        for (L, p), kind in sorted(fp.items()):
            for other in space.conflicts(net, L, p, kind):
                out.add((min(net, other), max(net, other), L, p))
            # at a pin the wire square is the pin's own shape; a landing there may be
            # larger than the pin and is checked like any other
            if ((net, L, p) not in pin_pts or kind.startswith("landing")) and \
                    not space.free(net, L, p, kind, fixed_only=True):
                out.add((net, "(fixed)", L, p))
    out |= fill_errors(space, routed, grid)
    out |= npc_errors(space, routed, grid)
    return sorted(out)


def npc_errors(space, routed, grid):
    """Errors of the npc emission draws around the poly contacts of every net
    (riglet.route.emit.npc_bands: bands closer than npc.2 merged into their
    bounding box) that comes closer than licon.4 to a diffusion contact of the
    cell (``space.diff_cuts``): an error (net, "(npc)") of each net with a
    contact in that band, at its contacts there."""
    if not space.npc or not space.diff_cuts:
        return set()
    from riglet.route import emit
    enc, sp, need = space.npc
    cuts = [(n, tuple(r), v) for v in routed.vias if v.cut == emit.NPC_CUT
            for L, n, r in emit._route_shapes(grid, Routed([], [v])) if L == emit.NPC_CUT]
    bands = emit._merge_npc([(n, r) for n, r, _v in cuts], enc, sp)
    out = set()
    for (nets, band), _d in emit.npc_near(bands, space.diff_cuts, need):
        for n, r, v in cuts:
            if n in nets.split(",") and emit.distance(band, r) <= 0:
                out.add((n, "(npc)", emit.NPC_CUT, v.at))
    return out


def fill_errors(space, routed, grid):
    """Errors of the shapes emission adds (riglet.route.emit.fill: the bridges
    between two shapes of one net closer than the layer's space, in as many
    rounds as emission takes, and the lengthening of a shape below the layer's
    least area): an added shape that comes too close to another net's shape is
    an error of the pair, and a place where the net's shapes with the added
    ones are narrower than the layer's width (riglet.route.emit.narrow) an
    error (net, "(width)"), each at the net's grid points whose shapes meet it
    (else the nearest), so that the room model and the emitted shapes agree
    (the seed paper's routing modification then moves the net). The same
    functions draw and check them in emission."""
    from riglet.route import emit
    out = set()
    gx, gy = grid.x.pos, grid.y.pos

    def nearest(pos, v):
        return min(range(len(pos)), key=lambda k: (abs(pos[k] - v), k))
    for net in routed.nets():
        wires, vias = routed.of(net)
        own = footprint((wires, vias), grid)
        by_layer = {}
        for L, _n, rect in emit._route_shapes(grid, Routed(wires, vias)):
            if L in emit.ROUTING:
                by_layer.setdefault(L, []).append(tuple(rect))
        for L, rects in sorted(by_layer.items()):
            key = (net, L, tuple(sorted(rects)))
            got = space._fill.get(key)
            if got is None:
                layer = grid.st.layer(L)
                fixed = space.fixed_rects(net, L)
                items = [(r, False) for r in rects] + [(r, True) for r in fixed]
                added = emit.fill(items, layer.width, space.space[L], space.area.get(L, 0),
                                  layer.direction)
                thin = emit.narrow([(net, r, False) for r in rects + added] +
                                   [(net, r, True) for r in fixed], layer.width)
                got = space._fill[key] = (added, [box for _n, box, _w in thin])

            def at(box):
                # the error lies where the net's own shapes meet the shape (the
                # history of those places steers the net's next route away)
                pts = [q for (L2, q), kind in own.items() if L2 == L
                       and emit.distance(space.rect(L, q, kind), box) <= 0]
                return pts or [(nearest(gx, (box[0] + box[2]) / 2), nearest(gy, (box[1] + box[3]) / 2))]
            added, thin = got
            for br in added:
                for o in space.rect_conflicts(net, L, br):
                    for p in at(br):
                        out.add((min(net, o), max(net, o), L, p))
            for box in thin:
                for p in at(box):
                    out.add((net, "(width)", L, p))
    return out


@dataclass
class Stats:
    passes: int = 0
    reroutes: int = 0
    failed: int = 0
    windowed: int = 0      # nets rerouted by local or global modification, kept (_windowed)
    pairs: int = 0         # pairs rerouted by global modification, kept (_pair)
    access: dict = None    # {net: point}: where each access port keeps room (RESERVE)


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

    def _access(self, net, q, L, targets, fo):
        """Extra cost of ending on (q, L) where it is a point of the net's access
        port: its reservation's (RESERVE) penalties; None where the reservation
        may not stand there; 0 elsewhere."""
        if L != "li1" or (q, L) not in targets or q not in self.space.access.get(net, ()):
            return 0.0
        pen = [self._penalty(net, L2, q2, kind, fo) for (L2, q2), kind in reservation(self.space, q).items()]
        return None if None in pen else sum(pen)

    def search(self, net, sources, targets, own_pts, ignore=False, landed=None, window=None):
        """Cheapest path over states (point, layer, o, v) from ``sources`` to
        ``targets`` (sets of (point, layer)): o the direction of the layer at the
        point ('h' or 'v': of the wire, or of the landing a cut put there), v
        whether a cut put a landing there. A landing lies along its wire, so
        turning at a landing needs the landing's room both ways. ``window``
        (i0, i1, j0, j1): the path keeps to the grid points inside it, leaving
        the sources or reaching a target on its edge."""
        sp = self.space
        inside = _inside(window)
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
                if not inside(q) and (q, L) not in targets:
                    continue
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
                e = self._access(net, q, L, targets, fo)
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
            if (v and o != sp.stub[L]) or not inside(p):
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
                    e4 = self._access(net, p, L2, targets, fo)
                    if e4 is None:
                        continue
                    t = (p, L2, o2, cut)
                    nc = c + VIA * self.unit + e1 + e2 + e3 + e4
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

    def route(self, net, keep=None, window=None):
        """Route ``net`` from its pins with layers, among the others' shapes in
        ``space``; returns (wires, vias) or raises RoutingFailed. ``keep``: the
        part of the net's route that stays (wires, vias; already in ``space``):
        each of its pieces that touches a pin joins that pin's component, the
        others are dropped; the new paths keep to ``window`` (see ``search``),
        and the kept ends that no path used are cut back (``prune``)."""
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
        def order(k):
            return (k in ports, k[0] == KEPT, k)
        keys = sorted(comps, key=order)
        kept = ([], [])
        if keep is not None:
            pin_pts = set().union(*comps.values()) if comps else set()
            for k, (piece, ws, vs) in enumerate(pieces(net, keep, self.st)):
                if piece & pin_pts:
                    comps[(KEPT, k)] = piece
                    kept[0].extend(ws)
                    kept[1].extend(vs)
            keys = sorted(comps, key=order)
        if len(keys) < 2:
            return kept if keep is not None else ([], [])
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
            real = sorted({uf.find(k) for k in keys}, key=order)
            if len(real) < 2:
                break
            src = real[0]
            own = {s for s, k in where.items() if uf.find(k) == src}
            targets = {s for s, k in where.items() if uf.find(k) != src}
            targets |= {s for s, k in vwhere.items() if uf.find(k) != src}
            ws, vs = to_wires(net, paths, self.g)
            landed = footprint((ws + kept[0], vs + kept[1]), self.g)
            path = self.search(net, own, targets, own - self.ports, landed=landed, window=window)
            if path is None:
                self.blockers = set()
                if window is None:
                    alt = self.search(net, own, targets, own - self.ports, ignore=True, landed=landed)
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
        ws, vs = to_wires(net, paths, self.g)
        if keep is None:
            return ws, vs
        pins = {s for t in self.terms if t.net == net and not getattr(t, "virtual", False)
                for s in ((p, t.layer) for p in t.points)}
        return prune(net, (kept[0] + ws, kept[1] + vs), pins, self.st)


def _inside(window):
    if window is None:
        return lambda q: True
    i0, i1, j0, j1 = window

    def inside(q):
        return i0 <= q[0] <= i1 and j0 <= q[1] <= j1
    return inside


def _edges(routed_net):
    """A net's route as unit steps {((p, L), (q, L))}, lone points {(p, L, axis)}
    (its one-point wires) and cuts {(p, cut)}."""
    wires, vias = routed_net
    steps, dots = set(), set()
    for w in wires:
        pts = w.run.points()
        if len(pts) == 1:
            dots.add((pts[0], w.layer, w.run.axis))
        steps.update(((a, w.layer), (b, w.layer)) for a, b in zip(pts, pts[1:]))
    return steps, dots, {(v.at, v.cut) for v in vias}


def _runs(net, steps, dots, vias):
    """Wires (one per maximal straight piece; a lone point where no piece covers
    it) and Vias of unit steps, lone points and cuts."""
    segs = defaultdict(set)
    covered = set()
    for (a, L), (b, _L) in steps:
        covered.update({(a, L), (b, L)})
        if a[0] == b[0]:
            segs[(L, "v", a[0])].add(min(a[1], b[1]))
        else:
            segs[(L, "h", a[1])].add(min(a[0], b[0]))
    wires = []
    for (L, axis, line), ks in sorted(segs.items()):
        ks = sorted(ks)
        lo = ks[0]
        for k, k2 in zip(ks, ks[1:] + [None]):
            if k2 != k + 1:
                wires.append(Wire(Run(net, axis, line, lo, k + 1), L))
                lo = k2
    for p, L, axis in sorted(d for d in dots if d[:2] not in covered):
        wires.append(Wire(Run(net, axis, p[0] if axis == "v" else p[1], p[1] if axis == "v" else p[0],
                              p[1] if axis == "v" else p[0]), L))
    return wires, sorted((Via(net, p, c) for p, c in vias), key=lambda v: (v.at, v.cut))


def _adjacency(steps, dots, vias, st):
    adj = defaultdict(set)
    for a, b in steps:
        adj[a].add(b)
        adj[b].add(a)
    for p, L, _axis in dots:
        adj[(p, L)]
    for p, c in vias:
        cut = st.cut(c)
        a, b = (p, cut.below), (p, cut.above)
        adj[a].add(b)
        adj[b].add(a)
    return adj


def window_cut(net, routed_net, window):
    """The part of a net's route outside ``window``: wires cut where they enter
    it, its vias and lone points inside it dropped."""
    inside = _inside(window)
    steps, dots, vias = _edges(routed_net)
    steps = {e for e in steps if not inside(e[0][0]) and not inside(e[1][0])}
    return _runs(net, steps, {d for d in dots if not inside(d[0])},
                 {(p, c) for p, c in vias if not inside(p)})


def pieces(net, routed_net, st):
    """The connected pieces of a net's route: [(points {(p, L)}, wires, vias)],
    in the order of their least point."""
    steps, dots, vias = _edges(routed_net)
    adj = _adjacency(steps, dots, vias, st)
    uf = UnionFind()
    for n, ms in adj.items():
        uf.find(n)
        for m in ms:
            uf.union(n, m)
    groups = defaultdict(set)
    for n in adj:
        groups[uf.find(n)].add(n)
    out = []
    for pts in sorted(groups.values(), key=min):
        ws, vs = _runs(net, {e for e in steps if e[0] in pts}, {d for d in dots if d[:2] in pts},
                       {(p, c) for p, c in vias if (p, st.cut(c).below) in pts})
        out.append((pts, ws, vs))
    return out


def prune(net, routed_net, keep_pts, st):
    """Cut back the ends of a net's route that reach no pin: a point of the route
    with at most one neighbour (along a wire or through a via) that is not in
    ``keep_pts`` goes, until none is left."""
    steps, dots, vias = _edges(routed_net)
    adj = _adjacency(steps, dots, vias, st)
    leaves = sorted(n for n in adj if len(adj[n]) <= 1 and n not in keep_pts)
    while leaves:
        n = leaves.pop()
        if n not in adj:
            continue
        for m in adj.pop(n):
            adj[m].discard(n)
            if len(adj[m]) <= 1 and m not in keep_pts:
                leaves.append(m)
    steps = {(a, b) for a, b in steps if a in adj and b in adj}
    vias = {(p, c) for p, c in vias if (p, st.cut(c).below) in adj and (p, st.cut(c).above) in adj}
    return _runs(net, steps, {d for d in dots if d[:2] in adj}, vias)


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
    space.access = {}
    for t in terminals:
        if getattr(t, "port", False) and getattr(t, "access", False):
            space.access.setdefault(t.net, set()).update(t.points)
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
            st.reroutes += 1
            space.release(n)
            try:
                nets[n] = rr.route(n)
            except RoutingFailed:
                st.failed += 1
            space.release(n)
            occupy(space, n, nets[n], grid)
        pres = min(pres * GROWTH, PRES_MAX)
        errs = all_errors()
        if errs:
            errs = _local(rr, grid, space, nets, terminals, errs, order, st, all_errors)
    if errs:
        errs = _global(rr, grid, space, nets, terminals, errs, order, st, all_errors)
    rr.soft = None
    st.access = dict(space.reserve)
    return current(), errs, st


def _at(errs):
    at = defaultdict(set)
    for a, b, L, p in errs:
        if L:
            at[a].add(p)
            at[b].add(p)
    return at


def _local(rr, grid, space, nets, terminals, errs, order, st, all_errors):
    """The seed paper's local modification, after a pass of negotiation: each net
    still in error rerouted in hard mode (meeting no other net) inside a window
    around its errors, widened through WINDOWS (``_windowed``), kept only where
    the net is then in no error. Returns the error list after it."""
    rr.soft = None
    at = _at(errs)
    changed = False
    for n in sorted(at, key=lambda n: order.get(n, -1)):
        if n in nets and not clean(space, grid, terminals, n, nets[n]):
            changed |= _windowed(rr, grid, space, nets, n, at[n], st, WINDOWS)
    return all_errors() if changed else errs


def _global(rr, grid, space, nets, terminals, errs, order, st, all_errors):
    """The seed paper's global modification, when the passes are spent with
    errors left: each net in error ripped up whole and rerouted in hard mode;
    then each pair of nets still in error both ripped up, their routes kept
    aside, and rerouted one after the other (``_pair``), restored where either
    fails. Each change is kept only where the nets it moved are then in no
    error. Returns the error list after it."""
    rr.soft = None
    at = _at(errs)
    changed = False
    for n in sorted(at, key=lambda n: order.get(n, -1)):
        if n in nets and not clean(space, grid, terminals, n, nets[n]):
            changed |= _windowed(rr, grid, space, nets, n, at[n], st, (None,))
    if changed:
        errs = all_errors()
    pairs = sorted({(a, b) for a, b, L, _p in errs if L and a in nets and b in nets},
                   key=lambda ab: (order.get(ab[0], -1), order.get(ab[1], -1), ab))
    changed = False
    for a, b in pairs:
        if not (clean(space, grid, terminals, a, nets[a]) and clean(space, grid, terminals, b, nets[b])):
            changed |= _pair(rr, grid, space, nets, terminals, a, b, st)
    return all_errors() if changed else errs


def _pair(rr, grid, space, nets, terminals, a, b, st):
    """Nets a and b ripped up together (their routes kept aside) and rerouted in
    hard mode, a first then b, else b first then a; kept where both route and
    both are then in no error, else both restored."""
    old = {a: nets[a], b: nets[b]}
    for first, second in ((a, b), (b, a)):
        space.release(first)
        space.release(second)
        new = {}
        for n in (first, second):
            try:
                new[n] = rr.route(n)
            except RoutingFailed:
                break
            occupy(space, n, new[n], grid)
        if len(new) == 2 and all(clean(space, grid, terminals, n, new[n]) for n in new):
            nets.update(new)
            st.pairs += 1
            return True
        space.release(first)
        space.release(second)
        occupy(space, a, old[a], grid)
        occupy(space, b, old[b], grid)
    return False


def clean(space, grid, terminals, n, routed_n):
    """Net ``n`` (its route ``routed_n`` in ``space``) is connected and in no
    error: none of its shapes or bridges comes too close to another net's shape
    or to a fixed shape of another net."""
    if not connected(routed_n, terminals, n, grid.st):
        return False
    pins = {(t.layer, p) for t in terminals if t.net == n and not getattr(t, "port", False)
            for p in t.points}
    fp = with_reserve(space, n, footprint(routed_n, grid))
    for (L, p), kind in fp.items():
        if space.conflicts(n, L, p, kind):
            return False
        if ((L, p) not in pins or kind.startswith("landing")) and \
                not space.free(n, L, p, kind, fixed_only=True):
            return False
    return not fill_errors(space, Routed(*routed_n), grid)


WINDOWS = (3, 6, 12)   # grid lines around a net's errors: the windows tried in turn


def _windowed(rr, grid, space, nets, n, pts, st, windows):
    """Reroute net ``n`` inside a window around its error points ``pts``, widened
    through ``windows`` (grid lines; None: the whole grid, the net ripped up whole): the
    route outside the window stays, the new paths keep inside it. Taken at the
    first window where the net is then in no error (``clean``); else the net is
    left as it was (False)."""
    nx, ny = grid.shape
    i0, i1 = min(p[0] for p in pts), max(p[0] for p in pts)
    j0, j1 = min(p[1] for p in pts), max(p[1] for p in pts)
    old = nets[n]
    for r in windows:
        if r is None:
            w = None
            kept = ([], [])
        else:
            w = (max(0, i0 - r), min(nx - 1, i1 + r), max(0, j0 - r), min(ny - 1, j1 + r))
            kept = window_cut(n, old, w)
        space.release(n)
        occupy(space, n, kept, grid)
        try:
            new = rr.route(n, keep=kept if w is not None else None, window=w)
        except RoutingFailed:
            continue
        finally:
            space.release(n)
        occupy(space, n, new, grid)
        if clean(space, grid, rr.terms, n, new):
            nets[n] = new
            st.windowed += 1
            return True
        space.release(n)
    space.release(n)
    occupy(space, n, old, grid)
    return False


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
