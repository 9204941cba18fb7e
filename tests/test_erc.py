"""Electrical rule check of the device tables (riglet.netlist.erc): every
shipped table passes; a damaged copy of a table for each rule is refused,
naming the net, and stops the build before any layout."""
import copy

import pytest

from riglet.netlist import erc, table


@pytest.mark.parametrize("cell", sorted(table.CELLS))
def test_shipped_tables_pass(cell):
    assert erc.problems(table.CELLS[cell]) == []


def _latch():
    return copy.deepcopy(table.CELLS["riglet_dicelat_1"])


def _dev(spec, name):
    return next(d for d in spec["devices"] if d["name"] == name)


def test_undriven_gate_net_is_refused():
    s = _latch()
    _dev(s, "MN2")["g"] = "FLOAT"           # DB's pull-down gated by a net nothing drives
    _dev(s, "MP2")["g"] = "FLOAT"
    p = erc.problems(s)
    assert any("net FLOAT" in x and "driven by nothing" in x for x in p), p


def test_undriven_output_is_refused():
    s = copy.deepcopy(table.CELLS["riglet_maj3_1"])
    for d in s["devices"]:
        if d["d"] == "X":
            d["d"] = "XI"                   # the inverter drives an inner net, not X
    p = erc.problems(s)
    assert any("net X: output port driven by no device" in x for x in p), p


def test_single_terminal_net_is_refused():
    s = copy.deepcopy(table.CELLS["riglet_maj3_1"])
    _dev(s, "MNB1")["d"] = "N1_OPEN"        # the series node split: N1 and N1_OPEN dangle
    p = erc.problems(s)
    assert any("net N1_OPEN: a single terminal" in x for x in p), p
    assert any("net N1: a single terminal" in x for x in p), p


@pytest.mark.parametrize("kind,body", [("n", "VPB"), ("p", "VNB"), ("n", "VGND")])
def test_body_off_its_pin_is_refused(kind, body):
    s = copy.deepcopy(table.CELLS["riglet_maj3_1"])
    d = next(d for d in s["devices"] if d["kind"] == kind)
    d["b"] = body
    p = erc.problems(s)
    assert any(f"net {body}: body of {d['name']}" in x for x in p), p


def test_build_stops_on_an_erc_violation(tmp_path, monkeypatch):
    from riglet.build import build_cell
    s = _latch()
    _dev(s, "MN2")["g"] = "FLOAT"
    monkeypatch.setitem(table.CELLS, "riglet_dicelat_1", s)
    with pytest.raises(erc.ERCError, match="net FLOAT"):
        build_cell("riglet_dicelat_1", root=tmp_path)
    assert not (tmp_path / "riglet_dicelat_1" / "riglet_dicelat_1.gds").exists()
