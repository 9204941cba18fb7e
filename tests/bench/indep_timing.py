"""Independent timing bench: re-simulate a cell's Liberty delay figures.

This bench shares no code and no deck text with riglet's characteriser
(riglet/signoff/liberty.py, riglet/signoff/sim.py). It writes its own deck,
runs ngspice itself and measures the waveforms in Python.

Conventions
-----------
Corners (one ngspice session per corner, all arcs in one transient run):
  tt: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, 25 C, 1.80 V
  ss: same file, section ss, 100 C, 1.60 V
  VPWR = VPB = VDD, VGND = VNB = 0 (ideal sources). `.spiceinit` in the run
  folder: ngbehavior=hsa, ng_nomodcheck, num_threads=1. `.options method=gear`;
  transient with a fixed maximum step MAX_STEP_PS.

Device under test: the netlist's `.subckt CELL ...` is instantiated once per
arc, connected by port NAME (read from the `.subckt` line, continuation lines
joined), never by position. Power pins by name as above; the arc's side inputs
tied straight to VDD or 0; the arc's output O loaded by one capacitor C to 0;
any other port gets a node of its own (left open).

Side inputs (the arc's definition stated in riglet's Liberty header): for input
P, the other inputs take the first assignment, counting upward in binary over
the other inputs in port order (the last one least significant), for which
toggling P toggles O. The caller gives the function as a Python callable
f(**{pin: 0|1}) -> value or a dict {tuple of bits in `inputs` order: value};
an output that does not follow P at an assignment (e.g. a closed latch
holding) must give the same value for P=0 and P=1 there. The arc is positive
unate when O(P=1) > O(P=0) at that assignment.

Stimulus: P is a linear ramp between 0 and VDD; the table slew s is a 20-80 %
time, so the ramp lasts s/0.6 (0-100 %). P starts at 0 and holds for SETTLE_NS,
rises, holds for WINDOW_NS, falls, holds for WINDOW_NS.

Measurement (from the waveforms ngspice writes with `wrdata`, linear
interpolation between simulator time points):
  cell_rise / cell_fall: P crossing 50 % VDD to O crossing 50 % VDD, for the
    edge of P that makes O rise / fall;
  rise_transition / fall_transition: O from 20 % to 80 % VDD (rise) or 80 %
    to 20 % VDD (fall).
All thresholds are fractions of the corner's VDD. A figure is only taken when
O sits within SETTLED_FRAC * VDD of the expected rail just before P moves and
at the end of the window, and crosses each threshold exactly once in the
window (in the expected direction); otherwise the bench raises BenchError.
Nothing is ever returned for an arc that was not measured.

Comparison: `compare` reports every figure where |bench - liberty| exceeds
2 % of the Liberty figure, and every figure it could not compare (missing
Liberty, cell, pin, arc or table; table index not at the bench's slew/load).
"""
from __future__ import annotations

import itertools
import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CORNERS = {"tt": (25.0, 1.80), "ss": (100.0, 1.60)}
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_LO, SLEW_HI = 0.2, 0.8          # the table slew is a 20-80 % time
SETTLE_NS = 3.0                      # before the first edge
WINDOW_NS = 5.0                      # after each ramp, before the next event
MAX_STEP_PS = 1.0                    # transient maximum step
SETTLED_FRAC = 0.02                  # O within 2 % of VDD of its rail
TOLERANCE = 0.02                     # compare: 2 % of the Liberty figure


class BenchError(RuntimeError):
    """The bench could not produce a figure (never a pass)."""


# ----------------------------------------------------------------- sensitising
@dataclass(frozen=True)
class Arc:
    pin: str                 # related input P
    out: str                 # output O
    side: tuple              # ((input, 0|1), ...) for every other input
    positive: bool           # O rises when P rises


def _evaluate(truth, inputs, assign):
    if callable(truth):
        return truth(**assign)
    key = tuple(assign[i] for i in inputs)
    if key not in truth:
        raise BenchError(f"truth table has no entry for {dict(zip(inputs, key))}")
    return truth[key]


def sensitise(truth, inputs, pin, out):
    """Arc for `pin` -> `out`: the first side assignment (binary count over the
    other inputs in `inputs` order, last one least significant) at which
    toggling `pin` toggles `out`. Raises BenchError if there is none."""
    inputs = list(inputs)
    if pin not in inputs:
        raise BenchError(f"{pin} is not among the inputs {inputs}")
    others = [i for i in inputs if i != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        lo = _evaluate(truth, inputs, {**side, pin: 0})
        hi = _evaluate(truth, inputs, {**side, pin: 1})
        if lo != hi:
            if {lo, hi} != {0, 1}:
                raise BenchError(f"{out} takes {lo!r}/{hi!r} as {pin} toggles at {side}: "
                                 "not a 0/1 output")
            return Arc(pin, out, tuple(side.items()), hi == 1)
    raise BenchError(f"no side assignment makes {pin} toggle {out}")


def arcs_from_truth(truth, inputs, out, pins=None):
    """Every arc (or those of `pins`) of a single-output function."""
    return [sensitise(truth, inputs, p, out) for p in (pins or inputs)]


# ----------------------------------------------------------------- netlist
def subckt_ports(netlist, cell):
    """Port names on the `.subckt cell` line (continuations joined, params dropped)."""
    text = Path(netlist).read_text()
    text = re.sub(r"\n[ \t]*\+", " ", text)
    m = re.search(rf"^[ \t]*\.subckt[ \t]+{re.escape(cell)}[ \t]+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise BenchError(f"no .subckt {cell} in {netlist}")
    ports = [t for t in m.group(1).split() if "=" not in t]
    if len(set(p.upper() for p in ports)) != len(ports):
        raise BenchError(f".subckt {cell}: repeated port names {ports}")
    return ports


# ----------------------------------------------------------------- deck
def _ramp_ns(slew_ns):
    return slew_ns / (SLEW_HI - SLEW_LO)


def _times(slew_ns):
    r = _ramp_ns(slew_ns)
    t_rise = SETTLE_NS
    t_fall = t_rise + r + WINDOW_NS
    t_stop = t_fall + r + WINDOW_NS
    return r, t_rise, t_fall, t_stop


def model_lib():
    """The kit's combined ngspice model file; BenchError when it is missing."""
    lib = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise BenchError(f"no model file {lib} (PDK_ROOT)")
    return lib


def _deck(netlist, cell, corner, arcs, slew_ns, load_pf, data_file):
    temp, vdd = CORNERS[corner]
    lib = model_lib()
    ports = subckt_ports(netlist, cell)
    upper = {p.upper(): p for p in ports}
    r, t_rise, t_fall, t_stop = _times(slew_ns)
    lines = [f"* independent timing bench: {cell} {corner} slew {slew_ns} ns load {load_pf} pF",
             f".lib {lib} {corner}",
             f".include {Path(netlist).resolve()}",
             f".temp {temp}",
             ".options method=gear",
             f"vsup vdd 0 dc {vdd}"]
    probes = []
    for k, a in enumerate(arcs):
        side = dict(a.side)
        named = {**{n: None for n in POWER}, a.pin: None, a.out: None, **side}
        missing = [n for n in named if n.upper() not in upper]
        if missing:
            raise BenchError(f"arc {a.pin}->{a.out}: {cell} has no port {missing} (ports {ports})")
        nodes = {}
        for p in ports:
            u = p.upper()
            if u in POWER:
                nodes[p] = POWER[u]
            elif u == a.pin.upper():
                nodes[p] = f"a{k}_in"
            elif u == a.out.upper():
                nodes[p] = f"a{k}_out"
            elif u in {s.upper() for s in side}:
                val = [v for s, v in side.items() if s.upper() == u][0]
                nodes[p] = "vdd" if val else "0"
            else:
                nodes[p] = f"a{k}_open_{len(nodes)}"
        lines.append(f"x{k} " + " ".join(nodes[p] for p in ports) + f" {cell}")
        lines.append(f"c{k} a{k}_out 0 {load_pf}p")
        pwl = [(0, 0), (t_rise, 0), (t_rise + r, vdd), (t_fall, vdd), (t_fall + r, 0), (t_stop, 0)]
        lines.append(f"v{k} a{k}_in 0 pwl(" + " ".join(f"{t:.10g}n {v:.6g}" for t, v in pwl) + ")")
        probes += [f"v(a{k}_in)", f"v(a{k}_out)"]
    lines += [".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran {MAX_STEP_PS}p {t_stop:.10g}n 0 {MAX_STEP_PS}p",
              f"wrdata {data_file} " + " ".join(probes),
              "echo INDEP_BENCH_DONE",
              ".endc", ".end", ""]
    return "\n".join(lines)


def _run(deck_text, rundir, data_name):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    deck = rundir / "bench.cir"
    deck.write_text(deck_text)
    data = rundir / data_name
    data.unlink(missing_ok=True)
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, capture_output=True, text=True)
    (rundir / "ngspice.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    if p.returncode != 0 or "INDEP_BENCH_DONE" not in p.stdout or not data.is_file():
        tail = [l for l in (p.stdout + p.stderr).splitlines() if "rror" in l][-3:]
        raise BenchError(f"ngspice failed in {rundir} (rc {p.returncode}): {tail}")
    return data


def _read_data(path, columns, min_rows=10):
    """A wrdata file of ``columns`` (after time) as an array; BenchError when it is
    empty, has other columns, an unreadable number or fewer than min_rows rows."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    head = lines[0].split()
    want = ["time"] + columns
    if [h.lower() for h in head] != [w.lower() for w in want]:
        raise BenchError(f"{path}: columns {head}, expected {want}")
    try:
        arr = np.array([[float(x) for x in l.split()] for l in lines[1:] if l.strip()])
    except ValueError as e:
        raise BenchError(f"{path}: unreadable number ({e})")
    if arr.ndim != 2 or arr.shape[1] != len(want) or len(arr) < min_rows or not np.all(np.isfinite(arr)):
        raise BenchError(f"{path}: bad data shape {arr.shape}")
    return arr


# ----------------------------------------------------------------- measuring
def _crossings(t, v, level, lo, hi):
    """[(time, +1 rising | -1 falling)] where v crosses level within [lo, hi]."""
    m = (t >= lo) & (t <= hi)
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        raise BenchError(f"no time points in [{lo}, {hi}]")
    tt, vv = t[idx], v[idx] - level
    out = []
    for i in range(len(tt) - 1):
        a, b = vv[i], vv[i + 1]
        if (a < 0 <= b) or (a >= 0 > b):
            x = tt[i] + (tt[i + 1] - tt[i]) * (-a) / (b - a)
            out.append((x, 1 if b > a else -1))
    return out


def _one_crossing(t, v, level, lo, hi, direction, what):
    c = _crossings(t, v, level, lo, hi)
    if len(c) != 1 or c[0][1] != direction:
        raise BenchError(f"{what}: expected one {'rising' if direction > 0 else 'falling'} "
                         f"crossing of {level:.4g} V in [{lo:.4g}, {hi:.4g}] ns, found {c}")
    return c[0][0]


def _value_at(t, v, x):
    return float(np.interp(x, t, v))


def _measure_edge(t, vin, vout, vdd, t0, t1, in_dir, out_dir, what):
    """Delay and transition of one edge whose input ramp starts at t0; window ends at t1."""
    start = vdd if out_dir < 0 else 0.0
    end = vdd - start
    before = _value_at(t, vout, t0)
    after = _value_at(t, vout, t1)
    if abs(before - start) > SETTLED_FRAC * vdd:
        raise BenchError(f"{what}: output at {before:.4f} V before the edge, not settled at {start} V")
    if abs(after - end) > SETTLED_FRAC * vdd:
        raise BenchError(f"{what}: output at {after:.4f} V at the window's end, not settled at {end} V")
    t_in = _one_crossing(t, vin, 0.5 * vdd, t0, t1, in_dir, what + " input 50 %")
    t_out = _one_crossing(t, vout, 0.5 * vdd, t0, t1, out_dir, what + " output 50 %")
    t20 = _one_crossing(t, vout, 0.2 * vdd, t0, t1, out_dir, what + " output 20 %")
    t80 = _one_crossing(t, vout, 0.8 * vdd, t0, t1, out_dir, what + " output 80 %")
    delay = t_out - t_in
    trans = (t80 - t20) if out_dir > 0 else (t20 - t80)
    if not (delay > 0 and trans > 0):
        raise BenchError(f"{what}: delay {delay} ns, transition {trans} ns")
    return delay, trans


def measure_arcs(netlist, cell, corner, arcs, slew_ns, load_pf, workdir):
    """Simulate every arc at one (slew, load) point at `corner`, in one ngspice
    session; return {(P, O, table): ns} for the four TABLES of each arc.
    `arcs`: Arc objects (from `sensitise`). Raises BenchError on any failure."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}")
    arcs = list(arcs)
    if not arcs:
        raise BenchError("no arcs to measure")
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist {netlist}")
    rundir = Path(workdir) / f"{cell}_{corner}"
    data_name = "waves.txt"
    deck = _deck(netlist, cell, corner, arcs, slew_ns, load_pf, data_name)
    data = _run(deck, rundir, data_name)
    cols = []
    for k in range(len(arcs)):
        cols += [f"v(a{k}_in)", f"v(a{k}_out)"]
    arr = _read_data(data, cols)
    t = arr[:, 0] * 1e9
    _, vdd = CORNERS[corner]
    r, t_rise, t_fall, t_stop = _times(slew_ns)
    if t[-1] < t_stop * (1 - 1e-6):
        raise BenchError(f"transient stopped at {t[-1]} ns, before {t_stop} ns")
    res = {}
    for k, a in enumerate(arcs):
        vin, vout = arr[:, 1 + 2 * k], arr[:, 2 + 2 * k]
        up = 1 if a.positive else -1
        # input rising edge, then input falling edge
        d1, s1 = _measure_edge(t, vin, vout, vdd, t_rise, t_fall, +1, up,
                               f"{cell} {corner} {a.pin}->{a.out} {a.pin} rising")
        d2, s2 = _measure_edge(t, vin, vout, vdd, t_fall, t_stop, -1, -up,
                               f"{cell} {corner} {a.pin}->{a.out} {a.pin} falling")
        (dr, sr), (df, sf) = ((d1, s1), (d2, s2)) if a.positive else ((d2, s2), (d1, s1))
        dr, df, sr, sf = float(dr), float(df), float(sr), float(sf)
        res[(a.pin, a.out, "cell_rise")] = dr
        res[(a.pin, a.out, "cell_fall")] = df
        res[(a.pin, a.out, "rise_transition")] = sr
        res[(a.pin, a.out, "fall_transition")] = sf
    return res


# ----------------------------------------------------------------- Liberty
def _name(v):
    return str(v).strip().strip('"')


def _timing_group(lib_path, cell, pin, out):
    from liberty.parser import parse_liberty
    p = Path(lib_path)
    if not p.is_file():
        raise BenchError(f"no Liberty {p}")
    lib = parse_liberty(p.read_text())
    cells = [c for c in lib.get_groups("cell") if c.args and _name(c.args[0]) == cell]
    if len(cells) != 1:
        raise BenchError(f"{p}: {len(cells)} cell groups named {cell}")
    pins = [g for g in cells[0].get_groups("pin") if g.args and _name(g.args[0]) == out]
    if len(pins) != 1:
        raise BenchError(f"{p}: {cell} has {len(pins)} pins named {out}")
    found = []
    for t in pins[0].get_groups("timing"):
        rel = _name(t.get("related_pin", "")).split()
        ttype = _name(t.get("timing_type", "combinational"))
        if pin in rel and ttype == "combinational":
            found.append(t)
    if len(found) != 1:
        raise BenchError(f"{p}: {cell} {pin}->{out}: {len(found)} combinational timing groups")
    return lib, found[0]


def _table_arrays(lib, timing, table, where):
    groups = timing.get_groups(table)
    if len(groups) != 1:
        raise BenchError(f"{where}: {len(groups)} {table} tables")
    g = groups[0]
    tmpl = None
    if g.args:
        ts = [x for x in lib.get_groups("lu_table_template") if x.args and _name(x.args[0]) == _name(g.args[0])]
        tmpl = ts[0] if ts else None

    def idx(key):
        src = g if key in g else tmpl
        if src is None or key not in src:
            raise BenchError(f"{where}: {table} has no {key}")
        return np.asarray(src.get_array(key), dtype=float).ravel()

    vals = np.asarray(g.get_array("values"), dtype=float)
    i1, i2 = idx("index_1"), idx("index_2")
    if vals.shape != (len(i1), len(i2)):
        raise BenchError(f"{where}: {table} values {vals.shape} vs index {len(i1)}x{len(i2)}")
    return i1, i2, vals


def liberty_point(lib_path, cell, P, O, table, i, j):
    """The value of `table` of the combinational arc P -> O of `cell` at index (i, j)."""
    return liberty_table(lib_path, cell, P, O, table)[2][i, j]


def liberty_table(lib_path, cell, P, O, table):
    """(index_1, index_2, values) of `table` of the combinational arc P -> O."""
    lib, timing = _timing_group(lib_path, cell, P, O)
    return _table_arrays(lib, timing, table, f"{lib_path}: {cell} {P}->{O}")


def liberty_sense(lib_path, cell, P, O):
    _, timing = _timing_group(lib_path, cell, P, O)
    return _name(timing.get("timing_sense", ""))


def compare(measured, lib_path, cell, i, j, slew_ns, load_pf, arcs=None, tol=TOLERANCE):
    """Problems (strings; empty = agreement) between bench figures
    {(P, O, table): ns} and the Liberty at table index (i, j). The Liberty's
    index_1[i] / index_2[j] must equal the bench's slew / load (0.1 %); with
    `arcs`, every arc must carry all four TABLES and the Liberty's timing_sense
    must match the arc's unateness. Anything not comparable is a problem."""
    problems = []
    if not measured:
        return ["nothing measured to compare"]
    if not Path(lib_path).is_file():
        return [f"no Liberty {lib_path}"]
    for a in arcs or ():
        for t in TABLES:
            if (a.pin, a.out, t) not in measured:
                problems.append(f"{a.pin}->{a.out} {t}: not measured")
        try:
            sense = liberty_sense(lib_path, cell, a.pin, a.out)
        except BenchError as e:
            problems.append(str(e))
            continue
        want = "positive_unate" if a.positive else "negative_unate"
        if sense != want:
            problems.append(f"{a.pin}->{a.out}: Liberty timing_sense {sense!r}, bench {want}")
    for (P, O, table), got in sorted(measured.items()):
        where = f"{cell} {P}->{O} {table}[{i},{j}]"
        try:
            i1, i2, vals = liberty_table(lib_path, cell, P, O, table)
            ref = float(vals[i, j])
        except (BenchError, IndexError, ValueError, KeyError, AssertionError) as e:
            problems.append(f"{where}: not read from {lib_path}: {e}")
            continue
        if not math.isclose(i1[i], slew_ns, rel_tol=1e-3) or not math.isclose(i2[j], load_pf, rel_tol=1e-3):
            problems.append(f"{where}: Liberty index ({i1[i]}, {i2[j]}) is not the bench's "
                            f"slew {slew_ns} ns, load {load_pf} pF")
            continue
        if not (math.isfinite(got) and ref > 0):
            problems.append(f"{where}: bench {got}, Liberty {ref}")
            continue
        if abs(got - ref) > tol * ref:
            problems.append(f"{where}: bench {got:.6f} ns vs Liberty {ref:.6f} ns "
                            f"({100 * (got - ref) / ref:+.2f} %, limit {100 * tol:.0f} %)")
    return problems
