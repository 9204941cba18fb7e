"""riglet_maj3_1: 3-input majority voter, X = maj(A, B, C), single height.

A mirror majority gate (YN = !maj(A, B, C): A-B in series, and C in series
with A || B, pull-down and pull-up alike) drives an output inverter with two
fingers. A voter holds no redundant storage, so it is a single-height cell on
the kit's own site ``unithd`` (VGND at the bottom, VPWR at the top; S3),
built from the same PCells, rules and router as the double-height cells; it
sits in an hd row among hd cells.

Stick (one row: bottom n, bottom p): one diffusion island per polarity,
gates YN YN A B B A C, each device turned by the stick builder so that
neighbours share a diffusion net:
    VGND -YN- X -YN- VGND -A- N2 -B- VGND -B- N1 -A- YN -C- N2  (and p alike).
The order was chosen among the stick orders that share diffusion by routing
them (riglet.cells.stick.place_and_route, single height) and measuring each
input's pin access (riglet.signoff.access, off-track positions too): in kit
mode it is the one 8-site order that leaves every input an mcon position with
a legal met1 landing (the block's detailed router needs one; the order before
it left A none, and the block did not route). On the single-height grid the
builder joins the two B gates and the two inverter fingers by poly in the row
gap. In relaxed mode it routes with three sites more (EXTRA_SITES).
"""
from riglet.cells.desc import Arc, Desc, Pin
from riglet.cells.stick import table_devices
from riglet.netlist.table import CELLS

NAME = "riglet_maj3_1"
PORTS = CELLS[NAME]["ports"]

DESC = Desc(
    name=NAME, kind="combinational", site="unithd",
    pins=(Pin("A", "input"), Pin("B", "input"), Pin("C", "input"), Pin("X", "output")),
    model="  assign X = (A & B) | (A & C) | (B & C);\n",
    arcs=tuple(Arc(i, "X", "positive_unate", "combinational") for i in "ABC"),
    kit_ref="sky130_fd_sc_hd__maj3_1",
    summary="3-input majority voter",
    behaviour="X = maj(A, B, C): 1 when at least two of A, B, C are 1.",
)
IO = DESC.io


def devices():
    """The device table of the netlist (riglet.netlist.table): riglet.cells.stick.table_devices."""
    return table_devices(NAME)


# Gate columns, left to right: (n, p, -, -) -- a single-height cell has one row.
STICK = [
    ('MNX', 'MPX', None, None),
    ('MNX', 'MPX', None, None),
    ('MNA2', 'MPA2', None, None),
    ('MNB2', 'MPB2', None, None),
    ('MNB1', 'MPB1', None, None),
    ('MNA1', 'MPA1', None, None),
    ('MNC', 'MPC', None, None),
]
# Sites added to the narrowest width per rule mode: relaxed mode's wider spaces
# leave the stick 2 spacing errors at 9 sites; it routed at 10 until the router
# kept room for a block router's via on each input pin (issue 18: 2 spacing
# errors left at 10 and at 11 sites after 3 rounds of 400 passes); it routes at 12.
EXTRA_SITES = {"relaxed": 3}
