"""Design-rule checks: Magic drc(full) and the kit's KLayout deck.

Neither tool's exit code is trusted. Magic: the Tcl template prints one
DRC_ERR line per box and a DRC_COUNT line; no DRC_COUNT line (missing file,
wrong top name, crash) is an error. KLayout: violations are the <item>
elements of the .lyrdb report; a missing, empty or unparsable report is an error.
"""
import re
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from riglet import kit
from riglet.signoff._tools import SignoffError, magic, need_file, run


@dataclass
class DrcResult:
    tool: str                       # 'magic' or 'klayout'
    count: int                      # number of violations (boxes / items)
    errors: list = field(default_factory=list)       # (rule, detail) pairs
    by_rule: dict = field(default_factory=dict)      # rule -> count
    seconds: float = 0.0

    @property
    def ok(self):
        return self.count == 0


_ERR = re.compile(r"^DRC_ERR \(([^)]*)\) (.*)$")


def magic_drc(gds, top, rundir):
    """Magic drc(full) of cell `top` in `gds`; DrcResult (raises SignoffError if no result)."""
    kit.kit_root()
    gds = need_file(gds, "magic_drc")
    p, dt = magic("drc_magic.tcl", rundir, "magic_drc", GDS=gds, TOP=top)
    m = re.search(rf"^DRC_COUNT {re.escape(top)} (\d+)$", p.stdout, re.M)
    if not m:
        raise SignoffError(f"magic_drc: no DRC_COUNT for {top} (see {Path(rundir)/'magic_drc.log'}): "
                           + (p.stderr.strip().splitlines() or ["?"])[-1])
    errors = [(mm.group(2), mm.group(1)) for mm in map(_ERR.match, p.stdout.splitlines()) if mm]
    count = int(m.group(1))
    if count != len(errors):
        raise SignoffError(f"magic_drc: DRC_COUNT {count} but {len(errors)} DRC_ERR lines")
    return DrcResult("magic", count, errors, dict(Counter(r for r, _ in errors)), dt)


def read_lyrdb(path):
    """(errors, by_rule) from a KLayout report database; raises SignoffError if unreadable."""
    path = need_file(path, "klayout_drc report")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise SignoffError(f"klayout_drc: report {path} unreadable: {e}")
    if root.tag != "report-database" or root.find("categories") is None:
        raise SignoffError(f"klayout_drc: {path} is not a report database")
    errors = []
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        vals = item.find("values")
        detail = (vals[0].text if vals is not None and len(vals) else "") or ""
        errors.append((cat, detail.strip()))
    return errors, dict(Counter(c for c, _ in errors))


def klayout_drc(gds, top, rundir, threads=1):
    """The kit's KLayout deck (feol, beol, offgrid on) on cell `top`; DrcResult."""
    deck = kit.klayout_drc_deck()
    gds = need_file(gds, "klayout_drc")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    report = rundir / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    _check_top(gds, top)
    args = dict(input=gds, top_cell=top, report=report.resolve(),
                feol=1, beol=1, offgrid=1, thr=threads)
    cmd = ["klayout", "-b", "-r", deck]
    for k, v in args.items():
        cmd += ["-rd", f"{k}={v}"]
    p, dt = run(cmd, rundir, "klayout_drc")
    if not report.exists():
        raise SignoffError(f"klayout_drc: no report written (exit {p.returncode}): "
                           + (p.stderr.strip().splitlines() or ["?"])[-1])
    errors, by_rule = read_lyrdb(report)
    return DrcResult("klayout", len(errors), errors, by_rule, dt)


def _check_top(gds, top):
    """KLayout's deck silently picks another top if `top` is absent: refuse instead."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise SignoffError(f"klayout_drc: no cell {top} in {gds}")
