"""riglet's cells: name -> module with NAME, PORTS and either a layout builder
``build(rules)`` or a stick diagram (STICK, devices(), IO) for the router."""
import functools

from riglet.cells import decapdh, dicelat, tapdh

TAP = tapdh.NAME
CELLS = {dicelat.NAME: dicelat, tapdh.NAME: tapdh, decapdh.NAME: decapdh}


@functools.lru_cache(maxsize=None)
def routed(cell, mode, grid="nonuniform", assign="anneal"):
    """A stick cell placed and routed by the seed paper's router (riglet.route) on
    the ``grid`` (uniform | nonuniform) with layer assignment by ``assign``
    (anneal | tabu): riglet.cells.stick.Placed, built once per process and
    arguments (the build is deterministic). Raises RoutingFailed where the
    router leaves errors."""
    from riglet.cells import stick
    from riglet.tech.rules import Rules
    mod = CELLS[cell]
    if not hasattr(mod, "STICK"):
        raise ValueError(f"{cell} has no stick diagram: it is drawn by its own builder")
    return stick.place_and_route(Rules(mode), mod.NAME, mod.devices(), mod.STICK, mod.IO,
                                 kind=grid, method=assign)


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
    from riglet.netlist import spec
    return bool(spec(cell)["devices"])


def has_logic(cell):
    """A cell with signal pins (inputs or outputs): it gets the functional,
    upset and timing checks. A decap has devices but no logic."""
    from riglet.netlist import spec
    s = spec(cell)
    return bool(s["inputs"] or s["outputs"])
