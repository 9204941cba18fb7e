"""Liberty characterisation of a riglet cell from riglet's own ngspice runs,
and the checks on it. The cell's pins, kind and arcs come from its
description (riglet.cells.desc); no cell is named here.

Corners (named as the kit's Liberty files, so figures compare with
sky130_fd_sc_hd__dlxtp_1 at the same corner): tt_025C_1v80 and
ss_100C_1v60; models from libs.tech/combined/sky130.lib.spice.

Tables are 3 x 3, both indices taken from the kit's own 7-point index so
``kit_reference`` reads the kit close to its grid points:
  input slew (20-80 %, ns): 0.01, 0.1224745, 0.6507428 (kit points 1, 4, 6)
  load (pF): 0.0005, 0.0034216, 0.0234143 (kit points 1, 3, 5: no load,
  about two hd inputs, about ten)
Latch (the description's state: enable GATE, data_in D, out Q, named here
by those roles): arcs GATE->Q (rising_edge, non_unate) and D->Q
(combinational, positive unate), each cell_rise/cell_fall/rise_transition/
fall_transition. Setup/hold of D to GATE falling: 3 (GATE slew) x 3 (D slew) tables at load
CONSTRAINT_LOAD, by bisection (``BISECT_ITERS`` fixed iterations) in one
ngspice session per corner:
  setup passes when Q reaches 50 % no later than 1.1 x the D->Q delay
  measured with a long setup (10 % push-out, as the kit's
  violation_delay_degrade_pct) and ends on the new rail;
  hold passes when Q never crosses 50 % and ends on the old rail.
Input pin capacitance: charge drawn from the ideal source over an edge
(both GATE states for D), divided by VDD, at slew index 1.

Combinational cell: one arc per input P and output O of the description,
timing_sense from the model's truth table (Icarus), the other inputs held at
the first assignment, counting upward in binary over them in pin order (the
last least significant), for which toggling P toggles O (stated in the
Liberty's header comment); P rises then falls in a transient of its own per
arc and table point, which starts from the operating point of that input
state. Pin capacitance: the charge drawn by P's rising and falling edges,
divided by VDD, at slew index 1 and load index 0.

Sessions per corner: one for the delay tables and pin capacitances, and for
a latch one per GATE slew for the constraint tables (4 in all); all sessions of all corners
run as parallel processes, as many at once as the cores this process may use (os.sched_getaffinity).

API
    SLEWS, LOADS, CORNERS
    characterise(netlist, cell, corners=("tt","ss"), out_dir=None,
                 area=None, jobs=None) -> {corner: Path of .lib}
    liberty_name(cell, corner) -> file name
    read_figures(liberty, cell) -> {key: float} every numeric figure
    compare_liberty(a, b, cell) -> [problems]   (1 % or 0.5 ps)
    resim_arc(liberty, netlist, corner, related, table, i=1, j=1, cell=...)
              -> ArcCheck   (5 % or 2 ps)
    sensitisation(cell, workdir) -> {(P, O): (side inputs, sense)}
    kit_reference(corner, cell, slews=SLEWS, loads=LOADS) -> dict of 3x3 tables
"""
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from riglet import kit
from riglet.cells.desc import describe, liberty_function
from riglet.signoff.sim import (CORNERS, dut_line, header, jobs_default,
                                parse_results, pwl, run_ngspice)

SLEWS = [0.01, 0.1224745, 0.6507428]      # ns, 20-80 %
LOADS = [0.0005, 0.0034216, 0.0234143]    # pF
CONSTRAINT_LOAD = LOADS[1]
BISECT_ITERS = 12
SETUP_BRACKET = (-1.0, 2.5)   # ns: (fails, passes)
HOLD_BRACKET = (-2.5, 1.5)    # ns: (fails, passes)
PUSHOUT = 1.1
TSTEP = 2e-3                  # ns, delay runs (also ngspice's max step)
TSTEP_CONS = 1e-2             # ns, constraint runs
CAP_SLEW = 1                  # slew index of the capacitance measurement

TIME_ABS = 0.0005             # ns (0.5 ps) compare_liberty floor
TIME_REL = 0.01
RESIM_ABS = 0.002             # ns (2 ps)
RESIM_REL = 0.05

# Delay-run timeline, 50 % times in ns.
G_EDGES = [(2.0, 0), (4.5, 1), (12.0, 0), (14.5, 1)]   # (time, new value)
D_EDGES = [(3.0, 1), (7.0, 0), (9.5, 1), (13.0, 0)]
D_TSTOP = 17.5
# Arcs measured in the latch's delay run: key -> (related pin's role, out
# edge, input edge time); roles: "enable", "data_in" of the description's state
ARCS = {
    "g_rise": ("enable", "rise", 4.5),
    "d_fall": ("data_in", "fall", 7.0),
    "d_rise": ("data_in", "rise", 9.5),
    "g_fall": ("enable", "fall", 14.5),
}
SEG = 12.0      # constraint segment length (ns)
SEG_G = 6.0     # GATE falls (50 %) this far into a segment


def ramp(slew):
    """0-100 % ramp time of a linear edge with 20-80 % time ``slew``."""
    return slew / 0.6


def _edges_pwl(start, edges, vdd, r):
    pts = [(0.0, start * vdd)]
    v = start
    for t, nv in edges:
        pts += [(t - r / 2, v * vdd), (t + r / 2, nv * vdd)]
        v = nv
    return pts


def _alter_pwl(src, pts):
    return f"alter @{src}[pwl] = [ " + " ".join(f"{t * 1e-9:.6e} {v:.6g}"
                                                  for t, v in pts) + " ]"


def latch_nets(cell):
    """The testbench nets (data_in, enable, out) of a latch: its pin names in
    lower case, from the description's state."""
    st = describe(cell).state
    if not st:
        raise ValueError(f"{cell}: its description has no latch state")
    return tuple(st[k].lower() for k in ("data_in", "enable", "out"))


# ---------------------------------------------------------------- decks
def delay_deck(netlist, cell, corner, points=None):
    """A latch's delay tables and pin charges. One session: for every
    (slew i, load j) a transient with alter."""
    d, g, q = latch_nets(cell)
    net = {"enable": g, "data_in": d}
    vdd = CORNERS[corner]["vdd"]
    vh = vdd / 2
    if points is None:
        points = [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
    r0 = ramp(SLEWS[points[0][0]])
    L = header(netlist, corner)
    L.append(f"V{d} {d} 0 " + pwl(_edges_pwl(0, D_EDGES, vdd, r0)))
    L.append(f"V{g} {g} 0 " + pwl(_edges_pwl(1, G_EDGES, vdd, r0)))
    L.append(dut_line(netlist, cell))
    L.append(f"Cload {q} 0 {LOADS[points[0][1]]}p")
    L.append(".control")
    for i, j in points:
        r = ramp(SLEWS[i])
        L.append(_alter_pwl(f"v{d}", _edges_pwl(0, D_EDGES, vdd, r)))
        L.append(_alter_pwl(f"v{g}", _edges_pwl(1, G_EDGES, vdd, r)))
        L.append(f"alter cload = {LOADS[j] * 1e-12:.6e}")
        L.append(f"tran {TSTEP}n {D_TSTOP}n")
        for key, (rel, edge, t) in ARCS.items():
            src = net[rel]
            ie = "rise" if (rel == "enable" or edge == "rise") else "fall"
            td = f"{t - r / 2 - 0.01:.6f}n"
            lo, hi = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
            L.append(f"meas tran {key}_d TRIG v({src}) VAL={vh} {ie.upper()}=1 TD={td} "
                     f"TARG v({q}) VAL={vh} {edge.upper()}=1 TD={td}")
            L.append(f"meas tran {key}_t TRIG v({q}) VAL={lo} {edge.upper()}=1 TD={td} "
                     f"TARG v({q}) VAL={hi} {edge.upper()}=1 TD={td}")
            L.append(f"echo RIG {key}_d_{i}{j} $&{key}_d")
            L.append(f"echo RIG {key}_t_{i}{j} $&{key}_t")
        if i == CAP_SLEW and j == 0:
            # Charge windows: from an edge's start to the next edge's start.
            # names: q_gate_* (enable), q_d_* (data_in)
            ev = sorted([(t, "gate", nv) for t, nv in G_EDGES] +
                        [(t, "d", nv) for t, nv in D_EDGES])
            for k, (t, src, nv) in enumerate(ev):
                t1 = t - r / 2
                t2 = (ev[k + 1][0] - r / 2) if k + 1 < len(ev) else D_TSTOP
                gate_hi = sum(1 for tg, _ in G_EDGES if tg < t) % 2 == 0 \
                    if src == "d" else None
                name = f"q_{src}_{'r' if nv else 'f'}" + \
                    ("" if gate_hi is None else ("_gh" if gate_hi else "_gl"))
                L.append(f"meas tran {name} INTEG i(v{g if src == 'gate' else d}) "
                         f"FROM={t1:.6f}n TO={t2:.6f}n")
                L.append(f"echo RIG {name} $&{name}")
    L += [".endc", ".end", ""]
    return "\n".join(L)


def _cons_gate_pwl(vdd, r):
    # GATE high from each segment's start, falling at SEG_G into it.
    pts = [(0.0, vdd)]
    for k in range(4):
        t0 = k * SEG
        if k:
            pts += [(t0, 0.0), (t0 + r, vdd)]
        tg = t0 + SEG_G
        pts += [(tg - r / 2, vdd), (tg + r / 2, 0.0)]
    return pts


def constraint_deck(netlist, cell, corner, gate_slews=None):
    """One session: per (GATE slew, D slew), four bisections run side by side
    in one transient of four segments:
      a setup, D rising   b setup, D falling   (D edge SETUP before GATE 50 %)
      c hold,  D rising   d hold,  D falling   (D edge HOLD after GATE 50 %)
    D goes 0->1 (a), 1->0 (b), 0->1 (c), 1->0 (d), so each segment starts
    with D at its old value; GATE high at a segment's start writes it.

    ngspice control-language notes: '>' and '<' redirect output (use gt/lt)
    and '&' is not AND; a 'let' vector lives in the plot current when it is
    made, and every 'tran' makes a new plot, so values that cross a 'tran'
    are kept in 'set' variables."""
    dn, gn, qn = latch_nets(cell)
    vdd = CORNERS[corner]["vdd"]
    vh, v2, v8 = vdd / 2, 0.2 * vdd, 0.8 * vdd
    tstop = 4 * SEG
    segs = "abcd"
    tg = {s: (k * SEG + SEG_G) * 1e-9 for k, s in enumerate(segs)}
    L = header(netlist, corner)
    L.append(f"V{dn} {dn} 0 PWL(0 0 1n 0)")
    L.append(f"V{gn} {gn} 0 " + pwl(_cons_gate_pwl(vdd, ramp(SLEWS[0]))))
    L.append(dut_line(netlist, cell))
    L.append(f"Cload {qn} 0 {CONSTRAINT_LOAD}p")
    L.append(".control")

    def run(vals, hr, ref=False):
        """Transient with D offsets ``vals`` (seg -> control expression, s);
        leaves ok_<seg> vectors (1 = pass) in the new plot."""
        out = []
        for s in segs:
            sign = "-" if s in "ab" else "+"
            out.append(f"let t_{s} = {tg[s]:.6e} {sign} ({vals[s]})")
            out.append(f"let t_{s}1 = t_{s} - {hr:.6e}")
            out.append(f"let t_{s}2 = t_{s} + {hr:.6e}")
            out.append(f'set ts_{s} = "$&t_{s}"')
        out.append(
            "alter @v{d}[pwl] = [ 0 0 $&t_a1 0 $&t_a2 {v} $&t_b1 {v} $&t_b2 0 "
            "$&t_c1 0 $&t_c2 {v} $&t_d1 {v} $&t_d2 0 ]".format(v=vdd, d=dn))
        out.append(f"tran {TSTEP_CONS}n {tstop}n")
        for k, s in enumerate(segs):
            te = (k + 1) * SEG - 0.1
            out.append(f"meas tran qe_{s} find v({qn}) at={te:.6f}n")
            if s in "cd":
                fn = "max" if s == "c" else "min"
                out.append(f"meas tran qx_{s} {fn} v({qn}) from={k * SEG + 3.0:.6f}n "
                           f"to={te:.6f}n")
        if ref:
            for s, e in (("a", "RISE"), ("b", "FALL")):
                td = f"{segs.index(s) * SEG + 1.5:.6f}n"
                out.append(f"meas tran dref_{s} TRIG v({dn}) VAL={vh} {e}=1 TD={td} "
                           f"TARG v({qn}) VAL={vh} {e}=1 TD={td}")
                out.append(f'set dref_{s} = "$&dref_{s}"')
        for s in "ab":
            out.append(f"let tq_{s} = $ts_{s} + {PUSHOUT} * $dref_{s}")
            out.append(f"meas tran qp_{s} find v({qn}) at=$&tq_{s}")
        out.append(f"let ok_a = (qp_a gt {vh}) and (qe_a gt {v8})")
        out.append(f"let ok_b = (qp_b lt {vh}) and (qe_b lt {v2})")
        out.append(f"let ok_c = (qx_c lt {vh}) and (qe_c lt {v2})")
        out.append(f"let ok_d = (qx_d gt {vh}) and (qe_d gt {v8})")
        return out

    def fixed(which):
        return {s: f"{(SETUP_BRACKET if s in 'ab' else HOLD_BRACKET)[which] * 1e-9:.6e}"
                for s in segs}

    for gi in (range(len(SLEWS)) if gate_slews is None else gate_slews):
        gs = SLEWS[gi]
        L.append(_alter_pwl(f"v{gn}", _cons_gate_pwl(vdd, ramp(gs))))
        for di, ds in enumerate(SLEWS):
            tag = f"{gi}{di}"
            hr = ramp(ds) / 2 * 1e-9
            # 1. reference run at the passing ends: D->Q delays for push-out
            L += run(fixed(1), hr, ref=True)
            for s in "ab":
                L.append(f"echo RIG dref_{s}_{tag} $dref_{s}")
            for s in segs:
                L.append(f"echo RIG okhi_{s}_{tag} $&ok_{s}")
            # 2. the failing ends of the brackets must fail
            L += run(fixed(0), hr)
            for s in segs:
                L.append(f"echo RIG oklo_{s}_{tag} $&ok_{s}")
            # 3. bisection, BISECT_ITERS fixed iterations
            for s in segs:
                lo, hi = SETUP_BRACKET if s in "ab" else HOLD_BRACKET
                L.append(f'set lo_{s} = "{lo * 1e-9:.6e}"')
                L.append(f'set hi_{s} = "{hi * 1e-9:.6e}"')
            L.append(f"repeat {BISECT_ITERS}")
            for s in segs:
                L.append(f"  let m_{s} = ($lo_{s} + $hi_{s}) / 2")
                L.append(f'  set mid_{s} = "$&m_{s}"')
            L += ["  " + x for x in run({s: f"m_{s}" for s in segs}, hr)]
            for s in segs:
                L += [f"  if ok_{s}", f'    set hi_{s} = "$mid_{s}"', "  else",
                      f'    set lo_{s} = "$mid_{s}"', "  end"]
            L.append("end")
            for s in segs:
                L.append(f"echo RIG lo_{s}_{tag} $lo_{s}")
                L.append(f"echo RIG hi_{s}_{tag} $hi_{s}")
    L += [".endc", ".end", ""]
    return "\n".join(L)


# ---------------------------------------------------------------- combinational
# Each arc's transient starts from the operating point of its side inputs
# (input P low): P rises at COMB_RISE and falls at COMB_FALL (50 % times, ns),
# the run ends at COMB_STOP. An internal node that a side input charges through
# a device near its threshold (N2 of the voter through C) takes far longer than
# a segment to settle, so each arc starts settled, not from the state a
# previous edge left.
COMB_RISE = 1.0
COMB_FALL = 4.0
COMB_STOP = 7.0
LEAK_GMIN = 1e-18   # S, ngspice's gmin for the leakage operating points


def sensitisation(cell, workdir):
    """{(P, O): (side, sense)} for every combinational arc of the description:
    ``side`` {input: 0/1} the first assignment of the other inputs, counting
    upward in binary over them in pin order (the last least significant), for
    which toggling P toggles O in the model's truth table (Icarus); ``sense``
    positive_unate when O follows P there, else negative_unate. An arc that no
    assignment sensitises, or whose sense disagrees with the description, is an
    error."""
    import itertools
    from riglet.signoff import verilog
    desc = describe(cell)
    ins, outs = desc.inputs, desc.outputs
    table = verilog.truth_table(cell, Path(workdir) / "truth")
    out = {}
    for a in desc.delay_arcs():
        k, m = ins.index(a.related), outs.index(a.pin)
        others = [p for p in ins if p != a.related]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            v0 = tuple(0 if p == a.related else side[p] for p in ins)
            v1 = tuple(1 if p == a.related else side[p] for p in ins)
            if table[v0][m] != table[v1][m]:
                sense = "positive_unate" if table[v1][m] == 1 else "negative_unate"
                if a.sense != sense:
                    raise ValueError(f"{cell}: arc {a.related}->{a.pin} is {a.sense} in the "
                                     f"description, {sense} with {side} in the model")
                out[(a.related, a.pin)] = (side, sense)
                break
        else:
            raise ValueError(f"{cell}: no assignment of {others} sensitises {a.related}->{a.pin}")
    return out


def _comb_pwls(ins, P, side, vdd, r):
    """PWL points per input for the arc of input P: P low, rising at COMB_RISE and
    falling at COMB_FALL; every other input held at its side value."""
    out = {}
    for q in ins:
        if q == P:
            out[q] = _edges_pwl(0, [(COMB_RISE, 1), (COMB_FALL, 0)], vdd, r)
        else:
            out[q] = [(0.0, side[q] * vdd), (COMB_STOP, side[q] * vdd)]
    return out


def comb_deck(netlist, cell, corner, sens, points=None, leakage=None):
    """A combinational cell's delay tables and pin charges. One session: for
    every (slew i, load j) and arc (P, O) of ``sens`` a transient (alter) from
    the operating point of the arc's side inputs, in which P rises and falls;
    then (``leakage``, default: when every table point is run) an operating
    point per input state, leakage = DC current out of VPWR and VPB (one
    source) times VDD, at gmin LEAK_GMIN."""
    desc = describe(cell)
    ins = desc.inputs
    vdd = CORNERS[corner]["vdd"]
    vh = vdd / 2
    if points is None:
        points = [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
    arcs = list(sens.items())
    L = header(netlist, corner)
    (P0, _O0), (side0, _s0) = arcs[0]
    for p, pts in _comb_pwls(ins, P0, side0, vdd, ramp(SLEWS[points[0][0]])).items():
        L.append(f"V{p.lower()} {p.lower()} 0 " + pwl(pts))
    L.append(dut_line(netlist, cell))
    for o in desc.outputs:
        L.append(f"Cload_{o.lower()} {o.lower()} 0 {LOADS[points[0][1]]}p")
    L.append(".control")
    for i, j in points:
        r = ramp(SLEWS[i])
        for o in desc.outputs:
            L.append(f"alter cload_{o.lower()} = {LOADS[j] * 1e-12:.6e}")
        for (P, O), (side, sense) in arcs:
            for p, pts in _comb_pwls(ins, P, side, vdd, r).items():
                L.append(_alter_pwl(f"v{p.lower()}", pts))
            L.append(f"tran {TSTEP}n {COMB_STOP}n")
            p, o = P.lower(), O.lower()
            for ie, t in (("rise", COMB_RISE), ("fall", COMB_FALL)):
                oe = ie if sense == "positive_unate" else ("fall" if ie == "rise" else "rise")
                td = f"{t - r / 2 - 0.01:.6f}n"
                lo, hi = (0.2 * vdd, 0.8 * vdd) if oe == "rise" else (0.8 * vdd, 0.2 * vdd)
                key = f"{P}_{O}_{oe}"
                L.append(f"meas tran m_d TRIG v({p}) VAL={vh} {ie.upper()}=1 TD={td} "
                         f"TARG v({o}) VAL={vh} {oe.upper()}=1 TD={td}")
                L.append(f"meas tran m_t TRIG v({o}) VAL={lo} {oe.upper()}=1 TD={td} "
                         f"TARG v({o}) VAL={hi} {oe.upper()}=1 TD={td}")
                L.append(f"echo RIG {key}_d_{i}{j} $&m_d")
                L.append(f"echo RIG {key}_t_{i}{j} $&m_t")
                if i == CAP_SLEW and j == 0:
                    # charge of P's edge: from its start to the next edge's start (the end)
                    t1 = t - r / 2
                    t2 = (COMB_FALL - r / 2) if ie == "rise" else COMB_STOP
                    L.append(f"meas tran m_q INTEG i(v{p}) FROM={t1:.6f}n TO={t2:.6f}n")
                    L.append(f"echo RIG q_{P}_{ie[0]} $&m_q")
    if leakage if leakage is not None else len(points) == len(SLEWS) * len(LOADS):
        import itertools
        # ngspice's default gmin (1e-12 S across every junction) adds about 2 pA a
        # junction, as much as the cell's own leakage: the operating points run
        # at LEAK_GMIN
        L.append(f"option gmin={LEAK_GMIN:g}")
        for bits in itertools.product((0, 1), repeat=len(ins)):
            for p, b in zip(ins, bits):
                L.append(f"alter @v{p.lower()}[pwl] = [ 0 {b * vdd:.6g} 1e-09 {b * vdd:.6g} ]")
            L.append("op")
            tag = "".join(map(str, bits))
            L.append(f"let m_l = -vvpwr#branch * {vdd:.6g} * 1e9")
            L.append(f"echo RIG leak_{tag} $&m_l")
    L += [".endc", ".end", ""]
    return "\n".join(L)


# ---------------------------------------------------------------- running
def _run(kind, netlist, cell, corner, workdir, sens=None):
    if kind == "delay":
        deck = delay_deck(netlist, cell, corner)
    elif kind == "comb":
        deck = comb_deck(netlist, cell, corner, sens)
    else:  # "cons<i>": constraint tables for GATE slew index i
        deck = constraint_deck(netlist, cell, corner, [int(kind[4:])])
    t = time.time()
    out = run_ngspice(deck, Path(workdir) / f"{corner}_{kind}", timeout=1800)
    return parse_results(out), time.time() - t


def _grid(res, key, miss):
    a = np.zeros((len(SLEWS), len(LOADS)))
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            v = res.get(f"{key}_{i}{j}")
            if v is None:
                miss.append(f"{key}_{i}{j}")
                v = math.nan
            a[i, j] = v * 1e9
    return a


def _tables(res, corner):
    vdd = CORNERS[corner]["vdd"]
    n = len(SLEWS)
    tab = {}
    miss = []
    for key in ARCS:
        for q in ("d", "t"):
            tab[f"{key}_{q}"] = _grid(res, f"{key}_{q}", miss)
    caps = {}
    for k, v in res.items():
        if k.startswith("q_"):
            caps[k] = abs(v) / vdd * 1e12  # pF
    cons = {}
    for s in "abcd":
        a = np.zeros((n, n))
        for gi in range(n):
            for di in range(n):
                tag = f"{gi}{di}"
                if res.get(f"okhi_{s}_{tag}") != 1.0 or res.get(f"oklo_{s}_{tag}") != 0.0:
                    miss.append(f"bracket {s} {tag}: hi={res.get(f'okhi_{s}_{tag}')} "
                                f"lo={res.get(f'oklo_{s}_{tag}')}")
                v = res.get(f"hi_{s}_{tag}")
                a[gi, di] = math.nan if v is None else v * 1e9
        cons[s] = a
    if miss:
        raise RuntimeError(f"{corner}: characterisation incomplete: {miss[:12]}")
    return tab, caps, cons


def _comb_tables(res, corner, sens, n_in):
    """{(P, O): {"cell_rise"|"cell_fall"|"rise_transition"|"fall_transition": 3x3}},
    {P: (rise cap, fall cap)} (pF)."""
    vdd = CORNERS[corner]["vdd"]
    miss = []
    tab = {}
    for (P, O) in sens:
        t = tab.setdefault((P, O), {})
        for oe in ("rise", "fall"):
            t[f"cell_{oe}"] = _grid(res, f"{P}_{O}_{oe}_d", miss)
            t[f"{oe}_transition"] = _grid(res, f"{P}_{O}_{oe}_t", miss)
    caps = {}
    for P in sorted({p for p, _o in sens}):
        qr, qf = res.get(f"q_{P}_r"), res.get(f"q_{P}_f")
        if qr is None or qf is None:
            miss.append(f"q_{P}")
            continue
        caps[P] = (abs(qr) / vdd * 1e12, abs(qf) / vdd * 1e12)
    leak = {k[5:]: v for k, v in res.items() if k.startswith("leak_")}
    if len(leak) != 2 ** n_in:
        miss.append(f"leakage: {len(leak)} of {2 ** n_in} input states")
    if miss:
        raise RuntimeError(f"{corner}: characterisation incomplete: {miss[:12]}")
    return tab, caps, leak


def liberty_name(cell, corner):
    return f"{cell}__{CORNERS[corner]['name']}.lib"


def characterise(netlist, cell, corners=("tt", "ss"), out_dir=None,
                 area=None, jobs=None, workdir=None):
    """Characterise ``netlist`` at ``corners``; write one Liberty per corner.
    Returns {corner: Path}; ``.runtimes`` of the function holds seconds per
    session."""
    kit.spice_lib()
    from riglet.paths import cell_dir, run_dir
    desc = describe(cell)
    out_dir = Path(out_dir) if out_dir else cell_dir(cell)
    workdir = Path(workdir) if workdir else run_dir(cell, "liberty")
    if area is None:
        area = cell_area(cell)
    sens = None
    if desc.kind == "latch":
        # Longest sessions first: constraint rows (one per GATE slew), then delays.
        kinds = [f"cons{i}" for i in range(len(SLEWS))] + ["delay"]
    elif desc.kind == "combinational":
        kinds = ["comb"]
        sens = sensitisation(cell, workdir)
    else:
        raise ValueError(f"{cell}: no characterisation for a {desc.kind} cell")
    tasks = [(k, c) for k in kinds for c in corners]
    results = {c: {} for c in corners}
    runtimes = {}
    with ThreadPoolExecutor(jobs_default(jobs or len(tasks))) as ex:
        futs = {ex.submit(_run, k, netlist, cell, c, workdir, sens): (k, c) for k, c in tasks}
        for f, (k, c) in futs.items():
            r, dt = f.result()
            results[c].update(r)
            runtimes[f"{c}_{k}"] = round(dt, 1)
    characterise.runtimes = runtimes
    paths = {}
    for c in corners:
        if desc.kind == "latch":
            tab, caps, cons = _tables(results[c], c)
            text = liberty_text(cell, c, tab, caps, cons, area, Path(netlist).name)
        else:
            tab, caps, leak = _comb_tables(results[c], c, sens, len(desc.inputs))
            text = comb_liberty_text(cell, c, tab, caps, leak, sens, area, Path(netlist).name)
        p = Path(out_dir) / liberty_name(cell, c)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        paths[c] = p
    return paths


characterise.runtimes = {}


def cell_area(cell):
    """Area (um^2) from the cell's LEF SIZE if one is built, else 0."""
    from riglet.paths import BUILD
    for p in (BUILD / cell / f"{cell}.lef",):
        if p.is_file():
            m = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", p.read_text())
            if m:
                return float(m.group(1)) * float(m.group(2))
    return 0.0


# ---------------------------------------------------------------- writing
def _idx(v):
    return '"' + ", ".join(f"{x:.7f}" for x in v) + '"'


def _vals(a, ind):
    rows = [", ".join(f"{x:.6f}" for x in row) for row in np.atleast_2d(a)]
    sep = ", \\\n" + ind + "       "
    return "values(" + sep.join(f'"{r}"' for r in rows) + ");"


def _table(name, tmpl, a, i1, i2, ind):
    return (f"{ind}{name} (\"{tmpl}\") {{\n"
            f"{ind}  index_1({_idx(i1)});\n{ind}  index_2({_idx(i2)});\n"
            f"{ind}  {_vals(a, ind + '  ')}\n{ind}}}\n")


def corner_text(name, c, v):
    """Operating point, supplies and operating conditions of a corner's library
    (shared by every riglet Liberty, the physical cells' too)."""
    return f"""\
  nom_process : 1;
  nom_temperature : {c['temp']:g};
  nom_voltage : {v:g};
  voltage_map ("VPWR", {v:g});
  voltage_map ("VPB", {v:g});
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  operating_conditions ("{name}") {{
    process : 1;
    temperature : {c['temp']:g};
    voltage : {v:g};
  }}
  default_operating_conditions : "{name}";
"""


# units of every riglet library
UNITS = """\
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
"""

# supply pins of every riglet cell, as the kit names them
PG_PINS = """\
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
"""


def _library_head(name, c, comment, vio=True):
    """A riglet library's opening: header comment, units, thresholds, corner,
    table templates (``vio``: also the constraint template)."""
    s = f"""\
/* {comment} */
library ("riglet__{name}") {{
{UNITS}  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
{corner_text(name, c, c["vdd"])}  lu_table_template ("del_3_3") {{
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1({_idx(SLEWS)});
    index_2({_idx(LOADS)});
  }}
"""
    if vio:
        s += f"""\
  lu_table_template ("vio_3_3") {{
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1({_idx(SLEWS)});
    index_2({_idx(SLEWS)});
  }}
"""
    return s


_IND = " " * 8


def _delay_timing(rel, sense, ttype, rise_d, rise_t, fall_d, fall_t):
    s = (f"      timing () {{\n{_IND}related_pin : \"{rel}\";\n"
         f"{_IND}timing_sense : \"{sense}\";\n{_IND}timing_type : \"{ttype}\";\n")
    s += _table("cell_rise", "del_3_3", rise_d, SLEWS, LOADS, _IND)
    s += _table("rise_transition", "del_3_3", rise_t, SLEWS, LOADS, _IND)
    s += _table("cell_fall", "del_3_3", fall_d, SLEWS, LOADS, _IND)
    s += _table("fall_transition", "del_3_3", fall_t, SLEWS, LOADS, _IND)
    return s + "      }\n"


def _input_pin(pin, rise, fall, clock=False, body=""):
    return (f"    pin (\"{pin}\") {{\n      direction : \"input\";\n"
            + ("      clock : \"true\";\n" if clock else "")
            + f"      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n"
            f"      capacitance : {max(rise, fall):.6f};\n      rise_capacitance : {rise:.6f};\n"
            f"      fall_capacitance : {fall:.6f};\n{body}    }}\n")


def _output_head(pin, function):
    return (f"    pin (\"{pin}\") {{\n      direction : \"output\";\n      function : \"{function}\";\n"
            f"      related_power_pin : \"VPWR\";\n      related_ground_pin : \"VGND\";\n"
            f"      max_capacitance : {LOADS[-1]:.7f};\n")


def liberty_text(cell, corner, tab, caps, cons, area, source):
    """A latch's Liberty (the description's state names its pins)."""
    st = describe(cell).state
    D, G, Q = st["data_in"], st["enable"], st["out"]
    c = CORNERS[corner]
    name = c["name"]

    def arc(key_r, key_f, rel, sense, ttype):
        return _delay_timing(rel, sense, ttype, tab[f"{key_r}_d"], tab[f"{key_r}_t"],
                             tab[f"{key_f}_d"], tab[f"{key_f}_t"])

    def cons_arc(ttype, kr, kf):
        s = (f"      timing () {{\n{_IND}related_pin : \"{G}\";\n"
             f"{_IND}timing_type : \"{ttype}\";\n")
        s += _table("rise_constraint", "vio_3_3", cons[kr], SLEWS, SLEWS, _IND)
        s += _table("fall_constraint", "vio_3_3", cons[kf], SLEWS, SLEWS, _IND)
        return s + "      }\n"

    d_r = max(caps["q_d_r_gh"], caps["q_d_r_gl"])
    d_f = max(caps["q_d_f_gh"], caps["q_d_f_gl"])
    g_r, g_f = caps["q_gate_r"], caps["q_gate_f"]
    comment = f"""{cell} at {name}: riglet characterisation (ngspice, combined sky130 models,
   section {c['lib']}) of netlist {source}.
   Input slews 20-80 %; delays 50 %-50 %; pin capacitance = edge charge / VDD
   ({D}: larger of {G} high and low) at slew {SLEWS[CAP_SLEW]} ns.
   Setup: 10 % push-out of {D}->{Q}; hold: {Q} never crosses 50 %.
   Constraint tables at load {CONSTRAINT_LOAD} pF, {BISECT_ITERS} bisection steps."""
    return (_library_head(name, c, comment)
            + f"""  cell ("{cell}") {{
    area : {area:.4f};
    latch ("IQ", "IQN") {{
      enable : "{G}";
      data_in : "{D}";
    }}
{PG_PINS}"""
            + _input_pin(D, d_r, d_f, body=cons_arc("setup_falling", "a", "b")
                         + cons_arc("hold_falling", "c", "d"))
            + _input_pin(G, g_r, g_f, clock=True)
            + _output_head(Q, "IQ")
            + arc("d_rise", "d_fall", D, "positive_unate", "combinational")
            + arc("g_rise", "g_fall", G, "non_unate", "rising_edge")
            + "    }\n  }\n}\n")


def _when(ins, tag):
    return "&".join(("" if b == "1" else "!") + p for p, b in zip(ins, tag))


def comb_liberty_text(cell, corner, tab, caps, leak, sens, area, source):
    """A combinational cell's Liberty: leakage per input state (``leak``: {'010':
    nW}, inputs in pin order) and their mean as cell_leakage_power, input pins
    with their capacitances, each output with its function (from the model's
    assign) and one timing group per arc of the description."""
    desc = describe(cell)
    c = CORNERS[corner]
    name = c["name"]
    conds = "; ".join(f"{P}->{O} with " + ", ".join(f"{k}={v}" for k, v in side.items())
                      for (P, O), (side, _s) in sens.items())
    comment = f"""{cell} at {name}: riglet characterisation (ngspice, combined sky130 models,
   section {c['lib']}) of netlist {source}.
   Input slews 20-80 %; delays 50 %-50 %; transitions 20-80 %.
   Side inputs of each arc: the first assignment, counting upward in binary
   over the other inputs in pin order, that sensitises it: {conds}.
   Pin capacitance = charge of the pin's edge / VDD, larger of rise and fall,
   at slew {SLEWS[CAP_SLEW]} ns, load {LOADS[0]} pF.
   Leakage: DC current out of VPWR and VPB (one source: the supply and the
   n-well) times VDD at each input state, operating point with gmin {LEAK_GMIN:g} S;
   cell_leakage_power is their mean."""
    funcs = desc.assigns()
    body = "".join(_input_pin(P, *caps[P]) for P in desc.inputs)
    for O in desc.outputs:
        if O not in funcs:
            raise ValueError(f"{cell}: the model has no assign for output {O}")
        body += _output_head(O, liberty_function(funcs[O]))
        for a in desc.delay_arcs():
            if a.pin != O:
                continue
            t = tab[(a.related, O)]
            body += _delay_timing(a.related, sens[(a.related, O)][1], a.type, t["cell_rise"],
                                  t["rise_transition"], t["cell_fall"], t["fall_transition"])
        body += "    }\n"
    ins = desc.inputs
    lk = "".join(f"    leakage_power () {{\n      value : {leak[t]:.6f};\n      when : \"{_when(ins, t)}\";\n    }}\n"
                 for t in sorted(leak))
    mean = sum(leak.values()) / len(leak)
    return (_library_head(name, c, comment, vio=False)
            + f"""  cell ("{cell}") {{\n    area : {area:.4f};\n    cell_leakage_power : {mean:.6f};\n{lk}{PG_PINS}"""
            + body + "  }\n}\n")


# ---------------------------------------------------------------- reading
def _parse(path):
    from liberty.parser import parse_liberty
    return parse_liberty(Path(path).read_text())


def _s(x):
    return str(x).strip('"')


def _cell(lib, cell):
    for c in lib.get_groups("cell"):
        if _s(c.args[0]) == cell:
            return c
    raise KeyError(f"no cell {cell}")


TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")


def read_figures(liberty, cell):
    """Every numeric figure of ``cell``: {path: float}; path names the pin,
    arc and table entry, e.g. 'Q/GATE:rising_edge/cell_rise[1,2]'."""
    c = _cell(_parse(liberty), cell)
    out = {}
    for a in c.attributes:
        if isinstance(a.value, (int, float)):
            out[f"cell/{a.name}"] = float(a.value)
    for g in c.get_groups("leakage_power"):
        out[f"cell/leakage_power[{_s(g['when'])}]"] = float(g["value"])
    for p in c.get_groups("pin"):
        pn = _s(p.args[0])
        for a in p.attributes:
            if isinstance(a.value, (int, float)) and not isinstance(a.value, bool):
                out[f"{pn}/{a.name}"] = float(a.value)
        for t in p.get_groups("timing"):
            arc = f"{pn}/{_s(t['related_pin'])}:{_s(t['timing_type'])}"
            for g in t.groups:
                vals = g.get_array("values")
                for i in range(vals.shape[0]):
                    for j in range(vals.shape[1]):
                        out[f"{arc}/{g.group_name}[{i},{j}]"] = float(vals[i, j])
                for ix in ("index_1", "index_2"):
                    if g[ix] is not None:
                        for k, x in enumerate(g.get_array(ix)[0]):
                            out[f"{arc}/{g.group_name}/{ix}[{k}]"] = float(x)
    return out


def _is_time(key):
    return any(f"/{t}[" in key for t in TIME_TABLES)


def compare_liberty(a, b, cell):
    """Problems between Liberty ``a`` (e.g. committed) and ``b`` (e.g.
    regenerated): every numeric figure within 1 % or, for times, 0.5 ps,
    whichever is larger (other figures: 1 % or 1e-6 in their unit); a figure
    present in one only is a problem too.  [] means they agree."""
    fa, fb = read_figures(a, cell), read_figures(b, cell)
    probs = []
    for k in sorted(set(fa) | set(fb)):
        if k not in fa or k not in fb:
            probs.append(f"{k}: only in {'a' if k in fa else 'b'}")
            continue
        x, y = fa[k], fb[k]
        tol = max(TIME_REL * abs(x), TIME_ABS if _is_time(k) else 1e-6)
        if abs(x - y) > tol:
            probs.append(f"{k}: {x:.6f} vs {y:.6f} (tol {tol:.6f})")
    return probs


@dataclass
class ArcCheck:
    passed: bool
    table: float
    sim: float
    tol: float
    what: str

    def __str__(self):
        return (f"{self.what}: table {self.table:.5f} ns, re-sim {self.sim:.5f} ns, "
                f"tol {self.tol:.5f} -> {'pass' if self.passed else 'FAIL'}")


def resim_arc(liberty, netlist, corner, related, table="cell_rise", i=1, j=1,
              cell=None, workdir=None, out=None):
    """Re-simulate one point of one output arc table (the arc of the
    description with this related pin, to ``out`` or the cell's one output);
    within 5 % or 2 ps."""
    if cell is None:
        raise ValueError("resim_arc: name the cell")
    desc = describe(cell)
    out = out or desc.outputs[0]
    arc = next((a for a in desc.delay_arcs() if a.related == related and a.pin == out), None)
    if arc is None:
        raise KeyError(f"{cell}: no arc {related}->{out} in its description")
    fig = read_figures(liberty, cell)
    want = fig[f"{out}/{related}:{arc.type}/{table}[{i},{j}]"]
    if workdir is None:
        from riglet.paths import run_dir
        workdir = run_dir(cell, "resim")
    workdir = Path(workdir)
    edge = table.replace("cell_", "").replace("_transition", "")
    q = "d" if table.startswith("cell_") else "t"
    if desc.kind == "latch":
        role = "g" if related == desc.state["enable"] else "d"
        deck = delay_deck(netlist, cell, corner, points=[(i, j)])
        key = f"{role}_{edge}_{q}_{i}{j}"
    else:
        sens = sensitisation(cell, workdir)
        deck = comb_deck(netlist, cell, corner, {(related, out): sens[(related, out)]},
                         points=[(i, j)])
        key = f"{related}_{out}_{edge}_{q}_{i}{j}"
    res = parse_results(run_ngspice(deck, workdir / f"{corner}_{i}{j}"))
    got = res.get(key)
    got = math.nan if got is None else got * 1e9
    tol = max(RESIM_REL * abs(want), RESIM_ABS)
    ok = not math.isnan(got) and abs(got - want) <= tol
    return ArcCheck(ok, want, got, tol,
                    f"{cell} {corner} {related}->{out} {table}[{i},{j}]")


# ---------------------------------------------------------------- kit
def _kit_cell_text(path, cell):
    text = Path(path).read_text()
    m = re.search(r'cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not m:
        raise KeyError(f"{cell} not in {path}")
    depth, k = 0, m.end() - 1
    while True:
        ch = text[k]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                break
        k += 1
    return "library (kit) {\n" + text[m.start():k + 1] + "\n}\n"


def _interp(tab_x, tab_y, vals, x, y):
    """Bilinear interpolation (linear extrapolation outside), as STA does."""
    def seg(ax, v):
        k = int(np.clip(np.searchsorted(ax, v) - 1, 0, len(ax) - 2))
        return k, (v - ax[k]) / (ax[k + 1] - ax[k])
    i, fx = seg(tab_x, x)
    j, fy = seg(tab_y, y)
    v00, v01 = vals[i, j], vals[i, j + 1]
    v10, v11 = vals[i + 1, j], vals[i + 1, j + 1]
    return (v00 * (1 - fx) * (1 - fy) + v10 * fx * (1 - fy) +
            v01 * (1 - fx) * fy + v11 * fx * fy)


def kit_reference(corner, cell, slews=SLEWS, loads=LOADS):
    """The kit cell's figures at riglet's table points, from the kit's
    Liberty of the same corner: {'REL->OUT': {table: 3x3}} for each output
    arc, 'setup'/'hold': {'rise_constraint'|'fall_constraint': 3x3 (clock
    slew x data slew)} for a latch's checks, 'cap': {input: pF}, 'area' (um^2)
    (ns, pF)."""
    from liberty.parser import parse_liberty
    path = kit.hd_file(f"lib/sky130_fd_sc_hd__{CORNERS[corner]['name']}.lib")
    c = _cell(parse_liberty(_kit_cell_text(path, cell)), cell)
    out = {"cap": {}, "area": float(c["area"])}
    for p in c.get_groups("pin"):
        pn = _s(p.args[0])
        direction = _s(p["direction"])
        if direction == "input":
            out["cap"][pn] = float(p["capacitance"])
        for t in p.get_groups("timing"):
            rel, tt = _s(t["related_pin"]), _s(t["timing_type"] or "combinational")
            if direction == "output":
                key = f"{rel}->{pn}"
                xs, ys = slews, loads
            elif tt.startswith(("setup_", "hold_")):
                key = tt.split("_")[0]
                xs, ys = slews, slews
            else:
                continue
            d = out.setdefault(key, {})
            for g in t.groups:
                if g.group_name not in TIME_TABLES:
                    continue
                vals = g.get_array("values")
                i1 = g.get_array("index_1")[0]
                i2 = g.get_array("index_2")[0]
                d[g.group_name] = np.array([[_interp(i1, i2, vals, x, y) for y in ys]
                                            for x in xs])
    return out


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="riglet Liberty characterisation")
    ap.add_argument("netlist")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--out", default=None)
    ap.add_argument("--area", type=float, default=None)
    a = ap.parse_args(argv)
    t = time.time()
    paths = characterise(a.netlist, a.cell, tuple(a.corners.split(",")), a.out, a.area)
    for c, p in paths.items():
        print(c, p)
    print("sessions (s):", characterise.runtimes, "total", round(time.time() - t, 1))


if __name__ == "__main__":
    main()
