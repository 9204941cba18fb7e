"""Schematic netlists of riglet's cells (never derived from layout).

Two writers share one device table (``table.py``):

* primary: Hdl21 + sky130-hdl21, run as ``hdl21_src/cells.py`` by the
  Python of its own venv (``$RIGLET_HDL21_PY`` or ``<repo>/.hdl21-venv``);
* fallback: the plain-Python writer below, used only when that venv is
  missing or fails (the returned header says which one wrote the file).

``cdl(cell)`` turns the primary SPICE into the CDL used by netgen LVS.

API
    cells()                     -> names of cells with a table entry
    spec(cell)                  -> the table entry (ports, devices, ...)
    hdl21_python()              -> path of the Hdl21 venv's python or None
    write_hdl21(cell, path)     -> path (raises Hdl21Error)
    write_plain(cell, path)     -> path
    schematic(cell, out=None, prefer="hdl21") -> (path, source)
    cdl(cell)                   -> CDL text
    parse_spice(text)           -> {subckt: Subckt}
    devices_of(subckt)          -> canonical device set, for comparisons
"""
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import table

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
HDL21_SCRIPT = HERE / "hdl21_src" / "cells.py"

# Same diffusion-geometry expressions Hdl21 (sky130-hdl21) writes, so both
# writers give the same netlist, parameters included.
_GEOM = ("ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' "
         "pd='2*int((nf+1)/2) * (w/nf + 0.29)' "
         "ps='2*int((nf+2)/2) * (w/nf + 0.29)' "
         "nrd='0.29 / w' nrs='0.29 / w' sa='0' sb='0' sd='0'")


class Hdl21Error(RuntimeError):
    pass


def cells():
    return sorted(table.CELLS)


def spec(cell):
    try:
        return table.CELLS[cell]
    except KeyError:
        raise KeyError(f"riglet has no netlist for cell {cell!r}") from None


def _fmt(x):
    return f"{x:g}"


# ---------------------------------------------------------------- writers
def hdl21_python():
    env = os.environ.get("RIGLET_HDL21_PY")
    cands = [Path(env)] if env else []
    cands.append(ROOT / ".hdl21-venv" / "bin" / "python")
    for c in cands:
        if c.is_file() and os.access(c, os.X_OK):
            return c
    return None


def write_hdl21(cell, path):
    spec(cell)
    py = hdl21_python()
    if py is None:
        raise Hdl21Error("no Hdl21 venv (make hdl21-venv, or set RIGLET_HDL21_PY)")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    r = subprocess.run([str(py), str(HDL21_SCRIPT), cell, str(path)],
                       capture_output=True, text=True, timeout=120)
    if r.returncode != 0 or not path.is_file():
        raise Hdl21Error(f"Hdl21 netlist of {cell} failed: {r.stderr.strip()[-2000:]}")
    return path


def plain_text(cell):
    s = spec(cell)
    out = [f"* {cell}: plain-Python netlist (riglet.netlist fallback)",
           f"* from riglet/netlist/table.py", "",
           f".SUBCKT {cell}", "+ " + " ".join(s["ports"]) + " ",
           "* No parameters", ""]
    for d in s["devices"]:
        out += [f"x{d['name']}",
                f"+ {d['d']} {d['g']} {d['s']} {d['b']} ",
                f"+ {table.MODELS[d['kind']]}",
                f"+ w='{_fmt(d['w'])}' l='{_fmt(d['l'])}' nf='{d['nf']}' {_GEOM} "
                f"mult='{d['m']}' m='{d['m']}' ", ""]
    out += [".ENDS", ""]
    return "\n".join(out)


def write_plain(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(plain_text(cell))
    return path


def schematic(cell, out=None, prefer="hdl21"):
    """Write the schematic SPICE of ``cell``; return (path, source).

    source is "hdl21" or "plain" (fallback when the Hdl21 venv fails).
    """
    from riglet.paths import cell_dir
    out = Path(out) if out else cell_dir(cell) / f"{cell}.sch.spice"
    if prefer == "hdl21":
        try:
            return write_hdl21(cell, out), "hdl21"
        except Hdl21Error:
            pass
    return write_plain(cell, out), "plain"


# ---------------------------------------------------------------- parsing
@dataclass
class Element:
    name: str
    nets: list
    model: str = ""
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("$"):
            continue
        s = re.split(r"\s[;$]", s)[0]
        if s.startswith("+"):
            if lines:
                lines[-1] += " " + s[1:].strip()
            continue
        lines.append(s)
    return lines


def _tokens(line):
    # key = 'quoted expr' or key=value; protect quoted values' spaces
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"[^\s=]+='[^']*'|[^\s=]+=\"[^\"]*\"|[^\s=]+={[^}]*}|\S+", line)


def _value(v):
    v = v.strip("'\"{}")
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", v, re.I)
    if not m:
        return v
    scale = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    suf = m.group(2).lower()
    if suf not in scale:
        return v
    return float(m.group(1)) * scale[suf]


def parse_spice(text):
    """Subcircuits of a SPICE/CDL text: {name: Subckt} (X, M, R, C elements)."""
    subs = {}
    cur = None
    for line in _logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            toks = [t for t in _tokens(line)[1:] if "=" not in t]
            cur = Subckt(toks[0], toks[1:])
            subs[cur.name] = cur
            continue
        if low.startswith(".ends"):
            cur = None
            continue
        if cur is None or line.startswith("."):
            continue
        toks = _tokens(line)
        name = toks[0]
        pos = [t for t in toks[1:] if "=" not in t]
        params = {}
        for t in toks[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = _value(v)
        c = name[0].upper()
        if c in "XM":
            model, nets = pos[-1], pos[:-1]
        elif c in "RC" and len(pos) >= 3:
            model, nets = "", pos[:2]
            params.setdefault("value", _value(pos[2]))
        else:
            model, nets = "", pos
        cur.elements.append(Element(name, nets, model, params))
    return subs


def read_subckt(path_or_text, cell):
    text = Path(path_or_text).read_text() if isinstance(path_or_text, Path) \
        else path_or_text
    subs = parse_spice(text)
    for k, v in subs.items():
        if k.lower() == cell.lower():
            return v
    raise KeyError(f"no .subckt {cell} in netlist")


def devices_of(sub):
    """Canonical device multiset: sorted tuples
    (name-without-x, model, d, g, s, b, w, l, nf, m); source and drain sorted
    (MOS are symmetric)."""
    out = []
    for e in sub.elements:
        if not e.model.startswith("sky130_fd_pr__"):
            continue
        d, g, s, b = e.nets[:4]
        d, s = sorted((d, s))
        n = e.name[1:] if e.name[0] in "xX" else e.name
        p = e.params
        out.append((n, e.model, d, g, s, b, round(float(p.get("w", 0)), 4),
                    round(float(p.get("l", 0)), 4), int(float(p.get("nf", 1))),
                    int(float(p.get("m", p.get("mult", 1))))))
    return sorted(out)


# ---------------------------------------------------------------- CDL
def cdl(cell, source_path=None):
    """CDL text of ``cell`` for netgen LVS, made from the schematic netlist
    (Hdl21 when it works, else the plain writer) -- never from layout.

    First line a comment; X instances of the kit device names with w= l=
    (um, total width) nf= m=.  netgen's sky130A setup drops nf and merges
    parallel fingers by adding w, so w is the total width."""
    if source_path is None:
        import tempfile
        with tempfile.TemporaryDirectory() as td:
            p, src = schematic(cell, Path(td) / f"{cell}.spice")
            text = p.read_text()
    else:
        src, text = "given", Path(source_path).read_text()
    sub = read_subckt(text, cell)
    out = [f"* {cell} CDL (riglet.netlist, from the {src} schematic; not from layout)",
           f".SUBCKT {cell} " + " ".join(sub.ports)]
    for e in sub.elements:
        n = e.name if e.name[0] in "xX" else "X" + e.name
        n = "X" + n[1:]
        p = e.params
        out.append(f"{n} {' '.join(e.nets)} {e.model} w={_fmt(float(p['w']))} "
                   f"l={_fmt(float(p['l']))} nf={int(float(p.get('nf', 1)))} "
                   f"m={int(float(p.get('m', p.get('mult', 1))))}")
    out += [".ENDS", ""]
    return "\n".join(out)


def write_cdl(cell, out=None):
    from riglet.paths import cell_dir
    out = Path(out) if out else cell_dir(cell) / f"{cell}.cdl"
    out.write_text(cdl(cell))
    return out
