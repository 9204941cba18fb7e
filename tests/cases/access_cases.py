"""Hand-made cells for the pin-access tests (riglet's own drawings, not kit cells).

One row high (2.72 um) unless asked, outline on prBoundary 235/4, VGND li1 rail
with its label (a power pin the check must skip; ``vgnd=False`` leaves it out),
met1 rails ``rail_half`` nm either side of every multiple of 2.72 um (drawn unless
``rails=False``), and one signal pin ``A``: an li1 bar (plus any ``li`` boxes
that merge with it) with its label at the bar's centre. Coordinates are nm;
the GDS is written in um (as riglet writes).

The hd met1 horizontal tracks lie at y = 170 + 340 k. The default bar
(x 425..1275, y 1105..1275) leaves mcon centres on track 1190 only, at x
510..1190: an interval of exactly 2 pitches (680), so 3 points, (510, 1190),
(850, 1190), (1190, 1190).
"""
from pathlib import Path

import gdstk

LI1, LI1_LBL, MCON, MET1, OUTLINE = (67, 20), (67, 5), (67, 44), (68, 20), (235, 4)
BAR = (425, 1105, 1275, 1275)


def _rect(cell, layer, box):
    cell.add(gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                             layer=layer[0], datatype=layer[1]))


def bar_cell(out, bar=BAR, li=(), met1=(), mcons=(), width=2760, height=2720, rails=True,
             rail_half=240, vgnd=True, name="acc"):
    """Write the cell to ``out`` (GDS) and return the path."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell(name)
    _rect(c, OUTLINE, (0, 0, width, height))
    if vgnd:
        _rect(c, LI1, (0, -85, width, 85))
        c.add(gdstk.Label("VGND", (0.23, 0), layer=LI1_LBL[0], texttype=LI1_LBL[1]))
    if rails:
        for yc in range(0, height + 1, 2720):
            _rect(c, MET1, (0, yc - rail_half, width, yc + rail_half))
    _rect(c, LI1, bar)
    for b in li:
        _rect(c, LI1, b)
    c.add(gdstk.Label("A", ((bar[0] + bar[2]) / 2000, (bar[1] + bar[3]) / 2000),
                      layer=LI1_LBL[0], texttype=LI1_LBL[1]))
    for b in met1:
        _rect(c, MET1, b)
    for b in mcons:
        _rect(c, MCON, b)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def damage(good, out, met1_box, name="acc"):
    """A copy of ``good`` with one met1 box (nm) added, e.g. a wire beside a pin's landings."""
    lib = gdstk.read_gds(str(good), unit=1e-6)
    _rect({c.name: c for c in lib.cells}[name], MET1, met1_box)
    lib.write_gds(str(out))
    return Path(out)
