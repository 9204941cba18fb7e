"""reports/grid.md: what the uniform and the non-uniform grid give the DICE latch.

Every number is computed here from the rule table (riglet/tech/rules.yaml,
stack.yaml) by riglet.route, none typed by hand. Run: ``riglet grid``.

* Region: the DICE latch's outline from its committed LEF (lib/).
* Tracks per layer in x (vertical tracks) and y (horizontal ones), uniform
  and non-uniform, in both rule modes, with the grid lines and the bottom-layer
  tracks the next-reference-track condition moved.
* Contacted gate pitch: the least distance between two gate wires with a
  diffusion contact between them that clears both (riglet.route.grid).
* The latch stick's gate columns that hold a device: the narrowest run
  contact, gate, ..., gate, contact on each grid, plus the stick builder's
  distance from the cell edge to the first contact column on both sides, in
  0.46 um sites.
* Row gap and poly-contact levels of each stick cell's rows in both rule
  modes (riglet.cells.template.row_geom from the cell's widest n and p
  devices): diffusions from the rails, the gap between them, the levels.
"""
import math
from pathlib import Path

from riglet.paths import LIB, ROOT
from riglet.route import grid as G
from riglet.route import tracks as T
from riglet.tech.rules import MODES, Rules

CELL = "riglet_dicelat_1"
TECH2 = ROOT / "tests" / "cases" / "tech2.yaml"


def latch_region():
    from riglet.report import lef_size
    w, h = lef_size(LIB / CELL / f"{CELL}.lef", CELL)
    return (0, 0, round(w * 1000), round(h * 1000))


def edge(r):
    """The stick builder's distance from the cell edge to the first contact column
    for the latch's devices (riglet.cells.stick.x0_of)."""
    from riglet.cells import dicelat
    from riglet.cells.stick import row_of, x0_of
    return x0_of(r, row_of(r, dicelat.devices(), dicelat.STICK))


def gate_columns():
    """The latch stick's gate columns that hold a device (its empty columns are
    routing room, not counted)."""
    from riglet.cells import dicelat
    return sum(1 for col in dicelat.STICK if any(col))


def row_levels(mode):
    """[(cell, widest n, widest p, anchor, RowGeom)] of every stick cell in rule mode
    ``mode``, on the shipped rows (anchor 'well') and on rows from the rails."""
    from riglet import cells
    from riglet.cells import template
    from riglet.cells.stick import row_of
    out = []
    for name, mod in sorted(cells.CELLS.items()):
        if not hasattr(mod, "STICK"):
            continue
        devs = mod.devices()
        for anchor in template.ANCHORS:
            g = row_of(Rules(mode), devs, cells.stick_of(name, mode), anchor)
            out.append((name, g.ndiff[1] - g.ndiff[0], g.pdiff[1] - g.pdiff[0], anchor, g))
    return out


def measure(mode, region=None):
    r = Rules(mode)
    st = T.sky130_stack(r)
    region = region or latch_region()
    x0, y0, x1, y1 = region
    out = {"mode": mode, "region": region, "edge": edge(r), "kinds": {}}
    for kind in T.KINDS:
        gx = G.build_axis(st, x0, x1, "x", kind=kind)
        gy = G.build_axis(st, y0, y1, "y", kind=kind)
        n = gate_columns()
        long = G.build_axis(st, 0, 4 * n * 1000, "x", kind=kind)
        cols = G.gate_columns(long, n)
        span = cols[0] if cols else None
        width = span + 2 * out["edge"] if span is not None else None
        out["kinds"][kind] = {
            "x": {L.name: gx.count(L.name) for L in st.layers}, "y": {L.name: gy.count(L.name) for L in st.layers},
            "x_lines": len(gx), "y_lines": len(gy), "moves": gx.moves + gy.moves,
            "pitch": G.contacted_gate_pitch(long), "span": span, "width": width,
            "sites": math.ceil(width / 460) if width is not None else None,
            "layer_pitch": {L.name: st.pitch(L.name) for L in st.layers},
        }
    return out


def tech2():
    """The paper's Tech2 example: (uniform lines, uniform tracks, non-uniform
    tracks, {capacity: lines}) over its 300 design units, cut-to-cut spacing."""
    import yaml
    case = yaml.safe_load(TECH2.read_text())
    st = T.load_stack(case["stack"], int, grid=case["grid"], unit=case["unit"])
    lo, hi = 0, case["extent"] - case["grid"]
    u = G.build_axis(st, lo, hi, "x", case["spacing"], "uniform")
    n = G.build_axis(st, lo, hi, "x", case["spacing"], "nonuniform")
    caps = {}
    for i in range(len(n)):
        caps[n.capacity(i)] = caps.get(n.capacity(i), 0) + 1
    return len(u), u.count(), n.count(), caps, len(n)


def _um(v):
    return f"{v / 1000:.3f}"


def write(out=None):
    from riglet.cells.stick import x0_of  # noqa: F401  (the edge rule, documented above)
    from riglet.pcell.mos import pitch as spine_pitch
    out = Path(out or ROOT / "reports" / "grid.md")
    region = latch_region()
    from riglet.block import _commit
    ms = [measure(m, region) for m in MODES]
    L = ["# Grid report: uniform and non-uniform grids over the DICE latch", "",
         f"Written by `riglet grid` (riglet/gridreport.py) at commit {_commit()} from the rule "
         "table through riglet.route (tracks, grid); no number here is typed by hand.", "",
         f"Region: the outline of `{CELL}` from its committed LEF, "
         f"{_um(region[2])} x {_um(region[3])} um. Track spacing wire-to-cut: a wire keeps "
         "its layer's space from a landing on the next track; wires and landings centred "
         "on their tracks. Lowest layer (poly) laid at its pitch; li1 and met1 placed track "
         "by track over the layer below (see riglet/route/tracks.py).", "",
         "## Tracks per layer", "",
         "| mode | grid | x: poly | x: li1 | x: met1 | x lines | y: poly | y: li1 | y: met1 | y lines | tracks | poly tracks moved |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for m in ms:
        for kind, k in m["kinds"].items():
            tot = sum(k["x"].values()) + sum(k["y"].values())
            L.append(f"| {m['mode']} | {kind} | {k['x']['poly']} | {k['x']['li1']} | {k['x']['met1']} | "
                     f"{k['x_lines']} | {k['y']['poly']} | {k['y']['li1']} | {k['y']['met1']} | "
                     f"{k['y_lines']} | {tot} | {k['moves']} |")
    L += ["", "Layer pitch by the track-spacing condition (um): " + "; ".join(
        f"{m['mode']}: " + ", ".join(f"{n} {_um(p)}" for n, p in m["kinds"]["nonuniform"]["layer_pitch"].items())
        for m in ms) + ". The uniform grid puts every layer on the coarsest of these.", "",
        f"## Contacted gate pitch and the latch's {gate_columns()} gate columns", "",
        "Gate, diffusion contact, gate: the two gate wires (poly) with an li1 track between "
        "them whose licon1 clears both by licon.11. Width = the narrowest run contact, gate, "
        f"..., gate, contact for {gate_columns()} gates (the columns of the latch's stick "
        "that hold a device, `riglet.cells.dicelat.STICK`) + twice the stick builder's edge distance to the "
        "first contact column (`riglet.cells.stick.x0_of`), in 0.46 um sites.", "",
        f"| mode | grid | contacted gate pitch (um) | {gate_columns()} gates: contact to contact (um) | edge (um) | width (um) | sites |",
        "|---|---|---|---|---|---|---|"]
    for m in ms:
        for kind, k in m["kinds"].items():
            L.append(f"| {m['mode']} | {kind} | {_um(k['pitch'])} | {_um(k['span'])} | {_um(m['edge'])} | "
                     f"{_um(k['width'])} | {k['sites']} |")
    sp = 2 * spine_pitch(Rules("kit"))
    L += ["", f"The spine's router (retired; it put the first DICE latch together) put gates on every other li1 column: "
          f"contacted gate pitch 2 x (li1 width + space) = {_um(sp)} um (riglet.pcell.mos.pitch, kit). "
          "The kit's sky130_fd_sc_hd cells use 0.46 um (their site).", ""]
    from riglet.cells import template as TT
    L += ["## Row gap and poly-contact levels", "",
          "Two row geometries (`riglet.cells.template.row_geom`), each from the cell's widest n "
          "and p devices. `well` (the shipped cells): the n diffusion's top as high as hd's n "
          "implant and the n-well space allow, one poly-contact level above it, the p "
          "diffusion's bottom just above that level. `rails` (issue 17, the kit's way): the "
          "diffusions grow from the rails (`template.diff_anchors`), n up from the VGND side "
          "and p down from the VPWR side, each device at its own width, and the gap holds the "
          "levels that fit (`template.pad_levels`): the lowest licon.14 above the n diffusion, "
          "the highest licon.9 + psdm.5a below the p diffusion, two where they are at least "
          "the level step apart (a pad's licon.8a along the gate on both cuts plus poly.2, so "
          "that pads of neighbouring gate columns on different levels, or an n and a p gate of "
          "different nets in one column, keep poly.2). y in the bottom row (um); the top row of "
          "a double-height cell is its mirror about 2.72 um.", "",
          "| mode | cell | rows | widest n / p (um) | n diffusion | p diffusion | gap | level step | levels |",
          "|---|---|---|---|---|---|---|---|---|"]
    for mode in MODES:
        for name, wn, wp, anchor, g in row_levels(mode):
            L.append(f"| {mode} | {name} | {anchor} | {_um(wn)} / {_um(wp)} | {_um(g.ndiff[0])}-{_um(g.ndiff[1])} | "
                     f"{_um(g.pdiff[0])}-{_um(g.pdiff[1])} | {_um(g.gap)} | {_um(TT.level_step(Rules(mode)))} | "
                     + ", ".join(_um(y) for y in g.pads) + " |")
    L.append("")
    un, ut, nt, caps, nl = tech2()
    L += ["## The seed paper's Tech2 example (tests/cases/tech2.yaml)", "",
          f"Over 300 design units, cut-to-cut spacing (the paper's track width + track spacing): "
          f"uniform {un} lines, {ut} tracks (paper: 20 and 60); non-uniform {nt} tracks on {nl} lines, "
          f"capacities " + ", ".join(f"{n} x {c}" for c, n in sorted(caps.items(), reverse=True))
          + " (paper: 67 = 17 x 3 + 8 x 2). The case file says which values riglet chose where "
          "the paper's text gives none, and why.", ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L))
    return out
