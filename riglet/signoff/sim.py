"""Functional ngspice check of a riglet cell against its Verilog model.

The cell's pins, kind and vectors come from its description
(riglet.cells.desc). One ngspice session per corner (one thread each;
corners in parallel processes sized from os.sched_getaffinity). The netlist
may be the schematic SPICE or the Magic-extracted RC netlist: the DUT is
connected by port *name* read from its ``.subckt`` line, never by position.

Stimulus: one input vector per ``PERIOD`` ns, at most one input changing per
step (no races); every output is sampled ``SAMPLE_AT`` ns into each step.
A sequential cell's vectors are its description's ``vectors``; a
combinational cell's are ``comb_vectors``: a walk over the input cube, one
input changing per step, that visits every input vector and takes every
single-input transition that changes an output, in both directions. The
expected samples come from running the Verilog model (``verilog.py``) on
the same vectors in Icarus Verilog. A sample counts as 1 above 80% of VDD,
0 below 20%, anything else is 'x' (a mismatch).

API
    CORNERS                      corner -> model section, temperature, VDD
    vectors_of(cell, workdir) -> vectors of the functional check
    comb_vectors(table) -> walk over a truth table {inputs: outputs}
    check_function(netlist, cell, corners=("tt", "ss"), workdir=None,
                   jobs=None) -> FuncResult (.passed, .mismatches, .samples)
    check_upset(netlist, cell, corners=("tt", "ss"), charge_fc=50,
                nodes=None, ...) -> UpsetResult: DICE redundancy check (a
                   strike on any one storage node must not change any
                   storage node or the output); catches a cut cross-coupling,
                   which the functional check cannot see
    dut_line(netlist, cell, nets) -> "X..." instance connected by port name
    port_nets(cell) -> the testbench's net for each port of the cell
    run_ngspice(deck, rundir, timeout) -> stdout (writes .spiceinit)
    parse_results(stdout) -> {key: float}
    jobs_default(n) -> parallel processes to use
"""
import os
import subprocess
from collections import deque
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from riglet import kit
from riglet.cells.desc import describe
from riglet.netlist import read_subckt

# Corner names follow the kit's Liberty files (sky130_fd_sc_hd__<name>.lib).
CORNERS = {
    "tt": {"lib": "tt", "temp": 25.0, "vdd": 1.80, "name": "tt_025C_1v80"},
    "ss": {"lib": "ss", "temp": 100.0, "vdd": 1.60, "name": "ss_100C_1v60"},
}

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

PERIOD = 4.0      # ns per vector
SAMPLE_AT = 3.75  # ns into the step
EDGE = 0.05       # ns, 0-100% input ramp of the functional stimulus
SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


def port_nets(cell):
    """The testbench's own net for each port name of the cell: a signal pin's
    name in lower case, the supplies on vpwr and ground."""
    return {**{p.name: p.name.lower() for p in describe(cell).pins}, **SUPPLY_NETS}


def comb_vectors(table):
    """A walk over the input cube of ``table`` ({input tuple: output tuple}),
    one input changing per step, from all zeros: every input vector is
    visited and every single-input transition that changes an output is
    taken in both directions. Deterministic (breadth-first, lowest index first)."""
    n = len(next(iter(table)))
    flip = lambda v, i: tuple(b ^ (k == i) for k, b in enumerate(v))
    need = {(v, i) for v in table for i in range(n) if table[v] != table[flip(v, i)]}
    seen = set()
    cur = (0,) * n
    walk = [cur]
    seen.add(cur)
    while need or len(seen) < len(table):
        # nearest vertex with a needed transition out of it, or not yet visited
        prev = {cur: None}
        q = deque([cur])
        goal = None
        while q:
            u = q.popleft()
            if any((u, i) in need for i in range(n)) or u not in seen:
                goal = u
                break
            for i in range(n):
                w = flip(u, i)
                if w not in prev:
                    prev[w] = u
                    q.append(w)
        path = []
        u = goal
        while u != cur:
            path.append(u)
            u = prev[u]
        for u in reversed(path):
            i = next(k for k in range(n) if u[k] != walk[-1][k])
            need.discard((walk[-1], i))
            walk.append(u)
            seen.add(u)
        cur = goal
        i = next((k for k in range(n) if (cur, k) in need), None)
        if i is not None:
            need.discard((cur, i))
            cur = flip(cur, i)
            walk.append(cur)
            seen.add(cur)
    return walk


def vectors_of(cell, workdir):
    """The functional check's vectors: the description's (sequential cells),
    or a walk over the model's truth table (combinational)."""
    desc = describe(cell)
    if desc.kind == "combinational":
        from riglet.signoff import verilog
        return comb_vectors(verilog.truth_table(cell, Path(workdir) / "truth"))
    if not desc.vectors:
        raise ValueError(f"{cell}: a {desc.kind} cell's description gives no vectors")
    return list(desc.vectors)


def jobs_default(n):
    return max(1, min(n, len(os.sched_getaffinity(0))))


def spiceinit():
    return SPICEINIT


def run_ngspice(deck, rundir, timeout=600):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    (rundir / "deck.cir").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    import shutil
    if shutil.which("ngspice") is None:
        raise RuntimeError(f"tool ngspice not found on PATH (run folder {rundir})")
    r = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=rundir,
                       capture_output=True, text=True, timeout=timeout, env=env)
    (rundir / "ngspice.log").write_text(r.stdout + "\n--- stderr ---\n" + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed in {rundir} (rc {r.returncode}): "
                           f"{r.stderr.strip()[-800:]}")
    return r.stdout


def parse_results(stdout):
    """Lines 'RIG key value' -> {key: float}; an empty value (failed meas) is
    left out, so callers notice it missing."""
    out = {}
    for line in stdout.splitlines():
        p = line.split()
        if len(p) == 3 and p[0] == "RIG":
            try:
                out[p[1]] = float(p[2])
            except ValueError:
                pass
    return out


def dut_line(netlist, cell, nets=None, inst="Xdut"):
    """Instance of ``cell`` connected by port name (case-insensitive)."""
    nets = nets or port_nets(cell)
    sub = read_subckt(Path(netlist), cell)
    low = {k.upper(): v for k, v in nets.items()}
    conn, unknown = [], []
    for p in sub.ports:
        if p.upper() in low:
            conn.append(low[p.upper()])
        else:
            unknown.append(p)
    missing = set(low) - {p.upper() for p in sub.ports}
    if unknown or missing:
        raise ValueError(f"{netlist}: ports of {sub.name} do not match the cell's "
                         f"(unknown {unknown}, missing {sorted(missing)})")
    return f"{inst} {' '.join(conn)} {sub.name}"


def header(netlist, corner):
    c = CORNERS[corner]
    return [f"* riglet {corner} ({c['name']})",
            f".lib \"{kit.spice_lib()}\" {c['lib']}",
            f".include \"{Path(netlist).resolve()}\"",
            f".temp {c['temp']}",
            # chgtol tighter than the 1e-14 default: without it ngspice-45
            # stops with 'timestep too small' at some PWL corners.
            ".option method=gear chgtol=1e-16",
            f"Vvpwr vpwr 0 {c['vdd']}"]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def _wave(vals, vdd, period=PERIOD, edge=EDGE):
    pts = [(0.0, vals[0] * vdd)]
    for k in range(1, len(vals)):
        if vals[k] != vals[k - 1]:
            t = k * period
            pts += [(t, vals[k - 1] * vdd), (t + edge, vals[k] * vdd)]
    return pts


def function_deck(netlist, cell, corner, vectors):
    desc = describe(cell)
    vdd = CORNERS[corner]["vdd"]
    lines = header(netlist, corner)
    for k, p in enumerate(desc.inputs):
        lines.append(f"V{p.lower()} {p.lower()} 0 " + pwl(_wave([v[k] for v in vectors], vdd)))
    lines.append(dut_line(netlist, cell))
    outs = desc.outputs
    for o in outs:
        lines.append(f"Cload{'' if len(outs) == 1 else '_' + o.lower()} {o.lower()} 0 5f")
    tstop = len(vectors) * PERIOD
    lines += [".control", f"tran 5p {tstop}n"]
    for k in range(len(vectors)):
        for m, o in enumerate(outs):
            lines.append(f"meas tran s{k}_{m} find v({o.lower()}) at={k * PERIOD + SAMPLE_AT}n")
            lines.append(f"echo RIG s{k}_{m} $&s{k}_{m}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class FuncResult:
    passed: bool
    expected: list
    samples: dict = field(default_factory=dict)      # corner -> ['0','1','x']
    mismatches: dict = field(default_factory=dict)   # corner -> [(k, inputs, output, want, got, V)]
    errors: dict = field(default_factory=dict)       # corner -> message

    def summary(self):
        if self.passed:
            return "function: pass at " + ", ".join(self.samples)
        parts = []
        for c, m in self.mismatches.items():
            if m:
                parts.append(f"{c}: " + "; ".join(
                    f"step {k} inputs {iv} {o} want {w} got {g} ({v:.3f} V)"
                    for k, iv, o, w, g, v in m))
        for c, e in self.errors.items():
            parts.append(f"{c}: {e}")
        return "function: FAIL " + " | ".join(parts)


def _digit(v, vdd):
    if v > 0.8 * vdd:
        return "1"
    if v < 0.2 * vdd:
        return "0"
    return "x"


def check_function(netlist, cell, corners=("tt", "ss"), workdir=None,
                   jobs=None, vectors=None):
    """ngspice at each corner vs the Verilog model on the same vectors."""
    from riglet.signoff import verilog
    kit.spice_lib()  # nokit check before anything runs
    if workdir is None:
        from riglet.paths import run_dir
        workdir = run_dir(cell, "sim")
    workdir = Path(workdir)
    vectors = vectors or vectors_of(cell, workdir)
    outs = describe(cell).outputs
    expected = verilog.run_vectors(vectors, PERIOD, SAMPLE_AT, workdir / "verilog", cell)
    res = FuncResult(True, expected)

    def one(corner):
        deck = function_deck(netlist, cell, corner, vectors)
        return corner, parse_results(run_ngspice(deck, workdir / corner))

    with ThreadPoolExecutor(jobs_default(jobs or len(corners))) as ex:
        futs = [ex.submit(one, c) for c in corners]
        for f in futs:
            try:
                corner, r = f.result()
            except Exception as e:  # a netlist ngspice cannot run fails the check
                corner = corners[futs.index(f)]
                res.errors[corner] = str(e)
                res.passed = False
                continue
            vdd = CORNERS[corner]["vdd"]
            got, bad = [], []
            for k, want_row in enumerate(expected):
                for m, o in enumerate(outs):
                    v = r.get(f"s{k}_{m}")
                    g = "x" if v is None else _digit(v, vdd)
                    got.append(g)
                    want = want_row[m]
                    if want not in "01" or g != want:
                        bad.append((k, tuple(vectors[k]), o, want, g,
                                    float("nan") if v is None else v))
            res.samples[corner] = got
            res.mismatches[corner] = bad
            if bad:
                res.passed = False
    return res


# ---------------------------------------------------------------- upset
UPSET_SEG = 6.0       # ns per strike segment
UPSET_FC = 50.0       # fC per strike (double exponential, 5 ps / 50 ps)
UPSET_TR, UPSET_TF = 5e-12, 50e-12


@dataclass
class UpsetResult:
    passed: bool
    charge_fc: float
    failures: dict = field(default_factory=dict)   # corner -> [text]
    weak: dict = field(default_factory=dict)       # corner -> [text]
    errors: dict = field(default_factory=dict)

    def summary(self):
        if self.passed:
            return f"upset {self.charge_fc:g} fC: every node recovers"
        parts = [f"{c}: " + "; ".join(v) for c, v in
                 list(self.failures.items()) + list(self.weak.items()) +
                 list(self.errors.items()) if v]
        return f"upset {self.charge_fc:g} fC: FAIL " + " | ".join(parts)


def _storage(cell):
    """{storage node: value it holds when the latch has stored 1}: the table
    lists the DICE ring in order, so alternate nodes hold the data and its
    complement (first node: the data)."""
    from riglet.netlist import spec
    st = spec(cell)["storage"]
    return {n: (1 if k % 2 == 0 else 0) for k, n in enumerate(st)}


def _base(net):
    """Net of an RC-extracted node name (Magic: NET.t3, NET.n1)."""
    import re
    return re.sub(r"\.[tn]\d+$", "", net)


def map_storage(netlist, cell):
    """{storage name: node of ``netlist``}: by name when the netlist has it,
    else by structure: starting from the ports, each schematic device whose
    drain and source nets are known and that matches exactly one device of
    the netlist (same model, same d/s nets; RC sub-nodes merged) names the
    netlist's net on its gate; repeated until nothing changes.  The strike
    node is the sub-node on the drain of the storage node's pull-up."""
    from riglet.netlist import read_subckt, spec
    sp = spec(cell)
    sub = read_subckt(Path(netlist), cell)
    devs = []
    for e in sub.elements:
        if e.model.startswith("sky130_fd_pr__") and len(e.nets) >= 4:
            devs.append((e.model, [n for n in e.nets[:4]]))
    allnets = {_base(n) for _, nets in devs for n in nets}
    st = sp["storage"]
    if all(n in allnets for n in st):
        known = {n: n for n in st}
    else:
        from riglet.netlist.table import MODELS
        m = {p: p for p in sp["ports"]}
        changed = True
        while changed:
            changed = False
            for d in sp["devices"]:
                if d["g"] in m or d["d"] not in m or d["s"] not in m:
                    continue
                want = sorted((m[d["d"]], m[d["s"]]))
                hits = {_base(nets[1]) for model, nets in devs
                        if model == MODELS[d["kind"]]
                        and sorted((_base(nets[0]), _base(nets[2]))) == want}
                if len(hits) == 1:
                    m[d["g"]] = hits.pop()
                    changed = True
        missing = [n for n in st if n not in m]
        if missing:
            raise ValueError(f"{netlist}: storage nodes {missing} not found by structure")
        known = {n: m[n] for n in st}
    # strike node: the sub-node on the drain/source of the node's pull-up
    out = {}
    for n in st:
        pu = next(d for d in sp["devices"] if d["kind"] == "p" and d["d"] == n)
        out[n] = known[n]
        for model, nets in devs:
            if "pfet" not in model or _base(nets[1]) != known.get(pu["g"]):
                continue
            ends = [t for t in (nets[0], nets[2]) if _base(t) == known[n]]
            if ends:
                out[n] = ends[0]
                break
    return out


def upset_deck(netlist, cell, corner, charge_fc=UPSET_FC, nodes=None):
    """Per stored value (0, 1) and storage node: write by a transparent
    phase, close, strike the node 2.5 ns later against the value it holds,
    judge every storage node and the output 3 ns after the strike. Pins:
    the description's latch ``state`` (enable, data_in, out)."""
    st = describe(cell).state
    if not st:
        raise ValueError(f"{cell}: no latch state in its description: no upset check")
    d, g, q = (st[k].lower() for k in ("data_in", "enable", "out"))
    vdd = CORNERS[corner]["vdd"]
    held = _storage(cell)
    names = nodes or map_storage(netlist, cell)
    segs = [(v, n) for v in (0, 1) for n in held]
    dpts, gpts = [(0.0, segs[0][0] * vdd)], [(0.0, vdd)]
    for k, (v, n) in enumerate(segs):
        t0 = k * UPSET_SEG
        if k:
            dpts += [(t0, segs[k - 1][0] * vdd), (t0 + EDGE, v * vdd)]
            gpts += [(t0, 0.0), (t0 + EDGE, vdd)]
        gpts += [(t0 + 1.0, vdd), (t0 + 1.0 + EDGE, 0.0)]
    L = header(netlist, corner)
    L.append(f"V{d} {d} 0 " + pwl(dpts))
    L.append(f"V{g} {g} 0 " + pwl(gpts))
    L.append(dut_line(netlist, cell))
    L.append(f"Cload {q} 0 5f")
    amp = charge_fc * 1e-15 / (UPSET_TF - UPSET_TR)
    for k, (v, n) in enumerate(segs):
        ts = k * UPSET_SEG + 2.5
        node = f"xdut.{names[n]}".lower()
        val = held[n] if v == 1 else 1 - held[n]
        # 'I a b' pushes current from a through the source into b:
        # out of a node holding 1, into a node holding 0.
        a, b = (node, "0") if val == 1 else ("0", node)
        L.append(f"Iseu{k} {a} {b} EXP(0 {amp:.6e} {ts}n {UPSET_TR:.3e} {ts}n "
                 f"{UPSET_TF:.3e})")
    L += [".control", f"tran 2p {len(segs) * UPSET_SEG}n"]
    for k, (v, n) in enumerate(segs):
        ts = k * UPSET_SEG + 2.5
        node = f"xdut.{names[n]}".lower()
        fn = "min" if (held[n] if v else 1 - held[n]) == 1 else "max"
        L.append(f"meas tran hit{k} {fn} v({node}) from={ts}n to={ts + 0.5}n")
        L.append(f"echo RIG hit_{k} $&hit{k}")
        for m in list(held) + ["Q"]:
            mm = q if m == "Q" else f"xdut.{names[m]}".lower()
            L.append(f"meas tran e{k}{m} find v({mm}) at={ts + 3.0}n")
            L.append(f"echo RIG end_{k}_{m} $&e{k}{m}")
    L += [".endc", ".end", ""]
    return "\n".join(L), segs, held


def check_upset(netlist, cell, corners=("tt", "ss"), charge_fc=UPSET_FC,
                nodes=None, workdir=None, jobs=None):
    """DICE redundancy check: a strike of ``charge_fc`` on any one storage
    node, holding either value, must leave every storage node and Q at the
    written value.  Each strike must itself push its node past VDD/2 (a
    positive control against a wrong sign or a wrong node name).
    ``nodes`` maps the table's storage names (X1..X4) to the netlist's."""
    kit.spice_lib()
    if workdir is None:
        from riglet.paths import run_dir
        workdir = run_dir(cell, "upset")
    workdir = Path(workdir)
    res = UpsetResult(True, charge_fc)

    def one(corner):
        deck, segs, held = upset_deck(netlist, cell, corner, charge_fc, nodes)
        return corner, segs, held, parse_results(run_ngspice(deck, workdir / corner))

    with ThreadPoolExecutor(jobs_default(jobs or len(corners))) as ex:
        futs = [ex.submit(one, c) for c in corners]
        for c, f in zip(corners, futs):
            try:
                corner, segs, held, r = f.result()
            except Exception as e:
                res.errors[c] = [str(e)]
                res.passed = False
                continue
            vdd = CORNERS[corner]["vdd"]
            fails, weak = [], []
            for k, (v, n) in enumerate(segs):
                hv = held[n] if v else 1 - held[n]
                hit = r.get(f"hit_{k}")
                if hit is None or (hv == 1 and hit > vdd / 2) or (hv == 0 and hit < vdd / 2):
                    weak.append(f"D={v} strike {n}: node not pushed past VDD/2 ({hit})")
                for m in list(held) + ["Q"]:
                    want = v if m == "Q" else (held[m] if v else 1 - held[m])
                    got = r.get(f"end_{k}_{m}")
                    if got is None or _digit(got, vdd) != str(want):
                        fails.append(f"D={v} strike {n}: {m} ends {got} (want {want})")
            res.failures[corner], res.weak[corner] = fails, weak
            if fails or weak:
                res.passed = False
    return res


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="riglet functional ngspice check")
    ap.add_argument("netlist")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--upset", action="store_true", help="also the DICE upset check")
    a = ap.parse_args(argv)
    corners = tuple(a.corners.split(","))
    r = check_function(a.netlist, a.cell, corners)
    print(r.summary())
    ok = r.passed
    if a.upset:
        u = check_upset(a.netlist, a.cell, corners)
        print(u.summary())
        ok = ok and u.passed
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
