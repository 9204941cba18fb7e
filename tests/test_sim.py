"""Functional ngspice check vs the Verilog model; damaged copies caught."""
from pathlib import Path

import pytest

from riglet import netlist
from riglet.cells.desc import describe
import damage_netlist as damage
from riglet.signoff import sim, verilog

CELL = "riglet_dicelat_1"


@pytest.fixture(scope="module")
def sch(tmp_path_factory):
    p, _ = netlist.schematic(CELL, tmp_path_factory.mktemp("sch") / "s.spice")
    return p


VECTORS = describe(CELL).vectors


def test_vectors_cover_the_latch():
    v = VECTORS
    # at most one input changes per step (no D/GATE race)
    assert all(sum(a != b for a, b in zip(v[k], v[k - 1])) <= 1 for k in range(1, len(v)))
    # transparent with both values, hold with both values while D toggles
    assert {(0, 1), (1, 1)} <= set(v)


def test_verilog_expected_samples(tmp_path):
    exp = [s[0] for s in verilog.run_vectors(VECTORS, sim.PERIOD, sim.SAMPLE_AT, tmp_path, CELL)]
    # the model itself, folded in Python (latch: follow while GATE, else hold)
    q, ref = "x", []
    for d, g in VECTORS:
        q = str(d) if g else q
        ref.append(q)
    assert exp == ref
    held = [k for k, (d, g) in enumerate(VECTORS) if not g and exp[k] != str(d)]
    assert held, "vectors must show D changing while the latch holds"


def test_function_passes_tt_ss(sch, tmp_path):
    r = sim.check_function(sch, CELL, workdir=tmp_path)
    assert r.passed, r.summary()
    assert set(r.samples) == {"tt", "ss"}


def test_ports_connected_by_name(sch, tmp_path):
    # Extracted netlists list ports in another order: reorder and re-check.
    t = sch.read_text().replace("+ D GATE VGND VNB VPB VPWR Q", "+ VPWR Q VNB GATE VGND D VPB")
    p = tmp_path / "reordered.spice"
    p.write_text(t)
    assert sim.dut_line(p, CELL).split()[1:-1] == ["vpwr", "q", "0", "gate", "0", "d", "vpwr"]


def test_unknown_port_fails(sch, tmp_path):
    p = tmp_path / "extra.spice"
    p.write_text(sch.read_text().replace("+ D GATE VGND", "+ D GATE VSUBS VGND"))
    r = sim.check_function(p, CELL, corners=("tt",), workdir=tmp_path / "run")
    assert not r.passed and "VSUBS" in r.summary()


def test_swapped_d_gate_fails_function(sch, tmp_path):
    p = tmp_path / "swap.spice"
    p.write_text(damage.swap_nets(sch.read_text(), CELL, "D", "GATE"))
    r = sim.check_function(p, CELL, corners=("tt",), workdir=tmp_path / "run")
    assert not r.passed
    assert r.mismatches["tt"]


def test_cut_cross_coupling_needs_the_upset_check(sch, tmp_path):
    """A cut DICE keeper (MP_X1's gate off X4, left floating) does not change
    the latch's function -- the functional check passes it -- but a single
    node strike no longer recovers: check_upset catches it (so does LVS,
    see test_netlist)."""
    p = tmp_path / "cut.spice"
    p.write_text(damage.cut_gate(sch.read_text(), CELL, "X4", "X1", "X4_cut"))
    f = sim.check_function(p, CELL, corners=("tt",), workdir=tmp_path / "f")
    assert f.passed, "a cut keeper is not visible to the functional check"
    u = sim.check_upset(p, CELL, corners=("tt",), workdir=tmp_path / "u")
    assert not u.passed and u.failures["tt"], u.summary()


def test_upset_intact_recovers(sch, tmp_path):
    u = sim.check_upset(sch, CELL, corners=("tt", "ss"), workdir=tmp_path)
    assert u.passed, u.summary()


def test_storage_nodes_found_by_structure(sch, tmp_path):
    """Extracted netlists name storage nets a_<x>_<y> and split them into
    RC sub-nodes: map_storage finds them from the device structure."""
    import re
    ren = {"X1": "a_1_1", "X2": "a_2_2", "X3": "a_3_3", "X4": "a_4_4", "GN": "a_5_5", "DN": "a_6_6"}
    t = sch.read_text()
    k = [0]

    def sub(m):
        k[0] += 1
        return f"{ren[m.group(1)]}.t{k[0]}"
    t = re.sub(r"\b(X[1-4]|GN|DN)\b(?=[ \n])", sub, t)
    p = tmp_path / "anon.spice"
    p.write_text(t)
    m = sim.map_storage(p, CELL)
    assert {n: sim._base(v) for n, v in m.items()} == {n: ren[n] for n in ("X1", "X2", "X3", "X4")}
