"""riglet cell netlists in Hdl21 + sky130-hdl21.

Run by the Hdl21 venv's python (not the project venv):

    .hdl21-venv/bin/python riglet/netlist/hdl21_src/cells.py CELL OUT.spice

Devices and sizes come from ``riglet/netlist/table.py`` (the same table the
plain-Python netlister and the layout read).  Writes SPICE with
``h.netlist(..., fmt="spice")``.
"""
import importlib.util
import sys
from pathlib import Path

import hdl21 as h
import sky130_hdl21
from sky130_hdl21 import Sky130MosParams

_TABLE = Path(__file__).resolve().parent.parent / "table.py"
_spec = importlib.util.spec_from_file_location("riglet_cell_table", _TABLE)
table = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(table)

PRIMS = {
    "n": sky130_hdl21.primitives.NMOS_1p8V_STD,
    "p": sky130_hdl21.primitives.PMOS_1p8V_HIGH,
}


def build(cell):
    spec = table.CELLS[cell]
    m = h.Module(name=cell)
    sigs = {}
    # Ports in subckt order (Hdl21 keeps declaration order).
    for p in spec["ports"]:
        if p in spec["inputs"]:
            s = h.Input(name=p)
        elif p in spec["outputs"]:
            s = h.Output(name=p)
        else:
            s = h.Inout(name=p)
        m.add(s)
        sigs[p] = s
    for dev in spec["devices"]:
        for t in "dgsb":
            net = dev[t]
            if net not in sigs:
                sigs[net] = m.add(h.Signal(name=net))
    for dev in spec["devices"]:
        params = Sky130MosParams(w=dev["w"], l=dev["l"], nf=dev["nf"],
                                 mult=dev["m"])
        inst = PRIMS[dev["kind"]](params)(
            d=sigs[dev["d"]], g=sigs[dev["g"]], s=sigs[dev["s"]],
            b=sigs[dev["b"]])
        m.add(inst, name=dev["name"])
    return m


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: cells.py CELL OUT.spice")
    cell, out = argv[1], argv[2]
    if cell not in table.CELLS:
        sys.exit(f"unknown cell {cell}")
    mod = build(cell)
    with open(out, "w") as f:
        h.netlist(mod, f, fmt="spice")


if __name__ == "__main__":
    main(sys.argv)
