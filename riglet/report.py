"""reports/spine.md: the DICE latch beside sky130_fd_sc_hd__dlxtp_1.

Every figure is read from a file this run measured or from the kit:
cell size from the committed LEF, device count from the CDL, delays from
the committed Liberty (riglet's own ngspice runs on the RC extraction) and
the kit's Liberty at the same corner, slew and load, CI step times from
build/signoff_times.tsv (written by ``riglet signoff``), pin access (S10) on
the GDS of every riglet cell with signal pins, built from source into
build/<cell>/ when the command runs, and on the kit's GDS of dlxtp_1
(riglet.signoff.access).
Run: ``riglet report`` (after ``riglet signoff``).
"""
import os
import re
from pathlib import Path

from riglet import kit
from riglet.paths import BUILD, LIB, ROOT

CELL = "riglet_dicelat_1"
KIT = "sky130_fd_sc_hd__dlxtp_1"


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
    return out + [(KIT, hd, "the kit's GDS, read only")]


def write(out=None):
    from riglet.signoff import liberty
    out = Path(out or ROOT / "reports" / "spine.md")
    w, h = lef_size(LIB / CELL / f"{CELL}.lef", CELL)
    kw, kh = lef_size(kit.hd_file("lef/sky130_fd_sc_hd.lef"), KIT)
    ndev = sum(1 for l in (LIB / CELL / f"{CELL}.cdl").read_text().splitlines() if l.startswith("X"))
    kdev = sum(1 for l in kit.hd_file("cdl/sky130_fd_sc_hd.cdl").read_text().split(f".SUBCKT {KIT} ")[1]
               .split(".ENDS")[0].splitlines() if l[:1] in "MX")
    i, j = 1, 1
    slew, load = liberty.SLEWS[i], liberty.LOADS[j]
    L = ["# Spine report: riglet_dicelat_1 beside sky130_fd_sc_hd__dlxtp_1", "",
         "Written by `riglet report` from measured files (see riglet/report.py); "
         "numbers are not typed by hand.", "",
         "| | riglet_dicelat_1 | sky130_fd_sc_hd__dlxtp_1 | source |", "|---|---|---|---|",
         f"| width x height (um) | {w:.2f} x {h:.2f} | {kw:.2f} x {kh:.2f} | LEF SIZE |",
         f"| area (um^2) | {w * h:.2f} | {kw * kh:.2f} | LEF SIZE |",
         f"| devices | {ndev} | {kdev} | CDL |"]
    for corner in ("tt", "ss"):
        ours = liberty.read_figures(LIB / CELL / liberty.liberty_name(CELL, corner), CELL)
        ref = liberty.kit_reference(corner)
        for rel, tt in (("GATE", "rising_edge"), ("D", "combinational")):
            for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                v = ours[f"Q/{rel}:{tt}/{tab}[{i},{j}]"] * 1000
                k = ref[f"{rel}->Q"][tab][i, j] * 1000
                L.append(f"| {corner} {rel}->Q {tab} (ps) | {v:.1f} | {k:.1f} | Liberty {liberty.CORNERS[corner]['name']} |")
        for pin in ("D", "GATE"):
            v = ours[f"{pin}/capacitance"] * 1000
            L.append(f"| {corner} {pin} capacitance (fF) | {v:.2f} | {ref['cap'][pin] * 1000:.2f} | Liberty |")
    L += ["", f"Delays at input slew {slew} ns (20-80 %) and load {load * 1000:.2f} fF; the kit's "
          "figures are interpolated in its own table at the same point "
          "(riglet.signoff.liberty.kit_reference). riglet: ngspice on the Magic RC extraction, "
          "libs.tech/combined models; kit: its published Liberty.", ""]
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
