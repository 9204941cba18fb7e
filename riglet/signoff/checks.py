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


def drc_steps(cell, gds, tap_gds, rundir, array=True):
    """DRC of the cell between two taps and (array=True) in a 2x3 abutment array."""
    rundir = Path(rundir)
    out = []
    tops = []
    if cell == cells.TAP:
        tops.append(("ctx", gds, cell))
    else:
        p = context.between_taps(gds, cell, tap_gds, cells.TAP, rundir / f"{cell}_ctx.gds")
        tops.append(("ctx", p, f"{cell}_ctx"))
    if array:
        # 2 double-rows of 4 cells; runs of abutting cells between taps no longer
        # than twice the latch-up distance (every diffusion within 15 um of a tie)
        x0, _, x1, _ = context.outline_of(gds, cell)
        every = max(1, int(2 * LATCHUP_UM // (x1 - x0)))
        p = context.abutment_array(gds, cell, tap_gds, cells.TAP, rundir / f"{cell}_array.gds",
                                   rows=2, cols=4, tap_every=every)
        tops.append(("array", p, f"{cell}_array"))
    for tag, g, top in tops:
        for tool, fn in (("magic", drc.magic_drc), ("klayout", drc.klayout_drc)):
            t0 = time.time()
            res = fn(g, top, _fresh(rundir / f"drc_{tool}_{tag}"))
            rules = ", ".join(f"{k}: {v}" for k, v in sorted(res.by_rule.items())[:6])
            out.append(Step(cell, f"drc_{tool}_{tag}", res.ok,
                            f"{res.count} errors" + (f" [{rules}]" if rules else ""),
                            time.time() - t0))
    return out


def lvs_step(cell, gds, cdl, rundir):
    t0 = time.time()
    d = _fresh(Path(rundir) / "lvs")
    sp = extract.extract_lvs(gds, cell, d)
    res = lvs.lvs(sp, cell, cdl, cell, d)
    fig = res.summary if res.ok else f"{res.summary}: {'; '.join(map(str, res.details))[:400]}"
    return Step(cell, "lvs", res.ok, fig, time.time() - t0)


def contacts_step(cell, gds, notes):
    """Every single-cut contact measured on the layout has a recorded reason."""
    t0 = time.time()
    res = contacts.check(gds, cell, notes)
    return Step(cell, "contacts", res.ok, res.summary(), time.time() - t0)


def check(cell, gds, cdl, tap_gds, rundir, array=False, notes=None):
    """DRC (both tools, between taps; array if asked), LVS (or the tap's ties) and,
    given the generator's notes, contact redundancy of any GDS of the cell."""
    steps = drc_steps(cell, gds, tap_gds, rundir, array=array)
    if cells.has_devices(cell):
        steps.append(lvs_step(cell, gds, cdl, rundir))
    else:
        steps.append(tie_step(cell, gds, rundir))
    if notes:
        steps.append(contacts_step(cell, gds, notes))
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
