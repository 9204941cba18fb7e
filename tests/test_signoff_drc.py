"""DRC checkers: a planted spacing error must be counted by both tools, clean
layouts must give 0, and a missing file or top cell is an error (never 0)."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import signoff_layouts as L  # noqa: E402

from riglet.signoff import context, drc  # noqa: E402
from riglet.signoff._tools import SignoffError  # noqa: E402


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    d = tmp_path_factory.mktemp("drc")
    return dict(d=d, good=L.met1_pair(d / "good.gds", gap=0.20),
                bad=L.met1_pair(d / "bad.gds", gap=0.10),
                inv=L.inverter(d / "inv.gds"), tap=L.tap(d / "tap.gds"))


@pytest.mark.parametrize("check", [drc.magic_drc, drc.klayout_drc])
def test_spacing_cut_caught_and_clean_passes(work, check):
    d = work["d"]
    bad = check(work["bad"], "m1pair", d / f"bad_{check.__name__}")
    good = check(work["good"], "m1pair", d / f"good_{check.__name__}")
    assert bad.count > 0 and not bad.ok, bad
    assert good.count == 0 and good.ok, good.errors
    assert sum(bad.by_rule.values()) == bad.count
    if check is drc.klayout_drc:
        assert any(r.startswith("m1.") for r in bad.by_rule), bad.by_rule


@pytest.mark.parametrize("check", [drc.magic_drc, drc.klayout_drc])
def test_missing_file_or_top_is_an_error(work, check):
    d = work["d"]
    with pytest.raises(SignoffError):
        check(d / "no_such.gds", "m1pair", d / "x1")
    with pytest.raises(SignoffError):
        check(work["good"], "no_such_cell", d / "x2")


def test_lone_cell_fails_full_drc_but_passes_between_taps(work):
    """drc(full) sees the latch-up/tap rules: the lone inverter fails, with taps it is clean."""
    d = work["d"]
    lone = drc.magic_drc(work["inv"], "rinv", d / "lone")
    assert lone.count > 0 and any("LU." in r for r in lone.by_rule), lone.by_rule
    ctx = context.between_taps(work["inv"], "rinv", work["tap"], "rtap", d / "ctx.gds")
    arr = context.abutment_array(work["inv"], "rinv", work["tap"], "rtap", d / "arr.gds")
    for gds, top in ((ctx, "rinv_ctx"), (arr, "rinv_array")):
        for check in (drc.magic_drc, drc.klayout_drc):
            r = check(gds, top, d / f"{top}_{check.__name__}")
            assert r.count == 0, (top, r.tool, r.errors[:5])


def test_lyrdb_reader_rejects_missing_and_empty(tmp_path):
    with pytest.raises(SignoffError):
        drc.read_lyrdb(tmp_path / "none.lyrdb")
    (tmp_path / "empty.lyrdb").write_text("")
    with pytest.raises(SignoffError):
        drc.read_lyrdb(tmp_path / "empty.lyrdb")
    (tmp_path / "junk.lyrdb").write_text("<html/>")
    with pytest.raises(SignoffError):
        drc.read_lyrdb(tmp_path / "junk.lyrdb")
