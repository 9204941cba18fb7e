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


@dataclass(frozen=True)
class RowGeom:
    ndiff: tuple     # (y0, y1) of n diffusion
    pdiff: tuple     # (y0, y1) of p diffusion
    pad_y: int       # centre of the poly-contact cut in the gap
    tracks: tuple    # met1 track centres in the row
    track_w: int     # met1 track width (encloses an mcon)


def row_geom(r: Rules, wn=650, wp=650):
    ndiff_top = NWELL_Y - r.nwell_space_ndiff
    ndiff_top -= ndiff_top % 5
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
    return RowGeom((ndiff_top - wn, ndiff_top), (pdiff_bot, pdiff_top), pad_y,
                   tuple(tracks), track_w)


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
        e = r.sdm_enc_diff
        n_top = g.ndiff[1] + e
        lay.add("nsdm", 0, 0, width, n_top)
        lay.add("nsdm", 0, mirror(n_top), width, CELL_H)
        p_bot = g.pdiff[0] - e
        lay.add("psdm", 0, p_bot, width, mirror(p_bot))
    return lay
