"""Independent power bench (tests/bench/indep_power.py): leakage per input state
and input pin capacitance of the voter riglet_maj3_1, against a Liberty.

The bench shares no code or deck text with riglet's characteriser; here the
characteriser is only called to PRODUCE a Liberty of the voter's pre-layout
schematic, which the bench then checks. The schematic is characterised and
measured once for the module (tt), the voter is built and RC-extracted at
most once (module-scoped fixture). Anything that cannot be measured or read
is a failure, never a skip.
"""
import dataclasses
from concurrent.futures import ThreadPoolExecutor
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import indep_power as bench  # noqa: E402
from bench.indep_timing import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VOTER = "riglet_maj3_1"
INPUTS = ["A", "B", "C"]
OUTPUTS = ["X"]
LIBFILE = {"tt": "{cell}__tt_025C_1v80.lib", "ss": "{cell}__ss_100C_1v60.lib"}
BUG_HEADER = ("/* DELIBERATE TEST BUG: damaged copy written by tests/test_indep_power.py;\n"
              "   {what}. Not a real Liberty. */\n")


def maj3_truth(A, B, C):
    return int(A + B + C >= 2)


def shipped_lib(cell, corner):
    return ROOT / "lib" / cell / LIBFILE[corner].format(cell=cell)


# ------------------------------------------------------------ fixtures
@pytest.fixture(scope="module")
def schem(tmp_path_factory):
    """(netlist, tt Liberty riglet characterised from it, bench figures at tt)."""
    from riglet.netlist import schematic
    from riglet.signoff.liberty import characterise
    root = tmp_path_factory.mktemp("indep_power_schem")
    net = root / f"{VOTER}.spice"
    schematic(VOTER, net)
    if not net.is_file():
        pytest.fail(f"schematic not written: {net}")
    # the bench does not need the Liberty: both run at once (separate processes)
    with ThreadPoolExecutor(2) as ex:
        f_bench = ex.submit(bench.measure_power, net, VOTER, "tt", maj3_truth, INPUTS, OUTPUTS,
                            root / "bench")
        libs = characterise(net, VOTER, ("tt",), out_dir=root / "lib", area=10.0, workdir=root / "char")
        figs = f_bench.result()
    return net, Path(libs["tt"]), figs


@pytest.fixture(scope="module")
def voter_rc(built, tmp_path_factory):
    """The voter as built once for the test session (conftest), RC-extracted."""
    from riglet.signoff.extract import extract_rc
    root = tmp_path_factory.mktemp("indep_power_voter")
    return extract_rc(built[VOTER]["gds"], VOTER, root / "ext")


# ------------------------------------------------------------ Liberty text surgery
def _write_bug(path, what, text):
    path.write_text(BUG_HEADER.format(what=what) + text)
    return path


def _leak_value_span(text, when):
    """(start, end) of the number in the leakage_power group whose when is `when`."""
    m = re.search(r'leakage_power \(\) \{\s*value : ([-\d.eE+]+);\s*when : "' + re.escape(when) + '";', text)
    assert m, f"no leakage_power group for {when}"
    return m.start(1), m.end(1)


def _set_leak(text, when, f):
    a, b = _leak_value_span(text, when)
    old = float(text[a:b])
    return text[:a] + f"{f(old):.6f}" + text[b:], old


def _pin_span(text, pin):
    m = re.search(rf'pin \("{pin}"\) \{{', text)
    assert m, f"no pin {pin}"
    return m.end(), text.index("}", m.end())


def _set_pin_attr(text, pin, attr, f):
    s, e = _pin_span(text, pin)
    m = re.search(rf"(?<![a-z_]){attr} : ([-\d.eE+]+);", text[s:e])
    assert m, f"pin {pin} has no {attr}"
    a, b = s + m.start(1), s + m.end(1)
    old = float(text[a:b])
    return text[:a] + f"{f(old):.6f}" + text[b:], old


def _pin_attr(text, pin, attr):
    s, e = _pin_span(text, pin)
    return float(re.search(rf"(?<![a-z_]){attr} : ([-\d.eE+]+);", text[s:e]).group(1))


# ------------------------------------------------------------ pure Python parts
def test_when_parsing():
    assert bench._parse_when('"!A&B&!C"', INPUTS) == "010"
    assert bench._parse_when("A & B & C", INPUTS) == "111"
    assert bench._parse_when("B&!A&C", INPUTS) == "011"
    for bad in ("A&B", "A&B&C&A", "A|B|C", "!(A&B)&C", "A&B&D"):
        assert bench._parse_when(bad, INPUTS) is None, bad


# ------------------------------------------------------------ schematic: agreement
def test_schematic_power_matches_liberty(schem):
    _net, lib, figs = schem
    print("\n".join(bench.table(figs, lib)))
    assert sorted(figs.leakage) == ["000", "001", "010", "011", "100", "101", "110", "111"]
    assert set(figs.caps) == set(INPUTS)
    assert {p: dict(c.side) for p, c in figs.caps.items()} == \
        {"A": {"B": 0, "C": 1}, "B": {"A": 0, "C": 1}, "C": {"A": 0, "B": 1}}
    assert bench.compare_power(figs, lib) == []


# ------------------------------------------------------------ damaged Liberty copies
def test_leakage_state_doubled_fails(schem, tmp_path):
    _net, lib, figs = schem
    bad, old = _set_leak(lib.read_text(), "A&!B&C", lambda v: 2 * v)
    p = _write_bug(tmp_path / "leak_doubled.lib", f"leakage A&!B&C doubled from {old}", bad)
    probs = bench.compare_power(figs, p)
    assert len(probs) == 1 and "leakage_power[A&!B&C]" in probs[0], probs


def test_leakage_when_inverted_fails(schem, tmp_path):
    # the group holding A&B&!C's value now claims !A&!B&C (every literal inverted)
    _net, lib, figs = schem
    text = lib.read_text()
    _leak_value_span(text, "A&B&!C")
    bad = text.replace('when : "A&B&!C";', 'when : "!A&!B&C";')
    p = _write_bug(tmp_path / "when_inverted.lib", 'when "A&B&!C" inverted to "!A&!B&C"', bad)
    probs = bench.compare_power(figs, p)
    print("\n".join(probs))
    # the value check alone objects to the relabelled group ...
    assert any("leakage_power[!A&!B&C]" in x and "limit" in x for x in probs), probs
    # ... and the structure check to the duplicate and the missing state
    assert any("!A&!B&C given 2 times" in x for x in probs), probs
    assert any("no group for state A&B&!C" in x for x in probs), probs


def test_leakage_whens_exchanged_fails(schem, tmp_path):
    # a state and its inverse exchange their when: structure intact, values wrong
    _net, lib, figs = schem
    text = lib.read_text()
    bad = text.replace('when : "A&B&!C";', "@@").replace('when : "!A&!B&C";', 'when : "A&B&!C";') \
        .replace("@@", 'when : "!A&!B&C";')
    p = _write_bug(tmp_path / "when_exchanged.lib", 'whens "A&B&!C" and "!A&!B&C" exchanged', bad)
    probs = bench.compare_power(figs, p)
    assert len(probs) == 2, probs
    assert any("[A&B&!C]" in x for x in probs) and any("[!A&!B&C]" in x for x in probs), probs


@pytest.mark.parametrize("pin,attr", [("B", "rise_capacitance"), ("C", "fall_capacitance")])
def test_pin_capacitance_doubled_fails(schem, tmp_path, pin, attr):
    _net, lib, figs = schem
    bad, old = _set_pin_attr(lib.read_text(), pin, attr, lambda v: 2 * v)
    p = _write_bug(tmp_path / "cap_doubled.lib", f"pin {pin} {attr} doubled from {old}", bad)
    probs = bench.compare_power(figs, p)
    assert len(probs) == 1 and f"pin {pin} {attr}" in probs[0], probs


def test_rise_fall_swapped_fails(schem, tmp_path):
    """Rise and fall of this cell's pins are within 1 % of each other, below
    the 2 % tolerance, so their swap can not be seen on the real figures. On a
    copy where pin A's rise was made 1.4 x its fall (the bench's figure scaled
    the same way, so that pair agrees), the swap must be caught."""
    _net, lib, figs = schem
    text = lib.read_text()
    for pin in INPUTS:
        c = figs.caps[pin]
        print(f"{pin}: bench rise {c.rise_pf:.6f} fall {c.fall_pf:.6f} pF "
              f"({100 * (c.rise_pf - c.fall_pf) / c.fall_pf:+.2f} %)")
    k = 1.4
    fall = _pin_attr(text, "A", "fall_capacitance")
    made, _ = _set_pin_attr(text, "A", "rise_capacitance", lambda v: k * fall)
    made, _ = _set_pin_attr(made, "A", "capacitance", lambda v: k * fall)
    a = figs.caps["A"]
    figs_k = dataclasses.replace(figs, caps={**figs.caps, "A": dataclasses.replace(a, rise_pf=k * a.fall_pf)})
    p1 = _write_bug(tmp_path / "rise_made_larger.lib", f"pin A rise_capacitance set to {k} x its fall", made)
    assert bench.compare_power(figs_k, p1) == []
    r, f = _pin_attr(made, "A", "rise_capacitance"), _pin_attr(made, "A", "fall_capacitance")
    swapped, _ = _set_pin_attr(made, "A", "rise_capacitance", lambda v: f)
    swapped, _ = _set_pin_attr(swapped, "A", "fall_capacitance", lambda v: r)
    p2 = _write_bug(tmp_path / "rise_fall_swapped.lib",
                    f"pin A rise_capacitance set to {k} x its fall, then rise and fall swapped", swapped)
    probs = bench.compare_power(figs_k, p2)
    assert len(probs) == 2, probs
    assert any("pin A rise_capacitance" in x for x in probs) and any("pin A fall_capacitance" in x for x in probs)


# ------------------------------------------------------------ what cannot run fails
def test_missing_or_unreadable_liberty_fails(schem, tmp_path):
    _net, lib, figs = schem
    gone = tmp_path / "nosuch.lib"
    probs = bench.compare_power(figs, gone)
    assert len(probs) == 1 and "no Liberty" in probs[0], probs
    with pytest.raises(BenchError):
        bench.liberty_power(gone, VOTER, INPUTS)
    junk = _write_bug(tmp_path / "junk.lib", "not Liberty at all", "library ( {{{ ;;\n")
    assert bench.compare_power(figs, junk) != []
    other = _write_bug(tmp_path / "other_cell.lib", "cell renamed",
                       lib.read_text().replace(f'cell ("{VOTER}")', 'cell ("riglet_other")'))
    probs = bench.compare_power(figs, other)
    assert len(probs) == 1 and "0 cell groups" in probs[0], probs
    no_leak = _write_bug(tmp_path / "no_leak.lib", "leakage groups removed",
                         re.sub(r"leakage_power \(\) \{[^}]*\}\s*", "", lib.read_text()))
    probs = bench.compare_power(figs, no_leak)
    assert sum("no group for state" in x for x in probs) == 8, probs
    assert bench.compare_power(None, lib) != []


def test_unrunnable_netlist_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(f"* a netlist ngspice cannot run (unknown device subcircuit)\n"
                   f".subckt {VOTER} A B C VGND VNB VPB VPWR X\n"
                   f"X0 X A VGND VNB sky130_fd_pr__nfet_nosuch w=0.65 l=0.15\n.ends\n")
    with pytest.raises(BenchError, match="ngspice failed"):
        bench.measure_power(bad, VOTER, "tt", maj3_truth, INPUTS, OUTPUTS, tmp_path / "r1")
    with pytest.raises(BenchError, match="no .subckt"):
        bench.measure_power(bad, "riglet_other", "tt", maj3_truth, INPUTS, OUTPUTS, tmp_path / "r2")
    with pytest.raises(BenchError, match="no netlist"):
        bench.measure_power(tmp_path / "nosuch.spice", VOTER, "tt", maj3_truth, INPUTS, OUTPUTS, tmp_path / "r3")
    noport = tmp_path / "noport.spice"
    noport.write_text(f"* no port C\n.subckt {VOTER} A B VGND VNB VPB VPWR X\nR0 X VGND 1k\n.ends\n")
    with pytest.raises(BenchError, match="no port"):
        bench.measure_power(noport, VOTER, "tt", maj3_truth, INPUTS, OUTPUTS, tmp_path / "r4")


def test_dead_output_fails(tmp_path):
    dead = tmp_path / "dead.spice"
    dead.write_text(f"* runs, but X never moves\n.subckt {VOTER} A B C VGND VNB VPB VPWR X\n"
                    f"R0 X VGND 1k\nR1 A VGND 1meg\nR2 B VGND 1meg\nR3 C VGND 1meg\n"
                    f"R4 VPWR VGND 1g\nR5 VPB VGND 1g\n.ends\n")
    with pytest.raises(BenchError, match="must switch"):
        bench.measure_power(dead, VOTER, "tt", maj3_truth, INPUTS, OUTPUTS, tmp_path / "runs")


# ------------------------------------------------------------ FINDING: gmin in the leakage
def test_schematic_leakage_free_of_gmin(schem):
    """The Liberty's leakage should be the cell's, not the simulator's: at
    ngspice's default gmin (1e-12 S across every junction) the gmin current is
    of the same order as the real leakage. Compares the Liberty with the
    bench's gmin-free VPWR+VPB figure (measured on the schematic: a Liberty
    written at gmin 1e-12 was 3.7 x the gmin-free figure at tt; riglet's
    characteriser now runs its operating points at gmin 1e-18 S), and shows
    that the basis matters: at the simulator's default gmin the figures differ."""
    _net, lib, figs = schem
    print("\n".join(bench.table(figs, lib, basis="supply_free")))
    assert bench.compare_power(figs, lib, basis="supply_free") == []
    assert bench.compare_power(figs, lib, basis="supply_sim") != []


# ------------------------------------------------------------ VOTER GATE (riglet_maj3_1)
# ##########################################################################
# VOTER GATE, for the lead to enable: the shipped voter Liberty files
# (tt and ss) against the bench on the RC extraction of the built voter.
# FAILS (never skips) while lib/riglet_maj3_1/*.lib are missing.
# ##########################################################################
def test_voter_power_matches_bench(request, tmp_path_factory):
    libs = {c: shipped_lib(VOTER, c) for c in ("tt", "ss")}
    missing = [str(p) for p in libs.values() if not p.is_file()]
    if missing:
        pytest.fail(f"voter Liberty missing: {missing}")
    netlist = request.getfixturevalue("voter_rc")
    work = tmp_path_factory.mktemp("indep_power_voter_runs")
    with ThreadPoolExecutor(2) as ex:   # one ngspice session per corner, both at once
        futs = {c: ex.submit(bench.measure_power, netlist, VOTER, c, maj3_truth, INPUTS, OUTPUTS, work)
                for c in libs}
        figs = {c: f.result() for c, f in futs.items()}
    problems = []
    for corner, lib in libs.items():
        print("\n".join(bench.table(figs[corner], lib)))
        problems += [f"{corner}: {x}" for x in bench.compare_power(figs[corner], lib)]
    assert problems == []


@pytest.mark.parametrize("x,passes", [(0.011, False), (0.009, True), (-0.011, False), (-0.009, True)])
def test_leakage_limit_on_each_side(schem, tmp_path, x, passes):
    """The 1 % leakage gate at its limit: state 000's Liberty value set so that the
    bench's figure is x above (or below) it; every other figure as characterised."""
    _net, lib, figs = schem
    b = figs.leak()["000"]
    text = re.sub(r'(value : )[\d.]+(;\s*when : "!A&!B&!C";)', lambda m: f"{m.group(1)}{b / (1 + x):.9f}{m.group(2)}",
                  lib.read_text(), count=1)
    p = tmp_path / "edge.lib"
    _write_bug(p, f"leakage of !A&!B&!C set {x:+.1%} from the bench's", text)
    probs = [q for q in bench.compare_power(figs, p) if "!A&!B&!C" in q or "000" in q]
    assert (probs == []) is passes, probs


@pytest.mark.parametrize("x,passes", [(0.021, False), (0.019, True), (-0.021, False), (-0.019, True)])
def test_capacitance_limit_on_each_side(schem, tmp_path, x, passes):
    """The 2 % capacitance gate at its limit: C's fall_capacitance set so that the
    bench's figure is x above (or below) it."""
    _net, lib, figs = schem
    b = figs.caps["C"].fall_pf
    text = lib.read_text()
    i = text.index('pin ("C")')
    m = re.compile(r"fall_capacitance : ([\d.]+);").search(text, i)
    text = text[:m.start(1)] + f"{b / (1 + x):.9f}" + text[m.end(1):]
    p = tmp_path / "edge.lib"
    _write_bug(p, f"C fall_capacitance set {x:+.1%} from the bench's", text)
    probs = [q for q in bench.compare_power(figs, p) if "C " in q and "fall" in q]
    assert (probs == []) is passes, probs
