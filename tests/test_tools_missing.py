"""A check that cannot run fails, by name: `riglet signoff CELL` with one tool
removed from PATH lists every step of its plan (riglet.flow.plan), fails the
steps that need the tool with a FAIL line naming it, and exits non-zero. One
cell per tool, the cheapest that uses it; the runs side by side, as many at
once as the cores this process may use, each in a build folder of its own
(RIGLET_BUILD). With a stand-in for the tool that exits 0 and writes nothing,
each step that runs it fails (the same step functions `riglet signoff` calls,
on the session's builds)."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from riglet import flow
from toolpath import bin_dir as _bin_dir

ROOT = Path(__file__).resolve().parent.parent
# tool -> (cell whose sign-off uses it, steps that need it)
TOOLS = {
    "magic": ("riglet_tapdh", ["drc_magic_ctx", "drc_magic_array", "ties", "abut_kit_kit",
                               "abut_kit_relaxed", "views_regenerated"]),
    "klayout": ("riglet_tapdh", ["drc_klayout_ctx", "drc_klayout_array", "abut_kit_kit",
                                 "abut_kit_relaxed"]),
    "netgen": ("riglet_maj3_1", ["lvs"]),
    "ngspice": ("riglet_maj3_1", ["views_regenerated", "function_tt_ss", "liberty_tt",
                                  "liberty_ss", "resim_arc"]),
    "iverilog": ("riglet_maj3_1", ["views_regenerated", "function_tt_ss"]),
    "sta": ("riglet_maj3_1", ["opensta"]),
}
VARIANTS = ("absent",)


def _run(tmp, tool, variant):
    cell, _need = TOOLS[tool]
    d = tmp / f"{tool}_{variant}"
    b = _bin_dir(d, tool, variant)
    env = dict(os.environ, PATH=str(b), RIGLET_BUILD=str(d / "build"))
    p = subprocess.run([sys.executable, "-m", "riglet.cli", "signoff", cell], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=3600)
    return p


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("tools")
    jobs = [(t, v) for t in TOOLS for v in VARIANTS]
    n = max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(n) as ex:
        futs = {k: ex.submit(_run, tmp, *k) for k in jobs}
        return {k: f.result() for k, f in futs.items()}


def _steps(out, cell):
    return {m.group(1): (m.group(2), m.group(3)) for m in
            re.finditer(rf"^\[step\] {cell}\s+(\S+)\s+(PASS|FAIL)  (.*)$", out, re.M)}


@pytest.mark.parametrize("tool,variant", [(t, v) for t in TOOLS for v in VARIANTS])
def test_signoff_without_a_tool_fails_by_name(runs, tool, variant):
    cell, need = TOOLS[tool]
    p = runs[(tool, variant)]
    out = p.stdout + p.stderr
    print(p.stdout[-3000:])
    steps = _steps(p.stdout, cell)
    assert p.returncode != 0
    assert list(steps) == flow.plan(cell), "every planned step is listed, in order"
    bad = [n for n in need if steps[n][0] != "FAIL"]
    assert bad == [], f"steps that need {tool} passed without it: {bad}"
    if variant == "absent":
        assert any(tool in steps[n][1] for n in need), f"no FAIL line names {tool}"
    assert "Traceback" not in out


def _stand_in_steps(tool, built, tmp):
    """[(name, ok)] of the steps that run ``tool``, run on the voter (the tap for
    DRC) with PATH holding a stand-in for it."""
    from riglet import netlist
    from riglet.signoff import checks, liberty, sim, sta, verilog
    v, tap = built["riglet_maj3_1"], built["riglet_tapdh"]
    if tool in ("magic", "klayout"):
        steps = checks.drc_steps("riglet_tapdh", tap["gds"], tap["gds"], tmp / "drc", array=False)
        return [(s.name, s.ok) for s in steps if tool in s.name]
    if tool == "netgen":
        return [("lvs", checks.lvs_step("riglet_maj3_1", v["gds"], v["cdl"], tmp / "lvs").ok)]
    if tool == "ngspice":
        sch, _ = netlist.schematic("riglet_maj3_1", tmp / "s.spice")
        f = sim.check_function(sch, "riglet_maj3_1", ("tt",), workdir=tmp / "fn")
        try:
            liberty.characterise(sch, "riglet_maj3_1", ("tt",), out_dir=tmp / "lib", area=1.0,
                                 workdir=tmp / "lr")
            lib_ok = True
        except Exception:
            lib_ok = False
        return [("function", f.passed), ("liberty", lib_ok)]
    if tool == "iverilog":
        try:
            verilog.truth_table("riglet_maj3_1", tmp / "tt")
            return [("truth_table", True)]
        except Exception:
            return [("truth_table", False)]
    if tool == "sta":
        lib = Path(__file__).resolve().parent.parent / "lib" / "riglet_maj3_1" / \
            "riglet_maj3_1__tt_025C_1v80.lib"
        return [("opensta", sta.run_sta(lib, "riglet_maj3_1", workdir=tmp / "sta").passed)]
    raise AssertionError(tool)


@pytest.mark.parametrize("tool", list(TOOLS))
def test_a_stand_in_that_writes_nothing_fails_its_steps(tool, built, tmp_path, monkeypatch):
    b = _bin_dir(tmp_path, tool, "stand-in")
    monkeypatch.setenv("PATH", str(b))
    got = _stand_in_steps(tool, built, tmp_path)
    print(got)
    assert got and not any(ok for _n, ok in got), got
