"""DRC sign-off: the kit's full KLayout deck (``run_drc.py``), never a rule-dropping flag.

``--no_density`` is the only switch we add (allowed on cells, see the kit notes); the flags
that skip rules (``--disable_extra_rules``, ``--precheck_drc``, ``--no_feol``, ``--no_beol``,
``--no_offgrid``, ``--no_angle``, ``--no_recommended``, ``--table``) are never passed.

The verdict comes from the ``*.lyrdb`` report(s) the deck writes into ``run_dir``: every
``<item>`` is a violation, counted per category.  The exit code is only used to notice a
crash (non-zero with no report).

This module also holds the small helpers the other sign-off wrappers share
(tool lookup, input checks, running a command into a log).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from . import kit
from .errors import ToolError
from .result import Result, Violation

MAX_VIOLATIONS = 20
# flags of run_drc.py that drop rules: never used for sign-off
FORBIDDEN_FLAGS = ("--disable_extra_rules", "--precheck_drc", "--no_feol", "--no_beol",
                   "--no_offgrid", "--no_angle", "--no_recommended", "--table")


# ---------------------------------------------------------------- shared helpers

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


# ---------------------------------------------------------------- lyrdb parsing

_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def _marker_point(value: str) -> tuple[float, float]:
    """A point (um) of a lyrdb marker: 'edge-pair: (x,y;x,y)|(...)', 'polygon: (x,y;...)', ..."""
    body = value.split(":", 1)[1] if ":" in value else value
    nums = [float(n) for n in _NUM.findall(body)]
    if len(nums) >= 2:
        return nums[0], nums[1]
    return float("nan"), float("nan")


def parse_lyrdb(paths) -> tuple[dict[str, int], list[Violation]]:
    counts: dict[str, int] = {}
    viols: list[Violation] = []
    for path in paths:
        root = ET.parse(path).getroot()
        desc = {}
        for c in root.iter("category"):
            n = c.findtext("name")
            if n:
                desc[n] = (c.findtext("description") or "").strip()
        items = root.find("items")
        if items is None:
            continue
        for it in items.findall("item"):
            cat = (it.findtext("category") or "?").strip().strip("'")
            counts[cat] = counts.get(cat, 0) + 1
            if len(viols) < MAX_VIOLATIONS:
                vals = [v.text or "" for v in it.iter("value")]
                x, y = _marker_point(vals[0]) if vals else (float("nan"), float("nan"))
                viols.append(Violation(cat, x, y, desc.get(cat, "")))
    return counts, viols


# ---------------------------------------------------------------- the wrapper

def run_drc(gds, top: str, run_dir, cell: str | None = None, mp: int | None = None,
            timeout: float | None = 3600) -> Result:
    """Run the kit's full DRC deck on ``top`` of ``gds``; results in ``run_dir``.

    ``cell`` is the name shown in the result line (defaults to ``top``).
    """
    t0 = time.monotonic()
    script = kit.kit_file(kit.RUN_DRC)
    env = kit_env()
    py = python_exe()
    need_tool("klayout")
    gds = check_gds(gds, top)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [py, script, f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--no_density"]
    if mp:
        cmd.append(f"--mp={int(mp)}")
    assert not any(c.startswith(f) for c in cmd[2:] for f in FORBIDDEN_FLAGS)
    log = run_dir / "drc.log"
    rc, text = run_logged(cmd, log, cwd=run_dir, env=env, timeout=timeout)
    res = Result(cell=cell or top, step="drc", ok=False, log=log)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        tail = [l for l in text.splitlines() if "ERROR" in l or "Error" in l]
        res.reason = f"DRC did not produce a report (exit {rc})" + (f": {tail[-1].strip()}" if tail else "")
    else:
        res.counts, res.violations = parse_lyrdb(dbs)
        n = sum(res.counts.values())
        res.outputs["reports"] = [str(p) for p in dbs]
        if n == 0 and rc != 0:
            res.reason = f"DRC deck exited {rc} with an empty report"
        elif n == 0:
            res.ok = True
            res.reason = "0 violations (full deck, no density)"
        else:
            top_rules = sorted(res.counts.items(), key=lambda kv: -kv[1])
            res.reason = f"{n} violations: " + ", ".join(f"{k} x{v}" for k, v in top_rules[:6])
    res.seconds = time.monotonic() - t0
    return res
