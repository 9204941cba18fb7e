"""reports/spine.md: each riglet cell with logic beside the kit cell its
description names (``kit_ref``: sky130_fd_sc_hd__dlxtp_1 for the DICE latch,
__maj3_1 for the voter).

Every figure is read from a file this run measured or from the kit:
cell size from the committed LEF, device count from the CDL, delays, pin
capacitances and leakage from the committed Liberty (riglet's own ngspice
runs on the RC extraction) and the kit's Liberty at the same corner, slew and
load, CI step times from build/signoff_times.tsv (written by ``riglet
signoff``), pin access (S10) on the GDS of every riglet cell with signal
pins, built from source into build/<cell>/ when the command runs, and on the
kit's GDS of each reference cell (riglet.signoff.access).
Run: ``riglet report`` (after ``riglet signoff``).
"""
import os
import re
from pathlib import Path

from riglet import kit
from riglet.paths import BUILD, LIB, ROOT



def compared():
    """[(cell, kit cell)]: riglet's cells with logic and a kit reference."""
    from riglet import cells
    from riglet.cells.desc import describe
    return [(c, describe(c).kit_ref) for c in cells.CELLS
            if cells.has_logic(c) and describe(c).kit_ref]


def lef_size(path, macro):
    t = Path(path).read_text()
    m = re.search(rf"MACRO {macro}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", t, re.S)
    return float(m.group(1)), float(m.group(2))


def _shown(path):
    """A path as the report prints it: relative to the repository, or under $PDK_ROOT."""
    path = Path(path)
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    pdk = os.environ.get("PDK_ROOT")
    if pdk and path.is_relative_to(pdk):
        return "$PDK_ROOT/" + str(path.relative_to(pdk))
    return str(path)


def access_lines(targets, minimum=3):
    """The "Pin access (S10)" section: ``targets`` is [(cell, gds or None, what)], a
    None GDS (a build that failed) giving a row that says why (``what``)."""
    from riglet.signoff import access
    from riglet.tech.rules import GRID
    t = access.hd_tracks()
    L = ["## Pin access (S10)", "",
         f"A signal pin's access points are the mcon positions on the hd met1 horizontal tracks "
         f"(y = {t.y_offset} + {t.y_pitch} k nm), at any x on the {GRID} nm grid, inside the pin's "
         f"li1, at mcon space from every mcon and with a met1 landing at met1 space from every "
         f"met1 shape and rail, points closer than one met1 pitch ({t.x_pitch} nm) counted once "
         f"(riglet/signoff/access.py). Target: at least {minimum} per signal pin (SPEC S10; a row "
         f"of GAPS.md, not a sign-off step).", "",
         f"| cell | pin | access points | >= {minimum} |", "|---|---|---|---|"]
    cmds = []
    for cell, gds, what in targets:
        if gds is None:
            L.append(f"| {cell} | - | {what.replace('|', '/')} | - |")
            continue
        cmd = f"python -m riglet.signoff.access {_shown(gds)} {cell} --minimum {minimum}"
        if what == "built from source":
            cmd = f"riglet build {cell} && {cmd}"
        cmds.append(f"- {cell} ({what}): `{cmd}`")
        try:
            pts = access.access_points(gds, cell)
        except (OSError, ValueError) as err:
            L.append(f"| {cell} | - | {type(err).__name__}: {str(err).replace('|', '/')} | - |")
            continue
        if not pts:
            L.append(f"| {cell} | - | no signal pin on li1 | - |")
        for pin, v in sorted(pts.items()):
            L.append(f"| {cell} | {pin} | {len(v)} | {'yes' if len(v) >= minimum else 'no'} |")
    return L + ["", "Commands (the same figures, with the points in nm):", ""] + cmds


def access_targets():
    """[(cell, gds, what)]: each riglet cell with signal pins built from source into
    build/<cell>/ (a build that fails stops the report), then the kit's dlxtp_1."""
    from riglet import cells
    from riglet.build import build_cell
    out = [(cell, build_cell(cell, "kit")["gds"], "built from source")
           for cell in cells.CELLS if cells.has_logic(cell)]
    hd = kit.hd_file("gds/sky130_fd_sc_hd.gds")
    return out + [(k, hd, "the kit's GDS, read only") for _c, k in compared()]


def _kit_leakage(corner, kcell):
    """The kit cell's cell_leakage_power (nW) from its Liberty."""
    from riglet.signoff import liberty
    path = kit.hd_file(f"lib/sky130_fd_sc_hd__{liberty.CORNERS[corner]['name']}.lib")
    m = re.search(r"cell_leakage_power\s*:\s*([-\d.eE+]+)", liberty._kit_cell_text(path, kcell))
    return float(m.group(1)) if m else None


def cell_section(cell, kcell, i=1, j=1):
    """One cell beside its kit cell: area, devices, every arc and edge at table
    point (i, j), pin capacitances, leakage; ratio riglet / kit per row."""
    from riglet.cells.desc import describe
    from riglet.signoff import liberty
    desc = describe(cell)
    w, h = lef_size(LIB / cell / f"{cell}.lef", cell)
    kw, kh = lef_size(kit.hd_file("lef/sky130_fd_sc_hd.lef"), kcell)
    ndev = sum(1 for l in (LIB / cell / f"{cell}.cdl").read_text().splitlines() if l.startswith("X"))
    kdev = sum(1 for l in kit.hd_file("cdl/sky130_fd_sc_hd.cdl").read_text().split(f".SUBCKT {kcell} ")[1]
               .split(".ENDS")[0].splitlines() if l[:1] in "MX")
    L = [f"## {cell} beside {kcell}", "",
         f"| | {cell} | {kcell} | ratio | source |", "|---|---|---|---|---|",
         f"| width x height (um) | {w:.2f} x {h:.2f} | {kw:.2f} x {kh:.2f} | | LEF SIZE |",
         f"| area (um^2) | {w * h:.2f} | {kw * kh:.2f} | {w * h / (kw * kh):.2f}x | LEF SIZE |",
         f"| devices | {ndev} | {kdev} | | CDL |"]
    for corner in ("tt", "ss"):
        cn = liberty.CORNERS[corner]["name"]
        ours = liberty.read_figures(LIB / cell / liberty.liberty_name(cell, corner), cell)
        ref = liberty.kit_reference(corner, kcell)
        for arc in sorted(desc.delay_arcs(), key=lambda a: a.type != "rising_edge"):
            for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                v = ours[f"{arc.pin}/{arc.related}:{arc.type}/{tab}[{i},{j}]"] * 1000
                k = ref[f"{arc.related}->{arc.pin}"][tab][i, j] * 1000
                L.append(f"| {corner} {arc.related}->{arc.pin} {tab} (ps) | {v:.1f} | {k:.1f} | "
                         f"{v / k:.2f}x | Liberty {cn} |")
        for pin in desc.inputs:
            v = ours[f"{pin}/capacitance"] * 1000
            L.append(f"| {corner} {pin} capacitance (fF) | {v:.2f} | {ref['cap'][pin] * 1000:.2f} | "
                     f"{v / (ref['cap'][pin] * 1000):.2f}x | Liberty |")
        kl = _kit_leakage(corner, kcell)
        if "cell/cell_leakage_power" in ours and kl:
            v = ours["cell/cell_leakage_power"] * 1000
            L.append(f"| {corner} leakage, mean of the input states (pW) | {v:.2f} | {kl * 1000:.2f} | "
                     f"{v / (kl * 1000):.2f}x | Liberty |")
        elif kl:
            L.append(f"| {corner} leakage (pW) | not in riglet's Liberty | {kl * 1000:.2f} | | Liberty |")
    return L + [""]


def write(out=None):
    from riglet.signoff import liberty
    out = Path(out or ROOT / "reports" / "spine.md")
    i, j = 1, 1
    slew, load = liberty.SLEWS[i], liberty.LOADS[j]
    pairs = compared()
    from riglet.block import _commit
    L = ["# Spine report: riglet's cells beside the kit's", "",
         f"Written by `riglet report` at commit {_commit()} from measured files (see "
         "riglet/report.py); numbers are not typed by hand. Cells: " + ", ".join(f"{c} beside {k}" for c, k in pairs)
         + ".", "",
         f"Delays at input slew {slew} ns (20-80 %) and load {load * 1000:.2f} fF (SPEC S10); the "
         "kit's figures are interpolated in its own table at the same point "
         "(riglet.signoff.liberty.kit_reference). riglet: ngspice on the Magic RC extraction, "
         "libs.tech/combined models; kit: its published Liberty and LEF.", ""]
    for cell, kcell in pairs:
        L += cell_section(cell, kcell, i, j)
    L += access_lines(access_targets()) + [""]
    tsv = BUILD / "signoff_times.tsv"
    if tsv.is_file():
        L += ["## CI time per step", "", "Measured by `riglet signoff` (build/signoff_times.tsv).", "",
              "| cell | step | seconds |", "|---|---|---|"]
        for line in tsv.read_text().splitlines():
            c, s, t, ok = line.split("\t")
            L.append(f"| {c} | {s} | {t} |")
    stages = BUILD / "ci_times.tsv"
    if stages.is_file():
        L += ["", "## CI time per stage", "", "Measured by `make test` (build/ci_times.tsv), on "
              f"{len(os.sched_getaffinity(0))} cores.", "", "| stage | seconds |", "|---|---|"]
        for line in stages.read_text().splitlines():
            name, t = line.split("\t")
            L.append(f"| {name} | {t} |")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(L) + "\n")
    return out
