"""Abutment with the kit (SPEC S8, riglet.signoff.abut): the layout holds every
context the spec names, read back from its geometry; the cells are clean in it;
damaged copies that riglet's own arrays pass are caught here.

Damaged copies (tests/cases/damage_layout.py), each located from the
generator's own Layout:
* the tap's VGND li1 strap moved 0.01 um toward its left edge: li.3 beside
  an hd cell's VPWR li1 rail (riglet's arrays have no li1 VPWR rail);
* the latch's n-well pulled 0.01 um in from its left and right edges: n-well
  enclosure of p diffusion (difftap.8) at a row end (riglet's arrays end
  every row with a tap);
* the tap's p implant pulled 0.01 um in from its left edge: psdm spacing
  beside the kit tap; the latch's arrays (whose tap column it is) do not see
  it, the tap's own array (tap beside tap) does.
"""
import itertools

import pytest

import damage_layout as dmg
from placed import boxes as _boxes
from riglet import cells
from riglet.cells import template as T
from riglet.signoff import abut
from riglet.signoff.checks import check

LAT = "riglet_dicelat_1"
TAP = cells.TAP
# KLayout's Trans.rot() codes of the four orientations


def geometric_coverage(gds, top, cell):
    """Contexts of every instance of ``cell`` read from the placed outlines alone:
    {(orient, parity, side, kit cell, mirrored)}, {(orient, row context)}, {(orient, row end side)}."""
    boxes = _boxes(gds, top)
    kit = [(n[len(abut.HD):], o, b) for n, o, b in boxes if n.startswith(abut.HD)]
    nb, rows, ends = set(), set(), set()
    for name, o, (x0, y0, x1, y1) in boxes:
        if name != cell:
            continue
        parity = (x0 // T.SITE_W) % 2
        for side, xe in (("left", x0), ("right", x1)):
            touch = [(k, ko, kb) for k, ko, kb in kit
                     if (kb[2] if side == "left" else kb[0]) == xe and y0 <= kb[1] and kb[3] <= y1]
            if not touch:
                ends.add((o, side))
                continue
            assert len(touch) == 2, f"{side} of {cell} at {x0, y0}: {touch}"
            (k0, o0, b0), (k1, o1, b1) = sorted(touch, key=lambda t: t[2][1])
            assert k0 == k1 and b0[1] == y0 and b1[3] == y1, "one kit cell in each of its rows"
            mir = o0 == "MY"
            assert o0 == ("MY" if mir else "R0") and o1 == ("R180" if mir else "MX")
            nb.add((o, parity, side, k0, mir))
        above = any(kb[1] == y1 and kb[0] < x1 and kb[2] > x0 for _, _, kb in kit)
        below = any(kb[3] == y0 and kb[0] < x1 and kb[2] > x0 for _, _, kb in kit)
        rows.add((o, "interior" if above and below else "outer_top" if below else "outer_bottom"))
    return nb, rows, ends


@pytest.fixture(scope="module")
def tap_abut(built, tmp_path_factory):
    d = tmp_path_factory.mktemp("abut_tap")
    return abut.build(built[TAP]["gds"], TAP, d / "tap_abut.gds")


def test_layout_holds_every_context_of_s8(tap_abut):
    assert abut.coverage(tap_abut.placements) == []
    nb, rows, ends = geometric_coverage(tap_abut.gds, tap_abut.top, TAP)
    assert nb == set(itertools.product(abut.ORIENTS, abut.PARITIES, ("left", "right"),
                                       abut.NEIGHBOURS, (False, True)))
    assert rows == set(itertools.product(abut.ORIENTS, abut.ROW_CONTEXTS))
    assert ends == set(itertools.product(abut.ORIENTS, ("left", "right")))
    # the generator's own account agrees with the geometry
    own = {(p.orient, p.parity, side, n[0], n[1]) for p in tap_abut.placements
           for side, n in (("left", p.left), ("right", p.right)) if n}
    assert own == nb
    assert len(tap_abut.placements) == sum(1 for n, _, _ in _boxes(tap_abut.gds, tap_abut.top) if n == TAP)


def test_hd_rows_tapped_within_latchup_distance(tap_abut):
    """Every hd cell with diffusion in the hd rows is within 15 um of a kit tap of its row."""
    boxes = _boxes(tap_abut.gds, tap_abut.top)
    taps = [b for n, _, b in boxes if n == abut.HD + abut.TAP]
    for n, _, b in boxes:
        if n.startswith(abut.HD) and n[len(abut.HD):] in ("inv_1", "dfxtp_1", "decap_4"):
            d = min(max(t[0] - b[2], b[0] - t[2], 0) for t in taps if t[1] == b[1])
            assert d + (b[2] - b[0]) <= 15000, (n, b)


def test_coverage_names_what_is_missing(tap_abut):
    no_my = [p for p in tap_abut.placements if p.orient != "MY"]
    missing = abut.coverage(no_my)
    assert ("MY", 0, "left", "inv_1", False) in missing and ("MY", "interior") in missing
    inner = [p for p in tap_abut.placements if p.left and p.right]
    assert ("R0", "left") in abut.coverage(inner)


@pytest.mark.parametrize("cell", [TAP, LAT])
def test_cell_clean_beside_kit_cells(built, cell, tmp_path):
    res = abut.check(built[cell]["gds"], cell, "kit", tmp_path)
    print(res.figure())
    assert res.ok, res.figure()
    assert res.placements >= 4 * 2 * 2 * len(abut.NEIGHBOURS)


def _say(capsys, what, res):
    """The damaged copy's figure, printed in the CI log (not captured)."""
    with capsys.disabled():
        print(f"\n[abut_kit damaged copy] {what}: {'PASS' if res.ok else 'FAIL'} {res.figure()}")


def _only_abut_catches(built, cell, bad, tmp_path, capsys, what):
    """riglet's own arrays of ``cell`` pass the damaged copy; abut_kit fails it. Its result."""
    steps = check(cell, bad, built[cell]["cdl"], built[TAP]["gds"], tmp_path / "own", array=True)
    own = [s for s in steps if s.name.startswith("drc_")]
    assert own and all(s.ok for s in own), [s.line() for s in own]
    res = abut.check(bad, cell, "kit", tmp_path / "abut")
    _say(capsys, what, res)
    assert not res.ok
    return res


def test_tap_li1_strap_moved_toward_edge(built, tmp_path, capsys):
    lay = built[TAP]["layout"]
    strap = next(r for r in lay.rects["li1"] if r[1] == 0 and r[3] == T.CELL_H)
    assert strap[0] == 170, "the strap sits one li1 space (li.3) from the edge: the limit"
    bad = dmg.replace_rect(built[TAP]["gds"], TAP, tmp_path / "bad.gds", dmg.LI1, strap,
                           (strap[0] - 10, strap[1], strap[2] - 10, strap[3]))
    res = _only_abut_catches(built, TAP, bad, tmp_path, capsys,
                             "riglet_tapdh, VGND li1 strap 0.01 um toward its left edge")
    assert "li.3" in res.klayout.by_rule and any("li.3" in k for k in res.magic.by_rule)


def test_latch_nwell_pulled_in_from_its_edges(built, tmp_path, capsys):
    lay = built[LAT]["layout"]
    nw = next(iter(lay.rects["nwell"]))
    assert nw[0] < 0 and nw[2] > lay.size[0], "the n-well passes the left and right edges"
    bad = dmg.replace_rect(built[LAT]["gds"], LAT, tmp_path / "bad.gds", dmg.NWELL, nw,
                           (nw[0] + 10, nw[1], nw[2] - 10, nw[3]))
    res = _only_abut_catches(built, LAT, bad, tmp_path, capsys,
                             "riglet_dicelat_1, n-well 0.01 um in from its left and right edges")
    assert any("diff/tap.8" in k for k in res.magic.by_rule)


def test_tap_p_implant_pulled_in_from_its_edge(built, tmp_path, capsys):
    lay = built[TAP]["layout"]
    band = next(r for r in lay.rects["psdm"] if r[1] == T.SDM_EDGE)
    assert band[0] == 0 and band[3] == T.TIE_PSDM_TOP
    bad = dmg.replace_rect(built[TAP]["gds"], TAP, tmp_path / "bad.gds", dmg.PSDM, band,
                           (band[0] + 10, band[1], band[2], band[3]))
    # the latch's arrays use it as their tap column: they pass
    lat = check(LAT, built[LAT]["gds"], built[LAT]["cdl"], bad, tmp_path / "lat", array=True)
    assert all(s.ok for s in lat if s.name.startswith("drc_")), [s.line() for s in lat]
    res = abut.check(bad, TAP, "kit", tmp_path / "abut")
    _say(capsys, "riglet_tapdh, p implant 0.01 um in from its left edge", res)
    assert not res.ok and "psdm.1" in res.klayout.by_rule
