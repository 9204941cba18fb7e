"""The shipped views' checks catch damaged copies of the committed views."""
import re
import shutil

from riglet.paths import LIB
from riglet.signoff import lef, liberty, verilog

CELL = "riglet_dicelat_1"
LEF = LIB / CELL / f"{CELL}.lef"
TT = LIB / CELL / liberty.liberty_name(CELL, "tt")


def test_committed_lef_equals_itself():
    assert lef.compare_lef(LEF, LEF) == []


def test_lef_pin_moved_off_its_shape(tmp_path):
    text = LEF.read_text()
    m = re.search(r"(PIN D\b.*?RECT )([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", text, re.S)
    x1, y1, x2, y2 = (float(v) for v in m.groups()[1:])
    moved = f"{m.group(1)}{x1 + 0.46:.3f} {y1:.3f} {x2 + 0.46:.3f} {y2:.3f}"
    bad = tmp_path / "bad.lef"
    bad.write_text(text[:m.start()] + moved + text[m.end():])
    diffs = lef.compare_lef(LEF, bad)
    assert diffs and any("PIN D" in d for d in diffs), diffs


def test_liberty_delay_halved(tmp_path):
    text = TT.read_text()
    m = re.search(r'(cell_rise \("del_3_3"\) \{.*?values\(")([\d.]+)', text, re.S)
    half = f"{float(m.group(2)) / 2:.6f}"
    bad = tmp_path / TT.name
    bad.write_text(text[:m.start(2)] + half + text[m.end(2):])
    assert liberty.compare_liberty(TT, TT, CELL) == []
    probs = liberty.compare_liberty(TT, bad, CELL)
    assert probs and "cell_rise[0,0]" in probs[0], probs


def test_verilog_delays_come_from_liberty(tmp_path):
    v = LIB / CELL / f"{CELL}.v"
    assert verilog.check_model_delays(v, TT, CELL) == []
    text = v.read_text()
    m = re.search(r"\(D => Q\) = \(([-\d.]+),", text)
    bad = tmp_path / "bad.v"
    bad.write_text(text[:m.start(1)] + f"{float(m.group(1)) * 2:.4f}" + text[m.end(1):])
    assert verilog.check_model_delays(bad, TT, CELL)
