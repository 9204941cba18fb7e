"""Pin access (S10, riglet.signoff.access): legal mcon positions on the hd met1
horizontal tracks, at any x on the 5 nm grid, points closer than one met1
pitch counted once.

Reference, measured: the kit's sky130_fd_sc_hd__dlxtp_1 (read only) gives
D 1, GATE 2, Q 6 -- not the D 5, GATE 6 of the issue. D's li1 is the box
x 1.46..1.79, y 0.955..1.325 um: mcon centres fit in x 1.545..1.705 (0.16 um,
under one pitch) and y 1.04..1.24, which holds one horizontal track (1.19), so
1 point. GATE's li1 (x 0.09..0.33, y 0.985..1.625 um) leaves x 0.175..0.245 on
tracks 1.19 and 1.53: 2 points. Q's li1 (x 5.15..5.435, narrowed to
5.265..5.435 at y 0.745..1.67) gives one point on each of tracks 0.51..2.21: 6.
So the kit cell itself is short of the minimum 3 on D and GATE. See the
module docstring.

Hand-made cases (tests/cases/access_cases.py), each gate with its just-inside
(kept) and just-outside (removed) case, 5 nm apart: li1 enclosure in y across
the track and in x (a notch), interval length exactly k pitches vs 5 nm short,
met1 space of a wire beside and above the landing (either orientation), mcon
space (edge and corner), met1 rail, cell edge in x, and a damaged copy.
"""
import gdstk
import pytest

import access_cases as ac
from riglet import kit
from riglet.signoff import access
from riglet.tech.rules import Rules

R = Rules("kit")
H = R.mcon_size // 2                       # 85
LONG = H + R.m1_enc_mcon_end               # 145: landing half length
SHORT = H + R.m1_enc_mcon                  # 115: landing half width
P3 = [(510, 1190), (850, 1190), (1190, 1190)]


def pts(tmp_path, name="c.gds", **kw):
    g = ac.bar_cell(tmp_path / name, **kw)
    return access.access_points(g, "acc").get("A")


def test_tracks_from_orfs():
    assert access.hd_tracks() == access.Tracks(170, 340, 170, 340)


def test_tracks_file_missing(tmp_path, monkeypatch):
    g = ac.bar_cell(tmp_path / "c.gds")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(FileNotFoundError, match="make_tracks.tcl"):
        access.hd_tracks()
    step = access.check_access(g, "acc")
    assert not step.ok and "make_tracks.tcl" in step.figure


def test_kit_dlxtp_1():
    g = kit.hd_file("gds/sky130_fd_sc_hd.gds")
    p = access.access_points(g, "sky130_fd_sc_hd__dlxtp_1")
    assert {k: len(v) for k, v in p.items()} == {"D": 1, "GATE": 2, "Q": 6}
    assert p["D"] == [(1545, 1190)]
    assert p["GATE"] == [(175, 1190), (175, 1530)]              # two labels, one li1 piece
    assert p["Q"] == [(5235, 510), (5350, 850), (5350, 1190), (5350, 1530), (5235, 1870), (5235, 2210)]
    step = access.check_access(g, "sky130_fd_sc_hd__dlxtp_1")
    assert not step.ok and step.name == "pin_access"
    assert step.figure == "D 1, GATE 2, Q 6 (minimum 3); short: D, GATE"


def test_bar_three_points_passes(tmp_path):
    g = ac.bar_cell(tmp_path / "c.gds")
    assert access.access_points(g, "acc") == {"A": P3}          # VGND (power) skipped
    step = access.check_access(g, "acc", minimum=3)
    assert step.ok, step.figure
    assert step.figure.startswith("A 3")


def test_off_track_x(tmp_path):
    # any x on the 5 nm grid: the bar moved 5 nm off the vertical tracks keeps 3 points
    assert pts(tmp_path, bar=(430, 1105, 1280, 1275)) == [(515, 1190), (855, 1190), (1195, 1190)]


def test_tracks_summed(tmp_path):
    # a bar one mcon wide across tracks 850, 1190, 1530: one point on each
    assert pts(tmp_path, bar=(425, 765, 595, 1615)) == [(510, 850), (510, 1190), (510, 1530)]


def test_interval_pitches(tmp_path):
    x0, y0, x1, y1 = ac.BAR
    assert pts(tmp_path, bar=(x0, y0, x1, y1)) == P3              # 510..1190: exactly 2 pitches
    assert pts(tmp_path, bar=(x0, y0, x1 - 5, y1)) == P3[:2]      # 510..1185: 5 nm short
    assert pts(tmp_path, bar=(x0, y0, 935, y1)) == P3[:2]         # 510..850: exactly 1 pitch
    assert pts(tmp_path, bar=(x0, y0, 930, y1)) == P3[:1]         # 510..845


def test_intervals_closer_than_pitch_count_once(tmp_path):
    assert access._count([(510, 565), (740, 800)], 340) == [510]
    assert access._count([(510, 565), (850, 900)], 340) == [510, 850]
    assert access._count([(510, 1190)], 340) == [510, 850, 1190]
    # a 5 nm notch in the li1's lower edge at x 650..655 splits 510..800 into
    # 510..565 and 740..800 (175 apart): one point, not two
    notch = dict(bar=(425, 1110, 885, 1275), li=[(425, 1105, 650, 1110), (655, 1105, 885, 1110)])
    assert pts(tmp_path, **notch) == [(510, 1190)]


def test_li1_enclosure_x_notch(tmp_path):
    # a notch at x 500..505 in the lower edge: mcon centres from 505 + H = 590
    notch = dict(bar=(425, 1110, 1275, 1275), li=[(425, 1105, 500, 1110), (505, 1105, 1275, 1110)])
    assert pts(tmp_path, **notch) == [(590, 1190), (930, 1190)]


def test_li1_enclosure_y(tmp_path):
    x0, y0, x1, y1 = ac.BAR
    assert pts(tmp_path, bar=(x0, y0, x1, y1)) == P3              # mcon edges on the li1 edges
    assert pts(tmp_path, bar=(x0, y0 + 5, x1, y1)) == []          # bottom 5 nm above the mcon's
    assert pts(tmp_path, bar=(x0, y0, x1, y1 - 5)) == []          # top 5 nm below the mcon's


def test_met1_space_beside(tmp_path):
    # a wire right of the bar: (1190, 1190)'s vertical landing ends at 1190 + SHORT
    xw = 1190 + SHORT + R.m1_space                                # 1445
    wire = lambda x: (x, 1000, x + 200, 1400)
    assert pts(tmp_path, met1=[wire(xw)]) == P3                   # kept by the vertical landing
    assert pts(tmp_path, met1=[wire(xw - 5)]) == P3[:2]           # legal x 510..1185
    assert 1190 + LONG + R.m1_space > xw                          # (the horizontal one would need 1475)


def test_met1_space_above(tmp_path):
    # a wire above the track: the horizontal landing's top is 1190 + SHORT
    yw = 1190 + SHORT + R.m1_space                                # 1445
    wire = lambda y: (0, y, 2760, y + 200)
    assert pts(tmp_path, met1=[wire(yw)]) == P3                   # kept by the horizontal landing
    assert pts(tmp_path, met1=[wire(yw - 5)]) == []               # the vertical one needs 1475


def test_mcon_space(tmp_path):
    # an mcon on the track right of the bar: (1190, 1190)'s mcon ends at 1190 + H
    xm = 1190 + H + R.mcon_space                                  # 1465
    cut = lambda x, y=1105: (x, y, x + 2 * H, y + 2 * H)
    assert pts(tmp_path, mcons=[cut(xm)]) == P3
    assert pts(tmp_path, mcons=[cut(xm - 5)]) == P3[:2]
    # corner to corner (Euclidean): 115 above the bar's top, 155 right of its end
    assert pts(tmp_path, mcons=[cut(1275 + 155, 1275 + 115)]) == P3      # 192.7 nm
    assert pts(tmp_path, mcons=[cut(1275 + 150, 1275 + 115)]) == P3[:2]  # 189.1 nm


def test_rail(tmp_path):
    # drawn rail: (510, 510)'s horizontal landing bottom 510 - SHORT = 395
    bar = (425, 425, 595, 595)
    assert pts(tmp_path, bar=bar, rail_half=395 - R.m1_space) == [(510, 510)]
    assert pts(tmp_path, bar=bar, rail_half=395 - R.m1_space + 5) == []
    # rails not drawn: the hd rail is assumed; track 170 lands on it, 510 does not
    bar = (425, 85, 595, 595)
    assert pts(tmp_path, bar=bar, rails=False, vgnd=False) == [(510, 510)]


def test_outline_x(tmp_path):
    # right edge: a single x, 2550; its vertical landing ends at 2550 + SHORT = 2665
    bar = (2550 - H, 1105, 2550 + H, 1275)
    assert pts(tmp_path, bar=bar, width=2665) == [(2550, 1190)]
    assert pts(tmp_path, bar=bar, width=2660) == []
    # left edge: x = SHORT puts the vertical landing's edge on the outline
    assert pts(tmp_path, bar=(SHORT - H, 1105, SHORT + H, 1275)) == [(SHORT, 1190)]
    assert pts(tmp_path, bar=(SHORT - H - 5, 1105, SHORT + H - 5, 1275)) == []


def test_label_off_li1_fails(tmp_path):
    g = ac.bar_cell(tmp_path / "c.gds")
    lib = gdstk.read_gds(str(g), unit=1e-6)
    lib.cells[0].add(gdstk.Label("B", (2.0, 2.0), layer=67, texttype=5))
    lib.write_gds(str(tmp_path / "b.gds"))
    step = access.check_access(tmp_path / "b.gds", "acc")
    assert not step.ok and "B 0" in step.figure and "short: B" in step.figure


def test_damaged_copy_caught(tmp_path):
    good = ac.bar_cell(tmp_path / "good.gds")
    assert access.check_access(good, "acc").ok
    # a met1 wire 5 nm too close beside (1190, 1190)'s landing: 2 points left
    bad = ac.damage(good, tmp_path / "bad.gds", (1440, 1000, 1640, 1400))
    assert access.access_points(bad, "acc") == {"A": P3[:2]}
    step = access.check_access(bad, "acc")
    assert not step.ok and "A 2" in step.figure and "short: A" in step.figure
    # a strap over the landings of (850, 1190) and (1190, 1190): legal x 510..545
    bad = ac.damage(good, tmp_path / "bad2.gds", (800, 1000, 1400, 1400))
    assert access.access_points(bad, "acc") == {"A": [(510, 1190)]}
    assert "A 1" in access.check_access(bad, "acc").figure


# -- the command: python -m riglet.signoff.access GDS CELL [--minimum M] ------

def test_main_pass(tmp_path, capsys):
    g = ac.bar_cell(tmp_path / "c.gds")
    assert access.main([str(g), "acc"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["A 3 point(s): (510, 1190) (850, 1190) (1190, 1190)",
                   "access acc: PASS (minimum 3; short: none)"]


def test_main_short_exit_1(tmp_path, capsys):
    bad = ac.damage(ac.bar_cell(tmp_path / "good.gds"), tmp_path / "bad.gds", (1440, 1000, 1640, 1400))
    assert access.main([str(bad), "acc"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out == ["A 2 point(s): (510, 1190) (850, 1190)",
                   "access acc: FAIL (minimum 3; short: A)"]
    assert access.main([str(bad), "acc", "--minimum", "2"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "access acc: PASS (minimum 2; short: none)"


def test_main_kit_dlxtp_1(capsys):
    g = kit.hd_file("gds/sky130_fd_sc_hd.gds")
    assert access.main([str(g), "sky130_fd_sc_hd__dlxtp_1"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "D 1 point(s): (1545, 1190)"
    assert out[1] == "GATE 2 point(s): (175, 1190) (175, 1530)"
    assert out[2].startswith("Q 6 point(s): (5235, 510) ")
    assert out[-1] == "access sky130_fd_sc_hd__dlxtp_1: FAIL (minimum 3; short: D, GATE)"


@pytest.mark.parametrize("what", ["missing file", "not a GDS", "no such cell"])
def test_main_unreadable_exit_2(tmp_path, capfd, what):
    g = ac.bar_cell(tmp_path / "c.gds")
    if what == "missing file":
        g = tmp_path / "none.gds"
    elif what == "not a GDS":
        g = tmp_path / "text.gds"
        g.write_text("not a GDS\n")
    cell = "nocell" if what == "no such cell" else "acc"
    assert access.main([str(g), cell]) == 2
    out, err = capfd.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and err.startswith(f"access {cell}: error: ")
    assert "Traceback" not in err


def test_main_as_module(tmp_path):
    """The exit status of the real command (a subprocess: no traceback on a missing file)."""
    import subprocess
    import sys
    g = ac.bar_cell(tmp_path / "c.gds")
    run = lambda *a: subprocess.run([sys.executable, "-m", "riglet.signoff.access", *a],
                                    capture_output=True, text=True)
    p = run(str(g), "acc")
    assert p.returncode == 0 and p.stdout.splitlines()[-1] == "access acc: PASS (minimum 3; short: none)"
    p = run(str(g), "acc", "--minimum", "4")
    assert p.returncode == 1 and p.stdout.splitlines()[-1] == "access acc: FAIL (minimum 4; short: A)"
    p = run(str(tmp_path / "none.gds"), "acc")
    assert p.returncode == 2 and p.stdout == ""
    assert p.stderr == f"access acc: error: FileNotFoundError: no file {tmp_path / 'none.gds'}\n"
