"""riglet_dicelat_1: DICE latch, active-high enable (D, GATE -> Q).

Four storage nodes X1..X4 in a DICE ring: node Xi is pulled up by a pfet
gated by X(i-1) and down by an nfet gated by X(i+1). X1 and X3 hold D, X2
and X4 hold its complement. Four transmission gates write all four nodes
while GATE is high (a four-node write: a two-node write loses to the keepers
at slow corners). Q = not X2, two fingers.

Stick: the bottom row holds the diffusions of X1 and X2, the top row those of
X3 and X4, so each redundant pair (X1, X3) and (X2, X4) is split between the
rows. Each cross-coupling gate is one poly line from a keeper in one row to
a keeper in the other (columns 1, 2, 6, 7). The writes come from two
inverters of D (DN, and DB through DI), so the D pin sees four gates.
"""
from riglet.cells.stick import Device

from riglet.netlist.table import CELLS

NAME = "riglet_dicelat_1"
PORTS = CELLS[NAME]["ports"]
IO = {"D": ("input", "signal"), "GATE": ("input", "clock"), "Q": ("output", "signal")}
STORAGE_PAIRS = [("X1", "X3"), ("X2", "X4")]


def devices():
    """The device table of the netlist (riglet.netlist.table), in nm; a device
    of nf fingers appears nf times in the stick, each finger w/nf wide."""
    return {d["name"]: Device(d["name"], d["kind"], d["d"], d["g"], d["s"],
                              round(d["w"] * 1000 / d["nf"]), round(d["l"] * 1000), d["nf"])
            for d in CELLS[NAME]["devices"]}


# Gate columns, left to right: (bottom n, bottom p, top p, top n).
STICK = [
    (None, "MPT1", None, "MNT3"),       # GN | GATE
    (None, "MP_X1", None, "MN_X3"),     # X4 across the rows
    (None, "MP_X2", None, "MN_X4"),     # X1 across the rows
    (None, "MPT2", None, "MNT4"),       # GN | GATE
    (None, None, "MP1", "MN1"),         # D inverter (DN, writes X2 and X4)
    ("MNT2", None, "MPT4", None),       # GATE | GN
    ("MN_X2", None, "MP_X4", None),     # X3 across the rows
    ("MN_X1", None, "MP_X3", None),     # X2 across the rows
    ("MNT1", None, "MPT3", None),       # GATE | GN
    ("MN2", "MP2", None, None),         # DB = not DI (writes X1 and X3)
    ("MN3", "MP3", "MPQ", "MNQ"),       # DI = not D | output inverter, finger 1
    (None, None, "MPQ", "MNQ"),         # output inverter, finger 2
    (None, None, "MP0", "MN0"),         # GATE inverter
]
