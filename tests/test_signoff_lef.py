"""LEF: Magic's abstract carries the site, class, symmetry and pin uses;
re-generation compares equal; a moved pin, a changed use or a changed
size is reported; a pin not declared is refused."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import signoff_layouts as L  # noqa: E402

from riglet.signoff import lef  # noqa: E402
from riglet.signoff._tools import SignoffError  # noqa: E402

SITE = dict(site="riglet_test", site_size=(0.46, 2.72))
PINS = {"A": "input", "Y": "output"}


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    d = tmp_path_factory.mktemp("lef")
    g = L.inverter(d / "inv.gds")
    return d, g, lef.write_lef(g, "rinv", PINS, d / "a", **SITE)


def test_lef_content(made):
    d, g, a = made
    m = lef.read_lef(a)
    assert m["sites"]["riglet_test"] == {"CLASS": "CORE", "SYMMETRY": "Y", "SIZE": "0.460 BY 2.720"}
    r = m["macros"]["rinv"]
    assert (r["CLASS"], r["SITE"], r["SYMMETRY"], r["SIZE"]) == ("CORE", "RIGLET_TEST", "X Y", (1.38, 2.72))
    pins = r["pins"]
    assert (pins["A"]["DIRECTION"], pins["A"]["USE"]) == ("INPUT", "SIGNAL")
    assert (pins["Y"]["DIRECTION"], pins["Y"]["USE"]) == ("OUTPUT", "SIGNAL")
    assert (pins["VPWR"]["USE"], pins["VPWR"]["SHAPE"]) == ("POWER", "ABUTMENT")
    assert (pins["VGND"]["USE"], pins["VGND"]["SHAPE"]) == ("GROUND", "ABUTMENT")
    assert pins["VPB"]["USE"] == "POWER" and "nwell" in pins["VPB"]["geometry"]
    assert pins["VNB"]["USE"] == "GROUND" and "pwell" in pins["VNB"]["geometry"]
    assert set(pins["VGND"]["geometry"]) == {"met1"}
    assert "li1" in r["obs"]
    assert a.read_text().index("SITE riglet_test") < a.read_text().index("MACRO rinv")


def test_regenerated_is_equal_and_text_noise_ignored(made, tmp_path):
    d, g, a = made
    b = lef.write_lef(g, "rinv", PINS, tmp_path, **SITE)
    assert lef.compare_lef(a, b) == []
    c = tmp_path / "c.lef"  # other header, comments, split rectangles: same content
    text = a.read_text().replace("VERSION 5.7 ;", "VERSION 5.8 ;\n# written 2099-01-01")
    text = text.replace("RECT 0.000 -0.240 1.380 0.240 ;",
                        "RECT 0.000 -0.240 0.700 0.240 ;\n RECT 0.700 -0.240 1.380 0.240 ;")
    c.write_text(text)
    assert lef.compare_lef(a, c) == []


def _edit(a, out, old, new):
    text = a.read_text()
    assert old in text
    out.write_text(text.replace(old, new, 1))
    return out


def test_moved_pin_is_reported(made, tmp_path):
    d, g, a = made
    text = a.read_text()
    rect = re.search(r"PIN A\b.*?RECT ([\d.\s-]+);", text, re.S).group(1).split()
    moved = " ".join(f"{float(v) + 0.2:.3f}" if i % 2 == 0 else v for i, v in enumerate(rect))
    b = _edit(a, tmp_path / "b.lef", "RECT " + " ".join(rect) + " ;", "RECT " + moved + " ;")
    diffs = lef.compare_lef(a, b)
    assert len(diffs) == 1 and "PIN A layer li1" in diffs[0], diffs


@pytest.mark.parametrize("old,new,key", [
    ("USE SIGNAL", "USE CLOCK", "PIN A USE"),
    ("SIZE 1.380 BY 2.720", "SIZE 1.840 BY 2.720", "rinv SIZE"),
    ("SYMMETRY X Y ;\n  SITE", "SYMMETRY X ;\n  SITE", "rinv SYMMETRY"),
    ("DIRECTION OUTPUT", "DIRECTION INOUT", "PIN Y DIRECTION"),
])
def test_attribute_change_is_reported(made, tmp_path, old, new, key):
    d, g, a = made
    diffs = lef.compare_lef(a, _edit(a, tmp_path / "b.lef", old, new))
    assert any(key in x for x in diffs), diffs


def test_obs_change_and_missing_pin(made, tmp_path):
    d, g, a = made
    text = a.read_text()
    b = tmp_path / "b.lef"
    b.write_text(re.sub(r"(OBS\s+LAYER li1 ;\s+)RECT [^;]+;", r"\1", text, count=1))
    assert any("OBS layer li1" in x for x in lef.compare_lef(a, b))
    c = tmp_path / "c.lef"
    c.write_text(re.sub(r"  PIN Y\n.*?END Y\n", "", text, flags=re.S))
    assert any("PIN Y: only in a" in x for x in lef.compare_lef(a, c))


def test_undeclared_or_unknown_pin_refused(made, tmp_path):
    d, g, a = made
    with pytest.raises(SignoffError):
        lef.write_lef(g, "rinv", {"A": "input"}, tmp_path / "x", **SITE)  # Y undeclared
    with pytest.raises(SignoffError):
        lef.write_lef(g, "rinv", dict(PINS, Z="input"), tmp_path / "y", **SITE)
    with pytest.raises(SignoffError):  # 1.38 x 2.72 does not sit on the 5.44 site
        lef.write_lef(g, "rinv", PINS, tmp_path / "z")


def test_tied_body_pins_are_on_their_wells(built, tmp_path):
    """The tap ties VPB/VNB to its rails: Magic would write them on li1 with
    no cut to the rail, which OpenROAD's power-grid check (PSM-0069) finds
    unconnected in a block. They are on their wells, the li1 in OBS; a cell
    without ties (the latch) keeps Magic's own well pins."""
    from riglet import views
    for cell in ("riglet_tapdh", "riglet_dicelat_1"):
        out = lef.write_lef(built[cell]["gds"], cell, views.lef_pins(cell), tmp_path / cell)
        m = lef.read_lef(out)["macros"][cell]
        assert set(m["pins"]["VPB"]["geometry"]) == {"nwell"}, cell
        assert set(m["pins"]["VNB"]["geometry"]) == {"pwell"}, cell
        assert "li1" in m["obs"], cell
