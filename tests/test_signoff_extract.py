"""Extraction: the netlist exists, names the top cell with its ports, and
carries the devices; a wrong top name is an error."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import signoff_layouts as L  # noqa: E402

from riglet.signoff import extract  # noqa: E402
from riglet.signoff._tools import SignoffError  # noqa: E402

PORTS = {"A", "Y", "VGND", "VPWR", "VPB", "VNB"}


def test_extract_lvs_and_rc(tmp_path):
    g = L.inverter(tmp_path / "inv.gds")
    s = extract.extract_lvs(g, "rinv", tmp_path / "lvs")
    assert s.name == "rinv.spice"
    assert set(extract.subckt_ports(s, "rinv")) == PORTS
    text = s.read_text()
    assert re.search(r"^X\S* .*sky130_fd_pr__nfet_01v8 ", text, re.M)
    assert re.search(r"^X\S* .*sky130_fd_pr__pfet_01v8_hvt ", text, re.M)
    rc = extract.extract_rc(g, "rinv", tmp_path / "rc")
    assert rc.name == "rinv.rc.spice"
    assert set(extract.subckt_ports(rc, "rinv")) == PORTS
    assert re.search(r"^C\S+ ", rc.read_text(), re.M)  # parasitic capacitors present


def test_extract_errors(tmp_path):
    g = L.inverter(tmp_path / "inv.gds")
    with pytest.raises(SignoffError):
        extract.extract_lvs(g, "nope", tmp_path / "a")
    with pytest.raises(SignoffError):
        extract.extract_rc(tmp_path / "missing.gds", "rinv", tmp_path / "b")
