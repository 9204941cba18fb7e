"""Abutment with the kit (SPEC S8): a riglet cell among sky130_fd_sc_hd cells.

One layout per cell and rule mode (top ``<cell>_abut``), checked by both DRC
tools. It is made of tiles, one per orientation of the riglet cell (R0, MX,
MY, R180) and site parity (the cell's lower-left corner at an even or an odd
multiple of the 0.46 um site). A tile stacks, from the bottom:

    double row  (outermost: nothing below it)
    hd row R0, hd row MX      (share the double row's upper VGND rail)
    double row  (interior: hd rows below and above)
    hd row R0, hd row MX
    double row  (outermost: nothing above it)

A double row holds the riglet cell beside each kit neighbour of NEIGHBOURS,
plain and mirrored (MY; MX/R180 in the upper half), on its left and on its
right, in both of its rows, with a kit tap column between neighbours so that
every diffusion is within 15 um of a tie (LU.2/LU.3):

    C | k | tap | k' | C | k' | tap | k | C | ...   (k plain, k' mirrored)

The first C of a row (even parity) and the last C of every row end the row
with nothing beside them; odd parity puts one fill column first, shifting
every C by one site. The hd rows run the full length, filled with kit cells
(taps every HD_PATTERN period, under 15 um). Kit cells are placed as
neighbours only: they are referenced from the kit's GDS, never copied into
riglet's cells. Instances are placed by their outline (areaid.sc / prBoundary),
never by the GDS bounding box.

A single-height cell (outline 2.72 um tall: on the kit's site ``unithd``)
sits in an hd row of its own among kit cells; a tile stacks, from the bottom:

    cell row   (outermost: nothing below it)
    hd row                    (shares the cell row's upper rail)
    cell row   (interior: hd rows below and above)
    hd row
    cell row   (outermost: nothing above it)

the rows alternating R0 and MX, sharing VPWR and VGND in turn; a cell in R0
or MY sits in R0 rows (VGND at the bottom), in MX or R180 in MX rows. The
cell row holds the same sequence as a double row, one kit cell deep.

``coverage`` reads the placements back and says which (orientation, parity,
side, neighbour, mirrored) contexts and which row contexts the layout holds;
``check`` fails when one is missing, so the figure "placements checked" is
measured, not assumed.
"""
import itertools
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from riglet import kit
from riglet.signoff import drc
from riglet.signoff.context import PITCH, _Loader, outline, rows_of

HD = "sky130_fd_sc_hd__"
NEIGHBOURS = ("inv_1", "dfxtp_1", "tapvpwrvgnd_1", "decap_4", "fill_1")
TAP = "tapvpwrvgnd_1"
FILL = "fill_1"
ORIENTS = ("R0", "MX", "MY", "R180")
PARITIES = (0, 1)
SITE = 0.46
HD_H = 2.72
DH_H = 5.44
TILE_GAP = DH_H          # empty space between tiles (on the double-row grid)
# hd rows: repeated, a tap at the start of each half period (11.04 um apart)
HD_PATTERN = (("tapvpwrvgnd_1", False), ("inv_1", False), ("decap_4", False), ("dfxtp_1", False),
              ("tapvpwrvgnd_1", False), ("inv_1", True), ("decap_4", True), ("dfxtp_1", True))
ROW_CONTEXTS = ("outer_bottom", "interior", "outer_top")

# gdstk: x_reflection first, then rotation, then the origin
_XF = {"R0": (0.0, False), "MX": (0.0, True), "MY": (math.pi, True), "R180": (math.pi, False)}


def place(top, cell, x, y, orient="R0"):
    """Put cell's outline at lower-left (x, y) in orientation orient; return its width."""
    x0, y0, x1, y1 = outline(cell)
    rot, refl = _XF[orient]
    ox = x + x1 if orient in ("MY", "R180") else x - x0
    oy = y + y1 if orient in ("MX", "R180") else y - y0
    top.add(gdstk.Reference(cell, (round(ox, 4), round(oy, 4)), rotation=rot, x_reflection=refl))
    return x1 - x0


def hd_orient(mirrored, upper):
    """Orientation of an hd cell: upper=True for a row whose VGND rail is on top (MX rows)."""
    return {(False, False): "R0", (True, False): "MY", (False, True): "MX", (True, True): "R180"}[
        (mirrored, upper)]


@dataclass
class Placement:
    x: float             # um, lower-left of the outline
    y: float
    orient: str
    row_context: str     # one of ROW_CONTEXTS
    left: tuple          # (kit cell, mirrored) or None (row end)
    right: tuple

    @property
    def parity(self):
        return round(self.x / SITE) % 2


@dataclass
class AbutLayout:
    gds: Path
    top: str
    placements: list = field(default_factory=list)
    seconds: float = 0.0
    rows: int = 2             # the cell's height in hd rows


def _kit_item(it):
    """(kit cell, mirrored) of a double-row item: K(itcell), T(ap) or F(ill)."""
    return (it[1], it[2]) if it[0] == "K" else (TAP, False) if it[0] == "T" else (FILL, False)


def cell_rows(cell):
    """1 for a single-height cell (outline one hd row tall), 2 for a double-height one."""
    x0, y0, x1, y1 = outline(cell)
    return rows_of(y1 - y0, cell.name)


def _double_row(top, cellobj, kitc, y, orient, parity, row_context, out, rows=2):
    """One double row at y (rows=1: one hd row, in an R0 row for a cell in R0 or
    MY, an MX row for MX or R180); returns its length (um). Appends Placements to out."""
    seq = [("C",)]
    for k in NEIGHBOURS:
        seq += [("K", k, False), ("T",), ("K", k, True), ("C",),
                ("K", k, True), ("T",), ("K", k, False), ("C",)]
    if parity:
        seq.insert(0, ("F",))
    x = 0.0
    for i, it in enumerate(seq):
        if it[0] == "C":
            left = _kit_item(seq[i - 1]) if i else None
            right = _kit_item(seq[i + 1]) if i + 1 < len(seq) else None
            out.append(Placement(round(x, 3), round(y, 3), orient, row_context, left, right))
            x += place(top, cellobj, x, y, orient)
            continue
        name, mir = _kit_item(it)
        if rows == 1:
            w = place(top, kitc[name], x, y, hd_orient(mir, orient in ("MX", "R180")))
        else:
            w = place(top, kitc[name], x, y, hd_orient(mir, False))
            place(top, kitc[name], x, y + HD_H, hd_orient(mir, True))
        x += w
    return x


def _hd_row(top, kitc, y, length, upper):
    """A single-height hd row at y from x=0 to length, filled with HD_PATTERN then fill_1."""
    x = 0.0
    for name, mir in itertools.cycle(HD_PATTERN):
        x0, _, x1, _ = outline(kitc[name])
        if x + (x1 - x0) > length + PITCH / 2:
            break
        x += place(top, kitc[name], x, y, hd_orient(mir, upper))
    while x < length - PITCH / 2:
        x += place(top, kitc[FILL], x, y, hd_orient(False, upper))


def build(cell_gds, cell, out_gds, orients=ORIENTS, parities=PARITIES):
    """Write the abutment layout of ``cell`` (from cell_gds) to out_gds; AbutLayout."""
    t0 = time.time()
    ld = _Loader()
    c = ld.get(cell_gds, cell)
    kgds = kit.hd_file("gds/sky130_fd_sc_hd.gds")
    kitc = {k: ld.get(kgds, HD + k) for k in set(NEIGHBOURS) | {n for n, _ in HD_PATTERN}}
    top = gdstk.Cell(f"{cell}_abut")
    res = AbutLayout(Path(out_gds), top.name)
    res.rows = rows = cell_rows(c)
    ytile = 0.0
    for orient, parity in itertools.product(orients, parities):
        y = ytile
        length = None
        for r, ctxt in enumerate(ROW_CONTEXTS):
            length = _double_row(top, c, kitc, y, orient, parity, ctxt, res.placements, rows)
            y += rows * HD_H
            if r < len(ROW_CONTEXTS) - 1:
                if rows == 1:     # one hd row, the other kind of row than the cell's
                    _hd_row(top, kitc, y, length, upper=orient in ("R0", "MY"))
                    y += HD_H
                else:
                    _hd_row(top, kitc, y, length, upper=False)
                    _hd_row(top, kitc, y + HD_H, length, upper=True)
                    y += DH_H
        ytile = y + TILE_GAP
    ld.write(top, out_gds)
    res.seconds = time.time() - t0
    return res


def coverage(placements):
    """(missing, summary): the contexts S8 asks for that the placements do not hold."""
    have = set()
    rows = set()
    ends = set()
    for p in placements:
        for side, nb in (("left", p.left), ("right", p.right)):
            if nb is not None:
                have.add((p.orient, p.parity, side, nb[0], nb[1]))
            else:
                ends.add((p.orient, side))
        rows.add((p.orient, p.row_context))
    want = set(itertools.product(ORIENTS, PARITIES, ("left", "right"), NEIGHBOURS, (False, True)))
    missing = sorted(want - have)
    missing += sorted(set(itertools.product(ORIENTS, ROW_CONTEXTS)) - rows)
    missing += sorted(set(itertools.product(ORIENTS, ("left", "right"))) - ends)
    return missing


@dataclass
class AbutResult:
    cell: str
    mode: str
    placements: int
    magic: object = None      # DrcResult
    klayout: object = None
    missing: list = field(default_factory=list)
    seconds: float = 0.0
    rows: int = 2

    @property
    def ok(self):
        return (not self.missing and self.magic is not None and self.klayout is not None
                and self.magic.ok and self.klayout.ok)

    def figure(self):
        def rules(r):
            return ", ".join(f"{k}: {v}" for k, v in sorted(r.by_rule.items())[:6])
        rows = ("both rows; outer and interior double rows" if self.rows == 2 else
                "in an hd row; outer and interior rows, hd rows sharing VPWR and VGND")
        s = (f"{self.mode}: {self.placements} placements (4 orientations x 2 parities x "
             f"{len(NEIGHBOURS)} kit neighbours plain/mirrored each side, {rows}; row ends), "
             f"errors magic {self.magic.count} / klayout {self.klayout.count}")
        for r in (self.magic, self.klayout):
            if r.count:
                s += f" [{r.tool}: {rules(r)}]"
        if self.missing:
            s += f"; contexts missing: {self.missing[:4]}"
        return s


def cores():
    return max(1, len(os.sched_getaffinity(0)))


def check(cell_gds, cell, mode, rundir):
    """Build the abutment layout and run Magic drc(full) and the KLayout deck on it."""
    t0 = time.time()
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    lay = build(cell_gds, cell, rundir / f"{cell}_abut.gds")
    res = AbutResult(cell, mode, len(lay.placements), missing=coverage(lay.placements), rows=lay.rows)
    n = cores()
    with ThreadPoolExecutor(max_workers=2 if n > 1 else 1) as ex:
        fm = ex.submit(drc.magic_drc, lay.gds, lay.top, rundir / "magic")
        fk = ex.submit(drc.klayout_drc, lay.gds, lay.top, rundir / "klayout", max(1, n - 1))
        res.magic, res.klayout = fm.result(), fk.result()
    res.seconds = time.time() - t0
    return res
