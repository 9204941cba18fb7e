"""riglet's cells: name -> module with NAME, PORTS and either a layout builder
``build(rules)`` or a stick diagram (STICK, devices(), IO) for the router."""
import functools

from riglet.cells import decapdh, dicelat, maj3, tapdh

TAP = tapdh.NAME
CELLS = {dicelat.NAME: dicelat, maj3.NAME: maj3, tapdh.NAME: tapdh, decapdh.NAME: decapdh}


@functools.lru_cache(maxsize=None)
def routed(cell, mode, grid="nonuniform", assign="anneal"):
    """A stick cell placed and routed by the seed paper's router (riglet.route) on
    the ``grid`` (uniform | nonuniform) with layer assignment by ``assign``
    (anneal | tabu), single or double height by the cell's site (``rows``):
    riglet.cells.stick.Placed, built once per process and
    arguments (the build is deterministic). Raises RoutingFailed where the
    router leaves errors."""
    from riglet.cells import stick
    from riglet.tech.rules import Rules
    mod = CELLS[cell]
    if not hasattr(mod, "STICK"):
        raise ValueError(f"{cell} has no stick diagram: it is drawn by its own builder")
    return stick.place_and_route(Rules(mode), mod.NAME, mod.devices(), stick_of(cell, mode), mod.IO,
                                 kind=grid, method=assign, rows=rows(cell),
                                 extra_sites=getattr(mod, "EXTRA_SITES", {}).get(mode, 0))


def stick_of(cell, mode):
    """The stick a cell is built from in rule mode ``mode``: its STICK, or the one
    its STICKS gives that mode (a mode whose wider spaces need more routing room)."""
    mod = CELLS[cell]
    return getattr(mod, "STICKS", {}).get(mode, mod.STICK)


def rows(cell):
    """1 for a cell on the kit's single-height site (unithd), 2 on riglet's
    double-height site (riglet.cells.desc: the cell's DESC.site)."""
    from riglet.cells import template
    mod = CELLS[cell]
    desc = getattr(mod, "DESC", None)
    return template.rows_of_site(desc.site) if desc is not None else 2


def built(cell, mode):
    """The shipped build of a stick cell: the non-uniform grid, layer assignment by
    simulated annealing."""
    return routed(cell, mode)


def layout(cell, r):
    """The cell's Layout (riglet.pcell.geom) under rule mode r."""
    if cell not in CELLS:
        raise KeyError(f"riglet has no cell {cell!r} (cells: {', '.join(CELLS)})")
    mod = CELLS[cell]
    if hasattr(mod, "build"):          # drawn by its own builder (tap, decap), no stick
        return mod.build(r)
    return built(cell, r.mode).layout


def has_devices(cell):
    """A cell with transistors (LVS has something to compare)."""
    from riglet.netlist import spec
    return bool(spec(cell)["devices"])


def has_logic(cell):
    """A cell with signal pins (its description's kind is not physical): it gets
    the functional and timing checks. A decap has devices but no logic."""
    from riglet.cells.desc import describe
    return describe(cell).kind != "physical"
