"""`riglet check` sees the cell's edges: damaged copies of the latch that its
own arrays pass but a kit neighbour does not (found by a random draw of single
-shape changes, issue 21) fail the check's abut_kit step; DRC between riglet's
taps passes them. Each copy moves one shape 10 nm toward a cell edge, located
from the generator's own Layout. (The good latch passes the same abut_kit
check in `riglet signoff`, step abut_kit_kit.)"""
import pytest

import damage_layout as dmg
from riglet.cells import TAP, built as placed
from riglet.signoff.checks import check

CELL = "riglet_dicelat_1"
DIFF = (65, 20)


def _check(built, gds, tmp_path):
    b = built[CELL]
    steps = {s.name: s for s in check(CELL, gds, b["cdl"], built[TAP]["gds"], tmp_path / "run",
                                      notes=b["notes"], abut_mode="kit")}
    for s in steps.values():
        print(s.line())
    return steps


def _lowest_gate(lay):
    return min(lay.rects["poly"], key=lambda r: (r[1], r[0]))


def _leftmost_n_diff(lay):
    # the top row's n diffusion lies above the upper p band; the bottom row's below 1.305 um
    n = [r for r in lay.rects["diff"] if r[3] <= 1305 or r[1] >= 5440 - 1305]
    return min(n, key=lambda r: (r[0], r[1]))


@pytest.mark.parametrize("what", ["gate end toward VGND edge", "n diffusion toward left edge"])
def test_edge_fault_fails_riglet_check(built, what, tmp_path):
    lay = placed(CELL, "kit").layout
    if what.startswith("gate"):
        old = _lowest_gate(lay)
        new = (old[0], old[1] - 10, old[2], old[3])
        layer = dmg.POLY
    else:
        old = _leftmost_n_diff(lay)
        new = (old[0] - 10, old[1], old[2], old[3])
        layer = DIFF
    bad = dmg.replace_rect(built[CELL]["gds"], CELL, tmp_path / "bad.gds", layer, old, new)
    res = _check(built, bad, tmp_path)
    assert res["drc_magic_ctx"].ok and res["drc_klayout_ctx"].ok, "riglet's own context passes it"
    assert res["lvs"].ok
    assert not res["abut_kit_kit"].ok, res["abut_kit_kit"].figure
