"""LEF abstracts by Magic, and a LEF comparison by content.

write_lef: Magic writes the macro (CLASS, CORE unless the cell says CORE WELLTAP
or CORE SPACER as the kit's taps and decaps do; SITE, SYMMETRY, pin
DIRECTION/USE/SHAPE, pins on their top layer, the rest as OBS); the SITE
definition of riglet's own site is put in front so the file alone is enough for
OpenROAD. A single-height cell names the kit's site ``unithd`` in its MACRO
and carries no SITE definition: the kit's tech LEF defines unithd and a block
flow reads it first (ORFS sky130hd: TECH_LEF, PLACE_SITE unithd). Run here:
OpenROAD reading the tech LEF and then the cell LEF resolves the MACRO's
SITE unithd to the tech LEF's site; given a cell LEF with its own SITE unithd
as well it reports ODB-0394 (duplicate site) and keeps the tech LEF's, so a
second definition adds nothing and could only disagree with the kit's.

compare_lef: parsed content, not text: macro attributes, per pin DIRECTION,
USE, SHAPE and geometry per layer, OBS per layer, and SITE definitions.
Geometry is compared as a KLayout Region XOR (1 nm database unit).
"""
import re
from pathlib import Path

import klayout.db as db

from riglet import kit
from riglet.signoff._tools import SignoffError, magic, need_file

SITES = {"riglet_unitdh": (0.46, 5.44), "unithd": (0.46, 2.72)}
KIT_SITES = ("unithd",)      # defined by the kit's tech LEF: named, never defined, here

# pin name -> (direction, use, shape); VPB/VNB are declared as the kit does
POWER_PINS = {
    "VPWR": ("inout", "power", "abutment"),
    "VGND": ("inout", "ground", "abutment"),
    "VPB": ("inout", "power", "-"),
    "VNB": ("inout", "ground", "-"),
}
_SHORT = {"input": ("input", "signal", "-"), "output": ("output", "signal", "-"),
          "inout": ("inout", "signal", "-"), "clock": ("input", "clock", "-")}


def site_text(site, size):
    w, h = size
    return f"SITE {site}\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE {w:.3f} BY {h:.3f} ;\nEND {site}\n\n"


def _pinspec(pins):
    """pins: name -> 'input'|'output'|'inout'|'clock' or (direction, use[, shape])."""
    spec = dict(POWER_PINS)
    for name, v in pins.items():
        if isinstance(v, str):
            if v not in _SHORT:
                raise ValueError(f"pin {name}: unknown kind {v!r}")
            v = _SHORT[v]
        v = tuple(v) + ("-",) * (3 - len(v))
        spec[name] = v
    return spec


LEF_CLASSES = ("CORE", "CORE WELLTAP", "CORE SPACER")


def write_lef(gds, top, pins, rundir, site="riglet_unitdh", site_size=None,
              symmetry="X Y", lef_class="CORE"):
    """Write <rundir>/<top>.lef with the SITE definition in front; return its path.

    pins: the signal pins, name -> 'input'|'output'|'inout'|'clock' or a
    (direction, use[, shape]) tuple; VPWR/VGND/VPB/VNB are added (power,
    ground, abutment on the rails) unless given. Every pin given must be a
    port of the cell and every pin of the LEF must have a direction.
    """
    kit.kit_root()
    gds = need_file(gds, "write_lef")
    if lef_class not in LEF_CLASSES:
        raise ValueError(f"write_lef {top}: CLASS {lef_class!r} is not one of {LEF_CLASSES}")
    size = site_size or SITES.get(site)
    if size is None:
        raise ValueError(f"unknown site {site}: give site_size=(w, h)")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    out = rundir / f"{top}.lef"
    out.unlink(missing_ok=True)
    spec = _pinspec(pins)
    p, _ = magic("lef.tcl", rundir, "lef", GDS=gds, TOP=top, SITE=site, SYMMETRY=symmetry,
                 LEFCLASS=lef_class,
                 PINSPEC="\n".join(" ".join(v for v in (n,) + s) for n, s in spec.items()))
    if f"LEF_DONE {top}" not in p.stdout or not out.is_file():
        raise SignoffError(f"write_lef {top}: no LEF (see {rundir / 'lef.log'}): "
                           + (p.stderr.strip().splitlines() or ["?"])[-1])
    text = out.read_text()
    if site not in KIT_SITES:
        i = text.find("MACRO ")
        text = text[:i] + site_text(site, size) + text[i:]
    out.write_text(_body_pins_on_wells(text, gds, top))
    _sanity(out, top, spec, size, lef_class)
    return out


# body pins: the layer of the well they bias, and the GDS pin shape under their label
BODY_PINS = {"VPB": ("nwell", (64, 16)), "VNB": ("pwell", (122, 16))}


def _body_pins_on_wells(text, gds, top):
    """A cell that ties a body to its supply (a tap) is one net for Magic,
    which then writes that body pin on li1 (the tie) while the cut joining
    it to the rail is in no pin: in a block, OpenROAD's power-grid check finds
    the pin unconnected (PSM-0069 in ORFS's final report). Such a pin gets its
    well as geometry (the pin shape under its label in the GDS), as the kit's
    cells and riglet's cells without ties have it, and the shapes Magic had
    put in it go to OBS. Pins Magic already wrote on their well are kept."""
    import klayout.db as kdb
    ly = None
    for pin, (well, (gl, gd)) in BODY_PINS.items():
        m = re.search(rf"^(\s*)PIN {pin}\n(.*?)^\s*END {pin}\n", text, re.M | re.S)
        if not m:
            continue
        body = m.group(2)
        port = re.search(r"^(\s*)PORT\n(.*?)^\s*END\n", body, re.M | re.S)
        if not port:
            continue
        layers = re.findall(r"^\s*LAYER (\S+) ;", port.group(2), re.M)
        if not layers or well in layers:
            continue
        if ly is None:
            ly = kdb.Layout()
            ly.read(str(gds))
        li = ly.find_layer(gl, gd)
        cell = ly.cell(top)
        shapes = kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None and cell else kdb.Region()
        if shapes.is_empty():
            raise SignoffError(f"write_lef {top}: pin {pin} is on {', '.join(layers)} and the GDS has "
                               f"no {gl}/{gd} pin shape to put it on {well}")
        ind = port.group(1)
        geo = [f"{ind}  LAYER {well} ;"]
        for poly in shapes.each():
            if poly.is_box():
                b = poly.bbox()
                geo.append(f"{ind}    RECT {b.left * ly.dbu:.3f} {b.bottom * ly.dbu:.3f} "
                           f"{b.right * ly.dbu:.3f} {b.top * ly.dbu:.3f} ;")
            else:
                pts = " ".join(f"{q.x * ly.dbu:.3f} {q.y * ly.dbu:.3f}" for q in poly.each_point_hull())
                geo.append(f"{ind}    POLYGON {pts} ;")
        new_body = body[:port.start(2)] + "\n".join(geo) + "\n" + body[port.end(2):]
        text = text[:m.start(2)] + new_body + text[m.end(2):]
        # the shapes Magic had put in the pin: obstructions
        obs = port.group(2).rstrip("\n") + "\n"
        om = re.search(rf"^(\s*)OBS\n", text, re.M)
        if om:
            text = text[:om.end()] + obs + text[om.end():]
        else:
            end = re.search(rf"^END {re.escape(top)}\s*$", text, re.M)
            text = text[:end.start()] + f"{m.group(1)}OBS\n{obs}{m.group(1)}END\n" + text[end.start():]
    return text


def _sanity(path, top, spec, size, lef_class="CORE"):
    lef = read_lef(path)
    m = lef["macros"].get(top)
    if not m:
        raise SignoffError(f"{path}: no MACRO {top}")
    if m.get("CLASS") != lef_class:
        raise SignoffError(f"{path}: CLASS {m.get('CLASS')!r}, not {lef_class!r}")
    w, h = m.get("SIZE", (0, 0))
    sw, sh = size
    if abs(h - sh) > 1e-6 or abs(w / sw - round(w / sw)) > 1e-6:
        raise SignoffError(f"{path}: SIZE {w} BY {h} is not on the {sw} x {sh} site")
    for name, pin in m["pins"].items():
        if "DIRECTION" not in pin:
            raise SignoffError(f"{path}: pin {name} has no DIRECTION (not in pins?)")
        if not pin["geometry"]:
            raise SignoffError(f"{path}: pin {name} has no shape")
    missing = [n for n in spec if n not in m["pins"]]
    if missing:
        raise SignoffError(f"{path}: pins missing from the LEF: {missing}")


# ---------------------------------------------------------------- reading

def _tokens(text):
    text = re.sub(r"#[^\n]*", " ", text)
    return re.findall(r'"[^"]*"|;|[^\s;]+', text)


class _Stream:
    def __init__(self, toks):
        self.t, self.i = toks, 0

    def more(self):
        return self.i < len(self.t)

    def next(self):
        tok = self.t[self.i]
        self.i += 1
        return tok

    def peek(self):
        return self.t[self.i] if self.more() else None

    def statement(self):
        """Tokens up to the next ';' (consumed)."""
        out = []
        while self.more():
            tok = self.next()
            if tok == ";":
                return out
            out.append(tok)
        return out

    def skip_block(self, name):
        while self.more():
            if self.next() == "END" and self.peek() == name:
                self.next()
                return


def _geometry(s, into):
    """LAYER/RECT/POLYGON statements up to END; into: layer -> Region (1 nm units)."""
    layer = None
    while s.more():
        if s.peek() == "END":
            s.next()
            return
        st = s.statement()
        if not st:
            continue
        kw, args = st[0].upper(), st[1:]
        if args and args[0].upper() == "MASK":
            args = args[2:]
        if kw == "LAYER":
            layer = args[0]
            into.setdefault(layer, db.Region())
        elif kw == "RECT":
            x0, y0, x1, y1 = (round(float(v) * 1000) for v in args[:4])
            into[layer].insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif kw == "POLYGON":
            v = [round(float(a) * 1000) for a in args]
            into[layer].insert(db.Polygon([db.Point(v[k], v[k + 1]) for k in range(0, len(v), 2)]))
        elif kw in ("VIA", "PATH"):
            into.setdefault(f"?{kw}", db.Region())  # not expected from Magic: flag, never drop
            into[f"?{kw}"].insert(db.Box(0, 0, 1, len(args)))


def _pin(s, name):
    pin = {"geometry": {}}
    while s.more():
        tok = s.next()
        if tok == "END" and s.peek() == name:
            s.next()
            return pin
        if tok == "PORT":
            _geometry(s, pin["geometry"])
        elif tok in ("DIRECTION", "USE", "SHAPE"):
            pin[tok] = " ".join(s.statement()).upper()
        else:
            s.statement()
    return pin


def _macro(s, name):
    m = {"pins": {}, "obs": {}}
    while s.more():
        tok = s.next()
        if tok == "END" and s.peek() == name:
            s.next()
            return m
        if tok == "PIN":
            pname = s.next()
            m["pins"][pname] = _pin(s, pname)
        elif tok == "OBS":
            _geometry(s, m["obs"])
        elif tok == "SIZE":
            st = s.statement()
            m["SIZE"] = (float(st[0]), float(st[2]))
        elif tok == "ORIGIN":
            m["ORIGIN"] = tuple(float(v) for v in s.statement())
        elif tok in ("CLASS", "FOREIGN", "SYMMETRY", "SITE"):
            st = s.statement()
            m[tok] = " ".join(sorted(st) if tok == "SYMMETRY" else st).upper() \
                if tok != "FOREIGN" else " ".join(st[:1] + [f"{float(v):.3f}" for v in st[1:3]])
        else:
            s.statement()
    return m


def read_lef(path):
    """{'sites': {name: {...}}, 'macros': {name: {CLASS, SIZE, ..., pins, obs}}}."""
    s = _Stream(_tokens(Path(path).read_text()))
    lef = {"sites": {}, "macros": {}}
    while s.more():
        tok = s.next()
        if tok == "MACRO":
            name = s.next()
            lef["macros"][name] = _macro(s, name)
        elif tok == "SITE":
            name = s.next()
            site = {}
            while s.more():
                t = s.next()
                if t == "END" and s.peek() == name:
                    s.next()
                    break
                site[t] = " ".join(s.statement()).upper()
            lef["sites"][name] = site
        elif tok in ("UNITS", "PROPERTYDEFINITIONS", "SPACING"):
            s.skip_block(tok)
        elif tok == "END":
            s.next()
        else:
            s.statement()
    return lef


# ---------------------------------------------------------------- comparing

def _cmp_geometry(where, ga, gb, diffs):
    for layer in sorted(set(ga) | set(gb)):
        ra, rb = ga.get(layer, db.Region()), gb.get(layer, db.Region())
        x = (ra ^ rb).merged()
        if not x.is_empty():
            bb = x.bbox()
            diffs.append(f"{where} layer {layer}: geometry differs, XOR area "
                         f"{x.area() / 1e6:.6f} um2 within ({bb.left / 1000:.3f} {bb.bottom / 1000:.3f}"
                         f" {bb.right / 1000:.3f} {bb.top / 1000:.3f})")


def compare_lef(a, b):
    """Differences between LEF files a and b by content; [] when equivalent."""
    la, lb = read_lef(need_file(a, "compare_lef")), read_lef(need_file(b, "compare_lef"))
    diffs = []
    for name in sorted(set(la["sites"]) | set(lb["sites"])):
        if la["sites"].get(name) != lb["sites"].get(name):
            diffs.append(f"SITE {name}: {la['sites'].get(name)} != {lb['sites'].get(name)}")
    for name in sorted(set(la["macros"]) | set(lb["macros"])):
        ma, mb = la["macros"].get(name), lb["macros"].get(name)
        if ma is None or mb is None:
            diffs.append(f"MACRO {name}: only in {'b' if ma is None else 'a'}")
            continue
        for key in ("CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE"):
            if ma.get(key) != mb.get(key):
                diffs.append(f"{name} {key}: {ma.get(key)} != {mb.get(key)}")
        for pin in sorted(set(ma["pins"]) | set(mb["pins"])):
            pa, pb = ma["pins"].get(pin), mb["pins"].get(pin)
            if pa is None or pb is None:
                diffs.append(f"{name} PIN {pin}: only in {'b' if pa is None else 'a'}")
                continue
            for key in ("DIRECTION", "USE", "SHAPE"):
                if pa.get(key) != pb.get(key):
                    diffs.append(f"{name} PIN {pin} {key}: {pa.get(key)} != {pb.get(key)}")
            _cmp_geometry(f"{name} PIN {pin}", pa["geometry"], pb["geometry"], diffs)
        _cmp_geometry(f"{name} OBS", ma["obs"], mb["obs"], diffs)
    return diffs
