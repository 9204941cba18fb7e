"""Shared helpers of the physical sign-off modules: run a tool in a run folder.

The tools (Magic, netgen, KLayout) exit 0 even when their result is bad, so the
callers never trust the exit code: each reads the tool's result itself.
"""
import os
import subprocess
import time
from pathlib import Path

from riglet import kit

HERE = Path(__file__).resolve().parent


class SignoffError(RuntimeError):
    """A check could not produce a result (missing input, tool crash...)."""


def run(cmd, rundir, name, env=None, timeout=1800):
    """Run cmd in rundir; keep stdout/stderr in <name>.log; return (CompletedProcess, seconds).
    A tool that is not on PATH, or that runs past ``timeout``, raises SignoffError
    naming it."""
    import shutil
    if shutil.which(str(cmd[0])) is None:
        raise SignoffError(f"{name}: tool {cmd[0]} not found on PATH")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    full_env = dict(os.environ)
    full_env.update({k: str(v) for k, v in (env or {}).items()})
    t0 = time.time()
    try:
        p = subprocess.run([str(c) for c in cmd], cwd=rundir, env=full_env,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SignoffError(f"{name}: {cmd[0]} ran past {timeout} s in {rundir}") from None
    dt = time.time() - t0
    (rundir / f"{name}.log").write_text(
        f"$ {' '.join(map(str, cmd))}\n# exit {p.returncode}, {dt:.2f} s\n"
        f"--- stdout\n{p.stdout}\n--- stderr\n{p.stderr}\n")
    print(f"[signoff] {name}: {dt:.2f} s")
    return p, dt


def magic(script, rundir, name, **env):
    """Run a Tcl template of this folder with Magic (batch, no display)."""
    mrc = kit.magicrc()
    tcl = HERE / script
    return run(["magic", "-dnull", "-noconsole", "-rcfile", mrc, tcl], rundir, name, env)


def need_file(path, what):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SignoffError(f"{what}: {path} is missing or empty")
    return path.resolve()
