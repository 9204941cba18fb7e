"""OpenSTA reads a cell's Liberty, links a one-instance netlist and reports
the cell's arcs (``report_dcalc``).

Fails when the Liberty does not read, the design does not link, or any of
the expected arcs is missing.  Run: ``sta -no_init -exit script.tcl`` with
the template ``sta_template.tcl`` beside this file.

API
    run_sta(liberty, cell, workdir=None, slew=SLEWS[1], load=LOADS[1])
        -> StaResult(.passed/.ok, .arcs {"D^->Q^": ns, ...}, .problems,
                     .summary, .log);  check(...) is the same call
"""
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from riglet.cells.desc import describe
from riglet.signoff.liberty import LOADS, SLEWS

HERE = Path(__file__).resolve().parent
TEMPLATE = HERE / "sta_template.tcl"


def _edge(ttype):
    return "v" if ttype.endswith("falling") else "^"


def cell_arcs(cell):
    """From the cell's description: (inputs, outputs), the (from, to) pin pairs
    to report, and the arcs OpenSTA must give: for an output arc both output
    edges (a unate arc: from the matching input edge; an edge-triggered arc:
    from the clock's active edge), for a setup/hold check both data edges."""
    desc = describe(cell)
    report, expect = [], []
    for a in desc.arcs:
        if (a.related, a.pin) not in report:
            report.append((a.related, a.pin))
        if a.is_check:
            kind = a.type.split("_")[0]
            expect += [f"{kind}:{a.related}{_edge(a.type)}->{a.pin}{e}" for e in "^v"]
        elif a.type == "combinational":
            for e in "^v":
                ie = e if a.sense == "positive_unate" else ("v" if e == "^" else "^")
                if a.sense == "non_unate":
                    expect += [f"{a.related}{ie}->{a.pin}{e}" for ie in "^v"]
                else:
                    expect.append(f"{a.related}{ie}->{a.pin}{e}")
        else:
            ie = "^" if a.type.startswith("rising") else "v"
            expect += [f"{a.related}{ie}->{a.pin}{e}" for e in "^v"]
    return (desc.inputs, desc.outputs), report, expect


@dataclass
class StaResult:
    passed: bool
    arcs: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    log: str = ""

    @property
    def ok(self):
        return self.passed

    @property
    def summary(self):
        if self.passed:
            return "linked; " + ", ".join(f"{k} {v * 1000:.1f} ps" for k, v in self.arcs.items())
        return "FAIL " + "; ".join(self.problems[:6])


def top_verilog(cell):
    (ins, outs), _report, _expect = cell_arcs(cell)
    nets = [p.lower() for p in ins + outs]
    conn = ", ".join(f".{p}({p.lower()})" for p in ins + outs)
    return (f"module top ({', '.join(nets)});\n"
            f"  input {', '.join(p.lower() for p in ins)};\n"
            f"  output {', '.join(p.lower() for p in outs)};\n"
            f"  {cell} u1 ({conn});\nendmodule\n")


def parse_dcalc(text):
    """{'D^->Q^': delay, 'setup:GATEv->D^': check, ...} from report_dcalc."""
    arcs = {}
    kind = None
    cur = None
    for line in text.splitlines():
        m = re.match(r"Arc type:\s*(.*)", line)
        if m:
            t = m.group(1).strip().lower()
            kind = t if t in ("setup", "hold") else None
            continue
        m = re.match(r"^(\w+) ([\^v]) -> (\w+) ([\^v])\s*$", line)
        if m:
            cur = f"{m.group(1)}{m.group(2)}->{m.group(3)}{m.group(4)}"
            if kind:
                cur = f"{kind}:{cur}"
            continue
        m = re.match(r"^(Delay|Check) = ([-\d.eE+]+)", line)
        if m and cur:
            arcs[cur] = float(m.group(2))
            cur = None
    return arcs


def run_sta(liberty, cell, workdir=None, slew=SLEWS[1], load=LOADS[1]):
    if shutil.which("sta") is None:
        return StaResult(False, problems=["OpenSTA (sta) not on PATH"])
    if workdir is None:
        from riglet.paths import run_dir
        workdir = run_dir(cell, "sta")
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    _ports, report, expect = cell_arcs(cell)
    (wd / "top.v").write_text(top_verilog(cell))
    arcs = " ".join(f"{a} {b}" for a, b in report)
    tcl = (TEMPLATE.read_text().replace("@LIBERTY@", str(Path(liberty).resolve()))
           .replace("@VERILOG@", "top.v").replace("@TOP@", "top")
           .replace("@INST@", "u1").replace("@SLEW@", f"{slew}")
           .replace("@LOAD@", f"{load}").replace("@ARCS@", arcs))
    (wd / "sta.tcl").write_text(tcl)
    r = subprocess.run(["sta", "-no_init", "-exit", "sta.tcl"], cwd=wd,
                       capture_output=True, text=True, timeout=120)
    log = r.stdout + r.stderr
    (wd / "sta.out").write_text(log)
    res = StaResult(True, parse_dcalc(r.stdout), [], log)
    for line in log.splitlines():
        if line.startswith("RIG_FAIL") or re.match(r"^(Error|\[ERROR)", line):
            res.problems.append(line.strip())
    if r.returncode != 0:
        res.problems.append(f"sta exit code {r.returncode}")
    if "RIG_LINKED" not in r.stdout:
        res.problems.append("design not linked")
    for a in expect:
        if a not in res.arcs:
            res.problems.append(f"arc {a} missing")
    res.passed = not res.problems
    return res


def check(liberty, cell, workdir=None, **kw):
    """Same as run_sta (name used by riglet.flow)."""
    return run_sta(liberty, cell, workdir, **kw)


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="riglet OpenSTA check")
    ap.add_argument("liberty")
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    r = run_sta(a.liberty, a.cell)
    for k, v in r.arcs.items():
        print(f"{k:20s} {v:.5f} ns")
    print("sta:", "pass" if r.passed else "FAIL " + "; ".join(r.problems))
    return 0 if r.passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
