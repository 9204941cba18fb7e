"""riglet_decapdh: double-height decoupling capacitor (gate-oxide capacitors in both rows).

Devices (riglet/netlist/table.py): in each row an nfet (sky130_fd_pr__nfet_01v8)
with its gate on VPWR and source/drain on VGND, and one pfet
(sky130_fd_pr__pfet_01v8_hvt) with its gate on VGND and source/drain on VPWR.
The pfet is drawn once across both rows: its diffusion runs through the shared
n-well under the middle VPWR rail, so the well area around that rail, which two
per-row pfets would have to leave as poly space, holds gate too. All three
gates are long (one gate per device), like the kit's own decaps: a gate
column costs a contact column and two contact-to-gate spaces, so one long gate
gives the most oxide per um^2.

Plan of the bottom row (the top row is its mirror about the VPWR rail):

    x0 col (VGND) | n gate ........................... | col (VGND)  [p pad]
    [n pad] col (VPWR) | p gate ............................... | col (VPWR)

The n device sits at the left edge, the p device at the right edge, offset so
that each gate's contact pad lies in the row gap beyond the end of the other
device's gate: the n gate's pad (VPWR) is joined by li1 to the p device's left
diffusion column, the p gate's pad (VGND) drops in li1 straight to the VGND
rail. Each pad holds two licons side by side (doubled, like every contact:
the gap between the n and p diffusions holds one cut in height, so the second
goes beside the first). The p columns join the VPWR met1 rail through an li1
bar along the rail with one mcon per site centre.

Width: 12 sites (5.52 um). Gate length is the width minus a fixed overhead
(edges, contact columns, pad offsets), so wider cells store more per um^2;
12 sites is the widest of the 8-12 asked for, and keeps well under the
13 um that fits between the block's hd tap columns.

No body ties of its own: a decap is placed to fill the space between logic
cells, and the rows already get ties at the latch-up pitch (riglet_tapdh or
hd tapvpwrvgnd_1, every diffusion within 15 um of a tie, checked by Magic's
drc(full) in the tap context and array). A tie in every decap would take gate
area in every instance for a tie that is needed only every 15 um. That is also
why the tap and the decap are two cells: the placer puts taps where latch-up
wants them and fills the rest with decap, at full capacitance per um^2.

Every coordinate comes from the rule table (``Rules``); the device sizes come
from the device table and must fit under both rule modes (the layout raises
if they do not). In relaxed mode the n diffusion (0.60 um, held below hd's n
implant edge) holds one licon per column: the generator records it.
"""
from riglet.cells import template as T
from riglet.cells.stick import x0_of
from riglet.netlist.table import CELLS
from riglet.pcell.geom import Layout
from riglet.pcell.mos import mos_chain, poly_contact
from riglet.tech.rules import Rules, snap_up
from riglet.cells.desc import Desc

NAME = "riglet_decapdh"
DESC = Desc(name=NAME, kind="physical", site="riglet_unitdh", kit_ref="sky130_fd_sc_hd__decap_4",
            summary="double-height decoupling capacitor between VPWR and VGND")
LEF_CLASS = "CORE SPACER"          # as the kit's decap_4
PORTS = CELLS[NAME]["ports"]
IO = {}                      # no signal pins: no logic (riglet.cells.has_logic)
SITES = 12
WIDTH = SITES * T.SITE_W


def _sizes():
    """(wn, wp, ln, lp) in nm from the device table."""
    devs = {d["name"]: d for d in CELLS[NAME]["devices"]}
    n, p = devs["MN0"], devs["MP0"]
    assert devs["MN1"]["w"] == n["w"] and devs["MN1"]["l"] == n["l"]
    return (round(n["w"] * 1000), round(p["w"] * 1000),
            round(n["l"] * 1000), round(p["l"] * 1000))


def _pad(r: Rules, xc, yc):
    """A gate pad of two licons side by side centred at (xc, yc): two poly
    contacts whose poly and npc merge, li1 bridged. Returns (layout, poly rect)."""
    half = (r.licon_size + r.licon_space) // 2
    lay = Layout("pad")
    rects = []
    for x in (xc - half, xc + half):
        pc, rect = poly_contact(r, x, yc)
        lay.place(pc)
        rects.append(rect)
    li = lay.bbox("li1")
    lay.add("li1", *li)
    poly = (rects[0][0], rects[0][1], rects[1][2], rects[1][3])
    lay.add("poly", *poly)
    return lay, poly


def build(r: Rules):
    wn, wp, ln, lp = _sizes()
    g = T.row_geom(r, wn)
    lay = T.frame(r, NAME, WIDTH, g)
    h = r.licon_size // 2
    lw = r.li_width // 2
    gs = h + r.licon_space_gate                  # diffusion column centre -> gate edge
    # diffusion keeps the template's edge distance too (RowGeom.edge_x, where a
    # rule mode steps the n implant down at the edges)
    x0 = max(x0_of(r), snap_up(getattr(g, "edge_x", 0) + h + r.diff_enc_licon_end))
    # ---- vertical plan (bottom row)
    nb, nt = g.ndiff
    if nb - r.poly_endcap < snap_up(r.poly_space // 2) or nb < snap_up(r.diff_space // 2):
        raise ValueError(f"wn={wn} nm: n gate end cap too close to the outer rail edge")
    if wp % 10:
        raise ValueError("wp must be a multiple of 10 nm (the p diffusion is centred on the rail)")
    pb = T.ROW_H - wp // 2                        # p diffusion bottom (centred on the VPWR rail)
    if pb < g.pdiff[0]:
        raise ValueError(f"wp={wp} nm: p diffusion comes below the row's lowest p diffusion "
                         f"{g.pdiff[0]} nm")
    pad_y = g.pad_y
    _, pad_poly = _pad(r, 0, pad_y)
    ph = pad_poly[2]                              # pad half width (poly)
    pad_li = _pad(r, 0, pad_y)[0].bbox("li1")
    lh = pad_li[2]                                # pad half width (li1)
    npc = h + r.npc_enc_polycon
    for what, gap, rule in (("pad npc to n gate", pad_y - npc - nt, r.npc_space_gate),
                            ("pad npc to p gate", pb - (pad_y + npc), r.npc_space_gate),
                            ("pad poly to p diffusion", pb - pad_poly[3], r.poly_space_diff)):
        if gap < rule:
            raise ValueError(f"{what}: {gap} nm < {rule} nm")
    # ---- the two devices (li1 extents of their columns known before placing pads)
    cp_n = snap_up(gs + -(-ln // 2))
    cp_p = snap_up(gs + -(-lp // 2))
    nch = mos_chain(r, "n", wn, ln, ["VPWR"], ["VGND", "VGND"], name=f"{NAME}_n", col_pitch=cp_n)
    pch = mos_chain(r, "p", wp, lp, ["VGND"], ["VPWR", "VPWR"], name=f"{NAME}_p", col_pitch=cp_p)
    ncol_li_top = nb + nch.diff_cols[0][2][1]
    pcol_li_bot = pb + pch.diff_cols[0][2][0]

    def li_clear(gap):
        """Centre distance a column needs from a pad whose li1 is ``gap`` away in y."""
        return lw + r.li_space + lh if gap < r.li_space else 0

    d_lic = gs + ph                                 # licon.11: pad poly to a diffusion licon
    d_poly = ph + r.poly_space - gs                 # pad poly to the other device's gate
    xa = x0                                         # n left column (VGND)
    xe = WIDTH - x0                                 # p right column (VPWR)
    xb = xa + 2 * cp_n                              # n right column (VGND)
    xc = xe - 2 * cp_p                              # p left column (VPWR)
    # n pad: right of the n left column, left of the p gate
    lo = xa + max(d_lic, li_clear(pad_li[1] - ncol_li_top))
    hi = xc - d_poly
    if lo > hi:
        raise ValueError(f"{WIDTH} nm: no room for the n gate pad (l={ln}, {lp} nm)")
    x_np = lo + ((hi - lo) // 2) // 5 * 5
    # p pad: right of the n gate, left of the p right column
    lo = xb + d_poly
    hi = xe - max(d_lic, li_clear(pcol_li_bot - pad_li[3]))
    if lo > hi:
        raise ValueError(f"{WIDTH} nm: no room for the p gate pad (l={ln}, {lp} nm)")
    x_pp = lo + ((hi - lo) // 2) // 5 * 5
    # pads lie over their own gate
    if not (xa + gs <= x_np - ph and x_np + ph <= xb - gs):
        raise ValueError("n gate pad not over the n gate")
    if not (xc + gs <= x_pp - ph and x_pp + ph <= xe - gs):
        raise ValueError("p gate pad not over the p gate")

    # ---- bottom row half (mirrored for the top row)
    half = Layout("row")
    half.place(nch.layout, dx=xa, dy=nb)
    for x, _net, (a, _b), _n in nch.diff_cols:       # n columns down to the VGND li1 rail
        half.add("li1", xa + x - lw, 0, xa + x + lw, nb + a)
    n_gate_top = nt + r.poly_endcap
    p_gate_bot = pb - r.poly_endcap
    # n gate pad (VPWR), its poly tab, and li1 over to the p left column
    pad, poly = _pad(r, x_np, pad_y)
    half.place(pad)
    half.add("poly", poly[0], min(n_gate_top, poly[1]), poly[2], max(n_gate_top, poly[1]))
    li = pad.bbox("li1")
    half.add("li1", li[0], li[1], xc + lw, li[3])
    half.add("li1", xc - lw, li[1], xc + lw, pcol_li_bot)
    # p gate pad (VGND), its poly tab up to the p gate, li1 down to the VGND rail
    pad, poly = _pad(r, x_pp, pad_y)
    half.place(pad)
    half.add("poly", poly[0], min(poly[3], p_gate_bot), poly[2], max(poly[3], p_gate_bot))
    li = pad.bbox("li1")
    # one li1 piece with the n right column (also VGND): no li1 space between them
    half.add("li1", xb - lw, 0, li[2], li[3])
    lay.place(half)
    lay.place(half, dy=T.CELL_H, mirror_y=True)

    # ---- p device across both rows, and its li1 bar with mcons on the VPWR rail
    lay.place(pch.layout, dx=xc, dy=pb)
    bar = (xc - lw, T.ROW_H - lw, xe + lw, T.ROW_H + lw)
    lay.add("li1", *bar)
    m = r.mcon_size // 2
    n_mcon = 0
    for k in range(WIDTH // T.SITE_W):
        x = k * T.SITE_W + T.SITE_W // 2
        if bar[0] <= x - m and x + m <= bar[2]:
            lay.add("mcon", x - m, T.ROW_H - m, x + m, T.ROW_H + m)
            n_mcon += 1
    if n_mcon < 2:
        raise ValueError("fewer than two mcons on the VPWR rail")
    lay.notes.extend(dict.fromkeys(nch.notes + pch.notes))     # e.g. a single licon1/diff
    lay.notes.append(f"{NAME}: n gates {ln} x {wn} nm (two), p gate {lp} x {wp} nm; "
                     f"pads at x={x_np} / {x_pp} nm; {n_mcon} mcons on the VPWR rail")
    return lay
