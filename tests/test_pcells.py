"""Primitive PCells: rule-clean in the kit's KLayout deck, doubled cuts where
they fit (a reason recorded where not), and their .mag gives Magic the same
DRC count and the same extracted devices as their GDS."""
import re

import pytest

from magic_run import drc_and_extract
from riglet.pcell.geom import Layout
from riglet.pcell.magwrite import write_mag
from riglet.pcell.mos import mos
from riglet.pcell.tap import tie
from riglet.pcell.via import via_stack
from riglet.signoff import drc
from riglet.tech.rules import MODES, Rules


def _magic(rundir, load):
    n, sp = drc_and_extract(rundir, load)
    devs = sorted(re.sub(r"^X\S+ ", "", l) for l in sp.read_text().splitlines() if l.startswith("X"))
    return n, devs


def _pcells(r):
    out = {"nfet_nf3": mos(r, "n", 650, 150, nf=3), "pfet_nf2": mos(r, "p", 650, 150, nf=2)}
    t = Layout("ptie")
    t.place(tie(r, "p", 0, 0, 590, 410))
    out["ptie"] = t
    v = Layout("via")
    v.place(via_stack(r, 0, 0, 700, 320, top="met2"))
    out["via_li_m2"] = v
    return out


@pytest.mark.parametrize("mode", MODES)
def test_pcells_clean_and_mag_equals_gds(mode, tmp_path):
    for name, lay in _pcells(Rules(mode)).items():
        lay.name = name
        gds = lay.write_gds(tmp_path / f"{name}.gds")
        k = drc.klayout_drc(gds, name, tmp_path / f"k_{name}")
        assert k.count == 0, (name, k.by_rule)
        (tmp_path / f"m_{name}").mkdir()
        write_mag(lay, tmp_path / f"m_{name}" / f"{name}.mag")
        n_mag, d_mag = _magic(tmp_path / f"m_{name}", f"load {name}")
        n_gds, d_gds = _magic(tmp_path / f"g_{name}", f"gds read {gds}\nload {name}")
        assert n_mag == n_gds, (name, n_mag, n_gds)
        assert d_mag == d_gds, (name, d_mag, d_gds)
        if name.startswith(("nfet", "pfet")):
            nf = int(name[-1])
            assert len(d_gds) == nf and all("w=0.65 l=0.15" in d for d in d_gds), d_gds


def test_cuts_doubled_where_they_fit():
    r = Rules("kit")
    m = mos(r, "n", 650, 150, nf=1)
    assert len(m.rects["licon1"]) == 2 * 2 + 1      # two cuts per diffusion column, one on the gate
    assert any("one licon" in n for n in m.notes)    # the gate contact's reason is recorded
    narrow = mos(r, "n", 420, 150, nf=1)
    assert any("holds one cut" in n for n in narrow.notes)
    v = via_stack(r, 0, 0, 700, 290)
    assert len(v.rects["mcon"]) == 2 and not v.notes
    v1 = via_stack(r, 0, 0, 290, 290)
    assert len(v1.rects["mcon"]) == 1 and v1.notes
