"""Build a cell from source: layout (GDS, .mag), schematic (CDL), and notes.

Outputs go to build/<cell>/ (rebuilt, never committed).
"""
from pathlib import Path

from riglet import cells, kit, netlist
from riglet.paths import BUILD
from riglet.pcell.magwrite import write_mag
from riglet.tech.rules import Rules


def out_dir(cell, root=None):
    d = Path(root or BUILD) / cell
    d.mkdir(parents=True, exist_ok=True)
    return d


def build_cell(cell, mode="kit", root=None, grid=None, assign="anneal"):
    """Write <cell>.gds, <cell>.mag, <cell>.cdl and <cell>.notes; return their paths.
    grid (uniform | nonuniform): build a stick cell with the seed paper's router on
    that grid, layer assignment by ``assign``, instead of the cell's shipped builder.
    The device table's electrical rule check (riglet.netlist.erc) runs first: a
    violation stops the build (ERCError naming the net) before any layout."""
    kit.kit_root()
    from riglet.netlist import erc
    erc.check(cell)
    d = out_dir(cell, root)
    lay = cells.routed(cell, mode, grid, assign).layout if grid else cells.layout(cell, Rules(mode))
    gds = lay.write_gds(d / f"{cell}.gds")
    mag = write_mag(lay, d / f"{cell}.mag")
    cdl = d / f"{cell}.cdl"
    cdl.write_text(netlist.cdl(cell))
    notes = d / f"{cell}.notes"
    notes.write_text("".join(f"{n}\n" for n in lay.notes))
    return {"gds": gds, "mag": mag, "cdl": cdl, "notes": notes, "layout": lay}


def tap_gds(mode="kit", root=None):
    """The tap cell's GDS, built if missing."""
    p = out_dir(cells.TAP, root) / f"{cells.TAP}.gds"
    if not p.exists():
        build_cell(cells.TAP, mode, root)
    return p
