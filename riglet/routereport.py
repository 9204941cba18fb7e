"""reports/router.md: the seed paper's router (riglet.route) over riglet's stick cells.

Every number is measured here, by building the cells with
``riglet.cells.stick.place_and_route`` in kit rule mode when the command runs;
none is typed by hand. Run: ``riglet router``.

* Cases: every cell of ``riglet.cells.CELLS`` with a stick diagram (STICK,
  devices(), IO), the router's test cases of tests/cases (the DICE latch with
  reset, 32 devices, and the DICE flip-flop with reset, 58 devices: non-uniform
  grid only) and the inverter chains of tests/cases/inv_chain.py (``chain(n)``:
  n inverters, 2n transistors; 1 to 56 inverters).
* Uniform against non-uniform grid (layer assignment by annealing): tracks per
  layer in x and y (``grid.x.count(L)``, ``grid.y.count(L)``), routed vias per
  cut (``result.routed.vias``), width in 0.46 um sites, build time
  (``time.perf_counter`` around place_and_route; reported, never a limit).
* Annealing against tabu search (non-uniform grid): the layer assignment's
  final cost (``result.assignment.cost``), its iterations, and the routing
  modification's rounds and passes.
* Build time against transistor count (chains and the router's test cases,
  non-uniform, annealing): seconds per stage (``result.seconds``), passes and
  seconds per pass.
* The DICE latch on the non-uniform grid beside the kit's
  ``sky130_fd_sc_hd__dlxtp_1`` (its LEF SIZE).

A cell that does not route gets a row saying so, with the first line of the error.
"""
import importlib
import math
import os
import platform
import sys
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from riglet.paths import LIB, ROOT

CHAINS = (1, 2, 8, 16, 24, 32, 56)    # inverters: 2 to 112 transistors
ROUTER_CASES = (("dicelatr", "dicelatr_case"), ("dicedfrtp", "dicedfrtp_case"))   # tests/cases
CASES_DIR = ROOT / "tests" / "cases"
LATCH = "riglet_dicelat_1"
KIT_LATCH = "sky130_fd_sc_hd__dlxtp_1"
CUTS = ("licon1", "mcon")
MODE = "kit"


def case_module(name):
    """A module of tests/cases, imported from its folder (the tests' own module)."""
    if str(CASES_DIR) not in sys.path:
        sys.path.insert(0, str(CASES_DIR))
    return importlib.import_module(name)


def inv_chain():
    """tests/cases/inv_chain.py."""
    return case_module("inv_chain")


@dataclass
class Case:
    name: str
    devices: dict
    stick: list
    io: dict
    chain: int = 0          # inverters, 0 for a riglet cell
    rows: int = 2           # 1: a single-height cell (riglet.cells.rows)
    source: str = ""        # a router test case: its file under tests/cases

    @property
    def transistors(self):
        return len(self.devices)

    @property
    def fingers(self):
        return sum(d.nf for d in self.devices.values())


def stick_cells():
    """riglet's cells built by the stick builder: (name, module) in CELLS order."""
    from riglet import cells
    return [(n, m) for n, m in cells.CELLS.items() if hasattr(m, "STICK")]


def cases(chains=CHAINS, cells=None):
    """The cases to build: the stick cells (all of them if ``cells`` is None, else
    those named) and the inverter chains of ``chains`` inverters."""
    from riglet.cells import rows, stick_of
    out = []
    for name, mod in stick_cells():
        if cells is None or name in cells:
            out.append(Case(name, mod.devices(), stick_of(name, MODE), mod.IO, rows=rows(name)))
    for name, modname in ROUTER_CASES:
        if cells is None or name in cells:
            mod = case_module(modname)
            out.append(Case(name, mod.devices(), mod.STICK, mod.IO, source=f"tests/cases/{modname}.py"))
    ic = inv_chain()
    for n in chains:
        devs, stick = ic.chain(n)
        out.append(Case(f"inv_chain({n})", devs, stick, ic.IO, chain=n))
    return out


@dataclass
class Run:
    case: Case
    kind: str
    method: str
    seconds: float
    placed: object = None   # riglet.cells.stick.Placed, None when the cell failed
    error: str = ""

    @property
    def ok(self):
        return self.placed is not None

    def tracks(self, axis, layer):
        return getattr(self.placed.grid, axis).count(layer)

    def vias(self):
        """Routed vias per cut."""
        return Counter(v.cut for v in self.placed.result.routed.vias)


def build(case, kind, method, mode=MODE):
    """One place_and_route of ``case``, timed; a failure is kept with its message."""
    from riglet.cells.stick import place_and_route
    from riglet.route.initial import RoutingFailed
    from riglet.tech.rules import Rules
    r = Rules(mode)
    name = case.name.replace("(", "").replace(")", "").replace("_", "")
    t = time.perf_counter()
    try:
        p = place_and_route(r, name if case.chain else case.name, case.devices, case.stick,
                            case.io, kind=kind, method=method, rows=case.rows)
    except (RoutingFailed, ValueError) as e:
        dt = time.perf_counter() - t
        first = (str(e).splitlines() or [""])[0]
        return Run(case, kind, method, dt, error=f"{type(e).__name__}: {first}")
    return Run(case, kind, method, time.perf_counter() - t, placed=p)


def signal_metal(gds, cell):
    """(signal met1 wires, signal mcons) of ``cell`` in ``gds``: connected met1 pieces
    that touch no met1 rail (0.48 um wide, centred on every multiple of 2.72 um in
    y), and mcons whose centre lies outside the rails."""
    import gdstk
    from riglet.tech import layers as tech_layers
    lm = tech_layers()
    lib = gdstk.read_gds(str(gds), unit=1e-9)
    top = {c.name: c for c in lib.cells}.get(cell)
    if top is None:
        raise ValueError(f"no cell {cell} in {gds}")
    top = top.copy(cell + "_flat").flatten()

    def polys(name):
        ly, dt = lm[name]["gds"]
        return top.get_polygons(layer=ly, datatype=dt)

    def on_rail(y0, y1):
        k0, k1 = math.floor((y0 - 240) / 2720), math.ceil((y1 + 240) / 2720)
        return any(y0 < k * 2720 + 240 and y1 > k * 2720 - 240 for k in range(k0, k1 + 1))
    m1 = gdstk.boolean(polys("met1"), [], "or")
    wires = 0
    for p in m1:
        (_, y0), (_, y1) = p.bounding_box()
        if not on_rail(y0, y1):
            wires += 1
    cuts = 0
    for p in polys("mcon"):
        (_, y0), (_, y1) = p.bounding_box()
        yc = (y0 + y1) / 2
        if not on_rail(yc, yc):
            cuts += 1
    return wires, cuts


def measure(chains=CHAINS, cells=None, progress=None):
    """{(case name, kind, method): Run} for every case: non-uniform/anneal,
    uniform/anneal and non-uniform/tabu; and the cases in order."""
    cs = cases(chains, cells)
    runs = {}
    for c in cs:
        for kind, method in (("nonuniform", "anneal"), ("uniform", "anneal"), ("nonuniform", "tabu")):
            if c.source and kind == "uniform":
                continue          # the router's test cases: non-uniform grid only
            run = build(c, kind, method)
            runs[(c.name, kind, method)] = run
            if progress:
                progress(f"{c.name} {kind} {method}: "
                         + (f"{run.seconds:.1f} s" if run.ok else f"fails ({run.error})"))
    return cs, runs


def _layers(runs):
    for run in runs.values():
        if run.ok:
            return [L.name for L in run.placed.grid.st.layers]
    from riglet.route.tracks import sky130_stack
    from riglet.tech.rules import Rules
    return [L.name for L in sky130_stack(Rules(MODE)).layers]


def _cell(s):
    return s.replace("|", "\\|")


def source_state():
    """The checkout the run measured: HEAD and the router/cell files changed since."""
    import subprocess
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                              capture_output=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "riglet/route", "riglet/cells",
                                "riglet/pcell", "riglet/tech", "tests/cases/inv_chain.py",
                                "tests/cases/dicelatr_case.py", "tests/cases/dicedfrtp_case.py"],
                               cwd=ROOT, text=True, capture_output=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "source: not a git checkout"
    dirty = sorted(l[3:] for l in dirty if l.strip())
    return (f"source: commit {head}"
            + (f", with uncommitted changes in {', '.join(dirty)}" if dirty else ", no uncommitted "
               "changes under riglet/route, riglet/cells, riglet/pcell, riglet/tech"))


def command_line(out, chains, cells):
    cmd = ["riglet", "router"]
    if out is not None:
        cmd += ["--out", str(out)]
    if tuple(chains) != CHAINS:
        cmd += ["--chains"] + [str(n) for n in chains]
    if cells is not None:
        cmd += ["--cells"] + list(cells)
    return " ".join(cmd)


def write(out=None, chains=CHAINS, cells=None, progress=None):
    """Build every case and write the report; returns (path, cases, runs)."""
    from riglet import kit
    from riglet.cells import template as T
    from riglet.report import lef_size
    path = Path(out or ROOT / "reports" / "router.md")
    cmd = command_line(out, chains, cells)
    src = source_state()
    t0 = time.perf_counter()
    cs, runs = measure(chains, cells, progress)
    total = time.perf_counter() - t0
    layers = _layers(runs)
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:
        cores = os.cpu_count()
    L = ["# Router report: riglet.route over the stick cells, its test cases and inverter chains", "",
         f"Command: `{cmd}`", "",
         "Written by riglet/routereport.py: every number below is measured by that command "
         "when it runs (riglet.cells.stick.place_and_route, kit rule mode, seed 1); none is "
         "typed by hand. Build times are wall-clock seconds of one place_and_route "
         f"(time.perf_counter) on this machine ({platform.python_implementation()} "
         f"{platform.python_version()}, {cores} core(s) available, one used), reported "
         f"only, never used as a limit. Whole run: {total:.1f} s; {src}.", "",
         "Cases: the riglet cells with a stick diagram ("
         + (", ".join(f"`{c.name}`" for c in cs if not c.chain and not c.source) or "none selected")
         + "), the router's test cases ("
         + (", ".join(f"`{c.name}` ({c.source})" for c in cs if c.source) or "none selected")
         + "; not library cells, their function is not simulated; non-uniform grid only) and "
         "the inverter chains of tests/cases/inv_chain.py (`chain(n)`: n inverters, "
         "2n transistors). Transistors: devices in the cell's table (a device of several "
         "fingers counts once). Routing: at most 400 modification passes a round and 3 rounds "
         "(riglet.cells.stick.place_and_route's defaults).", ""]

    # 1. uniform vs non-uniform
    xcols = " | ".join(f"x: {n}" for n in layers)
    ycols = " | ".join(f"y: {n}" for n in layers)
    vcols = " | ".join(f"vias {c}" for c in CUTS)
    ncol = 3 + 2 * len(layers) + len(CUTS) + 2
    L += ["## 1. Uniform against non-uniform grid (layer assignment: annealing)", "",
          "Tracks per layer in x (vertical tracks, `grid.x.count(L)`) and y (horizontal, "
          "`grid.y.count(L)`); vias: the routed vias (`result.routed.vias`) per cut; width "
          "in 0.46 um sites.", "",
          f"| cell | transistors | grid | {xcols} | {ycols} | {vcols} | width (sites) | build (s) |",
          "|" + "---|" * ncol]
    for c in cs:
        for kind in ("uniform", "nonuniform"):
            if (c.name, kind, "anneal") not in runs:
                continue
            run = runs[(c.name, kind, "anneal")]
            head = f"| {c.name} | {c.transistors} | {kind} |"
            if not run.ok:
                L.append(head + f" does not route: {_cell(run.error)} |" + " |" * (ncol - 5)
                         + f" {run.seconds:.2f} |")
                continue
            vias = run.vias()
            L.append(head + "".join(f" {run.tracks('x', n)} |" for n in layers)
                     + "".join(f" {run.tracks('y', n)} |" for n in layers)
                     + "".join(f" {vias.get(k, 0)} |" for k in CUTS)
                     + f" {run.placed.width_sites} | {run.seconds:.2f} |")
    other = sorted({k for run in runs.values() if run.ok for k in run.vias()} - set(CUTS))
    if other:
        L += ["", "Routed vias on other cuts: " + ", ".join(other) + "."]

    # 2. anneal vs tabu
    L += ["", "## 2. Annealing against tabu search (non-uniform grid)", "",
          "The layer assignment's final cost (`result.assignment.cost`: total, overlaps, "
          "vias, stacked vias, grid-vias), its iterations, and the routing modification's "
          "rounds and passes (`result.rounds`, `result.modify.passes`, all rounds). The cost's "
          "vias are those of the first assignment, before routing modification; table 1 "
          "counts the vias routed in the end.", "",
          "| cell | transistors | method | cost total | overlaps | vias | stacked | grid-vias | "
          "iterations | rounds | modification passes | build (s) |",
          "|" + "---|" * 12]
    for c in cs:
        for method in ("anneal", "tabu"):
            run = runs[(c.name, "nonuniform", method)]
            head = f"| {c.name} | {c.transistors} | {method} |"
            if not run.ok:
                L.append(head + f" does not route: {_cell(run.error)} |" + " |" * 7
                         + f" {run.seconds:.2f} |")
                continue
            a = run.placed.result.assignment
            k = a.cost
            L.append(head + f" {k.total:.2f} | {k.overlaps} | {k.vias} | {k.stacked} | "
                     f"{k.gridvias} | {a.iterations} | {run.placed.result.rounds} | "
                     f"{run.placed.result.modify.passes} | {run.seconds:.2f} |")
    same = [c.name for c in cs if runs[(c.name, "nonuniform", "anneal")].ok
            and runs[(c.name, "nonuniform", "tabu")].ok
            and runs[(c.name, "nonuniform", "anneal")].placed.result.assignment.cost
            == runs[(c.name, "nonuniform", "tabu")].placed.result.assignment.cost]
    both = [c.name for c in cs if runs[(c.name, "nonuniform", "anneal")].ok
            and runs[(c.name, "nonuniform", "tabu")].ok]
    L += ["", f"Both methods routed {len(both)} of {len(cs)} cases; the two final costs are "
          f"equal (every term) in {len(same)} of those {len(both)}."]

    # 3. build time vs transistors
    timed = [c for c in cs if c.chain or c.source]
    L += ["", "## 3. Build time against transistor count (non-uniform, annealing)", "",
          "The inverter chains and the router's test cases. Seconds per stage of riglet.route "
          "(`result.seconds`: initial routing; layer assignment, every round; routing "
          "modification, every round); build: the whole place_and_route (grid, pins, "
          "routing, emission and its check). Reported, never a limit.", "",
          "| case | transistors | build (s) | initial (s) | assignment (s) | modification (s) | "
          "rounds | passes | s per pass | s per transistor |", "|" + "---|" * 10]
    for c in timed:
        run = runs[(c.name, "nonuniform", "anneal")]
        if run.ok:
            res = run.placed.result
            sec = res.seconds
            per = sec["modification"] / res.modify.passes if res.modify.passes else 0.0
            L.append(f"| {c.name} | {c.transistors} | {run.seconds:.2f} | {sec['initial']:.2f} | "
                     f"{sec['assignment']:.2f} | {sec['modification']:.2f} | {res.rounds} | "
                     f"{res.modify.passes} | {per:.3f} | {run.seconds / c.transistors:.3f} |")
        else:
            L.append(f"| {c.name} | {c.transistors} | does not route: {_cell(run.error)} "
                     f"({run.seconds:.2f} s) |" + " |" * 7)

    # 4. the latch beside the kit's
    L += ["", f"## 4. `{LATCH}` (non-uniform grid) beside `{KIT_LATCH}`", ""]
    kw, kh = lef_size(kit.hd_file("lef/sky130_fd_sc_hd.lef"), KIT_LATCH)
    lat = runs.get((LATCH, "nonuniform", "anneal"))
    h = T.CELL_H / 1000
    if lat is None:
        L.append(f"`{LATCH}` was not among the cases of this run.")
    elif not lat.ok:
        L += [f"`{LATCH}` does not route on the non-uniform grid: {lat.error}", "",
              f"`{KIT_LATCH}` (kit LEF SIZE): {kw:.2f} x {kh:.2f} um, {kw * kh:.2f} um^2."]
        shipped = LIB / LATCH / f"{LATCH}.lef"
        if shipped.is_file():
            sw, sh = lef_size(shipped, LATCH)
            L += ["", f"For reference only (not this router): the shipped `{LATCH}` (as shipped, "
                  f"{shipped.relative_to(ROOT)} SIZE) is {sw:.2f} x {sh:.2f} um, "
                  f"{sw * sh:.2f} um^2, {sw * sh / (kw * kh):.2f} x the kit latch's area."]
    else:
        w = lat.placed.width_sites * T.SITE_W / 1000
        L += [f"| | {LATCH} (non-uniform, anneal) | {KIT_LATCH} (kit LEF) | ratio |",
              "|---|---|---|---|",
              f"| width (um) | {w:.2f} ({lat.placed.width_sites} sites) | {kw:.2f} | {w / kw:.2f} |",
              f"| height (um) | {h:.2f} | {kh:.2f} | {h / kh:.2f} |",
              f"| area (um^2) | {w * h:.2f} | {kw * kh:.2f} | {w * h / (kw * kh):.2f} |"]
        import tempfile
        with tempfile.TemporaryDirectory() as td:
            gds = lat.placed.layout.write_gds(Path(td) / f"{LATCH}.gds")
            ours = signal_metal(gds, LATCH)
        theirs = signal_metal(kit.hd_file("gds/sky130_fd_sc_hd.gds"), KIT_LATCH)
        L += [f"| signal met1 wires | {ours[0]} | {theirs[0]} | |",
              f"| signal mcons | {ours[1]} | {theirs[1]} | |", "",
              "Signal met1 wires: the connected pieces of the cell's met1 that touch no rail "
              "(a met1 rail is 0.48 um wide on every multiple of 2.72 um in y); signal mcons: "
              "the mcons whose centre lies outside those rails. Both read from the GDS by "
              "`riglet.routereport.signal_metal`, the kit cell's from the kit's GDS."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path, cs, runs
