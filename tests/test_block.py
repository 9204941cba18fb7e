"""The routed block (riglet.block, block/): its inputs are consistent, and its
checkers catch a broken block.

Fast tests need nothing built. The others need a finished flow: they reuse
build/block (from `make -C block`) when it is newer than block/ and the cell
views, else they run the flow (about a minute); without the cell views they
fail. Damaged copies that must each fail: a met1 spacing cut in the merged
GDS (Magic and KLayout), a via removed from the routing (LVS), two nets
swapped in the power-aware netlist (LVS), our Liberty without the latch (STA),
the final ODB and the merged GDS without the tap cells (placement), and
odb_check output without the tap or with a cell of CELLS left out.
"""
import os
import re
import shutil
import subprocess
import sys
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


def test_block_cells_are_riglet_cells():
    """The block's cell list is riglet.cells.CELLS, read at import: a cell
    added there is in the block with no change to riglet.block."""
    from riglet import cells
    assert B.CELLS == tuple(cells.CELLS)
    code = ("import riglet.cells as c; c.CELLS['riglet_newdh'] = None; "
            "import riglet.block as B; print(' '.join(B.CELLS))")
    out = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    assert "riglet_newdh" in out.stdout.split()


def _lef_of(cell, text):
    """A copy of the committed LEF of riglet_tapdh or riglet_dicelat_1 renamed to `cell`."""
    return re.sub(r"\b(riglet_tapdh|riglet_dicelat_1)\b", cell, text)


def test_new_cell_views_are_found_and_liberty_needed_only_with_signal_pins(tmp_path):
    """A new cell (in `cells`, as riglet.cells.CELLS would hold it) is in the
    block as soon as its LEF exists; a physical one needs no Liberty, one with
    signal pins does; a cell with no LEF fails (the block uses every cell)."""
    tap = (ROOT / "lib/riglet_tapdh/riglet_tapdh.lef").read_text()
    lat = (ROOT / "lib/riglet_dicelat_1/riglet_dicelat_1.lef").read_text()
    for c, text in (("riglet_physdh", tap), ("riglet_logicdh", lat)):
        d = tmp_path / "lib" / c
        d.mkdir(parents=True)
        (d / f"{c}.lef").write_text(_lef_of(c, text))
        (d / f"{c}.cdl").write_text(f"* x\n.SUBCKT {c} VGND VNB VPB VPWR\n.ENDS\n")
        b = tmp_path / "build" / c
        b.mkdir(parents=True)
        (b / f"{c}.gds").write_bytes(b"")
    with pytest.raises(B.BlockError, match=r"lef of riglet_nolefdh"):
        B.find_views(overrides={}, cells=("riglet_physdh", "riglet_nolefdh"), root=tmp_path)
    cells = ("riglet_physdh", "riglet_logicdh")
    with pytest.raises(B.BlockError, match=r"lib of riglet_logicdh \(it has signal pins\)") as e:
        B.find_views(overrides={}, cells=cells, root=tmp_path)
    assert "riglet_physdh" not in str(e.value)
    lib = tmp_path / "lib/riglet_logicdh/riglet_logicdh__tt_025C_1v80.lib"
    lib.write_text("library (x) {}\n")
    v = B.find_views(overrides={}, cells=cells, root=tmp_path)
    assert B.block_cells(v["lef"], cells) == ("riglet_physdh", "riglet_logicdh")
    assert B.signal_cells(v["lef"], cells) == ("riglet_logicdh",)
    assert v["lib"] == [lib]
    assert len(v["gds"]) == len(v["cdl"]) == 2


def test_lef_signal_pins_of_shipped_cells():
    tap = B.lef_macros(ROOT / "lib/riglet_tapdh/riglet_tapdh.lef")
    lat = B.lef_macros(ROOT / "lib/riglet_dicelat_1/riglet_dicelat_1.lef")
    assert tap == {"riglet_tapdh": []}
    assert sorted(lat["riglet_dicelat_1"]) == ["D", "GATE", "Q"]


def test_config_hooks_insert_the_physical_cells():
    """config.mk exports what riglet_phys.tcl reads; post_pdn.tcl sources it
    after restoring the rows and before do-not-touch; the driver passes the
    block's cells; the RTL holds the cells with signal pins, not the others."""
    cfg = _config()
    assert re.search(r"^export RIGLET_CELLS\s*$", cfg, re.M)
    assert B.phys_per_cell() >= 2
    assert re.search(r"^export RIGLET_PHYS_PER_CELL\s*\?=\s*\d+\s*$", cfg, re.M)
    phys = (BLOCK / "riglet_phys.tcl").read_text()
    for var in ("RIGLET_CELLS", "RIGLET_PHYS_PER_CELL"):
        assert f"$::env({var})" in phys
    post = (BLOCK / "post_pdn.tcl").read_text()
    i_rows, i_phys, i_dt = (post.find(k) for k in ("dbRow_create", "riglet_phys.tcl]", "riglet_set_dont_touch 1"))
    assert 0 <= i_rows < i_phys < i_dt
    for hook in ("riglet_phys.tcl", "post_dpl.tcl"):
        assert "riglet_pdn.tcl" in (BLOCK / hook).read_text()
    assert "isFixed" in (BLOCK / "post_dpl.tcl").read_text(), "post_dpl must leave fixed cells"
    import inspect
    assert "RIGLET_CELLS=" in inspect.getsource(B.run_flow)
    rtl = (BLOCK / "src" / "riglet_block.v").read_text()
    lefs = [p for p in (ROOT / f"lib/{c}/{c}.lef" for c in B.CELLS) if p.is_file()]
    sig = B.signal_cells(lefs)
    for c in B.block_cells(lefs):
        inst = re.search(rf"^\s*{c}\s+\w+\s*\(", rtl, re.M)
        assert bool(inst) == (c in sig), f"{c}: in the RTL iff it has signal pins"


def test_cores_from_affinity():
    src = Path(B.__file__).read_text()
    assert "os.cpu_count" not in src and "sched_getaffinity" in src


def _odb_out(tap=4, latch=4, masters=("riglet_dicelat_1", "riglet_tapdh")):
    lines = []
    for m in masters:
        lines.append(f"RIGLET_MASTER {m} signal={int(m == 'riglet_dicelat_1')}")
    for k in range(latch):
        lines.append(f"RIGLET_INST g_lat[{k}].u_lat riglet_dicelat_1 {'R0' if k % 2 else 'MX'} "
                     f"{10000 + 20000 * k} 5440 site=riglet_unitdh row=riglet_unitdh dt=1 FIRM")
    for k in range(tap):
        lines.append(f"RIGLET_INST riglet_phys_riglet_tapdh_{k} riglet_tapdh {['R0', 'MY', 'MX', 'R180'][k % 4]} "
                     f"{30000 + 920 * k} 10880 site=riglet_unitdh row=riglet_unitdh dt=1 FIRM")
    lines += ["DH_ROWS 10", "PLACEMENT_CHECK 0 ", "ODB_DONE"]
    return "\n".join(lines) + "\n"


CELLS2 = ("riglet_dicelat_1", "riglet_tapdh")


def test_judge_odb_lists_cells_and_needs_the_tap():
    ok, lines, placed = B.judge_odb(_odb_out(), CELLS2, 4, "0")
    assert ok, lines
    assert placed["riglet_tapdh"] == {"n": 4, "signal": False,
                                      "orient": {"MX": 1, "MY": 1, "R0": 1, "R180": 1}}
    assert any(ln.startswith("placed riglet_tapdh: 4 ") for ln in lines)
    # damaged copies: no tap; fewer taps than inserted; tap not read; a new cell not placed
    for out, cells, why in ((_odb_out(tap=0), CELLS2, "riglet_tapdh not placed"),
                            (_odb_out(tap=1), CELLS2, "riglet_tapdh placed 1 times"),
                            (_odb_out(masters=("riglet_dicelat_1",)), CELLS2, "riglet_tapdh not in the design"),
                            (_odb_out(), CELLS2 + ("riglet_newdh",), "riglet_newdh not")):
        ok, lines, _ = B.judge_odb(out, cells, 4, "0")
        assert not ok and any(why in ln for ln in lines), lines
    ok, lines, _ = B.judge_odb(_odb_out(latch=3), CELLS2, 4, "0")
    assert not ok
    ok, lines, _ = B.judge_odb(_odb_out(), CELLS2, 4, "2")
    assert not ok
    ok, lines, _ = B.judge_odb(_odb_out().replace("row=riglet_unitdh", "row=none", 1), CELLS2, 4, "0")
    assert not ok


def test_cdl_devices_and_report():
    devs = B.cdl_devices([ROOT / "lib/riglet_dicelat_1/riglet_dicelat_1.cdl",
                          ROOT / "lib/riglet_tapdh/riglet_tapdh.cdl"])
    assert devs["riglet_tapdh"] == 0 and devs["riglet_dicelat_1"] > 0
    _, _, placed = B.judge_odb(_odb_out(), CELLS2, 4, "0")
    text = B.report_text({"ok": True, "placed": placed, "drc": {"magic": 0, "klayout": 0},
                          "lvs": "unique match", "sta": {"setup": 1.2, "hold": 0.5, "spef": True},
                          "flow_s": 80, "cores": 3, "total_s": 100, "no_lef": ("riglet_x",)})
    assert "| riglet_tapdh | 4 | MX 1, MY 1, R0 1, R180 1 |" in text
    assert "| riglet_x | 0 |" in text and "unique match" in text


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
        B.run_flow(views, work, len(os.sched_getaffinity(0)))
    return work, views


@pytest.fixture(scope="module")
def lvs_v(flow, tmp_path_factory):
    work, views = flow
    ok, lines, v = B.check_odb(work, tmp_path_factory.mktemp("odb"), cells=B.block_cells(views["lef"]))
    assert ok, lines
    return v


def test_good_block_passes_all_checks(flow, tmp_path):
    work, views = flow
    facts = {}
    ok, lines = B.run_checks(work, views, facts=facts)
    assert ok, "\n".join(lines)
    # every cell riglet ships (with a LEF) placed, the tap among them, 0 / 0 DRC, LVS match
    cells = B.block_cells(views["lef"])
    assert "riglet_tapdh" in cells and set(facts["placed"]) == set(cells)
    assert all(v["n"] >= 1 for v in facts["placed"].values())
    assert facts["placed"]["riglet_tapdh"]["n"] >= B.phys_per_cell() >= 2
    assert facts["drc"] == {"magic": 0, "klayout": 0} and facts["lvs"] == "unique match"
    assert any(ln.startswith("placed riglet_tapdh:") for ln in lines)


def _odb_without(src, dst, master, rundir):
    """A copy of the final ODB with every instance of `master` destroyed."""
    p = B._openroad(f"""
read_db {{{src}}}
set n 0
foreach i [[ord::get_db_block] getInsts] {{
  if {{[[$i getMaster] getName] eq "{master}"}} {{ $i setDoNotTouch 0; odb::dbInst_destroy $i; incr n }}
}}
puts "DESTROYED $n"
write_db {{{dst}}}
""", rundir, "damage_odb")
    assert re.search(r"^DESTROYED [1-9]", p.stdout, re.M), p.stdout + p.stderr
    return dst


def test_final_odb_without_tap_fails(flow, tmp_path):
    work, views = flow
    bad = _odb_without(B.results_dir(work) / "6_final.odb", tmp_path / "notap.odb", "riglet_tapdh", tmp_path)
    ok, lines, _ = B.check_odb(work, tmp_path / "chk", odb=bad, cells=B.block_cells(views["lef"]))
    assert not ok and any("riglet_tapdh not placed" in ln for ln in lines), lines


def test_merged_gds_without_tap_fails(flow, tmp_path):
    import klayout.db as db
    work, views = flow
    facts = {}
    ok, lines, _ = B.check_odb(work, tmp_path / "chk", cells=B.block_cells(views["lef"]), facts=facts)
    gds = B.results_dir(work) / "6_final.gds"
    ok, lines = B.check_gds_cells(gds, facts["placed"], views["gds"])
    assert ok, lines
    ly = db.Layout()
    ly.read(str(gds))
    gone = [i for i in ly.cell(B.TOP).each_inst() if i.cell.name == "riglet_tapdh"]
    assert gone
    gone[0].delete()
    bad = tmp_path / "notap.gds"
    ly.write(str(bad))
    ok, lines = B.check_gds_cells(bad, facts["placed"], views["gds"])
    assert not ok and any(ln.startswith("GDS riglet_tapdh:") and "FAIL" in ln for ln in lines), lines


def test_hook_inserts_any_new_physical_cell(flow, tmp_path):
    """riglet_phys.tcl places every cell of RIGLET_CELLS without signal pins,
    whatever its name: a renamed copy of the tap LEF (as a new riglet cell
    would be) is inserted RIGLET_PHYS_PER_CELL times on legal sites."""
    work, views = flow
    tap_lef = next(p for p in views["lef"] if "riglet_tapdh" in B.lef_macros(p))
    new = tmp_path / "riglet_newdh.lef"
    new.write_text(_lef_of("riglet_newdh", tap_lef.read_text()))
    odb = B.results_dir(work) / "2_floorplan.odb"
    env = dict(os.environ, RIGLET_CELLS="riglet_dicelat_1 riglet_tapdh riglet_newdh",
               RIGLET_PHYS_PER_CELL="2")
    tcl = tmp_path / "t.tcl"
    tcl.write_text(f"""
read_db {{{odb}}}
read_lef {{{new}}}
foreach i [[ord::get_db_block] getInsts] {{
  if {{[string match riglet_phys_* [$i getName]]}} {{ $i setDoNotTouch 0; odb::dbInst_destroy $i }}
}}
source {{{BLOCK / 'riglet_phys.tcl'}}}
# legal: on a riglet_unitdh row, on its site grid, in an orientation of the
# row (R0/MY or MX/R180), overlapping no other placed instance (the rest of
# the design is not placed yet at this stage, so check_placement cannot judge)
set b [ord::get_db_block]
foreach i [$b getInsts] {{
  if {{![string match riglet_phys_* [$i getName]]}} continue
  set ib [$i getBBox]
  set legal 0
  foreach r [$b getRows] {{
    if {{[[$r getSite] getName] ne "riglet_unitdh"}} continue
    set rb [$r getBBox]
    lassign [$r getOrigin] rx ry
    set ok_or [expr {{[$r getOrient] eq "R0" ? {{R0 MY}} : {{MX R180}}}}]
    if {{[$ib yMin] == $ry && [$ib xMin] >= [$rb xMin] && [$ib xMax] <= [$rb xMax]
         && ([$ib xMin] - $rx) % [[$r getSite] getWidth] == 0 && [$i getOrient] in $ok_or}} {{ set legal 1 }}
  }}
  foreach o [$b getInsts] {{
    if {{$o eq $i || [$o getPlacementStatus] in {{NONE UNPLACED}}}} continue
    set ob [$o getBBox]
    if {{[$ob xMin] < [$ib xMax] && [$ob xMax] > [$ib xMin] && [$ob yMin] < [$ib yMax] && [$ob yMax] > [$ib yMin]}} {{
      set legal 0
    }}
  }}
  puts "PHYS [[$i getMaster] getName] [$i getOrient] [$i getPlacementStatus] legal=$legal"
}}
""")
    p = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(tcl)], cwd=tmp_path,
                       env=env, capture_output=True, text=True, timeout=300)
    got = re.findall(r"^PHYS (\S+) (\S+) (\S+) legal=(\d)", p.stdout, re.M)
    assert sum(1 for g in got if g[0] == "riglet_newdh") == 2, p.stdout + p.stderr
    assert sum(1 for g in got if g[0] == "riglet_tapdh") == 2, p.stdout
    assert all(g[2] == "FIRM" and g[3] == "1" for g in got), got
    assert not any(g[0] == "riglet_dicelat_1" for g in got)
    for m in ("riglet_tapdh", "riglet_newdh"):   # alternate instances flipped about y
        o = {g[1] for g in got if g[0] == m}
        assert o & {"R0", "MX"} and o & {"MY", "R180"}, (m, o)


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
    ok, lines = B.check_lvs(bad, lvs_v, views["cdl"], tmp_path, cells=B.block_cells(views["lef"]))
    assert not ok and "LVS riglet_block/riglet_block: FAIL" in lines[0], lines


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
    ok, lines = B.check_lvs(B.results_dir(work) / "6_final.gds", bad, views["cdl"], tmp_path / "run",
                            cells=B.block_cells(views["lef"]))
    assert not ok and "LVS riglet_block/riglet_block: FAIL" in lines[0], lines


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
