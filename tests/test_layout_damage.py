"""The cell-level checks (riglet check) pass on the built cell and catch damaged copies."""
import pytest

import damage_layout as dmg
from riglet.cells import TAP, built as placed, dicelat, template as T
from riglet.signoff.checks import check
from riglet.tech.rules import Rules

CELL = dicelat.NAME


def _run(built, gds, tmp_path, array=False):
    b = built[CELL]
    steps = check(CELL, gds, b["cdl"], built[TAP]["gds"], tmp_path / "run", array=array,
                  notes=b["notes"])
    for s in steps:
        print(s.line())
    return {s.name: s for s in steps}


def _cut_of(via):
    """Centre (nm) of the licon1 the router emitted for ``via`` (riglet.route.model.Via)."""
    p = placed(CELL, "kit")
    x, y = p.grid.x.pos[via.at[0]], p.grid.y.pos[via.at[1]]
    return min(((r[0] + r[2]) // 2, (r[1] + r[3]) // 2) for r in p.layout.rects["licon1"]
               if abs((r[0] + r[2]) // 2 - x) <= 100 and abs((r[1] + r[3]) // 2 - y) <= 100)


def test_good_cell_passes(built, tmp_path):
    res = _run(built, built[CELL]["gds"], tmp_path, array=True)
    assert all(s.ok for s in res.values())


def test_spacing_cut_below_rule_fails_drc(built, tmp_path):
    bad = dmg.met1_spacing(built[CELL]["gds"], CELL, tmp_path / "bad.gds", gap_nm=100)
    res = _run(built, bad, tmp_path)
    assert not res["drc_magic_ctx"].ok
    assert not res["drc_klayout_ctx"].ok


def test_only_contact_removed_fails_lvs(built, tmp_path):
    # D's one gate line (the D column) has one poly contact with one cut: the pin's
    # only way to the gates
    vias = [v for v in placed(CELL, "kit").result.routed.vias if v.cut == "licon1" and v.net == "D"]
    assert len(vias) == 1
    x, y = _cut_of(vias[0])
    bad = dmg.remove_cut(built[CELL]["gds"], CELL, tmp_path / "bad.gds", dmg.LICON, x, y)
    res = _run(built, bad, tmp_path)
    assert res["drc_magic_ctx"].ok          # still rule-clean: only LVS can see it
    assert not res["lvs"].ok


def test_one_cut_of_a_doubled_contact_removed_is_flagged(built, tmp_path):
    # a p diffusion column with two licon1 cuts (the single ones are n contacts,
    # with their reason recorded for n diffusion only): remove the upper one
    r = Rules("kit")
    lay = built[CELL]["layout"]
    cuts = set(lay.rects["licon1"])
    pair = next((a, b) for a in sorted(cuts) for b in sorted(cuts)
                if a[0] == b[0] and b[1] == a[3] + r.licon_space
                and any(d[0] <= a[0] and a[2] <= d[2] and d[1] <= a[1] and b[3] <= d[3]
                        for d in lay.rects["diff"])
                and any(d[0] <= a[0] and a[2] <= d[2] and d[1] <= a[1] and b[3] <= d[3]
                        for d in lay.rects["psdm"]))
    x1, y1, x2, y2 = pair[1]
    bad = dmg.remove_cut(built[CELL]["gds"], CELL, tmp_path / "bad.gds", dmg.LICON,
                         (x1 + x2) // 2, (y1 + y2) // 2)
    res = _run(built, bad, tmp_path)
    assert res["drc_magic_ctx"].ok and res["drc_klayout_ctx"].ok and res["lvs"].ok  # they cannot see it
    assert not res["contacts"].ok
    assert "licon1/diff" in res["contacts"].figure


def test_contact_check_needs_the_notes_and_a_cell(built, tmp_path):
    from riglet.signoff import contacts
    b = built[CELL]
    assert contacts.check(b["gds"], CELL, b["notes"]).ok
    assert not contacts.check(b["gds"], CELL, tmp_path / "missing.notes").ok
    (tmp_path / "empty.notes").write_text("")
    assert not contacts.check(b["gds"], CELL, tmp_path / "empty.notes").ok   # reasons are data
    assert not contacts.check(b["gds"], "no_such_cell", b["notes"]).ok


def test_d_and_gate_swapped_fails_lvs(built, tmp_path):
    bad = dmg.swap_labels(built[CELL]["gds"], CELL, tmp_path / "bad.gds", "D", "GATE")
    res = _run(built, bad, tmp_path)
    assert not res["lvs"].ok


def test_cross_coupling_cut_fails_lvs(built, tmp_path):
    # the poly line carrying X4 from MP_X1 (bottom row) to MN_X3 (top row), cut
    # over 300 nm where it crosses the band under the middle rail: the lowest
    # window there that keeps poly.2 from the line's poly contacts (a cut through
    # a pad would be a DRC error, not the planted fault) and poly.8 from the
    # bottom row's p diffusion
    from riglet.cells import stick
    r = Rules("kit")
    p = placed(CELL, "kit")
    col = dicelat.STICK.index((None, "MP_X1", None, "MN_X3"))
    x = p.gates[col]
    g = stick.row_of(r, dicelat.devices(), dicelat.STICK)
    pads = [(c[1] - r.poly_enc_licon_end, c[3] + r.poly_enc_licon_end)
            for c in p.layout.rects["licon1"] if c[0] <= x <= c[2]]
    lo, hi = g.pdiff[1] + r.poly_endcap, T.mirror(g.pdiff[1] + r.poly_endcap)
    y0 = next(y for y in range(lo, hi - 300 + 1, 5)
              if all(y + 300 + r.poly_space <= a or b + r.poly_space <= y for a, b in pads))
    bad = dmg.cut_poly(built[CELL]["gds"], CELL, tmp_path / "bad.gds", x, y0, y0 + 300)
    res = _run(built, bad, tmp_path)
    assert res["drc_magic_ctx"].ok
    assert not res["lvs"].ok


def test_tap_ties(built, tmp_path):
    from riglet.signoff.checks import tie_step
    assert tie_step(TAP, built[TAP]["gds"], tmp_path / "good").ok
    # remove the well tie's cuts: VPWR no longer reaches the n-well
    lay = built[TAP]["layout"]
    bad = built[TAP]["gds"]
    for (x1, y1, x2, y2) in lay.rects["licon1"]:
        if y1 > T.NWELL_Y and y2 < T.CELL_H - T.NWELL_Y:
            bad = dmg.remove_cut(bad, TAP, tmp_path / f"bad{y1}.gds", dmg.LICON, (x1 + x2) // 2, (y1 + y2) // 2)
    assert not tie_step(TAP, bad, tmp_path / "bad").ok
