"""riglet_tapdh: double-height tap cell.

Both rows are tied: a p+ substrate tie under each VGND rail, an n+ well tie
under the shared VPWR rail in the n-well. A li1 strap joins the two VGND
rails inside the cell (it passes under the VPWR met1 rail), as in every
riglet double-height cell.
"""
from riglet.cells import template as T
from riglet.pcell.tap import tie
from riglet.tech.rules import Rules, snap_up

NAME = "riglet_tapdh"
PORTS = ["VGND", "VNB", "VPB", "VPWR"]
WIDTH = 2 * T.SITE_W


def build(r: Rules):
    g = T.row_geom(r)
    lay = T.frame(r, NAME, WIDTH, g, implants=False)
    h = r.mcon_size // 2
    # well tie: right part of the cell; the VGND strap uses the left part
    tw = r.licon_size + 2 * r.diff_enc_licon
    tx1 = 470
    tx2 = tx1 + tw
    ny = (2 * r.licon_size + r.licon_space) // 2 + r.tap_enc_licon
    # substrate ties: two cuts side by side, low, so that their p implant ends
    # a p-implant space below the p implant of a neighbour's p-well band
    pw = 2 * r.licon_size + r.licon_space + 2 * r.diff_enc_licon
    px1 = (WIDTH - pw) // 2
    px1 -= px1 % 5
    ptie_lo = snap_up(-(-r.diff_space // 2))     # half a diffusion space from the row edge
    ptie_hi = ptie_lo + r.licon_size + 2 * r.tap_enc_licon
    for row in (0, 1):
        t = tie(r, "p", px1, ptie_lo, px1 + pw, ptie_hi, name=f"ptie{row}")
        e = r.sdm_enc_diff
        t.add("psdm", 0, 0, WIDTH, ptie_hi + e)      # implant to the cell edges: merges with neighbours
        li = t.bbox("li1")
        t.add("li1", li[0], 0, li[2], li[3])                    # down to the li1 rail
        if row:
            lay.place(t, dy=T.CELL_H, mirror_y=True)
        else:
            lay.place(t)
        if ptie_hi + e > T.HD_PSDM_BOT - r.sdm_width:
            raise ValueError("substrate tie implant too close to the p implant band")
    t = tie(r, "n", tx1, T.ROW_H - ny, tx2, T.ROW_H + ny, name="ntie")
    lay.place(t)
    # the well tie reaches the VPWR rail through one mcon
    xc = (tx1 + tx2) // 2
    w = r.li_width // 2
    lay.add("mcon", xc - h, T.ROW_H - h, xc + h, T.ROW_H + h)
    # VGND strap: li1 from one outer li1 rail to the other, under the VPWR rail
    xs = 185
    lay.add("li1", xs - w, 0, xs + w, T.CELL_H)
    lay.single("mcon", f"one mcon on the VPWR rail: a {r.li_width} nm li1 line holds one cut")
    return lay
