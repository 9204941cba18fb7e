"""OpenSTA reads riglet's Liberty, links, reports the arcs; fails otherwise."""
import shutil
from pathlib import Path

import pytest

from riglet.signoff import liberty, sta

CASES = Path(__file__).parent / "cases" / "liberty_prelayout"
CELL = "riglet_dicelat_1"


@pytest.mark.parametrize("lib", sorted(CASES.glob("*.lib")), ids=lambda p: p.stem)
def test_sta_reports_arcs(lib, tmp_path):
    r = sta.run_sta(lib, CELL, workdir=tmp_path)
    assert r.passed, r.problems
    f = liberty.read_figures(lib, CELL)
    # at the table point (slew 1, load 1) STA returns the table value
    assert r.arcs["D^->Q^"] == pytest.approx(f["Q/D:combinational/cell_rise[1,1]"], abs=1e-5)
    assert r.arcs["GATE^->Qv"] == pytest.approx(f["Q/GATE:rising_edge/cell_fall[1,1]"], abs=1e-5)


def test_sta_fails_when_cell_cannot_link(tmp_path):
    lib = tmp_path / "renamed.lib"
    lib.write_text((CASES / "riglet_dicelat_1__tt_025C_1v80.lib").read_text()
                   .replace('cell ("riglet_dicelat_1")', 'cell ("other_cell")'))
    r = sta.run_sta(lib, CELL, workdir=tmp_path / "run")
    assert not r.passed


def test_sta_fails_when_arc_missing(tmp_path):
    lib = tmp_path / "noarc.lib"
    text = (CASES / "riglet_dicelat_1__tt_025C_1v80.lib").read_text()
    lib.write_text(text.replace('related_pin : "D";', 'related_pin : "GATE";', 1))
    r = sta.run_sta(lib, CELL, workdir=tmp_path / "run")
    assert not r.passed and any("D^->Q^" in p for p in r.problems)
