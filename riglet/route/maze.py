"""A simple in-cell maze router over two layers (li1 vertical, met1 horizontal).

This is the spine's router: wiring on a grid of columns (pitch li1 width +
li1 space) and levels (met1 tracks and rails). li1 runs only along columns,
met1 only along tracks; an mcon joins them at a crossing. Legality is checked
with the real extents of every shape against the rule table, so what it
emits is rule-clean as it stands (no compactor runs after it):

* li1: a node at level y covers [y - c/2, y + c/2] (c = mcon size); shapes of
  two nets in one column keep ``li_space``.
* met1: a wire covers a track of width ``track_w``, and ends ``c/2 +
  m1_enc_mcon_end`` past its last via; two nets on one track keep ``m1_space``.
* mcon: no two cuts closer than ``mcon_space``.

Nets are routed one by one (Dijkstra from the net's tree to its nearest pin);
if one fails, it moves to the front and all are routed again, for at most
``iterations`` passes. Deterministic: no clock, no randomness.
"""
import heapq
import math

INF = math.inf
from dataclasses import dataclass, field


@dataclass
class Pin:
    net: str
    col: int
    lo: int            # li1 extent of the pin (nm)
    hi: int
    layer: str = "li1"  # 'li1' or 'rail' (a met1 rail: all columns at one level)
    level: int = None   # for rails: the level index
    group: str = None   # pins of one net with the same group are equivalent


@dataclass
class Route:
    li1: set = field(default_factory=set)      # (col, level)
    li1_edges: set = field(default_factory=set)  # (col, level) -> (col, level+1)
    met1: set = field(default_factory=set)     # (col, level)
    met1_edges: set = field(default_factory=set)  # (col, level) -> (col+1, level)
    vias: set = field(default_factory=set)     # (col, level)


class Grid:
    def __init__(self, r, xs, ys, tracks, rails, track_w, outer_rails=()):
        self.r = r
        self.xs = list(xs)            # column x (nm)
        self.ys = list(ys)            # level y (nm), ascending
        self.tracks = set(tracks)     # level indices carrying met1 tracks
        self.rails = dict(rails)      # level index -> power net of the met1 rail
        self.outer = dict(outer_rails)  # level on the cell edge -> the only net whose li1 may go there
        self.track_w = track_w
        self.half = r.mcon_size // 2
        # met1 wires of two nets on one track need this many columns between vias
        reach = self.half + r.m1_enc_mcon_end
        dx = self.xs[1] - self.xs[0] if len(self.xs) > 1 else 10**6
        self.m1_gap_cols = 1
        while self.m1_gap_cols * dx < 2 * reach + r.m1_space:
            self.m1_gap_cols += 1
        self.via_gap_cols = 1
        while self.via_gap_cols * dx < r.mcon_size + r.mcon_space:
            self.via_gap_cols += 1


class RoutingFailed(RuntimeError):
    pass


class Router:
    """Negotiated-congestion maze routing (PathFinder style).

    Pins of other nets are hard obstacles. Routed shapes of other nets are
    soft: using a place that conflicts with them costs more each pass (present
    penalty) and places that stayed congested cost more for good (history).
    Every pass rips up and reroutes each net; routing ends at the first pass
    with no conflict, or fails after ``iterations`` passes.
    """

    def __init__(self, grid: Grid, pins, weights=None, iterations=60, growth=1.6, hist_step=0.5):
        self.g = grid
        self.pins = pins
        self.w = dict(li1=1.0, met1=1.0, via=0.6)
        if weights:
            self.w.update(weights)
        self.iterations = iterations
        self.growth = growth          # present-congestion penalty x this per pass
        self.hist_step = hist_step    # history cost added per pass to a congested place

    # ---- occupancy -------------------------------------------------------
    def _reset(self):
        g = self.g
        self.hard = {c: [] for c in range(len(g.xs))}     # col -> [(lo, hi, net)] pins
        for p in self.pins:
            if p.layer == "li1":
                self.hard[p.col].append((p.lo, p.hi, p.net))
        self.routes = {}
        self.hist = {}
        self.pres = 0.5

    def _soft(self, skip):
        """Occupancy of all routed nets but ``skip``."""
        li = {c: [] for c in range(len(self.g.xs))}
        m1, vias = {}, {}
        for net, rt in self.routes.items():
            if net == skip:
                continue
            for c, lo, hi in self._li_spans(rt):
                li[c].append((lo, hi, net))
            for n in rt.met1:
                m1.setdefault(n, set()).add(net)
            for n in rt.vias:
                vias.setdefault(n, set()).add(net)
        return li, m1, vias

    def _li_spans(self, rt):
        g = self.g
        for c, j in rt.li1:
            yield c, g.ys[j] - g.half, g.ys[j] + g.half
        for c, j in rt.li1_edges:
            yield c, g.ys[j] - g.half, g.ys[j + 1] + g.half

    @staticmethod
    def _near(ivs, net, lo, hi, s):
        return {n for a, b, n in ivs if n != net and lo < b + s and a < hi + s}

    # ---- costs of one place for one net: None if forbidden, else the number of
    # other routed nets it conflicts with
    def _li_cost(self, net, c, lo, hi):
        s = self.g.r.li_space
        if self._near(self.hard[c], net, lo, hi, s):
            return None
        return len(self._near(self.li[c], net, lo, hi, s))

    def _li_node(self, net, c, j):
        g = self.g
        if j in g.outer and g.outer[j] != net:
            return None
        return self._li_cost(net, c, g.ys[j] - g.half, g.ys[j] + g.half)

    def _li_edge(self, net, c, j):
        g = self.g
        return self._li_cost(net, c, g.ys[j] - g.half, g.ys[j + 1] + g.half)

    def _m1_node(self, net, c, j):
        g = self.g
        if j not in g.tracks:
            return None
        others = set()
        for d in range(-g.m1_gap_cols + 1, g.m1_gap_cols):
            others |= self.m1.get((c + d, j), set())
        others.discard(net)
        return len(others)

    def _via(self, net, c, j):
        g = self.g
        if j in g.rails:
            if g.rails[j] != net:
                return None
            k = 0
        else:
            k = self._m1_node(net, c, j)
            if k is None:
                return None
        others = set()
        for d in range(-g.via_gap_cols + 1, g.via_gap_cols):
            if d:
                others |= self.vias.get((c + d, j), set())
                if (c + d, j) in self._own_vias:
                    k += 1      # the net's own cuts keep mcon spacing too
        return k + len(others)

    def _price(self, base, conflicts, place):
        return base * (1.0 + self.hist.get(place, 0.0)) * (1.0 + self.pres * conflicts)

    # ---- one net -----------------------------------------------------------
    def _pin_nodes(self, p):
        g = self.g
        if p.layer == "rail":
            return {("r", c, p.level) for c in range(len(g.xs))}
        return {("l", p.col, j) for j, y in enumerate(g.ys)
                if p.lo <= y - g.half and y + g.half <= p.hi}

    def _neighbours(self, net, node):
        g = self.g
        kind, c, j = node
        if kind == "l":
            for dj in (-1, 1):
                jj = j + dj
                if not 0 <= jj < len(g.ys):
                    continue
                a = self._li_node(net, c, jj)
                b = self._li_edge(net, c, min(j, jj))
                if a is None or b is None:
                    continue
                base = self.w["li1"] * abs(g.ys[jj] - g.ys[j]) / 1000
                yield ("l", c, jj), self._price(base, max(a, b), ("l", c, jj))
            if j in g.rails or j in g.tracks:
                k = self._via(net, c, j)
                if k is not None:
                    yield ("r" if j in g.rails else "m", c, j), \
                        self._price(self.w["via"], k, ("v", c, j))
        elif kind == "m":
            for dc in (-1, 1):
                cc = c + dc
                if 0 <= cc < len(g.xs):
                    k = self._m1_node(net, cc, j)
                    if k is not None:
                        base = self.w["met1"] * abs(g.xs[cc] - g.xs[c]) / 1000
                        yield ("m", cc, j), self._price(base, k, ("m", cc, j))
        if kind in ("m", "r"):
            a = self._li_node(net, c, j)
            k = self._via(net, c, j)
            if kind == "m" and self._entry_too_close(node):
                k = None
            if a is not None and k is not None:
                yield ("l", c, j), self._price(self.w["via"], a + k, ("v", c, j))

    def _entry_too_close(self, node):
        """A met1 run leaving by a via within mcon spacing of the via it came in by."""
        g = self.g
        _, c, j = node
        n = node
        while n in self._prev and self._prev[n][0] == "m":
            n = self._prev[n]
        if n[0] != "m" or n not in self._prev:
            return False
        return 0 < abs(n[1] - c) < g.via_gap_cols

    def _add_path(self, path, route):
        for a, b in zip(path, path[1:]):
            ka, ca, ja = a
            kb, cb, jb = b
            if ka == kb == "l":
                route.li1_edges.add((ca, min(ja, jb)))
            elif ka == kb == "m":
                route.met1_edges.add((min(ca, cb), ja))
            else:
                route.vias.add((ca, ja))
        for k, c, j in path:
            if k == "l":
                route.li1.add((c, j))
            elif k == "m":
                route.met1.add((c, j))

    def _route_net(self, net):
        self.li, self.m1, self.vias = self._soft(net)
        groups = {}
        for i, p in enumerate(self.pins):
            if p.net == net:
                groups.setdefault(p.group or i, set()).update(self._pin_nodes(p))
        sets = list(groups.values())
        route = Route()
        self._own_vias = route.vias
        tree = set(sets[0])
        todo = sets[1:]
        if any(not t for t in todo):
            return None
        while todo:
            targets = {}
            for i, t in enumerate(todo):
                for n in t:
                    targets[n] = i
            dist = {n: 0.0 for n in tree}
            prev = self._prev = {}
            heap = [(0.0, n) for n in sorted(tree)]
            heapq.heapify(heap)
            hit = None
            while heap:
                d, n = heapq.heappop(heap)
                if d > dist.get(n, INF):
                    continue
                if n in targets and n not in tree:
                    hit = n
                    break
                for m, w in self._neighbours(net, n):
                    nd = d + w
                    if nd < dist.get(m, INF) - 1e-12:
                        dist[m] = nd
                        prev[m] = n
                        heapq.heappush(heap, (nd, m))
            if hit is None:
                return None
            path = [hit]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            path.reverse()
            self._add_path(path, route)
            # the net's own new shapes are not obstacles to itself
            i = targets[hit]
            tree |= set(path) | todo[i]
            todo.pop(i)
        return route

    def conflicts(self):
        """Places where two nets' routed shapes break a rule: [(net, place)]."""
        out = []
        for net, rt in sorted(self.routes.items()):
            self.li, self.m1, self.vias = self._soft(net)
            self._own_vias = rt.vias
            for c, j in rt.li1:
                if self._li_node(net, c, j):
                    out.append((net, ("l", c, j)))
            for c, j in rt.li1_edges:
                if self._li_edge(net, c, j):
                    out.append((net, ("l", c, j)))
                    out.append((net, ("l", c, j + 1)))
            for c, j in rt.met1:
                if self._m1_node(net, c, j):
                    out.append((net, ("m", c, j)))
            for c, j in rt.vias:
                if self._via(net, c, j):
                    out.append((net, ("v", c, j)))
        return out

    def run(self, order):
        self._reset()
        order = list(order)
        for it in range(self.iterations):
            for net in order:
                self.routes.pop(net, None)
                rt = self._route_net(net)
                if rt is None:
                    raise RoutingFailed(f"net {net} cannot reach all its pins")
                self.routes[net] = rt
            bad = self.conflicts()
            if not bad:
                self.passes = it + 1
                self._final_occupancy()
                return self.routes
            for net, place in bad:
                self.hist[place] = self.hist.get(place, 0.0) + self.hist_step
            self.pres = min(self.pres * self.growth, 1e6)
        raise RoutingFailed(f"routing has {len(bad)} conflicts after {self.iterations} passes")

    def _final_occupancy(self):
        """li_iv: every li1 interval per column (pins and routes), for the emitter."""
        self.li_iv = {c: list(v) for c, v in self.hard.items()}
        for net, rt in self.routes.items():
            for c, lo, hi in self._li_spans(rt):
                self.li_iv[c].append((lo, hi, net))
