"""Inverter chains for the router's scale tests, written by riglet's tests.

``chain(n)``: n inverters (2n transistors, 0.65/0.15 um), IN -> n1 -> ... -> OUT.
Inverter k sits in the bottom row for even k, the top row for odd k, so two
neighbouring gates never need a poly contact in the same row gap (at the
non-uniform grid's 0.43 um gate pitch one row gap holds one poly contact per
two gate columns); after each pair an empty column keeps a row's islands a
diffusion space apart.
"""
from riglet.cells.stick import Device

IO = {"IN": ("input", "signal"), "OUT": ("output", "signal")}


def chain(n, w=650, l=150):
    devs, stick = {}, []
    nets = ["IN"] + [f"n{k}" for k in range(1, n)] + ["OUT"]
    for k in range(n):
        devs[f"MN{k}"] = Device(f"MN{k}", "n", nets[k + 1], nets[k], "VGND", w, l)
        devs[f"MP{k}"] = Device(f"MP{k}", "p", nets[k + 1], nets[k], "VPWR", w, l)
        stick.append((f"MN{k}", f"MP{k}", None, None) if k % 2 == 0 else (None, None, f"MP{k}", f"MN{k}"))
        if k % 2 == 1 and k + 1 < n:
            stick.append((None, None, None, None))
    return devs, stick


def cdl(name, devs):
    """CDL of the chain for netgen LVS (from the device table, never from layout)."""
    model = {"n": ("sky130_fd_pr__nfet_01v8", "VNB"), "p": ("sky130_fd_pr__pfet_01v8_hvt", "VPB")}
    out = [f"* {name}: inverter chain (tests/cases/inv_chain.py)",
           f".SUBCKT {name} IN OUT VGND VNB VPB VPWR"]
    for d in devs.values():
        m, b = model[d.kind]
        out.append(f"X{d.name} {d.d} {d.g} {d.s} {b} {m} w={d.w / 1000:g} l={d.l / 1000:g} nf=1 m=1")
    return "\n".join(out + [".ENDS", ""])
