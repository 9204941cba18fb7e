"""Where the process kit is, and the one kit riglet knows (sky130A).

Anything asked about another kit, or run where $PDK_ROOT lacks sky130A,
stops with a message containing the word ``nokit`` and the kit's name.
"""
import os
from pathlib import Path

KNOWN_KITS = ("sky130A",)


class NoKit(SystemExit):
    """Raised (as a non-zero exit) when a kit is unknown or missing."""

    def __init__(self, kit, why):
        self.kit = kit
        super().__init__(f"nokit: {kit}: {why}")


def kit_root(kit="sky130A"):
    """Return $PDK_ROOT/<kit>, or raise NoKit."""
    if kit not in KNOWN_KITS:
        raise NoKit(kit, f"riglet knows only {', '.join(KNOWN_KITS)}")
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / kit
    if not root or not (path / "libs.tech").is_dir():
        raise NoKit(kit, f"not found under PDK_ROOT={root!r}")
    return path


def kit_file(rel, kit="sky130A"):
    """A file of the kit, e.g. kit_file('libs.tech/magic/sky130A.magicrc')."""
    p = kit_root(kit) / rel
    if not p.exists():
        raise NoKit(kit, f"missing {rel}")
    return p


def magicrc(kit="sky130A"):
    return kit_file(f"libs.tech/magic/{kit}.magicrc", kit)


def klayout_drc_deck(kit="sky130A"):
    return kit_file(f"libs.tech/klayout/drc/{kit}_mr.drc", kit)


def netgen_setup(kit="sky130A"):
    return kit_file(f"libs.tech/netgen/{kit}_setup.tcl", kit)


def spice_lib(kit="sky130A"):
    return kit_file("libs.tech/combined/sky130.lib.spice", kit)


def hd_file(rel, kit="sky130A"):
    """A file of sky130_fd_sc_hd (read only, for comparison)."""
    return kit_file(f"libs.ref/sky130_fd_sc_hd/{rel}", kit)
