"""riglet command line.

  riglet build CELL|all [--mode kit|relaxed] [--grid uniform|nonuniform] [--assign anneal|tabu]
                                               layout, .mag and CDL into build/<cell>/ (--grid:
                                               a stick cell by the seed paper's router)
  riglet check CELL [--gds PATH] [--array] [--mode kit|relaxed]
                                               DRC (Magic + KLayout, between taps), LVS,
                                               contacts, the cell among kit cells (abut_kit)
  riglet views CELL|all [--lib]                LEF, Liberty, Verilog (into lib/ with --lib)
  riglet signoff [CELL ...]                    every sign-off step, one line each
  riglet block                                 the routed block and its checks
  riglet report                                reports/spine.md from the measured files
  riglet grid                                  reports/grid.md: uniform and non-uniform grids
  riglet router [--chains N ...] [--cells CELL ...]
                                               reports/router.md: the router over the stick cells
Exit status is non-zero on any failed check.
"""
import argparse
import sys

from riglet import cells, kit


def _cells(name):
    return list(cells.CELLS) if name == "all" else [name]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="riglet", description=__doc__.splitlines()[0])
    ap.add_argument("--kit", default="sky130A", help="process kit (riglet knows sky130A)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build")
    b.add_argument("cell")
    b.add_argument("--mode", default="kit", choices=["kit", "relaxed"])
    b.add_argument("--grid", choices=["uniform", "nonuniform"],
                   help="route a stick cell with the seed paper's router on this grid")
    b.add_argument("--assign", default="anneal", choices=["anneal", "tabu"],
                   help="layer assignment search (with --grid)")
    c = sub.add_parser("check")
    c.add_argument("cell")
    c.add_argument("--gds")
    c.add_argument("--array", action="store_true")
    c.add_argument("--mode", default="kit", choices=["kit", "relaxed"],
                   help="rule mode of the cell and of the taps around it")
    v = sub.add_parser("views")
    v.add_argument("cell")
    v.add_argument("--lib", action="store_true", help="write the shipped views under lib/")
    s = sub.add_parser("signoff")
    s.add_argument("cells", nargs="*")
    sub.add_parser("block")
    sub.add_parser("report")
    gr = sub.add_parser("grid")
    gr.add_argument("--out", help="where to write the report (default reports/grid.md)")
    ro = sub.add_parser("router")
    ro.add_argument("--out", help="where to write the report (default reports/router.md)")
    ro.add_argument("--chains", type=int, nargs="*", help="inverter chains to build (inverters each)")
    ro.add_argument("--cells", nargs="*", help="stick cells to build (default: all)")
    a = ap.parse_args(argv)
    kit.kit_root(a.kit)          # nokit: stops here with the kit's name

    if a.cmd == "build":
        from riglet.build import build_cell
        from riglet.netlist.erc import ERCError
        from riglet.route.initial import RoutingFailed
        for cell in _cells(a.cell):
            if a.grid and not hasattr(cells.CELLS.get(cell), "STICK"):
                continue                  # drawn by its own builder: nothing to route
            try:
                out = build_cell(cell, a.mode, grid=a.grid, assign=a.assign)
            except (RoutingFailed, ERCError) as e:
                print(f"riglet build {cell}: {e}", file=sys.stderr)
                return 1
            except ValueError as e:
                if not a.grid:
                    raise
                # a stick the router's grid cannot take (e.g. two diffusions one column apart)
                print(f"riglet build {cell}: {e}", file=sys.stderr)
                return 1
            print(f"built {cell}: {out['gds']}")
        return 0
    if a.cmd == "check":
        from riglet.build import build_cell, out_dir, tap_gds
        from riglet.paths import BUILD
        cell = a.cell
        if cell not in cells.CELLS:
            raise SystemExit(f"riglet has no cell {cell!r}")
        # the CDL and notes come from the current source, built in this run (never
        # files an earlier build left in build/); with --gds into a folder of its own
        import tempfile
        tmp = tempfile.mkdtemp(prefix="riglet_check_") if a.gds else None
        built = build_cell(cell, a.mode, root=tmp)
        tap = build_cell(cells.TAP, a.mode, root=tmp)["gds"] if cell != cells.TAP else built["gds"]
        gds = a.gds or built["gds"]
        from riglet.signoff.checks import check
        steps = check(cell, gds, built["cdl"], tap, BUILD / cell / "run" / "check", array=a.array,
                      notes=built["notes"], abut_mode=a.mode)
        for st in steps:
            print(st.line())
        bad = [st for st in steps if not st.ok]
        print(f"check {cell}: {'FAIL' if bad else 'PASS'} ({len(steps) - len(bad)}/{len(steps)} steps)")
        return 1 if bad else 0
    if a.cmd == "views":
        from riglet.views import build_views
        ok = True
        for cell in _cells(a.cell):
            ok &= build_views(cell, to_lib=a.lib)
        return 0 if ok else 1
    if a.cmd == "signoff":
        from riglet.flow import signoff
        return 0 if signoff(a.cells or list(cells.CELLS)) else 1
    if a.cmd == "report":
        from riglet.report import write
        print(f"wrote {write()}")
        return 0
    if a.cmd == "grid":
        from riglet.gridreport import write as write_grid
        print(f"wrote {write_grid(a.out)}")
        return 0
    if a.cmd == "router":
        from riglet import routereport
        chains = routereport.CHAINS if a.chains is None else tuple(a.chains)
        path, _cs, _runs = routereport.write(a.out, chains, a.cells,
                                             progress=lambda m: print(m, flush=True))
        print(f"wrote {path}")
        return 0
    if a.cmd == "block":
        from riglet.block import main as block_main
        return block_main([])
    return 2


if __name__ == "__main__":
    sys.exit(main())
