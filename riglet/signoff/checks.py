"""Physical sign-off of one cell: DRC (both tools, between taps and in an
abutment array) and LVS. Each check returns a ``Step`` whose ``ok`` comes
from reading the tool's result, never from its exit code.
"""
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from riglet import cells
from riglet.signoff import contacts, context, drc, extract, lvs


LATCHUP_UM = 15.0   # LU.2/LU.3: every diffusion within 15 um of a tie


@dataclass
class Step:
    cell: str
    name: str
    ok: bool
    figure: str
    seconds: float

    def line(self):
        return (f"[step] {self.cell:18s} {self.name:22s} {'PASS' if self.ok else 'FAIL'}  "
                f"{self.figure}  ({self.seconds:.1f} s)")


def _fresh(d):
    d = Path(d)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


KIT_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


def taps_for(cell, gds, tap_gds):
    """(tap GDS, tap cell, array rows) for DRC in context: riglet's double-height
    tap and 2 double rows beside a double-height cell; beside a single-height
    cell (outline 2.72 um tall: an hd row's cell) the kit's tapvpwrvgnd_1,
    referenced from the kit's GDS as a neighbour only, and 3 rows (R0, MX, R0:
    both rails shared)."""
    x0, y0, x1, y1 = context.outline_of(gds, cell)
    if context.rows_of(y1 - y0, cell) == 1:
        from riglet import kit
        return kit.hd_file("gds/sky130_fd_sc_hd.gds"), KIT_TAP, 3
    return tap_gds, cells.TAP, 2


def drc_steps(cell, gds, tap_gds, rundir, array=True):
    """DRC of the cell between two taps and (array=True) in an abutment array:
    2 double rows of 4 cells (a double-height cell, riglet's taps) or 3 rows of
    4 (a single-height cell, the kit's taps; riglet.signoff.checks.taps_for)."""
    rundir = Path(rundir)
    out = []
    tops = []
    tgds, tap, nrows = taps_for(cell, gds, tap_gds)
    if cell == tap:
        tops.append(("ctx", gds, cell))
    else:
        p = context.between_taps(gds, cell, tgds, tap, rundir / f"{cell}_ctx.gds")
        tops.append(("ctx", p, f"{cell}_ctx"))
    if array:
        # rows of 4 cells; runs of abutting cells between taps no longer
        # than twice the latch-up distance (every diffusion within 15 um of a tie)
        x0, _, x1, _ = context.outline_of(gds, cell)
        every = max(1, int(2 * LATCHUP_UM // (x1 - x0)))
        p = context.abutment_array(gds, cell, tgds, tap, rundir / f"{cell}_array.gds",
                                   rows=nrows, cols=4, tap_every=every)
        tops.append(("array", p, f"{cell}_array"))
    for tag, g, top in tops:
        for tool, fn in (("magic", drc.magic_drc), ("klayout", drc.klayout_drc)):
            t0 = time.time()
            try:
                res = fn(g, top, _fresh(rundir / f"drc_{tool}_{tag}"))
            except Exception as e:       # no result (tool missing, crashed, no report): a FAIL
                out.append(Step(cell, f"drc_{tool}_{tag}", False,
                                f"error: {type(e).__name__}: {str(e)[:300]}", time.time() - t0))
                continue
            rules = ", ".join(f"{k}: {v}" for k, v in sorted(res.by_rule.items())[:6])
            out.append(Step(cell, f"drc_{tool}_{tag}", res.ok,
                            f"{res.count} errors" + (f" [{rules}]" if rules else ""),
                            time.time() - t0))
    return out


def lvs_step(cell, gds, cdl, rundir, ports=None):
    """netgen LVS (judged from its JSON) and the CDL's port order against the
    cell's declared order (netgen pairs pins by name and cannot see a swap):
    ``ports``, by default the order of the cell's device table (a cell that is
    not riglet's, e.g. a test's inverter chain, gives its own)."""
    from riglet.netlist import spec
    t0 = time.time()
    d = _fresh(Path(rundir) / "lvs")
    sp = extract.extract_lvs(gds, cell, d)
    res = lvs.lvs(sp, cell, cdl, cell, d)
    order = lvs.port_order(cdl, cell, ports if ports is not None else spec(cell)["ports"])
    ok = res.ok and not order
    fig = res.summary if res.ok else f"{res.summary}: {'; '.join(map(str, res.details))[:400]}"
    fig += "; port order " + ("as declared" if not order else "FAIL: " + "; ".join(order))
    return Step(cell, "lvs", ok, fig, time.time() - t0)


def contacts_step(cell, gds, notes):
    """Every single-cut contact measured on the layout has a recorded reason."""
    t0 = time.time()
    res = contacts.check(gds, cell, notes)
    return Step(cell, "contacts", res.ok, res.summary(), time.time() - t0)


def abut_step(cell, gds, mode, rundir):
    """S8 on this GDS: the cell among sky130_fd_sc_hd cells (riglet.signoff.abut)
    in rule mode ``mode``: a cell edge that riglet's own arrays pass but an hd
    neighbour does not (a gate end or a diffusion moved toward the edge) fails."""
    from riglet.signoff import abut
    t0 = time.time()
    res = abut.check(gds, cell, mode, Path(rundir) / f"abut_{mode}")
    return Step(cell, f"abut_kit_{mode}", res.ok, res.figure(), time.time() - t0)


def check(cell, gds, cdl, tap_gds, rundir, array=False, notes=None, abut_mode=None):
    """DRC (both tools, between taps; array if asked), LVS (or the tap's ties),
    given the generator's notes contact redundancy, and given a rule mode the
    cell among kit cells (abut_step), of any GDS of the cell."""
    steps = drc_steps(cell, gds, tap_gds, rundir, array=array)
    if cells.has_devices(cell):
        steps.append(lvs_step(cell, gds, cdl, rundir))
    else:
        steps.append(tie_step(cell, gds, rundir))
    if notes:
        steps.append(contacts_step(cell, gds, notes))
    if abut_mode:
        steps.append(abut_step(cell, gds, abut_mode, rundir))
    return steps


def ext_groups(ext_file):
    """Label names of one Magic .ext file grouped by electrical node (its equiv lines)."""
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for line in Path(ext_file).read_text().splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] in ("port", "node", "substrate"):
            find(f[1].strip('"'))
        elif f[0] == "equiv":
            parent[find(f[1].strip('"'))] = find(f[2].strip('"'))
    groups = {}
    for a in list(parent):
        groups.setdefault(find(a), set()).add(a)
    return [g for g in groups.values() if any(not n.startswith("a_") for n in g)]


def tie_step(cell, gds, rundir, expect=({"VPWR", "VPB"}, {"VGND", "VNB"})):
    """A cell with no devices (a tap): extraction must tie each set of pins into one node,
    and keep the sets apart. (LVS of a cell without devices would pass vacuously.)"""
    t0 = time.time()
    d = _fresh(Path(rundir) / "ties")
    extract.extract_lvs(gds, cell, d)
    groups = ext_groups(d / f"{cell}.ext")
    named = [g & set().union(*expect) for g in groups]
    named = [g for g in named if g]
    ok = sorted(map(sorted, named)) == sorted(map(sorted, expect))
    fig = "nodes " + " | ".join("=".join(sorted(g)) for g in named)
    return Step(cell, "ties", ok, fig, time.time() - t0)
