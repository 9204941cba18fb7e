"""Hand-written routed cases for riglet.route.emit (tests/test_emit.py).

Each case is a function of a Grid returning (Routed, fixed shapes). Lines are
chosen by what they carry (``Axis.lines_of``), never by index, so that the
same case runs on the kit and the relaxed grids.
"""
from riglet.route.model import Routed, Run, Via, Wire

SIZE = 5440          # nm: the square region every case's grid covers


def _only(axis, layer, without=()):
    """Lines of ``axis`` with a ``layer`` track and none of ``without``."""
    return [i for i in axis.lines_of(layer) if not any(axis.track(i, w) for w in without)]


def _lines(g):
    return dict(
        li_x=g.x.lines_of("li1"),                       # vertical li1 (and met1) tracks
        poly_x=_only(g.x, "poly", ("li1",)),            # poly-only x lines (gates)
        li_y=g.y.lines_of("li1"),                       # horizontal li1 tracks
        m1_y=g.y.lines_of("met1"),
        poly_y=g.y.lines_of("poly"),
        li_only_y=_only(g.y, "li1", ("poly",)),         # li1 y lines without poly
    )


def li_mcon_met1(g):
    """Net a: li1 along an x line up to an mcon, met1 along a y line from it."""
    n = _lines(g)
    xi, xj = n["li_x"][1], n["li_x"][3]
    y0, y1 = n["li_y"][1], n["li_y"][4]
    assert g.y.track(y1, "met1")
    return Routed(wires=[Wire(Run("a", "v", xi, y0, y1), "li1"),
                         Wire(Run("a", "h", y1, xi, xj), "met1")],
                  vias=[Via("a", (xi, y1), "mcon")]), ()


def poly_licon_li(g):
    """Net g: poly along a poly-only x line, licon1 to li1 along a y line."""
    n = _lines(g)
    px = n["poly_x"][1]
    yl = n["li_only_y"][3]
    y0 = n["poly_y"][0]
    xj = next(i for i in n["li_x"] if i > px + 2)
    return Routed(wires=[Wire(Run("g", "v", px, y0, yl), "poly"),
                         Wire(Run("g", "h", yl, px, xj), "li1")],
                  vias=[Via("g", (px, yl), "licon1")]), ()


def parallel(g):
    """Two nets on neighbouring tracks of each layer, side by side."""
    n = _lines(g)
    li, px, m1 = n["li_x"], n["poly_x"], n["m1_y"]
    ylo, yhi = n["li_y"][1], n["li_y"][5]
    return Routed(wires=[
        Wire(Run("p_po", "v", px[0], ylo, yhi), "poly"),
        Wire(Run("q_po", "v", px[1], ylo, yhi), "poly"),
        Wire(Run("p_li", "v", li[2], ylo, yhi), "li1"),
        Wire(Run("q_li", "v", li[3], ylo, yhi), "li1"),
        Wire(Run("p_m1", "h", m1[-3], li[1], li[4]), "met1"),
        Wire(Run("q_m1", "h", m1[-2], li[1], li[4]), "met1"),
    ]), ()


def stacked(g):
    """Net s: poly up to a licon1 and an mcon at one point, met1 on from there."""
    n = _lines(g)
    px = n["poly_x"][1]
    yl = n["li_only_y"][3]
    assert g.y.track(yl, "met1")
    xj = next(i for i in n["li_x"] if i > px + 2)
    return Routed(wires=[Wire(Run("s", "v", px, n["poly_y"][0], yl), "poly"),
                         Wire(Run("s", "h", yl, px, xj), "met1")],
                  vias=[Via("s", (px, yl), "licon1"), Via("s", (px, yl), "mcon")]), ()


def bend(g):
    """Net b: an L of li1 and an L of met1 (square corners), joined by an mcon."""
    n = _lines(g)
    li, ly = n["li_x"], n["li_y"]
    return Routed(wires=[Wire(Run("b", "v", li[1], ly[1], ly[4]), "li1"),
                         Wire(Run("b", "h", ly[4], li[1], li[3]), "li1"),
                         Wire(Run("b", "v", li[3], ly[4], ly[6]), "met1"),
                         Wire(Run("b", "h", ly[6], li[3], li[5]), "met1")],
                  vias=[Via("b", (li[3], ly[4]), "mcon")]), ()


def stub(g):
    """Net m: a lone mcon (li1 and met1 stubs under their minimum areas)."""
    n = _lines(g)
    return Routed(vias=[Via("m", (n["li_x"][2], n["li_y"][3]), "mcon")]), ()


def fixed_pin(g):
    """Net f: an li1 route near three fixed li1 pins of its own net (diffusion
    contacts' li1, drawn by the cell builder), each too close to leave as is:
    one in line past the route's end, one diagonal off its start corner, one
    beside it overlapping only a little along it. Emission bridges all three."""
    n = _lines(g)
    xi = n["li_x"][2]
    y0, y1 = n["li_y"][1], n["li_y"][3]
    t = g.x.track(xi, "li1")
    w = g.st.layer("li1").width
    ybot = g.y.track(y0, "li1").wire - w // 2
    ytop = g.y.track(y1, "li1").wire + w // 2
    x1, x2 = t.wire - w // 2, t.wire + w // 2
    pins = ((x1, ytop + 100, x2, ytop + 600),                 # in line, 100 nm past the end
            (x2 + 60, ybot - 560, x2 + 60 + w, ybot - 60),     # diagonal, 60 nm each way
            (x1 - 100 - w, ybot - 450, x1 - 100, ybot + 20))   # beside, 20 nm of overlap
    return Routed(wires=[Wire(Run("f", "v", xi, y0, y1), "li1")]), tuple(("li1", "f", p) for p in pins)


def offset(g):
    """Net o: a licon1 where the grid's centres disagree: on a y line whose li1
    track is not at its poly track (the cut sits on li1's, the poly wire on
    poly's), from a poly x line whose wire is moved off its track centre where
    the grid has one (else the last poly-only line)."""
    n = _lines(g)
    ys = [j for j in g.y.lines_of("poly") if g.y.track(j, "li1")
          and g.y.track(j, "li1").x != g.y.track(j, "poly").wire]
    xs = [i for i in n["poly_x"] if g.x.track(i, "poly").x != g.x.track(i, "poly").wire]
    yl = ys[0]
    px = (xs or n["poly_x"])[-1]
    xl = max(i for i in n["li_x"] if i < px - 2)
    y0 = max(j for j in n["poly_y"] if j < yl - 4)
    return Routed(wires=[Wire(Run("o", "v", px, y0, yl), "poly"),
                         Wire(Run("o", "h", yl, xl, px), "li1")],
                  vias=[Via("o", (px, yl), "licon1")]), ()


def npc_band(g):
    """Net n: licon1s on two neighbouring poly x lines at one y line: their poly
    landings are bridged and their npc merges into one band."""
    n = _lines(g)
    p0, p1 = n["poly_x"][1], n["poly_x"][2]
    yl = n["li_only_y"][3]
    y0 = n["poly_y"][0]
    return Routed(wires=[Wire(Run("n", "v", p0, y0, yl), "poly"),
                         Wire(Run("n", "v", p1, y0, yl), "poly"),
                         Wire(Run("n", "h", yl, p0, p1), "li1")],
                  vias=[Via("n", (p0, yl), "licon1"), Via("n", (p1, yl), "licon1")]), ()


CASES = {f.__name__: f for f in (li_mcon_met1, poly_licon_li, parallel, stacked, bend, stub,
                                 fixed_pin, offset, npc_band)}
