"""DELIBERATE TEST BUGS: damaged copies of a netlist, made by the tests only,
for the checks that must catch them. Nothing in riglet/ makes a damaged copy;
each copy's first line says it is a deliberate test bug.

Work on any SPICE text (schematic or Magic-extracted with R/C elements):
only the named subckt's element lines change, the ``.subckt`` line stays,
so the ports keep their names (like a layout with labels moved).

    swap_nets(text, cell, a, b)          every connection to a goes to b
                                         and vice versa (e.g. D <-> GATE)
    cut_gate(text, cell, gate, drain, new)   the MOS with gate net ``gate``
                                         and drain/source net ``drain`` gets
                                         its gate on net ``new`` instead
"""
import re

from riglet.netlist import _logical_lines, _tokens


def _rebuild(text, cell, fn):
    out, inside = [], False
    for line in _logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            name = [t for t in _tokens(line)[1:] if "=" not in t][0]
            inside = name.lower() == cell.lower()
            out.append(line)
            continue
        if low.startswith(".ends"):
            inside = False
            out.append(line)
            continue
        if inside and not line.startswith("."):
            toks = _tokens(line)
            c = toks[0][0].upper()
            pos = [i for i, t in enumerate(toks) if i and "=" not in t]
            if c in "XM":
                netpos = pos[:-1]
            elif c in "RCL":
                netpos = pos[:2]
            else:
                netpos = pos
            line = fn(toks, netpos)
        out.append(line)
    return ("* DELIBERATE TEST BUG: damaged copy made by tests/cases/damage_netlist.py\n"
            + "\n".join(out) + "\n")


def swap_nets(text, cell, a, b):
    hits = [0]

    def fn(toks, netpos):
        for i in netpos:
            if toks[i] == a:
                toks[i] = b
                hits[0] += 1
            elif toks[i] == b:
                toks[i] = a
                hits[0] += 1
        return " ".join(toks)

    res = _rebuild(text, cell, fn)
    if not hits[0]:
        raise ValueError(f"no connection to {a} or {b} in {cell}")
    return res


def _base(net):
    # Magic RC extraction splits a net into sub-nodes NET.t<k> / NET.n<k>
    return re.sub(r"\.[tn]\d+$", "", net)


def cut_gate(text, cell, gate, drain, new):
    """Move the gate of the one MOS (gate net ``gate``, drain or source
    ``drain``; RC sub-nodes count as their net) to net ``new``."""
    hits = []

    def fn(toks, netpos):
        if len(netpos) >= 4 and toks[0][0].upper() in "XM":
            model = toks[netpos[-1] + 1] if netpos[-1] + 1 < len(toks) else ""
            d, g, s = (_base(toks[i]) for i in netpos[:3])
            if re.search(r"[np]fet", model) and g == gate and drain in (d, s):
                toks[netpos[1]] = new
                hits.append(toks[0])
        return " ".join(toks)

    res = _rebuild(text, cell, fn)
    if len(hits) != 1:
        raise ValueError(f"cut_gate: {len(hits)} devices with gate {gate} on {drain}")
    return res
