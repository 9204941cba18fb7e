"""Run Magic on a layout already in a run folder: full DRC count and an LVS extraction."""
import subprocess

from riglet import kit

TCL = """
{load}
select top cell
drc style drc(full); drc check; drc catchup
set n 0
foreach {{why boxes}} [drc listall why] {{ foreach b $boxes {{ incr n }} }}
puts "DRC_COUNT $n"
extract do local; extract all
ext2spice lvs; ext2spice -o {out}
quit -noprompt
"""


def drc_and_extract(rundir, load, out="out.spice"):
    """``load``: the Tcl that loads the cell (``load TOP`` or ``gds read F`` + ``load TOP``).
    Returns (DRC count, path of the extracted SPICE)."""
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "run.tcl").write_text(TCL.format(load=load, out=out))
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), "run.tcl"],
                       cwd=rundir, capture_output=True, text=True, timeout=300)
    n = [int(l.split()[1]) for l in p.stdout.splitlines() if l.startswith("DRC_COUNT ")]
    assert n, p.stdout[-2000:] + p.stderr[-2000:]
    return n[0], rundir / out
