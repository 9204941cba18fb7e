"""The .mag written by riglet loads in Magic with the same DRC count and netlist as the GDS."""
import shutil
from pathlib import Path

from magic_run import drc_and_extract
from riglet.cells import TAP, dicelat
from riglet.signoff import drc, lvs


def _mag_run(mag, top, rundir):
    rundir.mkdir(parents=True)
    shutil.copy(mag, rundir / f"{top}.mag")
    return drc_and_extract(rundir, f"load {top}", f"{top}.spice")


def test_mag_same_drc_and_netlist(built, tmp_path):
    for top in (dicelat.NAME, TAP):
        b = built[top]
        n_mag, sp_mag = _mag_run(b["mag"], top, tmp_path / f"mag_{top}")
        n_gds = drc.magic_drc(b["gds"], top, tmp_path / f"gds_{top}").count
        print(top, "DRC lone cell: mag", n_mag, "gds", n_gds)
        assert n_mag == n_gds
        if top == dicelat.NAME:
            res = lvs.lvs(sp_mag, top, b["cdl"], top, tmp_path / f"lvs_{top}")
            assert res.ok, res.details


def test_broken_mag_is_seen(built, tmp_path):
    # a .mag with one contact dropped must not pass for the cell
    text = Path(built[dicelat.NAME]["mag"]).read_text().splitlines()
    i = text.index("<< polycont >>")
    del text[i + 1]
    bad = tmp_path / "bad.mag"
    bad.write_text("\n".join(text) + "\n")
    _, sp = _mag_run(bad, dicelat.NAME, tmp_path / "bad")
    res = lvs.lvs(sp, dicelat.NAME, built[dicelat.NAME]["cdl"], dicelat.NAME, tmp_path / "lvs_bad")
    assert not res.ok
