"""Small layouts drawn for the sign-off tests (the project's own, not kit cells).

Each function writes a GDS with gdstk and returns its path. Damaged variants
are made by the `damage` argument, so the good and bad copies differ only
by the planted fault.
"""
from pathlib import Path

import gdstk

# GDS layers used here (see riglet/tech/layers.yaml)
NWELL, NWELL_LBL, NWELL_PIN = (64, 20), (64, 5), (64, 16)
PWELL_LBL, SUB_PIN = (64, 59), (122, 16)
DIFF, POLY, LICON, NPC = (65, 20), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, HVTP = (93, 44), (94, 20), (78, 44)
LI1, LI1_LBL, LI1_PIN = (67, 20), (67, 5), (67, 16)
MCON, MET1, MET1_LBL, MET1_PIN = (67, 44), (68, 20), (68, 5), (68, 16)
AREAID_SC, PRBOUNDARY = (81, 4), (235, 4)

INV_W, INV_H = 1.38, 2.72
INV_CDL = Path(__file__).with_name("signoff_inv.cdl")


def _lib():
    return gdstk.Library(unit=1e-6, precision=1e-9)


def _rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def _label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def _write(lib, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def met1_pair(out, gap=0.20, name="m1pair"):
    """Two met1 bars `gap` apart (met1 spacing rule is 0.14 um): gap=0.10 is a violation."""
    lib = _lib()
    c = lib.new_cell(name)
    _rect(c, MET1, 0.0, 0.0, 2.0, 0.5)
    _rect(c, MET1, 0.0, 0.5 + gap, 2.0, 1.0 + gap)
    return _write(lib, out)


def inverter(out, name="rinv", damage=None):
    """A hand-drawn inverter (nfet w=0.42, pfet_hvt w=1.0, l=0.15), 1.38 x 2.72 um.

    Pins A, Y (li1), VGND, VPWR (met1 rails), VPB (nwell), VNB (substrate label).
    damage: None; 'no_drain_contact' removes the only licon of the nfet drain
    (Y loses the nfet); 'swap_pins' swaps the A and Y labels.
    """
    lib = _lib()
    c = lib.new_cell(name)
    W, H = INV_W, INV_H
    gx0, gx1 = 0.60, 0.75                      # gate poly
    # devices
    _rect(c, DIFF, 0.18, 0.35, 1.17, 0.77)     # nfet, w = 0.42
    _rect(c, DIFF, 0.18, 1.485, 1.17, 2.485)     # pfet, w = 1.00
    _rect(c, POLY, gx0, 0.17, gx1, 2.615)
    _rect(c, POLY, 0.20, 0.92, gx1, 1.25)      # gate contact pad
    _rect(c, NSDM, 0.0, 0.0, W, 0.9)
    _rect(c, PSDM, 0.0, 1.36, W, H)
    _rect(c, HVTP, 0.0, 1.305, W, H)
    _rect(c, NWELL, -0.19, 1.305, W + 0.19, H + 0.19)
    # contacts (licon 0.17 square)
    src_n = (0.27, 0.48)
    drn_n = (0.93, 0.48)
    src_p = (0.27, 2.00)
    drn_p = (0.93, 2.00)
    for x, y in (src_n, drn_n, src_p, drn_p):
        if damage == "no_drain_contact" and (x, y) == drn_n:
            continue
        _rect(c, LICON, x, y, x + 0.17, y + 0.17)
    _rect(c, LICON, 0.28, 1.00, 0.45, 1.17)    # on the gate pad
    _rect(c, NPC, 0.18, 0.90, 0.55, 1.27)
    # li1
    _rect(c, LI1, 0.0, -0.085, W, 0.085)       # VGND rail
    _rect(c, LI1, 0.0, H - 0.085, W, H + 0.085)  # VPWR rail
    _rect(c, LI1, 0.22, 0.0, 0.49, 0.73)       # nfet source to rail
    _rect(c, LI1, 0.22, 1.85, 0.49, H)         # pfet source to rail
    _rect(c, LI1, 0.20, 0.92, 0.53, 1.25)      # A
    _rect(c, LI1, 0.89, 0.40, 1.14, 2.40)      # Y
    # met1 rails over the li1 rails, joined by mcons
    _rect(c, MET1, 0.0, -0.24, W, 0.24)
    _rect(c, MET1, 0.0, H - 0.24, W, H + 0.24)
    for x in (0.145, 0.605, 1.065):
        _rect(c, MCON, x, -0.085, x + 0.17, 0.085)
        _rect(c, MCON, x, H - 0.085, x + 0.17, H + 0.085)
    # pins: label + pin shape under it
    a, y = ("Y", "A") if damage == "swap_pins" else ("A", "Y")
    _rect(c, LI1_PIN, 0.20, 0.92, 0.53, 1.25)
    _label(c, a, LI1_LBL, 0.365, 1.085)
    _rect(c, LI1_PIN, 0.89, 1.20, 1.14, 1.70)
    _label(c, y, LI1_LBL, 1.015, 1.45)
    _rect(c, MET1_PIN, 0.0, -0.24, W, 0.24)
    _label(c, "VGND", MET1_LBL, 0.69, 0.0)
    _rect(c, MET1_PIN, 0.0, H - 0.24, W, H + 0.24)
    _label(c, "VPWR", MET1_LBL, 0.69, H)
    _rect(c, NWELL_PIN, 0.0, 2.2, W, H)
    _label(c, "VPB", NWELL_LBL, 0.69, 2.5)
    _rect(c, SUB_PIN, 0.2, -0.085, 0.4, 0.085)
    _label(c, "VNB", PWELL_LBL, 0.3, 0.0)
    # outline
    _rect(c, AREAID_SC, 0.0, 0.0, W, H)
    _rect(c, PRBOUNDARY, 0.0, 0.0, W, H)
    return _write(lib, out)


TAP_W = 0.92


def tap(out, name="rtap"):
    """A two-site tap cell drawn for the tests: p+ tap to VGND, n+ tap (in nwell) to VPWR."""
    lib = _lib()
    c = lib.new_cell(name)
    W, H = TAP_W, INV_H
    TAP = (65, 44)
    # substrate tap (bottom) and well tap (top), each with one licon to li1
    _rect(c, TAP, 0.20, 0.25, 0.72, 0.65)
    _rect(c, PSDM, 0.0, 0.0, W, 0.775)
    _rect(c, LICON, 0.375, 0.365, 0.545, 0.535)
    _rect(c, LI1, 0.33, 0.0, 0.59, 0.73)
    _rect(c, TAP, 0.20, 2.07, 0.72, 2.47)
    _rect(c, NSDM, 0.0, 1.945, W, H)
    _rect(c, LICON, 0.375, 2.185, 0.545, 2.355)
    _rect(c, LI1, 0.33, 1.99, 0.59, H)
    _rect(c, NWELL, -0.19, 1.305, W + 0.19, H + 0.19)
    # rails
    _rect(c, LI1, 0.0, -0.085, W, 0.085)
    _rect(c, LI1, 0.0, H - 0.085, W, H + 0.085)
    _rect(c, MET1, 0.0, -0.24, W, 0.24)
    _rect(c, MET1, 0.0, H - 0.24, W, H + 0.24)
    for x in (0.145, 0.605):
        _rect(c, MCON, x, -0.085, x + 0.17, 0.085)
        _rect(c, MCON, x, H - 0.085, x + 0.17, H + 0.085)
    _rect(c, MET1_PIN, 0.0, -0.24, W, 0.24)
    _label(c, "VGND", MET1_LBL, W / 2, 0.0)
    _rect(c, MET1_PIN, 0.0, H - 0.24, W, H + 0.24)
    _label(c, "VPWR", MET1_LBL, W / 2, H)
    _rect(c, AREAID_SC, 0.0, 0.0, W, H)
    _rect(c, PRBOUNDARY, 0.0, 0.0, W, H)
    return _write(lib, out)


def double_inverter(out, name="rinv2"):
    """A double-height test cell: the inverter (R0) under its mirror (MX), 5.44 um tall.

    VGND rails at y=0 and 5.44, VPWR at 2.72, outline 235/4 drawn at the top level.
    """
    lib = gdstk.read_gds(str(inverter(Path(out).with_suffix(".inv.gds"))))
    inv = lib.cells[0]
    c = lib.new_cell(name)
    c.add(gdstk.Reference(inv, (0, 0)))
    c.add(gdstk.Reference(inv, (0, 2 * INV_H), x_reflection=True))
    _rect(c, AREAID_SC, 0.0, 0.0, INV_W, 2 * INV_H)
    _rect(c, PRBOUNDARY, 0.0, 0.0, INV_W, 2 * INV_H)
    return _write(lib, out)
