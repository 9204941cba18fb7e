"""Context layouts: placement by outline (not bbox), taps on both sides,
alternate rows mirrored so neighbours share a rail, taps stacked beside a
double-height cell."""
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import signoff_layouts as L  # noqa: E402

from riglet.signoff import context, drc  # noqa: E402


def _insts(gds, top):
    ly = db.Layout()
    ly.read(str(gds))
    out = []
    for i in ly.cell(top).each_inst():
        t = i.trans
        out.append((i.cell.name, round(t.disp.x * ly.dbu, 3), round(t.disp.y * ly.dbu, 3), t.is_mirror()))
    return sorted(out, key=lambda r: (r[2], r[1]))


def test_between_taps_abuts_by_outline(tmp_path):
    inv, tap = L.inverter(tmp_path / "inv.gds"), L.tap(tmp_path / "tap.gds")
    g = context.between_taps(inv, "rinv", tap, "rtap", tmp_path / "ctx.gds")
    assert _insts(g, "rinv_ctx") == [("rtap", 0.0, 0.0, False), ("rinv", L.TAP_W, 0.0, False),
                                     ("rtap", L.TAP_W + L.INV_W, 0.0, False)]


def test_array_rows_mirrored_and_stacked(tmp_path):
    inv, tap = L.inverter(tmp_path / "inv.gds"), L.tap(tmp_path / "tap.gds")
    g = context.abutment_array(inv, "rinv", tap, "rtap", tmp_path / "arr.gds", rows=2, cols=3)
    ins = _insts(g, "rinv_array")
    assert len(ins) == 2 * 5
    row0 = [r for r in ins if not r[3]]
    row1 = [r for r in ins if r[3]]
    assert [r[0] for r in row0] == ["rtap", "rinv", "rinv", "rinv", "rtap"]
    xs = [L.TAP_W + k * L.INV_W for k in range(3)]
    assert [r[1] for r in row0 if r[0] == "rinv"] == pytest.approx(xs)
    # mirrored row: origin at the row's top edge, so its box is [H, 2H]
    assert {r[2] for r in row1} == {round(2 * L.INV_H, 3)}
    with pytest.raises(ValueError):
        context.abutment_array(inv, "rinv", tap, "rtap", tmp_path / "a.gds", rows=1, cols=3)


def test_outline_is_prboundary_not_bbox(tmp_path):
    import gdstk
    inv = gdstk.read_gds(str(L.inverter(tmp_path / "inv.gds"))).cells[0]
    assert context.outline(inv) == pytest.approx((0, 0, L.INV_W, L.INV_H))
    (x0, y0), (x1, y1) = inv.bounding_box()
    assert x0 < 0 and x1 > L.INV_W  # the nwell overhang that must be ignored


def test_double_height_cell_gets_stacked_taps_and_is_clean(tmp_path):
    """A 5.44 um cell (VGND-VPWR-VGND) with single-height taps: taps R0 then MX,
    in every row (a mirrored double row is the same rail pattern); DRC clean."""
    dh, tap = L.double_inverter(tmp_path / "dh.gds"), L.tap(tmp_path / "tap.gds")
    g = context.abutment_array(dh, "rinv2", tap, "rtap", tmp_path / "arr.gds", rows=2, cols=3)
    taps = [r for r in _insts(g, "rinv2_array") if r[0] == "rtap" and r[1] == 0.0]
    assert [(r[2], r[3]) for r in taps] == [(0.0, False), (5.44, True), (5.44, False), (10.88, True)]
    for check in (drc.magic_drc, drc.klayout_drc):
        r = check(g, "rinv2_array", tmp_path / check.__name__)
        assert r.count == 0, (r.tool, r.errors[:5])
