"""GAPS.md lists everything not built: every cell SPEC S4/S5 asks for (by
riglet's name, riglet/cells/planned.py) has views under lib/ or a row; the
planned list holds every phrase of S4 and S5 (read from the specification)."""
import re
from pathlib import Path

import pytest

from riglet import cells
from riglet.cells import planned

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT.parent / "shared" / "SPEC.md"
VIEWS = (".cdl", ".lef", ".v", "__tt_025C_1v80.lib", "__ss_100C_1v60.lib", ".md")


def has_views(cell):
    d = ROOT / "lib" / cell
    need = VIEWS if cells.CELLS.get(cell) is None or cells.has_logic(cell) else (".cdl", ".lef", ".md")
    return cell in cells.CELLS and all((d / f"{cell}{s}").is_file() for s in need)


def gap_rows(text):
    return [l for l in text.splitlines() if l.startswith("| ") and not l.startswith("|---")]


def missing(gaps_text, names):
    rows = gap_rows(gaps_text)
    return [c for c in names if not has_views(c) and not any(f"`{c}`" in r for r in rows)]


def test_every_planned_cell_has_views_or_a_row():
    assert missing((ROOT / "GAPS.md").read_text(), planned.names()) == []


def test_a_cell_without_views_or_row_is_found():
    text = (ROOT / "GAPS.md").read_text()
    row = next(l for l in text.splitlines() if "`riglet_hclkbuf_1`" in l)
    assert missing(text.replace(row, ""), planned.names()) == ["riglet_hclkbuf_1"]
    # a shipped cell needs no row
    assert "riglet_maj3_1" not in missing("", planned.names())


def _spec_phrases():
    if not SPEC.is_file():
        pytest.fail(f"the specification is not at {SPEC}")
    text = SPEC.read_text()
    s4 = re.search(r"^## S4\..*?\n(.*?)^Each is compared", text, re.S | re.M).group(1)
    s5 = re.search(r"^## S5\..*?\n(.*?)\n", text, re.S | re.M).group(1)
    out = [("S4", l[2:].rstrip(".")) for l in s4.splitlines() if l.startswith("- ")]
    out += [("S5", p.strip().rstrip(".")) for p in s5.split(";")
            if p.strip() and "plus the S4 cells" not in p]
    return out


def test_planned_list_holds_every_phrase_of_s4_and_s5():
    phrases = _spec_phrases()
    assert len(phrases) >= 9
    have = {(s, w.lower()) for s, w, _c in planned.SPEC_CELLS}
    assert [p for p in phrases if (p[0], p[1].lower()) not in have] == []
