"""The views a cell ships (lib/<cell>/): CDL, LEF, Liberty per corner, Verilog,
datasheet. Built from source into build/<cell>/views/; ``--lib`` copies them
into lib/<cell>/ (the committed copies CI compares against).
"""
import shutil
import time
from pathlib import Path

from riglet import cells, netlist
from riglet.build import build_cell, out_dir
from riglet.cells.desc import describe
from riglet.paths import LIB
from riglet.signoff import extract, lef

CORNERS = ("tt", "ss")


def lef_pins(cell):
    """{pin: (direction, use)} of the cell's signal pins, from its description."""
    return describe(cell).io


def lef_site(cell):
    """The site the cell's LEF names (riglet.cells.desc: riglet_unitdh or unithd)."""
    return describe(cell).site


def views_dir(cell, root=None):
    d = out_dir(cell, root) / "views"
    d.mkdir(parents=True, exist_ok=True)
    return d


def size_um(lay):
    w, h = lay.size
    return w / 1000, h / 1000


def build_views(cell, to_lib=False, root=None, built=None, log=print):
    """Write the views of one cell; return True. (Checks are in riglet.flow.)"""
    t0 = time.time()
    built = built or build_cell(cell, root=root)
    d = views_dir(cell, root)
    run = out_dir(cell, root) / "run" / "views"
    shutil.rmtree(run, ignore_errors=True)
    files = []
    # CDL: from the schematic netlist, never from layout
    p = d / f"{cell}.cdl"
    p.write_text(netlist.cdl(cell))
    files.append(p)
    # LEF by Magic
    lp = lef.write_lef(built["gds"], cell, lef_pins(cell), run / "lef", site=lef_site(cell),
                       lef_class=getattr(cells.CELLS[cell], "LEF_CLASS", "CORE"))
    shutil.copy(lp, d / f"{cell}.lef")
    files.append(d / f"{cell}.lef")
    if cells.has_logic(cell):
        from riglet.signoff import liberty, verilog
        rc = extract.extract_rc(built["gds"], cell, run / "rc")
        w, h = size_um(built["layout"])
        libs = liberty.characterise(rc, cell, CORNERS, out_dir=d, area=round(w * h, 4),
                                    workdir=run / "liberty")
        files += list(libs.values())
        v = verilog.write_model(d / f"{cell}.v", cell, libs["tt"])
        files.append(v)
    else:       # no logic (tap, decap): Liberty with area and leakage; a decap's capacitance
        from riglet.signoff import decap
        files += decap.physical_views(cell, built, d, run / "physical", CORNERS, log=log)
    from riglet import datasheet
    files.append(datasheet.write(cell, d, built["notes"], built["gds"]))
    if to_lib:
        dst = LIB / cell
        dst.mkdir(parents=True, exist_ok=True)
        for f in files:
            shutil.copy(f, dst / Path(f).name)
    log(f"views {cell}: {', '.join(Path(f).name for f in files)} ({time.time() - t0:.1f} s)")
    return True
