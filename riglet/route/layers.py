"""Layer assignment, the preparation: from topological routes to the graph that
riglet.route.assign colours, and from a colouring back to wires and vias.

Seed paper: "Layer Assignment", "Definitions", "Graph Representation of Layer
Assignment".

* Vias may go where a route bends, branches or meets a pin: each net's route
  is cut there into straight runs (wire-groups of one wire each: the colouring
  merges runs of one colour into larger groups, a via where colours differ).
* Nodes: the runs, with the layers they may take (a track along the run's line
  at every point, room for the net's wire there beside the fixed shapes), and
  the pins the routes touch, fixed to their layer.
* Primary edges: two nodes of different nets whose shapes would come too close
  on a layer both may take (``riglet.route.space``: wire squares along a run,
  landing squares at its ends), with the layers where that happens.
* Secondary edges: two nodes of one net that meet at a point; the colour pairs
  whose via cannot be there (an obstacle for the cut, or no room for a
  landing beside the fixed shapes) are forbidden; the pairs whose landing
  would come near another net's run are grid-vias.
"""
from collections import defaultdict
from dataclasses import dataclass

from riglet.route import assign as A
from riglet.route.model import Routed, Run, Via, Wire
from riglet.route.space import Space


@dataclass
class Prepared:
    graph: A.Graph
    runs: list            # node index -> Run, or None for a pin node
    pins: dict            # node index -> (net, point, layer) for pin nodes
    joints: list          # (a, b, point) per secondary edge, in graph order


def runs_of(topo, split):
    """Straight runs of a topological route, cut at bends, branches and ``split`` points."""
    adj = defaultdict(set)
    for p, q in topo.edges:
        adj[p].add(q)
        adj[q].add(p)
    runs = []
    seen = set()
    for p, q in sorted(topo.edges):
        if (p, q) in seen:
            continue
        axis = "v" if p[0] == q[0] else "h"
        k = 1 if axis == "v" else 0

        def step(a, b):
            return (a[0], a[1] + b) if axis == "v" else (a[0] + b, a[1])

        def stop(a):
            """A run may not continue through a: a pin, a branch or a bend."""
            if a in split:
                return True
            ns = adj[a]
            straight = {step(a, -1), step(a, 1)}
            return len(ns) > 2 or not ns <= straight

        lo, hi = p, q
        while not stop(lo) and step(lo, -1) in adj[lo]:
            lo = step(lo, -1)
        while not stop(hi) and step(hi, 1) in adj[hi]:
            hi = step(hi, 1)
        pts = [lo]
        while pts[-1] != hi:
            pts.append(step(pts[-1], 1))
        for a, b in zip(pts, pts[1:]):
            seen.add((a, b) if a <= b else (b, a))
        line = lo[0] if axis == "v" else lo[1]
        runs.append(Run(topo.net, axis, line, lo[k], hi[k]))
    return runs


def prepare(grid, space: Space, topos, terminals, split_at=None):
    """The layer-assignment graph of topological routes ``topos`` {net: Topo};
    ``split_at`` {net: points}: more points where a net's runs are cut (the
    vias of a layered route that is assigned again: ``again``)."""
    st = grid.st
    names = list(st.names)
    pin_points = defaultdict(list)      # point -> [(net, layer)]
    for t in terminals:
        if getattr(t, "virtual", False):
            continue
        for p in t.points:
            pin_points[p].append((t.net, t.layer))
    nodes, runs, pins = [], [], {}
    by_point = defaultdict(list)        # point -> node indices of runs through it
    for net in sorted(topos):
        touched = {p for e in topos[net].edges for p in e}
        split = {p for p in touched if any(n == net for n, _l in pin_points.get(p, ()))}
        split |= set((split_at or {}).get(net, ())) & touched
        for run in runs_of(topos[net], split):
            line = grid.x.lines[run.line] if run.axis == "v" else grid.y.lines[run.line]
            allowed = tuple(k for k, L in enumerate(names) if L in line.tracks
                            and all(space.free(net, L, p, "wire", fixed_only=True) for p in run.points()))
            if not allowed:
                allowed = tuple(k for k, L in enumerate(names) if L in line.tracks)
            length = _length(grid, run)
            nodes.append(A.Node(f"{net}:{run.axis}{run.line}:{run.lo}-{run.hi}", net, allowed,
                                length_h=length if run.axis == "h" else 0,
                                length_v=length if run.axis == "v" else 0))
            runs.append(run)
            for p in run.points():
                by_point[p].append(len(nodes) - 1)
        for p in sorted(split):
            for n, L in pin_points[p]:
                if n != net:
                    continue
                k = names.index(L)
                nodes.append(A.Node(f"{net}:pin:{L}:{p[0]},{p[1]}", net, (k,), fixed=k))
                runs.append(None)
                pins[len(nodes) - 1] = (net, p, L)
                by_point[p].append(len(nodes) - 1)
    # secondary edges: nodes of one net meeting at a point (run ends, pins)
    secondary, joints = [], []
    for p in sorted(by_point):
        here = by_point[p]
        for a_i, a in enumerate(here):
            for b in here[a_i + 1:]:
                na, nb = nodes[a], nodes[b]
                if na.net != nb.net:
                    continue
                if runs[a] is not None and runs[b] is not None and not (_end(runs[a], p) or _end(runs[b], p)):
                    continue     # two runs of one net crossing mid-way: no joint
                forb, gv = _via_pairs(grid, space, na.net, p, names, nodes, runs, by_point)
                secondary.append((a, b, frozenset(gv), frozenset(forb)))
                joints.append((a, b, p))
    # primary edges: nodes of different nets too close on a layer both may take
    primary = _primary(grid, space, nodes, runs, pins, names)
    g = A.Graph(tuple(names), tuple(_pref(L.direction) for L in st.layers),
                tuple(L.cost for L in st.layers), nodes, primary, secondary)
    return Prepared(g, runs, pins, joints)


def _pref(direction):
    return {"vertical": "v", "horizontal": "h"}.get(direction, "either")


def _end(run, p):
    return p in run.ends


def _length(grid, run):
    if run.axis == "v":
        return abs(grid.y.pos[run.hi] - grid.y.pos[run.lo])
    return abs(grid.x.pos[run.hi] - grid.x.pos[run.lo])


def _cut(st, lo, hi):
    return st.cut_between(lo, hi).name


def _via_pairs(grid, space, net, p, names, nodes, runs, by_point):
    """(forbidden, gridvia) colour pairs for a via of ``net`` at p."""
    st = grid.st
    forb, gv = set(), set()
    for a in range(len(names)):
        for b in range(a + 1, len(names)):
            bad = False
            for k in range(a, b):
                cut = _cut(st, names[k], names[k + 1])
                if space.blocked(net, cut, p):
                    bad = True
            for k in range(a, b + 1):
                if not any(space.free(net, names[k], p, kind, fixed_only=True)
                           for kind in ("landing-h", "landing-v")):
                    bad = True
            if bad:
                forb.add((a, b))
    return forb, gv


def _primary(grid, space, nodes, runs, pins, names):
    """Primary edges with the colours on which the two nodes' shapes conflict."""
    out = {}
    for k, L in enumerate(names):
        s = space.space[L]
        buckets = defaultdict(list)
        for n, node in enumerate(nodes):
            if k not in node.allowed:
                continue
            if runs[n] is None:
                continue          # a pin: a fixed shape, already in the room its runs were given
            pts = runs[n].points()
            end = "landing-" + runs[n].axis
            rects = [space.rect(L, p, end if p in runs[n].ends else "wire") for p in pts]
            for r in rects:
                for b in space._buckets(r, s):
                    buckets[b].append((n, r))
        for items in buckets.values():
            for x in range(len(items)):
                a, ra = items[x]
                for y in range(x + 1, len(items)):
                    b, rb = items[y]
                    if nodes[a].net == nodes[b].net:
                        continue
                    key = (min(a, b), max(a, b))
                    if k in out.get(key, ()):
                        continue
                    if space.too_close(ra, rb, s):
                        out.setdefault(key, set()).add(k)
    return [(a, b, frozenset(cs)) for (a, b), cs in sorted(out.items())]


def routed_from(prep, colouring, grid):
    """Wires and vias of a colouring: each run on its colour; a via (two, stacked)
    wherever two nodes of a net meet on different colours."""
    st = grid.st
    names = prep.graph.colours
    wires, vias = [], set()
    for n, run in enumerate(prep.runs):
        if run is not None:
            wires.append(Wire(run, names[colouring[n]]))
    for (a, b, p) in prep.joints:
        ca, cb = colouring[a], colouring[b]
        if ca == cb:
            continue
        lo, hi = min(ca, cb), max(ca, cb)
        net = prep.graph.nodes[a].net
        for k in range(lo, hi):
            vias.add(Via(net, p, _cut(st, names[k], names[k + 1])))
    return Routed(wires, sorted(vias, key=lambda v: (v.net, v.at, v.cut)))


def again(grid, space: Space, routed, terminals, nets, method, seed):
    """Layer assignment once more, on a layered route (the seed paper's loop
    between layer assignment and routing modification, "Summary of Routing
    Algorithm"): each net's wires as a topological route, cut at its bends,
    branches, pins and vias; the wire-groups of nets not in ``nets`` keep their
    layer (fixed, and their routes are returned as they were), those of
    ``nets`` start from theirs and are coloured again by ``method``
    (incremental: only the changed wire-groups move). Returns (Routed,
    riglet.route.assign.Result)."""
    from riglet.route.initial import Topo
    names = list(grid.st.names)
    topos, layer_at, vias = {}, {}, defaultdict(set)
    for w in routed.wires:
        net = w.run.net
        t = topos.setdefault(net, Topo(net))
        pts = w.run.points()
        for a, b in zip(pts, pts[1:]):
            e = (a, b) if a <= b else (b, a)
            t.edges.add(e)
            layer_at.setdefault((net, e), names.index(w.layer))
    for v in routed.vias:
        vias[v.net].add(v.at)
    prep = prepare(grid, space, topos, terminals, split_at=vias)
    g = prep.graph
    start = []
    for k, node in enumerate(g.nodes):
        run = prep.runs[k]
        if run is None:
            start.append(node.fixed)
            continue
        pts = run.points()
        e = (pts[0], pts[1]) if pts[0] <= pts[1] else (pts[1], pts[0])
        c = layer_at.get((node.net, e), node.allowed[0])
        start.append(c)
        if node.net not in nets and c in node.allowed:
            node.fixed = c
    res = A.assign(g, method, seed, start=start)
    new = routed_from(prep, res.colouring, grid)
    # the other nets keep their route as it was (their wire-groups were fixed; this
    # also keeps their one-point wires and leaves out vias the projection would add
    # where a route passes over one of its own pins)
    return Routed([w for w in routed.wires if w.run.net not in nets] +
                  [w for w in new.wires if w.run.net in nets],
                  sorted([v for v in routed.vias if v.net not in nets] +
                         [v for v in new.vias if v.net in nets], key=lambda v: (v.net, v.at, v.cut))), res
