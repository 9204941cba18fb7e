"""The double-height template (S3).

Two rows of 2.72 um (5.44 um tall) on riglet's own 0.46 um site. VGND met1
rails (0.48 um) on both outer edges, VPWR on the shared middle rail; the
bottom row is drawn upright and the top row is its mirror about y = 2.72 um,
so one n-well band covers both rows' p devices. The n-well edge sits at
1.305 um from the outer rails, as in sky130_fd_sc_hd rows, so the bands
meet those of hd cells abutting the rows.

``RowGeom`` gives the y positions (nm, bottom row) that the stick-diagram
builder and the router use; they are derived from the rule table.
"""
from dataclasses import dataclass

from riglet.pcell.geom import Layout
from riglet.tech.rules import Rules, snap_up

SITE = "riglet_unitdh"
SITE_W = 460
ROW_H = 2720
CELL_H = 2 * ROW_H
RAIL_HALF = 240          # met1 rails 0.48 um wide
NWELL_Y = 1305           # n-well edge from each outer rail, as in hd rows
# Outline shared with sky130_fd_sc_hd rows, so that hd cells abut our outer
# rails cleanly: the n implant ends and the p implant starts where hd's do,
# and the outer VGND rails carry an li1 rail with one mcon per site at the
# site centre (hd cells sharing the rail put theirs at the same places).
HD_NSDM_TOP = 1015
HD_PSDM_BOT = 1355
LI_RAIL_HALF = 85


@dataclass(frozen=True)
class RowGeom:
    ndiff: tuple     # (y0, y1) of n diffusion
    pdiff: tuple     # (y0, y1) of p diffusion
    nsdm_top: int    # n implant from the outer rail up to here
    psdm_bot: int    # p implant from here to its mirror
    pad_y: int       # centre of the poly-contact cut in the gap
    tracks: tuple    # met1 track centres in the row
    track_w: int     # met1 track width (encloses an mcon)


def row_geom(r: Rules, wn=650, wp=650):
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
    return RowGeom((ndiff_top - wn, ndiff_top), (pdiff_bot, pdiff_top), nsdm_top, psdm_bot,
                   pad_y, tuple(tracks), track_w)


def mirror(y):
    """Bottom-row y -> top-row y."""
    return CELL_H - y


def frame(r: Rules, name, width, g: RowGeom, implants=True):
    """Rails, n-well, hvtp and implant bands of a double-height cell of ``width`` nm."""
    if width % SITE_W:
        raise ValueError(f"width {width} nm is not a multiple of the site")
    lay = Layout(name, size=(width, CELL_H))
    for yc in (0, ROW_H, CELL_H):
        lay.add("met1", 0, yc - RAIL_HALF, width, yc + RAIL_HALF)
    h = r.mcon_size // 2
    for yc in (0, CELL_H):
        lay.add("li1", 0, yc - LI_RAIL_HALF, width, yc + LI_RAIL_HALF)
        for k in range(width // SITE_W):
            xc = k * SITE_W + SITE_W // 2
            lay.add("mcon", xc - h, yc - h, xc + h, yc + h)
    lay.add("nwell", 0, NWELL_Y, width, CELL_H - NWELL_Y)
    lay.add_label("VGND", "met1", (0, -RAIL_HALF, width, RAIL_HALF), "inout", "ground")
    lay.add_label("VGND", "met1", (0, CELL_H - RAIL_HALF, width, CELL_H + RAIL_HALF),
                  "inout", "ground")
    lay.add_label("VPWR", "met1", (0, ROW_H - RAIL_HALF, width, ROW_H + RAIL_HALF),
                  "inout", "power")
    lay.add_label("VPB", "nwell", (0, NWELL_Y, width, CELL_H - NWELL_Y), "inout", "power")
    lay.add_label("VNB", "pwell_label", (0, 0, width, 340), "inout", "ground")
    if implants:
        lay.add("hvtp", 0, NWELL_Y, width, CELL_H - NWELL_Y)
        lay.add("nsdm", 0, 0, width, g.nsdm_top)
        lay.add("nsdm", 0, mirror(g.nsdm_top), width, CELL_H)
        lay.add("psdm", 0, g.psdm_bot, width, mirror(g.psdm_bot))
    return lay
