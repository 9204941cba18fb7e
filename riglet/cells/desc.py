"""A cell's description: what every sign-off step reads instead of a cell name.

Each cell module holds one ``DESC = Desc(...)``. It names the cell's signal
pins (direction and use, in the order of the cell's CDL ``.subckt`` line),
its kind, its function as a Verilog model, its clock, its timing arcs and
the kit cell it is set beside (SPEC S4, S10). From it, by code:

* the Verilog model (``riglet.signoff.verilog``): module header from the
  pins, ``model`` as its body;
* the simulation's expected outputs: the model run in Icarus Verilog on the
  same vectors (for a combinational cell, every input vector and every
  single-input transition that changes an output);
* the Liberty ``function`` (``liberty_function``) of a combinational output,
  and a latch's ``latch`` group (``state``);
* the arcs OpenSTA must report and the ones the characteriser measures.

Kinds: ``combinational`` (outputs are functions of the inputs), ``latch``
(``state``: enable pin, data pin, output), ``flipflop``, ``physical`` (no
signal pins: tap, decap).

Sites: ``riglet_unitdh`` (riglet's double-height site, 0.46 x 5.44 um) or
``unithd`` (the kit's own single-height site, 0.46 x 2.72 um).
"""
import re
from dataclasses import dataclass, field

SUPPLY = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str          # input | output
    use: str = "signal"     # signal | clock


@dataclass(frozen=True)
class Arc:
    related: str            # related pin
    pin: str                # constrained or output pin
    sense: str              # positive_unate | negative_unate | non_unate ('' for checks)
    type: str               # combinational | rising_edge | setup_falling | hold_falling | ...

    @property
    def is_check(self):
        return self.type.startswith(("setup", "hold", "recovery", "removal"))


@dataclass(frozen=True)
class Desc:
    name: str
    kind: str                               # combinational | latch | flipflop | physical
    site: str                               # riglet_unitdh | unithd
    pins: tuple = ()                        # Pin, signal pins only
    model: str = ""                         # Verilog body (between the port list and specify)
    arcs: tuple = ()                        # Arc
    clock: str = None                       # clock/enable pin
    state: dict = field(default_factory=dict)   # latch: {"enable", "data_in", "out"}
    kit_ref: str = None                     # the kit cell it is compared with (S10)
    summary: str = ""                       # what the cell is, one line (model header, datasheet)
    behaviour: str = ""                     # what it does, one line (model header)
    vectors: tuple = ()                     # sequential cells: input vectors of the functional check

    @property
    def inputs(self):
        return [p.name for p in self.pins if p.direction == "input"]

    @property
    def outputs(self):
        return [p.name for p in self.pins if p.direction == "output"]

    @property
    def io(self):
        """{pin: (direction, use)} of the signal pins, as the LEF writer takes it."""
        return {p.name: (p.direction, p.use) for p in self.pins}

    def delay_arcs(self):
        return [a for a in self.arcs if not a.is_check]

    def check_arcs(self):
        return [a for a in self.arcs if a.is_check]

    def assigns(self):
        """{output: Verilog expression} of the model's ``assign`` statements."""
        return {m.group(1): m.group(2).strip()
                for m in re.finditer(r"assign\s+(\w+)\s*=\s*([^;]+);", self.model)}


def liberty_function(expr):
    """A Verilog expression of inputs (~ & | ^ and parentheses) as a Liberty
    ``function`` string (! & | ^). Anything else is refused."""
    if not re.fullmatch(r"[\w\s~&|^()]+", expr):
        raise ValueError(f"not a plain Boolean Verilog expression: {expr!r}")
    out = expr.replace("~", "!")
    return re.sub(r"\s+", " ", out).strip()


def describe(cell):
    """The description of ``cell`` (riglet.cells.CELLS)."""
    from riglet.cells import CELLS
    if cell not in CELLS:
        raise KeyError(f"riglet has no cell {cell!r} (cells: {', '.join(CELLS)})")
    return CELLS[cell].DESC
