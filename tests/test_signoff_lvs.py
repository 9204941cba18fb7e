"""LVS: the hand-drawn inverter matches its hand-written CDL; removing the
only contact of a node, swapping pin labels, a wrong device size or an extra
schematic pin each fail; a missing report fails; block mode reads several
schematic files (SPICE + Verilog) into one netlist."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import signoff_layouts as L  # noqa: E402

from riglet.signoff import extract, lvs  # noqa: E402

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    d = tmp_path_factory.mktemp("lvs")
    out = {}
    for dmg in (None, "no_drain_contact", "swap_pins"):
        g = L.inverter(d / f"{dmg}.gds", damage=dmg)
        out[dmg] = extract.extract_lvs(g, "rinv", d / f"ext_{dmg}")
    out["dir"] = d
    return out


def test_good_matches(spice, tmp_path):
    r = lvs.lvs(spice[None], "rinv", L.INV_CDL, "rinv", tmp_path)
    assert r.ok, r.details


@pytest.mark.parametrize("dmg", ["no_drain_contact", "swap_pins"])
def test_damaged_layout_fails(spice, tmp_path, dmg):
    r = lvs.lvs(spice[dmg], "rinv", L.INV_CDL, "rinv", tmp_path)
    assert not r.ok and r.details, r


@pytest.mark.parametrize("edit", [("w=1 ", "w=2 "), ("VNB VPB\n", "VNB VPB EXTRA\n")],
                         ids=["property", "extra_pin"])
def test_damaged_schematic_fails(spice, tmp_path, edit):
    cdl = tmp_path / "bad.cdl"
    text = L.INV_CDL.read_text()
    assert edit[0] in text
    cdl.write_text(text.replace(edit[0], edit[1]))
    r = lvs.lvs(spice[None], "rinv", cdl, "rinv", tmp_path / "run")
    assert not r.ok, r


def test_missing_or_bad_report_fails(tmp_path):
    assert not lvs.judge(tmp_path / "lvs.json").ok
    (tmp_path / "e.json").write_text("[]")
    assert not lvs.judge(tmp_path / "e.json").ok
    # netgen failing (here: no such schematic cell) leaves no json: a failure, not a pass
    r = lvs.lvs(extract_good(tmp_path), "rinv", L.INV_CDL, "no_such_cell", tmp_path / "r")
    assert not r.ok


def extract_good(d):
    return extract.extract_lvs(L.inverter(d / "g.gds"), "rinv", d / "ext")


def test_block_mode_several_schematic_files(spice, tmp_path):
    files = [CASES / "signoff_block" / "rinv_core.cdl", CASES / "signoff_block" / "rinv_top.v"]
    r = lvs.lvs(spice[None], "rinv", files, "rinv", tmp_path / "ok")
    assert r.ok, r.details
    r = lvs.lvs(spice["no_drain_contact"], "rinv", files, "rinv", tmp_path / "bad")
    assert not r.ok
