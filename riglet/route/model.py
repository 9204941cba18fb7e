"""The data that the routing stages pass along (one model for every stage).

Grid points are (i, j): x line i (riglet.route.grid.Grid.x), y line j. A
point's physical place is (x.pos[i], y.pos[j]); a wire of layer L along an x
line runs on that line's L track (its ``wire`` centre across, the y lines'
positions along), and likewise along a y line.

* ``Run``: a straight wire of one net from point index ``lo`` to ``hi``
  (inclusive) along one line: axis 'v' runs along x line ``line`` (j from lo
  to hi), 'h' along y line ``line`` (i from lo to hi). lo == hi is a single
  point (a via's or a pin's stub).
* ``Via``: a cut of one net at a point, named by the cut (licon1: poly-li1,
  mcon: li1-met1). A stacked via (poly to met1) is two Vias at one point.
* ``Terminal``: a pin mapped onto the grid: the grid point(s) it offers on its
  layer (several for equivalent pins and area pins), and the net component
  it belongs to. An area port with ``access`` keeps room for a block router's
  via where the route meets it (riglet.route.modify: the reservation).
* ``Routed``: per net, its wires with layers and its vias: what emission turns
  into shapes.
"""
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Run:
    net: str
    axis: str      # 'v': along x line `line`, lo..hi are y indices; 'h': along y line `line`
    line: int
    lo: int
    hi: int

    def __post_init__(self):
        if self.axis not in ("v", "h"):
            raise ValueError(f"run axis {self.axis!r}: 'v' or 'h'")
        if self.lo > self.hi:
            raise ValueError(f"run {self.net}: lo {self.lo} > hi {self.hi}")

    def points(self):
        if self.axis == "v":
            return [(self.line, j) for j in range(self.lo, self.hi + 1)]
        return [(i, self.line) for i in range(self.lo, self.hi + 1)]

    @property
    def ends(self):
        pts = self.points()
        return pts[0], pts[-1]


@dataclass(frozen=True)
class Wire:
    run: Run
    layer: str


@dataclass(frozen=True)
class Via:
    net: str
    at: tuple      # (i, j)
    cut: str       # licon1 | mcon


@dataclass(frozen=True)
class Terminal:
    name: str
    net: str
    layer: str
    points: tuple          # ((i, j), ...): any one reaches the pin (equivalent)
    component: tuple       # (net, group)
    virtual: bool = False  # optional: ends a search, never starts one, blocks nothing
    port: bool = False     # an area port: no shape of its own, the route draws it there
    access: bool = False   # (an area port) the pin a block router reaches: room is kept for
                           # an mcon and its met1 landing where the route meets it


@dataclass
class Routed:
    wires: list = field(default_factory=list)     # [Wire]
    vias: list = field(default_factory=list)      # [Via]

    def nets(self):
        return sorted({w.run.net for w in self.wires} | {v.net for v in self.vias})

    def of(self, net):
        return ([w for w in self.wires if w.run.net == net], [v for v in self.vias if v.net == net])
