"""Row geometry like the kit's (riglet.cells.template.row_geom) and the stick rules
it brings (riglet.cells.stick), each at its limit: a case just legal builds, one
step (5 nm, the manufacturing grid) past is refused naming the rule.

* diffusions grow from the rails: n up from the VGND side, p down from the VPWR
  side; the widest n keeps difftap.9 below the n-well, the widest p difftap.8
  inside it;
* two poly-contact levels in the row gap where they are ``level_step`` apart,
  else one; an n and a p gate of different nets in one column of a row need two
  (stick rule 'two gate nets per column');
* the devices of one diffusion island share their width (stick rule 'one
  width per island'); islands of one row may differ.

The shipped cells' rows stay at the well side (``anchor="well"``, unchanged);
the last test routes the voter on rows from the rails in both rule modes and
checks it in Magic, KLayout and netgen.
"""
import pytest

from riglet.cells import template as T
from riglet.cells.stick import Device, place_and_route, row_of, strips
from riglet.tech.rules import Rules

KIT = Rules("kit")


@pytest.mark.parametrize("mode", ["kit", "relaxed"])
def test_diffusions_from_the_rails(mode):
    """n from half of poly.2 plus poly.8 above the VGND edge (the row mirrored below
    has its own gates there), p the same below the VPWR edge, whatever the widths;
    kit mode: 0.235 and 2.485 um, the kit's dlxtp_1 and dfrtp_1 rows."""
    r = Rules(mode)
    n_bot, p_top = T.diff_anchors(r)
    assert n_bot == r.poly_endcap + -(-r.poly_space // 2) + (-(r.poly_endcap + -(-r.poly_space // 2))) % 5
    assert p_top == T.ROW_H - n_bot
    if mode == "kit":
        assert (n_bot, p_top) == (235, 2485)
    for wn, wp in ((420, 640), (360, 420), (650, 650)):
        g = T.row_geom(r, wn, wp, "rails")
        assert g.ndiff == (n_bot, n_bot + wn) and g.pdiff == (p_top - wp, p_top)
        assert g.gap == p_top - wp - n_bot - wn


@pytest.mark.parametrize("mode", ["kit", "relaxed"])
def test_widest_devices_at_the_well_limits(mode):
    """The widest n just fits below the n-well (difftap.9) and one step wider is
    refused; the same for p inside it (difftap.8)."""
    r = Rules(mode)
    n_bot, p_top = T.diff_anchors(r)
    wn = T.NWELL_Y - r.nwell_space_ndiff - n_bot
    wp = p_top - T.NWELL_Y - r.nwell_enc_pdiff
    T.row_geom(r, wn, 420, "rails")
    with pytest.raises(ValueError, match="difftap.9"):
        T.row_geom(r, wn + 5, 420, "rails")
    T.row_geom(r, 420, wp, "rails")
    with pytest.raises(ValueError, match="difftap.8"):
        T.row_geom(r, 420, wp + 5, "rails")


@pytest.mark.parametrize("mode", ["kit", "relaxed"])
def test_two_levels_at_the_limit(mode):
    """Two poly-contact levels exactly ``level_step`` apart; with p 5 nm wider the
    gap holds one. The lowest level keeps licon.14 from the n diffusion, the
    highest licon.9 + psdm.5a from the p diffusion."""
    r = Rules(mode)
    n_bot, p_top = T.diff_anchors(r)
    wn = 420
    lo = n_bot + wn + r.polycon_space_diff + r.licon_size // 2
    lo += (-lo) % 5
    wp = p_top - (lo + T.level_step(r) + r.licon_size // 2 + r.polycon_space_pdiff)
    g = T.row_geom(r, wn, wp, "rails")
    assert g.pads == (lo, lo + T.level_step(r)) and g.pad_y == lo
    assert T.row_geom(r, wn, wp + 5, "rails").pads == (lo,)
    assert T.level_step(r) == r.licon_size + 2 * r.poly_enc_licon_end + r.poly_space


def test_levels_of_kit_like_widths():
    """On rows from the rails, n 0.42 / p 0.55 um leave two levels in both rule
    modes; the voter's 0.42 / 0.64 two in kit mode, one in relaxed mode (gap 1.12
    um, two need 1.19)."""
    for mode in ("kit", "relaxed"):
        assert len(T.row_geom(Rules(mode), 420, 550, "rails").pads) == 2, mode
    assert len(T.row_geom(KIT, 420, 640, "rails").pads) == 2
    g = T.row_geom(Rules("relaxed"), 420, 640, "rails")
    assert len(g.pads) == 1 and g.gap == 1120


def _devs(wn, wp, wn2=None):
    """An n and a p device with different gate nets (A, B), and a second n device
    sharing the first's diffusion (width wn2)."""
    d = {"MN": Device("MN", "n", "Y", "A", "VGND", wn, 150),
         "MP": Device("MP", "p", "Y", "B", "VPWR", wp, 150)}
    if wn2 is not None:
        d["MN2"] = Device("MN2", "n", "Z", "A", "Y", wn2, 150)
    return d


def test_two_gate_nets_per_column_at_the_limit():
    """A column with n gate A and p gate B in one row builds where the gap holds two
    levels, each strip contacted at its own (n: the lowest, p: the highest); with
    the p device 5 nm wider the gap holds one, and the stick is refused naming the
    rule. The same nets in one column need one level."""
    n_bot, p_top = T.diff_anchors(KIT)
    lo = n_bot + 420 + KIT.polycon_space_diff + KIT.licon_size // 2
    lo += (-lo) % 5
    wp = p_top - (lo + T.level_step(KIT) + KIT.licon_size // 2 + KIT.polycon_space_pdiff)
    stick = [("MN", "MP", None, None)]
    io = {"A": ("input", "signal"), "B": ("input", "signal"), "Y": ("output", "signal")}
    p = place_and_route(KIT, "twonets", _devs(420, wp), stick, io, anchor="rails")
    polys = [q for q in p.layout.rects["poly"]]
    g = T.row_geom(KIT, 420, wp, "rails")
    # two strips in the column: the n one ends at the lowest level, the p one
    # starts at the highest
    col = [q for q in polys if q[0] <= p.gates[0] <= q[2] and q[3] - q[1] > 300]
    assert any(q[3] >= g.pads[0] and q[3] < g.pads[1] for q in col)
    assert any(q[1] <= g.pads[1] and q[1] > g.pads[0] for q in col)
    with pytest.raises(ValueError, match="two gate nets per column"):
        place_and_route(KIT, "twonets", _devs(420, wp + 5), stick, io, anchor="rails")
    with pytest.raises(ValueError, match="two gate nets per column"):
        strips(("MN", "MP", None, None), _devs(420, wp), (), (1, 2))
    assert strips(("MN", "MP", None, None), _devs(420, wp), (), (2, 1)) == [("A", [0]), ("B", [1])]


def test_one_width_per_island():
    """Two n devices sharing a diffusion island must have one width: 5 nm apart is
    refused naming the rule and both devices; equal widths build. Islands of one
    row may differ (the row is set by the widest)."""
    stick = [("MN", "MP", None, None), ("MN2", None, None, None)]
    with pytest.raises(ValueError, match="one width per island") as e:
        row_of(KIT, _devs(420, 550, 425), stick, "rails")
    assert "MN (420 nm)" in str(e.value) and "MN2 (425 nm)" in str(e.value)
    g = row_of(KIT, _devs(420, 550, 420), stick, "rails")
    assert g.ndiff == (235, 655)
    apart = [("MN", "MP", None, None), (None,) * 4, (None,) * 4, ("MN2", None, None, None)]
    g = row_of(KIT, _devs(420, 550, 500), apart, "rails")
    assert g.ndiff == (235, 735)


def test_stick_placing_a_device_wrongly_names_it():
    """A stick that places a device twice or omits one is refused naming it."""
    d = _devs(420, 550)
    with pytest.raises(ValueError, match="placed too seldom: MP"):
        row_of(KIT, d, [("MN", None, None, None)])
    with pytest.raises(ValueError, match="placed too often: MN"):
        row_of(KIT, d, [("MN", "MP", None, None), ("MN", None, None, None)])


def test_well_rows_unchanged():
    """anchor='well' is the shipped cells' row: the n diffusion's top and the p
    diffusion's bottom shared by every device of a polarity, one level."""
    g = T.row_geom(KIT, 650, 650)
    assert g.anchor == "well" and g.pads == (g.pad_y,)
    assert g.band("n", 420) == (g.ndiff[1] - 420, g.ndiff[1])
    assert g.band("p", 420) == (g.pdiff[0], g.pdiff[0] + 420)
    with pytest.raises(ValueError, match="anchor 'nokit'"):
        T.row_geom(KIT, 650, 650, "nokit")


@pytest.mark.parametrize("mode", ["kit", "relaxed"])
def test_voter_on_rows_from_the_rails(mode, tmp_path):
    """The voter's stick on rows from the rails (n 0.42 / p 0.64 um: two levels in
    kit mode, one in relaxed mode) routes with no error left and is clean in
    Magic and KLayout DRC between the kit's taps, in an array, and in netgen LVS;
    in kit mode no wider than the kit's maj3_1 (8 sites)."""
    from riglet import netlist
    from riglet.cells import maj3
    from riglet.signoff.checks import drc_steps, lvs_step
    r = Rules(mode)
    p = place_and_route(r, maj3.NAME, maj3.devices(), maj3.STICK, maj3.IO, rows=1,
                        extra_sites=maj3.EXTRA_SITES.get(mode, 0), anchor="rails")
    assert p.result.errors == []
    n_bot, p_top = T.diff_anchors(r)
    diffs = p.layout.rects["diff"]
    assert min(d[1] for d in diffs) == n_bot and max(d[3] for d in diffs) == p_top
    gds = p.layout.write_gds(tmp_path / f"{maj3.NAME}.gds")
    cdl = tmp_path / f"{maj3.NAME}.cdl"
    cdl.write_text(netlist.cdl(maj3.NAME))
    steps = drc_steps(maj3.NAME, gds, None, tmp_path / "run", array=True) + \
        [lvs_step(maj3.NAME, gds, cdl, tmp_path / "run")]
    assert all(s.ok for s in steps), [s.line() for s in steps if not s.ok]
    if mode == "kit":
        assert p.width_sites <= 8


@pytest.mark.parametrize("mode", ["kit", "relaxed"])
def test_met1_lines_from_the_rails(mode):
    """A double-height cell's met1 lines (riglet.cells.stick.row_met1, issue 18):
    the lowest keeps m1.2 from the VGND rail's edge with an mcon's landing, one
    grid step lower would not; each next one met1 pitch (the track-spacing
    condition) above; the highest keeps m1.2 from the VPWR rail, one pitch more
    would not; the top row mirrors the bottom; kit mode: 6 a row."""
    from riglet.cells.stick import row_met1
    from riglet.route.tracks import sky130_stack
    r = Rules(mode)
    st = sky130_stack(r)
    ys = row_met1(r, st)
    bottom = [y for y in ys if y < T.ROW_H]
    half = (r.mcon_size + 2 * r.m1_enc_mcon) // 2
    # gap from the landing's edge to the rail's, at a line's centre y
    def to_vgnd(y):
        return y - half - T.RAIL_HALF

    def to_vpwr(y):
        return T.ROW_H - T.RAIL_HALF - (y + half)
    assert to_vgnd(bottom[0]) >= r.m1_space and to_vgnd(bottom[0] - st.grid) < r.m1_space
    assert to_vpwr(bottom[-1]) >= r.m1_space and to_vpwr(bottom[-1] + st.pitch("met1")) < r.m1_space
    assert all(b - a == st.pitch("met1") for a, b in zip(bottom, bottom[1:]))
    assert sorted(T.mirror(y) for y in bottom) == [y for y in ys if y > T.ROW_H]
    if mode == "kit":
        assert len(bottom) == 6 and st.pitch("met1") == 325
