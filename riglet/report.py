"""reports/spine.md: the DICE latch beside sky130_fd_sc_hd__dlxtp_1.

Every figure is read from a file this run measured or from the kit:
cell size from the committed LEF, device count from the CDL, delays from
the committed Liberty (riglet's own ngspice runs on the RC extraction) and
the kit's Liberty at the same corner, slew and load, CI step times from
build/signoff_times.tsv (written by ``riglet signoff``).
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
