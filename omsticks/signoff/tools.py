"""Helpers every sign-off wrapper shares: find a tool, check an input, run a command into a log.

Each raises ``ToolError`` with one line naming what is missing (a tool, ``$PDK_ROOT``, a GDS,
a netlist) so that the caller reports it and stops without touching earlier results.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from omsticks import kit
from omsticks.errors import ToolError


def need_tool(name: str, env: str | None = None) -> str:
    """Path of an executable; ``env`` names an environment variable that overrides it."""
    cand = os.environ.get(env) if env else None
    if cand:
        p = shutil.which(cand)
        if not p:
            raise ToolError(f"{name}: ${env}={cand} is not an executable")
        return p
    p = shutil.which(name)
    if not p:
        raise ToolError(f"{name}: tool not found on PATH")
    return p


def python_exe() -> str:
    """The Python the kit's KLayout scripts run under: $PYTHON_EXE, else ours."""
    cand = os.environ.get("PYTHON_EXE")
    if cand:
        p = shutil.which(cand)
        if not p:
            raise ToolError(f"PYTHON_EXE={cand}: not an executable")
        return p
    return sys.executable


def check_gds(gds, top: str | None = None) -> Path:
    """A readable GDS/OASIS file (and, if given, holding cell ``top``)."""
    p = Path(gds)
    if not p.is_file():
        raise ToolError(f"GDS not found: {p}")
    if not os.access(p, os.R_OK):
        raise ToolError(f"GDS not readable: {p}")
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(str(p))
    except Exception as e:  # klayout raises RuntimeError with a long text
        msg = str(e).splitlines()[0] if str(e) else type(e).__name__
        raise ToolError(f"GDS unreadable: {p}: {msg}") from None
    if top is not None and ly.cell(top) is None:
        raise ToolError(f"GDS {p}: no cell named '{top}'")
    return p.resolve()


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def check_netlist(path, top: str | None = None) -> Path:
    """A netlist file that exists, is not empty and (if ``top``) defines ``.subckt top``."""
    p = Path(path)
    if not p.is_file():
        raise ToolError(f"netlist not found: {p}")
    try:
        text = p.read_text(errors="replace")
    except OSError as e:
        raise ToolError(f"netlist unreadable: {p}: {e.strerror}") from None
    body = [l for l in text.splitlines() if l.strip() and not l.lstrip().startswith("*")]
    if not body:
        raise ToolError(f"netlist empty: {p}")
    names = [n.lower() for n in _SUBCKT.findall(text)]
    if top is not None and top.lower() not in names:
        raise ToolError(f"netlist {p}: no .subckt {top}")
    return p.resolve()


def kit_env() -> dict[str, str]:
    """Environment for kit tools: PDK_ROOT (checked), PDK, one thread per process."""
    root = kit.kit_root()           # raises when PDK_ROOT is missing or wrong
    env = dict(os.environ)
    env["PDK_ROOT"] = str(root.parent)
    env["PDK"] = kit.KIT
    env.setdefault("OMP_NUM_THREADS", "1")
    return env


def run_logged(cmd: list[str], log: Path, cwd: Path | None = None,
               env: dict | None = None, timeout: float | None = None) -> tuple[int, str]:
    """Run ``cmd`` with stdout+stderr into ``log``; return (exit code, log text)."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as fh:
        fh.write("$ " + " ".join(str(c) for c in cmd) + "\n")
        fh.flush()
        try:
            rc = subprocess.run([str(c) for c in cmd], stdout=fh, stderr=subprocess.STDOUT,
                                cwd=cwd, env=env, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            rc = -9
            fh.write(f"\n*** timeout after {timeout} s\n")
    return rc, log.read_text(errors="replace")
