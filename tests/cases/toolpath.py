"""A PATH without one tool, for the tests of checks that cannot run."""
import os
from pathlib import Path


def bin_dir(tmp, tool, variant):
    """A folder of links to every program on PATH but ``tool``; with the stand-in
    variant a script of that name that exits 0 and writes nothing."""
    d = tmp / "bin"
    d.mkdir(parents=True)
    for p in os.environ["PATH"].split(os.pathsep):
        if not p or not Path(p).is_dir():
            continue
        for f in Path(p).iterdir():
            if f.name == tool or (d / f.name).exists() or (d / f.name).is_symlink():
                continue
            if os.access(f, os.X_OK) and not f.is_dir():
                (d / f.name).symlink_to(f)
    if variant == "stand-in":
        s = d / tool
        s.write_text("#!/bin/sh\n# stand-in for a tool: exits 0 and writes nothing\nexit 0\n")
        s.chmod(0o755)
    return d
