"""Independent timing bench (tests/bench/indep_timing.py) against the shipped Liberty.

The bench shares no code or deck text with riglet's characteriser. The latch is
built and RC-extracted once for this module; each corner is one ngspice session.
Anything that cannot be measured or read is a failure, never a skip.
"""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import indep_timing as bench  # noqa: E402
from bench.indep_timing import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LATCH = "riglet_dicelat_1"
VOTER = "riglet_maj3_1"
LIBFILE = {"tt": "{cell}__tt_025C_1v80.lib", "ss": "{cell}__ss_100C_1v60.lib"}
I, J = 1, 1                       # table point [1,1]
SLEW, LOAD = 0.1224745, 0.0034216  # its index_1[1] (ns, 20-80 %) and index_2[1] (pF)


def shipped_lib(cell, corner):
    return ROOT / "lib" / cell / LIBFILE[corner].format(cell=cell)


def latch_truth(D, GATE):
    """Q of an active-high latch: follows D when GATE=1, holds otherwise."""
    return D if GATE else "hold"


def maj3_truth(A, B, C):
    return int(A + B + C >= 2)


def _extract(built, cell, root):
    """RC extraction of the cell as built once for the test session (conftest)."""
    from riglet.signoff.extract import extract_rc
    return extract_rc(built[cell]["gds"], cell, root / "ext")


@pytest.fixture(scope="module")
def latch_netlist(built, tmp_path_factory):
    return _extract(built, LATCH, tmp_path_factory.mktemp("indep_latch"))


@pytest.fixture(scope="module")
def latch_arcs():
    arcs = [bench.sensitise(latch_truth, ["D", "GATE"], "D", "Q")]
    assert arcs[0].side == (("GATE", 1),) and arcs[0].positive
    return arcs


@pytest.fixture(scope="module")
def latch_figures(latch_netlist, latch_arcs, tmp_path_factory):
    """{corner: {(P, O, table): ns}}: one ngspice session per corner."""
    work = tmp_path_factory.mktemp("indep_latch_runs")
    return {c: bench.measure_arcs(latch_netlist, LATCH, c, latch_arcs, SLEW, LOAD, work)
            for c in ("tt", "ss")}


# ------------------------------------------------------------ pure Python parts
def test_sensitising_rule():
    inputs = ["A", "B", "C"]
    got = {a.pin: (dict(a.side), a.positive) for a in bench.arcs_from_truth(maj3_truth, inputs, "X")}
    assert got == {"A": ({"B": 0, "C": 1}, True), "B": ({"A": 0, "C": 1}, True),
                   "C": ({"A": 0, "B": 1}, True)}
    nand = {(a, b): int(not (a and b)) for a in (0, 1) for b in (0, 1)}
    a = bench.sensitise(nand, ["A", "B"], "A", "Y")
    assert a.side == (("B", 1),) and not a.positive
    a = bench.sensitise(latch_truth, ["D", "GATE"], "D", "Q")
    assert a.side == (("GATE", 1),) and a.positive
    with pytest.raises(BenchError):
        bench.sensitise(lambda A, B: A, ["A", "B"], "B", "Y")


def test_ports_by_name(tmp_path):
    n = tmp_path / "n.spice"
    n.write_text("* x\n.subckt cellx Q VGND\n+ D VPWR w=1\n.ends\n")
    assert bench.subckt_ports(n, "cellx") == ["Q", "VGND", "D", "VPWR"]
    with pytest.raises(BenchError):
        bench.subckt_ports(n, "celly")


# ------------------------------------------------------------ the latch, D -> Q
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_latch_d_to_q_matches_liberty(latch_figures, latch_arcs, corner):
    got = latch_figures[corner]
    lib = shipped_lib(LATCH, corner)
    assert set(got) == {("D", "Q", t) for t in bench.TABLES}
    for k, v in sorted(got.items()):
        ref = bench.liberty_point(lib, LATCH, k[0], k[1], k[2], I, J)
        print(f"{corner} {k[0]}->{k[1]} {k[2]}[{I},{J}]: bench {v:.6f} ns, Liberty {ref:.6f} ns "
              f"({100 * (v - ref) / ref:+.2f} %)")
    assert bench.compare(got, lib, LATCH, I, J, SLEW, LOAD, latch_arcs) == []


# ------------------------------------------------------------ damaged Liberty copies
BUG_HEADER = ("/* DELIBERATE TEST BUG: damaged copy written by tests/test_indep_timing.py;\n"
              "   {what}. Not a real Liberty. */\n")


def _comb_span(text, pin):
    """(start, end) of the combinational timing group of `pin` in the text."""
    m = re.search(rf'related_pin : "{pin}";\s*timing_sense : "\w+";\s*timing_type : "combinational";', text)
    assert m, "combinational group not found"
    nxt = text.find("timing ()", m.end())
    return m.start(), (nxt if nxt > 0 else len(text))


def _double_entry(text, pin, table, i, j):
    s, e = _comb_span(text, pin)
    t = text.index(f"{table} (", s)
    assert t < e
    v = text.index("values(", t)
    rows = list(re.finditer(r'"([^"]*)"', text[v:e]))
    row = rows[i]
    nums = list(re.finditer(r"[-\d.eE+]+", row.group(1)))
    num = nums[j]
    a = v + row.start(1) + num.start()
    b = v + row.start(1) + num.end()
    old = float(text[a:b])
    return text[:a] + f"{2 * old:.6f}" + text[b:], old


def _swap_rise_fall(text, pin):
    s, e = _comb_span(text, pin)
    mid = text[s:e].replace("cell_rise (", "@@TMP@@ (").replace("cell_fall (", "cell_rise (") \
        .replace("@@TMP@@ (", "cell_fall (")
    return text[:s] + mid + text[e:]


def test_doubled_delay_entry_fails(latch_figures, latch_arcs, tmp_path):
    src = shipped_lib(LATCH, "tt").read_text()
    bad, old = _double_entry(src, "D", "cell_rise", I, J)
    p = tmp_path / "doubled.lib"
    p.write_text(BUG_HEADER.format(what=f"D->Q cell_rise[{I},{J}] doubled from {old}") + bad)
    assert bench.liberty_point(p, LATCH, "D", "Q", "cell_rise", I, J) == pytest.approx(2 * old)
    probs = bench.compare(latch_figures["tt"], p, LATCH, I, J, SLEW, LOAD, latch_arcs)
    assert len(probs) == 1 and f"cell_rise[{I},{J}]" in probs[0], probs


def test_swapped_rise_fall_fails(latch_figures, latch_arcs, tmp_path):
    src = shipped_lib(LATCH, "tt").read_text()
    p = tmp_path / "swapped.lib"
    p.write_text(BUG_HEADER.format(what="D->Q cell_rise and cell_fall swapped") + _swap_rise_fall(src, "D"))
    good = shipped_lib(LATCH, "tt")
    assert bench.liberty_point(p, LATCH, "D", "Q", "cell_rise", I, J) == \
        bench.liberty_point(good, LATCH, "D", "Q", "cell_fall", I, J)
    probs = bench.compare(latch_figures["tt"], p, LATCH, I, J, SLEW, LOAD, latch_arcs)
    assert len(probs) == 2, probs
    assert any("cell_rise" in x for x in probs) and any("cell_fall" in x for x in probs)


def test_wrong_table_point_fails(latch_figures, latch_arcs):
    # figures taken at [1,1] compared against index [0,0]: the index check must object
    probs = bench.compare(latch_figures["tt"], shipped_lib(LATCH, "tt"), LATCH, 0, 0, SLEW, LOAD, latch_arcs)
    assert len(probs) == 4 and all("index" in x for x in probs), probs


# ------------------------------------------------------------ what cannot run fails
def test_missing_liberty_fails(latch_figures, latch_arcs, tmp_path):
    gone = tmp_path / "nosuch.lib"
    probs = bench.compare(latch_figures["tt"], gone, LATCH, I, J, SLEW, LOAD, latch_arcs)
    assert probs and "no Liberty" in probs[0]
    with pytest.raises(BenchError):
        bench.liberty_point(gone, LATCH, "D", "Q", "cell_rise", I, J)
    assert bench.compare({}, shipped_lib(LATCH, "tt"), LATCH, I, J, SLEW, LOAD) != []


def test_unrunnable_netlist_fails(latch_arcs, tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(f"* a netlist ngspice cannot run (unknown device subcircuit)\n"
                   f".subckt {LATCH} VGND VPWR VPB VNB D GATE Q\n"
                   f"X0 Q D VGND VNB sky130_fd_pr__nfet_nosuch w=0.65 l=0.15\n.ends\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        bench.measure_arcs(bad, LATCH, "tt", latch_arcs, SLEW, LOAD, tmp_path / "runs")
    with pytest.raises(BenchError, match="no .subckt"):
        bench.measure_arcs(bad, "riglet_other", "tt", latch_arcs, SLEW, LOAD, tmp_path / "runs2")
    with pytest.raises(BenchError, match="no netlist"):
        bench.measure_arcs(tmp_path / "nosuch.spice", LATCH, "tt", latch_arcs, SLEW, LOAD, tmp_path / "r3")


def test_dead_output_fails(latch_arcs, tmp_path):
    dead = tmp_path / "dead.spice"
    dead.write_text(f"* runs, but Q never moves\n.subckt {LATCH} VGND VPWR VPB VNB D GATE Q\n"
                    f"R0 Q VGND 1k\nR1 D VGND 1meg\n.ends\n")
    with pytest.raises(BenchError, match="not settled"):
        bench.measure_arcs(dead, LATCH, "tt", latch_arcs, SLEW, LOAD, tmp_path / "runs")


# ------------------------------------------------------------ VOTER GATE (riglet_maj3_1)
# ##########################################################################
# VOTER GATE, for the lead to enable: riglet_maj3_1 (ports A B C X,
# X = maj(A, B, C), arcs A/B/C -> X positive_unate). Runs on the voter once
# lib/riglet_maj3_1/riglet_maj3_1__tt_025C_1v80.lib exists, and FAILS (never
# skips) until then. Every arc and edge at [1,1], tt and ss, within 2 %.
# ##########################################################################
def test_voter_liberty_matches_bench(built, tmp_path_factory):
    libs = {c: shipped_lib(VOTER, c) for c in ("tt", "ss")}
    missing = [str(p) for p in libs.values() if not p.is_file()]
    if missing:
        pytest.fail(f"voter Liberty missing: {missing}")
    root = tmp_path_factory.mktemp("indep_voter")
    netlist = _extract(built, VOTER, root)
    ports = bench.subckt_ports(netlist, VOTER)
    assert {"A", "B", "C", "X"} <= set(ports), ports
    arcs = bench.arcs_from_truth(maj3_truth, ["A", "B", "C"], "X")
    problems = []
    for corner, lib in libs.items():
        got = bench.measure_arcs(netlist, VOTER, corner, arcs, SLEW, LOAD, root / "runs")
        assert len(got) == 4 * len(arcs)
        for k, v in sorted(got.items()):
            print(f"{corner} {k[0]}->{k[1]} {k[2]}[{I},{J}]: bench {v:.6f} ns")
        problems += [f"{corner}: {x}" for x in bench.compare(got, lib, VOTER, I, J, SLEW, LOAD, arcs)]
    assert problems == []


@pytest.mark.parametrize("factor,passes", [(1.021, False), (1.019, True), (0.979, False), (0.981, True)])
def test_two_percent_limit_on_each_side(latch_figures, latch_arcs, factor, passes):
    """The bench's 2 % gate at its limit: one figure set to the Liberty's value
    times ``factor`` (the others as measured), too large and too small."""
    lib = shipped_lib(LATCH, "tt")
    figs = dict(latch_figures["tt"])
    key = ("D", "Q", "cell_fall")
    figs[key] = bench.liberty_point(lib, LATCH, "D", "Q", "cell_fall", I, J) * factor
    probs = bench.compare(figs, lib, LATCH, I, J, SLEW, LOAD, latch_arcs)
    assert (probs == []) is passes, probs
