"""Emission (riglet.route.emit): shapes of hand-written routed cases on the kit
and relaxed grids are clean in Magic and in the kit's KLayout deck as
emitted, and ``violations`` agrees with the tools on copies damaged by one
manufacturing grid step.

The cases are in tests/cases/emit_cases.py. The DRC counts of the damaged
copies are printed in the CI log.
"""
import random
import time

import pytest

import emit_cases as C
from riglet.pcell.geom import Layout
from riglet.route import emit as E
from riglet.route.grid import build_grid
from riglet.route.model import Routed, Run, Via, Wire
from riglet.route.tracks import sky130_stack
from riglet.signoff import drc
from riglet.tech.rules import GRID, Rules

MODES = ("kit", "relaxed")
SPACE_KEY = {L: E._stack_keys()[L] for L in E.ROUTING}     # layer -> its space rule key
TAG = {"poly": "po", "li1": "li", "met1": "m1"}              # net names of the parallel case


@pytest.fixture(scope="module", params=MODES)
def env(request):
    r = Rules(request.param)
    g = build_grid(sky130_stack(r), (0, 0, C.SIZE, C.SIZE))
    return r, g


def _emit(g, r, name):
    routed, fixed = C.CASES[name](g)
    return E.shapes(g, routed, r, fixed), fixed


def _layout(name, parts):
    """One Layout of several (shapes, fixed) parts side by side."""
    top = Layout(name)
    for k, (shp, fixed) in enumerate(parts):
        part = E.draw(Layout(f"{name}_{k}"), shp)
        for layer, _net, rect in fixed:
            part.add(layer, *rect)
        top.place(part, dx=k * (C.SIZE + 2000))
    return top


def _drc(layout, d):
    gds = layout.write_gds(d / f"{layout.name}.gds")
    return {f.__name__: f(gds, layout.name, d / f"{layout.name}_{f.__name__}")
            for f in (drc.magic_drc, drc.klayout_drc)}


def _rects(shp, layer, net=None):
    return [r for n, r in shp[layer] if net in (None, n)]


def _drc_names(rule):
    """How Magic and the KLayout deck name a rule of the table (Magic: met1.x for m1.x)."""
    return {rule, rule.replace("m1.", "met1.")}


def _reports(res, rule):
    names = _drc_names(rule)
    return any(any(f"({n})" in why or why == n for n in names) for why in res.by_rule)


# ---- clean as emitted ---------------------------------------------------------------------
def test_cases_clean_as_emitted(env, tmp_path):
    r, g = env
    parts = []
    for name in C.CASES:
        shp, fixed = _emit(g, r, name)
        assert set(shp) == set(E.OUT_LAYERS)
        for layer, items in shp.items():
            assert items == sorted(items)
            for _net, rect in items:
                assert all(v % GRID == 0 for v in rect), (name, layer, rect)
                assert rect[2] > rect[0] and rect[3] > rect[1]
        assert E.violations(shp, r, fixed) == [], (name, [str(v) for v in E.violations(shp, r, fixed)])
        parts.append((shp, fixed))
    res = _drc(_layout(f"emit_{r.mode}", parts), tmp_path)
    for tool, x in res.items():
        assert x.count == 0, (r.mode, tool, x.errors[:10])


# ---- the geometry -------------------------------------------------------------------------
def test_ends_landings_and_corners(env):
    r, g = env
    st = g.st
    mc, lc = st.cut("mcon"), st.cut("licon1")
    li, m1, po = (st.layer(n) for n in ("li1", "met1", "poly"))

    # li1 wire up to an mcon, met1 wire from it
    routed, _ = C.li_mcon_met1(g)
    shp = E.shapes(g, routed, r)
    (cut,) = _rects(shp, "mcon")
    cx, cy = (cut[0] + cut[2]) // 2, (cut[1] + cut[3]) // 2
    xi = routed.wires[0].run.line
    assert cx == g.x.track(xi, "met1").x and cut[2] - cut[0] == mc.size
    (lw,) = _rects(shp, "li1")
    y0 = g.y.track(routed.wires[0].run.lo, "li1").wire
    assert lw[1] == y0 - li.width // 2                          # free end: half a width
    assert lw[3] == cy + mc.size // 2 + mc.enc_below_end        # via end: the landing's edge
    assert lw[2] - lw[0] == li.width
    met = _rects(shp, "met1")
    land = (cx - mc.size // 2 - mc.enc_above_end, cy - mc.size // 2 - mc.enc_above,
            cx + mc.size // 2 + mc.enc_above_end, cy + mc.size // 2 + mc.enc_above)
    assert land in met                                          # long along the met1 wire (x)
    wire = next(m for m in met if m != land)
    assert wire[0] == land[0] and wire[3] - wire[1] == m1.width

    # poly through a licon1 to li1: poly landing long along y, li1 along x, npc round the cut
    routed, _ = C.poly_licon_li(g)
    shp = E.shapes(g, routed, r)
    (cut,) = _rects(shp, "licon1")
    cx, cy = (cut[0] + cut[2]) // 2, (cut[1] + cut[3]) // 2
    px = routed.wires[0].run.line
    assert cx == g.x.track(px, "poly").x
    pl = (cx - lc.size // 2 - lc.enc_below, cy - lc.size // 2 - lc.enc_below_end,
          cx + lc.size // 2 + lc.enc_below, cy + lc.size // 2 + lc.enc_below_end)
    assert pl in _rects(shp, "poly")
    (lw,) = _rects(shp, "li1")                                  # the landing lies inside the wire
    assert lw[0] == cx - lc.size // 2 - lc.enc_above_end and lw[3] - lw[1] == li.width
    e = r.npc_enc_polycon
    assert _rects(shp, "npc") == [(cut[0] - e, cut[1] - e, cut[2] + e, cut[3] + e)]

    # stacked: both cuts on one place; li1 a stub landing along riglet.route.space.stub_direction
    shp = E.shapes(g, C.stacked(g)[0], r)
    assert _rects(shp, "licon1") == _rects(shp, "mcon")
    (ls,) = _rects(shp, "li1")
    assert ls[3] - ls[1] == lc.size + 2 * lc.enc_above          # 'either' -> horizontal (stub_direction)
    assert ls[2] - ls[0] >= lc.size + 2 * lc.enc_above_end

    # bends: square corners (the vertical wire ends flush with the horizontal one)
    routed, _ = C.bend(g)
    shp = E.shapes(g, routed, r)
    v, h = (w.run for w in routed.wires[:2])
    yb = g.y.track(h.line, "li1").wire
    lis = _rects(shp, "li1")
    assert max(x[3] for x in lis) == yb + li.width // 2
    assert min(x[0] for x in lis) == g.x.track(v.line, "li1").wire - li.width // 2
    assert E.violations(shp, r) == []

    # neighbouring licon1s: poly landings bridged into one shape, one npc band
    shp = E.shapes(g, C.npc_band(g)[0], r)
    assert len(E._components(_rects(shp, "poly"))) == 1
    (band,) = _rects(shp, "npc")
    assert all(E._contains(band, (c[0] - e, c[1] - e, c[2] + e, c[3] + e)) for c in _rects(shp, "licon1"))

    # a wire on a line without a track of its layer
    px = C._lines(g)["poly_x"][0]
    with pytest.raises(ValueError, match=r"net z: li1 wire along x line %d" % px):
        E.shapes(g, Routed(wires=[Wire(Run("z", "v", px, 0, 2), "li1")]), r)


def test_min_area_stub_lengthened(env):
    r, g = env
    st = g.st
    mc = st.cut("mcon")
    routed, _ = C.stub(g)
    shp = E.shapes(g, routed, r)
    (cut,) = _rects(shp, "mcon")
    for layer, key, enc, enc_end in (("li1", "li_area", mc.enc_below, mc.enc_below_end),
                                     ("met1", "m1_area", mc.enc_above, mc.enc_above_end)):
        need = int(round(r.um(key) * 1e6))
        bare = (mc.size + 2 * enc) * (mc.size + 2 * enc_end)
        assert bare < need, (layer, bare, need)                 # under the rule before the fix
        (x,) = _rects(shp, layer, "m")
        w, h = x[2] - x[0], x[3] - x[1]
        assert w * h >= need, (layer, x)
        # lengthened symmetrically about the cut, along the longer side only
        assert (x[0] + x[2], x[1] + x[3]) == (cut[0] + cut[2], cut[1] + cut[3])
        assert min(w, h) == mc.size + 2 * enc
        assert w * h - need < min(w, h) * 2 * GRID              # by no more than one grid step a side
    assert E.violations(shp, r) == []


# ---- damaged copies --------------------------------------------------------------------------
def _moved(shp, layer, net, d, axis):
    out = {L: list(v) for L, v in shp.items()}
    out[layer] = sorted((n, (x[0] + d, x[1], x[2] + d, x[3]) if axis == "x" else
                            (x[0], x[1] + d, x[2], x[3] + d)) if n == net else (n, x)
                        for n, x in out[layer])
    return out


def _squeezed(shp, r, extra):
    """The parallel case with each q net moved toward its p net to the layer's
    space minus ``extra`` nm."""
    for L, axis in (("poly", "x"), ("li1", "x"), ("met1", "y")):
        (p,), (q,) = _rects(shp, L, f"p_{TAG[L]}"), _rects(shp, L, f"q_{TAG[L]}")
        k = 0 if axis == "x" else 1
        gap = q[k] - p[k + 2]
        shp = _moved(shp, L, f"q_{TAG[L]}", -(gap - getattr(r, SPACE_KEY[L]) + extra), axis)
    return shp


def _bare_stub(shp, g):
    """The stub case with its li1 and met1 put back to the bare landings (before the area fix)."""
    mc = g.st.cut("mcon")
    (c,) = _rects(shp, "mcon")
    out = dict(shp)
    out["li1"] = [("m", (c[0] - mc.enc_below, c[1] - mc.enc_below_end,
                         c[2] + mc.enc_below, c[3] + mc.enc_below_end))]
    out["met1"] = [("m", (c[0] - mc.enc_above_end, c[1] - mc.enc_above,
                          c[2] + mc.enc_above_end, c[3] + mc.enc_above))]
    return out


def test_damaged_copies_caught(env, tmp_path, capsys):
    r, g = env
    kit = Rules("kit")
    par, _ = _emit(g, r, "parallel")
    stub, _ = _emit(g, r, "stub")

    at = _squeezed(par, r, 0)                       # exactly at the space: legal
    assert E.violations(at, r) == []
    bad = _squeezed(par, r, GRID)                   # one grid step closer
    v = E.violations(bad, r)
    want = {(L, r.rule_name(SPACE_KEY[L]), f"p_{TAG[L]}", f"q_{TAG[L]}",
             getattr(r, SPACE_KEY[L]), getattr(r, SPACE_KEY[L]) - GRID) for L in E.ROUTING}
    assert {(x.layer, x.rule, x.net_a, x.net_b, x.need, x.got) for x in v} == want, [str(x) for x in v]

    small = _bare_stub(stub, g)
    va = E.violations(small, r)
    assert {(x.layer, x.rule, x.net_a, x.net_b) for x in va} == {
        ("li1", r.rule_name("li_area"), "m", ""), ("met1", r.rule_name("m1_area"), "m", "")}

    res_at = _drc(_layout(f"emit_at_{r.mode}", [(at, ())]), tmp_path)
    res_bad = _drc(_layout(f"emit_bad_{r.mode}", [(bad, ()), (small, ())]), tmp_path)
    with capsys.disabled():
        print(f"\n[emit] {r.mode}: at the space: " +
              ", ".join(f"{x.tool} {x.count}" for x in res_at.values()) +
              f"; one {GRID} nm step closer + bare stub: " +
              ", ".join(f"{x.tool} {x.count} {x.by_rule}" for x in res_bad.values()) +
              "; violations: " + "; ".join(str(x) for x in v + va))
    for x in res_at.values():
        assert x.count == 0, (x.tool, x.errors[:5])
    for x in list(v) + list(va):
        key = SPACE_KEY.get(x.layer) if x.net_b else {"li1": "li_area", "met1": "m1_area"}[x.layer]
        seen = [t for t, res in res_bad.items() if _reports(res, x.rule)]
        if x.net_b and x.got >= getattr(kit, key):
            # relaxed is stricter than the tools' (kit) decks here: only riglet's check sees it
            assert not seen, (x, seen)
        else:
            assert seen, (str(x), {t: res.by_rule for t, res in res_bad.items()})


# ---- the checker on its own ------------------------------------------------------------------
def test_checker_rules():
    r = Rules("kit")
    s = r.li_space
    a = (0, 0, 1000, 1000)
    # Euclidean at corners: just at the space is legal, 5 nm closer is not
    dx = next(d for d in range(0, s + 1, GRID) if 2 * d * d >= s * s)
    for d, bad in ((dx, False), (dx - GRID, True)):
        b = (1000 + d, 1000 + d, 2000 + d, 2000 + d)
        v = E.violations({"li1": [("x", a), ("y", b)]}, r)
        assert bool(v) == bad, (d, v)
    # a short: overlap of two nets, got < 0; same net overlap is nothing
    v = E.violations({"met1": [("x", (0, 0, 1000, 1000)), ("y", (900, 0, 2000, 1000))]}, r)
    assert [(x.rule, x.net_a, x.net_b, x.got) for x in v] == [(r.rule_name("m1_space"), "x", "y", -100)]
    assert E.violations({"met1": [("x", (0, 0, 1000, 1000)), ("x", (900, 0, 2000, 1000))]}, r) == []
    # cuts: any two cuts, one net or two; overlapping cuts are one cut
    c = r.mcon_size
    cuts = [("x", (0, 0, c, c)), ("x", (c + r.mcon_space - GRID, 0, 2 * c + r.mcon_space - GRID, c)),
            ("x", (0, 0, c, c))]
    v = E.violations({"mcon": cuts}, r)
    assert [(x.rule, x.got) for x in v] == [(r.rule_name("mcon_space"), r.mcon_space - GRID)]
    # npc: bands one step under npc.2
    n = r.npc_width
    bands = [("x", (0, 0, n, n)), ("y", (n + r.npc_space - GRID, 0, 2 * n + r.npc_space, n))]
    v = E.violations({"npc": bands}, r)
    assert [x.rule for x in v] == [r.rule_name("npc_space")]
    # fixed shapes count against routed ones (not against each other)
    fixed = [("li1", "pin", (0, 0, 170, 500)), ("li1", "pin2", (175, 0, 345, 500))]
    v = E.violations({"li1": [("x", (170 + s - GRID, 0, 340 + s, 500))]}, r, fixed)
    assert [(x.net_a, x.net_b) for x in v] == [("pin", "x"), ("pin2", "x")]


def test_shapes_deterministic(env):
    r, g = env
    routed, _ = C.bend(g)
    rev = Routed(wires=list(reversed(routed.wires)) + routed.wires[:1], vias=list(reversed(routed.vias)))
    assert E.shapes(g, routed, r) == E.shapes(g, rev, r)


def _dense(g, seed):
    """A few hundred shapes for the sweep: short wires of many nets on every track,
    met1 wires with mcons landing on li1 of other nets (shorts), and shapes
    nudged by a few grid steps: many pairs too close, of every kind."""
    rnd = random.Random(seed)
    wires, vias = [], []
    lx, ly, px = g.x.lines_of("li1"), g.y.lines_of("li1"), C._lines(g)["poly_x"]
    for k, i in enumerate(lx):
        for j in range(0, len(g.y) - 2, 3):
            wires.append(Wire(Run(f"l{k}_{j}", "v", i, j, j + 1), "li1"))
    for k, j in enumerate(g.y.lines_of("met1")):
        for i in range(0, len(lx) - 2, 3):
            wires.append(Wire(Run(f"m{k}_{i}", "h", j, lx[i], lx[i + 1]), "met1"))
            vias.append(Via(f"m{k}_{i}", (lx[i], j), "mcon"))
    for k, i in enumerate(px):
        wires.append(Wire(Run(f"p{k}", "v", i, 0, len(g.y) - 1), "poly"))
    shp = E.shapes(g, Routed(wires, vias), Rules("kit"))
    out = {}
    for L, items in shp.items():
        out[L] = []
        for n, x in items:
            d = rnd.choice((-10, 0, 0, 0, 5))
            out[L].append((n, (x[0] + d, x[1], x[2] + d, x[3])))
        out[L].sort()
    return out


def _brute(shp, r):
    space, _ = E.checks(r)
    found = set()
    for L in E.ROUTING + E.CUTS + (E.NPC,):
        items = shp.get(L, [])
        rule, need = space[L]
        for a in range(len(items)):
            for b in range(a + 1, len(items)):
                (na, ra), (nb, rb) = sorted((items[a], items[b]))
                dx, dy = E._gaps(ra, rb)
                if L in E.ROUTING and na == nb:
                    continue
                if L not in E.ROUTING and dx < 0 and dy < 0:
                    continue
                if E._too_close(ra, rb, need):
                    found.add((L, rule, na, nb, ra, rb))
    return found


def test_checker_sweep_matches_brute_force_and_is_fast():
    r = Rules("kit")
    g = build_grid(sky130_stack(r), (0, 0, C.SIZE, C.SIZE))
    shp = _dense(g, 1)
    n = sum(len(v) for v in shp.values())
    t = time.perf_counter()
    v = E.violations(shp, r)
    dt = time.perf_counter() - t
    print(f"[emit] violations on {n} shapes: {len(v)} found in {dt * 1000:.1f} ms")
    assert n >= 300
    got = {(x.layer, x.rule, x.net_a, x.net_b, x.a, x.b) for x in v if x.net_b}
    assert got == _brute(shp, r) and got
    assert dt < 1.0
