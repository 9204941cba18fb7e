"""A flip-flop-sized routing case (issue 18): a DICE D flip-flop with
asynchronous reset, 58 devices, and a 43-column double-height stick for
riglet's router.

This is a test input of the router, not a cell of the library: its function
has not been simulated. Ports as the kit's sky130_fd_sc_hd__dfrtp_1 (CLK, D,
RESET_B, Q).

Netlist (W/L of every device 0.65 / 0.15 um, as the DICE latch's):
* clock: CKN = !CLK, CKP = !CKN; reset: RST = !RESET_B;
* data: DN = !D, DI = !D, DB = !DI (the DICE latch's writes);
* master DICE M1..M4 (Mi up by a pfet gated by M(i-1), down by an nfet gated
  by M(i+1)), written through four transmission gates while CLK is low (n gate
  CKN, p gate CKP): M1, M3 from DB, M2, M4 from DN;
* slave data: SB = !M2, SN = !M1;
* slave DICE S1..S4, written while CLK is high (n gate CKP, p gate CKN): S1, S3
  from SB, S2, S4 from SN; Q = !S2 (two fingers);
* reset: while RESET_B is low, nfets gated by RST pull M1, M3, S1, S3 to VGND
  and pfets gated by RESET_B pull M2, M4, S2, S4 to VPWR.

Stick (positions per gate column: bottom n, bottom p, top p, top n): an empty
column at the left edge, the D and clock inverters (columns 1-2), the DB and
RST inverters (5-6), the master core (9-20, the latch's core with the reset
pulls in its empty columns), the slave data inverters (23-24), the slave core
(27-38) and the output inverter (41-42); two empty columns between groups whose
diffusions share a position (difftap.3 on the non-uniform grid). 43 columns:
the first empty one is room for the input pins' kept room for a block router's
via (riglet.route.modify.RESERVE): without it (42 columns) annealing left 5
spacing errors after 3 rounds of 400 passes and tabu search took 3 rounds;
with it the case routes in 2 and 1 (measured on this machine).
"""
from riglet.cells.stick import Device

W, L = 650, 150
IO = {"CLK": ("input", "clock"), "D": ("input", "signal"), "RESET_B": ("input", "signal"),
      "Q": ("output", "signal")}


def _d(name, kind, d, g, s, nf=1):
    return Device(name, kind, d, g, s, W, L, nf)


def devices():
    """{name: Device}: 58 devices (the output inverter's two fingers count once each)."""
    out = [
        _d("MNC0", "n", "CKN", "CLK", "VGND"), _d("MPC0", "p", "CKN", "CLK", "VPWR"),
        _d("MNC1", "n", "CKP", "CKN", "VGND"), _d("MPC1", "p", "CKP", "CKN", "VPWR"),
        _d("MNR", "n", "RST", "RESET_B", "VGND"), _d("MPR", "p", "RST", "RESET_B", "VPWR"),
        _d("MN1", "n", "DN", "D", "VGND"), _d("MP1", "p", "DN", "D", "VPWR"),
        _d("MN3", "n", "DI", "D", "VGND"), _d("MP3", "p", "DI", "D", "VPWR"),
        _d("MN2", "n", "DB", "DI", "VGND"), _d("MP2", "p", "DB", "DI", "VPWR"),
        _d("MNSB", "n", "SB", "M2", "VGND"), _d("MPSB", "p", "SB", "M2", "VPWR"),
        _d("MNSN", "n", "SN", "M1", "VGND"), _d("MPSN", "p", "SN", "M1", "VPWR"),
        _d("MNQ", "n", "Q", "S2", "VGND", nf=2), _d("MPQ", "p", "Q", "S2", "VPWR", nf=2),
    ]
    for core, ckn, ckp, src in (("M", "CKN", "CKP", {1: "DB", 2: "DN", 3: "DB", 4: "DN"}),
                                ("S", "CKP", "CKN", {1: "SB", 2: "SN", 3: "SB", 4: "SN"})):
        for i in range(1, 5):
            prev, nxt = f"{core}{(i - 2) % 4 + 1}", f"{core}{i % 4 + 1}"
            out.append(_d(f"MP_{core}{i}", "p", f"{core}{i}", prev, "VPWR"))
            out.append(_d(f"MN_{core}{i}", "n", f"{core}{i}", nxt, "VGND"))
            out.append(_d(f"MNT{core}{i}", "n", f"{core}{i}", ckn, src[i]))
            out.append(_d(f"MPT{core}{i}", "p", f"{core}{i}", ckp, src[i]))
        out.append(_d(f"MNR{core}1", "n", f"{core}1", "RST", "VGND"))
        out.append(_d(f"MNR{core}3", "n", f"{core}3", "RST", "VGND"))
        out.append(_d(f"MPR{core}2", "p", f"{core}2", "RESET_B", "VPWR"))
        out.append(_d(f"MPR{core}4", "p", f"{core}4", "RESET_B", "VPWR"))
    return {d.name: d for d in out}


E = (None, None, None, None)


def core(c):
    """The DICE latch's core for storage nodes c1..c4, the reset pulls in its empty
    columns (12 columns)."""
    return [
        (f"MNT{c}2", None, f"MPT{c}4", None),
        (f"MN_{c}2", None, f"MP_{c}4", None),
        (f"MN_{c}1", None, f"MP_{c}3", None),
        (f"MNT{c}1", None, None, f"MNT{c}3"),
        E,
        (None, f"MPR{c}2", f"MPR{c}4", None),
        (f"MNR{c}1", None, None, f"MNR{c}3"),
        E,
        (None, f"MPT{c}1", f"MPT{c}3", None),
        (None, f"MP_{c}1", None, f"MN_{c}3"),
        (None, f"MP_{c}2", None, f"MN_{c}4"),
        (None, f"MPT{c}2", None, f"MNT{c}4"),
    ]


STICK = ([E, ("MNC0", "MPC0", "MP1", "MN1"), ("MNC1", "MPC1", "MP3", "MN3"), E, E,
          ("MN2", "MP2", None, None), ("MNR", "MPR", None, None), E, E]
         + core("M") + [E, E, ("MNSB", "MPSB", None, None), ("MNSN", "MPSN", None, None), E, E]
         + core("S") + [E, E, ("MNQ", "MPQ", None, None), ("MNQ", "MPQ", None, None)])

PORTS = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def cdl(name):
    """The case's CDL for netgen LVS (tests/cases/case_cdl.py)."""
    import case_cdl
    return case_cdl.cdl(name, devices(), PORTS, "tests/cases/dicedfrtp_case.py")
