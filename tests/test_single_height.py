"""Single height (SPEC S3, S8): the template's one-row frame, the stick builder's
single-height grid, the voter riglet_maj3_1 built on it, its LEF site, its
abutment with the kit (abut_kit) and damaged copies that LVS must catch.

The voter is built once per test session in kit mode (conftest ``built``) and
once per process in relaxed mode (riglet.cells.routed is cached)."""
import itertools

import gdstk
import pytest

import damage_layout as dmg
from placed import boxes as _boxes
from riglet import kit
from riglet.cells import maj3, routed, built as placed, template as T
from riglet.signoff import abut, lef
from riglet.signoff.checks import check
from riglet.tech.rules import Rules

CELL = maj3.NAME
KIT = Rules("kit")


# ---------------------------------------------------------------- the frame

def _kit_cell_top(name):
    """{layer: top y (nm)} of nwell, psdm and hvtp of a kit hd cell, measured on the
    kit's GDS (what hd cells draw at their VPWR edge)."""
    lib = gdstk.read_gds(str(kit.hd_file("gds/sky130_fd_sc_hd.gds")))
    c = {x.name: x for x in lib.cells}[f"sky130_fd_sc_hd__{name}"]
    out = {}
    for layer, key in (((64, 20), "nwell"), ((94, 20), "psdm"), ((78, 44), "hvtp")):
        ys = [p.bounding_box()[1][1] for p in c.polygons if (p.layer, p.datatype) == layer]
        out[key] = round(max(ys) * 1000)
    return out


@pytest.mark.parametrize("mode", ["kit", "relaxed"])
def test_single_height_frame(mode):
    """One row, 2.72 um: VGND rails (met1, li1) at the bottom edge, VPWR rails at
    the top edge drawn the same way, one mcon per site at each site centre on
    both; n-well, p implant and hvtp reach past (or to) the top edge as far as
    hd cells draw theirs (measured on the kit's inv_1 and maj3_1)."""
    r = Rules(mode)
    g = T.row_geom(r, 420, 640)
    w = 4 * T.SITE_W
    lay = T.frame(r, "f", w, g, rows=1)
    assert lay.size == (w, T.ROW_H)
    assert sorted(lay.rects["met1"]) == [(0, -240, w, 240), (0, 2480, w, 2960)]
    assert sorted(lay.rects["li1"]) == [(0, -85, w, 85), (0, 2635, w, 2805)]
    h = r.mcon_size // 2
    assert sorted(lay.rects["mcon"]) == sorted(
        (k * T.SITE_W + T.SITE_W // 2 - h, yc - h, k * T.SITE_W + T.SITE_W // 2 + h, yc + h)
        for yc in (0, T.ROW_H) for k in range(4))
    ov = T.nwell_overhang(r)
    top = T.ROW_H + T.HD_TOP_PAST
    assert lay.rects["nwell"] == [(-ov, T.NWELL_Y, w + ov, top)]
    assert lay.rects["psdm"] == [(0, g.psdm_bot, w, top)]
    assert lay.rects["hvtp"] == [(0, T.NWELL_Y, w, T.ROW_H)]
    assert lay.rects["nsdm"] == [(0, -T.SDM_EDGE, w, g.nsdm_top)]
    for name in ("inv_1", "maj3_1"):
        assert _kit_cell_top(name) == {"nwell": top, "psdm": top, "hvtp": T.ROW_H}, name
    labels = {lb.text: lb.layer for lb in lay.labels}
    assert labels == {"VGND": "met1", "VPWR": "met1", "VPB": "nwell", "VNB": "pwell_label"}


def test_double_height_frame_unchanged():
    """rows=2 is the double-height frame: VPWR met1 only in the middle, VGND rails
    (met1 and li1) at both outer edges."""
    g = T.row_geom(KIT, 650, 650)
    lay = T.frame(KIT, "f", 920, g)
    assert lay.size == (920, T.CELL_H)
    assert sorted(lay.rects["li1"]) == [(0, -85, 920, 85), (0, T.CELL_H - 85, 920, T.CELL_H + 85)]
    assert (0, T.ROW_H - 240, 920, T.ROW_H + 240) in lay.rects["met1"]


def test_single_height_stick_has_one_row():
    """A single-height stick with a device at a top-row position is refused in one
    line naming the column."""
    stick = list(maj3.STICK)
    stick[3] = (stick[3][0], stick[3][1], "MPA1", None)
    from riglet.cells.stick import place_and_route
    with pytest.raises(ValueError) as e:
        place_and_route(KIT, CELL, maj3.devices(), stick, maj3.IO, rows=1)
    msg = str(e.value)
    assert "\n" not in msg and "column 3" in msg and "r1p" in msg


def test_single_height_joins_and_spread():
    """The voter's stick on the one-contact-row grid (stick.single_row_plan): the
    inverter's and B's neighbouring gates joined in the row gap, A's two gates
    over the p gates' end caps where that bar fits (kit mode, at 2.54 um; not
    in relaxed mode), the A-B series node (before gate 5) without a contact,
    so gate 5 sits the poly space after gate 4; the contacted gate pitch spread
    only where two contacts would clash (relaxed). The routed cells' gates sit
    where the plan puts them."""
    from riglet.cells import stick
    from riglet.route.tracks import sky130_stack
    devs = maj3.devices()
    nets = stick.gate_nets(maj3.STICK, devs)
    assert nets == ["YN", "YN", "A", "B", "B", "A", "C"]
    assert stick.joins(nets, True) == ([(0, 1), (3, 4)], [(2, 5)])
    assert stick.joins(nets, False) == ([(0, 1), (3, 4)], [])
    want = {"kit": (2540, {5: 70}, {}), "relaxed": (None, {5: 90}, {5: 60, 6: 30})}
    for mode, half in (("kit", 215), ("relaxed", 240)):
        r = Rules(mode)
        g = stick.row_of(r, devs, maj3.STICK)
        y_top, gap, tops, merge, spread = stick.single_row_plan(
            r, g, sky130_stack(r), devs, maj3.STICK, maj3.IO, "nonuniform", stick.x0_of(r, g),
            maj3.EXTRA_SITES.get(mode, 0))
        assert (y_top, merge, spread) == want[mode], mode
        assert merge[5] == 2 * half - 150 - r.poly_space
        gx = routed(CELL, mode).gates
        d = [b - a for a, b in zip(gx, gx[1:])]
        assert d == [2 * half + spread.get(k, 0) - merge.get(k, 0) for k in range(1, 7)], mode
        assert stick.top_lines(r, g) == ([], [])


# ---------------------------------------------------------------- the voter

def test_voter_is_single_height_on_unithd(built, tmp_path):
    """The built voter is one hd row tall and at most the kit maj3_1's 8 sites
    wide; its LEF names the kit's site unithd and defines none (the kit's tech
    LEF does); signal pins labelled on li1 (Magic's LEF puts a pin on the top
    layer of its net: X, joined n to p on met1, as the latch's GATE)."""
    from riglet import views
    lay = built[CELL]["layout"]
    assert lay.size[1] == T.ROW_H and lay.size[0] % T.SITE_W == 0
    assert lay.size[0] // T.SITE_W <= 8
    out = lef.write_lef(built[CELL]["gds"], CELL, views.lef_pins(CELL), tmp_path,
                        site=views.lef_site(CELL))
    m = lef.read_lef(out)
    assert m["sites"] == {}
    mac = m["macros"][CELL]
    assert mac["SITE"] == "UNITHD" and mac["SIZE"] == (lay.size[0] / 1000, 2.72)
    assert {lb.text: lb.layer for lb in lay.labels if lb.text in "ABCX"} == dict.fromkeys("ABCX", "li1")
    assert set(mac["pins"]) >= set("ABCX") | {"VPWR", "VGND", "VPB", "VNB"}
    assert set(mac["pins"]["VPWR"]["geometry"]) == {"met1"}


def single_row_coverage(gds, top, cell):
    """Contexts of every instance of ``cell`` read from the placed outlines alone:
    one kit cell beside each edge (or none: a row end), in the row's own
    orientation (R0/MY rows for the cell in R0/MY, MX/R180 for MX/R180), and
    kit cells above and below in the other kind of row (sharing its rails)."""
    boxes = _boxes(gds, top)
    kitb = [(n[len(abut.HD):], o, b) for n, o, b in boxes if n.startswith(abut.HD)]
    nb, rows, ends = set(), set(), set()
    for name, o, (x0, y0, x1, y1) in boxes:
        if name != cell:
            continue
        upper = o in ("MX", "R180")
        for side, xe in (("left", x0), ("right", x1)):
            touch = [(k, ko) for k, ko, kb in kitb
                     if (kb[2] if side == "left" else kb[0]) == xe and (kb[1], kb[3]) == (y0, y1)]
            if not touch:
                ends.add((o, side))
                continue
            assert len(touch) == 1, (o, side, x0, y0, touch)
            k, ko = touch[0]
            mir = ko in ("MY", "R180")
            assert ko == abut.hd_orient(mir, upper), (o, side, ko)
            nb.add((o, (x0 // T.SITE_W) % 2, side, k, mir))
        above = [ko for _, ko, kb in kitb if kb[1] == y1 and kb[0] < x1 and kb[2] > x0]
        below = [ko for _, ko, kb in kitb if kb[3] == y0 and kb[0] < x1 and kb[2] > x0]
        for ko in above + below:          # the other kind of row: rails shared
            assert (ko in ("MX", "R180")) != upper, (o, ko)
        rows.add((o, "interior" if above and below else "outer_top" if below else "outer_bottom"))
    return nb, rows, ends


@pytest.mark.parametrize("mode", ["kit"])
def test_voter_among_kit_cells(built, mode, tmp_path, capsys):
    """abut_kit (S8) for the single-height voter: every context read back from
    the placed geometry by this test's own reader, Magic drc(full) and the
    KLayout deck 0. (Both rule modes run in `riglet signoff`, steps
    abut_kit_kit and abut_kit_relaxed; the placements do not depend on the mode.)"""
    gds = built[CELL]["gds"] if mode == "kit" else \
        routed(CELL, mode).layout.write_gds(tmp_path / f"{CELL}.gds")
    res = abut.check(gds, CELL, mode, tmp_path / "abut")
    with capsys.disabled():
        print(f"\n[abut_kit] {CELL} {res.figure()}")
    assert res.ok, res.figure()
    nb, rows, ends = single_row_coverage(tmp_path / "abut" / f"{CELL}_abut.gds", f"{CELL}_abut", CELL)
    assert nb == set(itertools.product(abut.ORIENTS, abut.PARITIES, ("left", "right"),
                                       abut.NEIGHBOURS, (False, True)))
    assert rows == set(itertools.product(abut.ORIENTS, abut.ROW_CONTEXTS))
    assert ends == set(itertools.product(abut.ORIENTS, ("left", "right")))
    assert res.placements == 264


# ---------------------------------------------------------------- damaged copies

def _run(built, gds, tmp_path, notes=True):
    b = built[CELL]
    steps = check(CELL, gds, b["cdl"], None, tmp_path / "run", notes=b["notes"] if notes else None)
    for s in steps:
        print(s.line())
    return {s.name: s for s in steps}


def _xy(p, pt):
    return p.grid.x.pos[pt[0]], p.grid.y.pos[pt[1]]


def _wires(p, net, layer):
    """[(x1, y1, x2, y2)] (nm, centre lines) of the routed wires of ``net`` on ``layer``."""
    out = []
    for w in p.result.routed.wires:
        if w.run.net == net and w.layer == layer:
            a, b = w.run.ends
            (x1, y1), (x2, y2) = _xy(p, a), _xy(p, b)
            out.append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return out


def _clear(p, rect, nets_ok, layer="met1", grow=None):
    """No met1 shape of the cell other than those of ``nets_ok``' wires meets
    ``rect`` grown by ``grow`` (default: the met1 space; checked on the routed
    centre lines, each wire half the met1 width either side)."""
    s = KIT.m1_space + KIT.m1_width if grow is None else grow + KIT.m1_width // 2
    for w in p.result.routed.wires:
        if w.layer != layer or w.run.net in nets_ok:
            continue
        a, b = w.run.ends
        (x1, y1), (x2, y2) = _xy(p, a), _xy(p, b)
        if not (max(x1, x2) + s <= rect[0] or min(x1, x2) - s >= rect[2]
                or max(y1, y2) + s <= rect[1] or min(y1, y2) - s >= rect[3]):
            return False
    return True


def test_good_voter_passes(built, tmp_path):
    res = _run(built, built[CELL]["gds"], tmp_path)
    assert all(s.ok for s in res.values()), [s.line() for s in res.values() if not s.ok]


def test_inner_node_cut_fails_lvs(built, tmp_path):
    """N2, the mirror gate's node between C and A || B, has two diffusion contacts
    joined by one met1 wire: cut through in the middle (a met1 space wide), the
    node is in two pieces. DRC still passes; LVS fails."""
    p = placed(CELL, "kit")
    n2 = [c for c in p.contacts if c[1] == "N2"]
    assert len(n2) == 2, "N2 has two diffusion contacts"
    wires = _wires(p, "N2", "met1")
    assert len(wires) == 1 and wires[0][1] == wires[0][3], "one horizontal met1 wire joins them"
    x1, y, x2, _ = wires[0]
    assert {x1, x2} == {c[0] for c in n2}
    s, hw = KIT.m1_space, KIT.m1_width // 2
    # the cut: nearest the wire's middle where it takes no other net's met1 (a hole
    # only removes metal: another net's wire may pass beside it)
    mid = (x1 + x2) // 2 - (x1 + x2) // 2 % 5
    xs = sorted(range(x1 + s, x2 - s + 1, 5), key=lambda x: (abs(x - mid), x))
    holes = [(xm - s // 2, y - hw - 5, xm + s // 2, y + hw + 5) for xm in xs]
    hole = next((h for h in holes if _clear(p, h, {"N2"}, grow=0)), None)
    assert hole is not None, "a place on N2's wire that takes no other net's met1"
    bad = dmg.edit_rects(built[CELL]["gds"], CELL, tmp_path / "bad.gds", dmg.MET1, cuts=[hole])
    res = _run(built, bad, tmp_path)
    assert res["drc_magic_ctx"].ok and res["drc_klayout_ctx"].ok, "only LVS can see it"
    assert not res["lvs"].ok


def test_inverter_input_on_inner_node_fails_lvs(built, tmp_path):
    """The output inverter's input taken off YN and put on P2, an inner node of
    the pull-up (kit build): YN's met1 wire from the inverter's poly contact to
    the rest of YN is cut a met1 space wide, and a met1 bridge joins the part
    left on the inverter to P2's met1 wire below it. DRC still passes; LVS fails."""
    p = routed(CELL, "kit")
    r = KIT
    gds = p.layout.write_gds(tmp_path / "good.gds")
    s, hw = r.m1_space, r.m1_width // 2
    # YN's horizontal met1 wire from the inverter's contact column, and P2's below it
    inv = [i for i, col in enumerate(maj3.STICK) if col[0] == "MNX"]
    (px1, py, px2, _), = [w for w in _wires(p, "P2", "met1") if w[1] == w[3]]
    yns = [w for w in _wires(p, "YN", "met1") if w[1] == w[3] and w[0] < p.gates[inv[-1]]
           and w[1] > py and w[0] < px2 and px1 < w[2]]
    if not yns:
        # a listed miss (GAPS.md): the voter's route of issue 18 runs two YN met1
        # wires from the inverter, both below P2's, so this damaged copy is not built
        pytest.xfail("GAPS.md: planted fault 'inverter input on P2' not built on the voter's "
                     "current route (no YN met1 wire from the inverter above P2's)")
    yx1, wy, yx2, _ = min(yns, key=lambda w: (w[1], w))
    # the bridge: on P2's wire, from 2 met1 pitches inside its right end leftwards,
    # the first place clear of other nets' met1; the cut at its right
    def at(xb):
        return (xb - hw, py - hw, xb + hw, wy + hw), (xb + hw, wy - hw - 5, xb + hw + s, wy + hw + 5)
    x0 = min(px2, yx2) - 2 * (r.m1_width + s)
    xb = next((x for x in range(x0, max(px1, yx1) + hw, -5)
               if _clear(p, at(x)[0], {"P2", "YN"}) and _clear(p, at(x)[1], {"YN"})), None)
    assert xb is not None, "a place for the bridge clear of other nets' met1"
    bridge, cut = at(xb)
    bad = dmg.edit_rects(gds, CELL, tmp_path / "bad.gds", dmg.MET1, cuts=[cut], adds=[bridge])
    good = _run(built, gds, tmp_path / "good", notes=False)
    assert all(st.ok for st in good.values()), [st.line() for st in good.values() if not st.ok]
    res = _run(built, bad, tmp_path / "bad", notes=False)
    assert res["drc_magic_ctx"].ok and res["drc_klayout_ctx"].ok, "only LVS can see it"
    assert not res["lvs"].ok
