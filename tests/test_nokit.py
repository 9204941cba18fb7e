"""Asked about a kit riglet does not know, or where $PDK_ROOT lacks it: 'nokit' and the kit's name."""
import os
import subprocess
import sys

import pytest


def _riglet(args, env):
    return subprocess.run([sys.executable, "-m", "riglet.cli"] + args, env=env,
                          capture_output=True, text=True, timeout=120)


def test_missing_kit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    for args in (["build", "riglet_dicelat_1"], ["check", "riglet_dicelat_1"], ["signoff"], ["block"]):
        p = _riglet(args, env)
        assert p.returncode != 0
        assert "nokit" in p.stderr and "sky130A" in p.stderr, p.stderr


def test_unknown_kit():
    p = _riglet(["--kit", "nokit", "build", "riglet_dicelat_1"], dict(os.environ))
    assert p.returncode != 0
    assert "nokit: nokit:" in p.stderr, p.stderr


def test_library_calls_stop_with_nokit(tmp_path, monkeypatch):
    from riglet import kit
    from riglet.build import build_cell
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="nokit: sky130A"):
        build_cell("riglet_dicelat_1", root=tmp_path / "b")
    with pytest.raises(SystemExit, match="nokit: ihp-sg13g2"):
        kit.kit_root("ihp-sg13g2")
