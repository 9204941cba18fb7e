"""A one-page datasheet per cell (lib/<cell>/<cell>.md), written from the
cell's own views and measurements, never typed by hand.

Sources: LEF (size, pins), CDL (devices), Liberty (delays, transitions,
capacitances, setup/hold; riglet's ngspice runs on the Magic RC extraction),
the layout (storage-pair separation, single-cut contacts and their recorded reasons). Written by
``riglet views CELL``.
"""
from pathlib import Path

from riglet import cells


def _lef_size(lef, cell):
    import re
    m = re.search(rf"MACRO {cell}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", Path(lef).read_text(), re.S)
    return float(m.group(1)), float(m.group(2))


def _physical(cell, vd):
    """A cell with no logic: leakage from its Liberty; a decap's capacitance per
    um^2 beside the kit's decap_4, measured the same way (riglet.signoff.decap)."""
    from riglet.signoff import decap, liberty
    L = []
    js = vd / decap.json_name(cell)
    if js.is_file():
        d = decap.read_committed(js)
        k = d["kit"]
        L += ["## Capacitance (VPWR to VGND)", "",
              f"Measured by ngspice on the Magic RC extraction, one session per corner: "
              f"{d['method']}. The kit's `{k['cell']}` is measured the same way on the Magic RC "
              f"extraction of its own GDS cell; area from LEF SIZE. "
              f"Command: `{d['command']}` (prints both); `riglet signoff` step decap_cap "
              f"holds it within 1 % of this folder's `{js.name}`.", "",
              f"| corner | {cell} (fF) | fF/um^2 ({d['area_um2']:.2f} um^2) | "
              f"{k['cell']} (fF) | fF/um^2 ({k['area_um2']:.2f} um^2) | ratio per um^2 | leakage (nW) |",
              "|---|---|---|---|---|---|---|"]
        for cn, f in sorted(d["corners"].items(), reverse=True):
            g = k["corners"][cn]
            L.append(f"| {cn} | {f['cap_fF']:.2f} | {f['cap_fF_per_um2']:.3f} | {g['cap_fF']:.2f} | "
                     f"{g['cap_fF_per_um2']:.3f} | {f['cap_fF_per_um2'] / g['cap_fF_per_um2']:.2f}x | "
                     f"{max(0.0, f['leak_nW']):.6f} |")
        L += ["", f"Minimum (decap_cap fails below it): decap_4's fF/um^2 at the same corner x "
                  f"{d['area_um2']:.2f} um^2.", ""]
    leaks = []
    for corner in ("tt", "ss"):
        lib = vd / liberty.liberty_name(cell, corner)
        if lib.is_file():
            f = liberty.read_figures(lib, cell)
            leaks.append(f"{liberty.CORNERS[corner]['name']} {f['cell/cell_leakage_power']:.6f} nW")
    if leaks:
        L += ["## Liberty (physical cell, no signal pins)", "",
              "Area, pg_pins VPWR/VGND/VPB/VNB and cell_leakage_power (DC current out of VPWR at "
              "VDD times VDD, ngspice on the extraction): " + ", ".join(leaks) + ". Zero here means "
              "below the bench's 1e-6 nW: every device's source and drain sit at its body's "
              "potential, the combined models carry no gate-tunnelling current (igcmod = 0) and "
              "the extraction has no well diode.", ""]
    return L


def _site_line(desc):
    if desc.site == "unithd":
        return ("single height on the kit's site unithd (0.46 x 2.72 um); VGND on the bottom "
                "rail, VPWR on the top rail")
    return ("double height on site riglet_unitdh (0.46 x 5.44 um); VGND on both outer rails, "
            "VPWR on the middle rail")


def text(cell, vd, notes, gds=None):
    from riglet.cells.desc import describe
    vd = Path(vd)
    mod = cells.CELLS[cell]
    desc = describe(cell)
    w, h = _lef_size(vd / f"{cell}.lef", cell)
    cdl = (vd / f"{cell}.cdl").read_text().splitlines()
    ndev = sum(1 for l in cdl if l.startswith("X"))
    L = [f"# {cell}", "", (mod.__doc__ or "").strip().splitlines()[0], "",
         f"- Size: {w:.2f} x {h:.2f} um ({w * h:.2f} um^2), {_site_line(desc)}.",
         f"- Devices: {ndev} (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt), from the CDL.",
         f"- Pins: {', '.join(mod.PORTS)}.", ""]
    if not cells.has_logic(cell):
        L += _physical(cell, vd)
    if getattr(mod, "STORAGE_PAIRS", None):
        from riglet.signoff import storage
        ok, res = storage.check(cells.built(cell, "kit"), mod.STORAGE_PAIRS)
        L += ["## Hardening", "",
              "Storage nodes of each redundant pair are in different rows; separation is the "
              "smallest edge distance between their drain diffusions, measured on the layout "
              "(riglet.signoff.storage, `riglet signoff` step storage_pairs):", ""]
        L += [f"- {a} (row {ra[0]}) / {c} (row {rc[0]}): {d:.3f} um" for a, c, ra, rc, d in res]
        L += ["", "Single-node upset: `riglet signoff` step upset_single_node strikes each "
              "storage node of the RC-extracted netlist at tt and ss.", ""]
    if cells.has_logic(cell):
        from riglet.signoff import liberty
        L += ["## Timing (Liberty, this folder)", "",
              "| corner | arc | slew (ns) | load (pF) | delay rise / fall (ps) | transition rise / fall (ps) |",
              "|---|---|---|---|---|---|"]
        for corner in ("tt", "ss"):
            lib = vd / liberty.liberty_name(cell, corner)
            f = liberty.read_figures(lib, cell)
            for arc in sorted(desc.delay_arcs(), key=lambda a: a.type != "rising_edge"):
                for i, j in ((0, 0), (1, 1), (2, 2)):
                    k = f"{arc.pin}/{arc.related}:{arc.type}"
                    L.append(f"| {liberty.CORNERS[corner]['name']} | {arc.related}->{arc.pin} | "
                             f"{liberty.SLEWS[i]:.4g} | "
                             f"{liberty.LOADS[j]:.4g} | {f[f'{k}/cell_rise[{i},{j}]'] * 1e3:.1f} / "
                             f"{f[f'{k}/cell_fall[{i},{j}]'] * 1e3:.1f} | "
                             f"{f[f'{k}/rise_transition[{i},{j}]'] * 1e3:.1f} / "
                             f"{f[f'{k}/fall_transition[{i},{j}]'] * 1e3:.1f} |")
            caps = ", ".join(f"{p} {f[f'{p}/capacitance'] * 1e3:.2f} fF" for p in desc.inputs)
            L.append(f"| {liberty.CORNERS[corner]['name']} | pin capacitance | | | {caps} | |")
            if "cell/cell_leakage_power" in f:
                L.append(f"| {liberty.CORNERS[corner]['name']} | leakage (mean of the input "
                         f"states) | | | {f['cell/cell_leakage_power'] * 1e3:.2f} pW | |")
        for a in desc.check_arcs():
            if a.type.startswith("setup"):
                L += ["", f"Setup and hold of {a.pin} to {a.related} "
                      f"{'falling' if a.type.endswith('falling') else 'rising'}: tables in the "
                      f"Liberty files."]
        L.append("")
    L += ["## Contacts", ""]
    if gds:
        from riglet.signoff import contacts
        res = contacts.check(gds, cell, notes)
        L += ["Single-cut contacts of each kind, measured on the layout (riglet.signoff.contacts, "
              f"`riglet signoff` step contacts): {res.summary().split(': ', 1)[1]}.", ""]
    L += ["Where a kind of contact has a single cut, the generator records why:", ""]
    L += [f"- {n[len('single '):]}" for n in Path(notes).read_text().splitlines()
          if n.startswith("single ")] or ["- none: every contact has two or more cuts"]
    L += ["", f"Regenerate: `riglet views {cell} --lib`."]
    return "\n".join(L) + "\n"


def write(cell, vd, notes, gds=None):
    p = Path(vd) / f"{cell}.md"
    p.write_text(text(cell, vd, notes, gds))
    return p
