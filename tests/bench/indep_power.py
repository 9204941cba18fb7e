"""Independent power bench: leakage per input state and input pin capacitance
of a combinational cell, re-measured and compared with a Liberty.

Like tests/bench/indep_timing.py (whose netlist and sensitising helpers it
uses) this bench shares no code and no deck text with riglet's characteriser
(riglet/signoff/liberty.py, riglet/signoff/sim.py). It writes its own deck,
runs ngspice itself and reads the numbers itself.

Session: ONE ngspice session per corner holds both measurements (the sky130
models load once):
  tt: `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, 25 C, 1.80 V
  ss: same file, section ss, 100 C, 1.60 V
  VGND = VNB = 0; `.spiceinit`: ngbehavior=hsa, ng_nomodcheck, num_threads=1;
  `.options method=gear abstol=1e-15 reltol=1e-5` (currents of a few pA are
  the quantity measured, so the absolute current tolerance is set far below
  them). The device under test is connected by port NAME (indep_timing's
  `subckt_ports`), never by position.

Leakage (method: all input states at once, one operating point)
  The deck holds 2**n copies of the cell, one per input state, each with its
  OWN VPWR source and its OWN VPB source (both at VDD), inputs tied to a
  separate VDD source or to 0, output(s) open. One `op` then gives every
  state's VPWR and VPB currents side by side (nothing is altered between
  states). The op is run three times in the session:
    gmin = GMIN_SIM (1e-12 S, ngspice's default, stated explicitly), and
    gmin = GMIN_FREE and GMIN_CHECK (1e-18 and 1e-21 S): the "gmin-free"
    figure; the two must agree to GMIN_CONV (0.1 %), else BenchError.
  ngspice puts gmin in parallel with every device junction; at 1e-12 S and
  1.6-1.8 V that is about 2 pA a junction, the same order as this cell's
  real leakage, so the gmin-free figure is reported beside the other.
  Power in nW = current delivered by the source (A) x VDD x 1e9.
  FINDING (measured): on riglet_maj3_1's schematic at tt the VPWR pin's own
  current is 0.00004-0.00013 nW gmin-free but 0.0034-0.0139 nW at gmin
  1e-12, and VPB carries 0.005 (gmin-free) / 0.008-0.016 nW (gmin 1e-12): a
  Liberty written at ngspice's default gmin reports 3.7 x (tt) / 2.0 x (ss)
  the gmin-free VPWR+VPB mean. Such a Liberty also includes the VPB current
  although its header says "current out of VPWR".
  Bases (`LEAK_BASES`) the comparison can use:
    "supply_sim":  (VPWR + VPB) at gmin 1e-12: the current drawn from one VDD
                   source feeding VPWR and VPB, at the simulator's default
                   gmin (what riglet's Liberty reported before its
                   characteriser set a small gmin for its operating points).
    "supply_free": (VPWR + VPB) gmin-free: what riglet's Liberty states it
                   reports (one source for VPWR and VPB, gmin 1e-18 S), and
                   the default basis.
    "vpwr_sim", "vpwr_free": the VPWR pin's current alone.

Input pin capacitance (method: analog charge meter on a series sense source)
  One more copy of the cell per input pin P: P driven by a linear ramp source
  through a 0 V sense source; a current-controlled current source (gain 1)
  copies the sense current into an ideal 1 fF integrating capacitor (1 Tohm
  to ground for a DC path: time constant 1 ms against a 13 ns run), so that
  capacitor's voltage x 1 fF is the charge delivered into P so far. The charge
  of an edge is the meter's change from the ramp's start to the next event
  (rise: until the falling ramp starts, WINDOW_NS after the rise ends; fall:
  until the run ends, WINDOW_NS after the fall ends). The sense current is also
  integrated in Python (trapezoid over the simulator's own time points); the
  two must agree to Q_CONSISTENCY (0.2 %), else BenchError. Transient:
  gear, maximum step MAX_STEP_PS = 5 ps (on an RC-extracted kit maj3_1 the
  charges at 1, 2, 5 and 10 ps agree within 0.01 %; 1 ps took 86 s a
  session, 5 ps 27 s).
  Conditions: the table slew CAP_SLEW_NS (20-80 %, ramp = slew / 0.6), load
  CAP_LOAD_PF on every output, the other inputs at the arc's side values
  (`indep_timing.sensitise`: the first binary assignment of the other inputs,
  last input least significant, that makes P toggle the output), so the
  output switches during the edge: the bench checks that it does (within
  SETTLED_FRAC of VDD of the expected rails before and after each edge).
  Starting state: each copy starts from the DC operating point with P = 0 and
  its side inputs already applied, so every internal node is settled before
  the rising edge. Settled at the window's end: the charge of the window's
  last TAIL_NS (1 ns) must be < TAIL_FRAC (0.1 %) of the edge's charge. (An
  internal node charged through a device near cut-off keeps moving for many
  ns, about 0.2 % of a pin's charge between 3 and 8 ns after an edge, so the
  figure depends a little on the window and on the starting state.)
  capacitance (pF) = |charge| / VDD; Liberty `capacitance` = max(rise, fall).

Comparison (`compare_power`): every problem is reported as a string, and
anything not comparable is a problem (missing or unparsed Liberty, cell, pin,
attribute, a `when` that is not a full conjunction of the inputs, a state
given twice or missing, a figure not measured). Every leakage_power group's
value is checked against the bench's figure for the state its `when` names.
Tolerances, measured with Liberty files riglet's characteriser wrote for
riglet_maj3_1's schematic, for the RC extraction of the built riglet_maj3_1,
and for an RC extraction (Magic) of the kit's sky130_fd_sc_hd__maj3_1 renamed
riglet_maj3_1 (same ports), tt and ss:
  LEAK_TOL = 1 % of the Liberty figure, each state and cell_leakage_power.
    Measured agreement on the "supply_sim" basis: < 0.01 % on the schematic
    and the kit cell, < 0.03 % on the built voter (the Liberty's 6
    decimals). A factor 2 is 100 %; a `when` inverted (e.g. the value of
    A&B&!C put under !A&!B&C) is 12 % (tt) / 9 % (ss) off. States whose
    values differ by less than 1 % (on this cell 010 and 101, 0.01 % apart,
    and 000/010/101/111 within 0.2 % at tt) can not be told apart by any
    measurement; the structural check (every state exactly once) still
    catches a `when` that duplicates another.
  CAP_TOL = 2 % of the Liberty figure, rise, fall and capacitance.
    Measured: falls and pin C within 0.13 %; the rises of A and B +0.6 % and
    +1.0 % (tt), +0.7 % and +1.2 % (ss) above the Liberty, because riglet's
    characteriser starts A's edge 2 ns after setting the side inputs (and B's
    5 ns after A's last edge) with an internal node still settling; started
    from that same history this bench gives A's rise as 0.0025749 pF against
    the Liberty's 0.002575. Built voter, RC: rises of A, B +0.4 %, +0.9 %
    (tt) and +0.5 %, +1.1 % (ss), the rest within 0.1 %; RC-extracted kit
    cell: within +0.5 % / -0.6 % (C's rise). 2 % covers the largest (1.2 %)
    with margin and catches a factor 2 (100 %). Rise and fall of one pin differ by 1 % or less on this cell,
    so a rise/fall swap is NOT detectable on it at 2 %; the tests check the
    swap on a copy in which rise and fall were made to differ.
"""
from __future__ import annotations

import itertools
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .indep_timing import CORNERS, BenchError, _read_data, model_lib, sensitise, subckt_ports

GMIN_SIM = 1e-12          # S: ngspice's default, stated explicitly
GMIN_FREE = 1e-18         # S: far below any junction conductance here
GMIN_CHECK = 1e-21        # S: must give the same figure as GMIN_FREE
GMIN_CONV = 1e-3          # GMIN_FREE and GMIN_CHECK agree to 0.1 %
CAP_SLEW_NS = 0.1224745   # 20-80 %, ns (the Liberty header's slew)
CAP_LOAD_PF = 0.0005      # pF on each output
SETTLE_NS = 2.0           # before the rising ramp
WINDOW_NS = 5.0           # after each ramp
MAX_STEP_PS = 5.0         # transient maximum step (1, 2, 5, 10 ps: pin charges within 0.01 %)
METER_F = 1e-15           # integrating capacitor of the charge meter
METER_R = 1e12            # its DC path
Q_CONSISTENCY = 2e-3      # meter vs Python trapezoid
TAIL_NS = 1.0             # the window's last TAIL_NS carry < TAIL_FRAC of the charge
TAIL_FRAC = 1e-3
SETTLED_FRAC = 0.02       # output within 2 % of VDD of its rail
LEAK_TOL = 0.01           # 1 % of the Liberty figure
CAP_TOL = 0.02            # 2 % of the Liberty figure

LEAK_BASES = {
    "supply_sim": lambda L: L.vpwr_sim + L.vpb_sim,
    "supply_free": lambda L: L.vpwr_free + L.vpb_free,
    "vpwr_sim": lambda L: L.vpwr_sim,
    "vpwr_free": lambda L: L.vpwr_free,
}
DEFAULT_BASIS = "supply_free"
MARK = "INDEP_POWER_DONE"


@dataclass(frozen=True)
class Leakage:
    """One input state's leakage powers (nW) from each pin's own source."""
    vpwr_sim: float
    vpb_sim: float
    vpwr_free: float
    vpb_free: float


@dataclass(frozen=True)
class PinCharge:
    rise_pf: float            # |charge of the rising edge| / VDD
    fall_pf: float
    q_rise_fc: float          # signed charge into the pin (meter), fC
    q_fall_fc: float
    side: tuple               # side inputs used


@dataclass(frozen=True)
class PowerFigures:
    cell: str
    corner: str
    vdd: float
    inputs: tuple             # state bit order
    leakage: dict             # {"010": Leakage}
    caps: dict                # {pin: PinCharge}

    def leak(self, basis=DEFAULT_BASIS):
        if basis not in LEAK_BASES:
            raise BenchError(f"unknown leakage basis {basis!r}")
        return {s: LEAK_BASES[basis](v) for s, v in self.leakage.items()}


# ----------------------------------------------------------------- deck
def _states(n):
    return ["".join(map(str, b)) for b in itertools.product((0, 1), repeat=n)]


def _ramp_ns():
    return CAP_SLEW_NS / 0.6


def _cap_times():
    r = _ramp_ns()
    t_rise = SETTLE_NS
    t_fall = t_rise + r + WINDOW_NS
    t_stop = t_fall + r + WINDOW_NS
    return r, t_rise, t_fall, t_stop


def _connect(ports, fixed, tag):
    """Node per port: `fixed` by upper-case name, anything else its own open node."""
    out = []
    for p in ports:
        u = p.upper()
        out.append(fixed[u] if u in fixed else f"{tag}_nc_{p.lower()}")
    return out


def _check_ports(ports, names, cell):
    have = {p.upper() for p in ports}
    missing = [n for n in names if n.upper() not in have]
    if missing:
        raise BenchError(f"{cell} has no port {missing} (ports {ports})")


def power_deck(netlist, cell, corner, inputs, outputs, sides, paths):
    """Deck text; `sides` {pin: {other input: 0|1}}; `paths` file names to write."""
    temp, vdd = CORNERS[corner]
    lib = model_lib()
    ports = subckt_ports(netlist, cell)
    _check_ports(ports, ["VPWR", "VPB", "VGND", "VNB", *inputs, *outputs], cell)
    r, t_rise, t_fall, t_stop = _cap_times()
    L = [f"* independent power bench: {cell} at {corner} (leakage states + pin charge meters)",
         f".lib {lib} {corner}",
         f".include {Path(netlist).resolve()}",
         f".temp {temp}",
         f".options method=gear abstol=1e-15 reltol=1e-5 gmin={GMIN_SIM:g}",
         f"vhigh hi 0 dc {vdd}",
         f"vrail rail 0 dc {vdd}"]
    # leakage: one copy per state, own VPWR and VPB sources
    for s in _states(len(inputs)):
        fixed = {"VGND": "0", "VNB": "0", "VPWR": f"pw_{s}", "VPB": f"pb_{s}"}
        fixed.update({p.upper(): ("hi" if b == "1" else "0") for p, b in zip(inputs, s)})
        L.append(f"xleak_{s} " + " ".join(_connect(ports, fixed, f"l{s}")) + f" {cell}")
        L.append(f"vpw_{s} pw_{s} 0 dc {vdd}")
        L.append(f"vpb_{s} pb_{s} 0 dc {vdd}")
    # pin charge: one copy per input, a charge meter on its sense source
    pts = [(0, 0), (t_rise, 0), (t_rise + r, vdd), (t_fall, vdd), (t_fall + r, 0), (t_stop, 0)]
    wave = "pwl(" + " ".join(f"{t:.10g}n {v:.6g}" for t, v in pts) + ")"
    for k, p in enumerate(inputs):
        fixed = {"VGND": "0", "VNB": "0", "VPWR": "rail", "VPB": "rail", p.upper(): f"pin{k}"}
        fixed.update({q.upper(): ("rail" if b else "0") for q, b in sides[p].items()})
        fixed.update({o.upper(): f"out{k}_{o.lower()}" for o in outputs})
        L.append(f"xcap{k} " + " ".join(_connect(ports, fixed, f"c{k}")) + f" {cell}")
        for o in outputs:
            L.append(f"cl{k}_{o.lower()} out{k}_{o.lower()} 0 {CAP_LOAD_PF:g}p")
        L.append(f"vdrv{k} drv{k} 0 {wave}")
        L.append(f"vsns{k} drv{k} pin{k} dc 0")
        L.append(f"fmtr{k} 0 qm{k} vsns{k} 1")
        L.append(f"cmtr{k} qm{k} 0 {METER_F:g}")
        L.append(f"rmtr{k} qm{k} 0 {METER_R:g}")
    leak_vecs = " ".join(f"vpw_{s}#branch vpb_{s}#branch" for s in _states(len(inputs)))
    cap_vecs = []
    for k, p in enumerate(inputs):
        cap_vecs += [f"v(pin{k})", f"vsns{k}#branch", f"v(qm{k})"] + \
                    [f"v(out{k}_{o.lower()})" for o in outputs]
    L += [".control",
          "set numdgt=12",
          f"echo POWER_OP gmin {GMIN_SIM:g}", "op", f"print {leak_vecs} > {paths['sim']}",
          f"option gmin={GMIN_FREE:g}", "op", f"print {leak_vecs} > {paths['free']}",
          f"option gmin={GMIN_CHECK:g}", "op", f"print {leak_vecs} > {paths['check']}",
          f"option gmin={GMIN_SIM:g}",
          "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
          f"tran {MAX_STEP_PS}p {t_stop:.10g}n 0 {MAX_STEP_PS}p",
          f"wrdata {paths['waves']} " + " ".join(cap_vecs),
          f"echo {MARK}",
          ".endc", ".end", ""]
    return "\n".join(L), cap_vecs


# ----------------------------------------------------------------- running
def _run(deck_text, rundir, outputs):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    for f in outputs:
        (rundir / f).unlink(missing_ok=True)
    (rundir / "power.cir").write_text(deck_text)
    p = subprocess.run(["ngspice", "-b", "power.cir"], cwd=rundir, capture_output=True, text=True)
    (rundir / "ngspice.log").write_text(p.stdout + "\n--- stderr ---\n" + p.stderr)
    missing = [f for f in outputs if not (rundir / f).is_file()]
    if p.returncode != 0 or MARK not in p.stdout or missing:
        tail = [l for l in (p.stdout + p.stderr).splitlines() if "rror" in l][-3:]
        raise BenchError(f"ngspice failed in {rundir} (rc {p.returncode}, missing {missing}): {tail}")


def _read_print(path, names):
    """`print` output 'name = value' lines -> {name: float}; every name required."""
    got = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                got[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise BenchError(f"{path}: unreadable number in {line!r}")
    missing = [n for n in names if n.lower() not in got]
    if missing:
        raise BenchError(f"{path}: no value for {missing[:4]}")
    vals = {n: got[n.lower()] for n in names}
    if not all(math.isfinite(v) for v in vals.values()):
        raise BenchError(f"{path}: non-finite current")
    return vals


def _read_waves(path, columns):
    return _read_data(path, columns, min_rows=100)


# ----------------------------------------------------------------- measuring
def _trapz_between(t, i, a, b):
    """Integral of i over [a, b] (linear interpolation at the ends)."""
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    ii = np.concatenate(([np.interp(a, t, i)], i[m], [np.interp(b, t, i)]))
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def _edge_charge(t, i, qm, vout_list, vdd, a, b, out_before, out_after, what):
    for name, vo in vout_list:
        v0, v1 = float(np.interp(a, t, vo)), float(np.interp(b, t, vo))
        if abs(v0 - out_before * vdd) > SETTLED_FRAC * vdd or abs(v1 - out_after * vdd) > SETTLED_FRAC * vdd:
            raise BenchError(f"{what}: output {name} goes {v0:.4f} -> {v1:.4f} V, expected "
                             f"{out_before * vdd:.3g} -> {out_after * vdd:.3g} V (it must switch)")
    q_meter = (float(np.interp(b, t, qm)) - float(np.interp(a, t, qm))) * METER_F
    q_trap = _trapz_between(t, i, a, b)
    if not (math.isfinite(q_meter) and abs(q_meter) > 0):
        raise BenchError(f"{what}: no charge measured ({q_meter})")
    if abs(q_meter - q_trap) > Q_CONSISTENCY * abs(q_meter):
        raise BenchError(f"{what}: charge meter {q_meter:.6e} C vs integrated current {q_trap:.6e} C")
    q_tail = (float(np.interp(b, t, qm)) - float(np.interp(b - TAIL_NS * 1e-9, t, qm))) * METER_F
    if abs(q_tail) > TAIL_FRAC * abs(q_meter):
        raise BenchError(f"{what}: {q_tail:.3e} C still flowing in the window's last {TAIL_NS} ns "
                         f"({100 * abs(q_tail / q_meter):.3f} % of the edge's charge): not settled")
    return q_meter


def measure_power(netlist, cell, corner, truth, inputs, outputs, workdir):
    """Leakage per input state and pin charge of every input at `corner`, one
    ngspice session. `truth`: f(**{pin: 0|1}) -> 0|1 or a dict keyed by bit
    tuples in `inputs` order (a single output, `outputs[0]`, sensitises the
    pin-charge edges). Returns PowerFigures; raises BenchError on any failure."""
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}")
    if not Path(netlist).is_file():
        raise BenchError(f"no netlist {netlist}")
    inputs, outputs = list(inputs), list(outputs)
    if not inputs or len(outputs) != 1:
        raise BenchError(f"need inputs and exactly one output, got {inputs} / {outputs}")
    arcs = {p: sensitise(truth, inputs, p, outputs[0]) for p in inputs}
    sides = {p: dict(a.side) for p, a in arcs.items()}
    _, vdd = CORNERS[corner]
    rundir = Path(workdir) / f"{cell}_{corner}_power"
    paths = {"sim": "leak_sim.txt", "free": "leak_free.txt", "check": "leak_check.txt",
             "waves": "charge_waves.txt"}
    deck, cap_vecs = power_deck(netlist, cell, corner, inputs, outputs, sides, paths)
    _run(deck, rundir, list(paths.values()))

    states = _states(len(inputs))
    names = [n for s in states for n in (f"vpw_{s}#branch", f"vpb_{s}#branch")]
    runs = {k: _read_print(rundir / paths[k], names) for k in ("sim", "free", "check")}
    to_nw = lambda amps: -amps * vdd * 1e9      # current delivered by the source
    leakage = {}
    for s in states:
        pw = {k: to_nw(runs[k][f"vpw_{s}#branch"]) for k in runs}
        pb = {k: to_nw(runs[k][f"vpb_{s}#branch"]) for k in runs}
        tot_free, tot_chk = pw["free"] + pb["free"], pw["check"] + pb["check"]
        if not (tot_free > 0 and abs(tot_free - tot_chk) <= GMIN_CONV * tot_free):
            raise BenchError(f"{cell} {corner} state {s}: gmin-free leakage not converged "
                             f"({tot_free:.6g} nW at gmin {GMIN_FREE:g}, {tot_chk:.6g} at {GMIN_CHECK:g})")
        if not (pw["sim"] + pb["sim"] > 0):
            raise BenchError(f"{cell} {corner} state {s}: supply delivers {pw['sim'] + pb['sim']} nW")
        leakage[s] = Leakage(pw["sim"], pb["sim"], pw["free"], pb["free"])

    arr = _read_waves(rundir / paths["waves"], cap_vecs)
    t = arr[:, 0]
    r, t_rise, t_fall, t_stop = _cap_times()
    if t[-1] < t_stop * 1e-9 * (1 - 1e-6):
        raise BenchError(f"transient stopped at {t[-1]} s, before {t_stop} ns")
    ncol = 3 + len(outputs)
    caps = {}
    for k, p in enumerate(inputs):
        c0 = 1 + ncol * k
        i, qm = arr[:, c0 + 1], arr[:, c0 + 2]
        vouts = [(o, arr[:, c0 + 3 + j]) for j, o in enumerate(outputs)]
        pos = arcs[p].positive
        a1, b1, b2 = t_rise * 1e-9, t_fall * 1e-9, t_stop * 1e-9
        what = f"{cell} {corner} pin {p} with {sides[p]}"
        q_r = _edge_charge(t, i, qm, vouts, vdd, a1, b1, 0 if pos else 1, 1 if pos else 0, what + " rising")
        q_f = _edge_charge(t, i, qm, vouts, vdd, b1, b2, 1 if pos else 0, 0 if pos else 1, what + " falling")
        if not (q_r > 0 > q_f):
            raise BenchError(f"{what}: charge of rise {q_r:.4e} C / fall {q_f:.4e} C has the wrong sign")
        caps[p] = PinCharge(abs(q_r) / vdd * 1e12, abs(q_f) / vdd * 1e12, q_r * 1e15, q_f * 1e15,
                            tuple(sorted(sides[p].items())))
    return PowerFigures(cell, corner, vdd, tuple(inputs), leakage, caps)


# ----------------------------------------------------------------- Liberty
def _name(v):
    return str(v).strip().strip('"')


def _parse_when(when, inputs):
    """'!A&B&!C' -> '010' in `inputs` order; None unless a full conjunction."""
    terms = [x.strip() for x in _name(when).split("&")]
    bits = {}
    for term in terms:
        m = re.fullmatch(r"(!?)\s*([A-Za-z_][A-Za-z0-9_]*)", term)
        if not m or m.group(2) in bits:
            return None
        bits[m.group(2)] = "0" if m.group(1) else "1"
    if set(bits) != set(inputs):
        return None
    return "".join(bits[p] for p in inputs)


def liberty_power(lib_path, cell, inputs):
    """([(state, when text, nW)] for every leakage_power group in file order,
    cell_leakage_power, {pin: {attr: pF}}, [structural problems]). A state is
    None when the `when` is not a full conjunction of `inputs`. Raises
    BenchError if the file or the cell cannot be read."""
    from liberty.parser import parse_liberty
    p = Path(lib_path)
    if not p.is_file():
        raise BenchError(f"no Liberty {p}")
    try:
        lib = parse_liberty(p.read_text())
    except Exception as e:  # the parser raises its own error types
        raise BenchError(f"{p}: not parsed ({type(e).__name__}: {e})")
    cells = [c for c in lib.get_groups("cell") if c.args and _name(c.args[0]) == cell]
    if len(cells) != 1:
        raise BenchError(f"{p}: {len(cells)} cell groups named {cell}")
    c = cells[0]
    problems, groups = [], []
    for g in c.get_groups("leakage_power"):
        w, v = g.get("when"), g.get("value")
        if w is None or v is None:
            problems.append(f"leakage_power group without when/value ({w!r}, {v!r})")
            continue
        s = _parse_when(w, inputs)
        if s is None:
            problems.append(f"leakage_power when {_name(w)!r} is not a full conjunction of {inputs}")
        groups.append((s, _name(w), float(v)))
    seen = [s for s, _w, _v in groups if s is not None]
    for s in sorted(set(seen)):
        if seen.count(s) > 1:
            problems.append(f"leakage_power: state {_when_text(inputs, s)} given {seen.count(s)} times")
    for s in _states(len(inputs)):
        if s not in seen:
            problems.append(f"leakage_power: no group for state {_when_text(inputs, s)}")
    cell_leak = c.get("cell_leakage_power")
    caps = {}
    for pin in inputs:
        pg = [g for g in c.get_groups("pin") if g.args and _name(g.args[0]) == pin]
        if len(pg) != 1:
            problems.append(f"{len(pg)} pin groups named {pin}")
            continue
        caps[pin] = {k: (float(pg[0][k]) if pg[0].get(k) is not None else None)
                     for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
    return groups, (float(cell_leak) if cell_leak is not None else None), caps, problems


def _when_text(inputs, s):
    return "&".join(("" if b == "1" else "!") + p for p, b in zip(inputs, s))


def _rel_problem(where, got, ref, tol, unit):
    if ref is None:
        return f"{where}: not in the Liberty"
    if not (math.isfinite(got) and math.isfinite(ref) and ref > 0):
        return f"{where}: bench {got}, Liberty {ref}"
    if abs(got - ref) > tol * ref:
        return (f"{where}: bench {got:.6g} {unit} vs Liberty {ref:.6g} {unit} "
                f"({100 * (got - ref) / ref:+.2f} %, limit {100 * tol:g} %)")
    return None


def compare_power(figs, lib_path, basis=DEFAULT_BASIS, leak_tol=LEAK_TOL, cap_tol=CAP_TOL):
    """Problems (strings; empty = agreement) between PowerFigures and a Liberty:
    every leakage_power group's value against the bench's figure for the state
    its `when` names, every state present exactly once, cell_leakage_power
    against the bench's mean, each input's rise_capacitance, fall_capacitance
    and capacitance (= the larger) against the bench."""
    if figs is None or not figs.leakage or not figs.caps:
        return ["nothing measured to compare"]
    try:
        groups, cell_leak, caps, problems = liberty_power(lib_path, figs.cell, list(figs.inputs))
    except BenchError as e:
        return [str(e)]
    problems = [f"{figs.cell}: {x}" for x in problems]
    mine = figs.leak(basis)
    for s, when, ref in groups:
        if s is None:
            continue  # already a structural problem
        where = f"{figs.cell} leakage_power[{when}] ({basis})"
        if s not in mine:
            problems.append(f"{where}: not measured")
            continue
        x = _rel_problem(where, mine[s], ref, leak_tol, "nW")
        if x:
            problems.append(x)
    if len(mine) != 2 ** len(figs.inputs):
        problems.append(f"{figs.cell}: {len(mine)} of {2 ** len(figs.inputs)} states measured")
    x = _rel_problem(f"{figs.cell} cell_leakage_power ({basis})", sum(mine.values()) / len(mine),
                     cell_leak, leak_tol, "nW")
    if x:
        problems.append(x)
    for p in figs.inputs:
        if p not in caps:
            continue  # already a structural problem
        pc = figs.caps.get(p)
        if pc is None:
            problems.append(f"{figs.cell} pin {p}: capacitance not measured")
            continue
        for attr, got in (("rise_capacitance", pc.rise_pf), ("fall_capacitance", pc.fall_pf),
                          ("capacitance", max(pc.rise_pf, pc.fall_pf))):
            x = _rel_problem(f"{figs.cell} pin {p} {attr}", got, caps[p][attr], cap_tol, "pF")
            if x:
                problems.append(x)
    return problems


def table(figs, lib_path=None, basis=DEFAULT_BASIS):
    """Lines of the bench's figures beside the Liberty's (for printing)."""
    out, leak, cell_leak, caps = [], {}, None, {}
    if lib_path is not None:
        try:
            groups, cell_leak, caps, _ = liberty_power(lib_path, figs.cell, list(figs.inputs))
            leak = {s: v for s, _w, v in groups if s is not None}
        except BenchError as e:
            out.append(f"({e})")
    fmt = lambda v: "-" if v is None else f"{v:.6f}"
    mine = figs.leak(basis)
    out.append(f"{figs.cell} {figs.corner} leakage (nW): state  Liberty  bench[{basis}]  |  "
               "VPWR, VPB at gmin 1e-12  |  VPWR, VPB gmin-free")
    for s, L in sorted(figs.leakage.items()):
        out.append(f"  {_when_text(figs.inputs, s):9s} {fmt(leak.get(s))}  {mine[s]:.6f}  |  "
                   f"{L.vpwr_sim:.6f} {L.vpb_sim:.6f}  |  {L.vpwr_free:.6f} {L.vpb_free:.6f}")
    free = figs.leak("supply_free")
    out.append(f"  {'mean':9s} {fmt(cell_leak)}  {sum(mine.values()) / len(mine):.6f}  "
               f"(gmin-free VPWR+VPB mean {sum(free.values()) / len(free):.6f})")
    out.append(f"{figs.cell} {figs.corner} pin capacitance (pF): Liberty rise/fall/cap  |  bench rise/fall/cap")
    for p, c in figs.caps.items():
        lc = caps.get(p, {})
        out.append(f"  {p} {dict(c.side)}  {fmt(lc.get('rise_capacitance'))}/{fmt(lc.get('fall_capacitance'))}"
                   f"/{fmt(lc.get('capacitance'))}  |  {c.rise_pf:.6f}/{c.fall_pf:.6f}/"
                   f"{max(c.rise_pf, c.fall_pf):.6f}")
    return out
