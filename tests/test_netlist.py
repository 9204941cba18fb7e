"""riglet.netlist: Hdl21 and plain writers agree; CDL for netgen; damage."""
import shutil
import subprocess
from pathlib import Path

import pytest

from riglet import kit, netlist
import damage_netlist as damage
from riglet.netlist import table

CELL = "riglet_dicelat_1"


def _devs(path, cell=CELL):
    return netlist.devices_of(netlist.read_subckt(Path(path), cell))


@pytest.fixture(scope="module")
def hdl21_sp(tmp_path_factory):
    assert netlist.hdl21_python(), "no Hdl21 venv (.hdl21-venv): make hdl21-venv"
    return netlist.write_hdl21(CELL, tmp_path_factory.mktemp("h") / "h.spice")


def test_table_is_the_specified_circuit():
    devs = {d["name"]: d for d in table.CELLS[CELL]["devices"]}
    assert len(devs) == 26
    assert table.CELLS[CELL]["ports"] == ["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"]
    # DICE: Xi pulled up by X(i-1), down by X(i+1)
    for i in range(1, 5):
        assert devs[f"MP_X{i}"]["g"] == f"X{(i - 2) % 4 + 1}"
        assert devs[f"MN_X{i}"]["g"] == f"X{i % 4 + 1}"
    for i, src in ((1, "DB"), (2, "DN"), (3, "DB"), (4, "DN")):
        assert (devs[f"MNT{i}"]["g"], devs[f"MPT{i}"]["g"]) == ("GATE", "GN")
        assert devs[f"MNT{i}"]["s"] == devs[f"MPT{i}"]["s"] == src
    for d in devs.values():
        assert d["b"] == ("VNB" if d["kind"] == "n" else "VPB")


@pytest.mark.parametrize("cell", sorted(table.CELLS))
def test_hdl21_and_plain_agree(cell, tmp_path):
    assert netlist.hdl21_python(), "no Hdl21 venv (.hdl21-venv): make hdl21-venv"
    h = netlist.write_hdl21(cell, tmp_path / "h.spice")
    p = netlist.write_plain(cell, tmp_path / "p.spice")
    sh, sp = netlist.read_subckt(h, cell), netlist.read_subckt(p, cell)
    assert sh.ports == sp.ports == table.CELLS[cell]["ports"]
    assert netlist.devices_of(sh) == netlist.devices_of(sp)
    assert len(netlist.devices_of(sh)) == len(table.CELLS[cell]["devices"])


def test_schematic_prefers_hdl21(tmp_path):
    p, src = netlist.schematic(CELL, tmp_path / "s.spice")
    assert src == ("hdl21" if netlist.hdl21_python() else "plain")
    p2, src2 = netlist.schematic(CELL, tmp_path / "f.spice", prefer="plain")
    assert src2 == "plain" and _devs(p) == _devs(p2)


def test_cdl_form():
    text = netlist.cdl(CELL)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == ".SUBCKT riglet_dicelat_1 D GATE VGND VNB VPB VPWR Q"
    devs = [l for l in lines if l.startswith("X")]
    assert len(devs) == 26
    for l in devs:
        fingers = " w=1.3 l=0.15 nf=2 m=1" if l.split()[0] in ("XMNQ", "XMPQ") else " w=0.65 l=0.15 nf=1 m=1"
        assert "'" not in l and fingers in l
        assert ("sky130_fd_pr__nfet_01v8 " in l) or ("sky130_fd_pr__pfet_01v8_hvt " in l)
    tap = netlist.cdl("riglet_tapdh").splitlines()
    assert tap[0].startswith("*") and tap[1] == ".SUBCKT riglet_tapdh VGND VNB VPB VPWR"
    assert not [l for l in tap if l.startswith("X")]


def test_cdl_same_devices_as_table(tmp_path):
    p = tmp_path / "c.cdl"
    p.write_text(netlist.cdl(CELL))
    want = sorted((d["name"], table.MODELS[d["kind"]], *sorted((d["d"], d["s"]))[:1],
                   d["g"], *sorted((d["d"], d["s"]))[1:], d["b"], d["w"], d["l"],
                   d["nf"], d["m"]) for d in table.CELLS[CELL]["devices"])
    assert _devs(p) == want


def _netgen(tmp_path, a, b):
    setup = kit.netgen_setup()
    subprocess.run(["netgen", "-batch", "lvs", f"{a} {CELL}", f"{b} {CELL}",
                    str(setup), "lvs.out", "-json"], cwd=tmp_path,
                   capture_output=True, text=True, timeout=120)
    return (tmp_path / "lvs.out").read_text()


def test_netgen_cdl_matches_schematic_and_catches_damage(tmp_path):
    sch, _ = netlist.schematic(CELL, tmp_path / "s.spice")
    cdl = tmp_path / "c.cdl"
    cdl.write_text(netlist.cdl(CELL))
    out = _netgen(tmp_path, sch, cdl)
    assert "Circuits match uniquely." in out and "Property errors" not in out
    # A cut cross-coupling (MP_X1 gate off X4) is an LVS mismatch.
    cut = tmp_path / "cut.spice"
    cut.write_text(damage.cut_gate(sch.read_text(), CELL, "X4", "X1", "X4_cut"))
    out = _netgen(tmp_path, cut, cdl)
    assert "Circuits match uniquely." not in out
    sw = tmp_path / "sw.spice"
    sw.write_text(damage.swap_nets(sch.read_text(), CELL, "D", "GATE"))
    out = _netgen(tmp_path, sw, cdl)
    assert "Circuits match uniquely." not in out


def test_damage_helpers(tmp_path):
    sch, _ = netlist.schematic(CELL, tmp_path / "s.spice")
    t = sch.read_text()
    sw = netlist.read_subckt(damage.swap_nets(t, CELL, "D", "GATE"), CELL)
    assert sw.ports == table.CELLS[CELL]["ports"]
    g = {e.name[1:]: e.nets for e in sw.elements}
    assert g["MN0"][1] == "D" and g["MN1"][1] == "GATE" and g["MNT1"][1] == "D"
    cut = netlist.read_subckt(damage.cut_gate(t, CELL, "X4", "X1", "newnet"), CELL)
    g = {e.name[1:]: e.nets for e in cut.elements}
    assert g["MP_X1"][1] == "newnet" and g["MN_X4"][1] == "X1"
    with pytest.raises(ValueError):
        damage.cut_gate(t, CELL, "X4", "X2", "n")
