"""Magic extraction: a netlist for LVS, and one with parasitics for simulation.

Magic writes .ext files into its working folder, so each call gets its own
run folder. The result is checked: the file must exist, be new, and hold
`.subckt <top>`. Device and net order is not stable between runs: never
compare these netlists as text.
"""
import re
from pathlib import Path

from riglet import kit
from riglet.signoff._tools import SignoffError, magic, need_file


def _extract(script, gds, top, rundir, out_name):
    kit.kit_root()
    gds = need_file(gds, "extract")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    out = rundir / out_name
    out.unlink(missing_ok=True)
    p, _ = magic(script, rundir, Path(script).stem, GDS=gds, TOP=top)
    if f"EXT_DONE {top}" not in p.stdout or not out.is_file():
        raise SignoffError(f"extract {top}: no {out.name} (see {rundir}): "
                           + (p.stderr.strip().splitlines() or ["?"])[-1])
    if not re.search(rf"^\.subckt\s+{re.escape(top)}\b", out.read_text(), re.M | re.I):
        raise SignoffError(f"extract {top}: {out} has no .subckt {top}")
    return out


def extract_lvs(gds, top, rundir):
    """Extract `top` (ext2spice lvs); return the path of <rundir>/<top>.spice."""
    return _extract("extract_lvs.tcl", gds, top, rundir, f"{top}.spice")


def extract_rc(gds, top, rundir):
    """Extract `top` with R and C (extresist, cthresh/rthresh 0); return <top>.rc.spice."""
    return _extract("extract_rc.tcl", gds, top, rundir, f"{top}.rc.spice")


def subckt_ports(spice, top):
    """Port names of `.subckt top` in a spice file (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+([^\n]*)", text, re.M | re.I)
    if not m:
        raise SignoffError(f"no .subckt {top} in {spice}")
    return [t for t in m.group(1).split() if "=" not in t]
