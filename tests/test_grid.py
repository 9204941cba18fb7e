"""The non-uniform grid (riglet.route.tracks, grid, mapping), stage by stage.

Every placement condition is tested just inside its limit (passes) and 5 nm
past it (fails), on each side; the paper's Tech2 example and the pin-mapping
cases are in tests/cases/.
"""
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from riglet.route import grid as G
from riglet.route import mapping as M
from riglet.route import tracks as T
from riglet.tech.rules import Rules

CASES = Path(__file__).parent / "cases"
KIT = T.sky130_stack(Rules("kit"))
REL = T.sky130_stack(Rules("relaxed"))


def tech2():
    case = yaml.safe_load((CASES / "tech2.yaml").read_text())
    return case, T.load_stack(case["stack"], int, grid=case["grid"], unit=case["unit"])


# ---- tracks: track width, pitch and the placement conditions ---------------------
def test_track_width_from_rules():
    r = Rules("kit")
    assert KIT.layer("poly").track_width == max(r.poly_width, r.licon_size + 2 * r.poly_enc_licon) == 270
    assert KIT.layer("li1").track_width == max(r.li_width, r.licon_size, r.mcon_size) == 170
    assert KIT.layer("met1").track_width == max(r.m1_width, r.mcon_size + 2 * r.m1_enc_mcon) == 230


@pytest.mark.parametrize("st", [KIT, REL], ids=["kit", "relaxed"])
@pytest.mark.parametrize("spacing", T.SPACINGS)
@pytest.mark.parametrize("layer", ["poly", "li1", "met1"])
def test_track_spacing_limit(st, spacing, layer):
    """A track at the spacing rule is accepted, one 5 nm closer rejected, on either side."""
    L = st.layer(layer)
    P = st.pitch(layer, spacing)
    if spacing == T.WIRE_TO_CUT:
        assert P == (L.width + L.landing) // 2 + L.space
    else:
        assert P == max(L.landing + L.space, L.cut + L.cut_space)
    for a, b in ((0, P), (P, 0)):
        assert T.track_gap_ok(st, layer, a, b, spacing)
    for a, b in ((0, P - 5), (P - 5, 0)):
        assert not T.track_gap_ok(st, layer, a, b, spacing)


def test_moved_wire_keeps_the_spacing():
    """A wire moved inside its track toward its neighbour: at the limit it passes, 5 nm further it fails."""
    P = KIT.pitch("poly", T.CUT_TO_CUT)          # 480: 60 nm of slack for the wire each side
    slack = (KIT.layer("poly").track_width - KIT.layer("poly").width) // 2
    assert T.track_gap_ok(KIT, "poly", T.Track("poly", 0, wire=slack), P, T.CUT_TO_CUT)
    assert not T.track_gap_ok(KIT, "poly", T.Track("poly", 0, wire=slack + 5), P, T.CUT_TO_CUT)


@pytest.mark.parametrize("side", [1, -1])
def test_overlap_criterion_limit(side):
    """poly track 270, li1 track 170: they overlap by the poly wire width (150) up to 70 nm apart."""
    assert T.overlap_ok(KIT, "poly", 0, "li1", side * 70)
    assert not T.overlap_ok(KIT, "poly", 0, "li1", side * 75)
    assert T.overlap_ok(KIT, "li1", 0, "met1", side * 30)        # (170 + 230) / 2 - 170
    assert not T.overlap_ok(KIT, "li1", 0, "met1", side * 35)


def _axis(tracks, st=KIT, spacing=T.WIRE_TO_CUT):
    pl = T.Placement({n: list(tracks.get(n, [])) for n in st.names})
    return G.Axis(st, pl, "x", spacing, "nonuniform", -10**6, 10**6)


@pytest.mark.parametrize("side", [1, -1])
def test_via_refused_past_the_overlap_criterion(side):
    ok = _axis({"poly": [T.Track("poly", 0)], "li1": [T.Track("li1", side * 70, "on", 0)]})
    bad = _axis({"poly": [T.Track("poly", 0)], "li1": [T.Track("li1", side * 75, "on", 0)]})
    assert ok.via_ok(0, "licon1") and len(ok.overlap_graph()) == 1
    assert not bad.via_ok(0, "licon1") and bad.overlap_graph() == []


@pytest.mark.parametrize("spacing,limit", [(T.WIRE_TO_CUT, 420), (T.CUT_TO_CUT, 480)])
def test_reference_track_conditions(spacing, limit):
    """A licon1 on li1 over poly: its poly landing (270) keeps poly.2 (210) from the
    previous poly track's wire (its landing in cut-to-cut mode), and from the next."""
    # previous reference track at 0, the cut on a track to its right
    assert T.ref_ok(KIT, "licon1", 0, limit, spacing)
    assert not T.ref_ok(KIT, "licon1", 0, limit - 5, spacing)
    # next reference track to the right of a cut at 0
    assert T.ref_ok(KIT, "licon1", limit, 0, spacing)
    assert not T.ref_ok(KIT, "licon1", limit - 5, 0, spacing)


def test_via_refused_next_to_a_reference_track_too_close():
    near = _axis({"poly": [T.Track("poly", 0), T.Track("poly", 415)],
                  "li1": [T.Track("li1", 0, "on", 0)]})
    far = _axis({"poly": [T.Track("poly", 0), T.Track("poly", 420)],
                 "li1": [T.Track("li1", 0, "on", 0)]})
    assert not near.via_ok(0, "licon1")
    assert far.via_ok(0, "licon1")


def test_next_reference_track_is_moved():
    """The next poly track 5 nm short of the condition moves by 5 nm (and the ones after it)."""
    refs = [T.Track("poly", 0), T.Track("poly", 415), T.Track("poly", 835)]
    out, moves = T.place_layer(KIT, refs, "li1", 0, 0, movable=True)
    assert [(t.x, t.kind) for t in out] == [(0, "on")]
    assert [t.x for t in refs] == [0, 420, 840] and moves == 1
    refs = [T.Track("poly", 0), T.Track("poly", 415)]
    out, _m = T.place_layer(KIT, refs, "li1", 0, 0, movable=False)
    assert out == [] and [t.x for t in refs] == [0, 415]     # not movable: no track there


@pytest.mark.parametrize("side", ["left", "right"])
def test_between_cut_keeps_licon11(side):
    """A diffusion contact between two gates: the cut keeps licon.11 (55 nm) from each gate wire:
    75 + 55 + 85 = 215 nm from a gate's centre."""
    if side == "left":
        assert T.between_ok(KIT, "licon1", 0, 215) and not T.between_ok(KIT, "licon1", 0, 210)
    else:
        assert T.between_ok(KIT, "licon1", 430, 215) and not T.between_ok(KIT, "licon1", 425, 215)


# ---- uniform and non-uniform: what they give a row of gates ------------------------
def test_uniform_mode():
    for st in (KIT, REL):
        ax = G.build_axis(st, 0, 5000, "x", kind="uniform")
        P = max(st.pitch(L.name) for L in st.layers)
        assert [l.pos for l in ax.lines] == list(range(0, 5001, P))
        assert all(ax.capacity(i) == 3 for i in range(len(ax)))
        assert len(ax.overlap_graph()) == 2 * len(ax)


def test_contacted_gate_pitch(capsys):
    """Kit mode: gate, diffusion contact, gate = 0.15 + 2 x 0.055 + 0.17 = 0.43 um <= the kit's 0.46."""
    non = G.build_axis(KIT, 0, 20000, "x")
    uni = G.build_axis(KIT, 0, 20000, "x", kind="uniform")
    assert G.contacted_gate_pitch(non) == 430 <= 460
    assert G.contacted_gate_pitch(uni) == 2 * KIT.pitch("poly") == 840
    span, seq = G.gate_columns(non, 13)
    assert span == 13 * 430 and len(seq) == 27
    rel = G.build_axis(REL, 0, 20000, "x")
    r = Rules("relaxed")
    assert G.contacted_gate_pitch(rel) == r.poly_width + 2 * r.licon_space_gate + r.licon_size == 480
    with capsys.disabled():
        print(f"\n[grid] contacted gate pitch: kit non-uniform {G.contacted_gate_pitch(non)} nm, "
              f"uniform {G.contacted_gate_pitch(uni)} nm; relaxed non-uniform {G.contacted_gate_pitch(rel)} nm")


def test_nonuniform_tracks_keep_every_condition():
    """Every track of the non-uniform grid over the latch's width, both modes and axes:
    each layer's tracks keep the spacing, each 'on' track meets the overlap criterion
    and the reference conditions, each 'between' track's cut clears both gate wires."""
    for st in (KIT, REL):
        for axis in "xy":
            pl = T.place(st, 0, 10120, axis)
            for L in st.layers:
                ts = pl.tracks[L.name]
                assert all(T.track_gap_ok(st, L.name, a, b) for a, b in zip(ts, ts[1:]))
            for lo, up in zip(st.names, st.names[1:]):
                refs, cut = pl.tracks[lo], st.cut_between(lo, up).name
                for t in pl.tracks[up]:
                    if t.kind == "on":
                        assert T.overlap_ok(st, lo, refs[t.ref].x, up, t.x)
                        assert all(T.ref_ok(st, cut, r, t.x) for k, r in enumerate(refs) if k != t.ref)
                    if t.kind == "between":
                        near = [r for r in refs if abs(r.wire - t.x) < 1000]
                        assert all(T.between_ok(st, cut, r, t.x) for r in near)


# ---- the grid model ------------------------------------------------------------------
def test_grid_model_capacities_and_lookups():
    g = G.build_grid(KIT, (0, 0, 10120, 5440))
    nx, ny = g.shape
    assert sum(g.v_mu(i) for i in range(nx)) == g.x.count()
    assert sum(g.h_mu(j) for j in range(ny)) == g.y.count()
    assert max(g.v_mu(i) for i in range(nx)) == 3 and min(g.v_mu(i) for i in range(nx)) >= 1
    for ax in (g.x, g.y):
        assert ax.pos == sorted(ax.pos)
        for L in KIT.names:
            for i in ax.lines_of(L):
                x = ax.to_physical(i, L)
                assert ax.to_virtual(x, L) == i and ax.bracket(x, L) == (i,)
                if i + 1 < len(ax):
                    assert len(ax.bracket(x + 5, L)) in (1, 2)
        # each overlap-graph edge joins two layers' tracks on one line where a cut is legal
        for (i, a), (k, b) in ax.overlap_graph():
            assert i == k and KIT.index(b) == KIT.index(a) + 1
    # li1 on a gate line clashes with the li1 of both contact lines beside it
    gate = g.x.lines_of("poly")[3]
    assert set(g.x.clashes("li1", gate)) >= {gate - 1, gate + 1}


def test_no_kit_layer_typo():
    with pytest.raises(KeyError, match="no routing layer 'met9'"):
        KIT.layer("met9")


# ---- Tech2 -------------------------------------------------------------------------------
def test_tech2_paper_example(capsys):
    case, st = tech2()
    hi = case["extent"] - case["grid"]
    uni = G.build_axis(st, 0, hi, "x", case["spacing"], "uniform")
    assert len(uni) == 300 // (9 + 6) == 20
    assert uni.count() == 60
    non = G.build_axis(st, 0, hi, "x", case["spacing"], "nonuniform")
    assert non.count("poly") == 300 // (8 + 4) == 25
    caps = {}
    for i in range(len(non)):
        caps[non.capacity(i)] = caps.get(non.capacity(i), 0) + 1
    split = " + ".join(f"{n} x {c}" for c, n in sorted(caps.items(), reverse=True))
    with capsys.disabled():
        print(f"\n[grid] Tech2 over 300 units: uniform {len(uni)} lines, {uni.count()} tracks; non-uniform "
              f"{non.count()} tracks = {split} (paper: 67 = 17 x 3 + 8 x 2)")
    assert non.count() > 60


# ---- mapping: origin, pins, obstacles ---------------------------------------------------
def _tech2_problem(pins, obstacles=()):
    spec = yaml.safe_load((CASES / "grid_pins.yaml").read_text())
    return M.Problem(tuple(spec["region"]), [
        M.Pin(p["name"], p["net"], p["layer"], tuple(p["rect"]), p.get("group"), p.get("virtual", False))
        for p in pins], list(obstacles))


PIN_CASES = yaml.safe_load((CASES / "grid_pins.yaml").read_text())["cases"]


def test_pin_cases_exist():
    assert {"one_point", "two_points", "four_points", "unassignable"} <= set(PIN_CASES)


@pytest.mark.parametrize("name", sorted(PIN_CASES))
def test_pin_mapping(name, capsys):
    case = PIN_CASES[name]
    _c, st = tech2()
    pb = _tech2_problem(case["pins"])
    if "error" in case:
        with pytest.raises(M.UnassignablePin, match=case["error"]) as e:
            M.map_problem(st, pb, T.CUT_TO_CUT, "uniform", origin=(0, 0))
        with capsys.disabled():
            print(f"\n[grid] {name}: {e.value}")
        return
    m = M.map_problem(st, pb, T.CUT_TO_CUT, "uniform", origin=(0, 0))
    for pin, pts in case.get("blocks", {}).items():
        assert sorted(m.points[pin]) == [tuple(p) for p in pts]
    for pin, pts in case.get("assigned", {}).items():
        assert m.assigned[pin] == [tuple(p) for p in pts]
    if "components" in case:
        assert len(m.components) == case["components"]


def test_blocking_counts():
    _c, st = tech2()
    for name, n in (("one_point", 1), ("two_points", 2), ("four_points", 4)):
        m = M.map_problem(st, _tech2_problem(PIN_CASES[name]["pins"]), T.CUT_TO_CUT, "uniform", origin=(0, 0))
        assert len(m.points["P"]) == n and all(m.blocking[pt] == ["P"] for pt in m.points["P"])


def test_offset_minimisation():
    """Pins at 9 + 15k: the origin found puts them on the tracks (xi = 0) and no offset does better."""
    _c, st = tech2()
    pins = [{"name": f"P{k}", "net": f"N{k}", "layer": "metal1", "rect": [6 + 15 * k, 6 + 15 * k, 12 + 15 * k, 12 + 15 * k]}
            for k in range(4)]
    pb = _tech2_problem(pins)
    (ox, oy), (xx, xy) = M.choose_origin(st, pb, T.CUT_TO_CUT, "uniform")
    assert (xx, xy) == (0, 0)
    m = M.map_problem(st, pb, T.CUT_TO_CUT, "uniform")
    assert m.xi == (0, 0) and all(len(v) == 1 for v in m.assigned.values())
    # off by 1 unit: the best offset leaves a residue, and it is the least over all offsets
    pins = [dict(p, rect=[v + 1 for v in p["rect"]]) for p in pins]
    pb = _tech2_problem(pins)
    (ox, oy), (xx, xy) = M.choose_origin(st, pb, T.CUT_TO_CUT, "uniform")
    for o in range(0, 121, 3):
        g, _o = M.grid_for(st, pb, T.CUT_TO_CUT, "uniform", origin=(o, oy))
        assert M.xi(g.x, pb.pins) >= xx


@pytest.mark.parametrize("x0,blocked", [(7, False), (6, True)])
def test_obstacle_keepout_limit(x0, blocked):
    """A metal1 wire on the line at 0 (3 units half width) keeps space 4 from an obstacle at x0."""
    _c, st = tech2()
    ob = M.Obstacle("metal1", (x0, 0, 50, 40), space=4)
    m = M.map_problem(st, _tech2_problem([], [ob]), T.CUT_TO_CUT, "uniform", origin=(0, 0))
    assert m.blocked("metal1", 0, 0, "X") is blocked
    assert m.blocked("metal1", 1, 0, "X")
    # the paper's virtual rectangle: the points inside it
    inside = M.Obstacle("metal1", (10, 10, 50, 40))
    assert M.virtual_rect(m.grid, inside) == (1, 3, 1, 2)


def test_owned_obstacle_spares_its_net():
    _c, st = tech2()
    ob = M.Obstacle("metal1", (10, 10, 50, 40), net="A")
    m = M.map_problem(st, _tech2_problem([], [ob]), T.CUT_TO_CUT, "uniform", origin=(0, 0))
    assert not m.blocked("metal1", 1, 1, "A") and m.blocked("metal1", 1, 1, "B")


@pytest.mark.parametrize("shape,across,along", [("diff", 250, 290), ("poly", 270, 330)])
def test_via_obstacle_limit(shape, across, along):
    """Diffusion (licon.5a/5c) or poly (licon.8/8a) 5 nm narrower than cut + 2 x enclosure is a via obstacle."""
    assert not M.via_obstacle(KIT, shape, (0, 0, across, 1000))[0]
    assert M.via_obstacle(KIT, shape, (0, 0, across - 5, 1000))[0]
    assert not M.via_obstacle(KIT, shape, (0, 0, 1000, across))[0]
    assert M.via_obstacle(KIT, shape, (0, 0, 1000, across - 5))[0]
    assert not M.via_obstacle(KIT, shape, (0, 0, across, along))[0]
    assert M.via_obstacle(KIT, shape, (0, 0, across, along - 5))[0]
    bad = M.via_obstacles(KIT, [(shape, (0, 0, across - 5, 1000)), (shape, (0, 0, across, 1000))])
    assert len(bad) == 1 and bad[0].kind == "via" and bad[0].layer == "licon1"


def test_cell_wiring_obstacles():
    """No poly within poly.4 (75 nm) of a diffusion: a poly wire 75 nm away passes, 70 nm fails."""
    g = G.build_axis(KIT, 0, 3000, "x")
    gate = g.lines_of("poly")[2]
    xw = g.track(gate, "poly").wire
    r = Rules("kit")
    pb = M.Problem((0, 0, 3000, 3000), [], M.wiring_obstacles(KIT, r, diffusions=[(xw + 75 + 75, 0, 2000, 2000)]))
    m = M.map_problem(KIT, pb, origin=(0, 0))
    assert not any(m.blocked("poly", gate, j) for j in range(len(m.grid.y)))
    pb = M.Problem((0, 0, 3000, 3000), [], M.wiring_obstacles(KIT, r, diffusions=[(xw + 75 + 70, 0, 2000, 2000)]))
    m = M.map_problem(KIT, pb, origin=(0, 0))
    assert any(m.blocked("poly", gate, j) for j in range(len(m.grid.y)))


def test_grid_report_is_current(tmp_path):
    """reports/grid.md is what `riglet grid` writes from the current rules and code."""
    out = tmp_path / "grid.md"
    p = subprocess.run([sys.executable, "-m", "riglet.cli", "grid", "--out", str(out)],
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stderr
    committed = Path(__file__).parents[1] / "reports" / "grid.md"
    # equal but for the commit the report names (the one it was written at)
    same = lambda t: re.sub(r"at commit \S+", "at commit <commit>", t)
    assert "at commit " in committed.read_text()
    assert same(out.read_text()) == same(committed.read_text())
    text = out.read_text()
    assert "| kit | nonuniform | 0.430 |" in text


def test_directions_and_costs_are_parameters():
    """Poly preferred horizontal: the diffusion contacts between gates move to the y axis."""
    st = T.sky130_stack(Rules("kit"), directions={"poly": "horizontal"}, costs={"poly": 9})
    assert st.layer("poly").direction == "horizontal" and st.layer("poly").cost == 9.0
    assert G.contacted_gate_pitch(G.build_axis(st, 0, 20000, "y")) == 430
    assert G.contacted_gate_pitch(G.build_axis(st, 0, 20000, "x")) == 840
    with pytest.raises(ValueError, match="diagonal"):
        T.sky130_stack(Rules("kit"), directions={"poly": "diagonal"})
