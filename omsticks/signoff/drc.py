"""DRC sign-off: the kit's full KLayout deck (``run_drc.py``), never a rule-dropping flag.

``--no_density`` is the only switch we add that concerns rules (allowed on cells, see the kit
notes); the flags that skip rules (``--disable_extra_rules``, ``--precheck_drc``, ``--no_feol``, ``--no_beol``,
``--no_offgrid``, ``--no_angle``, ``--no_recommended``, ``--table``) are never passed.

The deck runs in KLayout's flat mode (``--run_mode=flat``, a choice ``run_drc.py`` offers; the
same rules, only the engine's way of holding shapes differs).  In its default deep mode KLayout
0.30.8 died of signal 11 now and then in the deep shape store's destructor at the end of the
maximal deck (three times in about a dozen batch runs in one session, and twice in a row in a CI
run, so no verdict); flat mode has no deep shape store, and on the sign-off's batch of every
cell it took 72 s against deep mode's 134 s (the maximal deck 49 s against 110 s) with the same
report.  Markers are then all reported in the top cell (``drcbatch`` gives them back by place).

The verdict comes from the ``*.lyrdb`` report(s) the deck writes into ``run_dir``: every
``<item>`` is a violation, counted per category.  The exit code is only used to notice a
crash (non-zero with no report).

The helpers it shares with the other wrappers (tool lookup, input checks, running a
command into a log) are in ``omsticks.signoff.tools``.
"""
from __future__ import annotations

import re
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from omsticks import kit
from omsticks.result import Result, Violation
from omsticks.signoff.tools import check_gds, kit_env, need_tool, python_exe, run_logged

MAX_VIOLATIONS = 20
# flags of run_drc.py that drop rules: never used for sign-off
FORBIDDEN_FLAGS = ("--disable_extra_rules", "--precheck_drc", "--no_feol", "--no_beol",
                   "--no_offgrid", "--no_angle", "--no_recommended", "--table")


# ---------------------------------------------------------------- lyrdb parsing

_NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def _marker_point(value: str) -> tuple[float, float]:
    """A point (um) of a lyrdb marker: 'edge-pair: (x,y;x,y)|(...)', 'polygon: (x,y;...)', ..."""
    body = value.split(":", 1)[1] if ":" in value else value
    nums = [float(n) for n in _NUM.findall(body)]
    if len(nums) >= 2:
        return nums[0], nums[1]
    return float("nan"), float("nan")


def parse_lyrdb(paths, limit: int | None = MAX_VIOLATIONS) -> tuple[dict[str, int], list[Violation]]:
    """Counts per rule and the violations with a place (the first ``limit``; None: all)."""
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
            if limit is None or len(viols) < limit:
                vals = [v.text or "" for v in it.iter("value")]
                x, y = _marker_point(vals[0]) if vals else (float("nan"), float("nan"))
                viols.append(Violation(cat, x, y, desc.get(cat, ""), (it.findtext("cell") or "").strip()))
    return counts, viols


# ---------------------------------------------------------------- the wrapper

# KLayout's engine mode for the deck (see the module docstring)
RUN_MODE = "flat"
# what run_drc.py logs when the klayout process it starts dies of a segmentation fault
CRASH = "returned non-zero exit status 11."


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
    cmd = [py, script, f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--no_density",
           f"--run_mode={RUN_MODE}"]
    if mp:
        cmd.append(f"--mp={int(mp)}")
    assert not any(c.startswith(f) for c in cmd[2:] for f in FORBIDDEN_FLAGS)
    log = run_dir / "drc.log"
    rc, text = run_logged(cmd, log, cwd=run_dir, env=env, timeout=timeout)
    crashed = ""
    if rc != 0 and CRASH in text:
        # KLayout itself died (signal 11, its backtrace in the log): no verdict.  Seen here in
        # deep mode (the DeepShapeStore's destructor at the end of the maximal deck, KLayout
        # 0.30.8), never on the same input every time; the kit's script stops at it, so the
        # whole deck runs once more; a second crash fails
        crashed = " (KLayout crashed with signal 11 on the first run, log drc_crash.log; this is the rerun)"
        log.replace(run_dir / "drc_crash.log")
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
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
    res.reason += crashed
    res.seconds = time.monotonic() - t0
    return res
