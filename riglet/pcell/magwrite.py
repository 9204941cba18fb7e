"""Write a ``Layout`` as a Magic ``.mag`` file (tech sky130A, magscale 1 2).

Magic stores device and contact types, not mask layers, so the mask shapes
are turned into Magic's types with boolean operations (klayout.db Regions):
a gate is poly over diffusion, a diffusion contact is licon1 on diffusion,
and so on. One Magic unit is 5 nm. Implants (nsdm, psdm), npc and hvtp are
not written: Magic derives them (hvtp from the ``scpmoshvt`` type). The
cell outline goes into the FIXED_BBOX property. ``tests/test_magwrite.py``
checks that the file gives the same DRC count and the same extracted
netlist as the GDS.
"""
import klayout.db as kdb

from riglet import tech

UNIT = 5  # nm per Magic unit (magscale 1 2)
VIA1_SURROUND = 55  # nm: Magic's sky130A via1 contact type = cut + this on each side


def _region(lay, name):
    reg = kdb.Region()
    for x1, y1, x2, y2 in lay.rects.get(name, []):
        reg.insert(kdb.Box(x1, y1, x2, y2))
    return reg.merged()


def magic_types(lay):
    """Magic type name -> merged Region (nm), in the order they are written."""
    R = {n: _region(lay, n) for n in tech.layers()}
    diff, tap, poly, licon = R["diff"], R["tap"], R["poly"], R["licon1"]
    nsdm, psdm, hvtp = R["nsdm"], R["psdm"], R["hvtp"]
    gate = poly & diff
    out = {}
    out["nwell"] = R["nwell"]
    pw = kdb.Region()
    for lb in lay.labels:
        if lb.layer == "pwell_label":
            pw.insert(kdb.Box(*lb.rect))
    out["pwell"] = pw.merged() - R["nwell"]
    out["scnmos"] = gate & nsdm
    out["scpmoshvt"] = (gate & psdm) & hvtp
    out["scpmos"] = (gate & psdm) - hvtp
    out["ndiffc"] = licon & diff & nsdm
    out["pdiffc"] = licon & diff & psdm
    out["ndiff"] = ((diff & nsdm) - poly) - licon
    out["pdiff"] = ((diff & psdm) - poly) - licon
    out["psubdiffcont"] = licon & tap & psdm
    out["nsubdiffcont"] = licon & tap & nsdm
    out["psubdiff"] = (tap & psdm) - licon
    out["nsubdiff"] = (tap & nsdm) - licon
    out["polycont"] = licon & poly
    out["poly"] = (poly - diff) - licon
    out["viali"] = R["mcon"]
    out["locali"] = (R["li1"] - licon) - R["mcon"]
    # Magic's via1 type covers the cut and its 55 nm metal surround (its GDS
    # output shrinks it back); mcon (viali) and licon types are cut-sized
    via1 = R["via"].sized(VIA1_SURROUND)
    out["via1"] = via1
    out["metal1"] = (R["met1"] - R["mcon"]) - via1
    out["metal2"] = R["met2"] - via1
    return out


def _rects(region):
    """Region -> sorted non-overlapping rectangles (Magic units)."""
    out = []
    for poly in region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        b = poly.bbox()
        if poly.area() != b.area():
            raise ValueError(f"non-rectangular shape {poly}")
        out.append((b.left // UNIT, b.bottom // UNIT, b.right // UNIT, b.top // UNIT))
    return sorted(out)


def write_mag(lay, path):
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for mtype, reg in magic_types(lay).items():
        rs = _rects(reg)
        if rs:
            lines.append(f"<< {mtype} >>")
            lines += [f"rect {a} {b} {c} {d}" for a, b, c, d in rs]
    lmap = tech.layers()
    lines.append("<< labels >>")
    ports = {}
    for lb in lay.labels:
        mtype = lmap[lb.layer]["magic"]
        mtype = mtype if isinstance(mtype, str) else mtype[0]
        x1, y1, x2, y2 = (v // UNIT for v in lb.rect)
        idx = ports.setdefault(lb.text, len(ports) + 1)
        lines.append(f"flabel {mtype} s {x1} {y1} {x2} {y2} 0 FreeSans 272 0 0 0 {lb.text}")
        lines.append(f"port {idx} nsew {lb.use} {lb.direction}")
    lines.append("<< properties >>")
    if lay.size:
        w, h = lay.size
        lines.append(f"string FIXED_BBOX 0 0 {w // UNIT} {h // UNIT}")
    lines.append("<< end >>")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path
