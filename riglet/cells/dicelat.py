"""riglet_dicelat_1: DICE latch, active-high enable (D, GATE -> Q).

Four storage nodes X1..X4 in a DICE ring: node Xi is pulled up by a pfet
gated by X(i-1) and down by an nfet gated by X(i+1). X1 and X3 hold D, X2
and X4 hold its complement. Four transmission gates write all four nodes
while GATE is high (a four-node write: a two-node write loses to the keepers
at slow corners). Q = not X2.

Stick: the bottom row holds the diffusions of X1 and X2, the top row those of
X3 and X4, so each redundant pair (X1, X3) and (X2, X4) is split between the
rows. Each cross-coupling gate is one poly line from a keeper in one row to
a keeper in the other (columns 1, 2, 6, 7).
"""
from riglet.cells.stick import Device

from riglet.netlist.table import CELLS

NAME = "riglet_dicelat_1"
PORTS = CELLS[NAME]["ports"]
IO = {"D": ("input", "signal"), "GATE": ("input", "clock"), "Q": ("output", "signal")}
STORAGE_PAIRS = [("X1", "X3"), ("X2", "X4")]


def devices():
    """The device table of the netlist (riglet.netlist.table), in nm."""
    return {d["name"]: Device(d["name"], d["kind"], d["d"], d["g"], d["s"],
                              round(d["w"] * 1000), round(d["l"] * 1000))
            for d in CELLS[NAME]["devices"]}


# Gate columns, left to right: (bottom n, bottom p, top p, top n).
STICK = [
    (None, "MPT1", None, "MNT3"),       # GN | GATE
    (None, "MP_X1", None, "MN_X3"),     # X4 across the rows
    (None, "MP_X2", None, "MN_X4"),     # X1 across the rows
    (None, "MPT2", None, "MNT4"),       # GN | GATE
    (None, None, "MP1", "MN1"),         # D inverter
    ("MNT2", None, "MPT4", None),       # GATE | GN
    ("MN_X2", None, "MP_X4", None),     # X3 across the rows
    ("MN_X1", "MPQ", "MP_X3", "MNQ"),   # X2 across the rows, with the output inverter
    ("MNT1", None, "MPT3", None),       # GATE | GN
    (None, None, None, None),           # diffusion break
    ("MN0", "MP0", None, None),         # GATE inverter
]
