"""The routed test block: OpenROAD-flow-scripts (sky130hd) with riglet's
double-height cells among kit hd cells, then sign-off of the merged GDS.

    python -m riglet.block            # flow + all checks (make -C block does this)
    python -m riglet.block --checks-only

The block uses every cell riglet ships (riglet.cells.CELLS, read at import:
a new cell is picked up with no change here). Cells with signal pins (the
DICE latch) are instantiated in block/src/riglet_block.v; cells without
(riglet_tapdh, the decap) are inserted by the flow hook block/riglet_phys.tcl.
Flow inputs live in block/ (config.mk, RTL, SDC, hook Tcl). Everything the
flow writes goes to build/block/ (never committed). The cell views are found
under lib/ and build/ (see VIEWS; a Liberty only for cells with signal
pins); --view KIND=PATH overrides one (e.g. to try a placeholder). Checks,
each judged from the tool's result, never from its exit code:
  * flow: every cell of CELLS placed (the physical ones RIGLET_PHYS_PER_CELL
    times each, the RTL ones >= 4 together), each on a row of its cell's site (riglet_unitdh; unithd for a single-height cell),
    placement legal, detailed route 0 violations (read from the final ODB
    and the route log); each riglet cell in the merged GDS as often as in
    the ODB, with the same shapes as its view GDS;
  * Magic drc(full) and the kit KLayout deck (feol, beol, offgrid; pin
    datatype 16 copied to 20 first) on the merged 6_final.gds: 0 each;
  * netgen LVS of the Magic extraction against [kit hd spice, our CDL,
    write_verilog -include_pwr_gnd of 6_final.odb], read from lvs.json and
    a unique match in lvs.out; the riglet cells with devices must be
    compared as cells (not flattened away); a cell without devices (the tap)
    is flattened by netgen, so its placement is checked from the ODB and GDS;
  * OpenSTA with our Liberty: the riglet arcs (D->Q, GATE->Q) are timed and
    setup/hold slacks are not negative.
Exit status 0 only if every check passes. A full run writes reports/block.md
from the measured figures.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from riglet import cells as _riglet_cells
from riglet import kit
from riglet.paths import BUILD, ROOT

BLOCK_SRC = ROOT / "block"
TOP = "riglet_block"
DH_SITE = "riglet_unitdh"


# programs the flow and the block's checks run
TOOLS = ("yosys", "openroad", "magic", "netgen", "klayout", "sta", "make")


def site_of(cell):
    """The site a riglet cell's rows must have: its description's (a cell riglet
    does not know: riglet_unitdh)."""
    mod = _riglet_cells.CELLS.get(cell)
    return mod.DESC.site if mod is not None and hasattr(mod, "DESC") else DH_SITE
MIN_RIGLET_INSTS = 4

# Cells of ours the block uses: every cell riglet ships.
CELLS = tuple(_riglet_cells.CELLS)
# Where their views may be (first found wins). A Liberty is required only for
# cells with signal pins (read from the cell's LEF): a tap or decap has none.
VIEWS = {
    "lef": ["lib/{c}/{c}.lef", "build/{c}/{c}.lef"],
    "lib": ["lib/{c}/{c}__tt.lib", "lib/{c}/{c}__tt_025C_1v80.lib", "lib/{c}/{c}.lib",
            "build/{c}/{c}__tt.lib"],
    "gds": ["build/{c}/{c}.gds", "lib/{c}/{c}.gds"],
    "cdl": ["lib/{c}/{c}.cdl", "build/{c}/{c}.cdl"],
}


class BlockError(RuntimeError):
    pass


def lef_macros(lef):
    """{macro: [signal pin names]} of a LEF file (USE POWER/GROUND pins are not
    signal pins; a pin without USE is a signal pin, as LEF defines)."""
    text = Path(lef).read_text()
    out = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        sig = []
        for pm in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", m.group(2), re.M | re.S):
            use = re.search(r"^\s*USE\s+(\w+)", pm.group(2), re.M)
            if not use or use.group(1).upper() not in ("POWER", "GROUND"):
                sig.append(pm.group(1))
        out[m.group(1)] = sig
    return out


def signal_cells(lefs, cells=None):
    """Names (of `cells`, default CELLS) whose macro in `lefs` has signal pins."""
    cells = CELLS if cells is None else cells
    macros = {}
    for f in lefs:
        macros.update(lef_macros(f))
    return tuple(c for c in cells if macros.get(c))


def find_views(overrides=None, cells=None, root=None):
    """{kind: [paths]} for the cells of `cells` (default CELLS); raise
    BlockError naming what is missing: the block uses every cell riglet ships,
    so a cell without a LEF is an error (only LEFs given as overrides, for
    development, choose the cells). A Liberty may be absent only for a cell whose LEF has no signal
    pin (tap, decap): such a cell has no timing and OpenROAD takes it as a
    physical-only cell."""
    cells = CELLS if cells is None else tuple(cells)
    root = ROOT if root is None else Path(root)
    if overrides is None:
        # RIGLET_BLOCK_VIEWS="gds=/a.gds lef=/a.lef ..." (development with other views)
        overrides = {}
        for tok in os.environ.get("RIGLET_BLOCK_VIEWS", "").split():
            k, _, p = tok.partition("=")
            if k in VIEWS and p:
                overrides.setdefault(k, []).append(p)

    def lookup(kind, c):
        return next((root / p.format(c=c) for p in VIEWS[kind] if (root / p.format(c=c)).is_file()), None)

    out, missing = {}, []
    if "lef" in overrides:
        out["lef"] = [Path(p).resolve() for p in overrides["lef"]]
        missing += [f"lef: {p}" for p in out["lef"] if not p.is_file()]
    else:
        out["lef"] = [p for p in (lookup("lef", c) for c in cells) if p is not None]
        missing += [f"lef of {c}: one of " + ", ".join(p.format(c=c) for p in VIEWS["lef"])
                    for c in cells if lookup("lef", c) is None]
    if missing:
        raise BlockError("cell views missing:\n  " + "\n  ".join(missing))
    inside = block_cells(out["lef"], cells)
    sig = set(signal_cells(out["lef"], cells))
    for kind in VIEWS:
        if kind == "lef":
            continue
        if kind in overrides:
            out[kind] = [Path(p).resolve() for p in overrides[kind]]
            missing += [f"{kind}: {p}" for p in out[kind] if not p.is_file()]
            continue
        out[kind] = []
        for c in inside:
            hit = lookup(kind, c)
            if hit is not None:
                out[kind].append(hit)
            elif kind != "lib" or c in sig:
                missing.append(f"{kind} of {c}"
                               + (" (it has signal pins)" if kind == "lib" else "")
                               + ": one of " + ", ".join(p.format(c=c) for p in VIEWS[kind]))
    if missing:
        raise BlockError("cell views missing:\n  " + "\n  ".join(missing))
    return out


def block_cells(lefs, cells=None):
    """The cells of `cells` (default CELLS) that a LEF of `lefs` defines: the
    cells the block places, each of which it must place."""
    cells = CELLS if cells is None else cells
    macros = set()
    for f in lefs:
        macros.update(lef_macros(f))
    return tuple(c for c in cells if c in macros)


def work_dir():
    return BUILD / "block"


def results_dir(work):
    return Path(work) / "flow" / "results" / "sky130hd" / TOP / "base"


def logs_dir(work):
    return Path(work) / "flow" / "logs" / "sky130hd" / TOP / "base"


def _flow_home():
    fh = os.environ.get("FLOW_HOME", "")
    if not fh or not (Path(fh) / "Makefile").is_file():
        raise BlockError(f"FLOW_HOME={fh!r} holds no OpenROAD-flow-scripts Makefile")
    return Path(fh)


def run_flow(views, work, cores, cells=None):
    """Run ORFS from scratch in work/flow; return seconds. Raises BlockError on failure."""
    work = Path(work)
    flow = work / "flow"
    if flow.exists():
        shutil.rmtree(flow)
    work.mkdir(parents=True, exist_ok=True)
    cmd = ["make", "-f", str(_flow_home() / "Makefile"),
           f"DESIGN_CONFIG={BLOCK_SRC / 'config.mk'}", f"WORK_HOME={flow}",
           f"NUM_CORES={cores}",
           # the flow runs the programs PATH names, as riglet's own checks do
           f"OPENROAD_EXE={shutil.which('openroad')}", f"OPENSTA_EXE={shutil.which('sta')}",
           f"YOSYS_EXE={shutil.which('yosys')}",
           "RIGLET_LEFS=" + " ".join(map(str, views["lef"])),
           "RIGLET_LIBS=" + " ".join(map(str, views["lib"])),
           "RIGLET_GDS=" + " ".join(map(str, views["gds"])),
           "RIGLET_CELLS=" + " ".join(cells or block_cells(views["lef"]))]
    log = work / "flow.log"
    stamp = work / "views.txt"
    stamp.unlink(missing_ok=True)
    t0 = time.time()
    with open(log, "w") as fh:
        p = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=work)
    dt = time.time() - t0
    final = [results_dir(work) / f"6_final.{x}" for x in ("gds", "odb", "v")]
    empty = [f.name for f in final if not f.is_file() or f.stat().st_size == 0]
    if p.returncode != 0 or empty:
        tail = log.read_text().splitlines()[-15:]
        raise BlockError(f"ORFS flow failed (exit {p.returncode}, {dt:.0f} s"
                         + (f"; no {', '.join(empty)}" if empty else "") + f"); see {log}\n"
                         + "\n".join(tail))
    stamp.write_text(views_stamp(views))
    return dt


def views_stamp(views):
    """Which view files a flow run used (checked before a run is reused)."""
    return "".join(f"{k} {p}\n" for k in sorted(views) for p in views[k])


# ---------------------------------------------------------------- checks

def _openroad(script_text, rundir, name):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    tcl = rundir / f"{name}.tcl"
    tcl.write_text(script_text)
    p = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(tcl)], cwd=rundir,
                       capture_output=True, text=True, timeout=600)
    (rundir / f"{name}.log").write_text(p.stdout + "\n--- stderr\n" + p.stderr)
    return p


def config_value(name, config=None):
    """The value block/config.mk gives `name` (`export NAME = v` or `?= v`)."""
    text = Path(config or BLOCK_SRC / "config.mk").read_text()
    m = re.search(rf"^(?:export\s+)?{re.escape(name)}\s*\??=\s*(.*?)\s*$", text, re.M)
    if not m:
        raise BlockError(f"{name} not set in {config or BLOCK_SRC / 'config.mk'}")
    return m.group(1)


def phys_per_cell():
    return int(config_value("RIGLET_PHYS_PER_CELL"))


def check_odb(work, rundir, odb=None, cells=None, facts=None):
    """Placement facts from the final ODB (default 6_final.odb of `work`);
    writes the power-aware netlist for LVS.

    Returns (ok, lines, lvs_v); facts (a dict), if given, gets 'placed'."""
    cells = CELLS if cells is None else tuple(cells)
    odb = Path(odb) if odb else results_dir(work) / "6_final.odb"
    lvs_v = Path(rundir) / f"{TOP}.pwr.v"
    lvs_v.unlink(missing_ok=True)
    script = f"""
read_db {{{odb}}}
set db [ord::get_db]
set b [ord::get_db_block]
foreach c {{{' '.join(cells)}}} {{
  set m [$db findMaster $c]
  if {{$m eq "NULL"}} {{ puts "RIGLET_MASTER $c missing"; continue }}
  set sig 0
  foreach mt [$m getMTerms] {{ if {{[$mt getSigType] ni {{POWER GROUND}}}} {{ set sig 1 }} }}
  puts "RIGLET_MASTER $c signal=$sig"
}}
foreach i [$b getInsts] {{
  set m [$i getMaster]
  if {{[string match riglet_* [$m getName]]}} {{
    set s [$m getSite]
    set sn [expr {{$s eq "NULL" ? "none" : [$s getName]}}]
    set bb [$i getBBox]
    set rs none
    foreach r [$b getRows] {{
      set rb [$r getBBox]
      if {{[$rb yMin] == [$bb yMin] && [$rb xMin] <= [$bb xMin] && [$rb xMax] >= [$bb xMax]
           && [[$r getSite] getName] eq $sn}} {{ set rs $sn; break }}
    }}
    puts "RIGLET_INST [$i getName] [$m getName] [$i getOrient] [$i getLocation] site=$sn row=$rs dt=[$i isDoNotTouch] [$i getPlacementStatus]"
  }}
}}
set rows 0
foreach r [$b getRows] {{ if {{[[$r getSite] getName] eq "{DH_SITE}"}} {{ incr rows }} }}
puts "DH_ROWS $rows"
puts "PLACEMENT_CHECK [catch {{check_placement -verbose}} msg] $msg"
write_verilog -include_pwr_gnd {{{lvs_v}}}
puts ODB_DONE
"""
    p = _openroad(script, rundir, "odb_check")
    out = p.stdout
    if "ODB_DONE" not in out or not lvs_v.is_file():
        return False, [f"flow: odb check failed, see {rundir}/odb_check.log"], None
    if re.search(r"\[ERROR DPL", p.stderr):
        out += "\nPLACEMENT_CHECK 1 (DPL error on stderr)"
    # detailed route: the last 'Number of violations' of 5_2_route must be 0
    route_log = logs_dir(work) / "5_2_route.log"
    viol = re.findall(r"Number of violations = (\d+)", route_log.read_text()) if route_log.is_file() else []
    ok, lines, placed = judge_odb(out, cells, phys_per_cell(), viol[-1] if viol else None)
    if viol[-1:] != ["0"]:
        lines.append(f"  (see {route_log})")
    if facts is not None:
        facts["placed"] = placed
    return ok, lines, lvs_v


def judge_odb(out, cells, per_phys, route_viol):
    """Judge the odb_check output (RIGLET_MASTER / RIGLET_INST / DH_ROWS /
    PLACEMENT_CHECK lines) and the last detailed-route violation count.

    Every cell of `cells` must be read (a master) and placed: a cell without
    signal pins (inserted by riglet_phys.tcl) at least `per_phys` times, the
    cells with signal pins (from the RTL) at least MIN_RIGLET_INSTS times
    together and each at least once; every riglet instance on a row of its
    cell's site (riglet_unitdh, or unithd for a single-height cell). Returns (ok, lines, placed) with placed = {cell: {"n": count,
    "signal": bool, "orient": {orient: count}}} for the cells of `cells`."""
    ok, lines = True, []
    masters = dict(re.findall(r"^RIGLET_MASTER (\S+) (\S+)", out, re.M))
    insts = re.findall(r"^RIGLET_INST (\S+) (\S+) (\S+) (-?\d+) (-?\d+) site=(\S+) row=(\S+) dt=(\d) (\S+)",
                       out, re.M)
    placed = {}
    for c in cells:
        sig = masters.get(c) == "signal=1"
        mine = [i for i in insts if i[1] == c]
        orient = {}
        for i in mine:
            orient[i[2]] = orient.get(i[2], 0) + 1
        placed[c] = {"n": len(mine), "signal": sig, "orient": dict(sorted(orient.items()))}
        if c not in masters or masters[c] == "missing":
            ok = False
            lines.append(f"flow: FAIL riglet cell {c} not in the design (no LEF read)")
        elif not mine:
            ok = False
            lines.append(f"flow: FAIL riglet cell {c} not placed (the block must use every cell riglet ships)")
        elif not sig and len(mine) < per_phys:
            ok = False
            lines.append(f"flow: FAIL riglet cell {c} placed {len(mine)} times (need {per_phys}, "
                         "RIGLET_PHYS_PER_CELL)")
    nsig = sum(v["n"] for v in placed.values() if v["signal"])
    if nsig < MIN_RIGLET_INSTS:
        ok = False
        lines.append(f"flow: only {nsig} riglet instances with signal pins (need {MIN_RIGLET_INSTS})")
    # each instance on a row of its own cell's site (riglet.cells.desc: riglet_unitdh
    # for the double-height cells, the kit's unithd for a single-height one)
    bad_site = [f"{i[0]} ({i[1]}: site {i[5]}, row {i[6]}, want {site_of(i[1])})"
                for i in insts if i[5] != site_of(i[1]) or i[6] != site_of(i[1])]
    if bad_site:
        ok = False
        lines.append(f"flow: riglet instances not on a row of their site: {bad_site}")
    m = re.search(r"^DH_ROWS (\d+)", out, re.M)
    dh_rows = int(m.group(1)) if m else 0
    if dh_rows == 0:
        ok = False
        lines.append(f"flow: no {DH_SITE} rows in the final ODB")
    pc = re.findall(r"^PLACEMENT_CHECK (\d+)", out, re.M)
    if not pc or any(v != "0" for v in pc):
        ok = False
        lines.append("flow: check_placement failed")
    if route_viol != "0":
        ok = False
        lines.append(f"flow: detailed route violations {route_viol if route_viol is not None else '?'}")
    head = [f"flow: {len(insts)} riglet instances, each on a row of its site ({dh_rows} {DH_SITE} rows), "
            f"route violations {route_viol if route_viol is not None else '?'}"]
    for c, v in placed.items():
        how = "RTL" if v["signal"] else "riglet_phys.tcl"
        head.append(f"placed {c}: {v['n']} ({how}; "
                    + (", ".join(f"{o} {n}" for o, n in v["orient"].items()) or "none") + ")")
    return ok, head + lines, placed


def check_gds_cells(gds, placed, view_gds):
    """Each placed riglet cell is in the merged GDS's top cell as often as in
    the ODB, and its cell there holds the same shapes (count per layer) as
    the view GDS it came from (the merge used real layout, not an abstract).
    Returns (ok, lines)."""
    import klayout.db as db

    def shapes(ly, cell):
        out = {}
        for li in ly.layer_indexes():
            n, it = 0, cell.begin_shapes_rec(li)
            while not it.at_end():
                n += 1
                it.next()
            if n:
                info = ly.get_info(li)
                out[(info.layer, info.datatype)] = n
        return out

    ok, lines = True, []
    if not Path(gds).is_file():
        return False, [f"GDS: no merged GDS {gds}"]
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    if top is None:
        return False, [f"GDS: no cell {TOP} in {gds}"]
    counts = {}
    for inst in top.each_inst():
        counts[inst.cell.name] = counts.get(inst.cell.name, 0) + inst.cell_inst.size()
    views = {}
    for f in view_gds:
        vl = db.Layout()
        vl.read(str(f))
        for c in vl.each_cell():
            views.setdefault(c.name, (vl, c))
    for c, v in placed.items():
        n = counts.get(c, 0)
        merged = ly.cell(c)
        got = shapes(ly, merged) if merged is not None else {}
        want = shapes(*views[c]) if c in views else None
        good = n == v["n"] and bool(got) and got == want
        lines.append(f"GDS {c}: {n} instances in the merged GDS (ODB {v['n']}), "
                     f"{sum(got.values())} shapes" + ("" if good else " FAIL")
                     + ("" if want is None or got == want else " (cell differs from its view GDS)")
                     + (" (no view GDS)" if want is None else ""))
        ok &= good
    return ok, lines


def pins_to_drawing(gds_in, gds_out):
    """Copy every datatype-16 (pin) shape to datatype 20 (drawing) for the KLayout deck."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds_in))
    Path(gds_out).parent.mkdir(parents=True, exist_ok=True)
    for li in list(ly.layer_indexes()):
        info = ly.get_info(li)
        if info.datatype == 16:
            tgt = ly.layer(info.layer, 20)
            for c in ly.each_cell():
                c.shapes(tgt).insert(c.shapes(li))
    ly.write(str(gds_out))
    return Path(gds_out)


def check_drc(gds, rundir, threads=1):
    """(ok, lines, {tool: count}) for Magic drc(full) and the kit KLayout deck."""
    from riglet.signoff import drc
    from riglet.signoff._tools import SignoffError, need_file
    rundir = Path(rundir)
    lines, counts, ok = [], {}, True
    try:
        r = drc.magic_drc(gds, TOP, rundir / "magic_drc")
        counts["magic"] = r.count
        lines.append(f"DRC magic drc(full): {r.count} {r.by_rule if r.count else ''}".rstrip())
        ok &= r.ok
    except SignoffError as e:
        ok = False
        counts["magic"] = None
        lines.append(f"DRC magic: no result: {e}")
    try:
        need_file(gds, "klayout_drc")
        kg = pins_to_drawing(gds, rundir / "klayout_drc" / f"{TOP}.pins20.gds")
        r = drc.klayout_drc(kg, TOP, rundir / "klayout_drc", threads=threads)
        counts["klayout"] = r.count
        lines.append(f"DRC klayout sky130A_mr (feol beol offgrid): {r.count} "
                     f"{r.by_rule if r.count else ''}".rstrip())
        ok &= r.ok
    except SignoffError as e:
        ok = False
        counts["klayout"] = None
        lines.append(f"DRC klayout: no result: {e}")
    return ok, lines, counts


def cdl_devices(cdls):
    """{subckt: number of device lines} over CDL/SPICE files (X, M, R, C, D, Q)."""
    out = {}
    for f in cdls:
        text = re.sub(r"\n\+", " ", Path(f).read_text())
        for m in re.finditer(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.M | re.I | re.S):
            out[m.group(1)] = sum(1 for ln in m.group(2).splitlines()[1:]
                                  if ln[:1].upper() in ("X", "M", "R", "C", "D", "Q"))
    return out


def verilog_instances(v, cell):
    """Number of instances of `cell` in a structural Verilog netlist."""
    return len(re.findall(rf"^\s*{re.escape(cell)}\s+\S+\s*\(", Path(v).read_text(), re.M))


def check_lvs(gds, lvs_v, cdls, rundir, cells=None, facts=None):
    """(ok, lines): Magic extraction + netgen against kit spice + our CDL + lvs_v.

    Besides netgen's verdict (lvs.json) the top must be a unique match
    (lvs.out), and every riglet cell with devices must be compared as a cell,
    as many instances on each side as lvs_v holds. A cell without devices (the
    tap) is flattened by netgen: LVS cannot see it (placement is checked from
    the ODB and the merged GDS); it must still be in lvs_v."""
    from riglet.signoff import extract, lvs
    from riglet.signoff._tools import SignoffError
    import json
    cells = CELLS if cells is None else tuple(cells)
    rundir = Path(rundir)
    try:
        spice = extract.extract_lvs(gds, TOP, rundir / "extract")
    except SignoffError as e:
        return False, [f"LVS: extraction failed: {e}"]
    schem = [kit.hd_file("spice/sky130_fd_sc_hd.spice"), *cdls, lvs_v]
    r = lvs.lvs(spice, TOP, schem, TOP, rundir / "netgen")
    lines = [r.summary] + [f"  {d}" for d in r.details[:10]]
    ok = r.ok
    # a unique match of the top (netgen can match with unresolved symmetries)
    out = rundir / "netgen" / "lvs.out"
    final = re.findall(r"^Final result:\s*(.*)$", out.read_text(), re.M) if out.is_file() else []
    unique = bool(final) and final[-1].strip() == "Circuits match uniquely."
    lines.append(f"LVS final result: {final[-1].strip() if final else 'none'}")
    if not unique:
        ok = False
        lines.append("LVS: FAIL: not a unique match")
    if facts is not None:
        facts["lvs"] = "unique match" if ok else "FAIL"
    # the riglet cells with devices must be compared as cells, not vanish
    ndev = cdl_devices(cdls)
    try:
        data = json.loads((rundir / "netgen" / "lvs.json").read_text())
        top = next(c for c in data if c.get("name", [None])[0] == TOP)
        lay, sch = ({n: k for n, k in d} for d in top["devices"])
    except (OSError, ValueError, StopIteration, KeyError, TypeError) as e:
        return False, lines + [f"LVS: cannot read top comparison from lvs.json: {e!r}"]
    compared = 0
    for c in cells:
        nv = verilog_instances(lvs_v, c)
        if c not in ndev:
            ok = False
            lines.append(f"LVS {c}: FAIL: no .subckt {c} in the CDL given")
            continue
        if nv == 0:
            ok = False
            lines.append(f"LVS {c}: FAIL: not in the power-aware netlist")
        if ndev[c] == 0:
            lines.append(f"LVS {c}: no devices, flattened by netgen; its {nv} instances are "
                         "checked from the ODB and the merged GDS")
            continue
        nl, ns = lay.get(c, 0), sch.get(c, 0)
        compared += nl
        lines.append(f"LVS {c}: {nl} layout / {ns} schematic instances compared as cells")
        if nl != nv or ns != nv:
            ok = False
            lines.append(f"LVS {c}: FAIL: expected {nv} (the netlist's instances) on both sides "
                         "(a cell flattened away would pass vacuously)")
    if compared < MIN_RIGLET_INSTS:
        ok = False
        lines.append(f"LVS: FAIL: only {compared} riglet cells with devices compared as cells "
                     f"(need {MIN_RIGLET_INSTS})")
    if facts is not None and not ok:
        facts["lvs"] = "FAIL"
    return ok, lines


def check_sta(work, libs, rundir, cells=None, facts=None):
    """(ok, lines): OpenSTA reads kit + our Liberty, times the riglet arcs of
    the riglet cells with signal pins (`cells`, default: those of CELLS
    whose LEF has signal pins; the tap and decap have no arcs)."""
    if cells is None:
        lefs = find_views()["lef"]
        cells = signal_cells(lefs, block_cells(lefs))
    res = results_dir(work)
    spef = res / "6_final.spef"
    hd_lib = kit.hd_file("lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    script = [f"read_liberty {{{hd_lib}}}"]
    script += [f"read_liberty {{{lib}}}" for lib in libs]
    script += [f"read_verilog {{{res / '6_final.v'}}}", f"link_design {TOP}",
               f"read_sdc {{{res / '6_final.sdc'}}}"]
    if spef.is_file():
        script.append(f"read_spef {{{spef}}}")
    from riglet.cells.desc import describe
    arcs_of = {c: [(a.related, a.pin) for a in describe(c).delay_arcs()] for c in cells}
    tcl_arcs = " ".join(f"{c} {{{' '.join(f'{a} {b}' for a, b in arcs_of[c])}}}" for c in cells)
    tcl_outs = " ".join(f"{c} {{{' '.join(describe(c).outputs)}}}" for c in cells)
    script.append(f"""
array set arcs {{{tcl_arcs}}}
array set outs {{{tcl_outs}}}
set n 0
set qpins {{}}
foreach c [get_cells -hierarchical *] {{
  set ref [get_property $c ref_name]
  if {{![info exists arcs($ref)]}} continue
  incr n
  set cn [get_full_name $c]
  foreach o $outs($ref) {{ lappend qpins {{*}}[get_pins -quiet $cn/$o] }}
  foreach {{from to}} $arcs($ref) {{
    set p1 [get_pins -quiet $cn/$from]; set p2 [get_pins -quiet $cn/$to]
    puts "RIGLET_ARC $cn $ref $from $to"
    if {{[llength $p1] == 0 || [llength $p2] == 0}} {{ puts "MISSING_PIN"; continue }}
    report_dcalc -from $p1 -to $p2 -digits 4
  }}
}}
puts "RIGLET_CELLS $n"
puts "WNS_SETUP [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "WNS_HOLD [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -through $qpins -format full -digits 3 -path_delay max
report_checks -path_delay min -digits 3
puts STA_DONE
""")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    tcl = rundir / "sta.tcl"
    tcl.write_text("\n".join(script))
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], cwd=rundir,
                       capture_output=True, text=True, timeout=600)
    out = p.stdout + p.stderr
    (rundir / "sta.log").write_text(out)
    lines, ok = [], True
    if "STA_DONE" not in out:
        return False, [f"STA: no result, see {rundir / 'sta.log'}"]
    errs = [ln for ln in out.splitlines() if re.match(r"(Error|Warning): .*(not found|unknown|No liberty)", ln)]
    if errs:
        ok = False
        lines += [f"STA: {e}" for e in errs[:5]]
    ncell = int(re.search(r"^RIGLET_CELLS (\d+)", out, re.M).group(1))
    # per arc: 'report_dcalc' prints table values; pick the delay lines
    arcs = parse_dcalc(out)
    for key in sorted(arcs):
        lines.append(f"STA arc {key[0]} ({key[1]}) {key[2]}->{key[3]}: " + ", ".join(f"{k} {v:.3f} ns" for k, v in arcs[key].items()))
    timed = {k for k, v in arcs.items() if v}
    placed = {k[1] for k in arcs}
    want = {(c, a, b) for c in placed for a, b in arcs_of.get(c, ())}
    have = {(k[1], k[2], k[3]) for k in timed}
    if ncell < MIN_RIGLET_INSTS:
        ok = False
        lines.append(f"STA: only {ncell} riglet cells linked")
    if not want <= have:
        ok = False
        lines.append(f"STA: riglet arcs not timed: {sorted(want - have)}")
    ws = float(re.search(r"^WNS_SETUP (\S+)", out, re.M).group(1))
    wh = float(re.search(r"^WNS_HOLD (\S+)", out, re.M).group(1))
    lines.insert(0, f"STA: {ncell} riglet cells linked; worst slack setup {ws:.3f} ns, hold {wh:.3f} ns"
                    f"{' (with 6_final.spef)' if spef.is_file() else ''}")
    if ws < 0 or wh < 0:
        ok = False
        lines.append("STA: negative slack")
    if facts is not None:
        facts["sta"] = {"cells": ncell, "setup": ws, "hold": wh, "spef": spef.is_file()}
    return ok, lines


def parse_dcalc(out):
    """{(inst, ref, from, to): {'rise': ns, 'fall': ns}} (output edge) from the RIGLET_ARC blocks."""
    arcs, key, edge = {}, None, None
    for ln in out.splitlines():
        m = re.match(r"^RIGLET_ARC (\S+) (\S+) (\S+) (\S+)\s*$", ln)
        if m:
            key, edge = m.groups(), None
            arcs[key] = {}
            continue
        if key is None:
            continue
        if ln.startswith("RIGLET_CELLS"):
            key = None
            continue
        m = re.match(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$", ln)
        if m:
            edge = "rise" if m.group(4) == "^" else "fall"
            if (m.group(1), m.group(3)) != key[2:]:
                edge = None
            continue
        m = re.match(r"^Delay = ([-0-9.eE]+)", ln)
        if m and edge:
            arcs[key].setdefault(edge, float(m.group(1)))
    return arcs


def run_checks(work, views, cores=1, facts=None):
    """All checks on a finished flow in `work`. Returns (ok, lines); `facts`
    (a dict), if given, gets the measured figures for the report."""
    work = Path(work)
    facts = {} if facts is None else facts
    chk = work / "checks"
    if chk.exists():
        shutil.rmtree(chk)
    gds = results_dir(work) / "6_final.gds"
    cells = block_cells(views["lef"])
    sig = signal_cells(views["lef"], cells)
    facts["cells"] = cells
    facts["no_lef"] = tuple(c for c in CELLS if c not in cells)
    all_ok, lines = True, []
    if facts["no_lef"]:
        lines.append("cells not in the block (no LEF yet): " + " ".join(facts["no_lef"]))
    ok, ls, lvs_v = check_odb(work, chk / "odb", cells=cells, facts=facts)
    all_ok &= ok
    lines += ls
    ok, ls = check_gds_cells(gds, facts.get("placed", {}), views["gds"])
    all_ok &= ok
    lines += ls
    ok, ls, facts["drc"] = check_drc(gds, chk, threads=cores)
    all_ok &= ok
    lines += ls
    if lvs_v is None:
        all_ok = False
        facts["lvs"] = "not run"
        lines.append("LVS: skipped, no power-aware netlist")
    else:
        ok, ls = check_lvs(gds, lvs_v, views["cdl"], chk / "lvs", cells=cells, facts=facts)
        all_ok &= ok
        lines += ls
    ok, ls = check_sta(work, views["lib"], chk / "sta", cells=sig, facts=facts)
    all_ok &= ok
    lines += ls
    facts["ok"] = all_ok
    return all_ok, lines


def _rel(p):
    p = Path(p)
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def _commit():
    """The repository's commit (with -dirty for uncommitted changes), or 'unknown'."""
    try:
        p = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                           capture_output=True, text=True, timeout=30)
        return p.stdout.strip() or "unknown"
    except (OSError, subprocess.SubprocessError):
        return "unknown"


def report_text(facts):
    """reports/block.md from the figures of one measured run (facts of run_checks/main)."""
    L = ["# Routed block: riglet cells among sky130_fd_sc_hd", "",
         "Written by `riglet block` (riglet/block.py, report_text) from the run it "
         f"measured at commit {_commit()}; numbers are not typed by hand.", "",
         f"Verdict: **{'PASS' if facts.get('ok') else 'FAIL'}**. ORFS sky130hd, "
         + (f"flow {facts['flow_s']:.0f} s on NUM_CORES={facts['cores']}, " if "flow_s" in facts else "")
         + f"whole run {facts.get('total_s', 0):.0f} s.", "",
         "| riglet cell | placed | orientations | how |", "|---|---|---|---|"]
    for c, v in facts.get("placed", {}).items():
        L.append(f"| {c} | {v['n']} | " + (", ".join(f"{o} {n}" for o, n in v["orient"].items()) or "-")
                 + f" | {'RTL instance' if v['signal'] else 'inserted by block/riglet_phys.tcl (FIXED)'} |")
    drc = facts.get("drc", {})
    sta = facts.get("sta", {})
    fmt = (lambda v: "no result" if v is None else str(v))
    for c in facts.get("no_lef", ()):
        L.append(f"| {c} | 0 | - | not in the block: no LEF yet |")
    L += ["", "| check on the merged GDS | result |", "|---|---|",
          f"| Magic drc(full) errors | {fmt(drc.get('magic'))} |",
          f"| KLayout sky130A_mr (feol beol offgrid) errors | {fmt(drc.get('klayout'))} |",
          f"| netgen LVS (Magic extraction vs power-aware netlist) | {facts.get('lvs', 'not run')} |"]
    if sta:
        L += [f"| OpenSTA worst setup slack (tt, {'SPEF' if sta['spef'] else 'no SPEF'}) | {sta['setup']:.3f} ns |",
              f"| OpenSTA worst hold slack | {sta['hold']:.3f} ns |"]
    if facts.get("views"):
        L += ["", "Views used:", ""]
        for k, paths in facts["views"].items():
            L.append(f"- {k}: " + ", ".join(f"`{_rel(p)}`" for p in paths))
    L += ["", "A cell without devices (the tap) is flattened by netgen, so LVS cannot see it; "
          "its placement is checked from the final ODB and its instances and shapes in the merged GDS.",
          ""]
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="riglet block", description=__doc__.split("\n")[0])
    ap.add_argument("--work", default=str(work_dir()), help="run folder (default build/block)")
    ap.add_argument("--checks-only", action="store_true", help="check an existing flow run")
    ap.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)),
                    help="NUM_CORES (default: the CPUs this process may use)")
    ap.add_argument("--view", action="append", default=[], metavar="KIND=PATH",
                    help="override a view (lef, lib, gds, cdl); repeat for several files")
    ap.add_argument("--report", default=str(ROOT / "reports" / "block.md"),
                    help="write the measured figures here after a full run ('' for none)")
    a = ap.parse_args(argv)
    ov = None if not a.view else {}
    for v in a.view:
        k, _, p = v.partition("=")
        if k not in VIEWS or not p:
            ap.error(f"--view {v}: KIND must be one of {', '.join(VIEWS)}")
        ov.setdefault(k, []).append(p)
    t0 = time.time()
    facts = {"cores": a.cores}
    try:
        kit.kit_root()
        missing = [t for t in TOOLS if shutil.which(t) is None]
        if missing:
            raise BlockError(f"tool(s) not found on PATH: {', '.join(missing)}")
        views = find_views(ov)
        facts["views"] = views
        inside = block_cells(views["lef"])
        print("cells: " + " ".join(inside)
              + "".join(f" (not {c}: no LEF yet)" for c in CELLS if c not in inside))
        for k in VIEWS:
            print(f"view {k}: " + " ".join(str(p) for p in views[k]))
        if not a.checks_only:
            facts["flow_s"] = run_flow(views, a.work, a.cores)
            print(f"flow: ORFS sky130hd finished in {facts['flow_s']:.0f} s (NUM_CORES={a.cores})")
        ok, lines = run_checks(a.work, views, a.cores, facts)
    except BlockError as e:
        print(f"BLOCK FAIL: {e}", file=sys.stderr)
        return 2
    for ln in lines:
        print(ln)
    facts["total_s"] = time.time() - t0
    if a.report and not a.checks_only:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text(report_text(facts))
        print(f"report: {a.report}")
    print(f"block: {'PASS' if ok else 'FAIL'} in {facts['total_s']:.0f} s")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
