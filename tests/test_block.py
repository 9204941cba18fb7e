"""The routed block (riglet.block, block/): its inputs are consistent, and its
checkers catch a broken block.

Fast tests need nothing built. The others need a finished flow: they reuse
build/block (from `make -C block`) when it is newer than block/ and the cell
views, else they run the flow (about a minute); without the cell views they
fail. Damaged copies that must each fail: a met1 spacing cut in the merged
GDS (Magic and KLayout), a via removed from the routing (LVS), two nets
swapped in the power-aware netlist (LVS), our Liberty without the latch (STA).
"""
import os
import re
import shutil
from pathlib import Path

import pytest

from riglet import block as B
from riglet.paths import ROOT

BLOCK = ROOT / "block"
HAVE_TOOLS = all(shutil.which(t) for t in ("openroad", "yosys", "magic", "netgen", "klayout", "sta"))


# ------------------------------------------------------------------ fast

def _config():
    return (BLOCK / "config.mk").read_text()


def test_config_names_existing_inputs():
    cfg = _config()
    for var in ("VERILOG_FILES", "SDC_FILE", "PRE_PDN_TCL", "POST_PDN_TCL", "PRE_CTS_TCL",
                "POST_CTS_TCL", "POST_DETAIL_PLACE_TCL"):
        m = re.search(rf"^export {var}\s*=\s*\$\(RIGLET_BLOCK_DIR\)/(\S+)", cfg, re.M)
        assert m, f"{var} not set from block/"
        assert (BLOCK / m.group(1)).is_file(), m.group(1)
    assert re.search(r"^export ADDITIONAL_SITES\s*=\s*riglet_unitdh\s*$", cfg, re.M)
    for var in ("ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS"):
        assert re.search(rf"^export {var}\s*=", cfg, re.M), var
    assert re.search(r"^export DONT_USE_CELLS\s*\+=\s*\$\(RIGLET_CELLS\)", cfg, re.M)


def test_core_origin_on_double_height_grid():
    core = [float(v) for v in re.search(r"^export CORE_AREA\s*=\s*(.+)$", _config(), re.M).group(1).split()]
    x0, y0, x1, y1 = (round(v * 1000) for v in core)
    assert x0 % 460 == 0 and x1 % 460 == 0
    assert y0 % 5440 == 0 and y1 % 5440 == 0, "double-height rows must share the hd rows' VGND edges"


def test_rtl_instantiates_four_dice_latches():
    rtl = (BLOCK / "src" / "riglet_block.v").read_text()
    m = re.search(r"for \(i = 0; i < (\d+); i = i \+ 1\)", rtl)
    assert m and int(m.group(1)) >= B.MIN_RIGLET_INSTS
    assert "riglet_dicelat_1 u_lat" in rtl


def test_parse_dcalc():
    out = """RIGLET_ARC u1 riglet_dicelat_1 D Q
Library: x
D ^ -> Q ^
Delay = 0.3364
Slew = 0.09
D v -> Q v
Delay = 0.2700
RIGLET_ARC u1 riglet_dicelat_1 GATE Q
MISSING_PIN
RIGLET_CELLS 1
"""
    arcs = B.parse_dcalc(out)
    assert arcs[("u1", "riglet_dicelat_1", "D", "Q")] == {"rise": 0.3364, "fall": 0.27}
    assert arcs[("u1", "riglet_dicelat_1", "GATE", "Q")] == {}


def test_missing_views_are_named(tmp_path):
    with pytest.raises(B.BlockError, match="gds"):
        B.find_views({"gds": [tmp_path / "none.gds"], "lef": [], "lib": [], "cdl": []})


# ------------------------------------------------------------------ with a flow

def _newest(paths):
    return max((p.stat().st_mtime for p in paths if p.is_file()), default=0)


@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    # missing tools or views fail: nothing here may be skipped
    assert HAVE_TOOLS and os.environ.get("FLOW_HOME"), "OpenROAD-flow-scripts or sign-off tools missing"
    views = B.find_views()
    work = B.work_dir()
    gds = B.results_dir(work) / "6_final.gds"
    inputs = [p for p in BLOCK.rglob("*") if p.is_file()] + [p for v in views.values() for p in v]
    stamp = work / "views.txt"
    same_views = stamp.is_file() and stamp.read_text() == B.views_stamp(views)
    if not same_views or not gds.is_file() or gds.stat().st_mtime < _newest(inputs):
        B.run_flow(views, work, os.cpu_count() or 1)
    return work, views


@pytest.fixture(scope="module")
def lvs_v(flow, tmp_path_factory):
    work, _ = flow
    ok, lines, v = B.check_odb(work, tmp_path_factory.mktemp("odb"))
    assert ok, lines
    return v


def test_good_block_passes_all_checks(flow, tmp_path):
    work, views = flow
    ok, lines = B.run_checks(work, views)
    assert ok, "\n".join(lines)


def _spacing_cut(src, dst):
    """A met1 box 0.07 um above the first VGND/VPWR rail of the top cell (met1 space is 0.14)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(B.TOP)
    m1 = ly.layer(68, 20)
    rail = max((s.dbbox() for s in top.shapes(m1).each()
                if s.dbbox().width() > 20 and abs(s.dbbox().height() - 0.48) < 1e-6),
               key=lambda b: b.width())
    x = rail.left + 0.5 * rail.width()
    top.shapes(m1).insert(db.DBox(x, rail.top + 0.07, x + 1.0, rail.top + 0.07 + 0.3))
    ly.write(str(dst))
    return dst


def test_spacing_cut_fails_both_drc(flow, tmp_path):
    work, _ = flow
    bad = _spacing_cut(B.results_dir(work) / "6_final.gds", tmp_path / "bad.gds")
    ok, lines, counts = B.check_drc(bad, tmp_path)
    assert not ok
    assert counts["magic"] and counts["klayout"], lines


def test_missing_gds_is_no_result_not_zero(tmp_path):
    ok, lines, counts = B.check_drc(tmp_path / "none.gds", tmp_path)
    assert not ok and counts == {"magic": None, "klayout": None}


def _drop_top_via(src, dst):
    """Remove one met1-met2 via instance of the routing (a signal via of the top cell)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(B.TOP)
    for inst in top.each_inst():
        name = inst.cell.name
        if name.startswith("VIA_M1M2_PR"):
            inst.delete()
            ly.write(str(dst))
            return dst
    raise AssertionError("no M1M2 signal via in the top cell")


def test_open_via_fails_lvs(flow, lvs_v, tmp_path):
    work, views = flow
    bad = _drop_top_via(B.results_dir(work) / "6_final.gds", tmp_path / "open.gds")
    ok, lines = B.check_lvs(bad, lvs_v, views["cdl"], tmp_path)
    assert not ok, lines


def test_swapped_nets_fail_lvs(flow, lvs_v, tmp_path):
    work, views = flow
    text = lvs_v.read_text()
    # swap D and RESET_B of the first kit flop
    m = re.search(r"sky130_fd_sc_hd__dfrtp_\d+ \S+\s+\((.*?)\);", text, re.S)
    assert m
    body = m.group(1)
    d = re.search(r"\.D\((\S+?)\)", body).group(1)
    r = re.search(r"\.RESET_B\((\S+?)\)", body).group(1)
    assert d != r
    new = body.replace(f".D({d})", ".D(@@)").replace(f".RESET_B({r})", f".RESET_B({d})").replace(".D(@@)", f".D({r})")
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(body, new, 1))
    ok, lines = B.check_lvs(B.results_dir(work) / "6_final.gds", bad, views["cdl"], tmp_path / "run")
    assert not ok, lines


def test_sta_needs_our_liberty(flow, tmp_path):
    work, views = flow
    ok, lines = B.check_sta(work, views["lib"], tmp_path / "good")
    assert ok, lines
    assert any("D->Q" in ln for ln in lines) and any("GATE->Q" in ln for ln in lines)
    bad = tmp_path / "renamed.lib"
    txt = "\n".join(p.read_text() for p in views["lib"])
    bad.write_text(re.sub(r"cell\s*\(\s*\"?riglet_dicelat_1\"?\s*\)", "cell (riglet_other_1)", txt))
    ok, lines = B.check_sta(work, [bad], tmp_path / "bad")
    assert not ok, lines
