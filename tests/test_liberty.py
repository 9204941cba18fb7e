"""Liberty: compare, damaged copy, re-simulated arc, kit reference, nokit."""
import re
from pathlib import Path

import numpy as np
import pytest

from riglet import netlist
from riglet.signoff import liberty

CELL = "riglet_dicelat_1"
KIT = "sky130_fd_sc_hd__dlxtp_1"
CASES = Path(__file__).parent / "cases" / "liberty_prelayout"
TT = CASES / "riglet_dicelat_1__tt_025C_1v80.lib"
SS = CASES / "riglet_dicelat_1__ss_100C_1v60.lib"


def test_case_liberty_reads():
    f = liberty.read_figures(TT, CELL)
    for rel, tt in (("GATE", "rising_edge"), ("D", "combinational")):
        for t in liberty.TIME_TABLES[:4]:
            for i in range(3):
                for j in range(3):
                    assert f[f"Q/{rel}:{tt}/{t}[{i},{j}]"] > 0
    for tt in ("setup_falling", "hold_falling"):
        assert f"D/GATE:{tt}/rise_constraint[1,1]" in f
    assert f["D/capacitance"] > 0 and f["GATE/capacitance"] > 0
    text = TT.read_text()
    assert 'latch ("IQ", "IQN")' in text and 'enable : "GATE";' in text
    for pg in ("VPWR", "VGND", "VPB", "VNB"):
        assert f'pg_pin ("{pg}")' in text


def test_compare_same_passes():
    assert liberty.compare_liberty(TT, TT, CELL) == []


def _halve_first_delay(src, dst):
    text = src.read_text()
    i = text.index("cell_rise (")
    m = re.compile(r'values\("([\d.]+)').search(text, i)
    v = float(m.group(1))
    dst.write_text(text[:m.start(1)] + f"{v / 2:.6f}" + text[m.end(1):])
    return v


def test_halved_delay_fails(tmp_path):
    bad = tmp_path / "halved.lib"
    _halve_first_delay(TT, bad)
    probs = liberty.compare_liberty(TT, bad, CELL)
    assert len(probs) == 1 and "cell_rise[0,0]" in probs[0]


def test_tolerance_bounds(tmp_path):
    text = TT.read_text()
    m = re.search(r'cell_fall \("del_3_3"\) \{[^}]*?values\("([\d.]+)', text, re.S)
    v = float(m.group(1))
    for dv, ok in ((0.0004, True), (0.0006 + 0.01 * v, False)):
        p = tmp_path / f"d{dv}.lib"
        p.write_text(text[:m.start(1)] + f"{v + dv:.6f}" + text[m.end(1):])
        assert (liberty.compare_liberty(TT, p, CELL) == []) is ok


def test_missing_arc_fails(tmp_path):
    text = TT.read_text()
    p = tmp_path / "noarc.lib"
    p.write_text(text.replace('timing_type : "hold_falling";', 'timing_type : "hold_rising";'))
    assert liberty.compare_liberty(TT, p, CELL)


def test_resim_arc_holds_table(tmp_path):
    sch, _ = netlist.schematic(CELL, tmp_path / "s.spice")
    r = liberty.resim_arc(TT, sch, "tt", "GATE", "cell_rise", 1, 1, cell=CELL, workdir=tmp_path)
    assert r.passed, (str(r) + "  (stale tests/cases Liberty? see "
                      "tests/cases/liberty_prelayout/README.md)")
    bad = tmp_path / "halved.lib"
    text = TT.read_text()
    i = text.index('related_pin : "GATE";\n        timing_sense')
    j = text.index("cell_rise (", i)
    m = re.compile(r'values\("[\d.]+, [\d.]+, [\d.]+", \\\n\s+"[\d.]+, ([\d.]+)').search(text, j)
    v = float(m.group(1))
    bad.write_text(text[:m.start(1)] + f"{v / 2:.6f}" + text[m.end(1):])
    assert liberty.read_figures(bad, CELL)["Q/GATE:rising_edge/cell_rise[1,1]"] == pytest.approx(v / 2)
    r2 = liberty.resim_arc(bad, sch, "tt", "GATE", "cell_rise", 1, 1, cell=CELL,
                          workdir=tmp_path / "b")
    assert not r2.passed


def test_kit_reference_on_grid():
    ref = liberty.kit_reference("tt", KIT, slews=[0.01, 0.0531329], loads=[0.0005, 0.0034215700])
    # kit grid points: values straight from sky130_fd_sc_hd__dlxtp_1 (tt)
    assert ref["GATE->Q"]["cell_rise"][0][0] == pytest.approx(0.2727, abs=2e-4)
    ss = liberty.kit_reference("ss", KIT)
    assert set(ss) >= {"GATE->Q", "D->Q", "setup", "hold", "cap"}
    assert np.all(ss["D->Q"]["cell_rise"] > ref["D->Q"]["cell_rise"][0][0])


def test_nokit(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    from riglet.signoff import sim
    for fn in (lambda: sim.check_function(tmp_path / "x.spice", CELL, workdir=tmp_path),
               lambda: liberty.characterise(tmp_path / "x.spice", CELL, out_dir=tmp_path,
                                            workdir=tmp_path, area=1.0),
               lambda: liberty.kit_reference("tt", KIT)):
        with pytest.raises(SystemExit) as e:
            fn()
        assert "nokit" in str(e.value) and "sky130A" in str(e.value)
