"""`riglet block` without openroad (or another tool of the flow) on PATH fails
naming it, before the flow starts; with a stand-in openroad that exits 0 and
writes nothing, the flow leaves no final ODB and the block fails there. Both runs in folders of their own."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from toolpath import bin_dir as _bin_dir

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("variant", ["absent", "stand-in"])
def test_block_without_openroad_fails(variant, tmp_path):
    b = _bin_dir(tmp_path, "openroad", variant)
    env = {k: v for k, v in os.environ.items() if k not in ("OPENROAD_EXE", "YOSYS_EXE")}
    env.update(PATH=str(b), RIGLET_BUILD=str(tmp_path / "build"))
    p = subprocess.run([sys.executable, "-m", "riglet.block", "--work", str(tmp_path / "work"),
                        "--report", ""], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=3600)
    print(p.stdout[-2000:], p.stderr[-2000:])
    assert p.returncode != 0
    assert "BLOCK FAIL" in p.stderr
    if variant == "absent":
        assert "openroad" in p.stderr
    else:       # the flow runs on and leaves no final ODB
        assert "6_final.odb" in p.stderr
    assert "Traceback" not in p.stdout + p.stderr
