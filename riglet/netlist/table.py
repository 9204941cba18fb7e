"""Device tables of riglet's cells: the one place where W/L live.

Pure data (no imports), read by the plain-Python netlister, by the Hdl21
source in ``hdl21_src/`` (run in its own venv) and by the layout
generator.  Units: um.  ``kind`` is ``n`` (sky130_fd_pr__nfet_01v8, body
VNB) or ``p`` (sky130_fd_pr__pfet_01v8_hvt, body VPB).  Terminal order of
each device: d g s b.

Change a size here and every view (schematic, CDL, layout) follows.
"""

MODELS = {
    "n": "sky130_fd_pr__nfet_01v8",
    "p": "sky130_fd_pr__pfet_01v8_hvt",
}

# Default size of every device of the DICE latch (the lead may edit per row).
W0 = 0.65
L0 = 0.15


def _dev(name, kind, d, g, s, w=W0, l=L0, nf=1, m=1):
    return {"name": name, "kind": kind, "d": d, "g": g, "s": s,
            "b": "VNB" if kind == "n" else "VPB",
            "w": w, "l": l, "nf": nf, "m": m}


def _dicelat_devices():
    devs = [
        # GATE inverter: GN = !GATE
        _dev("MN0", "n", "GN", "GATE", "VGND"),
        _dev("MP0", "p", "GN", "GATE", "VPWR"),
        # D inverter: DN = !D
        _dev("MN1", "n", "DN", "D", "VGND"),
        _dev("MP1", "p", "DN", "D", "VPWR"),
        # D buffer for the writes of X1 and X3: DB = !DI, DI = !D. DI only
        # drives gates: taken from DN, which the storage nodes pull on while
        # the gates are open, the buffer locks the old value in. The D pin
        # sees four gates, not the storage nodes.
        _dev("MN3", "n", "DI", "D", "VGND"),
        _dev("MP3", "p", "DI", "D", "VPWR"),
        _dev("MN2", "n", "DB", "DI", "VGND"),
        _dev("MP2", "p", "DB", "DI", "VPWR"),
    ]
    # DICE storage: Xi pulled up by a pfet gated by X(i-1), pulled down by
    # an nfet gated by X(i+1) (indices mod 4).
    for i in range(1, 5):
        prev = f"X{(i - 2) % 4 + 1}"
        nxt = f"X{i % 4 + 1}"
        devs.append(_dev(f"MP_X{i}", "p", f"X{i}", prev, "VPWR"))
        devs.append(_dev(f"MN_X{i}", "n", f"X{i}", nxt, "VGND"))
    # Four transmission gates (four-node write): n gate GATE, p gate GN.
    # Drain on the storage node, source on the data line.
    for i, src in ((1, "DB"), (2, "DN"), (3, "DB"), (4, "DN")):
        devs.append(_dev(f"MNT{i}", "n", f"X{i}", "GATE", src))
        devs.append(_dev(f"MPT{i}", "p", f"X{i}", "GN", src))
    # Output inverter: Q = !X2, two fingers (w is the total width)
    devs.append(_dev("MNQ", "n", "Q", "X2", "VGND", w=2 * W0, nf=2))
    devs.append(_dev("MPQ", "p", "Q", "X2", "VPWR", w=2 * W0, nf=2))
    return devs


# Double-height decap (riglet_decapdh): one long gate per device; the sizes
# fit under both rule modes (riglet/cells/decapdh.py raises if they do not).
# n: held below hd's n-implant edge (0.60 um); p: across both rows through the
# n-well, centred on the VPWR rail (2.40 um); L: what 12 sites leave.
DECAP_L = 3.65


def _decapdh_devices():
    return [
        _dev("MN0", "n", "VGND", "VPWR", "VGND", w=0.60, l=DECAP_L),    # bottom row
        _dev("MN1", "n", "VGND", "VPWR", "VGND", w=0.60, l=DECAP_L),    # top row
        _dev("MP0", "p", "VPWR", "VGND", "VPWR", w=2.40, l=DECAP_L),    # both rows
    ]


# 3-input majority voter (riglet_maj3_1): a mirror majority gate driving an
# output inverter, single height. YN = !maj(A, B, C):
#   pull-down A-B in series, and C in series with (A || B);
#   pull-up the mirror of it (same topology, p devices).
# One width per polarity in a cell for now (riglet/cells/stick.py): the kit's
# maj3_1 sizes for the gate (n 0.42, p 0.64 um hd-like); the output inverter
# takes two fingers of each, so X is driven by n 0.84 / p 1.28 um in all.
MAJ3_WN = 0.42
MAJ3_WP = 0.64


def _maj3_devices():
    n, p = MAJ3_WN, MAJ3_WP
    return [
        _dev("MNA1", "n", "YN", "A", "N1", w=n),
        _dev("MNB1", "n", "N1", "B", "VGND", w=n),
        _dev("MNC", "n", "YN", "C", "N2", w=n),
        _dev("MNA2", "n", "N2", "A", "VGND", w=n),
        _dev("MNB2", "n", "N2", "B", "VGND", w=n),
        _dev("MPA1", "p", "YN", "A", "P1", w=p),
        _dev("MPB1", "p", "P1", "B", "VPWR", w=p),
        _dev("MPC", "p", "YN", "C", "P2", w=p),
        _dev("MPA2", "p", "P2", "A", "VPWR", w=p),
        _dev("MPB2", "p", "P2", "B", "VPWR", w=p),
        # output inverter X = !YN, two fingers (w is the total width)
        _dev("MNX", "n", "X", "YN", "VGND", w=2 * n, nf=2),
        _dev("MPX", "p", "X", "YN", "VPWR", w=2 * p, nf=2),
    ]


CELLS = {
    "riglet_maj3_1": {
        "ports": ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"],
        "inputs": ["A", "B", "C"],
        "outputs": ["X"],
        "devices": _maj3_devices(),
        "storage": [],
    },
    "riglet_dicelat_1": {
        "ports": ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"],
        "inputs": ["D", "GATE"],
        "outputs": ["Q"],
        "devices": _dicelat_devices(),
        # storage nodes, in DICE order; redundant pairs (X1,X3) and (X2,X4)
        "storage": ["X1", "X2", "X3", "X4"],
    },
    "riglet_decapdh": {
        "ports": ["VGND", "VNB", "VPB", "VPWR"],
        "inputs": [],
        "outputs": [],
        "devices": _decapdh_devices(),
        "storage": [],
    },
    "riglet_tapdh": {
        "ports": ["VGND", "VNB", "VPB", "VPWR"],
        "inputs": [],
        "outputs": [],
        "devices": [],
        "storage": [],
    },
}
