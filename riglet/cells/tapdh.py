"""riglet_tapdh: double-height tap cell.

Both rows are tied: a p+ substrate tie above each VGND rail, an n+ well tie
under the shared VPWR rail in the n-well. A li1 strap joins the two VGND
rails inside the cell (it passes under the VPWR met1 rail), as in every
riglet double-height cell.

Abutment with sky130_fd_sc_hd (S8), from the row interface of
riglet.cells.template and the rule table:
* implants are full-width bands, so any neighbour meets them at the edge:
  n implant SDM_EDGE either side of each VGND edge (the row's n band goes
  on), p implant over the substrate tie from SDM_EDGE up to TIE_PSDM_TOP, n
  implant over the well tie from TIE_NSDM_BOT to its mirror;
* the VGND strap keeps one li1 space (li.3) from the left edge, where an hd
  neighbour's VPWR li1 rail ends; the well tie's li1 keeps one li1 space from
  the strap, and every li1 shape keeps at least half a space from the edges.
"""
from riglet.cells import template as T
from riglet.pcell.tap import tie
from riglet.tech.rules import Rules, snap_up
from riglet.cells.desc import Desc

NAME = "riglet_tapdh"
DESC = Desc(name=NAME, kind="physical", site="riglet_unitdh", kit_ref="sky130_fd_sc_hd__tapvpwrvgnd_1",
            summary="double-height tap: VPWR tied to the n-well, VGND to the substrate")
LEF_CLASS = "CORE WELLTAP"          # as the kit's tapvpwrvgnd_1
PORTS = ["VGND", "VNB", "VPB", "VPWR"]
WIDTH = 2 * T.SITE_W


def build(r: Rules):
    g = T.row_geom(r)
    lay = T.frame(r, NAME, WIDTH, g, implants=False)
    h = r.mcon_size // 2
    w = r.li_width // 2
    # implant bands, full width (see the module docstring)
    for lo, hi, layer in ((-T.SDM_EDGE, T.SDM_EDGE, "nsdm"), (T.SDM_EDGE, T.TIE_PSDM_TOP, "psdm"),
                          (T.TIE_NSDM_BOT, T.mirror(T.TIE_NSDM_BOT), "nsdm")):
        lay.add(layer, 0, lo, WIDTH, hi)
        if hi <= T.ROW_H:
            lay.add(layer, 0, T.mirror(hi), WIDTH, T.mirror(lo))
    # VGND strap: li1 from one outer li1 rail to the other, under the VPWR rail,
    # one li1 space from the left edge
    xs = r.li_space + w
    lay.add("li1", xs - w, 0, xs + w, T.CELL_H)
    # substrate ties: two cuts side by side, inside the p implant band
    pw = 2 * r.licon_size + r.licon_space + 2 * r.diff_enc_licon
    px1 = (WIDTH - pw) // 2
    px1 -= px1 % 5
    ptie_lo = snap_up(T.SDM_EDGE + r.sdm_enc_diff)
    ptie_hi = ptie_lo + r.licon_size + 2 * r.tap_enc_licon
    if ptie_hi + r.sdm_enc_diff > T.TIE_PSDM_TOP:
        raise ValueError("substrate tie does not fit in the p implant band")
    for row in (0, 1):
        t = tie(r, "p", px1, ptie_lo, px1 + pw, ptie_hi, name=f"ptie{row}")
        t.rects.pop("psdm")                       # the band above is the implant
        li = t.bbox("li1")
        t.add("li1", li[0], 0, li[2], li[3])      # down to the li1 rail
        if row:
            lay.place(t, dy=T.CELL_H, mirror_y=True)
        else:
            lay.place(t)
    # well tie: its li1 one li1 space right of the strap
    xc = xs + w + r.li_space + r.licon_size // 2
    tx1 = xc - r.licon_size // 2 - r.diff_enc_licon
    tx2 = xc + r.licon_size // 2 + r.diff_enc_licon
    ny = (2 * r.licon_size + r.licon_space) // 2 + r.tap_enc_licon
    if T.ROW_H - ny - r.sdm_enc_diff < T.TIE_NSDM_BOT:
        raise ValueError("well tie does not fit in the n implant band")
    t = tie(r, "n", tx1, T.ROW_H - ny, tx2, T.ROW_H + ny, name="ntie")
    t.rects.pop("nsdm")
    lay.place(t)
    if t.bbox("li1")[2] > WIDTH - r.li_space // 2:
        raise ValueError("well tie li1 closer than half a li1 space to the right edge")
    # the well tie reaches the VPWR rail through one mcon
    lay.add("mcon", xc - h, T.ROW_H - h, xc + h, T.ROW_H + h)
    lay.single("mcon", f"one mcon on the VPWR rail: a {r.li_width} nm li1 line holds one cut")
    return lay
