"""Verilog model of a riglet cell, and running it in Icarus Verilog.

The model is written from the cell's description (riglet.cells.desc): module
header from its pins, body from its ``model``, ``specify`` from its arcs. The
same model is the cell's shipped Verilog and the reference for the
functional ngspice check (``sim.py``): the expected output samples are what
``vvp`` prints for the same vectors, not a hand-typed table.

Specify-block delays are read from a Liberty file by code:
``delays_from_liberty`` takes the table point ``POINT`` (index 1,1 of the
3x3 tables = middle input slew, middle load) of the typical corner Liberty;
setup/hold are the larger of the rise/fall constraint at the same point.

Specify lines per arc type: combinational ``(A => X) = (rise, fall);``;
rising_edge ``(posedge CLK => (Q +: D)) = (rise, fall);`` (D: the latch's
data_in); setup_falling/hold_falling of one pin pair ``$setuphold(negedge
CLK, D, setup, hold);`` (rising: posedge).

API
    model_text(cell, liberty=None, point=POINT) -> str
    write_model(out, cell, liberty=None) -> Path
    delays_from_liberty(liberty, cell, point=POINT) -> {key: ns}
    model_delays(verilog_text) -> {key: ns} (read back from a specify block)
    check_model_delays(verilog, liberty, cell) -> [problems]  (CI: Verilog
        delays come from the Liberty)
    run_vectors(vectors, period, sample_at, workdir, cell, liberty=None)
        -> [[sample per output], ...] one row per vector ('0'|'1'|'x')
    truth_table(cell, workdir) -> {input tuple: output tuple} of a
        combinational cell, by Icarus on every input vector
Keys: 'A->X:rise' / 'A->X:fall' for delay arcs, 'GATE->D:setup' / ':hold'.
"""
import re
import shutil
import subprocess
from pathlib import Path

from riglet.cells.desc import describe

POINT = (1, 1)  # (input-slew index, load index) of the 3x3 tables

_MODEL = """\
// {cell}: {summary} (riglet behavioural model)
// {behaviour}
// {delay_note}
`timescale 1ns / 1ps
`celldefine
module {cell} (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
{ports}
);
{body}{specify}endmodule
`endcelldefine
"""


def _edge(ttype):
    return "negedge" if ttype.endswith("falling") else "posedge"


def _lib_cell(liberty, cell):
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(liberty).read_text())
    for c in lib.get_groups("cell"):
        if str(c.args[0]).strip('"') == cell:
            return lib, c
    raise KeyError(f"no cell {cell} in {liberty}")


def _timing(pin, related, ttype):
    for t in pin.get_groups("timing"):
        rp = str(t["related_pin"]).strip('"')
        tt = str(t["timing_type"]).strip('"') if t["timing_type"] else "combinational"
        if rp == related and tt == ttype:
            return t
    raise KeyError(f"no timing {related}->{pin.args[0]} {ttype}")


def delays_from_liberty(liberty, cell, point=POINT):
    """Delays (ns) at table point ``point`` of the Liberty's tables, for every
    arc of the cell's description."""
    i, j = point
    desc = describe(cell)
    _, c = _lib_cell(liberty, cell)
    out = {}
    for a in desc.arcs:
        t = _timing(c.get_group("pin", a.pin), a.related, a.type)
        if a.is_check:
            kind = a.type.split("_")[0]
            out[f"{a.related}->{a.pin}:{kind}"] = max(
                float(t.get_group(g).get_array("values")[i][i])
                for g in ("rise_constraint", "fall_constraint"))
        else:
            for e in ("rise", "fall"):
                out[f"{a.related}->{a.pin}:{e}"] = float(
                    t.get_group(f"cell_{e}").get_array("values")[i][j])
    return out


def specify_text(desc, dl):
    L = []
    for a in desc.delay_arcs():
        r, f = dl[f"{a.related}->{a.pin}:rise"], dl[f"{a.related}->{a.pin}:fall"]
        if a.type == "combinational":
            op = "*>" if a.sense == "non_unate" else "=>"
            L.append(f"    ({a.related} {op} {a.pin}) = ({r:.4f}, {f:.4f});")
        else:
            data = desc.state.get("data_in")
            L.append(f"    ({_edge(a.type)} {a.related} => ({a.pin} +: {data})) = ({r:.4f}, {f:.4f});")
    done = set()
    for a in desc.check_arcs():
        if (a.related, a.pin) in done:
            continue
        done.add((a.related, a.pin))
        s, h = dl[f"{a.related}->{a.pin}:setup"], dl[f"{a.related}->{a.pin}:hold"]
        L.append(f"    $setuphold({_edge(a.type)} {a.related}, {a.pin}, {s:.4f}, {h:.4f});")
    return "  specify\n" + "".join(l + "\n" for l in L) + "  endspecify\n"


def model_text(cell, liberty=None, point=POINT):
    desc = describe(cell)
    if not desc.pins:
        raise KeyError(f"{cell} has no signal pins: no Verilog model")
    ports = ",\n".join(f"    {p.direction} {p.name}" for p in desc.pins)
    if liberty is None:
        return _MODEL.format(cell=cell, summary=desc.summary, behaviour=desc.behaviour,
                             ports=ports, body=desc.model, specify="",
                             delay_note="No specify block: no Liberty given.")
    dl = delays_from_liberty(liberty, cell, point)
    note = (f"Specify delays (ns) from {Path(liberty).name}, table point "
            f"{point} (input-slew index, load index)")
    note += ("; setup/hold: larger of rise/fall at the same slew indices." if desc.check_arcs()
             else ".")
    return _MODEL.format(cell=cell, summary=desc.summary, behaviour=desc.behaviour, ports=ports,
                         body=desc.model, specify=specify_text(desc, dl), delay_note=note)


def write_model(out, cell, liberty=None):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(model_text(cell, liberty))
    return out


_NUM = r"([-\d.]+)"


def model_delays(text):
    """Read delays back from a model's specify block (keys as delays_from_liberty)."""
    out = {}
    for m in re.finditer(rf"\((\w+) [=*]> (\w+)\) = \({_NUM}, {_NUM}\);", text):
        out[f"{m.group(1)}->{m.group(2)}:rise"] = float(m.group(3))
        out[f"{m.group(1)}->{m.group(2)}:fall"] = float(m.group(4))
    for m in re.finditer(rf"\((?:pos|neg)edge (\w+) => \((\w+) \+: \w+\)\) = \({_NUM}, {_NUM}\);", text):
        out[f"{m.group(1)}->{m.group(2)}:rise"] = float(m.group(3))
        out[f"{m.group(1)}->{m.group(2)}:fall"] = float(m.group(4))
    for m in re.finditer(rf"\$setuphold\((?:pos|neg)edge (\w+), (\w+), {_NUM}, {_NUM}\);", text):
        out[f"{m.group(1)}->{m.group(2)}:setup"] = float(m.group(3))
        out[f"{m.group(1)}->{m.group(2)}:hold"] = float(m.group(4))
    return out


def check_model_delays(verilog, liberty, cell, point=POINT):
    """Problems (empty list = fine) between a Verilog model's specify delays
    and the Liberty they must come from (equal to the 4 decimals written); a
    delay in the model that the Liberty does not give is a problem too."""
    got = model_delays(Path(verilog).read_text())
    want = delays_from_liberty(liberty, cell, point)
    probs = []
    for k, v in want.items():
        if k not in got:
            probs.append(f"{k}: missing in Verilog specify block")
        elif abs(got[k] - round(v, 4)) > 0.00005:
            probs.append(f"{k}: Verilog {got[k]} != Liberty {v:.4f}")
    for k in sorted(set(got) - set(want)):
        probs.append(f"{k}: in the Verilog specify block, not in the Liberty")
    return probs


# ---------------------------------------------------------------- Icarus
def _need(tool):
    if shutil.which(tool) is None:
        raise RuntimeError(f"{tool} not found on PATH")


def testbench_text(vectors, period, sample_at, cell):
    """Inputs (the description's, in pin order) change at k*period; every
    output is printed at k*period + sample_at."""
    desc = describe(cell)
    ins, outs = desc.inputs, desc.outputs
    conn = ", ".join(f".{p}({p})" for p in ins + outs)
    fmt = " ".join("%b" for _ in outs)
    lines = ["`timescale 1ns / 1ps", "module tb;", f"  reg {', '.join(ins)};",
             f"  wire {', '.join(outs)};", f"  {cell} dut ({conn});", "  initial begin"]
    t = 0.0
    for k, vec in enumerate(vectors):
        ts = k * period
        if ts > t:
            lines.append(f"    #{ts - t:.4f};")
            t = ts
        lines.append("    " + " ".join(f"{p} = 1'b{v};" for p, v in zip(ins, vec)))
        lines.append(f"    #{sample_at:.4f}; $display(\"S {k} {fmt}\", {', '.join(outs)});")
        t += sample_at
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def run_vectors(vectors, period, sample_at, workdir, cell, liberty=None):
    """Expected output samples of the model for ``vectors`` (tuples in the
    description's input order): one list per vector, one '0'|'1'|'x' per output."""
    _need("iverilog")
    _need("vvp")
    nout = len(describe(cell).outputs)
    wd = Path(workdir)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / f"{cell}.v").write_text(model_text(cell, liberty))
    (wd / "tb.v").write_text(testbench_text(vectors, period, sample_at, cell))
    r = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", "tb.vvp",
                        f"{cell}.v", "tb.v"], cwd=wd, capture_output=True,
                       text=True, timeout=60)
    if r.returncode:
        raise RuntimeError(f"iverilog failed: {r.stderr}")
    r = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=wd, capture_output=True,
                       text=True, timeout=60)
    if r.returncode:
        raise RuntimeError(f"vvp failed: {r.stderr}")
    samples = {}
    for line in r.stdout.splitlines():
        f = line.split()
        if len(f) == 2 + nout and f[0] == "S" and f[1].isdigit():
            samples[int(f[1])] = [x.lower() for x in f[2:]]
    if sorted(samples) != list(range(len(vectors))):
        raise RuntimeError(f"vvp gave {len(samples)} samples for {len(vectors)} vectors")
    return [samples[k] for k in range(len(vectors))]


def truth_table(cell, workdir):
    """{inputs: outputs} (tuples of 0/1, the description's order) of a
    combinational cell: the model run in Icarus on every input vector."""
    import itertools
    n = len(describe(cell).inputs)
    vecs = list(itertools.product((0, 1), repeat=n))
    got = run_vectors(vecs, 1.0, 0.5, workdir, cell)
    out = {}
    for v, s in zip(vecs, got):
        if any(x not in "01" for x in s):
            raise RuntimeError(f"{cell}: the model gives {s} for inputs {v}")
        out[v] = tuple(int(x) for x in s)
    return out
