"""The routed test block: OpenROAD-flow-scripts (sky130hd) with riglet's
double-height cells among kit hd cells, then sign-off of the merged GDS.

    python -m riglet.block            # flow + all checks (make -C block does this)
    python -m riglet.block --checks-only

Flow inputs live in block/ (config.mk, RTL, SDC, hook Tcl). Everything the
flow writes goes to build/block/ (never committed). The cell views are found
under lib/ and build/ (see VIEWS); --view KIND=PATH overrides one (e.g. to
try a placeholder). Checks, each judged from the tool's result, never from
its exit code:
  * flow: riglet instances >= 4 on riglet_unitdh rows, placement legal,
    detailed route 0 violations (read from the final ODB and the route log);
  * Magic drc(full) and the kit KLayout deck (feol, beol, offgrid; pin
    datatype 16 copied to 20 first) on the merged 6_final.gds: 0 each;
  * netgen LVS of the Magic extraction against [kit hd spice, our CDL,
    write_verilog -include_pwr_gnd of 6_final.odb], read from lvs.json, and
    the riglet cells must be compared as cells (not flattened away);
  * OpenSTA with our Liberty: the riglet arcs (D->Q, GATE->Q) are timed and
    setup/hold slacks are not negative.
Exit status 0 only if every check passes.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from riglet import kit
from riglet.paths import BUILD, ROOT

BLOCK_SRC = ROOT / "block"
TOP = "riglet_block"
DH_SITE = "riglet_unitdh"
MIN_RIGLET_INSTS = 4

# Cells of ours the block uses, and where their views may be (first found wins).
CELLS = ("riglet_dicelat_1",)
VIEWS = {
    "lef": ["lib/{c}/{c}.lef", "build/{c}/{c}.lef"],
    "lib": ["lib/{c}/{c}__tt.lib", "lib/{c}/{c}__tt_025C_1v80.lib", "lib/{c}/{c}.lib",
            "build/{c}/{c}__tt.lib"],
    "gds": ["build/{c}/{c}.gds", "lib/{c}/{c}.gds"],
    "cdl": ["lib/{c}/{c}.cdl", "build/{c}/{c}.cdl"],
}


class BlockError(RuntimeError):
    pass


def find_views(overrides=None):
    """{kind: [paths]} for every cell of CELLS; raise BlockError naming what is missing."""
    if overrides is None:
        # RIGLET_BLOCK_VIEWS="gds=/a.gds lef=/a.lef ..." (development with other views)
        overrides = {}
        for tok in os.environ.get("RIGLET_BLOCK_VIEWS", "").split():
            k, _, p = tok.partition("=")
            if k in VIEWS and p:
                overrides.setdefault(k, []).append(p)
    out, missing = {}, []
    for kind, pats in VIEWS.items():
        if kind in overrides:
            out[kind] = [Path(p).resolve() for p in overrides[kind]]
            missing += [f"{kind}: {p}" for p in out[kind] if not p.is_file()]
            continue
        out[kind] = []
        for c in CELLS:
            hit = next((ROOT / p.format(c=c) for p in pats if (ROOT / p.format(c=c)).is_file()), None)
            if hit is None:
                missing.append(f"{kind} of {c}: one of " + ", ".join(p.format(c=c) for p in pats))
            else:
                out[kind].append(hit)
    if missing:
        raise BlockError("cell views missing:\n  " + "\n  ".join(missing))
    return out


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


def run_flow(views, work, cores):
    """Run ORFS from scratch in work/flow; return seconds. Raises BlockError on failure."""
    work = Path(work)
    flow = work / "flow"
    if flow.exists():
        shutil.rmtree(flow)
    work.mkdir(parents=True, exist_ok=True)
    cmd = ["make", "-f", str(_flow_home() / "Makefile"),
           f"DESIGN_CONFIG={BLOCK_SRC / 'config.mk'}", f"WORK_HOME={flow}",
           f"NUM_CORES={cores}",
           "RIGLET_LEFS=" + " ".join(map(str, views["lef"])),
           "RIGLET_LIBS=" + " ".join(map(str, views["lib"])),
           "RIGLET_GDS=" + " ".join(map(str, views["gds"])),
           "RIGLET_CELLS=" + " ".join(CELLS)]
    log = work / "flow.log"
    stamp = work / "views.txt"
    stamp.unlink(missing_ok=True)
    t0 = time.time()
    with open(log, "w") as fh:
        p = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=work)
    dt = time.time() - t0
    if p.returncode != 0 or not (results_dir(work) / "6_final.gds").is_file():
        tail = log.read_text().splitlines()[-15:]
        raise BlockError(f"ORFS flow failed (exit {p.returncode}, {dt:.0f} s); see {log}\n"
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


def check_odb(work, rundir):
    """Placement facts from 6_final.odb; writes the power-aware netlist lvs.v.

    Returns (ok, lines, lvs_v)."""
    odb = results_dir(work) / "6_final.odb"
    lvs_v = Path(rundir) / f"{TOP}.pwr.v"
    lvs_v.unlink(missing_ok=True)
    script = f"""
read_db {{{odb}}}
set b [ord::get_db_block]
set n 0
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
    lines, ok = [], True
    if "ODB_DONE" not in out or not lvs_v.is_file():
        return False, [f"flow: odb check failed, see {rundir}/odb_check.log"], None
    insts = re.findall(r"^RIGLET_INST (\S+) (\S+) (\S+) (\d+) (\d+) site=(\S+) row=(\S+) dt=(\d) (\S+)",
                       out, re.M)
    bad_site = [i[0] for i in insts if i[5] != DH_SITE]
    if len(insts) < MIN_RIGLET_INSTS:
        ok = False
        lines.append(f"flow: only {len(insts)} riglet instances (need {MIN_RIGLET_INSTS})")
    if bad_site:
        ok = False
        lines.append(f"flow: riglet instances not on site {DH_SITE}: {bad_site}")
    dh_rows = int(re.search(r"^DH_ROWS (\d+)", out, re.M).group(1))
    if dh_rows == 0:
        ok = False
        lines.append(f"flow: no {DH_SITE} rows in the final ODB")
    m = re.search(r"^PLACEMENT_CHECK (\d+)", out, re.M)
    if not m or m.group(1) != "0" or re.search(r"\[ERROR DPL", out + p.stderr):
        ok = False
        lines.append("flow: check_placement failed")
    # detailed route: the last 'Number of violations' of 5_2_route must be 0
    route_log = logs_dir(work) / "5_2_route.log"
    viol = re.findall(r"Number of violations = (\d+)", route_log.read_text()) if route_log.is_file() else []
    if not viol or viol[-1] != "0":
        ok = False
        lines.append(f"flow: detailed route violations {viol[-1] if viol else '?'} (see {route_log})")
    lines.insert(0, f"flow: {len(insts)} riglet instances on {dh_rows} {DH_SITE} rows "
                    f"({', '.join(sorted({i[1] for i in insts}))}), route violations "
                    f"{viol[-1] if viol else '?'}")
    return ok, lines, lvs_v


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


def check_lvs(gds, lvs_v, cdls, rundir):
    """(ok, lines): Magic extraction + netgen against kit spice + our CDL + lvs_v."""
    from riglet.signoff import extract, lvs
    from riglet.signoff._tools import SignoffError
    import json
    rundir = Path(rundir)
    try:
        spice = extract.extract_lvs(gds, TOP, rundir / "extract")
    except SignoffError as e:
        return False, [f"LVS: extraction failed: {e}"]
    schem = [kit.hd_file("spice/sky130_fd_sc_hd.spice"), *cdls, lvs_v]
    r = lvs.lvs(spice, TOP, schem, TOP, rundir / "netgen")
    lines = [r.summary] + [f"  {d}" for d in r.details[:10]]
    ok = r.ok
    # the riglet cells must be compared as cells with devices, not vanish
    try:
        data = json.loads((rundir / "netgen" / "lvs.json").read_text())
        top = next(c for c in data if c.get("name", [None])[0] == TOP)
        lay, sch = ({n: k for n, k in d} for d in top["devices"])
        for c in CELLS:
            nl, ns = lay.get(c, 0), sch.get(c, 0)
            lines.append(f"LVS {c}: {nl} layout / {ns} schematic instances compared")
            if nl < MIN_RIGLET_INSTS or nl != ns:
                ok = False
                lines.append(f"LVS {c}: FAIL: expected >= {MIN_RIGLET_INSTS} on both sides "
                             "(a cell without devices is flattened away and passes vacuously)")
    except (OSError, ValueError, StopIteration, KeyError, TypeError) as e:
        ok = False
        lines.append(f"LVS: cannot read top comparison from lvs.json: {e!r}")
    return ok, lines


def check_sta(work, libs, rundir):
    """(ok, lines): OpenSTA reads kit + our Liberty, times the riglet arcs."""
    res = results_dir(work)
    spef = res / "6_final.spef"
    hd_lib = kit.hd_file("lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
    script = [f"read_liberty {{{hd_lib}}}"]
    script += [f"read_liberty {{{lib}}}" for lib in libs]
    script += [f"read_verilog {{{res / '6_final.v'}}}", f"link_design {TOP}",
               f"read_sdc {{{res / '6_final.sdc'}}}"]
    if spef.is_file():
        script.append(f"read_spef {{{spef}}}")
    script.append(f"""
set n 0
set qpins {{}}
foreach c [get_cells -hierarchical *] {{
  set ref [get_property $c ref_name]
  if {{![string match riglet_* $ref]}} continue
  incr n
  set cn [get_full_name $c]
  lappend qpins {{*}}[get_pins -quiet $cn/Q]
  foreach {{from to}} {{D Q GATE Q}} {{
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
    want = {(a, b) for a, b in (("D", "Q"), ("GATE", "Q"))}
    have = {(k[2], k[3]) for k in timed}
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


def run_checks(work, views, cores=1):
    """All checks on a finished flow in `work`. Returns (ok, lines)."""
    work = Path(work)
    chk = work / "checks"
    if chk.exists():
        shutil.rmtree(chk)
    gds = results_dir(work) / "6_final.gds"
    all_ok, lines = True, []
    ok, ls, lvs_v = check_odb(work, chk / "odb")
    all_ok &= ok
    lines += ls
    ok, ls, _ = check_drc(gds, chk, threads=cores)
    all_ok &= ok
    lines += ls
    if lvs_v is None:
        all_ok = False
        lines.append("LVS: skipped, no power-aware netlist")
    else:
        ok, ls = check_lvs(gds, lvs_v, views["cdl"], chk / "lvs")
        all_ok &= ok
        lines += ls
    ok, ls = check_sta(work, views["lib"], chk / "sta")
    all_ok &= ok
    lines += ls
    return all_ok, lines


def main(argv=None):
    ap = argparse.ArgumentParser(prog="riglet block", description=__doc__.split("\n")[0])
    ap.add_argument("--work", default=str(work_dir()), help="run folder (default build/block)")
    ap.add_argument("--checks-only", action="store_true", help="check an existing flow run")
    ap.add_argument("--cores", type=int, default=os.cpu_count() or 1, help="NUM_CORES (default nproc)")
    ap.add_argument("--view", action="append", default=[], metavar="KIND=PATH",
                    help="override a view (lef, lib, gds, cdl); repeat for several files")
    a = ap.parse_args(argv)
    ov = None if not a.view else {}
    for v in a.view:
        k, _, p = v.partition("=")
        if k not in VIEWS or not p:
            ap.error(f"--view {v}: KIND must be one of {', '.join(VIEWS)}")
        ov.setdefault(k, []).append(p)
    t0 = time.time()
    try:
        kit.kit_root()
        views = find_views(ov)
        for k in VIEWS:
            print(f"view {k}: " + " ".join(str(p) for p in views[k]))
        if not a.checks_only:
            dt = run_flow(views, a.work, a.cores)
            print(f"flow: ORFS sky130hd finished in {dt:.0f} s (NUM_CORES={a.cores})")
        ok, lines = run_checks(a.work, views, a.cores)
    except BlockError as e:
        print(f"BLOCK FAIL: {e}", file=sys.stderr)
        return 2
    for ln in lines:
        print(ln)
    print(f"block: {'PASS' if ok else 'FAIL'} in {time.time() - t0:.0f} s")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
