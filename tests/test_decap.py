"""riglet_decapdh and the bench of cells with no logic.

- the decap builds in both rule modes and matches its schematic in LVS in both;
  damaged copies (a gate's only contact removed, a gate tied to the wrong rail) fail;
- the capacitance bench measures plain capacitors (cases in tests/cases/decap_bench/)
  within 1 %, subtracts a known leakage, and the committed-value comparison passes
  just inside 1 % and fails just outside it on each side and at double the value;
  a cell below the stated minimum fails;
- the Liberty of each physical cell (decap, tap) parses and OpenSTA reads it.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import damage_decap  # noqa: E402

from riglet.build import build_cell  # noqa: E402
from riglet.cells import decapdh  # noqa: E402
from riglet.signoff import decap, extract, liberty, lvs  # noqa: E402
from riglet.tech.rules import MODES, Rules  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "decap_bench"
CELL = decapdh.NAME


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    root = tmp_path_factory.mktemp("decap")
    return {m: build_cell(CELL, m, root / m) for m in MODES}, root


@pytest.mark.parametrize("mode", MODES)
def test_builds_and_matches_lvs(builds, mode):
    out, root = builds
    b = out[mode]
    assert b["layout"].size == (decapdh.WIDTH, 5440)
    assert decapdh.WIDTH == 12 * 460
    sp = extract.extract_lvs(b["gds"], CELL, root / f"lvs_{mode}")
    r = lvs.lvs(sp, CELL, b["cdl"], CELL, root / f"lvs_{mode}")
    assert r.ok, r.details


def test_relaxed_single_cut_is_recorded(builds):
    out, _ = builds
    kit_notes = out["kit"]["notes"].read_text()
    relaxed_notes = out["relaxed"]["notes"].read_text()
    assert "single " not in kit_notes             # every contact doubled in kit mode
    assert "single licon1/diff" in relaxed_notes   # the 0.60 um n diffusion holds one cut there


@pytest.mark.parametrize("damage", damage_decap.DAMAGES)
def test_damaged_copy_fails_lvs(builds, tmp_path, damage):
    out, _ = builds
    g = damage_decap.write(Rules("kit"), damage, tmp_path / f"{CELL}.gds")
    sp = extract.extract_lvs(g, CELL, tmp_path / "ext")
    r = lvs.lvs(sp, CELL, out["kit"]["cdl"], CELL, tmp_path / "lvs")
    assert not r.ok, f"{damage}: LVS passed: {r.summary}"


# ---------------------------------------------------------------- the bench
CAPS = {"cap_100f": 100.0, "cap_200f": 200.0, "cap_100p9f": 100.9, "cap_101p1f": 101.1,
        "cap_99p1f": 99.1, "cap_98p9f": 98.9}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """tt figures of every case (two sessions at a time), and both corners of the 100 fF one."""
    d = tmp_path_factory.mktemp("bench")
    jobs = [(n, ("tt",)) for n in CAPS if n != "cap_100f"] + [("cap_100f", ("tt", "ss")),
                                                              ("cap_100f_r1g", ("tt",))]
    with ThreadPoolExecutor(2) as ex:
        futs = {n: ex.submit(decap.measure, CASES / f"{n}.spice", "capdut", c, d / n, 1)
                for n, c in jobs}
        return {n: f.result() for n, f in futs.items()}


def test_known_capacitor_within_1pct(measured):
    for corner in ("tt", "ss"):
        f = measured["cap_100f"][corner]
        assert abs(f.cap_ff - 100.0) <= 1.0, f
        assert abs(f.leak_na) < 1e-3, f
    for n, c in CAPS.items():
        assert abs(measured[n]["tt"].cap_ff - c) <= 0.01 * c, (n, measured[n])


def test_leakage_is_measured_and_subtracted(measured):
    f = measured["cap_100f_r1g"]["tt"]
    assert abs(f.leak_na - 1.8) <= 0.018, f          # 1.80 V over 1 Gohm
    assert abs(f.leak_nw - 3.24) <= 0.0324, f
    assert abs(f.cap_ff - 100.0) <= 1.0, f             # the leakage charge is not capacitance


@pytest.mark.parametrize("case,ok", [("cap_100f", True), ("cap_100p9f", True), ("cap_99p1f", True),
                                     ("cap_101p1f", False), ("cap_98p9f", False),
                                     ("cap_200f", False)])
def test_committed_comparison(measured, case, ok):
    committed = decap.record("capdut", 1.0, {"tt": measured["cap_100f"]["tt"]})
    got = decap.record("capdut", 1.0, {"tt": measured[case]["tt"]})
    probs = decap.compare(got, committed)
    assert (not probs) == ok, (case, probs)


def test_below_minimum_fails(measured):
    kit = {"tt": measured["cap_200f"]["tt"]}       # a "kit" cell of 200 fF per um^2
    committed = decap.record("capdut", 1.0, {"tt": measured["cap_100f"]["tt"]}, kit, 1.0)
    ok, fig = decap.check_record(committed, committed)
    assert not ok and "below the minimum" in fig, fig
    kit = {"tt": measured["cap_98p9f"]["tt"]}
    committed = decap.record("capdut", 1.0, {"tt": measured["cap_100f"]["tt"]}, kit, 1.0)
    ok, fig = decap.check_record(committed, committed)
    assert ok, fig


def test_committed_decap_record_meets_its_minimum():
    rec = decap.read_committed(ROOT / "lib" / CELL / decap.json_name(CELL))
    ok, fig = decap.check_record(rec, rec)
    assert ok, fig
    for cn, f in rec["corners"].items():
        assert f["cap_fF_per_um2"] > rec["kit"]["corners"][cn]["cap_fF_per_um2"]


# ---------------------------------------------------------------- Liberty
@pytest.mark.parametrize("cell", [CELL, "riglet_tapdh"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_physical_liberty_parses(cell, corner, tmp_path):
    lib = ROOT / "lib" / cell / liberty.liberty_name(cell, corner)
    f = liberty.read_figures(lib, cell)
    assert f["cell/area"] == pytest.approx(5.44 * (12 if cell == CELL else 2) * 0.46, abs=1e-3)
    assert f["cell/cell_leakage_power"] >= 0
    ok, fig = decap.sta_reads(lib, cell, tmp_path)
    assert ok, fig
