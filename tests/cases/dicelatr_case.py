"""A latch-sized routing case of issue 18: the DICE latch riglet_dicelat_1 with
an asynchronous reset, 32 devices on a 20-column double-height stick.

This is a test input of the router, not a cell of the library: its function
has not been simulated. Ports: D, GATE, RESET_B -> Q.

Netlist: the 26 devices of riglet_dicelat_1 (riglet.netlist.table, W/L as
there) and six for the reset: RST = !RESET_B (MNR, MPR); while RESET_B is
low, nfets gated by RST pull X1 and X3 to VGND (MNRX1, MNRX3) and pfets gated
by RESET_B pull X2 and X4 to VPWR (MPRX2, MPRX4), so Q = !X2 goes low.

Stick (positions per gate column: bottom n, bottom p, top p, top n): the
latch's 16 columns (riglet.cells.dicelat.STICK), two empty columns, then the
reset's three: the RST pulls (bottom n, top n), the RST inverter (its n
source shares VGND with the pull beside it, its p source VPWR with the next
column), the RESET_B pulls (bottom p, top p): 21 columns.
"""
from riglet.cells import dicelat
from riglet.cells.stick import Device

IO = {"D": ("input", "signal"), "GATE": ("input", "clock"), "RESET_B": ("input", "signal"),
      "Q": ("output", "signal")}


def devices():
    """{name: Device}: the latch's 26 and the reset's 6."""
    out = dict(dicelat.devices())
    w, l = out["MN_X1"].w, out["MN_X1"].l
    for name, kind, d, g, s in (("MNR", "n", "RST", "RESET_B", "VGND"),
                                ("MPR", "p", "RST", "RESET_B", "VPWR"),
                                ("MNRX1", "n", "X1", "RST", "VGND"),
                                ("MNRX3", "n", "X3", "RST", "VGND"),
                                ("MPRX2", "p", "X2", "RESET_B", "VPWR"),
                                ("MPRX4", "p", "X4", "RESET_B", "VPWR")):
        out[name] = Device(name, kind, d, g, s, w, l, 1)
    return out


E = (None, None, None, None)
S0 = dicelat.STICK
STICK = S0 + [E, E, ("MNRX1", None, None, "MNRX3"), ("MNR", "MPR", None, None),
               (None, "MPRX2", "MPRX4", None)]

PORTS = ["D", "GATE", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def cdl(name):
    """The case's CDL for netgen LVS (tests/cases/case_cdl.py)."""
    import case_cdl
    return case_cdl.cdl(name, devices(), PORTS, "tests/cases/dicelatr_case.py")
