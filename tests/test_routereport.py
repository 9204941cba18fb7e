"""riglet router (riglet/routereport.py) on a reduced set: its tables have the
documented columns and their numbers are those of the Placed objects it built."""
import re
from collections import Counter

import pytest

from riglet import routereport as RR
from riglet.route.initial import RoutingFailed


def tables(text):
    """{section heading: [row cells]} for every markdown table, header row first."""
    out, head = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            head = line[3:]
        elif line.startswith("|") and not line.startswith("|---"):
            cells = [c.strip() for c in re.split(r"(?<!\\)\|", line)[1:-1]]
            out.setdefault(head, []).append(cells)
    return out


def section(tabs, number):
    return next(v for k, v in tabs.items() if k.startswith(f"{number}. "))


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    out = tmp_path_factory.mktemp("router") / "router.md"
    path, cs, runs = RR.write(out, chains=(2, 8), cells=())
    return path.read_text(), cs, runs


def test_command_and_sections(report):
    text, cs, runs = report
    assert text.splitlines()[2].startswith("Command: `riglet router --out ")
    assert "--chains 2 8 --cells`" in text.splitlines()[2]
    tabs = tables(text)
    assert len([k for k in tabs if k[:2] in ("1.", "2.", "3.")]) == 3
    assert [c.name for c in cs] == ["inv_chain(2)", "inv_chain(8)"]
    assert len(runs) == 6 and any(r.ok for r in runs.values())
    assert "`riglet_dicelat_1` was not among the cases of this run." in text


def test_grid_table_from_the_runs(report):
    text, cs, runs = report
    rows = section(tables(text), 1)
    head, body = rows[0], rows[1:]
    layers = [L.name for L in next(iter(runs.values())).placed.grid.st.layers]
    assert head == (["cell", "transistors", "grid"] + [f"x: {n}" for n in layers]
                    + [f"y: {n}" for n in layers] + ["vias licon1", "vias mcon", "width (sites)",
                                                     "build (s)"])
    assert len(body) == 4 and all(len(r) == len(head) for r in body)
    for row in body:
        d = dict(zip(head, row))
        c = next(c for c in cs if c.name == d["cell"])
        run = runs[(c.name, d["grid"], "anneal")]
        assert int(d["transistors"]) == 2 * c.chain == len(c.devices)
        assert d["build (s)"] == f"{run.seconds:.2f}"
        if not run.ok:       # the router's own state decides; the row must say so
            assert row[3] == f"does not route: {run.error}".replace("|", "\\|")
            continue
        p = run.placed
        for n in layers:
            assert int(d[f"x: {n}"]) == p.grid.x.count(n)
            assert int(d[f"y: {n}"]) == p.grid.y.count(n)
        vias = Counter(v.cut for v in p.result.routed.vias)
        assert int(d["vias licon1"]) == vias["licon1"] and int(d["vias mcon"]) == vias["mcon"]
        assert int(d["vias licon1"]) + int(d["vias mcon"]) == len(p.result.routed.vias) > 0
        assert int(d["width (sites)"]) == p.width_sites
    # the non-uniform grid packs the 8-inverter chain narrower than the uniform one
    w = {r[2]: int(r[-2]) for r in body if r[0] == "inv_chain(8)" and r[-2]}
    if len(w) == 2:
        assert w["nonuniform"] < w["uniform"]


def test_method_and_time_tables_from_the_runs(report):
    text, cs, runs = report
    tabs = tables(text)
    rows = section(tabs, 2)
    head, body = rows[0], rows[1:]
    assert head == ["cell", "transistors", "method", "cost total", "overlaps", "vias", "stacked",
                    "grid-vias", "iterations", "rounds", "modification passes", "build (s)"]
    assert sorted((r[0], r[2]) for r in body) == sorted(
        (c.name, m) for c in cs for m in ("anneal", "tabu"))
    for row in body:
        d = dict(zip(head, row))
        run = runs[(d["cell"], "nonuniform", d["method"])]
        assert d["build (s)"] == f"{run.seconds:.2f}"
        if not run.ok:
            assert row[3] == f"does not route: {run.error}".replace("|", "\\|")
            continue
        a = run.placed.result.assignment
        assert a.method == d["method"]
        assert (d["cost total"], int(d["overlaps"]), int(d["vias"]), int(d["stacked"]),
                int(d["grid-vias"])) == (f"{a.cost.total:.2f}", a.cost.overlaps, a.cost.vias,
                                         a.cost.stacked, a.cost.gridvias)
        assert int(d["iterations"]) == a.iterations
        assert int(d["rounds"]) == run.placed.result.rounds
        assert int(d["modification passes"]) == run.placed.result.modify.passes
    rows = section(tabs, 3)
    assert rows[0] == ["case", "transistors", "build (s)", "initial (s)", "assignment (s)",
                       "modification (s)", "rounds", "passes", "s per pass", "s per transistor"]
    assert [(r[0], int(r[1])) for r in rows[1:]] == [("inv_chain(2)", 4), ("inv_chain(8)", 16)]
    for r in rows[1:]:
        run = runs[(r[0], "nonuniform", "anneal")]
        if not run.ok:
            assert r[2] == f"does not route: {run.error} ({run.seconds:.2f} s)".replace("|", "\\|")
            continue
        res = run.placed.result
        sec = res.seconds
        assert r[2:8] == [f"{run.seconds:.2f}", f"{sec['initial']:.2f}", f"{sec['assignment']:.2f}",
                          f"{sec['modification']:.2f}", str(res.rounds), str(res.modify.passes)]
        assert r[8] == f"{sec['modification'] / res.modify.passes:.3f}"


def test_vias_reproduced_by_a_fresh_build(report):
    """The table's vias are the router's: a fresh build of the 2-inverter chain
    (deterministic, seed 1) gives the same counts."""
    text, _cs, _runs = report
    ic = RR.inv_chain()
    case = RR.Case("inv_chain(2)", *ic.chain(2), ic.IO, chain=2)
    fresh = RR.build(case, "nonuniform", "anneal")
    row = next(r for r in section(tables(text), 1)[1:] if r[0] == "inv_chain(2)" and r[2] == "nonuniform")
    if not fresh.ok:
        assert row[3] == f"does not route: {fresh.error}".replace("|", "\\|")
        return
    vias = fresh.vias()
    assert (int(row[-4]), int(row[-3])) == (vias["licon1"], vias["mcon"])


def test_failures_get_a_row(tmp_path, monkeypatch):
    """A case that fails to route gets a row with the first line of its error, in
    every table, and the latch's section says it does not route."""
    from riglet.cells import stick
    real = stick.place_and_route

    def fake(r, name, devices, stick_, io, kind="nonuniform", method="anneal", **kw):
        if name == RR.LATCH or kind == "uniform":
            raise RoutingFailed(f"{name}: no room | here\nsecond line")
        return real(r, name, devices, stick_, io, kind=kind, method=method, **kw)

    monkeypatch.setattr(stick, "place_and_route", fake)
    path, cs, runs = RR.write(tmp_path / "r.md", chains=(1,), cells=[RR.LATCH])
    text = path.read_text()
    assert "second line" not in text
    tabs = tables(text)
    t1 = section(tabs, 1)
    assert all(len(r) == len(t1[0]) for r in t1)
    bad = [r for r in t1[1:] if r[3].startswith("does not route: RoutingFailed")]
    assert {(r[0], r[2]) for r in bad} == {(RR.LATCH, "uniform"), (RR.LATCH, "nonuniform"),
                                          ("inv_chain(1)", "uniform")}
    t2 = section(tabs, 2)
    assert all(len(r) == len(t2[0]) for r in t2)
    assert {r[0] for r in t2[1:] if r[3].startswith("does not route")} == {RR.LATCH}
    assert f"`{RR.LATCH}` does not route on the non-uniform grid: RoutingFailed" in text
    assert "sky130_fd_sc_hd__dlxtp_1` (kit LEF SIZE)" in text


def test_latch_section_when_it_routes(tmp_path, monkeypatch):
    """Section 4's table from a latch that routes (the 2-transistor chain stands in
    for it here): width from its sites, area with 5.44 um, ratio to the kit's LEF."""
    from riglet import kit
    from riglet.cells import stick
    from riglet.report import lef_size
    real = stick.place_and_route
    ic = RR.inv_chain()

    def fake(r, name, devices, stick_, io, **kw):
        if name == RR.LATCH:
            devs, st = ic.chain(1)
            return real(r, name, devs, st, ic.IO, **kw)
        return real(r, name, devices, stick_, io, **kw)

    monkeypatch.setattr(stick, "place_and_route", fake)
    path, cs, runs = RR.write(tmp_path / "r.md", chains=(), cells=[RR.LATCH])
    rows = section(tables(path.read_text()), 4)
    d = {r[0]: r[1:] for r in rows[1:]}
    kw_, kh = lef_size(kit.hd_file("lef/sky130_fd_sc_hd.lef"), RR.KIT_LATCH)
    sites = runs[(RR.LATCH, "nonuniform", "anneal")].placed.width_sites
    w = sites * 0.46
    assert d["width (um)"] == [f"{w:.2f} ({sites} sites)", f"{kw_:.2f}", f"{w / kw_:.2f}"]
    assert d["area (um^2)"] == [f"{w * 5.44:.2f}", f"{kw_ * kh:.2f}", f"{w * 5.44 / (kw_ * kh):.2f}"]
    # signal met1 and mcons beside the kit latch's (read from the kit's GDS: 2 and 4)
    assert d["signal met1 wires"][1:] == ["2", ""] and d["signal mcons"][1:] == ["4", ""]


def test_signal_metal_counts(tmp_path):
    """signal_metal: met1 pieces touching no rail and mcons off the rails; a piece
    touching a rail, an mcon on a rail do not count; two touching boxes are one
    wire; the same read of the kit's dlxtp_1 gives 2 and 4."""
    import gdstk
    from riglet import kit
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell("acc")
    c.add(gdstk.rectangle((0, -0.24), (2, 0.24), layer=68, datatype=20))       # VGND rail
    c.add(gdstk.rectangle((0, 2.48), (2, 2.96), layer=68, datatype=20))        # VPWR rail
    c.add(gdstk.rectangle((0.2, 0.2), (0.4, 1.0), layer=68, datatype=20))      # touches the rail
    c.add(gdstk.rectangle((0.6, 1.0), (1.0, 1.2), layer=68, datatype=20))      # one wire of two boxes
    c.add(gdstk.rectangle((1.0, 1.0), (1.2, 1.6), layer=68, datatype=20))
    c.add(gdstk.rectangle((1.5, 1.3), (1.8, 1.5), layer=68, datatype=20))      # a second wire
    for x, y in ((0.3, 0.0), (0.7, 1.1), (1.6, 1.4), (1.1, 2.72)):
        c.add(gdstk.rectangle((x - 0.085, y - 0.085), (x + 0.085, y + 0.085), layer=67, datatype=44))
    lib.write_gds(str(tmp_path / "acc.gds"))
    assert RR.signal_metal(tmp_path / "acc.gds", "acc") == (2, 2)
    assert RR.signal_metal(kit.hd_file("gds/sky130_fd_sc_hd.gds"), RR.KIT_LATCH) == (2, 4)
    with pytest.raises(ValueError, match="no cell nosuch"):
        RR.signal_metal(tmp_path / "acc.gds", "nosuch")


def test_router_cases_non_uniform_only(monkeypatch):
    """The router's test cases of tests/cases (the DICE latch with reset and the
    DICE flip-flop with reset) are cases of the report, built on the non-uniform
    grid with either search and never on the uniform one."""
    cs = RR.cases(chains=(), cells=["dicelatr", "dicedfrtp"])
    assert [(c.name, c.transistors, c.source) for c in cs] == [
        ("dicelatr", 32, "tests/cases/dicelatr_case.py"), ("dicedfrtp", 58, "tests/cases/dicedfrtp_case.py")]
    built = []
    monkeypatch.setattr(RR, "build", lambda c, kind, method: built.append((c.name, kind, method)) or
                        RR.Run(c, kind, method, 0.0, error="not built here"))
    RR.measure(chains=(), cells=["dicedfrtp"])
    assert built == [("dicedfrtp", "nonuniform", "anneal"), ("dicedfrtp", "nonuniform", "tabu")]
