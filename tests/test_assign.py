"""Layer assignment as graph colouring (riglet.route.assign): the cost terms
counted by hand, both searches on small graphs whose optimum is known, an
uncolourable odd cycle, planted random graphs, determinism across processes,
pins and allowed colours.
"""
import json
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from riglet.route import assign as A
from riglet.route.assign import Graph, Node, anneal, assign, cost, tabu

ROOT = Path(__file__).resolve().parent.parent
METHODS = ["anneal", "tabu"]
COLS3 = ("poly", "li1", "met1")


def planted(seed, n, L=3, deg=3.0, pins=0.05):
    """A colourable graph: a planted colouring, primary edges (about deg * n / 2)
    only between nodes of different planted colours and different nets, nets of
    two wire-groups joined by a secondary edge half the time, pins (fixed at
    their planted colour) with probability `pins`. Returns (graph, planted)."""
    r = random.Random(seed)
    plant = [r.randrange(L) for _ in range(n)]
    nodes = [Node(f"n{k}", f"net{k // 2}", tuple(range(L)), r.randint(0, 2000), r.randint(0, 2000),
                  plant[k] if r.random() < pins else None) for k in range(n)]
    cand = [(a, b) for a in range(n) for b in range(a + 1, n)
            if plant[a] != plant[b] and nodes[a].net != nodes[b].net]
    prim = [(a, b, None) for a, b in sorted(r.sample(cand, int(deg * n / 2)))]
    sec = [(2 * i, 2 * i + 1, frozenset(), frozenset()) for i in range(n // 2) if r.random() < 0.5]
    g = Graph(COLS3[:L], ("either", "v", "h")[:L], (3, 2, 1)[:L], nodes, prim, sec)
    return g, plant


def restricted(seed, n=50):
    """A planted graph whose nodes allow only some colours (always their planted
    one) and with 15 % pins."""
    g, plant = planted(seed, n, pins=0.15)
    r = random.Random(seed + 1000)
    for k, nd in enumerate(g.nodes):
        if nd.fixed is None:
            extra = r.sample([c for c in range(3) if c != plant[k]], r.randint(0, 2))
            nd.allowed = tuple(sorted([plant[k]] + extra))
    return g, plant


# ---- cost(): every term counted by hand -------------------------------------------
def hand_graph():
    nodes = [
        Node("A1", "A", (0, 1, 2), 100, 200),
        Node("A2", "A", (0, 1, 2), 300, 0),
        Node("B1", "B", (0, 1, 2), 0, 400),
        Node("C1", "C", (1, 2), 50, 50),
        Node("A3", "A", (0, 1, 2), 0, 0),
    ]
    primary = [(0, 2, None), (1, 3, frozenset({2})), (2, 3, frozenset({1}))]
    secondary = [(0, 1, frozenset({(0, 1)}), frozenset()),
                 (1, 4, frozenset(), frozenset({(0, 2)})),
                 (0, 4, frozenset({(0, 2)}), frozenset())]
    return Graph(COLS3, ("either", "v", "h"), (3.0, 2.0, 1.0), nodes, primary, secondary)


def total(c):
    W = A.WEIGHTS
    return (W["overlap"] * c["overlaps"] + W["via"] * c["vias"] + W["stacked"] * c["stacked"]
            + W["gridvia"] * c["gridvias"] + W["nonpref"] * c["nonpref"] + W["layer"] * c["layer"])


@pytest.mark.parametrize("colouring, want", [
    # A1,A2,B1 on poly: A1-B1 overlap; A2-A3 poly-met1 is a forbidden (stacked) via:
    # one more overlap; A1-A3 poly-met1 stacked and a grid-via; met1 ("h") C1 adds its 50 nm vertical
    ([0, 0, 0, 2, 2], dict(overlaps=2, vias=2, stacked=2, gridvias=1, nonpref=50,
                           layer=300 * 3 + 300 * 3 + 400 * 3 + 100 * 1 + 0)),
    # A1-B1 on li1 overlap (every colour); A2-C1 on met1 overlap (edge limited to met1);
    # vias A1-A2 (li1-met1, no grid-via: only poly-li1 is one) and A1-A3 (li1-met1)
    ([1, 2, 1, 2, 2], dict(overlaps=2, vias=2, stacked=0, gridvias=0, nonpref=100 + 0 + 0 + 50,
                           layer=300 * 2 + 300 * 1 + 400 * 2 + 100 * 1)),
    # A2-C1 both li1: that edge counts on met1 only, no overlap; A1-A2 poly-li1 is a grid-via;
    # li1 ("v") carries A2's and C1's horizontal length, met1 B1's vertical
    ([0, 1, 2, 1, 1], dict(overlaps=0, vias=2, stacked=0, gridvias=1, nonpref=300 + 400 + 50,
                           layer=300 * 3 + 300 * 2 + 400 * 1 + 100 * 2)),
    # B1-C1 both li1: that edge counts on li1
    ([0, 1, 1, 1, 1], dict(overlaps=1, vias=2, stacked=0, gridvias=1, nonpref=300 + 0 + 50,
                           layer=300 * 3 + 300 * 2 + 400 * 2 + 100 * 2)),
])
def test_cost_terms_by_hand(colouring, want):
    c = cost(hand_graph(), colouring)
    for k, v in want.items():
        assert getattr(c, k) == pytest.approx(v), k
    assert c.total == pytest.approx(total(want))


def test_cost_weights_table():
    W = A.WEIGHTS
    assert set(W) == {"overlap", "via", "stacked", "gridvia", "nonpref", "layer"}
    # one overlap outweighs the most a recolour of one wire-group can save besides it
    # (module docstring): 6 stacked grid-vias, a cell height of wrong-way wire on layer cost 3
    worst = 6 * (W["via"] + W["stacked"] + W["gridvia"]) + 5440 * W["nonpref"] + 5440 * W["layer"] * 3
    assert W["overlap"] > worst


def test_cost_rejects_bad_colouring():
    g = hand_graph()
    with pytest.raises(ValueError, match="C1"):
        cost(g, [0, 0, 0, 0, 0])          # C1 allows li1, met1 only
    with pytest.raises(ValueError, match="5 nodes"):
        cost(g, [0, 0])


def test_incremental_deltas_match_cost():
    """The searches' incremental tables agree with cost() after random recolours and swaps."""
    g, _ = planted(7, 40)
    P = A._Prep(g)
    r = random.Random(3)
    col = P.start(r)
    D = P.table(col)
    hot = A._Hot(P, col)
    cur = P.total(col)
    for _ in range(2000):
        if r.random() < 0.5:
            k = r.choice(P.movable)
            c = r.choice(P.allowed[k])
            d = D[k][c] - D[k][col[k]]
            P.recolour(col, D, k, c, hot)
        else:
            a, b = r.choice(P.swaps)
            ca, cb = col[a], col[b]
            d = P.swap_delta(col, D, a, b)
            P.recolour(col, D, a, cb, hot)
            P.recolour(col, D, b, ca, hot)
        cur += d
    ref = cost(g, col)
    assert cur == pytest.approx(ref.total, abs=1e-6)
    on_overlap = sorted({k for e in g.primary for k in e[:2]
                         if col[e[0]] == col[e[1]] and g.nodes[k].fixed is None})
    assert sorted(hot.nodes) == on_overlap


def test_graph_checked():
    g = hand_graph()
    g.nodes[3].fixed = 0                  # C1 may not be poly
    with pytest.raises(ValueError, match="fixed colour 0 not in allowed"):
        anneal(g)
    g = hand_graph()
    g.primary.append((0, 1, None))        # A1, A2: one net
    with pytest.raises(ValueError, match="primary edges join different nets"):
        tabu(g)
    g = hand_graph()
    g.secondary.append((0, 2))            # A1, B1: two nets
    with pytest.raises(ValueError, match="secondary edges join one net"):
        tabu(g)


# ---- both searches on small graphs with a known optimum ----------------------------
@pytest.mark.parametrize("method", METHODS)
def test_triangle_three_nets(method):
    nodes = [Node(x, x, (0, 1, 2)) for x in "abc"]
    g = Graph(COLS3, ("either",) * 3, (1, 1, 1), nodes, [(0, 1, None), (1, 2, None), (0, 2, None)], [])
    r = assign(g, method)
    assert r.ok and r.cost.overlaps == 0
    assert sorted(r.colouring) == [0, 1, 2]


def chain(n_mid, pins, allowed=(0, 1, 2), gridvia=frozenset()):
    """Pin - n_mid wire-groups - pin, all of net A, secondary edges along the chain;
    another net's wire-groups cross each middle group on met1 only."""
    nodes = [Node("p0", "A", (pins[0],), fixed=pins[0])]
    nodes += [Node(f"w{i}", "A", allowed) for i in range(n_mid)]
    nodes += [Node("p1", "A", (pins[1],), fixed=pins[1])]
    sec = [(i, i + 1, gridvia, frozenset()) for i in range(n_mid + 1)]
    m = len(nodes)
    nodes += [Node(f"x{i}", "X", (2,), fixed=2) for i in range(n_mid)]
    prim = [(1 + i, m + i, frozenset({2})) for i in range(n_mid)]
    return Graph(COLS3, ("either",) * 3, (1, 1, 1), nodes, prim, sec)


@pytest.mark.parametrize("method", METHODS)
def test_chain_between_poly_and_li1_pins_needs_one_via(method):
    g = chain(5, (0, 1))
    r = assign(g, method)
    assert r.ok
    assert (r.cost.vias, r.cost.stacked, r.cost.gridvias) == (1, 0, 0)
    mid = r.colouring[1:6]
    assert mid == sorted(mid) and set(mid) <= {0, 1}       # poly...poly li1...li1
    assert r.cost.total == pytest.approx(A.WEIGHTS["via"] + A.WEIGHTS["layer"] * 0)


@pytest.mark.parametrize("method", METHODS)
def test_poly_to_met1_through_li1_beats_a_stacked_via(method):
    # one group between a poly pin and a met1 pin: on li1 two plain vias (20),
    # on poly or met1 one stacked via (10 + 30)
    g = chain(1, (0, 2))
    g.primary = []
    r = assign(g, method)
    assert r.colouring[1] == 1 and (r.cost.vias, r.cost.stacked) == (2, 0)
    # if both li1 vias are grid-vias (20 + 100) the stacked via is cheaper (40)
    g = chain(1, (0, 2), gridvia=frozenset({(0, 1), (1, 2)}))
    g.primary = []
    r = assign(g, method)
    assert r.colouring[1] in (0, 2) and (r.cost.vias, r.cost.stacked, r.cost.gridvias) == (1, 1, 0)


def direction_graph(length_h):
    """A group of net A joined to a li1 pin; li1 prefers v, met1 h: met1 costs a via,
    li1 costs the group's horizontal length at WEIGHTS['nonpref'] per nm."""
    nodes = [Node("pin", "A", (1,), fixed=1), Node("w", "A", (1, 2), length_h, 0),
             Node("v", "B", (1, 2), 0, 800)]
    return Graph(COLS3, ("either", "v", "h"), (1, 1, 1), nodes, [], [(0, 1), ])


@pytest.mark.parametrize("method", METHODS)
def test_preferred_direction_decides(method):
    W = A.WEIGHTS
    long_h = int(2 * W["via"] / W["nonpref"])      # 1000 nm: 20 > one via
    short_h = int(0.8 * W["via"] / W["nonpref"])   # 400 nm: 8 < one via
    r = assign(direction_graph(long_h), method)
    assert r.colouring == [1, 2, 1] and r.cost.vias == 1 and r.cost.nonpref == 0
    r = assign(direction_graph(short_h), method)
    assert r.colouring == [1, 1, 1] and r.cost.vias == 0 and r.cost.nonpref == short_h


# ---- a graph that cannot be coloured ------------------------------------------------
@pytest.mark.parametrize("method", METHODS)
def test_odd_cycle_on_two_colours_fails(method):
    nodes = [Node(f"n{i}", f"net{i}", (0, 1)) for i in range(5)]
    g = Graph(COLS3[:2], ("either", "either"), (1, 1), nodes,
              [(i, (i + 1) % 5, None) for i in range(5)], [])
    r = assign(g, method)
    print(f"{method}: 5-cycle on 2 colours: {r.cost.overlaps} overlap(s), ok={r.ok}")
    assert r.cost.overlaps >= 1 and not r.ok
    assert r.cost.overlaps == 1                    # the least an odd cycle can have


# ---- random colourable graphs -------------------------------------------------------
PLANTED = [(s, n, L, deg) for s, (n, L, deg) in enumerate(
    [(40, 3, 3.0), (60, 3, 3.0), (80, 3, 3.0), (40, 2, 2.0), (60, 2, 2.0), (80, 2, 2.0),
     (80, 3, 2.0), (60, 2, 3.0)])]


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("seed, n, L, deg", PLANTED)
def test_planted_graphs_coloured(method, seed, n, L, deg):
    g, plant = planted(seed, n, L, deg)
    assert cost(g, plant).overlaps == 0
    r = assign(g, method)
    assert r.ok, f"{method} left {r.cost.overlaps} overlaps on {n} nodes, {L} colours"
    assert r.cost.total <= cost(g, plant).total + 1e-6   # no worse than the planted colouring
    assert r.cost == cost(g, r.colouring)


# ---- determinism, pins, allowed colours ----------------------------------------------
@pytest.mark.parametrize("method", METHODS)
def test_same_seed_same_result(method):
    g, _ = planted(11, 60)
    a, b = assign(g, method, seed=5), assign(g, method, seed=5)
    assert a.colouring == b.colouring and a.cost == b.cost
    assert a.trace == b.trace and a.iterations == b.iterations


RUN = """
import json, sys
sys.path.insert(0, {tests!r})
from test_assign import planted
from riglet.route.assign import assign
g, _ = planted(12, 60)
out = {{m: assign(g, m, seed=3) for m in ("anneal", "tabu")}}
print(json.dumps({{m: [r.colouring, r.cost.total, r.iterations, r.trace] for m, r in out.items()}}))
"""


def test_same_result_across_processes():
    runs = []
    for hs in ("0", "4242"):
        env = dict(os.environ, PYTHONHASHSEED=hs, PYTHONPATH=str(ROOT))
        p = subprocess.run([sys.executable, "-c", RUN.format(tests=str(ROOT / "tests"))],
                           capture_output=True, text=True, env=env, cwd=ROOT, check=True)
        runs.append(json.loads(p.stdout))
    assert runs[0] == runs[1]


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("seed", [1, 2])
def test_pins_and_allowed_respected(method, seed):
    g, _ = restricted(20 + seed)
    r = assign(g, method, seed=seed)
    for nd, c in zip(g.nodes, r.colouring):
        assert c in nd.allowed
        if nd.fixed is not None:
            assert c == nd.fixed
    assert r.ok


def test_tabu_candidates_and_options():
    g, _ = restricted(30)
    r = tabu(g, candidates=15, tenure=7, restart_every=100, iterations=1500)
    assert r.ok and r.method == "tabu"
    assert all(c in nd.allowed for nd, c in zip(g.nodes, r.colouring))
    assert 1 <= A.default_tenure(g) <= 60


@pytest.mark.parametrize("method", METHODS)
def test_nothing_to_move_returns_at_once(method):
    nodes = [Node("p", "A", (0,), fixed=0), Node("q", "A", (1, 2), fixed=2), Node("f", "B", (1,))]
    g = Graph(COLS3, ("either",) * 3, (1, 1, 1), nodes, [(1, 2, None)], [(0, 1)])
    r = assign(g, method)
    assert r.colouring == [0, 2, 1] and r.iterations == 0
    assert (r.cost.vias, r.cost.stacked, r.cost.overlaps) == (1, 1, 0)


def test_empty_graph():
    r = assign(Graph(COLS3, ("either",) * 3, (1, 1, 1), [], [], []), "tabu")
    assert r.colouring == [] and r.ok and r.cost.total == 0


def test_unknown_method():
    with pytest.raises(ValueError, match="nosuch"):
        assign(hand_graph(), "nosuch")


def test_overlap_weight_holds_for_the_graph():
    """overlap_weight: 1000 while no wire-group could save as much by keeping an
    overlap; a group long enough to (here 60 um, 2 via sites: 2 x 90 + 60000 x
    (0.02 + 0.002 x 3) = 1740) raises it just above its bound, and the cost of an
    overlap follows it; one nm shorter lowers it by the per-nm terms."""
    short = Graph(COLS3, ("either", "v", "h"), (3, 2, 1),
                  [Node("a", "A", (0, 1, 2), 1000, 1000), Node("b", "B", (0, 1, 2), 0, 0),
                   Node("c", "A", (0, 1, 2), 0, 0)], [(0, 1, None)], [(0, 2, frozenset(), frozenset())])
    assert A.overlap_weight(short) == 1000.0
    long_ = Graph(COLS3, ("either", "v", "h"), (3, 2, 1),
                  [Node("a", "A", (0, 1, 2), 30000, 30000), Node("b", "B", (0, 1, 2), 0, 0),
                   Node("c", "A", (0, 1, 2), 0, 0), Node("d", "A", (0, 1, 2), 0, 0)],
                  [(0, 1, None)], [(0, 2, frozenset(), frozenset()), (0, 3, frozenset(), frozenset())])
    w = A.overlap_weight(long_)
    assert w == 2 * 90 + 1560 + 1
    c = cost(long_, [0, 0, 0, 0])
    assert c.overlaps == 1 and c.total == pytest.approx(w + 60000 * 0.002 * 3)
    shorter = Graph(long_.colours, long_.preferred, long_.layer_cost,
                    [Node("a", "A", (0, 1, 2), 30000, 29999)] + long_.nodes[1:], long_.primary, long_.secondary)
    assert A.overlap_weight(shorter) < w


def test_tabu_iterations_grow_with_the_graph():
    """Tabu search's default length: 2000 iterations up to 200 movable wire-groups,
    10 per movable group beyond (a count, never seconds). On these planted graphs
    the search never reaches the lower bound, so it runs its whole length."""
    got = []
    for n in (150, 200, 260):
        g, _ = planted(7, n)
        movable = sum(1 for nd in g.nodes if nd.fixed is None)
        got.append((movable, tabu(g, seed=1).iterations))
    assert got == [(143, 2000), (188, 2000), (247, 2470)]
