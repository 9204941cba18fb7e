"""Pin access (S10): legal met1-via access points of every signal pin, on the GDS.

What met1 routing on the hd tracks can use. All figures are integer nm, the
cell placed at x = 0, y = 0 (as at the start of a row at the core origin).

- Tracks: met1's preferred direction in sky130hd is horizontal, so the
  routes that reach a pin run along the met1 *horizontal* tracks,
  y = y_offset + k * y_pitch, from the ``make_tracks met1 -x_offset ..
  -x_pitch .. -y_offset .. -y_pitch ..`` line of
  ``$FLOW_HOME/platforms/sky130hd/make_tracks.tcl`` (FLOW_HOME defaults to
  /opt/orfs/flow), kept where y lies inside the cell's outline (prBoundary
  235/4, else 236/0, else areaid.sc 81/4). Along a track the via may sit at
  any x on the 5 nm manufacturing grid (the vertical met1 tracks are not
  required).
- A signal pin is a text label on li1 (67/5) of a net other than VPWR, VGND,
  VPB, VNB. Its shape is the piece of the merged li1 (67/20; boxes that touch
  join) that contains the label point (the whole connected li1 piece, not
  only a 67/16 pin box).
  Labels of one name on several pieces give all those pieces; several labels
  on one piece count it once.
- A legal position is an mcon (ct.1, ``mcon_size`` square) centred at (x, y),
  y on a horizontal track, x on the grid, that
  * lies inside the pin's li1 piece (ct.4 ``li_enc_mcon``, 0 in the kit),
  * keeps ct.2 (``mcon_space``) from every mcon (67/44) of the cell,
  * and has a met1 landing -- the mcon enlarged by ``m1_enc_mcon`` on two
    opposite sides and ``m1_enc_mcon_end`` on the other two, in either
    orientation -- that lies within the outline in x and keeps m1.2
    (``m1_space``) from every met1 (68/20) shape of the cell and from the
    met1 rails. Every existing met1 shape counts as another net's (the
    simplest safe choice). The rails are added as drawn by hd and riglet rows
    (0.48 um wide, centred on every multiple of 2.72 um in y, across the
    outline), since a GDS need not draw them on 68/20; where a cell draws
    them they count twice, harmlessly.
  Spaces are Euclidean (corner to corner as well as edge to edge); a space
  equal to the rule is legal.
- Counting: on one track the legal x form intervals of grid points. Points
  closer than one met1 pitch (the track ``x_pitch``, 340) share a landing and
  count once, so an interval counts 1 + floor(length / x_pitch), and the pin's
  figure is the sum over tracks. (Exactly: on each track, the leftmost legal
  x, then the next legal x at least one pitch further, and so on; this is
  1 + floor(length / x_pitch) per interval when a track's intervals lie at
  least a pitch apart, and counts two intervals closer than that as one.)
  ``access_points`` gives these counted positions, one (x, y) per point.

Reference, the kit's ``sky130_fd_sc_hd__dlxtp_1`` (tests/test_access.py):
D 1, GATE 2, Q 6. D's li1 is the box x 1460..1790, y 955..1325: mcon centres
in x 1545..1705 (160 nm, less than a pitch) and y 1040..1240, which holds one
track (1190) -- 1 point, (1545, 1190). GATE's li1 (x 90..330, y 985..1625, two
labels on it) leaves x 175..245 on tracks 1190 and 1530 -- 2 points. Q's li1
(x 5150..5435 at y 415..745 and 1670..2455, 5265..5435 between) gives one
point on each track 510..2210 -- 6. The "D 5, GATE 6" of the issue cannot come
from this definition: D's centre window crosses one horizontal track over
less than a pitch, so a count of 5 must take points closer than a pitch or
off the horizontal tracks (as OpenROAD's pin access may: it also tries
half-track, shape-centre and enclosure-boundary coordinates). By this
definition the kit cell itself is short of ``minimum=3`` on D and GATE.
"""
import os
import time
from dataclasses import dataclass
from math import hypot, isqrt
from pathlib import Path

import gdstk

from riglet import tech
from riglet.signoff.checks import Step
from riglet.signoff.context import outline
from riglet.tech.rules import GRID, Rules, nm, snap_down, snap_up

POWER = {"VPWR", "VGND", "VPB", "VNB"}
ROW_H, RAIL_HALF = 2720, 240     # hd row height and met1 rail half width (nm)


@dataclass(frozen=True)
class Tracks:
    x_offset: int
    x_pitch: int
    y_offset: int
    y_pitch: int


def hd_tracks(layer="met1"):
    """Tracks of ``layer`` from $FLOW_HOME/platforms/sky130hd/make_tracks.tcl (nm)."""
    path = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hd/make_tracks.tcl"
    if not path.is_file():
        raise FileNotFoundError(f"hd routing tracks: {path} is missing (set FLOW_HOME)")
    for line in path.read_text().splitlines():
        f = line.split()
        if f[:2] == ["make_tracks", layer]:
            o = dict(zip(f[2::2], f[3::2]))
            return Tracks(*(nm(float(o[k])) for k in ("-x_offset", "-x_pitch", "-y_offset", "-y_pitch")))
    raise ValueError(f"hd routing tracks: no 'make_tracks {layer}' line in {path}")


# -- geometry helpers (integer nm) --------------------------------------------

def _pt_box(px, py, b):
    return hypot(max(b[0] - px, 0, px - b[2]), max(b[1] - py, 0, py - b[3]))


def _pt_seg(px, py, a, c):
    dx, dy = c[0] - a[0], c[1] - a[1]
    t = 0.0 if not (dx or dy) else max(0.0, min(1.0, ((px - a[0]) * dx + (py - a[1]) * dy) / (dx * dx + dy * dy)))
    return hypot(px - a[0] - t * dx, py - a[1] - t * dy)


def gap(box, pts):
    """Euclidean space between box (x0, y0, x1, y1) and a polygon (its points); 0 if they touch."""
    if gdstk.boolean(gdstk.rectangle(box[:2], box[2:]), gdstk.Polygon(pts), "and"):
        return 0.0
    corners = [(box[0], box[1]), (box[2], box[1]), (box[2], box[3]), (box[0], box[3])]
    edges = list(zip(pts, list(pts[1:]) + [pts[0]]))
    return min(min(_pt_box(a[0], a[1], box) for a in pts),
               min(_pt_seg(x, y, a, c) for x, y in corners for a, c in edges))


def _merge(iv):
    """Closed x intervals on the grid, sorted, merged where they overlap or are grid neighbours."""
    out = []
    for lo, hi in sorted(i for i in iv if i[0] <= i[1]):
        if out and lo <= out[-1][1] + GRID:
            out[-1][1] = max(out[-1][1], hi)
        else:
            out.append([lo, hi])
    return [tuple(i) for i in out]


def _cut(iv, lo, hi):
    """Intervals ``iv`` minus the closed interval [lo, hi]."""
    out = []
    for a, b in iv:
        if hi < a or lo > b:
            out.append((a, b))
            continue
        if a < lo:
            out.append((a, lo - GRID))
        if hi < b:
            out.append((hi + GRID, b))
    return out


def _clip(iv, lo, hi):
    return [(max(a, lo), min(b, hi)) for a, b in iv if max(a, lo) <= min(b, hi)]


def _open(a, b):
    """Grid x with a < x < b, as a closed interval (may be empty: lo > hi)."""
    return snap_up(a + 1), snap_down(b - 1)


def _slabs(pts):
    """A Manhattan polygon as [(y0, y1, [(x0, x1), ...])] (even-odd scanline); None if not Manhattan."""
    edges = list(zip(pts, list(pts[1:]) + [pts[0]]))
    if any(a[0] != b[0] and a[1] != b[1] for a, b in edges):
        return None
    ys = sorted({y for _, y in pts})
    vert = [(a[0], min(a[1], b[1]), max(a[1], b[1])) for a, b in edges if a[0] == b[0] and a[1] != b[1]]
    out = []
    for ya, yb in zip(ys, ys[1:]):
        xs = sorted(x for x, lo, hi in vert if lo <= ya and hi >= yb)
        iv = []
        for u, v in zip(xs[::2], xs[1::2]):
            if iv and u <= iv[-1][1]:
                iv[-1] = (iv[-1][0], max(iv[-1][1], v))
            elif u < v:
                iv.append((u, v))
        out.append((ya, yb, iv))
    return out


def _rects(pts):
    s = _slabs(pts)
    return None if s is None else [(x0, y0, x1, y1) for y0, y1, iv in s for x0, x1 in iv]


def _inside_x(piece, y, hl, lo, hi):
    """Grid x in [lo, hi] where the square of half side ``hl`` centred at (x, y) lies in ``piece``."""
    y0, y1 = y - hl, y + hl
    slabs = _slabs(piece)
    if slabs is None:                                           # not Manhattan: point by point
        poly = gdstk.Polygon(piece)
        ok = [x for x in range(snap_up(lo), hi + 1, GRID)
              if not gdstk.boolean(gdstk.rectangle((x - hl, y0), (x + hl, y1)), poly, "not", precision=1e-3)]
        return _merge([(x, x) for x in ok])
    if not slabs or y0 < slabs[0][0] or y1 > slabs[-1][1]:
        return []
    iv = [(snap_up(lo), snap_down(hi))]
    for ya, yb, cross in slabs:
        if yb <= y0 or ya >= y1:
            continue
        iv = _merge(p for a, b in iv for u, v in cross
                    for p in [(max(a, snap_up(u + hl)), min(b, snap_down(v - hl)))])
    return iv


def _forbid(iv, rects, polys, y, a, b, space):
    """Remove from ``iv`` the grid x where the box (x +- a, y +- b) comes closer than ``space``
    to a rectangle (x0, y0, x1, y1) of ``rects`` or to a (non-Manhattan) polygon of ``polys``."""
    for r in rects:
        dy = max(r[1] - (y + b), 0, (y - b) - r[3])
        if dy >= space:
            continue
        d = isqrt(space * space - dy * dy - 1) + 1              # least integer dx with dx^2 + dy^2 >= space^2
        lo, hi = _open(r[0] - a - d, r[2] + a + d)
        if lo <= hi:
            iv = _cut(iv, lo, hi)
    for p in polys:
        bad = [x for lo, hi in iv for x in range(lo, hi + 1, GRID)
               if gap((x - a, y - b, x + a, y + b), p) < space]
        for x in bad:
            iv = _cut(iv, x, x)
    return iv


def _count(iv, pitch):
    """Greedy points on a track: leftmost legal x, then the next legal x at least ``pitch`` on.
    One interval gives 1 + floor(length / pitch) points."""
    out, nxt = [], None
    for lo, hi in iv:
        x = lo if nxt is None else max(lo, nxt)
        while x <= hi:
            out.append(x)
            x += pitch
        nxt = x if out else None
    return out


def access_points(gds, cell, mode="kit", anywhere=False):
    """{pin_name: [(x_nm, y_nm), ...]} one representative mcon centre per counted access point,
    on the hd met1 horizontal tracks (see the module docstring). ``anywhere``: at every
    y of the 5 nm grid instead of the tracks only (the off-track positions a detailed
    router may also try; points closer than a pitch along one y still count once)."""
    lib = gdstk.read_gds(str(gds), unit=1e-9)
    top = {c.name: c for c in lib.cells}.get(cell)
    if top is None:
        raise ValueError(f"pin access: no cell {cell} in {gds}")
    lm, r, t = tech.layers(), Rules(mode), hd_tracks()
    x0, y0, x1, y1 = (int(round(v)) for v in outline(top))

    def polys(name):
        ly, dt = lm[name]["gds"]
        return [[(int(round(x)), int(round(y))) for x, y in p.points]
                for p in top.get_polygons(layer=ly, datatype=dt)]

    # merged li1: a union alone can leave boxes that share only part of an edge
    # apart; closing by 1 nm (less than half the 5 nm grid) joins them exactly
    li = gdstk.offset([gdstk.Polygon(p) for p in polys("li1")], 1, join="miter", use_union=True)
    li = [[(int(round(x)), int(round(y))) for x, y in q.points]
          for q in gdstk.offset(li, -1, join="miter")]
    mcons = [(min(x for x, _ in p), min(y for _, y in p), max(x for x, _ in p), max(y for _, y in p))
             for p in polys("mcon")]
    met1 = polys("met1") + [[(x0, yc - RAIL_HALF), (x1, yc - RAIL_HALF), (x1, yc + RAIL_HALF),
                             (x0, yc + RAIL_HALF)] for yc in range(y0, y1 + 1, ROW_H)]
    m_rects, m_polys = [], []
    for p in met1:
        rs = _rects(p)
        m_rects += rs if rs is not None else []
        m_polys += [] if rs is not None else [p]
    h, e, ee = r.mcon_size // 2, r.m1_enc_mcon, r.m1_enc_mcon_end
    hl = h + r.li_enc_mcon
    lands = ((h + ee, h + e), (h + e, h + ee))              # (half x, half y): horizontal, vertical
    ly, dt = lm["li1"]["label"]
    pieces = {}
    for lab in top.get_labels(layer=ly, texttype=dt):
        if lab.text in POWER:
            continue
        got = pieces.setdefault(lab.text, [])
        k = next((i for i, q in enumerate(li) if gdstk.inside([lab.origin], [gdstk.Polygon(q)])[0]), None)
        if k is not None and k not in got:
            got.append(k)
    out = {}
    for pin, ks in pieces.items():
        pts = out.setdefault(pin, [])
        ys = (range(y0, y1 + 1, 5) if anywhere else
              range(t.y_offset + -(-(y0 - t.y_offset) // t.y_pitch) * t.y_pitch, y1 + 1, t.y_pitch))
        for y in ys:
            legal = []
            for k in ks:
                xs = [x for x, _ in li[k]]
                base = _inside_x(li[k], y, hl, max(min(xs), x0), min(max(xs), x1))
                base = _forbid(base, mcons, [], y, h, h, r.mcon_space)
                for a, b in lands:
                    legal += _forbid(_clip(base, snap_up(x0 + a), snap_down(x1 - a)),
                                     m_rects, m_polys, y, a, b, r.m1_space)
            pts += [(x, y) for x in _count(_merge(legal), t.x_pitch)]
    return out


def check_access(gds, cell, minimum=3, mode="kit"):
    """Step ``pin_access``: every signal pin has at least ``minimum`` access points."""
    t0 = time.time()
    try:
        pts = access_points(gds, cell, mode)
        short = sorted(p for p, v in pts.items() if len(v) < minimum)
        ok = bool(pts) and not short
        fig = (", ".join(f"{p} {len(v)}" for p, v in sorted(pts.items())) or "no signal pin on li1")
        fig += f" (minimum {minimum})" + (f"; short: {', '.join(short)}" if short else "")
    except (OSError, ValueError) as err:
        ok, fig = False, f"error: {type(err).__name__}: {err}"
    return Step(cell, "pin_access", ok, fig, time.time() - t0)


def _quiet_stderr(fn, *a):
    """fn(*a) with file descriptor 2 held back (gdstk prints its own lines there
    when a file cannot be read); what was written is passed on if fn returns."""
    import sys
    import tempfile
    sys.stderr.flush()
    keep = os.dup(2)
    with tempfile.TemporaryFile() as tmp:
        os.dup2(tmp.fileno(), 2)
        try:
            out = fn(*a)
        finally:
            sys.stderr.flush()
            os.dup2(keep, 2)
            os.close(keep)
        tmp.seek(0)
        sys.stderr.write(tmp.read().decode(errors="replace"))
    return out


def main(argv=None):
    """``python -m riglet.signoff.access GDS CELL [--minimum 3]``: one line per pin
    and a verdict; exit 0 pass, 1 a pin short (or no signal pin), 2 unreadable input."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m riglet.signoff.access",
                                 description="Pin access (S10): legal met1-via access points of "
                                             "every li1 signal pin on the hd met1 horizontal tracks.")
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("--minimum", type=int, default=3, help="access points a pin needs (default 3)")
    a = ap.parse_args(argv)
    try:
        if not Path(a.gds).is_file():
            raise FileNotFoundError(f"no file {a.gds}")
        pts = _quiet_stderr(access_points, a.gds, a.cell)
    except (OSError, ValueError) as err:
        print(f"access {a.cell}: error: {type(err).__name__}: {err}", file=sys.stderr)
        return 2
    for pin, v in sorted(pts.items()):
        print(f"{pin} {len(v)} point(s):" + "".join(f" ({x}, {y})" for x, y in v))
    short = sorted(p for p, v in pts.items() if len(v) < a.minimum)
    ok = bool(pts) and not short
    why = f"short: {', '.join(short) or 'none'}" + ("" if pts else "; no signal pin on li1")
    print(f"access {a.cell}: {'PASS' if ok else 'FAIL'} (minimum {a.minimum}; {why})")
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
