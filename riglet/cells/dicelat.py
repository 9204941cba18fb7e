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

NAME = "riglet_dicelat_1"
PORTS = ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
IO = {"D": ("input", "signal"), "GATE": ("input", "clock"), "Q": ("output", "signal")}
STORAGE_PAIRS = [("X1", "X3"), ("X2", "X4")]

W_N = 650
W_P = 650
L = 150

# name: (kind, d, g, s)
_DEVS = {
    "MN0": ("n", "GN", "GATE", "VGND"), "MP0": ("p", "GN", "GATE", "VPWR"),
    "MN1": ("n", "DN", "D", "VGND"), "MP1": ("p", "DN", "D", "VPWR"),
    "MNQ": ("n", "Q", "X2", "VGND"), "MPQ": ("p", "Q", "X2", "VPWR"),
    "MN_X1": ("n", "X1", "X2", "VGND"), "MP_X1": ("p", "X1", "X4", "VPWR"),
    "MN_X2": ("n", "X2", "X3", "VGND"), "MP_X2": ("p", "X2", "X1", "VPWR"),
    "MN_X3": ("n", "X3", "X4", "VGND"), "MP_X3": ("p", "X3", "X2", "VPWR"),
    "MN_X4": ("n", "X4", "X1", "VGND"), "MP_X4": ("p", "X4", "X3", "VPWR"),
    "MNT1": ("n", "X1", "GATE", "D"), "MPT1": ("p", "X1", "GN", "D"),
    "MNT2": ("n", "X3", "GATE", "D"), "MPT2": ("p", "X3", "GN", "D"),
    "MNT3": ("n", "X2", "GATE", "DN"), "MPT3": ("p", "X2", "GN", "DN"),
    "MNT4": ("n", "X4", "GATE", "DN"), "MPT4": ("p", "X4", "GN", "DN"),
}


def devices():
    return {k: Device(k, kd, d, g, s, W_N if kd == "n" else W_P, L)
            for k, (kd, d, g, s) in _DEVS.items()}


# Gate columns, left to right: (bottom n, bottom p, top p, top n).
STICK = [
    (None, "MPT1", None, "MNT2"),       # GN | GATE
    (None, "MP_X1", None, "MN_X3"),     # X4 across the rows
    (None, "MP_X2", None, "MN_X4"),     # X1 across the rows
    (None, "MPT3", None, "MNT4"),       # GN | GATE
    (None, None, "MP1", "MN1"),         # D inverter
    ("MNT3", None, "MPT4", None),       # GATE | GN
    ("MN_X2", None, "MP_X4", None),     # X3 across the rows
    ("MN_X1", "MPQ", "MP_X3", "MNQ"),   # X2 across the rows, with the output inverter
    ("MNT1", None, "MPT2", None),       # GATE | GN
    (None, None, None, None),           # diffusion break
    ("MN0", "MP0", None, None),         # GATE inverter
]
