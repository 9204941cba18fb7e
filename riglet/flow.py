"""CI sign-off: every cell rebuilt from source and put through every check.

One line per step with its figure (``[step] cell name PASS|FAIL figure
(seconds)``); the step times also go to build/signoff_times.tsv for the
report. Returns False if any step failed.
"""
import math
import shutil
import time
from pathlib import Path

from riglet import cells
from riglet.build import build_cell, out_dir
from riglet.cells.desc import describe
from riglet.paths import BUILD, LIB
from riglet.signoff.checks import Step, contacts_step, drc_steps, lvs_step, tie_step


def _timed(cell, name, fn):
    t0 = time.time()
    try:
        ok, fig = fn()
    except Exception as e:       # a check that cannot produce a result has failed
        ok, fig = False, f"error: {type(e).__name__}: {str(e)[:300]}"
    return Step(cell, name, ok, fig, time.time() - t0)


def physical(cell, b, tap):
    run = out_dir(cell) / "run"
    shutil.rmtree(run, ignore_errors=True)
    steps = drc_steps(cell, b["gds"], tap, run, array=True)
    if cells.has_devices(cell):
        steps.append(lvs_step(cell, b["gds"], b["cdl"], run))
    else:
        steps.append(tie_step(cell, b["gds"], run))
    return steps


def storage_step(cell):
    from riglet.signoff import storage
    mod = cells.CELLS[cell]

    def fn():
        ok, res = storage.check(cells.built(cell, "kit"), mod.STORAGE_PAIRS)
        return ok, "; ".join(f"{a} rows {ra} / {c} rows {rc}: {d:.3f} um" for a, c, ra, rc, d in res)
    return _timed(cell, "storage_pairs", fn)


def xor_step(cell, b):
    from riglet.signoff import xor

    def fn():
        res = xor.kit_xor(b["gds"], cell)
        return res.ok, f"equal to {len(res.equal)} of {res.compared} kit cells (closest {res.closest})"
    return _timed(cell, "kit_xor", fn)


def abut_steps(cell, b):
    """S8: the cell among sky130_fd_sc_hd cells (riglet.signoff.checks.abut_step), in
    each rule mode; the relaxed build goes to build/relaxed/. (An error is a FAIL of
    the planned steps it leaves without a result: signoff_cell's _group.)"""
    from riglet.signoff.checks import abut_step
    from riglet.tech.rules import MODES
    steps = []
    for mode in MODES:
        gds = b["gds"] if mode == "kit" else build_cell(cell, mode, root=BUILD / mode)["gds"]
        steps.append(abut_step(cell, gds, mode, out_dir(cell) / "run"))
    return steps


def lef_step(cell, vd):
    from riglet.signoff import lef

    def fn():
        committed = LIB / cell / f"{cell}.lef"
        diffs = lef.compare_lef(committed, vd / f"{cell}.lef")
        return not diffs, ("regenerated LEF equals lib/" if not diffs else "; ".join(diffs[:5]))
    return _timed(cell, "lef_compare", fn)


def timing_steps(cell, b, vd):
    """Functional sim at tt/ss, Liberty regen + compare, one arc re-simulated,
    Verilog delays from Liberty, OpenSTA reads the Liberty."""
    from riglet.signoff import extract, liberty, sim, verilog
    from riglet.views import CORNERS
    steps = []
    run = out_dir(cell) / "run"
    rc = extract.extract_rc(b["gds"], cell, run / "rc")

    def func():
        res = sim.check_function(rc, cell, CORNERS, workdir=run / "sim")
        fig = ", ".join(f"{c}: {len(res.mismatches.get(c, []))} mismatches of {len(res.samples.get(c, []))}"
                        for c in CORNERS)
        if res.errors:
            fig += f" errors {res.errors}"
        return res.passed, fig + " (RC-extracted netlist vs Icarus run of the Verilog model)"
    steps.append(_timed(cell, "function_tt_ss", func))

    if describe(cell).state and getattr(cells.CELLS[cell], "STORAGE_PAIRS", None):
        def upset():
            res = sim.check_upset(rc, cell, CORNERS, workdir=run / "upset")
            return res.passed, res.summary() + " (each storage node struck, both values, tt and ss)"
        steps.append(_timed(cell, "upset_single_node", upset))

    for c in CORNERS:
        name = liberty.liberty_name(cell, c)

        def cmp(c=c, name=name):
            probs = liberty.compare_liberty(LIB / cell / name, vd / name, cell)
            f = liberty.read_figures(vd / name, cell)
            dl = {k: v for k, v in f.items() if k.endswith("cell_rise[1,1]") or k.endswith("cell_fall[1,1]")}
            figs = ", ".join(f"{k.split('/')[1].split(':')[0]}->{k.split('/')[0]} "
                             f"{k.split('/')[-1][5:9]} {v * 1000:.1f} ps" for k, v in sorted(dl.items()))
            head = f"{len(probs)} figures off" if probs else "all figures within 1% / 0.5 ps"
            return not probs, f"{head}; at slew[1], load[1]: {figs}" + (f"; {probs[:3]}" if probs else "")
        steps.append(_timed(cell, f"liberty_{c}", cmp))

    def resim():
        # the clock's arc where the cell has one, else its first arc
        arcs = describe(cell).delay_arcs()
        arc = next((a for a in arcs if a.related == describe(cell).clock), arcs[0])
        chk = liberty.resim_arc(vd / liberty.liberty_name(cell, "tt"), rc, "tt", arc.related,
                                "cell_rise", 1, 1, cell=cell, workdir=run / "resim", out=arc.pin)
        return chk.passed, str(chk)
    steps.append(_timed(cell, "resim_arc", resim))

    def vlog():
        probs = verilog.check_model_delays(LIB / cell / f"{cell}.v", LIB / cell / liberty.liberty_name(cell, "tt"), cell)
        same = (LIB / cell / f"{cell}.v").read_text() == (vd / f"{cell}.v").read_text()
        if not same:
            probs.append("committed Verilog differs from the one written from the regenerated Liberty")
        return not probs, "specify delays equal the Liberty's" if not probs else "; ".join(probs)
    steps.append(_timed(cell, "verilog_specify", vlog))

    def sta_fn():
        from riglet.signoff import sta
        res = sta.check(LIB / cell / liberty.liberty_name(cell, "tt"), cell, workdir=run / "sta")
        return res.ok, res.summary
    steps.append(_timed(cell, "opensta", sta_fn))
    return steps


def nologic_steps(cell, b, vd):
    """A cell with no logic (tap, decap): its Liberty (area, leakage) within 1 % of
    lib/ and read by OpenSTA; a decap's capacitance (riglet.signoff.decap, run by
    views_regenerated) within 1 % of lib/ and at least the stated minimum."""
    from riglet.signoff import decap, liberty
    from riglet.views import CORNERS
    steps = []
    for c in CORNERS:
        name = liberty.liberty_name(cell, c)

        def cmp(name=name):
            probs = liberty.compare_liberty(LIB / cell / name, vd / name, cell)
            f = liberty.read_figures(vd / name, cell)
            fig = (f"area {f['cell/area']:.4f} um^2, leakage {f['cell/cell_leakage_power']:.6f} nW; "
                   + (f"{len(probs)} figures off: {probs[:3]}" if probs else "all figures within 1 %"))
            return not probs, fig
        steps.append(_timed(cell, f"liberty_{c}", cmp))
    steps.append(_timed(cell, "opensta", lambda: decap.sta_reads(
        LIB / cell / liberty.liberty_name(cell, "tt"), cell, out_dir(cell) / "run" / "sta")))
    if cells.has_devices(cell):
        js = decap.json_name(cell)
        steps.append(_timed(cell, "decap_cap", lambda: decap.check_record(
            decap.read_committed(vd / js), decap.read_committed(LIB / cell / js))))
    return steps


def plan(cell):
    """Every step ``riglet signoff`` runs on ``cell``, in order: the list is
    the same in every run (a step that cannot run is a FAIL, never missing)."""
    mod = cells.CELLS[cell]
    names = ["build_from_source", "drc_magic_ctx", "drc_klayout_ctx", "drc_magic_array",
             "drc_klayout_array", "lvs" if cells.has_devices(cell) else "ties",
             "abut_kit_kit", "abut_kit_relaxed"]
    if getattr(mod, "STORAGE_PAIRS", None):
        names.append("storage_pairs")
    names += ["contacts", "kit_xor", "views_regenerated", "lef_compare"]
    if cells.has_logic(cell):
        names.append("function_tt_ss")
        if describe(cell).state and getattr(mod, "STORAGE_PAIRS", None):
            names.append("upset_single_node")
        names += ["liberty_tt", "liberty_ss", "resim_arc", "verilog_specify", "opensta"]
    else:
        names += ["liberty_tt", "liberty_ss", "opensta"]
        if cells.has_devices(cell):
            names.append("decap_cap")
    return names


def _group(cell, names, fn, done):
    """Run ``fn`` (-> [Step]) for the planned steps ``names``; a step it does not
    return (``fn`` raised, or gave no result for it) is a FAIL naming why."""
    t0 = time.time()
    try:
        got = fn()
        why = "no result"
    except Exception as e:       # a check that cannot produce a result has failed
        got = []
        why = f"error: {type(e).__name__}: {str(e)[:300]}"
    out = [s for s in got if s.name in names]
    have = {s.name for s in out}
    out += [Step(cell, n, False, why, time.time() - t0) for n in names if n not in have]
    out.sort(key=lambda s: names.index(s.name))
    for s in out:
        print(s.line(), flush=True)
    done += out
    return out


def _not_run(cell, names, why, done):
    for n in names:
        done.append(Step(cell, n, False, f"not run: {why}", 0.0))
        print(done[-1].line(), flush=True)


def signoff_cell(cell, tap_gds=None):
    """Every step of ``plan(cell)`` on ``cell`` rebuilt from source: [Step], one per
    planned step, in order."""
    from riglet.views import build_views
    names = plan(cell)
    steps = []
    built = {}

    def build():
        t0 = time.time()
        built["b"] = build_cell(cell)
        b = built["b"]
        return [Step(cell, "build_from_source", True,
                     f"{b['layout'].size[0] / 1000:.2f} x {b['layout'].size[1] / 1000:.2f} um",
                     time.time() - t0)]
    _group(cell, ["build_from_source"], build, steps)
    if "b" not in built:
        _not_run(cell, names[1:], "build_from_source failed", steps)
        return steps
    b = built["b"]
    phys = names[1:6]

    def physical_steps():
        tap = tap_gds or (b["gds"] if cell == cells.TAP else build_cell(cells.TAP)["gds"])
        return physical(cell, b, tap)
    _group(cell, phys, physical_steps, steps)
    _group(cell, ["abut_kit_kit", "abut_kit_relaxed"], lambda: abut_steps(cell, b), steps)
    if "storage_pairs" in names:
        _group(cell, ["storage_pairs"], lambda: [storage_step(cell)], steps)
    _group(cell, ["contacts"], lambda: [contacts_step(cell, b["gds"], b["notes"])], steps)
    _group(cell, ["kit_xor"], lambda: [xor_step(cell, b)], steps)

    def views():
        t0 = time.time()
        build_views(cell, built=b, log=lambda m: None)
        return [Step(cell, "views_regenerated", True, "LEF, Liberty, Verilog rebuilt",
                     time.time() - t0)]
    vd = out_dir(cell) / "views"
    v = _group(cell, ["views_regenerated"], views, steps)
    rest = names[names.index("views_regenerated") + 1:]
    if not v[0].ok:
        _not_run(cell, rest, "views_regenerated failed", steps)
        return steps
    _group(cell, ["lef_compare"], lambda: [lef_step(cell, vd)], steps)
    more = [n for n in rest if n != "lef_compare"]
    if cells.has_logic(cell):
        _group(cell, more, lambda: timing_steps(cell, b, vd), steps)
    else:
        _group(cell, more, lambda: nologic_steps(cell, b, vd), steps)
    return steps


def signoff(cell_names):
    t_all = time.time()
    steps = []
    for cell in sorted(cell_names, key=lambda c: c != cells.TAP):    # the tap first
        steps += signoff_cell(cell)
    bad = [s for s in steps if not s.ok]
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / "signoff_times.tsv", "w") as f:
        for s in steps:
            f.write(f"{s.cell}\t{s.name}\t{s.seconds:.1f}\t{'PASS' if s.ok else 'FAIL'}\n")
    print(f"signoff: {len(steps) - len(bad)}/{len(steps)} steps pass, {time.time() - t_all:.0f} s")
    return not bad
