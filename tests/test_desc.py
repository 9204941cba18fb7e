"""Cell descriptions (riglet.cells.desc): every sign-off step reads them, no
sign-off module names a cell, and what is derived from them by code (vectors,
Liberty function, side inputs, STA arcs) is right on the voter and the latch."""
import itertools
import re
from pathlib import Path

import pytest

from riglet import cells
from riglet.cells.desc import SUPPLY, Arc, Desc, Pin, describe, liberty_function
from riglet.netlist import spec
from riglet.signoff import liberty, sim, sta, verilog

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("cell", list(cells.CELLS))
def test_description_matches_the_device_table(cell):
    d = describe(cell)
    s = spec(cell)
    assert d.name == cell
    assert d.inputs == s["inputs"] and d.outputs == s["outputs"]
    # signal pins in the CDL's port order; the supplies are the kit's four
    assert [p for p in s["ports"] if p not in SUPPLY] == [p.name for p in d.pins]
    assert sorted(p for p in s["ports"] if p in SUPPLY) == sorted(SUPPLY)
    assert (d.kind == "physical") == (not d.pins)
    for a in d.arcs:
        assert a.related in d.inputs and a.pin in d.inputs + d.outputs


def test_no_signoff_module_names_a_cell():
    names = [c for c in cells.CELLS] + ["dicelat", "maj3"]
    hits = []
    for p in sorted((ROOT / "riglet" / "signoff").rglob("*")):
        if p.is_file() and p.suffix in (".py", ".tcl", ".spice"):
            text = p.read_text()
            hits += [f"{p.name}: {n}" for n in names if n in text]
    assert hits == []


def test_unknown_cell_is_named():
    with pytest.raises(KeyError, match="nosuch"):
        describe("nosuch")


def test_liberty_function_from_the_model():
    assert liberty_function("(A & B) | (A & C) | (B & C)") == "(A & B) | (A & C) | (B & C)"
    assert liberty_function("~(A ^ B)") == "!(A ^ B)"
    with pytest.raises(ValueError):
        liberty_function("A ? B : C")
    assert describe("riglet_maj3_1").assigns() == {"X": "(A & B) | (A & C) | (B & C)"}


def _check_walk(table, walk):
    n = len(next(iter(table)))
    flip = lambda v, i: tuple(b ^ (k == i) for k, b in enumerate(v))
    assert walk[0] == (0,) * n
    assert all(sum(a != b for a, b in zip(u, w)) == 1 for u, w in zip(walk, walk[1:]))
    assert set(walk) == set(table)
    need = {(v, flip(v, i)) for v in table for i in range(n) if table[v] != table[flip(v, i)]}
    taken = set(zip(walk, walk[1:]))
    assert need <= taken, sorted(need - taken)


def test_comb_vectors_cover_every_vector_and_output_changing_step():
    maj = {v: (int(sum(v) >= 2),) for v in itertools.product((0, 1), repeat=3)}
    w = sim.comb_vectors(maj)
    _check_walk(maj, w)
    # 12 directed transitions change X; every one is in the walk
    assert sum(1 for u, v in zip(w, w[1:]) if maj[u] != maj[v]) >= 12
    # another function, two outputs, unequal in its inputs: same guarantees
    other = {v: (v[0] & ~v[1] & 1, v[2] | v[3]) for v in itertools.product((0, 1), repeat=4)}
    _check_walk(other, sim.comb_vectors(other))


def test_voter_model_truth_table(tmp_path):
    t = verilog.truth_table("riglet_maj3_1", tmp_path)
    assert t == {v: (int(sum(v) >= 2),) for v in itertools.product((0, 1), repeat=3)}


def test_voter_side_inputs(tmp_path):
    s = liberty.sensitisation("riglet_maj3_1", tmp_path)
    assert s == {("A", "X"): ({"B": 0, "C": 1}, "positive_unate"),
                 ("B", "X"): ({"A": 0, "C": 1}, "positive_unate"),
                 ("C", "X"): ({"A": 0, "B": 1}, "positive_unate")}


def test_wrong_sense_in_a_description_is_refused(tmp_path, monkeypatch):
    mod = cells.CELLS["riglet_maj3_1"]
    bad = Desc(**{**mod.DESC.__dict__,
                  "arcs": (Arc("A", "X", "negative_unate", "combinational"),)})
    monkeypatch.setattr(mod, "DESC", bad)
    with pytest.raises(ValueError, match="negative_unate"):
        liberty.sensitisation("riglet_maj3_1", tmp_path)


def test_sta_arcs_from_the_description():
    (ins, outs), report, expect = sta.cell_arcs("riglet_maj3_1")
    assert (ins, outs) == (["A", "B", "C"], ["X"])
    assert report == [("A", "X"), ("B", "X"), ("C", "X")]
    assert expect == ["A^->X^", "Av->Xv", "B^->X^", "Bv->Xv", "C^->X^", "Cv->Xv"]
    _p, report, expect = sta.cell_arcs("riglet_dicelat_1")
    assert report == [("D", "Q"), ("GATE", "Q"), ("GATE", "D")]
    assert set(expect) == {"D^->Q^", "Dv->Qv", "GATE^->Q^", "GATE^->Qv", "setup:GATEv->D^",
                           "setup:GATEv->Dv", "hold:GATEv->D^", "hold:GATEv->Dv"}


def test_voter_schematic_function_and_damaged_copies(tmp_path):
    """The voter's schematic passes the functional check at tt and ss; the
    output inverter's input moved to the pull-down's inner node N1 fails it."""
    from riglet import netlist
    sch, _ = netlist.schematic("riglet_maj3_1", tmp_path / "s.spice")
    r = sim.check_function(sch, "riglet_maj3_1", ("tt", "ss"), workdir=tmp_path / "ok")
    assert r.passed, r.summary()
    text = sch.read_text()
    # the inverter's devices are the only ones with drain X: their gate YN -> N1
    bad = re.sub(r"(\+ X )YN( V(?:GND|PWR) )", r"\1N1\2", text)
    assert bad != text
    p = tmp_path / "moved.spice"
    p.write_text(bad)
    r = sim.check_function(p, "riglet_maj3_1", ("tt",), workdir=tmp_path / "bad")
    assert not r.passed and r.mismatches["tt"]
