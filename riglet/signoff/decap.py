"""Capacitance and leakage of a cell with no logic (a decap), by ngspice (S7:
"cells with no logic get a stated DC or transient test").

Method (template ``decap_bench.spice`` beside this file), on the Magic RC
extraction of the cell, one ngspice session per corner (one thread), models
libs.tech/combined/sky130.lib.spice at tt (25 C, 1.80 V) and ss (100 C, 1.60 V):

* DC: VPWR = VPB = VDD, VGND = VNB = 0; the operating-point current out of the
  VPWR source is the leakage I_leak (cell_leakage_power = VDD x I_leak).
* Transient: VPWR (with VPB) rests at VDD - DV/2, ramps linearly over RAMP_NS to
  VDD + DV/2 and rests again until the cell has settled (SETTLE_NS). The charge
  drawn from the VPWR source from the start of the ramp to the end, less the
  leakage over the same time (mean current over the last AVG_NS before the
  ramp and before the end), is Q; C = Q / DV: the small-signal capacitance
  between VPWR and VGND at the operating point, with the cell's own series
  resistance settled out.

A cell without devices (the tap) runs the same bench on its LVS extraction:
Magic's resistance extraction stops on a cell with no devices; its leakage is
then that of the extraction (zero). Leakage of the decap is zero too, below the
bench's 1e-6 nW: each device's source and drain sit at its body's potential and
the combined models have no gate-tunnelling current (igcmod = 0).

The kit's sky130_fd_sc_hd__decap_4 is measured with the same bench on its own
Magic RC extraction (from the kit's GDS, in a scratch run folder), so the two
capacitances per um^2 (area from LEF SIZE) compare like with like.

API
    measure(netlist, cell, corners=("tt", "ss"), workdir=None) -> {corner: Figures}
    measure_gds(gds, cell, workdir, corners=...) -> {corner: Figures} (extracts first)
    kit_decap(workdir, cell=KIT_DECAP, corners=...) -> ({corner: Figures}, area_um2)
    compare(measured, committed, rel=REL) -> [problems]
    read_committed(path) / write_committed(path, data)
    main(argv): ``python -m riglet.signoff.decap [CELL]`` prints the figures
"""
import json
import re
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from riglet import kit
from riglet.netlist import read_subckt
from riglet.signoff.liberty import PG_PINS, UNITS, corner_text
from riglet.signoff.sim import CORNERS, parse_results, run_ngspice

HERE = Path(__file__).resolve().parent
TEMPLATE = HERE / "decap_bench.spice"
KIT_DECAP = "sky130_fd_sc_hd__decap_4"

DV = 0.02          # V, the step of VPWR (centred on VDD)
RAMP_NS = 2.0      # ns, the ramp
T_RAMP_NS = 2.0    # ns, rest before the ramp
SETTLE_NS = 8.0    # ns, rest after the ramp
AVG_NS = 1.0       # ns, window of the leakage means
STEP_NS = 0.005    # ns, maximum time step
REL = 0.01         # committed figures: within 1 %

PORT_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


def dut_line(netlist, cell):
    """The cell's instance, connected by port name. Only supply ports are allowed;
    an extraction may merge shorted ports (a tap's VPWR into VPB), but at least
    one port on each side must remain."""
    sub = read_subckt(Path(netlist), cell)
    ports = [p.upper() for p in sub.ports]
    unknown = [p for p in sub.ports if p.upper() not in PORT_NETS]
    if unknown:
        raise ValueError(f"{netlist}: {cell} has ports the bench does not drive: {unknown}")
    if not ({"VPWR", "VPB"} & set(ports)) or not ({"VGND", "VNB"} & set(ports)):
        raise ValueError(f"{netlist}: {cell} lacks a power or a ground port: {sub.ports}")
    return f"Xdut {' '.join(PORT_NETS[p] for p in ports)} {sub.name}"


@dataclass
class Figures:
    cap_ff: float          # fF between VPWR and VGND
    leak_na: float         # nA out of VPWR at VDD (DC)
    leak_nw: float         # nW = VDD x leak
    q_fc: float            # fC, raw charge over the window
    drift_na: float        # nA, leakage mean after the ramp less before (sanity)

    def per_um2(self, area):
        return self.cap_ff / area


def deck(netlist, cell, corner):
    c = CORNERS[corner]
    vdd = c["vdd"]
    t0, t1 = T_RAMP_NS, T_RAMP_NS + RAMP_NS
    t_stop = t1 + SETTLE_NS
    return TEMPLATE.read_text().format(
        cell=cell, corner=corner, name=c["name"], dv=DV, lib=kit.spice_lib(),
        section=c["lib"], netlist=Path(netlist).resolve(), temp=c["temp"], vdd=vdd,
        v0=f"{vdd - DV / 2:.6g}", v1=f"{vdd + DV / 2:.6g}",
        t_ramp=f"{t0}n", t_ramp_end=f"{t1}n", t_stop=f"{t_stop}n",
        t_step=f"{STEP_NS}n", t_avg0=f"{t0 - AVG_NS}n", t_avg1=f"{t_stop - AVG_NS}n",
        dut=dut_line(netlist, cell))


def figures(res, corner):
    """Figures from the 'RIG key value' results of one session."""
    need = ("leak_a", "q_c", "i_before_a", "i_after_a")
    miss = [k for k in need if k not in res]
    if miss:
        raise RuntimeError(f"decap bench {corner}: no {', '.join(miss)} in the ngspice output")
    vdd = CORNERS[corner]["vdd"]
    t = (RAMP_NS + SETTLE_NS) * 1e-9
    # i(Vvpwr) is negative when the source delivers current
    i_b, i_a = -res["i_before_a"], -res["i_after_a"]
    q = -res["q_c"]
    q_leak = 0.5 * (i_b + i_a) * t
    cap = (q - q_leak) / DV
    return Figures(cap_ff=cap * 1e15, leak_na=res["leak_a"] * 1e9,
                   leak_nw=res["leak_a"] * vdd * 1e9, q_fc=q * 1e15,
                   drift_na=(i_a - i_b) * 1e9)


def _one(netlist, cell, corner, workdir):
    out = run_ngspice(deck(netlist, cell, corner), Path(workdir) / corner)
    return figures(parse_results(out), corner)


def measure(netlist, cell, corners=("tt", "ss"), workdir=None, jobs=2):
    """{corner: Figures} of ``cell`` in ``netlist`` (one ngspice session per corner)."""
    kit.spice_lib()
    if workdir is None:
        from riglet.paths import run_dir
        workdir = run_dir(cell, "decap")
    with ThreadPoolExecutor(max(1, min(jobs, len(corners), len(os.sched_getaffinity(0))))) as ex:
        futs = {c: ex.submit(_one, netlist, cell, c, workdir) for c in corners}
        return {c: f.result() for c, f in futs.items()}


def measure_gds(gds, cell, workdir, corners=("tt", "ss")):
    """Magic RC extraction of ``cell`` in ``gds`` (run folder workdir/rc), then measure."""
    from riglet.signoff import extract
    rc = extract.extract_rc(gds, cell, Path(workdir) / "rc")
    return measure(rc, cell, corners, Path(workdir) / "sim")


def lef_area(lef, cell):
    """um^2 from the LEF SIZE of ``cell``."""
    m = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                  Path(lef).read_text(), re.S)
    if not m:
        raise ValueError(f"no SIZE of {cell} in {lef}")
    return float(m.group(1)) * float(m.group(2))


def kit_decap(workdir, cell=KIT_DECAP, corners=("tt", "ss")):
    """The kit cell measured the same way: Magic RC extraction of the kit's GDS
    cell (read only, extracted in a scratch run folder), the same bench.
    Returns ({corner: Figures}, area um^2 from the kit LEF SIZE)."""
    gds = kit.hd_file("gds/sky130_fd_sc_hd.gds")
    figs = measure_gds(gds, cell, workdir, corners)
    return figs, lef_area(kit.hd_file("lef/sky130_fd_sc_hd.lef"), cell)


# ---------------------------------------------------------------- committed figures
def record(cell, area, figs, kit_figs=None, kit_area=None):
    """The dict committed as lib/<cell>/<cell>.decap.json."""
    def one(f, a):
        return {CORNERS[c]["name"]: {"cap_fF": round(x.cap_ff, 4),
                                     "cap_fF_per_um2": round(x.cap_ff / a, 5),
                                     "leak_nA": round(x.leak_na, 6),
                                     "leak_nW": round(x.leak_nw, 6)} for c, x in f.items()}
    d = {"cell": cell, "area_um2": round(area, 4),
         "method": "C = (charge from VPWR over a %g V ramp centred on VDD, less leakage) / %g V; "
                   "Magic RC extraction; ngspice, combined sky130 models" % (DV, DV),
         "command": f"python -m riglet.signoff.decap {cell}",
         "corners": one(figs, area)}
    if kit_figs is not None:
        d["kit"] = {"cell": KIT_DECAP, "area_um2": round(kit_area, 4),
                    "corners": one(kit_figs, kit_area)}
    return d


def write_committed(path, data):
    Path(path).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return Path(path)


def read_committed(path):
    return json.loads(Path(path).read_text())


def compare(measured, committed, rel=REL):
    """Problems between a measured record (``record``) and the committed one:
    every capacitance within ``rel`` (1 %), and the same corners. [] = agree."""
    probs = []
    for part in ("corners", "kit"):
        a = committed.get(part, {}) if part == "corners" else committed.get("kit", {}).get("corners", {})
        b = measured.get(part, {}) if part == "corners" else measured.get("kit", {}).get("corners", {})
        if part == "kit" and not b:
            continue
        for corner in sorted(set(a) | set(b)):
            if corner not in a or corner not in b:
                probs.append(f"{part}/{corner}: only in {'committed' if corner in a else 'measured'}")
                continue
            x, y = a[corner]["cap_fF"], b[corner]["cap_fF"]
            if abs(x - y) > rel * abs(x):
                probs.append(f"{part}/{corner}: {y:.3f} fF vs committed {x:.3f} fF "
                             f"({(y - x) / x * 100:+.2f} %, limit {rel * 100:g} %)")
    return probs


# ---------------------------------------------------------------- Liberty
def liberty_text(cell, corner, area, leak_nw, source):
    """Liberty of a physical cell (no signal pins): area, pg_pins, leakage."""
    c = CORNERS[corner]
    name, v = c["name"], c["vdd"]
    leak = max(0.0, round(leak_nw, 6))      # the bench resolves about 1e-6 nW; below is 0
    return f"""\
/* {cell} at {name}: physical cell without signal pins (riglet).
   cell_leakage_power: DC current out of VPWR at VDD times VDD, ngspice (combined
   sky130 models, section {c['lib']}) on netlist {source}
   (riglet/signoff/decap.py; measured {leak_nw:.3g} nW; below 1e-6 nW written as 0). */
library ("riglet__{name}") {{
{UNITS}{corner_text(name, c, v)}  cell ("{cell}") {{
    area : {area:.4f};
    cell_leakage_power : {leak:.6f};
{PG_PINS}  }}
}}
"""


STA_TCL = HERE / "physlib_sta.tcl"


def sta_reads(liberty, cell, workdir):
    """OpenSTA reads the Liberty and finds ``cell`` in it: (ok, figure)."""
    import subprocess
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    tcl = STA_TCL.read_text().replace("@LIBERTY@", str(Path(liberty).resolve())).replace("@CELL@", cell)
    (wd / "sta.tcl").write_text(tcl)
    r = subprocess.run(["sta", "-no_init", "-exit", "sta.tcl"], cwd=wd, capture_output=True,
                       text=True, timeout=120)
    (wd / "sta.out").write_text(r.stdout + r.stderr)
    m = re.search(r"^RIG_CELL (\S+) area (\S+)", r.stdout, re.M)
    bad = [l for l in (r.stdout + r.stderr).splitlines() if l.startswith("RIG_FAIL") or
           re.match(r"^(Error|\[ERROR)", l)]
    ok = bool(m) and not bad and r.returncode == 0
    return ok, (f"OpenSTA reads {Path(liberty).name}: cell {m.group(1)}, area {m.group(2)}"
                if ok else f"OpenSTA: {'; '.join(bad[:3]) or 'cell not found'} (exit {r.returncode})")


# ---------------------------------------------------------------- views
def json_name(cell):
    return f"{cell}.decap.json"


def physical_views(cell, built, out_dir, run, corners=("tt", "ss"), log=print):
    """Views of a cell with no logic into out_dir: a Liberty per corner (area from
    the layout outline, which the LEF SIZE repeats; leakage from the bench) and,
    for a cell with devices (a decap), <cell>.decap.json with its capacitance
    and that of the kit's decap_4 measured the same way. The bench runs on the
    Magic RC extraction; a cell without devices (a tap) on its LVS extraction,
    since Magic's resistance extraction stops on a cell with no devices."""
    from riglet import cells
    from riglet.signoff import extract, liberty
    out_dir, run = Path(out_dir), Path(run)
    w, h = built["layout"].size
    area = w * h / 1e6
    if cells.has_devices(cell):
        net = extract.extract_rc(built["gds"], cell, run / "rc")
    else:
        net = extract.extract_lvs(built["gds"], cell, run / "lvs_ext")
    figs = measure(net, cell, corners, run / "bench")
    files = []
    for c in corners:
        p = out_dir / liberty.liberty_name(cell, c)
        p.write_text(liberty_text(cell, c, area, figs[c].leak_nw, Path(net).name))
        files.append(p)
    if cells.has_devices(cell):
        kfigs, karea = kit_decap(run / "kit", corners=corners)
        p = write_committed(out_dir / json_name(cell), record(cell, area, figs, kfigs, karea))
        files.append(p)
    log(f"{cell}: " + ", ".join(f"{c} {f.cap_ff:.2f} fF, {f.leak_nw:.6f} nW" for c, f in figs.items()))
    return files


def minimum_ff(rec, corner_name):
    """The stated minimum: the kit decap_4's capacitance per um^2 (measured the
    same way, same record) times this cell's area: riglet's decap must store at
    least as much per um^2 as the kit's."""
    k = rec["kit"]["corners"][corner_name]["cap_fF_per_um2"]
    return k * rec["area_um2"]


def check_record(measured, committed, rel=REL):
    """(ok, figure) of the decap_cap step: measured within rel of committed and
    at or above the minimum at every corner."""
    probs = compare(measured, committed, rel)
    parts = []
    for cn, f in sorted(measured["corners"].items()):
        mn = minimum_ff(committed, cn)
        k = measured.get("kit", {}).get("corners", {}).get(cn)
        parts.append(f"{cn}: {f['cap_fF']:.2f} fF, {f['cap_fF_per_um2']:.3f} fF/um^2 "
                     f"(decap_4 {k['cap_fF_per_um2']:.3f} fF/um^2)" if k else
                     f"{cn}: {f['cap_fF']:.2f} fF, {f['cap_fF_per_um2']:.3f} fF/um^2")
        if f["cap_fF"] < mn:
            probs.append(f"{cn}: {f['cap_fF']:.2f} fF below the minimum {mn:.2f} fF "
                         f"(decap_4's fF/um^2 x {measured['area_um2']} um^2)")
    fig = "; ".join(parts) + ("; committed within 1 %" if not probs else "; " + "; ".join(probs))
    return not probs, fig


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(prog="python -m riglet.signoff.decap",
                                 description="capacitance and leakage of a decap cell and of "
                                             f"the kit's {KIT_DECAP}, same bench")
    ap.add_argument("cell", nargs="?", default=None,
                    help="default: the riglet cell whose description names the kit's decap")
    a = ap.parse_args(argv)
    from riglet import cells
    from riglet.build import build_cell, out_dir
    from riglet.cells.desc import describe
    a.cell = a.cell or next(c for c in cells.CELLS if describe(c).kit_ref == KIT_DECAP)
    b = build_cell(a.cell)
    w, h = b["layout"].size
    area = w * h / 1e6
    run = out_dir(a.cell) / "run" / "decap"
    figs = measure_gds(b["gds"], a.cell, run / "cell")
    kfigs, karea = kit_decap(run / "kit")
    d = record(a.cell, area, figs, kfigs, karea)
    print(json.dumps(d, indent=1, sort_keys=True))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
