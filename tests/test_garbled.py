"""Each gate fails on a garbled input: an empty report, a truncated file, an
unparsed line, a result with a figure missing. (Missing reports and files:
tests/test_signoff_drc.py, test_signoff_lvs.py; missing tools:
tests/test_tools_missing.py.)"""
import json
import re
from pathlib import Path

import pytest

from riglet.paths import LIB
from riglet.signoff import lef, liberty, lvs, sim, sta, verilog
from riglet.signoff._tools import SignoffError

LATCH = "riglet_dicelat_1"
VOTER = "riglet_maj3_1"


def test_lvs_json_truncated_or_without_a_verdict(tmp_path):
    good = [{"name": ["a", "a"], "devices": [[["n", 2]], [["n", 2]]], "nets": [3, 3],
             "pins": [["A", "B"], ["A", "B"]]}]
    (tmp_path / "ok.json").write_text(json.dumps(good))
    assert lvs.judge(tmp_path / "ok.json").ok
    text = json.dumps(good)
    (tmp_path / "cut.json").write_text(text[: len(text) // 2])
    assert not lvs.judge(tmp_path / "cut.json").ok
    (tmp_path / "noname.json").write_text(json.dumps([{"devices": good[0]["devices"]}]))
    assert not lvs.judge(tmp_path / "noname.json").ok
    (tmp_path / "nopin.json").write_text(json.dumps(
        [{**good[0], "pins": [["A", "(no matching pin)"], ["A", "B"]]}]))
    assert not lvs.judge(tmp_path / "nopin.json").ok


def test_ngspice_output_unparsed_fails_the_function_check():
    # a value ngspice could not measure prints empty: the sample is missing, not 0
    assert sim.parse_results("RIG s0_0 \nRIG s1_0 1.7e+00\nRIG junk\n") == {"s1_0": 1.7}


def test_liberty_truncated_fails_the_compare(tmp_path):
    lib = LIB / VOTER / liberty.liberty_name(VOTER, "tt")
    text = lib.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(Exception):
        liberty.compare_liberty(lib, cut, VOTER)
    # a figure removed is a problem, not a pass
    gone = tmp_path / "gone.lib"
    gone.write_text(re.sub(r"\s*rise_capacitance : [\d.]+;", "", text, count=1))
    assert any("only in a" in p for p in liberty.compare_liberty(lib, gone, VOTER))
    empty = tmp_path / "empty.lib"
    empty.write_text("")
    with pytest.raises(Exception):
        liberty.compare_liberty(lib, empty, VOTER)


def test_verilog_without_specify_fails(tmp_path):
    v = LIB / VOTER / f"{VOTER}.v"
    bad = tmp_path / "bad.v"
    bad.write_text(re.sub(r"  specify\n.*?  endspecify\n", "", v.read_text(), flags=re.S))
    probs = verilog.check_model_delays(bad, LIB / VOTER / liberty.liberty_name(VOTER, "tt"), VOTER)
    assert len(probs) == 6 and all("missing" in p for p in probs)


def test_sta_output_without_the_link_line_fails(tmp_path, monkeypatch):
    """A run that prints arcs but no RIG_LINKED (e.g. a stand-in sta) fails."""
    assert sta.parse_dcalc("garbage\nDelay = x\n") == {}
    lib = tmp_path / "empty.lib"
    lib.write_text("")
    r = sta.run_sta(lib, VOTER, workdir=tmp_path / "run")
    assert not r.passed


def test_lef_garbled_fails_the_compare(tmp_path):
    good = LIB / VOTER / f"{VOTER}.lef"
    text = good.read_text()
    cut = tmp_path / "cut.lef"
    cut.write_text(text[: len(text) // 2])
    try:
        diffs = lef.compare_lef(good, cut)
    except Exception:
        return
    assert diffs
