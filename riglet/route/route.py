"""The router: the seed paper's stages in order over one routing problem.

grid (tracks, grid, mapping) -> initial routing (initial) -> layer
assignment (layers + assign) -> routing modification (modify), iterated with
layer assignment while errors remain -> wires and vias (model.Routed) for
emission (emit). Every limit is a count; the seed is fixed.
"""
import time
from dataclasses import dataclass, field

from riglet.route import assign as A
from riglet.route import layers, modify
from riglet.route.initial import InitialRouter, RoutingFailed
from riglet.route.space import Space

METHODS = ("anneal", "tabu")


@dataclass
class RouteResult:
    routed: object
    errors: list
    initial: object
    assignment: object
    modify: object
    rounds: int = 0
    notes: list = field(default_factory=list)
    # wall-clock seconds per stage (time.perf_counter): reported, never a limit
    seconds: dict = field(default_factory=dict)


def route(grid, space: Space, terminals, method="anneal", seed=1, passes=200, rounds=1,
          rip_limit=None):
    """Route every net of ``terminals`` on ``grid``; ``space`` holds the fixed
    shapes and obstacles. Rounds (counts): the first modifies the layer
    assignment's result for at most ``passes`` passes; while errors remain and
    ``rounds`` allows, the next assigns layers again to the nets in error
    (riglet.route.layers.again, seed + round - 1; the other nets keep theirs)
    and modifies again. Raises RoutingFailed where errors remain."""
    if method not in METHODS:
        raise ValueError(f"layer assignment {method!r}: one of {', '.join(METHODS)}")
    if rip_limit is None:
        rip_limit = 2 * len({t.net for t in terminals})
    secs = {"initial": 0.0, "assignment": 0.0, "modification": 0.0}
    t = time.perf_counter()
    ir = InitialRouter(grid, space, terminals, seed=seed, rip_limit=rip_limit).run()
    secs["initial"] += time.perf_counter() - t
    t = time.perf_counter()
    prep = layers.prepare(grid, space, ir.routes, terminals)
    res = A.assign(prep.graph, method, seed)
    routed = layers.routed_from(prep, res.colouring, grid)
    secs["assignment"] += time.perf_counter() - t
    total = modify.Stats()
    k = 0
    for k in range(1, rounds + 1):
        if k > 1:
            # the seed paper's loop: layer assignment again on the nets in error
            # (the others keep their layers), then routing modification again
            t = time.perf_counter()
            bad = {n for e in errs for n in e[:2]}
            routed, _res = layers.again(grid, space, routed, terminals, bad, method, seed + k - 1)
            secs["assignment"] += time.perf_counter() - t
        t = time.perf_counter()
        trial = Space(grid, space.mapped, (), area=space.area)
        trial.fixed = space.fixed
        trial.npc, trial.diff_cuts = space.npc, space.diff_cuts
        routed, errs, st = modify.modify(grid, trial, routed, terminals, passes)
        secs["modification"] += time.perf_counter() - t
        for f in ("passes", "reroutes", "failed", "windowed", "pairs"):
            setattr(total, f, getattr(total, f) + getattr(st, f))
        total.access = st.access
        if not errs:
            break
    out = RouteResult(routed, errs, ir, res, total, k, seconds=secs)
    if errs:
        a, b, L, p = errs[0]
        raise RoutingFailed(f"{len(errs)} spacing error(s) left after {k} round(s) of routing "
                            f"modification, e.g. nets {a} and {b} on {L} at grid point {p}")
    return out
