"""riglet_tapdh: double-height tap cell.

Both rows are tied: a p+ substrate tie under each VGND rail, an n+ well tie
under the shared VPWR rail in the n-well. A li1 strap joins the two VGND
rails inside the cell (it passes under the VPWR met1 rail), as in every
riglet double-height cell.
"""
from riglet.cells import template as T
from riglet.pcell.tap import tie
from riglet.tech.rules import Rules

NAME = "riglet_tapdh"
PORTS = ["VGND", "VNB", "VPB", "VPWR"]
WIDTH = 2 * T.SITE_W


def build(r: Rules):
    g = T.row_geom(r)
    lay = T.frame(r, NAME, WIDTH, g, implants=False)
    h = r.mcon_size // 2
    # ties: right part of the cell; the strap uses the left part
    tw = r.licon_size + 2 * r.diff_enc_licon
    tx1 = 470
    tx2 = tx1 + tw
    ny = (2 * r.licon_size + r.licon_space) // 2 + r.tap_enc_licon
    ptie_lo = T.RAIL_HALF - 100            # tie bottom: under the rail, inside the cell
    ptie_hi = ptie_lo + 2 * ny
    for row in (0, 1):
        t = tie(r, "p", tx1, ptie_lo, tx2, ptie_hi, name=f"ptie{row}")
        # implant to the cell edge, so that the mirrored row's merges with it
        t.add("psdm", tx1 - r.sdm_enc_diff, 0, tx2 + r.sdm_enc_diff, ptie_lo)
        if row:
            lay.place(t, dy=T.CELL_H, mirror_y=True)
        else:
            lay.place(t)
    t = tie(r, "n", tx1, T.ROW_H - ny, tx2, T.ROW_H + ny, name="ntie")
    lay.place(t)
    # li1 from each tie to its rail, one mcon per rail crossing
    xc = (tx1 + tx2) // 2
    w = r.li_width // 2
    for y_rail, (ya, yb) in ((0, (-h, ptie_hi)), (T.CELL_H, (T.CELL_H - ptie_hi, T.CELL_H + h))):
        lay.add("li1", xc - w, ya, xc + w, yb)
        lay.add("mcon", xc - h, y_rail - h, xc + h, y_rail + h)
    lay.add("mcon", xc - h, T.ROW_H - h, xc + h, T.ROW_H + h)
    # VGND strap
    xs = 185
    lay.add("li1", xs - w, -h, xs + w, T.CELL_H + h)
    for y_rail in (0, T.CELL_H):
        lay.add("mcon", xs - h, y_rail - h, xs + h, y_rail + h)
    lay.notes.append(f"{NAME}: one mcon per rail crossing: a {r.li_width} nm li1 line holds one cut")
    return lay
