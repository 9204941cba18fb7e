"""riglet's cells: name -> module with NAME, PORTS and a layout builder."""
from riglet.cells import dicelat, tapdh

TAP = tapdh.NAME


def layout(cell, r):
    """The cell's Layout (riglet.pcell.geom) under rule mode r."""
    if cell == dicelat.NAME:
        from riglet.cells import stick
        return stick.build(r, dicelat.NAME, dicelat.devices(), dicelat.STICK, dicelat.IO).layout
    if cell == tapdh.NAME:
        return tapdh.build(r)
    raise KeyError(f"riglet has no cell {cell!r} (cells: {', '.join(CELLS)})")


CELLS = {dicelat.NAME: dicelat, tapdh.NAME: tapdh}


def has_devices(cell):
    from riglet.netlist import spec
    return bool(spec(cell)["devices"])
