"""With PDK_ROOT on an empty folder every kit-using entry point stops with
'nokit' and 'sky130A' in its message."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import signoff_layouts as L  # noqa: E402

from riglet import kit  # noqa: E402
from riglet.signoff import drc, extract, lef, lvs, xor  # noqa: E402


def test_every_entry_point_says_nokit(tmp_path, monkeypatch):
    g = L.inverter(tmp_path / "inv.gds")
    cdl = L.INV_CDL
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    xor._KIT.clear()
    calls = [
        lambda: drc.magic_drc(g, "rinv", tmp_path / "a"),
        lambda: drc.klayout_drc(g, "rinv", tmp_path / "b"),
        lambda: extract.extract_lvs(g, "rinv", tmp_path / "c"),
        lambda: extract.extract_rc(g, "rinv", tmp_path / "d"),
        lambda: lvs.lvs(cdl, "rinv", cdl, "rinv", tmp_path / "e"),
        lambda: lef.write_lef(g, "rinv", {"A": "input", "Y": "output"}, tmp_path / "f"),
        lambda: xor.kit_xor(g, "rinv"),
    ]
    for call in calls:
        with pytest.raises(kit.NoKit) as e:
            call()
        msg = str(e.value)
        assert "nokit" in msg and "sky130A" in msg, msg
