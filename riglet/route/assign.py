"""Layer assignment as graph colouring (seed paper: "Layer Assignment",
"Definitions", "Graph Representation of Layer Assignment", "Algorithms used
for Layer Assignment", "Simulated Annealing", "Tabu Search").

The graph
---------
A node is a wire-group: connected wires of one net that will all get one
layer. Its colour is the index of that layer in ``Graph.colours`` (bottom-up,
so colours ``c`` and ``c + 1`` are adjacent layers). ``Node.allowed`` lists the
colours the group may take (the layers with tracks under all of its wires);
``Node.fixed`` is a pin's colour, which never changes. A node that is not
fixed but has a single allowed colour is forced to it; a *movable* node is a
non-fixed node with two or more allowed colours.

* Primary edge ``(a, b, colours)``: wire-groups of different nets that would
  overlap (share a grid point, or come too close) if both took the same colour
  ``c``, for ``c`` in ``colours`` (``None``: every colour). One overlap per
  primary edge whose two ends have one colour in that set.
* Secondary edge ``(a, b, gridvia, forbidden)``: wire-groups of one net that
  meet where a via may join them. Ends of different colours put a via there
  (one via); ``|ca - cb| > 1`` makes it a stacked via (counted as a via and
  as a stacked via). ``(lo, hi)`` in ``gridvia`` (colours sorted) counts a
  grid-via as well: a via likely to cause a spacing violation in the grid.
  ``(lo, hi)`` in ``forbidden`` is a via that may not be put there: it is
  still counted as the via it is (and stacked / grid-via when it is one) and
  counted as one overlap, an error the search must remove.
  ``(a, b)`` and ``(a, b, gridvia)`` are accepted for no such pairs.

Cost (the paper's colouring cost)::

    total = W[overlap] * overlaps + W[via] * vias + W[stacked] * stacked
          + W[gridvia] * gridvias + W[nonpref] * nonpref + W[layer] * layer

``nonpref`` is the non-preferred-direction length in nm: a node on a colour
preferring "h" adds its vertical length, on a "v" colour its horizontal
length, on an "either" colour nothing. (The paper writes V - H for an "h"
layer; that difference goes negative and rewards a layer for wire the group
does not have, so the length itself is used.) ``layer`` is the sum over nodes
of (horizontal + vertical length, nm) x ``Graph.layer_cost[colour]``.

WEIGHTS (one table; the searches and ``cost`` read it at call time)
-------------------------------------------------------------------
* ``overlap`` 1000: a short between nets (or an illegal via) is a failed
  layout, every other term is a preference, so one overlap must outweigh
  whatever a colouring could save by keeping it. The searches move one or
  two wire-groups at a time, so the bound that matters is what a recolour
  can change besides the overlap it removes: a wire-group in a 5.44 um
  double-height cell has a handful of via sites (say 6, each at most a
  stacked grid-via, 10 + 30 + 50 = 90: 540), all of its length turned
  non-preferred (at most about a cell height, 5440 nm x 0.02 = 109) and its
  layer term (5440 nm x 0.002 x a layer cost of 3 = 33): 682 < 1000. One
  overlap also costs as much as 100 plain vias or 11 stacked grid-vias. The
  weight a search uses is ``overlap_weight(graph)``: 1000, or more where one of
  the graph's own wire-groups could save more (its via sites x 90 plus its
  length x (0.02 + 0.002 x the costliest layer)), so the bound holds for any
  cell.
* ``via`` 10: the unit. A via is a cut with its enclosures, resistance and a
  rule-check risk; it is worth 500 nm of wire in the wrong direction.
* ``stacked`` 30 (extra, per stacked via; it is also counted as a via):
  a stacked via (poly to met1 through li1) needs the li1 landing pad between
  two cuts and blocks the middle layer's track, so it costs 4 plain vias in
  all: the search joins two groups through the middle layer when it can.
* ``gridvia`` 50 (extra): a via where the builder expects a spacing
  violation is nearly an error and is left for the rip-up stages to fix; it
  weighs 5 vias, still far below one overlap.
* ``nonpref`` 0.02 per nm: 500 nm of wrong-direction wire = one via. Wire
  lengths in a cell are 100s to 1000s of nm, so a long group is steered to
  its preferred layer even at the price of a via, a short stub is not.
* ``layer`` 0.002 per nm x layer cost: a tie-breaker, a tenth of ``nonpref``
  per unit of layer cost: with layer costs of 1 to 3 (e.g. met1 1, li1 2,
  poly 3 for their sheet resistance) a micron of wire on a costlier layer
  weighs 0.2 to 0.6 of a via.

Simulated annealing (``anneal``)
--------------------------------
Start from a random colouring (fixed nodes keep theirs). A move recolours one
movable node to another allowed colour (chosen uniformly), or (a share
``SWAP_SHARE`` = 0.2 of the proposals, when such edges exist) swaps the colours of the two ends
of a primary edge when both stay allowed and neither is fixed. The change in
cost is found from the edges touching the moved nodes only: a per-node table
"cost of this node's edges and own terms if it took colour c", whose rows
are updated for the neighbours of each accepted move (and rebuilt from
scratch once per temperature, to drop float drift). A move is accepted if
delta <= 0, else with probability exp(-delta / T).

Node choice (riglet's, not the paper's): with probability ``focus`` (0.5) a
recolour proposal takes a node on an overlap, when there is one, else any
movable node. A move of any other node cannot remove an overlap. On planted
3-colour graphs of 40-80 nodes (``planted`` in tests/test_assign.py, 5 %
pins) this took the runs left with overlaps from 15 to 1 in 60 at mean
primary degree 4 and from 17 to 9 at degree 6 (10 and 10 at degree 8).
``focus=0`` picks nodes uniformly.

T0: ``T0_SAMPLES`` random proposals (at least 2 per movable node) are
evaluated, not applied, from the initial colouring; T0 = (largest positive
delta seen) / ln(1 / T0_ACCEPT), T0_ACCEPT = 0.9, so the most undesirable
sampled move is accepted with probability 0.9 at first (the paper: "even the
most undesirable move ... with a probability close to unity"). If no sampled
move raises the cost, T0 = WEIGHTS['via']. Cooling is geometric, T_n = T0 *
alpha^n; each temperature runs ``moves_per_node`` x (number of movable nodes)
proposals (the equilibrium). Stop when T < T0 * ``min_temp_ratio``, when the
cost at the end of a temperature equalled the previous one for
``stop_after`` consecutive temperatures, after ``max_temperatures``, or when
the best colouring reaches the lower bound (every node on its cheapest
colour and no edge costing anything: nothing can be better). The best
colouring seen is then quenched (T = 0: sweeps over the movable nodes in index
order, each moved to its cheapest colour while that lowers the cost) and
returned. ``Result.iterations`` counts proposals; ``trace`` holds the cost at
the start and at the end of each temperature.

Tabu search (``tabu``)
----------------------
From a random colouring, each iteration evaluates the recolouring moves (each
movable node x each of its other allowed colours; a seeded sample of
``candidates`` of them if given) and takes the best one that is not tabu, even
if it raises the cost; ties between equally good moves are broken by the
seeded RNG. Moving node k away from colour c makes (k, c) tabu for ``tenure``
iterations. Aspiration: a tabu move is taken if it gives a cost below the best
seen. If every evaluated move is tabu and none aspires, the one whose tabu
ends first is taken.

Neighbourhood (``focus``, on by default; riglet's, after Hertz and de Werra's
TabuCol): while the colouring has overlaps, only moves of nodes on an overlap
are evaluated; with none, all. A move of any other node cannot remove an
overlap, and over all moves the best is usually a small wire-direction or
layer gain elsewhere, so the overlaps linger: on the same planted graphs
(30 each, 40-80 nodes) the runs left with overlaps went from 10 to 0 (two
colours, mean primary degree 1.5) and from 9 to 0 (three colours, degree 4).
``focus=False`` evaluates every move always, as the paper.

Default tenure, from the graph size: with M the number of recolouring moves
(sum over movable nodes of allowed colours - 1), ``tenure = max(1, min(M //
2, 5 + round(sqrt(M))))`` (10 for 25 moves, 17 for 150, 37 for 1000; never
more than half the moves, so some move is free). Tried on 240 planted
graphs: a fixed tenure of 5 left 3 times as many runs with overlaps, 10 about
1.4 times.

Every ``restart_every`` iterations the search restarts from a colouring built
from the long-term memory (how many iterations each node held each colour):
each movable node takes its least-held allowed colour, ties broken by the
seeded RNG; the tabu list is cleared. (Without restarts, 12 of 60 sparse
two-colour runs kept overlaps, against 1.) Stops after ``iterations`` or when
the best reaches the lower bound. ``trace`` holds the current cost at the
start and every ``max(1, iterations // 200)`` iterations.

Both searches are deterministic for a seed: one ``random.Random(seed)``, nodes
and edges in index order, no iteration over sets or string-keyed dicts, every
limit an iteration count.
"""
import math
import random
from dataclasses import dataclass, field

WEIGHTS = {
    "overlap": 1000.0,   # per overlap (primary edge with one colour at both ends, or a forbidden via)
    "via": 10.0,         # per via (secondary edge whose ends differ in colour)
    "stacked": 30.0,     # extra, per stacked via (ends more than one colour apart)
    "gridvia": 50.0,     # extra, per via at a place likely to break grid spacing
    "nonpref": 0.02,     # per nm of non-preferred-direction wire
    "layer": 0.002,      # per nm of wire x the layer's cost
}

PREFERRED = ("h", "v", "either")
SWAP_SHARE = 0.2       # share of annealing proposals that are primary-edge swaps (when any exist)
T0_SAMPLES = 100       # moves sampled for T0 (at least 2 per movable node)
T0_ACCEPT = 0.9        # the worst sampled move is accepted with this probability at T0
EPS = 1e-6             # costs closer than this are equal (costs are sums of floats)


@dataclass
class Node:
    name: str
    net: str
    allowed: tuple
    length_h: int = 0
    length_v: int = 0
    fixed: int = None


@dataclass
class Graph:
    colours: tuple
    preferred: tuple
    layer_cost: tuple
    nodes: list = field(default_factory=list)
    primary: list = field(default_factory=list)
    secondary: list = field(default_factory=list)


@dataclass
class Cost:
    total: float
    overlaps: int
    vias: int
    stacked: int
    gridvias: int
    nonpref: int
    layer: float


@dataclass
class Result:
    colouring: list
    cost: Cost
    iterations: int
    method: str
    seed: int
    trace: list = field(default_factory=list)

    @property
    def ok(self):
        return self.cost.overlaps == 0


# ---- the graph, checked and put in index form -----------------------------------
def _pairs(x, what):
    """A set of (lo, hi) colour pairs as a frozenset of sorted tuples."""
    out = set()
    for p in (x or ()):
        lo, hi = sorted(p)
        if lo == hi:
            raise ValueError(f"{what} pair {tuple(p)}: a via joins two different colours")
        out.add((lo, hi))
    return frozenset(out)


class _Prep:
    """The graph checked and flattened: per node its allowed colours and own
    cost per colour, per edge an L x L cost matrix, per node its edges."""

    def __init__(self, g):
        L = len(g.colours)
        if L == 0:
            raise ValueError("graph has no colours")
        if len(g.preferred) != L or len(g.layer_cost) != L:
            raise ValueError(f"{L} colours but {len(g.preferred)} preferred directions "
                             f"and {len(g.layer_cost)} layer costs")
        for c, p in enumerate(g.preferred):
            if p not in PREFERRED:
                raise ValueError(f"colour {g.colours[c]}: preferred {p!r}, not one of {PREFERRED}")
        self.L = L
        n = len(g.nodes)
        self.n = n
        W = WEIGHTS
        self.allowed, self.fixed, self.own = [], [], []
        for k, nd in enumerate(g.nodes):
            al = tuple(sorted(set(nd.allowed)))
            if not al:
                raise ValueError(f"node {k} ({nd.name}): no allowed colour")
            if al[0] < 0 or al[-1] >= L:
                raise ValueError(f"node {k} ({nd.name}): allowed {al} outside colours 0..{L - 1}")
            if nd.fixed is not None and nd.fixed not in al:
                raise ValueError(f"node {k} ({nd.name}): fixed colour {nd.fixed} not in allowed {al}")
            self.allowed.append(al)
            self.fixed.append(nd.fixed if nd.fixed is not None else (al[0] if len(al) == 1 else None))
            own = [0.0] * L
            for c in al:
                npf, lay = _node_terms(g, nd, c)
                own[c] = W["nonpref"] * npf + W["layer"] * lay
            self.own.append(own)
        self.movable = [k for k in range(n) if self.fixed[k] is None]
        self.w_overlap = overlap_weight(g)
        self.mats = []           # per edge: L x L cost matrix (symmetric)
        self.ovm = []            # per edge: L x L, 1 where the edge is an overlap
        self.ends = []           # per edge: (a, b)
        self.adj = [[] for _ in range(n)]   # node -> [(other, edge)]
        self.swaps = []          # primary edges whose ends are both movable
        for e in g.primary:
            a, b, cols = _primary(e, n)
            if g.nodes[a].net == g.nodes[b].net:
                raise ValueError(f"primary edge {a}-{b}: both of net {g.nodes[a].net} "
                                 "(primary edges join different nets)")
            if cols is not None:
                bad = [c for c in sorted(cols) if not 0 <= c < L]
                if bad:
                    raise ValueError(f"primary edge {a}-{b}: colours {bad} outside 0..{L - 1}")
            m = [[0.0] * L for _ in range(L)]
            o = [[0] * L for _ in range(L)]
            for c in range(L):
                if cols is None or c in cols:
                    m[c][c] = self.w_overlap
                    o[c][c] = 1
            self._edge(a, b, m, o)
            if self.fixed[a] is None and self.fixed[b] is None:
                self.swaps.append((a, b))
        for e in g.secondary:
            a, b, gv, fb = _secondary(e, n)
            if g.nodes[a].net != g.nodes[b].net:
                raise ValueError(f"secondary edge {a}-{b}: nets {g.nodes[a].net} and "
                                 f"{g.nodes[b].net} (secondary edges join one net)")
            m = [[0.0] * L for _ in range(L)]
            o = [[0] * L for _ in range(L)]
            for x in range(L):
                for y in range(L):
                    if x != y:
                        m[x][y] = _via_cost(x, y, gv, fb, self.w_overlap)
                        o[x][y] = _via_counts(x, y, gv, fb)[3]
            self._edge(a, b, m, o)
        self.between = {}        # (a, b) sorted -> [edge] (for swaps)
        for i, (a, b) in enumerate(self.ends):
            self.between.setdefault((min(a, b), max(a, b)), []).append(i)
        # a lower bound on any colouring's cost: pins on their colour, every other node on
        # its cheapest, edges between pins as they are, every other edge free
        f = self.fixed
        self.bound = sum(self.own[k][f[k]] if f[k] is not None
                         else min(self.own[k][c] for c in self.allowed[k]) for k in range(n))
        self.bound += sum(m[f[a]][f[b]] for (a, b), m in zip(self.ends, self.mats)
                          if f[a] is not None and f[b] is not None)

    def _edge(self, a, b, m, o):
        i = len(self.mats)
        self.mats.append(m)
        self.ovm.append(o)
        self.ends.append((a, b))
        self.adj[a].append((b, i))
        self.adj[b].append((a, i))

    # -- the per-node table D[k][c]: cost of k's edges and own terms if k took c --
    def table(self, col):
        D = []
        for k in range(self.n):
            row = [0.0] * self.L
            if self.fixed[k] is None:
                for c in self.allowed[k]:
                    s = self.own[k][c]
                    for o, e in self.adj[k]:
                        s += self.mats[e][c][col[o]]
                    row[c] = s
            D.append(row)
        return D

    def total(self, col):
        s = sum(self.own[k][col[k]] for k in range(self.n))
        for (a, b), m in zip(self.ends, self.mats):
            s += m[col[a]][col[b]]
        return s

    def recolour(self, col, D, k, new, hot=None):
        """Give node k colour `new`, updating the neighbours' rows of D (and
        the overlap tracker `hot`, if given)."""
        old = col[k]
        col[k] = new
        for o, e in self.adj[k]:
            if hot is not None:
                x = self.ovm[e]
                ch = x[new][col[o]] - x[old][col[o]]
                if ch:
                    hot.add(k, ch)
                    hot.add(o, ch)
            if self.fixed[o] is None:
                m, row = self.mats[e], D[o]
                for c in self.allowed[o]:
                    row[c] += m[c][new] - m[c][old]

    def swap_delta(self, col, D, a, b):
        ca, cb = col[a], col[b]
        d = D[a][cb] - D[a][ca] + D[b][ca] - D[b][cb]
        for e in self.between[(min(a, b), max(a, b))]:
            m = self.mats[e]
            d -= m[ca][ca] + m[cb][cb] - 2 * m[ca][cb]
        return d

    def start(self, rng, given=None):
        """The first colouring: fixed nodes on their colour, the others at random,
        or from ``given`` (a colouring to go on from: each movable node keeps
        its colour where that colour is allowed to it)."""
        if given is not None:
            if len(given) != self.n:
                raise ValueError(f"start colouring of {len(given)} nodes for a graph of {self.n}")
            return [self.fixed[k] if self.fixed[k] is not None else
                    given[k] if given[k] in self.allowed[k] else self.allowed[k][0]
                    for k in range(self.n)]
        return [self.fixed[k] if self.fixed[k] is not None else rng.choice(self.allowed[k])
                for k in range(self.n)]


class _Hot:
    """The movable nodes on an overlap (a primary edge or forbidden via that
    counts), kept as a list in O(1) per change."""

    def __init__(self, P, col):
        self.P = P
        self.count = [0] * P.n
        self.nodes, self.pos = [], [-1] * P.n
        for (a, b), x in zip(P.ends, P.ovm):
            if x[col[a]][col[b]]:
                self.add(a, 1)
                self.add(b, 1)

    def add(self, k, ch):
        was = self.count[k]
        self.count[k] = was + ch
        if self.P.fixed[k] is not None:
            return
        if was == 0 and ch > 0:
            self.pos[k] = len(self.nodes)
            self.nodes.append(k)
        elif was + ch == 0:
            i, last = self.pos[k], self.nodes[-1]
            self.nodes[i], self.pos[last] = last, i
            self.nodes.pop()
            self.pos[k] = -1


def _primary(e, n):
    if len(e) == 2:
        a, b, cols = e[0], e[1], None
    elif len(e) == 3:
        a, b, cols = e
    else:
        raise ValueError(f"primary edge {e!r}: (a, b, colours)")
    _ends(a, b, n, "primary")
    return a, b, (None if cols is None else frozenset(cols))


def _secondary(e, n):
    if not 2 <= len(e) <= 4:
        raise ValueError(f"secondary edge {e!r}: (a, b, gridvia, forbidden)")
    a, b = e[0], e[1]
    _ends(a, b, n, "secondary")
    gv = _pairs(e[2] if len(e) > 2 else None, f"secondary edge {a}-{b} gridvia")
    fb = _pairs(e[3] if len(e) > 3 else None, f"secondary edge {a}-{b} forbidden")
    return a, b, gv, fb


def _ends(a, b, n, what):
    if not (0 <= a < n and 0 <= b < n):
        raise ValueError(f"{what} edge {a}-{b}: node index outside 0..{n - 1}")
    if a == b:
        raise ValueError(f"{what} edge {a}-{b}: joins a node to itself")


def _via_counts(x, y, gv, fb):
    """(vias, stacked, gridvias, overlaps) of a secondary edge with colours x, y."""
    if x == y:
        return 0, 0, 0, 0
    p = (min(x, y), max(x, y))
    return 1, int(p[1] - p[0] > 1), int(p in gv), int(p in fb)


def overlap_weight(g):
    """The weight of one overlap for graph g: WEIGHTS['overlap'], or more where a
    wire-group of g could save more than that by keeping an overlap (module
    docstring): its via sites each at most a stacked grid-via, all its length
    turned non-preferred, on the costliest layer. For the graphs of riglet's
    cells the bound stays below 1000 (measured on the kit-mode builds: latch
    415, voter 322, the flip-flop case of tests/cases 517), so the weight is
    1000 there."""
    W = WEIGHTS
    deg = [0] * len(g.nodes)
    for e in g.secondary:
        deg[e[0]] += 1
        deg[e[1]] += 1
    mc = max(g.layer_cost) if g.layer_cost else 0
    worst = max((deg[k] * (W["via"] + W["stacked"] + W["gridvia"])
                 + (nd.length_h + nd.length_v) * (W["nonpref"] + W["layer"] * mc)
                 for k, nd in enumerate(g.nodes)), default=0.0)
    return max(W["overlap"], math.floor(worst) + 1.0)


def _via_cost(x, y, gv, fb, w_overlap):
    v, s, gr, o = _via_counts(x, y, gv, fb)
    W = WEIGHTS
    return W["via"] * v + W["stacked"] * s + W["gridvia"] * gr + w_overlap * o


def _node_terms(g, nd, c):
    """(non-preferred length nm, length x layer cost) of node nd on colour c."""
    p = g.preferred[c]
    npf = nd.length_v if p == "h" else nd.length_h if p == "v" else 0
    return npf, (nd.length_h + nd.length_v) * g.layer_cost[c]


# ---- the cost of a colouring ----------------------------------------------------
def cost(g, colouring):
    """The paper's colouring cost, term by term (see the module docstring)."""
    n, L = len(g.nodes), len(g.colours)
    if len(colouring) != n:
        raise ValueError(f"colouring has {len(colouring)} colours for {n} nodes")
    for k, (nd, c) in enumerate(zip(g.nodes, colouring)):
        if c not in tuple(nd.allowed):
            raise ValueError(f"node {k} ({nd.name}): colour {c} not in allowed {tuple(nd.allowed)}")
        if nd.fixed is not None and c != nd.fixed:
            raise ValueError(f"node {k} ({nd.name}): fixed at {nd.fixed}, coloured {c}")
    overlaps = vias = stacked = gridvias = nonpref = 0
    layer = 0.0
    for nd, c in zip(g.nodes, colouring):
        npf, lay = _node_terms(g, nd, c)
        nonpref += npf
        layer += lay
    for e in g.primary:
        a, b, cols = _primary(e, n)
        ca = colouring[a]
        if ca == colouring[b] and (cols is None or ca in cols):
            overlaps += 1
    for e in g.secondary:
        a, b, gv, fb = _secondary(e, n)
        v, s, gr, o = _via_counts(colouring[a], colouring[b], gv, fb)
        vias += v
        stacked += s
        gridvias += gr
        overlaps += o
    W = WEIGHTS
    total = (overlap_weight(g) * overlaps + W["via"] * vias + W["stacked"] * stacked
             + W["gridvia"] * gridvias + W["nonpref"] * nonpref + W["layer"] * layer)
    return Cost(total=total, overlaps=overlaps, vias=vias, stacked=stacked,
                gridvias=gridvias, nonpref=nonpref, layer=layer)


def _done(g, col, iterations, method, seed, trace):
    return Result(colouring=list(col), cost=cost(g, col), iterations=iterations,
                  method=method, seed=seed, trace=trace)


# ---- simulated annealing --------------------------------------------------------
def anneal(g, seed=1, alpha=0.9, moves_per_node=20, stop_after=5, min_temp_ratio=1e-4,
           max_temperatures=400, focus=0.5, start=None):
    """Simulated annealing (module docstring: moves, T0, cooling, stopping).
    ``start``: a colouring to go on from (_Prep.start), else a random one."""
    if not 0 < alpha < 1:
        raise ValueError(f"alpha {alpha}: 0 < alpha < 1")
    if moves_per_node < 1 or stop_after < 1 or max_temperatures < 1:
        raise ValueError("moves_per_node, stop_after and max_temperatures must be >= 1")
    P = _Prep(g)
    rng = random.Random(seed)
    col = P.start(rng, start)
    if not P.movable:
        return _done(g, col, 0, "anneal", seed, [P.total(col)])
    D = P.table(col)
    hot = _Hot(P, col)
    mov, swaps, allowed = P.movable, P.swaps, P.allowed

    def propose():
        """A random move: ('r', k, colour) or ('s', a, b), with its delta (None if void)."""
        if swaps and rng.random() < SWAP_SHARE:
            a, b = swaps[rng.randrange(len(swaps))]
            ca, cb = col[a], col[b]
            if ca == cb or cb not in allowed[a] or ca not in allowed[b]:
                return None, None
            return ("s", a, b), P.swap_delta(col, D, a, b)
        if focus and hot.nodes and rng.random() < focus:
            k = hot.nodes[rng.randrange(len(hot.nodes))]
        else:
            k = mov[rng.randrange(len(mov))]
        al, cur = allowed[k], col[k]
        c = al[rng.randrange(len(al) - 1)]
        if c >= cur:                       # skip the present colour
            c = al[al.index(c) + 1]
        return ("r", k, c), D[k][c] - D[k][cur]

    def apply(mv):
        if mv[0] == "r":
            P.recolour(col, D, mv[1], mv[2], hot)
        else:
            a, b = mv[1], mv[2]
            ca, cb = col[a], col[b]
            P.recolour(col, D, a, cb, hot)
            P.recolour(col, D, b, ca, hot)

    worst = 0.0
    for _ in range(max(T0_SAMPLES, 2 * len(mov))):
        mv, d = propose()
        if mv is not None and d > worst:
            worst = d
    T0 = worst / math.log(1 / T0_ACCEPT) if worst > EPS else WEIGHTS["via"]
    cur = P.total(col)
    best, best_col = cur, list(col)
    trace = [cur]
    per_temp = moves_per_node * len(mov)
    T, same, last, proposals = T0, 0, cur, 0
    for _ in range(max_temperatures):
        if T < T0 * min_temp_ratio or best <= P.bound + EPS:
            break
        for _ in range(per_temp):
            proposals += 1
            mv, d = propose()
            if mv is not None and (d <= 0 or rng.random() < math.exp(-d / T)):
                apply(mv)
                cur += d
                if cur < best - EPS:
                    best, best_col = cur, list(col)
        D = P.table(col)                   # clear float drift once per temperature
        cur = P.total(col)
        trace.append(cur)
        same = same + 1 if abs(cur - last) <= EPS else 0
        last = cur
        if same >= stop_after:
            break
        T *= alpha
    col = _quench(P, best_col)
    return _done(g, col, proposals, "anneal", seed, trace)


def _quench(P, col):
    """Greedy descent at T = 0: move each movable node (index order) to its
    cheapest colour while that lowers the cost, until a sweep changes nothing."""
    col = list(col)
    D = P.table(col)
    changed = True
    while changed:
        changed = False
        for k in P.movable:
            row, cur = D[k], col[k]
            c = min(P.allowed[k], key=lambda x: (row[x], x))
            if row[c] < row[cur] - EPS:
                P.recolour(col, D, k, c)
                changed = True
    return col


# ---- tabu search ----------------------------------------------------------------
def default_tenure(g):
    """The tabu tenure used when none is given (module docstring)."""
    P = _Prep(g)
    return _tenure(P)


def _tenure(P):
    M = sum(len(P.allowed[k]) - 1 for k in P.movable)
    return max(1, min(M // 2, 5 + round(math.sqrt(M))))


TABU_MIN = 2000        # tabu search iterations: at least this many,
TABU_PER_NODE = 10     # and this many per movable wire-group


def tabu(g, seed=1, iterations=None, tenure=None, restart_every=300, candidates=None, focus=True,
         start=None):
    """Tabu search (module docstring: moves, tenure, aspiration, restarts).
    ``iterations`` (a count): by default max(TABU_MIN, TABU_PER_NODE x movable
    wire-groups), so that the search length grows with the graph (2000 up to
    200 movable wire-groups, which no riglet cell has yet: the latch's graph
    has 127 wire-groups in all)."""
    if (iterations is not None and iterations < 0) or restart_every < 1:
        raise ValueError("iterations must be >= 0 and restart_every >= 1")
    if candidates is not None and candidates < 1:
        raise ValueError(f"candidates {candidates}: at least 1")
    P = _Prep(g)
    if iterations is None:
        iterations = max(TABU_MIN, TABU_PER_NODE * len(P.movable))
    rng = random.Random(seed)
    col = P.start(rng, start)
    if not P.movable:
        return _done(g, col, 0, "tabu", seed, [P.total(col)])
    if tenure is None:
        tenure = _tenure(P)
    allowed, mov, L = P.allowed, P.movable, P.L
    pairs = [(k, c) for k in mov for c in allowed[k]]
    D = P.table(col)
    hot = _Hot(P, col)
    cur = P.total(col)
    best, best_col = cur, list(col)
    tabu_until = [[0] * L for _ in range(P.n)]
    held = [[0] * L for _ in range(P.n)]      # long-term memory: iterations node k held colour c
    since = [0] * P.n                         # iteration at which node k took its present colour
    trace_every = max(1, iterations // 200)
    trace = [cur]
    it = 0
    while it < iterations and best > P.bound + EPS:
        if it and it % restart_every == 0:
            for k in mov:
                held[k][col[k]] += it - since[k]
                since[k] = it
            new = list(col)
            for k in mov:
                least = min(held[k][c] for c in allowed[k])
                ties = [c for c in allowed[k] if held[k][c] == least]
                new[k] = ties[rng.randrange(len(ties))] if len(ties) > 1 else ties[0]
            col = new
            D = P.table(col)
            hot = _Hot(P, col)
            cur = P.total(col)
            tabu_until = [[0] * L for _ in range(P.n)]
        it += 1
        if focus and hot.nodes:
            moves = [(k, c) for k in sorted(hot.nodes) for c in allowed[k] if c != col[k]]
        else:
            moves = [(k, c) for k, c in pairs if c != col[k]]
        if candidates is not None and candidates < len(moves):
            moves = rng.sample(moves, candidates)
        bd, bm = math.inf, []
        fd, fm = None, None                   # all tabu: the one whose tabu ends first
        for k, c in moves:
            d = D[k][c] - D[k][col[k]]
            if tabu_until[k][c] >= it and not cur + d < best - EPS:
                key = (tabu_until[k][c], d)
                if fm is None or key < fd:
                    fd, fm = key, (k, c, d)
                continue
            if d < bd - EPS:
                bd, bm = d, [(k, c)]
            elif d <= bd + EPS:
                bm.append((k, c))
        if bm:
            k, c = bm[rng.randrange(len(bm))] if len(bm) > 1 else bm[0]
            d = D[k][c] - D[k][col[k]]
        elif fm is not None:
            k, c, d = fm
        else:
            continue
        old = col[k]
        held[k][old] += it - since[k]
        since[k] = it
        P.recolour(col, D, k, c, hot)
        tabu_until[k][old] = it + tenure
        cur += d
        if cur < best - EPS:
            best, best_col = cur, list(col)
        if it % trace_every == 0:
            trace.append(cur)
    return _done(g, best_col, it, "tabu", seed, trace)


def assign(g, method="anneal", seed=1, **kw):
    """Colour g with method 'anneal' or 'tabu' (keyword arguments go to it)."""
    if method == "anneal":
        return anneal(g, seed=seed, **kw)
    if method == "tabu":
        return tabu(g, seed=seed, **kw)
    raise ValueError(f"unknown layer-assignment method {method!r}: 'anneal' or 'tabu'")
