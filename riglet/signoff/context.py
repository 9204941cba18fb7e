"""Test layouts for DRC in context: a cell between taps, and an abutment array.

Instances are placed by their cell outline (prBoundary 235/4, else 236/0,
else areaid.sc 81/4) -- never by the GDS bounding box, which includes the
nwell overhang. A tap lower than the cell is stacked (alternately mirrored,
as rows are) to the cell's height: e.g. two hd taps beside a double-height cell;
beside a single-height cell one kit tap per row.
"""
import time
from pathlib import Path

import gdstk

OUTLINE_LAYERS = ((235, 4), (236, 0), (81, 4))
PITCH = 0.005  # um: every coordinate on the 5 nm grid
HD_ROW_UM = 2.72  # height of an hd row (single-height cells, the kit's taps)


def rows_of(height_um, name="cell"):
    """1 for an outline one hd row tall (a single-height cell), 2 for two rows."""
    for rows in (1, 2):
        if abs(height_um - rows * HD_ROW_UM) < PITCH / 2:
            return rows
    raise ValueError(f"{name}: outline {height_um} um tall is neither one nor two hd rows")


def outline(cell):
    """(x0, y0, x1, y1) of a gdstk cell's outline layer (first found of OUTLINE_LAYERS)."""
    for layer, dt in OUTLINE_LAYERS:
        polys = [p for p in cell.get_polygons(depth=0, layer=layer, datatype=dt)]
        if polys:
            (x0, y0), (x1, y1) = gdstk.Cell("_").add(*polys).bounding_box()
            return tuple(round(v / PITCH) * PITCH for v in (x0, y0, x1, y1))
    raise ValueError(f"{cell.name}: no outline on {OUTLINE_LAYERS}")


def outline_of(path, name):
    """Outline of cell ``name`` in the GDS file at ``path``."""
    lib = gdstk.read_gds(str(path))
    return outline({c.name: c for c in lib.cells}[name])


class _Loader:
    """Reads GDS files into one output library, renaming clashing subcells."""

    def __init__(self):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.names = {}
        self.files = {}

    def get(self, path, name):
        path = str(Path(path).resolve())
        if path not in self.files:
            src = gdstk.read_gds(path, unit=1e-6)
            cells = {c.name: c for c in src.cells}
            for c in src.cells:
                if c.name in self.names:
                    c.name = f"{c.name}_{len(self.files)}"
                self.names[c.name] = c
                self.lib.add(c)
            self.files[path] = cells
        cells = self.files[path]
        if name not in cells:
            raise ValueError(f"no cell {name} in {path}")
        return cells[name]

    def write(self, top, out_gds):
        used = {top.name: top, **{c.name: c for c in top.dependencies(True)}}
        out = gdstk.Library(unit=1e-6, precision=1e-9)
        out.add(*used.values())
        Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
        out.write_gds(str(out_gds))
        return Path(out_gds)


def _place(top, cell, x, y, mirror=False):
    """Put cell's outline lower-left at (x, y); mirrored about x (MX) keeps it in the same box."""
    x0, y0, x1, y1 = outline(cell)
    if mirror:
        top.add(gdstk.Reference(cell, (x - x0, y + y1), x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (x - x0, y - y0)))
    return x1 - x0


def _tap_column(top, tap, x, y, height, mirror):
    """Stack taps at x from y to y+height (alternately mirrored); return the column width."""
    tx0, ty0, tx1, ty1 = outline(tap)
    th = ty1 - ty0
    n = round(height / th)
    if abs(n * th - height) > PITCH / 2 or n < 1:
        raise ValueError(f"tap height {th} does not divide cell height {height}")
    for i in range(n):
        # stacked taps alternate like rows (R0, MX, R0 ...); a mirrored column
        # is that whole stack flipped: position i holds the flip of n-1-i
        flip = (n - 1 - i) % 2 == 0 if mirror else i % 2 == 1
        _place(top, tap, x, y + i * th, mirror=flip)
    return tx1 - tx0


def _row(top, cell, tap, y, ncells, mirror, tap_every=None):
    """tap | cells | tap; with tap_every=k, a tap after every k abutting cells."""
    x0, y0, x1, y1 = outline(cell)
    h = y1 - y0
    x = _tap_column(top, tap, 0.0, y, h, mirror)
    for i in range(ncells):
        if tap_every and i and i % tap_every == 0:
            x += _tap_column(top, tap, x, y, h, mirror)
        x += _place(top, cell, x, y, mirror)
    x += _tap_column(top, tap, x, y, h, mirror)
    return x, h


def between_taps(cell_gds, cell, tap_gds, tap, out_gds):
    """Write out_gds with top `<cell>_ctx` = tap | cell | tap, abutting; return its path."""
    t0 = time.time()
    ld = _Loader()
    c, t = ld.get(cell_gds, cell), ld.get(tap_gds, tap)
    top = gdstk.Cell(f"{cell}_ctx")
    _row(top, c, t, 0.0, 1, False)
    p = ld.write(top, out_gds)
    print(f"[signoff] between_taps {cell}: {time.time() - t0:.2f} s")
    return p


def abutment_array(cell_gds, cell, tap_gds, tap, out_gds, rows=2, cols=3, tap_every=None):
    """Write out_gds with top `<cell>_array`: `rows` rows of tap | cell x cols | tap.

    Rows are stacked at the cell's height; odd rows are mirrored about x so
    that neighbouring rows share their rail (VGND for double-height cells;
    VPWR and VGND in turn for single-height ones).
    tap_every=k puts a tap after every k abutting cells (latch-up distance
    for wide cells).
    """
    if rows < 2 or cols < 3:
        raise ValueError("abutment_array wants at least 2 rows and 3 columns")
    t0 = time.time()
    ld = _Loader()
    c, t = ld.get(cell_gds, cell), ld.get(tap_gds, tap)
    top = gdstk.Cell(f"{cell}_array")
    y = 0.0
    for r in range(rows):
        _, h = _row(top, c, t, y, cols, mirror=(r % 2 == 1), tap_every=tap_every)
        y += h
    p = ld.write(top, out_gds)
    print(f"[signoff] abutment_array {cell}: {time.time() - t0:.2f} s")
    return p
