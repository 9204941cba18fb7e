"""The flip-flop-sized routing case of issue 18 (tests/cases/dicedfrtp_case.py):
58 devices of a DICE D flip-flop with reset on a 42-column stick.

Routing it is not a test here (GAPS.md lists the miss: 46 spacing errors after
400 modification passes, about 15 minutes on one core); this test checks the
case itself: the device count and nets the case file states, and that the
stick keeps every rule the builder checks before routing (each device once
per finger, one width per island, strips, islands two columns apart), so the
router is handed exactly this problem.
"""
import pytest

import dicedfrtp_case as F
from riglet.cells import stick as S
from riglet.tech.rules import Rules


class _Handed(Exception):
    pass


def test_case_counts_and_nets():
    devs = F.devices()
    assert len(devs) == 58 and sum(d.nf for d in devs.values()) == 60
    assert len(F.STICK) == 42
    nets = {n for d in devs.values() for n in (d.d, d.g, d.s)}
    assert {"CLK", "D", "RESET_B", "Q", "CKN", "CKP", "RST", "SB", "SN"} <= nets
    assert {f"{c}{i}" for c in "MS" for i in range(1, 5)} <= nets


@pytest.mark.parametrize("mode", ["kit", "relaxed"])
def test_stick_reaches_the_router(mode, monkeypatch):
    """Every rule checked before routing holds: the builder hands the problem to
    riglet.route (stopped there)."""
    import riglet.route.route as R

    def handed(grid, space, terms, **kw):
        raise _Handed(len(terms))
    monkeypatch.setattr(R, "route", handed)
    with pytest.raises(_Handed):
        S.place_and_route(Rules(mode), "dicedfrtp", F.devices(), F.STICK, F.IO)
