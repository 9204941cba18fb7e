"""The cells SPEC S4 and S5 ask for, by riglet's cell names: each phrase of
the specification with the cells that answer it. A cell here that is not in
riglet.cells.CELLS with its views under lib/ must be a row of GAPS.md
(tests/test_gaps.py holds both).
"""

# (section, the specification's words, [riglet cell names])
SPEC_CELLS = [
    ("S4", "DICE latch, active-high enable", ["riglet_dicelat_1"]),
    ("S4", "DICE D flip-flop with reset", ["riglet_dicedfrtp_1"]),
    ("S4", "3-input majority voter", ["riglet_maj3_1"]),
    ("S4", "Double-height tap/decap cell", ["riglet_tapdh", "riglet_decapdh"]),
    ("S5", "Voters at drives 1, 2, 4", ["riglet_maj3_1", "riglet_maj3_2", "riglet_maj3_4"]),
    ("S5", "DICE latch at drives 1, 2", ["riglet_dicelat_1", "riglet_dicelat_2"]),
    ("S5", "DICE flip-flop with set, and with set and reset",
     ["riglet_dicedfstp_1", "riglet_dicedfbbp_1"]),
    ("S5", "scan DICE flip-flop", ["riglet_dicesdfrtp_1"]),
    ("S5", "TMR flip-flop (three flops and a voter)", ["riglet_tmrdfrtp_1"]),
    ("S5", "hardened clock buffer", ["riglet_hclkbuf_1"]),
]


def names():
    """Every planned cell name, once, in order."""
    out = []
    for _s, _w, cs in SPEC_CELLS:
        out += [c for c in cs if c not in out]
    return out
