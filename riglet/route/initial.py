"""Initial routing: topological routes on the grid's capacities.

Seed paper: "Initial Routing", "Cost of Wave Expansion", "Priority Queue Data
Structure for Efficient Search", "Union-Find Data Structure for Managing Net
Components".

* A net starts as components, one per set of equivalent pins (the terminals
  of one component: both ends of a gate strip, the points of an area pin).
* Nets are routed one at a time, shortest first by the length of a minimum
  spanning tree over their components (Manhattan, nm).
* For a net, the wavefront starts from every point of one component (chosen
  by a seeded generator) and stops at the first point of another component
  of the net (a pin point, or a point of that component's routes; a virtual
  pin only ends a search). The backtrack follows the cheapest path, turning
  as little as it can (a bend costs extra); the two components are joined
  (union-find); repeat until one component is left.
* A step to a point in a direction is allowed where the net is already there,
  or where the density in that direction (nets passing that way) is below
  the capacity (the layers with a track that way and room for the net there:
  ``Space.layers_at``) and the point holds fewer nets than the larger of its
  two capacities (the paper's entrance and exit conditions). A step costs its
  length times (1 + density / capacity) (the paper's delta / mu), a fraction
  of that along the searching component's own points.
* No layers yet: a route is a set of grid edges. Where a net finds no path,
  the nets on the cheapest path that ignores the others' density are ripped
  up and queued again, and each point where they blocked it costs more from
  then on (a history cost, so that two nets do not rip each other up in turn);
  ``rip_limit`` bounds how many rip-ups a cell may take (a count, never time);
  past it, a net still blocked takes its cheapest path over the others'
  density (listed in ``overflow``), which layer assignment and routing
  modification then resolve.
"""
import heapq
import random
from dataclasses import dataclass, field


class RoutingFailed(RuntimeError):
    pass


class UnionFind:
    def __init__(self):
        self.parent = {}

    def find(self, a):
        self.parent.setdefault(a, a)
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[max(ra, rb)] = min(ra, rb)
        return min(ra, rb)


def _edge(p, q):
    return (p, q) if p <= q else (q, p)


def _dir(p, q):
    return "v" if p[0] == q[0] else "h"


@dataclass
class Topo:
    net: str
    edges: set = field(default_factory=set)      # {((i, j), (i', j'))} unit steps


@dataclass
class InitialResult:
    routes: dict                     # net -> Topo
    order: list                      # nets in routing order
    ripups: int
    searches: int
    overflow: list = field(default_factory=list)


class InitialRouter:
    BEND = 0.5          # extra cost of a turn, in units of the mean line spacing
    OWN = 0.05          # cost factor along the searching component's own points
    HIST = 0.5          # extra cost factor per rip-up a point has caused (history)

    def __init__(self, grid, space, terminals, seed=1, rip_limit=200):
        self.g, self.space = grid, space
        self.terms = list(terminals)
        self.rng = random.Random(seed)
        self.rip_limit = rip_limit
        nx, ny = grid.shape
        self.nx, self.ny = nx, ny
        sx = (grid.x.pos[-1] - grid.x.pos[0]) / max(1, nx - 1)
        sy = (grid.y.pos[-1] - grid.y.pos[0]) / max(1, ny - 1)
        self.bend = self.BEND * (sx + sy) / 2
        self._mu = {}

    # ---- capacity ---------------------------------------------------------------
    def mu(self, net, p, d):
        k = (net, p, d)
        if k not in self._mu:
            self._mu[k] = len(self.space.layers_at(net, p, d))
        return self._mu[k]

    def can(self, net, p, d, ignore=False):
        """Entrance/exit condition at p in direction d."""
        mu = self.mu(net, p, d)
        if mu == 0:
            return False
        if net in self.dens[(p, d)]:
            return True
        cap = max(mu, self.mu(net, p, "h" if d == "v" else "v"))
        if ignore:
            return True      # routed nets may be ripped up
        # other nets' pins are fixed shapes: their layers are already out of mu
        here = self.dens[(p, "v")] | self.dens[(p, "h")]
        if len(self.dens[(p, d)]) >= mu:
            return False
        if net not in here and len(here) >= cap:
            return False
        return True

    # ---- one search -------------------------------------------------------------
    def _neighbours(self, p):
        i, j = p
        if i > 0:
            yield (i - 1, j)
        if i + 1 < self.nx:
            yield (i + 1, j)
        if j > 0:
            yield (i, j - 1)
        if j + 1 < self.ny:
            yield (i, j + 1)

    def _len(self, p, q):
        g = self.g
        return abs(g.x.pos[p[0]] - g.x.pos[q[0]]) + abs(g.y.pos[p[1]] - g.y.pos[q[1]])

    def search(self, net, sources, targets, own, ignore=False):
        """Cheapest path from any point of ``sources`` to any of ``targets``;
        ``own``: points where the net's searching component already is. Returns
        the list of points or None."""
        dist, prev = {}, {}
        heap = []
        for p in sorted(sources):
            dist[(p, None)] = 0.0
            heapq.heappush(heap, (0.0, p, None))
        best_end = None
        while heap:
            c, p, d_in = heapq.heappop(heap)
            if dist.get((p, d_in), float("inf")) < c:
                continue
            if p in targets and p not in sources:
                best_end = (p, d_in)
                break
            for q in self._neighbours(p):
                d = _dir(p, q)
                if not self.can(net, p, d, ignore) or not self.can(net, q, d, ignore):
                    continue
                L = self._len(p, q)
                if q in own:
                    step = self.OWN * L
                else:
                    dens = len(self.dens[(q, d)] - {net})
                    mu = self.mu(net, q, d)
                    step = L * (1 + dens / mu + self.HIST * self.hist.get(q, 0))
                    if ignore and dens >= mu:
                        step += 50 * L
                if d_in is not None and d_in != d:
                    step += self.bend
                nc = c + step
                k = (q, d)
                if nc < dist.get(k, float("inf")):
                    dist[k] = nc
                    prev[k] = (p, d_in)
                    heapq.heappush(heap, (nc, q, d))
        if best_end is None:
            return None
        path = [best_end[0]]
        k = best_end
        while k in prev:
            k = prev[k]
            path.append(k[0])
        return path[::-1]

    # ---- nets -------------------------------------------------------------------
    def _components(self, net, virtual=False):
        comps = {}
        for t in self.terms:
            if t.net == net and _virtual(t) == virtual:
                comps.setdefault(t.component, set()).update(t.points)
        return comps

    def mst_length(self, net):
        comps = list(self._components(net).values())
        if len(comps) < 2:
            return 0
        cs = []
        for pts in comps:
            xs = sorted(self.g.x.pos[i] for i, _ in pts)
            ys = sorted(self.g.y.pos[j] for _, j in pts)
            cs.append((xs[len(xs) // 2], ys[len(ys) // 2]))
        inside, total = {0}, 0
        while len(inside) < len(cs):
            best = min(((abs(cs[a][0] - cs[b][0]) + abs(cs[a][1] - cs[b][1]), b)
                        for a in inside for b in range(len(cs)) if b not in inside))
            total += best[0]
            inside.add(best[1])
        return total

    def _add(self, net, path):
        for p, q in zip(path, path[1:]):
            d = _dir(p, q)
            self.routes[net].edges.add(_edge(p, q))
            self.dens[(p, d)].add(net)
            self.dens[(q, d)].add(net)

    def _rip(self, net):
        for p, q in self.routes[net].edges:
            d = _dir(p, q)
            self.dens[(p, d)].discard(net)
            self.dens[(q, d)].discard(net)
        self.routes[net] = Topo(net)

    def route_net(self, net, overflow=False):
        """Connect the net's components; returns None, or the nets blocking it
        (with ``overflow``, paths may go past the grid's capacity)."""
        comps = self._components(net)
        vcomps = self._components(net, virtual=True)
        keys = sorted(set(comps) | set(vcomps))
        uf = UnionFind()
        point_comp = {}
        for k in sorted(comps):
            for p in sorted(comps[k]):
                if p in point_comp:
                    uf.union(point_comp[p], k)
                else:
                    point_comp[p] = k
        vpoint = {p: k for k in sorted(vcomps) for p in sorted(vcomps[k]) if p not in point_comp}
        while True:
            real = sorted({uf.find(k) for k in comps})
            if len(real) < 2:
                return None
            src = real[self.rng.randrange(len(real))]
            own = {p for p, k in point_comp.items() if uf.find(k) == src}
            targets = {p for p, k in point_comp.items() if uf.find(k) != src}
            targets |= {p for p, k in vpoint.items() if uf.find(k) != src}
            self.searches += 1
            path = self.search(net, own, targets, own, ignore=overflow)
            if path is None:
                alt = self.search(net, own, targets, own, ignore=True)
                if alt is None:
                    raise RoutingFailed(f"net {net}: no path between its pins on the grid "
                                        f"(components {', '.join(str(k[1]) for k in sorted(comps))})")
                blockers = set()
                for p, q in zip(alt, alt[1:]):
                    d = _dir(p, q)
                    for x in (p, q):
                        if not self.can(net, x, d):
                            blockers |= (self.dens[(x, "v")] | self.dens[(x, "h")]) - {net}
                            self.hist[x] = self.hist.get(x, 0) + 1      # contested: dearer for all
                if not blockers:
                    raise RoutingFailed(f"net {net}: blocked by pins or obstacles only")
                return sorted(blockers)
            self._add(net, path)
            end = path[-1]
            dest = point_comp.get(end, vpoint.get(end))
            for p in path:
                point_comp.setdefault(p, src)
            uf.union(src, dest)

    def run(self, nets=None):
        nets = sorted(nets or {t.net for t in self.terms})
        self.routes = {n: Topo(n) for n in nets}
        self.dens = _DefaultSet()
        self.hist = {}
        self.overflow = []
        self.searches = 0
        order = sorted(nets, key=lambda n: (self.mst_length(n), n))
        queue = list(order)
        ripups = 0
        while queue:
            net = queue.pop(0)
            blockers = self.route_net(net)
            if blockers is None:
                continue
            ripups += len(blockers)
            if ripups > self.rip_limit:
                # past the limit the net takes its path over the others' density:
                # the overflow is left to layer assignment and routing modification
                self.overflow.append(net)
                self._rip(net)
                self.route_net(net, overflow=True)
                continue
            for b in blockers:
                self._rip(b)
                if b in queue:
                    queue.remove(b)
            self._rip(net)
            queue = [net] + blockers + queue
        return InitialResult(self.routes, order, ripups, self.searches, self.overflow)


class _DefaultSet(dict):
    def __missing__(self, k):
        v = set()
        self[k] = v
        return v


def _virtual(t):
    return getattr(t, "virtual", False)
