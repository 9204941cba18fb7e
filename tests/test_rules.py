"""The rule table: relaxed values never below the kit's; both modes build clean cells."""
import pytest

from riglet import cells
from riglet.build import build_cell
from riglet.signoff.checks import drc_steps
from riglet.tech.rules import MODES, Rules, table


def test_relaxed_at_or_above_kit():
    for name, e in table().items():
        assert e["relaxed"] >= e["kit"], f"{name} ({e['rule']}): relaxed {e['relaxed']} < kit {e['kit']}"
        if e["kind"] == "size":
            assert e["relaxed"] == e["kit"], f"{name}: a cut size is exact"


def test_every_rule_names_its_kit_rule():
    for name, e in table().items():
        assert e["rule"] and e["kind"] in ("width", "space", "enclosure", "extension", "area", "size")


def test_values_on_grid():
    for mode in MODES:
        r = Rules(mode)
        for name, e in table().items():
            if e["kind"] != "area":
                assert getattr(r, name) % 5 == 0, f"{name} {mode} off the 5 nm grid"


@pytest.mark.parametrize("mode", MODES)
def test_both_modes_build_drc_clean_cells(mode, tmp_path):
    out = {c: build_cell(c, mode, tmp_path) for c in cells.CELLS}
    tap = out[cells.TAP]["gds"]
    for c, o in out.items():
        steps = drc_steps(c, o["gds"], tap, tmp_path / f"run_{c}", array=(c != cells.TAP))
        for s in steps:
            print(mode, s.line())
        assert all(s.ok for s in steps), [s.line() for s in steps if not s.ok]
