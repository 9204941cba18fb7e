"""LVS alone must fail damaged copies that DRC passes (SPEC S7): a device's W
just past the tolerance of netgen's sky130 setup (1 %: W 0.65 -> 0.66 um,
+1.5 %) in the layout, and one just inside it (0.655 um, +0.8 %) that passes,
on each cell with a device the layout can widen alone (the latch), and the
same from the schematic side (+1.5 % fails, +0.5 % passes) on every cell;
a device's L one grid step longer (0.15 -> 0.155 um) in the CDL; two ports
swapped in the CDL's .subckt line (netgen pairs pins by name: riglet's own
port-order check in the lvs step catches it), on every cell with devices.
From the session's builds (tests/conftest.py)."""
import re

import gdstk
import pytest

from riglet import cells
from riglet.netlist import spec
from riglet.signoff import lvs
from riglet.signoff.checks import drc_steps, lvs_step

DIFF = (65, 20)
LOGIC = [c for c in cells.CELLS if cells.has_logic(c)]
DEVICES = [c for c in cells.CELLS if cells.has_devices(c)]


def _lone_n_device(cell):
    """(gate x, n diffusion bottom y, L, name) of a bottom-row nfet that is an
    island of its own (no device beside it at that row position), read from the
    placed stick; None if the cell has none. Between two gates 0.43 um apart a
    diffusion cannot grow under one gate alone without breaking poly.4 or
    poly.7, so a lone device is the one whose W the layout can change."""
    from riglet.cells import template as T
    from riglet.tech.rules import Rules
    ci = _lone_column(cell)
    if ci is None:
        return None
    mod = cells.CELLS[cell]
    devs = mod.devices()
    d = devs[mod.STICK[ci][0]]
    g = T.row_geom(Rules("kit"), d.w, next(v.w for v in devs.values() if v.kind == "p"))
    return cells.built(cell, "kit").gates[ci], g.ndiff[0], d.l, d.name


def _lone_column(cell):
    """The stick column of a single-finger bottom-row nfet with no device beside
    it at that row position (from the stick alone), or None."""
    mod = cells.CELLS[cell]
    st, devs = getattr(mod, "STICK", None), mod.devices() if hasattr(mod, "devices") else {}
    for ci, col in enumerate(st or []):
        name = col[0]
        lone = all(not (0 <= k < len(st)) or st[k][0] is None for k in (ci - 1, ci + 1))
        if name and lone and devs[name].nf == 1 and devs[name].kind == "n":
            return ci
    return None


def _widened(src, cell, dst, dw_nm):
    """A copy of the GDS with one lone nfet grown dw_nm downward: its diffusion
    (0.25 um past the gate each side, poly.7) and its gate (keeping the 0.13 um
    end cap, poly.8). Its W grows by dw_nm; no other device changes."""
    gx, y0, l, name = _lone_n_device(cell)
    lib = gdstk.read_gds(str(src))
    top = next(c for c in lib.cells if c.name == cell)
    half = l // 2 + 250
    top.add(gdstk.rectangle(((gx - half) / 1000, (y0 - dw_nm) / 1000),
                            ((gx + half) / 1000, (y0 + 50) / 1000), layer=DIFF[0], datatype=DIFF[1]))
    gate = [p for p in top.get_polygons(layer=66, datatype=20)
            if p.bounding_box()[0][0] <= (gx - 1) / 1000 and p.bounding_box()[1][0] >= (gx + 1) / 1000
            and p.bounding_box()[0][1] < y0 / 1000 < p.bounding_box()[1][1]]
    assert gate, f"{cell}: no gate poly over {name}"
    (x1, y1), _ = gate[0].bounding_box()
    top.add(gdstk.rectangle(((gx - l // 2) / 1000, y1 - dw_nm / 1000), ((gx + l // 2) / 1000, y1 + 0.01),
                            layer=66, datatype=20))
    lib.write_gds(str(dst))
    return dst, name


def _lvs(cell, gds, cdl, tmp_path):
    s = lvs_step(cell, gds, cdl, tmp_path / "lvs")
    print(s.line())
    return s


def _drc_clean(built, cell, gds, tmp_path):
    steps = drc_steps(cell, gds, built[cells.TAP]["gds"], tmp_path / "drc", array=False)
    for s in steps:
        print(s.line())
    return all(s.ok for s in steps)


LONE = [c for c in LOGIC if _lone_column(c) is not None]


@pytest.mark.parametrize("cell", LONE)
@pytest.mark.parametrize("dw,passes", [(10, False), (5, True)])
def test_device_width_in_the_layout_at_the_netgen_tolerance(built, cell, dw, passes, tmp_path):
    bad, name = _widened(built[cell]["gds"], cell, tmp_path / f"w{dw}.gds", dw)
    assert _drc_clean(built, cell, bad, tmp_path), "the widened copy must stay DRC-clean"
    s = _lvs(cell, bad, built[cell]["cdl"], tmp_path)
    assert s.ok is passes, (name, s.figure)
    if not passes:
        assert "properties" in s.figure


def test_the_latch_has_a_lone_device():
    assert "riglet_dicelat_1" in LONE


@pytest.mark.parametrize("cell", DEVICES)
@pytest.mark.parametrize("scale,passes", [(1.015, False), (1.005, True), (0.985, False), (0.995, True)])
def test_device_width_in_the_schematic_at_the_netgen_tolerance(built, cell, scale, passes, tmp_path):
    """The same tolerance from the schematic side, on every cell with devices: one
    device's W in the CDL 1.5 % (fails) and 0.5 % (passes) above or below the layout's."""
    def wider(text):
        # a device with no parallel twin (netgen adds parallel devices' W before
        # comparing, so a change to one of two would hide in their sum)
        lines = re.findall(r"^X\S+ (\S+) (\S+) (\S+) \S+ (\S+) .*$", text, re.M)
        keys = [(m, g, tuple(sorted((d, s_)))) for d, g, s_, m in lines]
        k = next(i for i, key in enumerate(keys) if keys.count(key) == 1)
        m = list(re.finditer(r"(^X\S+ [^\n]*? w=)([\d.]+)( l=)", text, re.M))[k]
        w = float(m.group(2))
        return text[:m.start(2)] + f"{w * scale:.4f}" + text[m.end(2):]
    p = _cdl_with(built, cell, tmp_path, wider, f"w{scale}")
    s = _lvs(cell, built[cell]["gds"], p, tmp_path)
    assert s.ok is passes, s.figure


def _cdl_with(built, cell, tmp_path, fn, tag):
    text = built[cell]["cdl"].read_text()
    new = fn(text)
    assert new != text
    p = tmp_path / f"{cell}_{tag}.cdl"
    p.write_text(new)
    return p


@pytest.mark.parametrize("cell", LOGIC)
def test_device_length_one_grid_step_longer(built, cell, tmp_path):
    """L 0.15 -> 0.155 um (+3.3 %) on a device of each cell with logic (the
    decap's 3.65 um gates: one grid step is 0.14 %, inside the tolerance)."""
    def longer(text):
        return re.sub(r"(\nX\S+ [^\n]*? l=)0\.15( )", r"\g<1>0.155\2", text, count=1)
    p = _cdl_with(built, cell, tmp_path, longer, "l")
    s = _lvs(cell, built[cell]["gds"], p, tmp_path)
    assert not s.ok and "properties" in s.figure, s.figure


def _swap_ports(a, b):
    def fn(text):
        m = re.search(r"^(\.SUBCKT \S+ )(.*)$", text, re.M)
        ports = m.group(2).split()
        i, j = ports.index(a), ports.index(b)
        ports[i], ports[j] = ports[j], ports[i]
        return text[:m.start(2)] + " ".join(ports) + text[m.end(2):]
    return fn


def _pairs(cell):
    s = spec(cell)
    ins, outs = s["inputs"], s["outputs"]
    pairs = [("VGND", "VPWR"), ("VNB", "VPB")]
    if ins and outs:
        pairs.insert(0, (ins[0], outs[0]))
    if len(ins) > 1:
        pairs.insert(0, (ins[0], ins[1]))
    return pairs


@pytest.mark.parametrize("cell,a,b", [(c, a, b) for c in DEVICES for a, b in _pairs(c)])
def test_two_ports_swapped_in_the_subckt_line(built, cell, a, b, tmp_path):
    p = _cdl_with(built, cell, tmp_path, _swap_ports(a, b), f"{a}{b}")
    s = _lvs(cell, built[cell]["gds"], p, tmp_path)
    assert not s.ok
    assert f"ports {a} and {b} swapped" in s.figure or f"ports {b} and {a} swapped" in s.figure, s.figure


def test_port_order_check_cases(tmp_path):
    p = tmp_path / "c.cdl"
    p.write_text("* c\n.SUBCKT c A B VGND X\n.ENDS\n")
    assert lvs.port_order(p, "c", ["A", "B", "VGND", "X"]) == []
    assert "B and A swapped" in lvs.port_order(p, "c", ["B", "A", "VGND", "X"])[0]
    assert "differs" in lvs.port_order(p, "c", ["B", "VGND", "A", "X"])[0]
    assert "not the declared" in lvs.port_order(p, "c", ["A", "B", "VGND", "Y"])[0]
    assert "no .subckt" in lvs.port_order(p, "other", ["A"])[0]
    assert "no .subckt" in lvs.port_order(tmp_path / "missing.cdl", "c", ["A"])[0]
