"""riglet_dicelat_1: DICE latch, active-high enable (D, GATE -> Q).

Four storage nodes X1..X4 in a DICE ring: node Xi is pulled up by a pfet
gated by X(i-1) and down by an nfet gated by X(i+1). X1 and X3 hold D, X2
and X4 hold its complement. Four transmission gates write all four nodes
while GATE is high (a four-node write: a two-node write loses to the keepers
at slow corners). Q = not X2, two fingers.

Stick (routed by the seed paper's router on the non-uniform grid): the bottom
row holds the diffusions of X1 and X2, the top row those of X3 and X4, so each
redundant pair (X1, X3) and (X2, X4) is split between the rows. Each
cross-coupling gate is one poly line from a keeper in one row to a keeper in
the other, through an empty position whose neighbours leave it empty too
(poly.4): the X3 and X2 gates (columns 6, 7) from a bottom n keeper to a top p
keeper, the X4 and X1 gates (columns 13, 14) from a bottom p keeper to a top n
keeper. Columns 5-8 hold the bottom n diffusion (write gates and keepers of
X2 and X1) and most of the top p one; columns 12-15 the bottom p and top n
diffusions; the empty columns (3, 4 and 9) are routing room. Left: the output
inverter (Q, two fingers, top row), the GATE inverter (bottom) and the D
column (both D inverters on D's one gate line across all four positions);
column 10 holds the top p write gate of X3, column 11 the DI inverter (DB). In
kit mode the stick has 16 columns (17 sites); in relaxed mode two more empty
columns after column 8 (18 columns, 21 sites: STICKS), where the 16- and
17-column sticks leave spacing errors. The writes come from two inverters of
D (DN, and DB through DI), so the D pin sees four gates.
"""
from riglet.cells.desc import Arc, Desc, Pin
from riglet.cells.stick import table_devices
from riglet.netlist.table import CELLS

NAME = "riglet_dicelat_1"
PORTS = CELLS[NAME]["ports"]

DESC = Desc(
    name=NAME, kind="latch", site="riglet_unitdh",
    pins=(Pin("D", "input"), Pin("GATE", "input", "clock"), Pin("Q", "output")),
    model="""\
  reg IQ;
  initial IQ = 1'bx;
  always @(D or GATE) begin
    if (GATE === 1'b1) IQ = D;
    else if (GATE !== 1'b0 && IQ !== D) IQ = 1'bx;
  end
  buf (Q, IQ);
""",
    arcs=(Arc("D", "Q", "positive_unate", "combinational"),
          Arc("GATE", "Q", "non_unate", "rising_edge"),
          Arc("GATE", "D", "", "setup_falling"),
          Arc("GATE", "D", "", "hold_falling")),
    clock="GATE",
    state={"enable": "GATE", "data_in": "D", "out": "Q"},
    kit_ref="sky130_fd_sc_hd__dlxtp_1",
    summary="DICE latch, active-high enable",
    behaviour="Q follows D while GATE is 1; holds while GATE is 0.",
    # (D, GATE), one per step: transparent with both data values, hold with
    # both stored values while D toggles, re-open, follow D while open.
    vectors=((0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (0, 0),
             (0, 1), (0, 0), (1, 0), (0, 0), (1, 0),
             (1, 1), (0, 1), (1, 1), (0, 1), (0, 0), (1, 0),
             (1, 1), (1, 0), (0, 0), (1, 0)),
)
IO = DESC.io
STORAGE_PAIRS = [("X1", "X3"), ("X2", "X4")]


def devices():
    """The device table of the netlist (riglet.netlist.table): riglet.cells.stick.table_devices."""
    return table_devices(NAME)


# Gate columns, left to right: (bottom n, bottom p, top p, top n). Kit mode:
# 16 columns (17 sites); the two empty columns after the X2/X1 keeper block
# are the least routing room the router needs there (one more column removed
# leaves relaxed mode with 3-24 spacing errors; kit mode routes with either
# search at 16).
STICK = [
    (None, None, 'MPQ', 'MNQ'),
    ('MN0', 'MP0', 'MPQ', 'MNQ'),
    ('MN1', 'MP3', 'MP1', 'MN3'),
    (None, None, None, None),
    (None, None, None, None),
    ('MNT2', None, 'MPT4', None),
    ('MN_X2', None, 'MP_X4', None),
    ('MN_X1', None, 'MP_X3', None),
    ('MNT1', None, None, 'MNT3'),
    (None, None, None, None),
    (None, None, 'MPT3', None),
    ('MN2', 'MP2', None, None),
    (None, 'MPT1', None, None),
    (None, 'MP_X1', None, 'MN_X3'),
    (None, 'MP_X2', None, 'MN_X4'),
    (None, 'MPT2', None, 'MNT4'),
]
# Relaxed mode (wider spaces) keeps two more empty columns there (18 columns,
# 21 sites): it routes with either search; the 16- and 17-column sticks leave
# spacing errors (riglet.cells.stick_of picks the stick of a rule mode).
STICKS = {"relaxed": STICK[:9] + [(None, None, None, None)] * 2 + STICK[9:]}
