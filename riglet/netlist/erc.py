"""Electrical rule check of a cell's device table, run before any layout.

Rules (each violation names the net or device):

* every gate net is driven: it is a supply, an input port, or the drain or
  source of some device;
* every output port is driven by a device's drain or source;
* no net has a single terminal: a net that is not a supply counts its device
  terminals (drain, gate, source) plus one if it is a port, and needs two;
* bodies on the kit's body pins: an nfet's body on VNB, a pfet's on VPB;
* the table's input and output ports are ports of the cell.

API
    problems(spec) -> [str]        (spec: a riglet.netlist.table entry)
    check(cell) -> None, raises ERCError naming every violation
"""
from collections import Counter

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
BODY = {"n": "VNB", "p": "VPB"}


class ERCError(ValueError):
    pass


def problems(spec):
    devs = spec["devices"]
    ports = set(spec["ports"])
    ins, outs = set(spec["inputs"]), set(spec["outputs"])
    out = []
    for p in sorted((ins | outs) - ports):
        out.append(f"port {p} is listed as an input or output but is not a port of the cell")
    driven = set(SUPPLIES) | ins
    for d in devs:
        driven |= {d["d"], d["s"]}
    for d in devs:
        if d["g"] not in driven:
            out.append(f"net {d['g']}: gate of {d['name']} is driven by nothing (no device's "
                       f"drain or source, not an input port or supply)")
        want = BODY.get(d["kind"])
        if want is None:
            out.append(f"device {d['name']}: unknown kind {d['kind']!r}")
        elif d["b"] != want:
            out.append(f"net {d['b']}: body of {d['name']} ({d['kind']}fet) must be {want}")
    ds = {n for d in devs for n in (d["d"], d["s"])}
    for o in sorted(outs):
        if o not in ds:
            out.append(f"net {o}: output port driven by no device")
    count = Counter()
    for d in devs:
        for t in ("d", "g", "s"):
            count[d[t]] += 1
    for p in ports:
        count[p] += 1
    for net, k in sorted(count.items()):
        if net not in SUPPLIES and k < 2:
            out.append(f"net {net}: a single terminal")
    return sorted(set(out))


def check(cell):
    """Raise ERCError if the cell's device table breaks a rule."""
    from riglet.netlist import spec
    probs = problems(spec(cell))
    if probs:
        raise ERCError(f"{cell}: ERC: " + "; ".join(probs))
