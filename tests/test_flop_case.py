"""The router at flip-flop scale (issue 18): the two routing cases of
tests/cases, each routed on the non-uniform grid in kit rule mode with either
layer-assignment search, within a budget of counts stated here, and then
signed off as a cell is: Magic and KLayout DRC between riglet's taps, netgen
LVS against the case's CDL (written from its device table).

* ``dicedfrtp``: a DICE D flip-flop with asynchronous reset, 58 devices on a
  43-column double-height stick (tests/cases/dicedfrtp_case.py);
* ``dicelatr``: the DICE latch with a reset, 32 devices on 21 columns
  (tests/cases/dicelatr_case.py).

Neither case's function is simulated: they are routing problems of a
flip-flop's and a latch-with-reset's size and nets, not library cells.
"""
import multiprocessing
import os
from pathlib import Path

import pytest

import dicedfrtp_case as F
import dicelatr_case as LR
from riglet.cells import stick as S
from riglet.tech.rules import Rules

CASES = {"dicedfrtp": F, "dicelatr": LR}
# The budget (counts): modification passes a round, rounds of layer assignment
# and modification (riglet.route.route).
PASSES, ROUNDS = 400, 2


class _Handed(Exception):
    pass


def test_case_counts_and_nets():
    devs = F.devices()
    assert len(devs) == 58 and sum(d.nf for d in devs.values()) == 60
    assert len(F.STICK) == 43
    nets = {n for d in devs.values() for n in (d.d, d.g, d.s)}
    assert {"CLK", "D", "RESET_B", "Q", "CKN", "CKP", "RST", "SB", "SN"} <= nets
    assert {f"{c}{i}" for c in "MS" for i in range(1, 5)} <= nets
    devs = LR.devices()
    assert len(devs) == 32 and len(LR.STICK) == 21
    assert {"RST", "RESET_B", "X1", "X2", "X3", "X4"} <= {n for d in devs.values() for n in (d.d, d.g, d.s)}


@pytest.mark.parametrize("case", sorted(CASES))
@pytest.mark.parametrize("mode", ["kit", "relaxed"])
def test_stick_reaches_the_router(case, mode, monkeypatch):
    """Every rule checked before routing holds: the builder hands the problem to
    riglet.route (stopped there)."""
    import riglet.route.route as R
    mod = CASES[case]

    def handed(grid, space, terms, **kw):
        raise _Handed(len(terms))
    monkeypatch.setattr(R, "route", handed)
    with pytest.raises(_Handed):
        S.place_and_route(Rules(mode), case, mod.devices(), mod.STICK, mod.IO)


ROUTES = [("dicedfrtp", "anneal"), ("dicedfrtp", "tabu"), ("dicelatr", "anneal"), ("dicelatr", "tabu")]
# Cases that do not route within the budget today: each a row of GAPS.md (a
# listed miss, kept in the test; it runs and reports XFAIL while it fails).
MISSES = {("dicedfrtp", "tabu"): "GAPS.md: the flip-flop case with tabu search leaves 4 spacing "
                                 "errors after 2 rounds of 400 passes (and after 3)"}


def _route(job):
    """One case routed (a worker of the pool below): its GDS written, its counts
    returned; a routing failure returned as its message."""
    from riglet.route.initial import RoutingFailed
    case, method, out = job
    mod = CASES[case]
    try:
        p = S.place_and_route(Rules("kit"), case, mod.devices(), mod.STICK, mod.IO, method=method,
                              passes=PASSES, rounds=ROUNDS)
    except RoutingFailed as e:
        return {"failed": str(e)}
    res = p.result
    gds = p.layout.write_gds(Path(out) / f"{case}_{method}" / f"{case}.gds")
    return {"gds": str(gds), "errors": len(res.errors), "rounds": res.rounds,
            "passes": res.modify.passes, "windowed": res.modify.windowed, "pairs": res.modify.pairs,
            "sites": p.width_sites, "seconds": res.seconds}


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    """The four routes, in a pool of as many workers as this process may use
    (os.sched_getaffinity), longest first; one thread each."""
    out = tmp_path_factory.mktemp("cases")
    for case, method in ROUTES:
        (out / f"{case}_{method}").mkdir()
    n = max(1, min(len(ROUTES), len(os.sched_getaffinity(0))))
    with multiprocessing.get_context("fork").Pool(n) as pool:
        got = pool.map(_route, [(c, m, str(out)) for c, m in ROUTES], chunksize=1)
    return dict(zip(ROUTES, got))


@pytest.mark.parametrize("case,method", ROUTES)
def test_case_routes_clean(case, method, routed, tmp_path, capsys):
    """No overlap or spacing error left within the budget (place_and_route also
    checks the emitted shapes), then DRC-clean in both tools between taps and
    LVS-clean against the case's CDL."""
    from riglet.build import tap_gds
    from riglet.signoff.checks import drc_steps, lvs_step
    mod = CASES[case]
    r = routed[(case, method)]
    if "failed" in r and (case, method) in MISSES:
        pytest.xfail(f"{MISSES[(case, method)]}: {r['failed']}")
    assert "failed" not in r, r.get("failed")
    assert r["errors"] == 0 and 1 <= r["rounds"] <= ROUNDS and r["passes"] <= ROUNDS * PASSES
    gds = Path(r["gds"])
    cdl = tmp_path / f"{case}.cdl"
    cdl.write_text(mod.cdl(case))
    tap = tap_gds("kit", tmp_path / "tap")
    steps = drc_steps(case, gds, tap, tmp_path / "run", array=False) + [
        lvs_step(case, gds, cdl, tmp_path / "run", ports=mod.PORTS)]
    with capsys.disabled():
        print(f"\n[router] {case} kit {method}: {len(mod.devices())} devices, {r['sites']} sites; "
              f"{r['rounds']} round(s), {r['passes']} modification passes, {r['windowed']} local/global "
              f"reroutes kept, {r['pairs']} pairs; "
              + "; ".join(s.line() for s in steps))
    assert all(s.ok for s in steps), [s.line() for s in steps if not s.ok]
