"""The double-height template (S3).

Two rows of 2.72 um (5.44 um tall) on riglet's own 0.46 um site. VGND met1
rails (0.48 um) on both outer edges, VPWR on the shared middle rail; the
bottom row is drawn upright and the top row is its mirror about y = 2.72 um,
so one n-well band covers both rows' p devices. The n-well edge sits at
1.305 um from the outer rails, as in sky130_fd_sc_hd rows, so the bands
meet those of hd cells abutting the rows.

Row interface (S8: riglet cells abut sky130_fd_sc_hd cells). Like the site,
these lines are the contract of the row that every cell beside or above ours
keeps, not geometry of any one cell: at a left or right cell edge, n implant
of the p-well band ends at or below HD_NSDM_TOP and p implant of the n-well
band starts at or above HD_PSDM_BOT; a neighbour's li1 rails run up to the
shared edge (VGND y = -0.085..0.085, VPWR 2.635..2.805). From these lines and
the kit's rule table follow the rest (kit values: the neighbours are kit cells):

* implant past the outer VGND edges: SDM_EDGE = half the implant minimum
  width (nsd.1), so two rows sharing a VGND rail form one band of at least the
  minimum width, and a row at the edge of an array ends where hd rows end;
* a tie's implant islands at a left/right edge: p implant under the VGND
  band up to TIE_PSDM_TOP (one implant space, nsd.2, below HD_PSDM_BOT), n
  implant in the n-well band from TIE_NSDM_BOT (one space above HD_NSDM_TOP);
  n implant from -SDM_EDGE to +SDM_EDGE at the VGND edge keeps the row's n band;
* n-well past the left/right edges by NWELL enclosure of p diffusion (difftap.8)
  less the half diffusion space that the generator keeps from the edge, so a
  cell may end a row with nothing beside it;
* where a rule mode needs the n implant above HD_NSDM_TOP (relaxed), it steps
  down to HD_NSDM_TOP over ``nsdm_notch`` nm at each left/right edge: far
  enough that the step keeps one implant space from a neighbour's n-tie
  implant at TIE_NSDM_BOT, and at least half an implant space, so that the
  steps of two such cells side by side leave a full space; diffusion keeps
  ``edge_x`` nm from the edge.

``RowGeom`` gives the y positions (nm, bottom row) that the stick-diagram
builder and the router use; they are derived from the rule table.

Single height (``frame(..., rows=1)``, SPEC S3: cells without redundant
storage, on the kit's own site ``unithd``, 0.46 x 2.72 um): one row, the
double-height cell's bottom row (the same ``RowGeom``), 2.72 um tall, VGND at
the bottom and VPWR at the top. At the top edge VPWR is drawn the way the
bottom VGND rail is, since an hd row mirrored above shares it: a met1 rail
0.48 um wide on the edge and an li1 rail (the row interface's VPWR li1,
y = 2.635..2.805 um) with one mcon per site at the site centre. The n-well
band, its p implant and hvtp run from the row interface lines up to the top
edge, and, like the n implant at the VGND edges:

* p implant SDM_EDGE (half nsd.1) past the VPWR edge, so that the p implant
  bands of two rows sharing the rail form one band of at least the minimum
  width, and a row at the top of an array ends its implant where hd rows do;
* n-well the same SDM_EDGE past the VPWR edge (HD_TOP_PAST), so that at the
  top of an array its edge lies on one line with the hd cells' beside it
  (0.19 um past the edge on the kit's inv_1 and maj3_1, measured on the kit's
  GDS by tests/test_single_height.py);
* hvtp up to the edge: it encloses the p diffusion by hvtp.4 well below it,
  and the hvtp of a row mirrored above starts at the same edge (as the kit's
  cells draw theirs).
"""
import math
from dataclasses import dataclass

from riglet.pcell.geom import Layout
from riglet.tech.rules import Rules, snap_down, snap_up

SITE = "riglet_unitdh"
SITE_HD = "unithd"       # the kit's single-height site (single-height cells)
SITE_W = 460
ROW_H = 2720
CELL_H = 2 * ROW_H
RAIL_HALF = 240          # met1 rails 0.48 um wide
NWELL_Y = 1305           # n-well edge from each outer rail, as in hd rows
# Outline shared with sky130_fd_sc_hd rows (the row interface above): the outer
# VGND rails carry an li1 rail with one mcon per site at the site centre (hd
# cells sharing the rail put theirs at the same places).
HD_NSDM_TOP = 1015
HD_PSDM_BOT = 1355
LI_RAIL_HALF = 85
_KIT = Rules("kit")
SDM_EDGE = _KIT.sdm_width // 2                     # 190
TIE_PSDM_TOP = HD_PSDM_BOT - _KIT.sdm_space        # 975
TIE_NSDM_BOT = HD_NSDM_TOP + _KIT.sdm_space        # 1395
HD_TOP_PAST = SDM_EDGE                             # single height: n-well, p implant past VPWR


def rows_of_site(site):
    """Rows of a cell on ``site``: 2 on riglet's double-height site, 1 on the kit's."""
    if site == SITE:
        return 2
    if site == SITE_HD:
        return 1
    raise ValueError(f"unknown site {site!r} (sites: {SITE}, {SITE_HD})")


def height(rows):
    """Cell height (nm) of a cell of ``rows`` rows (1 or 2)."""
    if rows not in (1, 2):
        raise ValueError(f"rows={rows}: riglet cells are single (1) or double (2) height")
    return rows * ROW_H


def nwell_overhang(r: Rules):
    """n-well past the left/right edges: p diffusion sits at least half a diffusion
    space from the edge, and the n-well must enclose it by difftap.8."""
    return max(0, snap_up(r.nwell_enc_pdiff - r.diff_space // 2))


@dataclass(frozen=True)
class RowGeom:
    ndiff: tuple     # (y0, y1) of the widest n diffusion (grown up from y0)
    pdiff: tuple     # (y0, y1) of the widest p diffusion (grown down from y1)
    nsdm_top: int    # n implant from the outer rail up to here
    psdm_bot: int    # p implant from here to its mirror
    pad_y: int       # centre of the lowest poly-contact level in the row gap
    tracks: tuple    # met1 track centres in the row
    track_w: int     # met1 track width (encloses an mcon)
    nsdm_notch: int = 0   # n implant steps down to HD_NSDM_TOP this far from each edge
    edge_x: int = 0       # diffusion keeps this far from the left/right edges
    pads: tuple = ()      # poly-contact levels in the row gap, bottom up (pad_y first)
    anchor: str = "well"  # where the diffusions grow from (row_geom)

    def band(self, kind, w):
        """(y0, y1) in the bottom row of a diffusion of width w: at the rail side
        (anchor 'rails') or at the row's shared edge next to the gap ('well')."""
        if kind == "n":
            return (self.ndiff[0], self.ndiff[0] + w) if self.anchor == "rails" else \
                (self.ndiff[1] - w, self.ndiff[1])
        return (self.pdiff[1] - w, self.pdiff[1]) if self.anchor == "rails" else \
            (self.pdiff[0], self.pdiff[0] + w)

    @property
    def gap(self):
        """The n-p gap of the row: widest n diffusion top to widest p diffusion bottom."""
        return self.pdiff[0] - self.ndiff[1]


def diff_anchors(r: Rules):
    """(n diffusion bottom, p diffusion top) of a row: the diffusions grow from the
    rails, as the kit's rows do. The n gates' end caps keep half of poly.2 from
    the VGND edge, where the row mirrored below (riglet's or hd's) has its own;
    the p gates' the same from the VPWR edge (the top row of a double-height
    cell, or an hd row mirrored above)."""
    n_bot = snap_up(r.poly_endcap + -(-r.poly_space // 2))
    return n_bot, ROW_H - n_bot


def level_step(r: Rules):
    """Least distance between two poly-contact levels: pads of neighbouring gate
    columns on different levels (their x distance is below poly.2) keep poly.2
    in y; a pad is the cut with licon.8a along the gate."""
    return r.licon_size + 2 * r.poly_enc_licon_end + r.poly_space


def pad_levels(r: Rules, ndiff_top, pdiff_bot):
    """The poly-contact levels that fit in a row gap: the lowest keeps licon.14
    from the n diffusion, the highest licon.9 + psdm.5a from the p diffusion;
    two where they are at least ``level_step`` apart (staggered neighbours, or
    an n and a p gate of different nets in one column, each contacted at its
    own level), else one, the lowest."""
    lo = snap_up(ndiff_top + r.polycon_space_diff + r.licon_size // 2)
    hi = snap_down(pdiff_bot - r.polycon_space_pdiff - r.licon_size // 2)
    if hi < lo:
        raise ValueError(f"the row gap {pdiff_bot - ndiff_top} nm holds no poly contact")
    if hi - lo >= level_step(r):
        return (lo, hi)
    return (lo,)


ANCHORS = ("well", "rails")


def row_geom(r: Rules, wn=650, wp=650, anchor="well"):
    """The row of a cell whose widest devices are ``wn`` (n) and ``wp`` (p) nm.

    ``anchor="well"`` (the shipped cells' rows): the n diffusion's top at the
    highest y that hd's n implant and the n-well space allow, one poly-contact
    level above it, the p diffusion's bottom just above that level (or at the
    n-well's enclosure); every diffusion of a polarity shares that edge.
    ``anchor="rails"`` (the kit's way, issue 17): diffusions grow from the
    rails (diff_anchors), each island at its own width, and the gap between
    the widest holds one or two poly-contact levels (pad_levels)."""
    if anchor not in ANCHORS:
        raise ValueError(f"anchor {anchor!r}: one of {', '.join(ANCHORS)}")
    if anchor == "rails":
        n_bot, p_top = diff_anchors(r)
        ndiff_top = n_bot + wn
        if ndiff_top > NWELL_Y - r.nwell_space_ndiff:
            raise ValueError(f"wn={wn} nm does not fit below the n-well (difftap.9: n diffusion "
                             f"from {n_bot} nm up to {NWELL_Y - r.nwell_space_ndiff} nm)")
        pdiff_bot = p_top - wp
        if pdiff_bot < NWELL_Y + r.nwell_enc_pdiff:
            raise ValueError(f"wp={wp} nm does not fit in the n-well (difftap.8: p diffusion "
                             f"from {NWELL_Y + r.nwell_enc_pdiff} nm up to {p_top} nm)")
        pads = pad_levels(r, ndiff_top, pdiff_bot)
        pad_y, pdiff_top = pads[0], p_top
    else:
        # n diffusion: inside hd's n implant if the rules allow, and low enough for
        # the n-well space; its gate end caps keep poly space to the mirrored row below
        ndiff_top = min(NWELL_Y - r.nwell_space_ndiff, HD_NSDM_TOP - r.sdm_enc_diff)
        ndiff_top = max(ndiff_top, wn + r.poly_endcap + snap_up(r.poly_space // 2))
        ndiff_top -= ndiff_top % 5
        if ndiff_top > NWELL_Y - r.nwell_space_ndiff:
            raise ValueError(f"wn={wn} nm does not fit below the n-well")
        pad_lo = ndiff_top + r.polycon_space_diff
        pad_y = pad_lo + r.licon_size // 2
        pad_y = snap_up(pad_y)
        pdiff_bot = max(pad_y + r.licon_size // 2 + r.polycon_space_pdiff,
                        NWELL_Y + r.nwell_enc_pdiff)
        pdiff_bot = snap_up(pdiff_bot)
        pdiff_top = pdiff_bot + wp
        # poly end caps of the two rows' p gates must keep poly space across y = 2.72
        if 2 * (ROW_H - pdiff_top - r.poly_endcap) < r.poly_space:
            raise ValueError(f"wp={wp} nm: p gates of the two rows come too close")
        pads = (pad_y,)
    track_w = r.mcon_size + 2 * r.m1_enc_mcon
    step = track_w + r.m1_space
    y = RAIL_HALF + r.m1_space + track_w // 2
    top = ROW_H - RAIL_HALF - r.m1_space - track_w // 2
    tracks = []
    while y <= top:
        tracks.append(y)
        y += step
    nsdm_top = max(HD_NSDM_TOP, ndiff_top + r.sdm_enc_diff)
    psdm_bot = min(HD_PSDM_BOT, pdiff_bot - r.sdm_enc_diff)
    notch = 0
    if nsdm_top > HD_NSDM_TOP:
        # a neighbour's n-tie implant may start at TIE_NSDM_BOT right at the edge
        dy = TIE_NSDM_BOT - nsdm_top
        if dy < _KIT.sdm_space:
            # the step keeps one implant space from that implant, and the steps of
            # two such cells abutting leave a gap of at least one implant space
            sp = _KIT.sdm_space
            notch = snap_up(max(math.ceil(math.sqrt(sp ** 2 - dy ** 2)), -(-sp // 2)))
    if psdm_bot < HD_PSDM_BOT:
        raise ValueError(f"p implant below the row interface at {psdm_bot} nm")
    edge_x = notch + r.sdm_enc_diff if notch else 0
    return RowGeom((ndiff_top - wn, ndiff_top), (pdiff_bot, pdiff_top), nsdm_top, psdm_bot,
                   pad_y, tuple(tracks), track_w, notch, edge_x, pads, anchor)


def mirror(y):
    """Bottom-row y -> top-row y."""
    return CELL_H - y


def frame(r: Rules, name, width, g: RowGeom, implants=True, rows=2):
    """Rails, n-well, hvtp and implant bands of a double-height cell of ``width`` nm
    (rows=1: of a single-height cell, ``frame1``)."""
    if width % SITE_W:
        raise ValueError(f"width {width} nm is not a multiple of the site")
    if height(rows) == ROW_H:
        return frame1(r, name, width, g, implants)
    lay = Layout(name, size=(width, CELL_H))
    for yc in (0, ROW_H, CELL_H):
        lay.add("met1", 0, yc - RAIL_HALF, width, yc + RAIL_HALF)
    h = r.mcon_size // 2
    for yc in (0, CELL_H):
        lay.add("li1", 0, yc - LI_RAIL_HALF, width, yc + LI_RAIL_HALF)
        for k in range(width // SITE_W):
            xc = k * SITE_W + SITE_W // 2
            lay.add("mcon", xc - h, yc - h, xc + h, yc + h)
    ov = nwell_overhang(r)
    lay.add("nwell", -ov, NWELL_Y, width + ov, CELL_H - NWELL_Y)
    lay.add_label("VGND", "met1", (0, -RAIL_HALF, width, RAIL_HALF), "inout", "ground")
    lay.add_label("VGND", "met1", (0, CELL_H - RAIL_HALF, width, CELL_H + RAIL_HALF),
                  "inout", "ground")
    lay.add_label("VPWR", "met1", (0, ROW_H - RAIL_HALF, width, ROW_H + RAIL_HALF),
                  "inout", "power")
    lay.add_label("VPB", "nwell", (0, NWELL_Y, width, CELL_H - NWELL_Y), "inout", "power")
    lay.add_label("VNB", "pwell_label", (0, 0, width, 340), "inout", "ground")
    if implants:
        lay.add("hvtp", 0, NWELL_Y, width, CELL_H - NWELL_Y)
        n = g.nsdm_notch
        for lo, hi in ((-SDM_EDGE, g.nsdm_top), (mirror(g.nsdm_top), CELL_H + SDM_EDGE)):
            if n:
                if width < 2 * n + _KIT.sdm_width:
                    raise ValueError(f"{name}: too narrow for the n implant step")
                elo, ehi = (lo, HD_NSDM_TOP) if lo < 0 else (mirror(HD_NSDM_TOP), hi)
                lay.add("nsdm", 0, elo, width, ehi)
                lay.add("nsdm", n, lo, width - n, hi)
            else:
                lay.add("nsdm", 0, lo, width, hi)
        lay.add("psdm", 0, g.psdm_bot, width, mirror(g.psdm_bot))
    return lay


def _nsdm_band(lay, name, width, g, lo, hi, edge_y):
    """n implant from lo to hi; with the template's step (g.nsdm_notch), the part
    near the left/right edges stops at the row interface line (edge_y side kept)."""
    n = g.nsdm_notch
    if n:
        if width < 2 * n + _KIT.sdm_width:
            raise ValueError(f"{name}: too narrow for the n implant step")
        lay.add("nsdm", 0, edge_y[0], width, edge_y[1])
        lay.add("nsdm", n, lo, width - n, hi)
    else:
        lay.add("nsdm", 0, lo, width, hi)


def frame1(r: Rules, name, width, g: RowGeom, implants=True):
    """Rails, n-well, hvtp and implant bands of a single-height cell of ``width`` nm:
    the double-height frame's bottom row, with VPWR at the top edge drawn as the
    VGND edge is (met1 and li1 rails, one mcon per site centre) and the n-well
    band's layers reaching past it as the module docstring says."""
    if width % SITE_W:
        raise ValueError(f"width {width} nm is not a multiple of the site")
    lay = Layout(name, size=(width, ROW_H))
    h = r.mcon_size // 2
    for yc in (0, ROW_H):
        lay.add("met1", 0, yc - RAIL_HALF, width, yc + RAIL_HALF)
        lay.add("li1", 0, yc - LI_RAIL_HALF, width, yc + LI_RAIL_HALF)
        for k in range(width // SITE_W):
            xc = k * SITE_W + SITE_W // 2
            lay.add("mcon", xc - h, yc - h, xc + h, yc + h)
    ov = nwell_overhang(r)
    lay.add("nwell", -ov, NWELL_Y, width + ov, ROW_H + HD_TOP_PAST)
    lay.add_label("VGND", "met1", (0, -RAIL_HALF, width, RAIL_HALF), "inout", "ground")
    lay.add_label("VPWR", "met1", (0, ROW_H - RAIL_HALF, width, ROW_H + RAIL_HALF),
                  "inout", "power")
    lay.add_label("VPB", "nwell", (0, NWELL_Y, width, ROW_H), "inout", "power")
    lay.add_label("VNB", "pwell_label", (0, 0, width, 340), "inout", "ground")
    if implants:
        lay.add("hvtp", 0, NWELL_Y, width, ROW_H)
        _nsdm_band(lay, name, width, g, -SDM_EDGE, g.nsdm_top, (-SDM_EDGE, HD_NSDM_TOP))
        lay.add("psdm", 0, g.psdm_bot, width, ROW_H + HD_TOP_PAST)
    return lay
