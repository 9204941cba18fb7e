"""Kit XOR: a kit cell (read in place from $PDK_ROOT, never copied) is found
equal to itself; the project's own inverter equals no kit cell."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import signoff_layouts as L  # noqa: E402

from riglet import kit  # noqa: E402
from riglet.signoff import xor  # noqa: E402
from riglet.signoff._tools import SignoffError  # noqa: E402


def test_kit_cell_is_caught():
    r = xor.kit_xor(kit.hd_file(xor.KIT_GDS), "sky130_fd_sc_hd__dlxtp_1")
    assert r.equal == ["sky130_fd_sc_hd__dlxtp_1"] and not r.ok
    assert r.compared > 400


def test_own_cell_passes(tmp_path):
    r = xor.kit_xor(L.inverter(tmp_path / "inv.gds"), "rinv")
    assert r.ok and r.equal == [] and r.compared > 400
    assert r.closest[1] > 0


def test_nothing_to_compare_is_an_error(tmp_path):
    with pytest.raises(SignoffError):
        xor.kit_xor(L.met1_pair(tmp_path / "m.gds"), "nope")
