"""Verilog model of riglet's DICE latch, and running it in Icarus Verilog.

The same model is the cell's shipped Verilog and the reference for the
functional ngspice check (``sim.py``): the expected Q samples are what
``vvp`` prints for the same vectors, not a hand-typed table.

Specify-block delays are read from a Liberty file by code:
``delays_from_liberty`` takes the table point ``POINT`` (index 1,1 of the
3x3 tables = middle input slew, middle load) of the typical corner Liberty;
setup/hold are the larger of the rise/fall constraint at the same point.

API
    model_text(cell, liberty=None, point=POINT) -> str
    write_model(out, cell, liberty=None) -> Path
    delays_from_liberty(liberty, cell, point=POINT) -> dict
    model_delays(verilog_text) -> dict (read back from a specify block)
    check_model_delays(verilog, liberty, cell) -> [problems]  (CI: Verilog
        delays come from the Liberty)
    run_vectors(vectors, period, sample_at, workdir, cell, liberty=None)
        -> ['0'|'1'|'x', ...] one Q sample per vector
"""
import re
import shutil
import subprocess
from pathlib import Path

CELL = "riglet_dicelat_1"
POINT = (1, 1)  # (input-slew index, load index) of the 3x3 tables

_MODEL = """\
// {cell}: DICE latch, active-high enable (riglet behavioural model)
// Q follows D while GATE is 1; holds while GATE is 0.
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
    input D,
    input GATE,
    output Q
);
  reg IQ;
  initial IQ = 1'bx;
  always @(D or GATE) begin
    if (GATE === 1'b1) IQ = D;
    else if (GATE !== 1'b0 && IQ !== D) IQ = 1'bx;
  end
  buf (Q, IQ);
{specify}endmodule
`endcelldefine
"""

_SPECIFY = """\
  specify
    (D => Q) = ({d_r:.4f}, {d_f:.4f});
    (posedge GATE => (Q +: D)) = ({g_r:.4f}, {g_f:.4f});
    $setuphold(negedge GATE, D, {setup:.4f}, {hold:.4f});
  endspecify
"""


def _lib_cell(liberty, cell):
    from liberty.parser import parse_liberty
    lib = parse_liberty(Path(liberty).read_text())
    for c in lib.get_groups("cell"):
        if str(c.args[0]).strip('"') == cell:
            return lib, c
    raise KeyError(f"no cell {cell} in {liberty}")


def _timing(pin, related, ttype=None):
    for t in pin.get_groups("timing"):
        rp = str(t["related_pin"]).strip('"')
        tt = str(t["timing_type"]).strip('"') if t["timing_type"] else "combinational"
        if rp == related and (ttype is None or tt == ttype):
            return t
    raise KeyError(f"no timing {related}->{pin.args[0]} {ttype}")


def delays_from_liberty(liberty, cell=CELL, point=POINT):
    """Delays (ns) at table point ``point`` of the Liberty's tables."""
    i, j = point
    _, c = _lib_cell(liberty, cell)
    q = c.get_group("pin", "Q")
    d = c.get_group("pin", "D")
    out = {}
    for key, rel, tt in (("d", "D", "combinational"), ("g", "GATE", "rising_edge")):
        t = _timing(q, rel, tt)
        out[f"{key}_r"] = float(t.get_group("cell_rise").get_array("values")[i][j])
        out[f"{key}_f"] = float(t.get_group("cell_fall").get_array("values")[i][j])
    for key, tt in (("setup", "setup_falling"), ("hold", "hold_falling")):
        t = _timing(d, "GATE", tt)
        vals = [float(t.get_group(g).get_array("values")[i][i])
                for g in ("rise_constraint", "fall_constraint")]
        out[key] = max(vals)
    return out


def model_text(cell=CELL, liberty=None, point=POINT):
    if cell != CELL:
        raise KeyError(f"no Verilog model for {cell}")
    if liberty is None:
        return _MODEL.format(cell=cell, specify="",
                             delay_note="No specify block: no Liberty given.")
    dl = delays_from_liberty(liberty, cell, point)
    note = (f"Specify delays (ns) from {Path(liberty).name}, table point "
            f"{point} (input-slew index, load index); setup/hold: larger of "
            f"rise/fall at the same slew indices.")
    return _MODEL.format(cell=cell, specify=_SPECIFY.format(**dl), delay_note=note)


def write_model(out, cell=CELL, liberty=None):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(model_text(cell, liberty))
    return out


def model_delays(text):
    """Read delays back from a model's specify block."""
    out = {}
    m = re.search(r"\(D => Q\) = \(([-\d.]+), ([-\d.]+)\)", text)
    if m:
        out["d_r"], out["d_f"] = float(m.group(1)), float(m.group(2))
    m = re.search(r"\(posedge GATE => \(Q \+: D\)\) = \(([-\d.]+), ([-\d.]+)\)", text)
    if m:
        out["g_r"], out["g_f"] = float(m.group(1)), float(m.group(2))
    m = re.search(r"\$setuphold\(negedge GATE, D, ([-\d.]+), ([-\d.]+)\)", text)
    if m:
        out["setup"], out["hold"] = float(m.group(1)), float(m.group(2))
    return out


def check_model_delays(verilog, liberty, cell=CELL, point=POINT):
    """Problems (empty list = fine) between a Verilog model's specify delays
    and the Liberty they must come from (equal to the 4 decimals written)."""
    got = model_delays(Path(verilog).read_text())
    want = delays_from_liberty(liberty, cell, point)
    probs = []
    for k, v in want.items():
        if k not in got:
            probs.append(f"{k}: missing in Verilog specify block")
        elif abs(got[k] - round(v, 4)) > 0.00005:
            probs.append(f"{k}: Verilog {got[k]} != Liberty {v:.4f}")
    return probs


# ---------------------------------------------------------------- Icarus
def _need(tool):
    if shutil.which(tool) is None:
        raise RuntimeError(f"{tool} not found on PATH")


def testbench_text(vectors, period, sample_at, cell=CELL):
    """Inputs change at k*period; Q is printed at k*period + sample_at."""
    lines = ["`timescale 1ns / 1ps", "module tb;", "  reg D, GATE;", "  wire Q;",
             f"  {cell} dut (.D(D), .GATE(GATE), .Q(Q));", "  initial begin"]
    t = 0.0
    for k, (d, g) in enumerate(vectors):
        ts = k * period
        if ts > t:
            lines.append(f"    #{ts - t:.4f};")
            t = ts
        lines.append(f"    D = 1'b{d}; GATE = 1'b{g};")
        lines.append(f"    #{sample_at:.4f}; $display(\"S {k} %b\", Q);")
        t += sample_at
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def run_vectors(vectors, period, sample_at, workdir, cell=CELL, liberty=None):
    """Expected Q samples of the model for ``vectors`` (list of (D, GATE))."""
    _need("iverilog")
    _need("vvp")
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
        m = re.match(r"S (\d+) (\S)", line)
        if m:
            samples[int(m.group(1))] = m.group(2).lower()
    if sorted(samples) != list(range(len(vectors))):
        raise RuntimeError(f"vvp gave {len(samples)} samples for {len(vectors)} vectors")
    return [samples[k] for k in range(len(vectors))]
