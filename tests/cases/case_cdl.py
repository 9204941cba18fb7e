"""CDL of a router test case (tests/cases/*_case.py) for netgen LVS, written from
the case's device table, never from layout: each device as riglet.netlist
writes a cell's (total width over its fingers, nf, m=1)."""

MODEL = {"n": ("sky130_fd_pr__nfet_01v8", "VNB"), "p": ("sky130_fd_pr__pfet_01v8_hvt", "VPB")}


def cdl(name, devs, ports, source):
    out = [f"* {name}: router test case ({source}); from its device table, not from layout",
           f".SUBCKT {name} {' '.join(ports)}"]
    for d in devs.values():
        m, b = MODEL[d.kind]
        out.append(f"X{d.name} {d.d} {d.g} {d.s} {b} {m} w={d.w * d.nf / 1000:g} "
                   f"l={d.l / 1000:g} nf={d.nf} m=1")
    return "\n".join(out + [".ENDS", ""])
