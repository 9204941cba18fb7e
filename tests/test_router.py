"""The seed paper's router stage by stage (initial routing, layer assignment
graph, routing modification) and whole (inverter chains of 16 to 48
transistors routed, emitted, DRC- and LVS-clean)."""
import pytest

import inv_chain
from riglet.cells.stick import place_and_route
from riglet.route import layers, modify
from riglet.route import grid as G
from riglet.route.initial import InitialRouter, RoutingFailed, Topo, UnionFind
from riglet.route.model import Run, Terminal
from riglet.route.route import route
from riglet.route.space import Space
from riglet.route.tracks import sky130_stack
from riglet.tech.rules import Rules

KIT = Rules("kit")


def _grid(w=3000, h=3000):
    return G.build_grid(sky130_stack(KIT), (0, 0, w, h))


def _li1_points(g):
    return [(i, j) for i in g.x.lines_of("li1") for j in g.y.lines_of("li1")]


def test_union_find():
    uf = UnionFind()
    uf.union("a", "b")
    uf.union("c", "d")
    assert uf.find("a") == uf.find("b") != uf.find("c")
    uf.union("b", "d")
    assert len({uf.find(k) for k in "abcd"}) == 1


def test_runs_of_cut_at_bends_branches_and_pins():
    t = Topo("A", {((0, 0), (0, 1)), ((0, 1), (0, 2)), ((0, 2), (1, 2)), ((1, 2), (2, 2)),
                   ((0, 1), (1, 1))})
    runs = sorted(layers.runs_of(t, split={(1, 2)}), key=lambda r: (r.axis, r.line, r.lo))
    assert runs == [Run("A", "h", 1, 0, 1), Run("A", "h", 2, 0, 1), Run("A", "h", 2, 1, 2),
                    Run("A", "v", 0, 0, 1), Run("A", "v", 0, 1, 2)]


def _terms(g, pairs):
    """Two-pin nets on li1 points: [(net, p, q)]."""
    out = []
    for net, p, q in pairs:
        out.append(Terminal(f"{net}a", net, "li1", (p,), (net, "a")))
        out.append(Terminal(f"{net}b", net, "li1", (q,), (net, "b")))
    return out


def test_initial_routing_connects_within_capacity():
    g = _grid()
    sp = Space(g)
    xs, ys = g.x.lines_of("li1"), g.y.lines_of("li1")
    pairs = [("A", (xs[0], ys[1]), (xs[-1], ys[1])), ("B", (xs[1], ys[0]), (xs[1], ys[-1])),
             ("C", (xs[2], ys[2]), (xs[-2], ys[-2]))]
    terms = _terms(g, pairs)
    res = InitialRouter(g, sp, terms, seed=1).run()
    assert res.overflow == []
    for net, p, q in pairs:
        uf = UnionFind()
        for a, b in res.routes[net].edges:
            uf.union(a, b)
        assert uf.find(p) == uf.find(q), net
    # density never above capacity: a step in a direction uses one layer there
    dens = {}
    for net, t in res.routes.items():
        for a, b in t.edges:
            d = "v" if a[0] == b[0] else "h"
            for x in (a, b):
                dens.setdefault((x, d), set()).add(net)
    ir = InitialRouter(g, sp, terms)
    for (x, d), nets in dens.items():
        assert len(nets) <= max(ir.mu(n, x, d) for n in nets)


def test_initial_routing_is_deterministic():
    g = _grid()
    xs, ys = g.x.lines_of("li1"), g.y.lines_of("li1")
    terms = _terms(g, [("A", (xs[0], ys[0]), (xs[-1], ys[-1])), ("B", (xs[-1], ys[0]), (xs[0], ys[-1]))])
    a = InitialRouter(g, Space(g), terms, seed=3).run()
    b = InitialRouter(g, Space(g), terms, seed=3).run()
    assert {n: sorted(t.edges) for n, t in a.routes.items()} == {n: sorted(t.edges) for n, t in b.routes.items()}


def _walled(g):
    """A two-pin net B whose first pin point is walled in by another net's shapes on
    every side and layer: (fixed shapes, B's terminals)."""
    xs, ys = g.x.lines_of("li1"), g.y.lines_of("li1")
    p = (xs[1], ys[1])
    x, y = Space(g).place("li1", p)
    fixed = [(L, "W", r) for L in ("poly", "li1", "met1") for r in (
        (x - 700, y - 700, x + 700, y - 400), (x - 700, y + 400, x + 700, y + 700),
        (x - 700, y - 700, x - 400, y + 700), (x + 400, y - 700, x + 700, y + 700))]
    return fixed, [Terminal("Ba", "B", "li1", (p,), ("B", "a")),
                   Terminal("Bb", "B", "li1", ((xs[-1], ys[-1]),), ("B", "b"))]


def test_no_path_names_the_net():
    g = _grid(1500, 1500)
    fixed, terms = _walled(g)
    sp = Space(g, None, fixed)
    with pytest.raises(RoutingFailed, match="net B"):
        InitialRouter(g, sp, terms).run()


def test_modification_removes_a_conflict():
    """Two nets put on one li1 track by hand: the error list names the pair; after
    routing modification it is empty and both nets are still connected."""
    g = _grid()
    xs, ys = g.x.lines_of("li1"), g.y.lines_of("li1")
    j = ys[2]
    terms = _terms(g, [("A", (xs[0], j), (xs[2], j)), ("B", (xs[1], j), (xs[3], j))])
    from riglet.route.model import Routed, Wire
    bad = Routed([Wire(Run("A", "h", j, xs[0], xs[2]), "li1"), Wire(Run("B", "h", j, xs[1], xs[3]), "li1")], [])
    sp = Space(g)
    for n in bad.nets():
        modify.occupy(sp, n, bad.of(n), g)
    errs = modify.errors(sp, bad, g, terms)
    assert errs and {e[:2] for e in errs} == {("A", "B")}
    fixed_sp = Space(g)
    out, errs, st = modify.modify(g, fixed_sp, bad, terms)
    assert errs == [] and st.passes >= 1
    assert all(modify.connected(out.of(n), terms, n, g.st) for n in ("A", "B"))


def test_an_area_port_joins_nothing():
    """An area port (a net's li1 pin wherever it has room) is reached at one point:
    two pins of the net each wired to a different point of the port are not joined,
    so the net is open; with one wire to the port and one between the pins it is
    connected; and the rerouter joins the pins themselves, reaching the port once."""
    from riglet.route.model import Routed, Wire
    g = _grid()
    xs, ys = g.x.lines_of("li1"), g.y.lines_of("li1")
    a, b = (xs[0], ys[0]), (xs[0], ys[-1])
    pa, pb = (xs[-1], ys[0]), (xs[-1], ys[-1])
    terms = [Terminal("Da", "D", "li1", (a,), ("D", "a")), Terminal("Db", "D", "li1", (b,), ("D", "b")),
             Terminal("D:port", "D", "li1", (pa, pb), ("D", "port"), port=True)]
    split = Routed([Wire(Run("D", "h", ys[0], xs[0], xs[-1]), "li1"),
                    Wire(Run("D", "h", ys[-1], xs[0], xs[-1]), "li1")], [])
    assert not modify.connected(split.of("D"), terms, "D", g.st)
    joined = Routed([Wire(Run("D", "h", ys[0], xs[0], xs[-1]), "li1"),
                     Wire(Run("D", "v", xs[0], ys[0], ys[-1]), "li1")], [])
    assert modify.connected(joined.of("D"), terms, "D", g.st)
    wires, vias = modify.Rerouter(g, Space(g), terms).route("D")
    assert modify.connected((wires, vias), terms, "D", g.st)


def test_route_rejects_an_unknown_method():
    g = _grid()
    with pytest.raises(ValueError, match="nosuch"):
        route(g, Space(g), [], method="nosuch")


def _chain(n, mode="kit", method="anneal", kind="nonuniform"):
    devs, stick = inv_chain.chain(n)
    return devs, place_and_route(Rules(mode), f"invchain{n}", devs, stick, inv_chain.IO,
                                 kind=kind, method=method)


@pytest.mark.parametrize("n", [8, 12, 24])
def test_inverter_chains_route(n, capsys):
    """16, 24 and 48 transistors: routed with no spacing error; counts, not seconds."""
    devs, p = _chain(n)
    res = p.result
    assert res.errors == []          # and place_and_route found no violation in the emitted shapes
    assert res.modify.passes <= PASSES_BEFORE["inv_chain"]
    with capsys.disabled():
        print(f"\n[router] inverter chain of {2 * n} transistors: {p.width_sites} sites; initial "
              f"{res.initial.searches} searches, {res.initial.ripups} rip-ups; assignment "
              f"{res.assignment.method} {res.assignment.iterations} iterations, cost "
              f"{res.assignment.cost.total:.0f} ({res.assignment.cost.overlaps} overlaps); "
              f"modification {res.modify.passes} passes, {res.modify.reroutes} reroutes")


@pytest.mark.parametrize("mode,method,kind", [("kit", "anneal", "nonuniform"), ("kit", "tabu", "nonuniform"),
                                              ("relaxed", "anneal", "nonuniform"), ("kit", "anneal", "uniform")])
def test_chain_signoff(mode, method, kind, tmp_path, capsys):
    """A 16-transistor chain: Magic and KLayout DRC between taps, netgen LVS."""
    from riglet.build import tap_gds
    from riglet.signoff.checks import drc_steps, lvs_step
    devs, p = _chain(8, mode, method, kind)
    name = "invchain8"
    gds = p.layout.write_gds(tmp_path / f"{name}.gds")
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(inv_chain.cdl(name, devs))
    tap = tap_gds(mode, tmp_path / "tap")
    steps = drc_steps(name, gds, tap, tmp_path / "run", array=False) + [
        lvs_step(name, gds, cdl, tmp_path / "run", ports=["IN", "OUT", "VGND", "VNB", "VPB", "VPWR"])]
    with capsys.disabled():
        print(f"\n[router] {name} {mode} {method} {kind}: {p.width_sites} sites; "
              + "; ".join(s.line() for s in steps))
    assert all(s.ok for s in steps), [s.line() for s in steps if not s.ok]


# Modification passes each cell took before issue 18's router (commit 51878b3:
# reports/router.md there, and place_and_route run the same way for the relaxed
# builds and for tabu search); issue 18 asks that each still routes in no more.
PASSES_BEFORE = {("riglet_dicelat_1", "kit", "anneal"): 240, ("riglet_dicelat_1", "kit", "tabu"): 240,
                 ("riglet_dicelat_1", "relaxed", "anneal"): 103, ("riglet_dicelat_1", "relaxed", "tabu"): 295,
                 ("riglet_maj3_1", "kit", "anneal"): 28, ("riglet_maj3_1", "kit", "tabu"): 28,
                 ("riglet_maj3_1", "relaxed", "anneal"): 262, ("riglet_maj3_1", "relaxed", "tabu"): 262,
                 "inv_chain": 7}


@pytest.mark.parametrize("mode,method", [("kit", "anneal"), ("kit", "tabu"), ("relaxed", "anneal"),
                                         ("relaxed", "tabu")])
def test_latch_routes_clean(mode, method, tmp_path, capsys):
    """The DICE latch on the non-uniform grid, either search, either rule mode: after
    layer assignment (fixed seed; the overlaps it leaves are printed) and routing
    modification no overlap or spacing error is left, and the emitted cell is
    clean in Magic and KLayout between taps and in netgen LVS against the
    schematic (the shipped build is kit/anneal: riglet.cells.built)."""
    from riglet import netlist
    from riglet.build import tap_gds
    from riglet.cells import routed
    from riglet.signoff.checks import drc_steps, lvs_step
    name = "riglet_dicelat_1"
    p = routed(name, mode, "nonuniform", method)
    res = p.result
    assert res.errors == [] and 1 <= res.modify.passes <= PASSES_BEFORE[(name, mode, method)]
    gds = p.layout.write_gds(tmp_path / f"{name}.gds")
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(netlist.cdl(name))
    tap = tap_gds(mode, tmp_path / "tap")
    steps = drc_steps(name, gds, tap, tmp_path / "run", array=False) + [lvs_step(name, gds, cdl, tmp_path / "run")]
    with capsys.disabled():
        print(f"\n[router] {name} {mode} {method}: {p.width_sites} sites, assignment cost "
              f"{res.assignment.cost.total:.0f} ({res.assignment.cost.overlaps} overlaps left for routing "
              f"modification, {res.assignment.iterations} iterations), modification {res.modify.passes} "
              f"passes, 0 errors; "
              + "; ".join(s.line() for s in steps))
    assert all(s.ok for s in steps), [s.line() for s in steps if not s.ok]


@pytest.mark.parametrize("mode,method", [("kit", "anneal"), ("kit", "tabu"), ("relaxed", "anneal"),
                                         ("relaxed", "tabu")])
def test_voter_routes_clean(mode, method, tmp_path, capsys):
    """The single-height voter (riglet_maj3_1, site unithd) on the non-uniform grid,
    either search, either rule mode: no overlap or spacing error left, DRC-clean
    in Magic and KLayout between the kit's taps (and, for the annealed builds, in
    an array of rows sharing VPWR and VGND), LVS-clean; in kit mode no wider
    than the kit's maj3_1 (8 sites)."""
    from riglet import netlist
    from riglet.cells import routed
    from riglet.signoff.checks import drc_steps, lvs_step
    name = "riglet_maj3_1"
    p = routed(name, mode, "nonuniform", method)
    res = p.result
    assert res.errors == [] and p.rows == 1 and p.layout.size[1] == 2720
    assert res.modify.passes <= PASSES_BEFORE.get((name, mode, method), res.modify.passes)
    gds = p.layout.write_gds(tmp_path / f"{name}.gds")
    cdl = tmp_path / f"{name}.cdl"
    cdl.write_text(netlist.cdl(name))
    steps = drc_steps(name, gds, None, tmp_path / "run", array=(method == "anneal")) + \
        [lvs_step(name, gds, cdl, tmp_path / "run")]
    with capsys.disabled():
        print(f"\n[router] {name} {mode} {method}: {p.width_sites} sites "
              f"({p.layout.size[0] / 1000:.2f} x 2.72 um), modification {res.modify.passes} passes, "
              f"0 errors; " + "; ".join(s.line() for s in steps))
    assert all(s.ok for s in steps), [s.line() for s in steps if not s.ok]
    if mode == "kit":
        assert p.width_sites <= 8


def test_build_cli_grid_and_assign(tmp_path):
    """riglet build --grid/--assign: a cell without a stick is left to its own
    builder; a routing failure is one line naming the cell, never a traceback;
    an unknown search is refused naming it."""
    import os
    import subprocess
    import sys
    env = dict(os.environ, RIGLET_BUILD=str(tmp_path / "build"))

    def run(*args):
        return subprocess.run([sys.executable, "-m", "riglet.cli", "build", *args], cwd=tmp_path,
                              env=env, capture_output=True, text=True, timeout=600)
    p = run("riglet_tapdh", "--grid", "nonuniform")
    assert p.returncode == 0 and "built" not in p.stdout
    p = run("riglet_dicelat_1", "--assign", "nosuch")
    assert p.returncode == 2 and "nosuch" in p.stderr
    p = run("riglet_dicelat_1", "--grid", "uniform", "--assign", "tabu")
    assert "Traceback" not in p.stderr
    if p.returncode:
        lines = p.stderr.strip().splitlines()
        assert p.returncode == 1 and len(lines) == 1 and lines[0].startswith("riglet build riglet_dicelat_1:")
    else:
        assert "built riglet_dicelat_1" in p.stdout


def test_strip_crosses_an_empty_position_only_where_the_neighbours_leave_it_empty():
    """Two gates of one net in a column with an empty position between them share
    one poly strip only where both neighbouring columns leave that position empty
    too: a neighbour's diffusion ends one contact beyond its gate and would reach
    under the strip (poly.4). Otherwise each gate gets a strip of its own (and a
    contact of its own), one position's difference deciding it."""
    from riglet.cells.stick import Device, beside, strips
    devs = {"MN0": Device("MN0", "n", "X", "IN", "VGND", 650, 150),
            "MP0": Device("MP0", "p", "X", "IN", "VPWR", 650, 150),
            "MNA": Device("MNA", "n", "A", "X", "VGND", 650, 150),
            "MPB": Device("MPB", "p", "B", "X", "VPWR", 650, 150)}
    blocked = [("MN0", "MP0", None, None), ("MNA", None, "MPB", None)]
    assert strips(blocked[1], devs, beside(blocked, 1)) == [("X", [0]), ("X", [2])]
    clear = [("MN0", None, None, None), ("MNA", None, "MPB", None)]
    assert strips(clear[1], devs, beside(clear, 1)) == [("X", [0, 2])]
    other = [(None, None, None, "MN0"), ("MNA", None, "MPB", None)]
    assert strips(other[1], devs, beside(other, 1)) == [("X", [0, 2])]


def test_one_empty_column_between_two_diffusions_is_refused():
    """Two diffusions at one row position with a single empty gate column between
    them end 140 nm apart at the non-uniform grid's pitch (each runs a licon and
    its end enclosure past its last contact): the stick is refused, naming the
    column and difftap.3; with two empty columns it builds."""
    from riglet.cells.stick import Device
    devs = {"MN0": Device("MN0", "n", "X", "IN", "VGND", 650, 150),
            "MP0": Device("MP0", "p", "X", "IN", "VPWR", 650, 150),
            "MN1": Device("MN1", "n", "OUT", "X", "VGND", 650, 150),
            "MP1": Device("MP1", "p", "OUT", "X", "VPWR", 650, 150)}
    io = {"IN": ("input", "signal"), "OUT": ("output", "signal")}
    one = [("MN0", "MP0", None, None), (None, None, None, None), ("MN1", "MP1", None, None)]
    with pytest.raises(ValueError, match=r"r0n of column 1 is the only empty place.*140 nm.*difftap.3"):
        place_and_route(KIT, "gap1", devs, one, io)
    two = [("MN0", "MP0", None, None), (None, None, None, None), (None, None, None, None),
           ("MN1", "MP1", None, None)]
    assert place_and_route(KIT, "gap2", devs, two, io).width_sites >= 4


def test_room_model_and_emitter_agree_on_a_bridge():
    """The case that disagreed (issue 18): a poly contact on a gate column and, one
    level up, a poly contact of the same net on the contact column beside it with a
    poly wire to the next gate column, where another net's gate strip ends below.
    Their pads come 120 nm apart, so emission bridges them; the bridge's corner
    comes 205 nm from the other strip (poly.2: 210). The room model's error list
    names the pair (riglet.route.modify.fill_errors) as the emitter's check
    does; with the strip 10 nm shorter (210.3 nm) neither does. The same bridge
    meets the pads along 115 nm: both name that neck too (poly.1a; an error
    (A, "(width)") of the room model), with the strip at either length."""
    from riglet.cells.stick import _cell_axis
    from riglet.route import emit
    from riglet.route.model import Routed, Via, Wire
    st = sky130_stack(KIT)
    xa = _cell_axis(st, "nonuniform", 4, 280, 0)[0]
    ya = G.build_axis(st, 0, 3000, "y", kind="nonuniform", required={"poly": [1000, 1420], "li1": [1420]})
    g = G.Grid(xa, ya)
    ix = {x: i for i, x in enumerate(xa.pos)}
    iy = {y: j for j, y in enumerate(ya.pos)}
    gate, contact, gate2 = 495, 710, 925
    assert "poly" in xa.lines[ix[gate]].tracks and "li1" in xa.lines[ix[contact]].tracks
    a = Routed([Wire(Run("A", "h", iy[1420], ix[contact], ix[gate2]), "poly")],
               [Via("A", (ix[gate], iy[1000]), "licon1"), Via("A", (ix[contact], iy[1420]), "licon1")])
    for top, bad in ((1075, True), (1065, False)):
        fixed = [("poly", "B", (gate2 - 75, 0, gate2 + 75, top))]
        sp = Space(g, None, fixed)
        modify.occupy(sp, "A", a.of("A"), g)
        room = modify.errors(sp, a, g)
        emitted = emit.violations(emit.shapes(g, a, KIT, fixed=fixed), KIT, fixed=fixed)
        assert {e[:3] for e in room} == {("A", "(width)", "poly")} | ({("A", "B", "poly")} if bad else set())
        assert [(v.rule, v.got) for v in emitted if v.rule == "poly.2"] == ([("poly.2", 205)] if bad else [])
        assert min(v.got for v in emitted if v.rule == "poly.1a") == 115


def test_room_model_and_emitter_agree_on_a_second_round_bridge():
    """The case that disagreed next (issue 18, found routing the latch with tabu
    search on the six-track met1 rows): three poly contacts of net A, two on one
    gate line at the VPWR band's two levels and one on the next gate column,
    joined in li1, with net B's gate line ending below. Emission bridges the
    pads of each level (first round) and then a pad to that bridge across their
    corner (second round, riglet.route.emit.fill); the second bridge comes 70
    nm from B's line. The room model (riglet.route.modify.fill_errors, which
    runs emission's own fill) names the pair where emission's check does: B's
    line ending at 2530 and at 2280 nm (202 nm, poly.2: 210), and neither at
    2270 nm (212 nm)."""
    from riglet.cells.stick import _cell_axis
    from riglet.route import emit
    from riglet.route.model import Routed, Via, Wire
    st = sky130_stack(KIT)
    xa = _cell_axis(st, "nonuniform", 4, 280, 0)[0]
    ya = G.build_axis(st, 0, 5440, "y", kind="nonuniform",
                      required={"poly": [2455, 2985], "li1": [2455, 2985]})
    g = G.Grid(xa, ya)
    ix = {x: i for i, x in enumerate(xa.pos)}
    iy = {y: j for j, y in enumerate(ya.pos)}
    a = Routed([Wire(Run("A", "h", iy[2455], ix[280], ix[495]), "li1"),
                Wire(Run("A", "h", iy[2985], ix[495], ix[925]), "li1")],
               [Via("A", (ix[495], iy[2455]), "licon1"), Via("A", (ix[495], iy[2985]), "licon1"),
                Via("A", (ix[925], iy[2985]), "licon1")])
    second = (480, 2470, 780, 2970)
    for top, got in ((2530, 70), (2280, 202), (2270, None)):
        fixed = [("poly", "A", (420, 2380, 570, 5330)), ("poly", "A", (850, 2910, 1000, 5330)),
                 ("poly", "B", (850, 110, 1000, top))]
        sp = Space(g, None, fixed)
        modify.occupy(sp, "A", a.of("A"), g)
        room = modify.errors(sp, a, g)
        emitted = emit.violations(emit.shapes(g, a, KIT, fixed=fixed), KIT, fixed=fixed)
        assert bool(room) == bool(emitted) == (got is not None), (top, room, [str(v) for v in emitted])
        if got is not None:
            assert {e[:3] for e in room} == {("A", "B", "poly")}
            assert min((v.got, v.b if v.net_b == "A" else v.a) for v in emitted) == (got, second)
    # the shape is not one of the first round's bridges: a one-round model misses it
    raw = [r for L, _n, r in emit._route_shapes(g, a) if L == "poly"] + [f[2] for f in fixed if f[1] == "A"]
    first = {emit._bridge(raw[i], raw[k], st.layer("poly").width) for i, k in emit._pairs(raw, 210, key=lambda r: r)
             if not emit._touch(raw[i], raw[k]) and emit._too_close(raw[i], raw[k], 210)}
    assert second not in first


def test_window_cut_pieces_and_prune():
    """A net's route cut by a window keeps what lies outside it (wires cut where
    they enter, vias inside dropped); its pieces are the connected parts; pruning
    cuts back ends that reach no kept point."""
    from riglet.route.model import Routed, Via, Wire
    g = _grid()
    xs, ys = g.x.lines_of("li1"), g.y.lines_of("li1")
    j = ys[2]
    net = (sorted([Wire(Run("A", "h", j, xs[0], xs[4]), "li1"), Wire(Run("A", "v", xs[4], ys[0], ys[3]), "li1")],
                  key=lambda w: w.run.axis), [Via("A", (xs[2], j), "mcon")])
    w = (xs[2] - 1, xs[2] + 1, 0, len(g.y) - 1)
    kept = modify.window_cut("A", net, w)
    assert Via("A", (xs[2], j), "mcon") not in kept[1]
    pts = {p for wire in kept[0] for p in wire.run.points()}
    assert all(not (w[0] <= p[0] <= w[1]) for p in pts)
    pcs = modify.pieces("A", kept, g.st)
    assert len(pcs) == 2 and sum(len(p[1]) for p in pcs) == len(kept[0])
    # the left piece reaches the pin at xs[0]; its end at the window is cut back
    left = [p for p in pcs if ((xs[0], j), "li1") in p[0]][0]
    pruned = modify.prune("A", (left[1], left[2]), {((xs[0], j), "li1")}, g.st)
    assert pruned == ([], [])
    pruned = modify.prune("A", (left[1], left[2]), {((xs[0], j), "li1"), ((xs[1], j), "li1")}, g.st)
    assert pruned[0] == [Wire(Run("A", "h", j, xs[0], xs[1]), "li1")]


def test_windowed_reroute_keeps_the_route_outside_the_window():
    """Routing modification's local step reroutes a net in error inside a window
    around its error: the net's wires outside the window stay as they were, the
    conflict is gone and the net is connected."""
    from riglet.route.model import Wire
    g = _grid(12000, 3000)
    xs, ys = g.x.lines_of("li1"), g.y.lines_of("li1")
    j = ys[3]
    terms = _terms(g, [("A", (xs[0], j), (xs[-1], j))]) + [
        Terminal("Bp", "B", "li1", ((xs[3], j),), ("B", "p"))]
    a = ([Wire(Run("A", "h", j, xs[0], xs[-1]), "li1")], [])
    sp = Space(g, None, [("li1", "B", Space(g).rect("li1", (xs[3], j)))])
    nets = {"A": a}
    modify.occupy(sp, "A", a, g)
    rr = modify.Rerouter(g, sp, terms)
    st = modify.Stats()
    assert not modify.clean(sp, g, terms, "A", a)
    assert modify._windowed(rr, g, sp, nets, "A", {(xs[3], j)}, st, modify.WINDOWS)
    new = nets["A"]
    assert modify.clean(sp, g, terms, "A", new) and st.windowed == 1
    far = {p for p in Run("A", "h", j, xs[0], xs[-1]).points() if abs(p[0] - xs[3]) > modify.WINDOWS[-1]}
    on = {(p, w.layer) for w in new[0] for p in w.run.points()}
    assert far and all((p, "li1") in on for p in far)


def test_pair_restores_both_routes_when_either_fails():
    """Global modification rips up a pair of nets in error and reroutes both; where
    one of them cannot route, both routes come back as they were."""
    from riglet.route.model import Wire
    g = _grid(1500, 1500)
    xs, ys = g.x.lines_of("li1"), g.y.lines_of("li1")
    wall, terms = _walled(g)
    sp = Space(g, None, wall)
    terms += _terms(g, [("C", (xs[-1], ys[0]), (xs[-1], ys[-2]))])
    old = {"B": ([Wire(Run("B", "v", xs[1], ys[1], ys[-1]), "li1")], []),
           "C": ([Wire(Run("C", "v", xs[-1], ys[0], ys[-2]), "li1")], [])}
    nets = dict(old)
    for n in nets:
        modify.occupy(sp, n, nets[n], g)
    st = modify.Stats()
    assert not modify._pair(modify.Rerouter(g, sp, terms), g, sp, nets, terms, "B", "C", st)
    assert nets == old and st.pairs == 0
    assert {k[0] for k, owners in sp.owner.items() for _ in owners} <= {"li1"}
    assert {n for owners in sp.owner.values() for n in owners} == {"B", "C"}


def test_layer_assignment_again_keeps_the_nets_not_in_error(monkeypatch):
    """The seed paper's loop: layer assignment again on a layered route (the
    routed latch) colours only the wire-groups of the nets in error (here every
    signal net but X2); every other net (X2, the rails) keeps its wires,
    layers and vias."""
    from riglet.cells import dicelat
    seen = {}
    real = modify.modify

    def grab(grid, space, routed, terminals, passes=30):
        out = real(grid, space, routed, terminals, passes)
        seen["args"] = (grid, space, out[0], terminals)
        return out
    monkeypatch.setattr(modify, "modify", grab)
    place_and_route(KIT, dicelat.NAME, dicelat.devices(), dicelat.STICK, dicelat.IO)
    grid, trial, routed, terms = seen["args"]
    base = Space(grid, trial.mapped, (), area=trial.area)
    base.fixed = trial.fixed
    kept = {"X2", "VGND", "VPWR"}
    bad = set(routed.nets()) - kept
    again, res = layers.again(grid, base, routed, terms, bad, "anneal", 2)
    assert res.method == "anneal" and res.iterations > 0
    for n in kept:
        w0, v0 = routed.of(n)
        w1, v1 = again.of(n)
        assert {(p, w.layer) for w in w0 for p in w.run.points()} == \
            {(p, w.layer) for w in w1 for p in w.run.points()} and set(v0) == set(v1), n


def test_a_neck_is_an_error_of_the_emitter_and_of_the_room_model():
    """Found routing the flip-flop case with tabu search: a poly landing and a
    poly wire's end of one net whose facing sides overlap by 85 nm, 120 nm
    apart; emission bridges them with a 150 nm wide bridge centred on the
    overlap, which meets them along 120 and 115 nm, and Magic and KLayout found
    poly.1a there. The emitter's check now finds such a neck
    (riglet.route.emit.narrow, KLayout's width check on the union of the net's
    shapes), naming poly.1a; so does the room model (riglet.route.modify
    .fill_errors: an error (net, "(width)")), so the router moves the net; a
    neck between fixed shapes only (a PCell's own) is neither's."""
    from riglet.route import emit
    low, high = (10250, 2820, 10520, 3150), (10005, 3270, 10335, 3540)
    added = emit.fill([(low, False), (high, False)], 150, 210, 0)
    assert added == [(10220, 3150, 10370, 3270)]
    thin = emit.narrow([("M1", r, False) for r in [low, high] + added], 150)
    assert {115, 120} <= {w for _n, _b, w in thin} and min(w for _n, _b, w in thin) == 115
    v = emit.violations({"poly": [("M1", r) for r in [low, high] + added]}, KIT)
    assert {(x.rule, x.net_a) for x in v} == {("poly.1a", "M1")} and {115, 120} <= {x.got for x in v}
    assert "poly.1a poly M1: 120 < 150 nm" in " ".join(map(str, v))
    assert emit.narrow([("M1", r, True) for r in [low, high] + added], 150) == []
    wide = (10005, 3270, 10520, 3540)         # the same wire end 515 nm wide: no neck
    assert emit.narrow([("M1", r, False) for r in [low, wide] + emit.fill(
        [(low, False), (wide, False)], 150, 210, 0)], 150) == []


def test_an_access_port_keeps_room_for_a_block_routers_via():
    """An input pin a block router must reach (an area port with ``access``)
    keeps room, where the net's route meets it, for an mcon and its met1
    landing (riglet.route.modify.RESERVE; the block's detailed router found no
    access point on a latch pin with another net's met1 right above it). With
    another net's met1 over the only port point, the error list names the
    pair on met1 there; routing modification moves the other net and the
    reservation stands clear of every other shape."""
    from riglet.route.model import Routed, Wire
    g = _grid()
    xs, ys = g.x.lines_of("li1"), g.y.lines_of("li1")
    ms = [j for j in g.y.lines_of("met1")]
    j = next(y for y in ys[2:-2] if y in ms)
    p = (xs[2], j)
    terms = [Terminal("Ap", "A", "li1", ((xs[0], j),), ("A", "a")),
             Terminal("A:port", "A", "li1", (p,), ("A", "port"), port=True, access=True)]
    terms += _terms(g, [("B", (xs[0], ys[-1]), (xs[-1], ys[-1]))])
    routed = Routed([Wire(Run("A", "h", j, xs[0], xs[2]), "li1"),
                     Wire(Run("B", "v", xs[0], j + 1, ys[-1]), "li1"),
                     Wire(Run("B", "h", j, xs[0] + 1, xs[-1]), "met1"),
                     Wire(Run("B", "v", xs[-1], j, ys[-1]), "li1")],
                    [modify.Via("B", (xs[0] + 1, j), "mcon"), modify.Via("B", (xs[-1], j), "mcon")])
    sp = Space(g)
    sp.access = {"A": {p}}
    for n in routed.nets():
        modify.occupy(sp, n, routed.of(n), g)
    assert sp.reserve == {"A": p}
    errs = modify.errors(sp, routed, g, terms)
    assert ("A", "B", "met1", p) in errs
    out, errs, st = modify.modify(g, Space(g), routed, terms, passes=20)
    assert errs == [] and st.access == {"A": p}
    assert all(modify.connected(out.of(n), terms, n, g.st) for n in ("A", "B"))


def test_a_landing_at_a_pin_is_checked_against_fixed_shapes():
    """At a pin the route's wire square is the pin's own shape and is not checked
    against other nets' fixed shapes; a cut's landing there may be larger than
    the pin and is (found routing the latch: a poly contact's landing at a
    GATE gate pad 190 nm from D's gate line, poly.2 210)."""
    from riglet.route.model import Routed, Via, Wire
    g = _grid()
    p = (g.x.lines_of("poly")[2], g.y.lines_of("li1")[3])
    x, y = Space(g).place("poly", p)
    wire = Space(g).rect("poly", p, "wire")
    terms = [Terminal("Ag", "A", "poly", (p,), ("A", "g"))]
    for gap_ in (KIT.poly_space, KIT.poly_space - 5):
        fixed = [("poly", "B", (wire[2] + gap_, y - 1000, wire[2] + gap_ + 150, y + 1000))]
        sp = Space(g, None, fixed)
        plain = Routed([Wire(Run("A", "v", p[0], p[1], p[1]), "poly")], [])
        assert not [e for e in modify.errors(sp, plain, g, terms) if e[1] == "(fixed)"]
    fixed = [("poly", "B", (wire[2] + KIT.poly_space, y - 1000, wire[2] + KIT.poly_space + 150, y + 1000))]
    sp = Space(g, None, fixed)
    cut = Routed([], [Via("A", p, "licon1")])
    fp = modify.footprint(cut.of("A"), g)
    land = sp.rect("poly", p, fp[("poly", p)])
    assert land[2] > wire[2]               # the landing reaches past the pin's square
    assert ("A", "(fixed)", "poly", p) in modify.errors(sp, cut, g, terms)


def test_merged_npc_keeps_licon4_from_diffusion_contacts():
    """Emission merges the npc bands of poly contacts closer than npc.2 into their
    bounding box (riglet.route.emit.npc_bands); the box can reach a diffusion
    contact that neither band comes near (found by KLayout on a routed
    flip-flop case: licon.4_a, a contact on diffusion overlapping npc). The
    emitter's check names licon.4 there, and not where the bands stay apart."""
    from riglet.route import emit
    a, b = (0, 0, 170, 170), (400, 400, 570, 570)          # bands 30 nm apart in x and y
    diff = (400, 0, 570, 170)
    need = KIT.npc_space_licon_diff
    bands = emit.npc_bands([("A", a), ("B", b)], KIT)
    assert len(bands) == 1 and bands[0][0] == "A,B"
    assert emit.npc_near(bands, [diff], need) == [(bands[0], diff)]
    apart = emit.npc_bands([("A", a), ("B", (700, 700, 870, 870))], KIT)
    assert len(apart) == 2 and emit.npc_near(apart, [diff], need) == []
    v = emit.violations({"npc": bands}, KIT, diff_cuts=[diff])
    assert [(x.rule, x.net_a) for x in v] == [("licon.4", "A,B")]
    assert emit.violations({"npc": apart}, KIT, diff_cuts=[diff]) == []
