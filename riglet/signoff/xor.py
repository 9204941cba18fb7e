"""Is a cell a copy of a kit cell? KLayout XOR against every sky130_fd_sc_hd cell.

Layers diff 65/20, poly 66/20, li1 67/20, met1 68/20 are flattened into
klayout.db Regions; each kit cell is aligned at its own origin (no shift).
A kit cell is "equal" when all four XORs are empty. The kit library is
loaded once per process.
"""
import time
from dataclasses import dataclass, field

import klayout.db as db

from riglet import kit
from riglet.signoff._tools import SignoffError, need_file

LAYERS = ((65, 20), (66, 20), (67, 20), (68, 20))
KIT_GDS = "gds/sky130_fd_sc_hd.gds"


@dataclass
class XorResult:
    equal: list                   # kit cells equal on all layers (must be empty)
    compared: int                 # kit cells compared
    closest: tuple = ("", float("inf"))   # (kit cell, total XOR area um2), smallest
    seconds: float = 0.0
    per_layer: dict = field(default_factory=dict)  # layer -> XOR area um2 against `closest`

    @property
    def ok(self):
        return not self.equal


_KIT = {}


def _regions(layout, cell, scale=1.0):
    out = []
    for ln, dt in LAYERS:
        li = layout.find_layer(ln, dt)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        if scale != 1.0:
            r = r.transformed(db.ICplxTrans(scale))
        out.append(r.merged())
    return out


def _kit_cells():
    """(dbu, [(name, regions)]) of every kit cell, loaded once."""
    path = str(kit.hd_file(KIT_GDS))
    if path not in _KIT:
        ly = db.Layout()
        ly.read(path)
        cells = []
        for c in ly.each_cell():
            cells.append((c.name, _regions(ly, c)))
        _KIT[path] = (ly.dbu, cells)
    return _KIT[path]


def kit_xor(gds, top):
    """Compare cell `top` of `gds` with every kit hd cell; XorResult (.equal lists copies)."""
    t0 = time.time()
    kdbu, cells = _kit_cells()
    gds = need_file(gds, "kit_xor")
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise SignoffError(f"kit_xor: no cell {top} in {gds}")
    mine = _regions(ly, ly.cell(top), ly.dbu / kdbu)
    if all(r.is_empty() for r in mine):
        raise SignoffError(f"kit_xor: {top} has no shape on {LAYERS}: nothing to compare")
    equal, closest, per_layer = [], ("", float("inf")), {}
    for name, regs in cells:
        xs = [(a ^ b).merged().area() for a, b in zip(mine, regs)]
        tot = sum(xs) * kdbu * kdbu
        if not any(xs):
            equal.append(name)
        if tot < closest[1]:
            closest = (name, tot)
            per_layer = {f"{ln}/{dt}": x * kdbu * kdbu for (ln, dt), x in zip(LAYERS, xs)}
    dt = time.time() - t0
    print(f"[signoff] kit_xor {top}: {len(cells)} kit cells, {dt:.2f} s")
    return XorResult(equal, len(cells), closest, dt, per_layer)
