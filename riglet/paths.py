"""Folders: sources in the repository, rebuilt outputs under build/."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("RIGLET_BUILD", ROOT / "build"))
LIB = ROOT / "lib"


def cell_dir(cell):
    d = BUILD / cell
    d.mkdir(parents=True, exist_ok=True)
    return d


def run_dir(cell, step):
    """One run folder per job (Magic writes .ext/.spice into its cwd)."""
    d = BUILD / cell / "run" / step
    d.mkdir(parents=True, exist_ok=True)
    return d
