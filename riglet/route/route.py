"""The router: the seed paper's stages in order over one routing problem.

grid (tracks, grid, mapping) -> initial routing (initial) -> layer
assignment (layers + assign) -> routing modification (modify), iterated with
layer assignment while errors remain -> wires and vias (model.Routed) for
emission (emit). Every limit is a count; the seed is fixed.
"""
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


def route(grid, space: Space, terminals, method="anneal", seed=1, passes=200, rounds=1,
          rip_limit=None):
    """Route every net of ``terminals`` on ``grid``; ``space`` holds the fixed
    shapes and obstacles. Raises RoutingFailed where errors remain."""
    if method not in METHODS:
        raise ValueError(f"layer assignment {method!r}: one of {', '.join(METHODS)}")
    if rip_limit is None:
        rip_limit = 2 * len({t.net for t in terminals})
    ir = InitialRouter(grid, space, terminals, seed=seed, rip_limit=rip_limit).run()
    prep = layers.prepare(grid, space, ir.routes, terminals)
    res = A.assign(prep.graph, method, seed)
    routed = layers.routed_from(prep, res.colouring, grid)
    st = None
    k = 0
    for k in range(1, rounds + 1):
        trial = Space(grid, space.mapped, ())
        trial.fixed = space.fixed
        routed, errs, st = modify.modify(grid, trial, routed, terminals, passes)
        if not errs:
            break
    out = RouteResult(routed, errs, ir, res, st, k)
    if errs:
        a, b, L, p = errs[0]
        raise RoutingFailed(f"{len(errs)} spacing error(s) left after {k} round(s) of routing "
                            f"modification, e.g. nets {a} and {b} on {L} at grid point {p}")
    return out
