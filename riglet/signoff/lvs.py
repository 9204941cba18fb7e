"""Layout versus schematic with netgen, judged from netgen's JSON report.

netgen exits 0 on a match, on a mismatch and on its own Tcl errors, and
"Circuits match uniquely." can be followed by "Property errors were found.".
So the verdict is read from lvs.json, for every circuit compared in it:
any badnets, badelements or properties entry fails; so do pin lists that
differ or hold '(no matching pin)' / '(no pin)', differing device counts per
type and differing net counts. A missing or unreadable json fails.
"""
import json
from dataclasses import dataclass, field
from pathlib import Path

from riglet import kit
from riglet.signoff._tools import HERE, SignoffError, need_file, run


@dataclass
class LvsResult:
    ok: bool
    summary: str                                  # one line
    details: list = field(default_factory=list)   # one string per problem
    seconds: float = 0.0

    def __bool__(self):
        return self.ok


def lvs(layout_spice, layout_top, schematic, schem_top, rundir):
    """netgen LVS of `layout_top` in layout_spice against `schem_top`.

    schematic: one netlist file (CDL/SPICE) or a list of files read into one
    schematic netlist in order (`readnet` semantics; *.v read as Verilog) --
    e.g. [kit hd spice, our cells' .cdl, block.v] for a block.
    """
    setup = kit.netgen_setup()
    layout_spice = need_file(layout_spice, "lvs layout")
    files = [schematic] if isinstance(schematic, (str, Path)) else list(schematic)
    if not files:
        raise SignoffError("lvs: no schematic file")
    files = [need_file(f, "lvs schematic") for f in files]
    if any("\n" in str(f) for f in files):
        raise SignoffError("lvs: file names with newlines are not supported")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    report = rundir / "lvs.json"
    report.unlink(missing_ok=True)
    p, dt = run(["netgen", "-batch", "source", HERE / "lvs.tcl"], rundir, "lvs",
                env=dict(LAYOUT=layout_spice, LAYOUT_TOP=layout_top,
                         SCHEM="\n".join(map(str, files)), SCHEM_TOP=schem_top,
                         SETUP=setup))
    if not report.is_file():
        lines = (p.stdout + p.stderr).splitlines()
        why = [ln for ln in lines if "rror" in ln or "wrong #" in ln or "not found" in ln.lower()]
        return LvsResult(False, f"LVS {layout_top}: no lvs.json (netgen failed)",
                         why[:5] + [f"see {rundir / 'lvs.log'}"], dt)
    res = judge(report)
    res.seconds = dt
    return res


def port_order(netlist, cell, declared):
    """Problems with the ``.subckt`` port order of ``cell`` in ``netlist`` (a
    CDL or SPICE file) against ``declared`` (the cell's port order: its device
    table's, which its Verilog module, LEF and Liberty follow). netgen pairs
    top-level pins by name, so LVS passes two swapped ports; a user who
    instantiates the CDL by position gets another cell. [] when they agree."""
    from riglet.netlist import read_subckt
    try:
        got = list(read_subckt(Path(netlist), cell).ports)
    except (OSError, KeyError) as e:
        return [f"{cell}: no .subckt port list in {netlist}: {e}"]
    want = list(declared)
    if got == want:
        return []
    if sorted(got) != sorted(want):
        return [f"{cell}: .subckt ports {got} are not the declared ports {want}"]
    moved = [(w, g) for w, g in zip(want, got) if w != g]
    if len(moved) == 2 and moved[0] == moved[1][::-1]:
        a, b = moved[0]
        return [f"{cell}: ports {a} and {b} swapped in the .subckt line of {Path(netlist).name}"]
    return [f"{cell}: .subckt port order {got} differs from the declared {want} "
            f"(first at {moved[0][0]} / {moved[0][1]})"]


def _counts(devs):
    out = {}
    for name, n in devs:
        out[name] = out.get(name, 0) + n
    return out


def judge(report):
    """LvsResult from a netgen lvs.json (a list with one entry per compared circuit)."""
    try:
        data = json.loads(Path(report).read_text())
    except (OSError, ValueError) as e:
        return LvsResult(False, f"LVS: unreadable {report}", [str(e)])
    if not isinstance(data, list) or not any("name" in c for c in data):
        return LvsResult(False, f"LVS: no circuit compared in {report}", [])
    details = []
    top = None
    for c in data:
        name = "/".join(c.get("name", ["?"]))
        if "name" in c:
            top = name
        for key in ("badnets", "badelements", "properties"):
            if c.get(key):
                details.append(f"{name}: {key}: {json.dumps(c[key])[:2000]}")
        if "devices" in c:
            a, b = (_counts(d) for d in c["devices"])
            if a != b:
                details.append(f"{name}: devices differ: layout {a} schematic {b}")
        if "nets" in c and c["nets"][0] != c["nets"][1]:
            details.append(f"{name}: nets differ: layout {c['nets'][0]} schematic {c['nets'][1]}")
        pins = c.get("pins")
        if pins:
            la, sc = pins
            bad = [(x, y) for x, y in zip(la, sc) if x != y or x.startswith("(no") or y.startswith("(no")]
            if len(la) != len(sc) or bad:
                details.append(f"{name}: pins differ: {bad or (la, sc)}")
    ok = not details
    return LvsResult(ok, f"LVS {top}: {'match' if ok else f'FAIL ({len(details)} problems)'}", details)
