"""The unattended grader: ``omsticks grade --lab N DIR``.

The lab (``labs.lab``), the intake of a submission (``labs.intake``) and each check
(``labs.checks``) live apart; this module runs them and scores the result.

A lab is a folder ``labs/labN/`` with ``lab.toml`` (what a submission holds, the points
of each check), ``reference/`` (the reference stick file and the lab's own netlist),
``skeleton/`` (what students get) and the bench the grader runs.  A submission is a
folder with the files ``lab.toml`` names under ``submit`` (and may hold the ones under
``optional``: a hand-finished ``<cell>.gds``).

The grader copies the submission's regular files into a fresh work folder under
``build/grade/`` (never into ``labs/`` or the submission), then runs the checks:

==============  ==========================================================================
``compaction``  the stick file parses and compacts; its cell name and template are the lab's;
                a submitted GDS holds only kit layers, one top cell named as the lab's cell,
                and no copy of a kit cell (XOR)
``netlist``     the submitted schematic netlists, is named as the lab's cell, has the lab's
                ports and the same devices (model, size, port connections) as the lab's netlist
``drc``         the kit's DRC deck (no density) on the cell and on each abutment array
``lvs``         the layout against the *lab's own* netlist: KLayout deck and Magic + netgen
``sim``         Magic extraction with parasitics, the lab's bench at each corner
                (points split over the corners)
``skew``        (labs whose lab.toml names ``skew_from``) the submission's extracted cell in
                omsticks.race's skew deck must resolve, TL first and FL first, the project's
                measured minimum skew at ``skew_corner``, read from ``skew_from`` (written by
                ``python -m omsticks.race skew``).  The figure is used only if it belongs to
                the lab's reference as it compacts today (the digest of its extracted
                netlist); otherwise, or if the file is missing, the grader measures it on the
                reference first (same search) and writes the file; a reference that resolves
                no skew fails the check with the reason.  No number is ever typed in.
``pin_access``  LEF written from the layout; every signal pin has >= 2 legal Metal2 access
                points on the declared tracks, counted on the LEF and on the layout, equal
==============  ==========================================================================

A check that cannot run (a missing file, a stick syntax error, no layout) gets zero
points and a reason; the grader never ends in a traceback.  It prints a table, writes
``DIR/grade.json`` (lab, total, max, seconds, tool versions and the list of
``{check, points, max, reason}``; ``record``) and exits 0 only with
full marks.

Rejected before anything runs (the file's points are withheld, with the reason): a
submitted file that is a symlink, not a regular file, resolves outside the submission
folder, or is larger than ``MAX_BYTES``; a schematic that imports anything but hdl21 /
ihp-hdl21, calls ``open``/``exec``/``eval``/``__import__``/... or touches ``_``-names (it
is executed, so it may not reach files); a stick file whose cell name is not the lab's.
"""

from __future__ import annotations

import concurrent.futures as cf
import json
import re
import shutil
import sys
import tempfile
import time
from dataclasses import asdict
from pathlib import Path

from omsticks.labs import checks
from omsticks.labs.intake import intake
from omsticks.labs.lab import safe as _safe
from omsticks.labs.lab import CHECKS, Check, Lab, load_lab
from omsticks.paths import ROOT




def grade(lab: Lab, sub: str | Path, work: Path | None = None, jobs: int = 2,
          stream=sys.stdout) -> tuple[list[Check], dict]:
    """Grade one submission folder; return the checks and the measured outputs.  A tile
    lab (``kind = "tile"``) is graded by ``omsticks.labs.tilegrade``."""
    if lab.kind == "tile":
        from omsticks.labs.tilegrade import grade_tiles
        return grade_tiles(lab, sub, work, jobs)
    from omsticks.schematic import netlists
    t0 = time.monotonic()
    sub = Path(sub)
    base = Path(work) if work else ROOT / "build" / "grade"
    base.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"lab{lab.number}_", dir=base)).resolve()
    src = work / "src"
    res: dict[str, Check] = {}
    info: dict = {"work": str(work)}

    def put(name, ok, reason, frac=None):
        mx = lab.points.get(name, 0)
        pts = mx * (frac if frac is not None else (1.0 if ok else 0.0))
        res[name] = Check(name, round(pts, 2), mx, reason)

    if not sub.is_dir():
        for k in lab.points:
            put(k, False, f"submission folder {sub} does not exist")
        return [res[k] for k in CHECKS if k in res], info
    rejected = intake(lab, sub, src / lab.cell)
    # points go for the student's own work: a file handed in as the skeleton gave it
    untouched = [f for f in lab.submit if f not in rejected and (lab.dir / "skeleton" / f).is_file()
                 and (src / lab.cell / f).read_bytes() == (lab.dir / "skeleton" / f).read_bytes()]
    # the lab's own netlist, in a folder named as the cell
    ref_dir = work / "lab" / lab.cell
    ref_dir.mkdir(parents=True)
    shutil.copyfile(lab.netlist, ref_dir / f"{lab.cell}_sch.py")
    ref = netlists.schematic(ref_dir, work / "sch_lab")

    r = _safe(checks.compaction, lab, src, work, rejected)
    gds, why = (None, str(r)) if isinstance(r, Exception) else r
    put("compaction", gds is not None, why)
    r = _safe(checks.netlist, lab, src, work, rejected, ref)
    put("netlist", r is None, str(r) if r is not None else
        f"{len(ref.devices)} device(s), ports {' '.join(ref.pins)} as the lab's netlist")
    if gds is None:
        for k in ("drc", "lvs", "sim", "skew", "pin_access"):
            if k in lab.points:
                put(k, False, "not run: no layout (compaction failed)")
    else:
        from omsticks.signoff.lvs import run_lvs_klayout, run_lvs_netgen
        # tasks that wait on another future are submitted after it (FIFO: no deadlock)
        with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            f_px = ex.submit(_safe, checks.pex_task, lab, gds, work)
            f_tgt = ex.submit(_safe, checks.skew_target, lab, work, jobs) if "skew" in lab.points else None
            f_drc = ex.submit(_safe, checks.drc, lab, gds, work)
            f_lvs = [ex.submit(_safe, run_lvs_klayout, gds, lab.cell, ref.cdl, work / "lvs", lab.cell),
                     ex.submit(_safe, run_lvs_netgen, gds, lab.cell, ref.spice, work / "lvs_netgen", lab.cell)]
            f_sim = ex.submit(_safe, checks.sim_task, lab, f_px, work)
            f_skew = ex.submit(_safe, checks.skew_task, lab, f_px, f_tgt, work) if f_tgt else None
            f_pa = ex.submit(_safe, checks.pin_access, lab, gds, work, list(ref.pins))
            drc = f_drc.result()
            drc = [drc] * (1 + len(lab.arrays)) if isinstance(drc, Exception) else drc
            lvs = [f.result() for f in f_lvs]
            sim = f_sim.result()
            skew = f_skew.result() if f_skew else None
            pa = f_pa.result()

        def why_not(rs, names):
            out = []
            for nm, r in zip(names, rs):
                if isinstance(r, Exception):
                    out.append(f"{nm}: {r}")
                elif not r.ok:
                    first = f" (first: {r.violations[0]})" if r.violations else ""
                    out.append(f"{nm}: {r.reason}{first}")
            return out
        bad = why_not(drc, ["cell"] + lab.arrays)
        put("drc", not bad, "; ".join(bad) or f"0 violations on the cell and {', '.join(lab.arrays) or 'no'} arrays")
        bad = why_not(lvs, ["klayout", "netgen"])
        if bad:
            bad += lvs_where(gds, lab.cell, work)
        put("lvs", not bad, "; ".join(bad) or "layout matches the lab's netlist (KLayout and netgen)")
        if isinstance(sim, Exception):
            put("sim", False, str(sim))
        elif not sim[0].ok:
            put("sim", False, f"extraction: {sim[0].reason}")
        else:
            corners = sim[1:]
            okc = [r for r in corners if r.ok]
            info["meas"] = {r.step: r.outputs.get("meas", {}) for r in corners}
            put("sim", len(okc) == len(corners),
                "; ".join(f"{r.step} {'PASS' if r.ok else 'FAIL'}: {r.reason}" for r in corners),
                frac=len(okc) / max(1, len(corners)))
        if isinstance(skew, Exception):
            put("skew", False, str(skew))
        elif skew is not None:
            put("skew", skew[0], skew[1])
        if isinstance(pa, Exception):
            put("pin_access", False, str(pa))
        else:
            put("pin_access", pa.ok, pa.reason)
            info["lef"] = str(work / f"{lab.cell}.lef")
    info["gds"] = str(gds) if gds else None
    if untouched:
        # a check of the layout needs the student's stick file, the netlist check their
        # schematic; what they did not change earns nothing (the reason says so)
        stk, sch = f"{lab.cell}.stk", f"{lab.cell}_sch.py"
        need = {k: (sch if k == "netlist" else stk) for k in res}
        for k, c in res.items():
            if need[k] in untouched and c.points:
                res[k] = Check(k, 0, c.max, f"{need[k]} is the skeleton as handed out: no points for it "
                                            f"(what it would give: {c.reason})")
    info["seconds"] = round(time.monotonic() - t0, 1)
    return [res[k] for k in CHECKS if k in lab.points], info


def lvs_where(gds: Path, cell: str, work: Path) -> list[str]:
    """Where the layout is open (omsticks.signoff.opens), with the stick file's row and
    column when the graded layout is the compaction of the submitted stick file."""
    from omsticks.signoff.opens import find_opens
    g = work / "layout" / "grid.json"
    grid = tuple(json.loads(g.read_text())) if g.is_file() else None
    try:
        return find_opens(gds, cell, grid)
    except Exception as e:  # noqa: BLE001 - a hint, never a crash of the grade
        return [f"(could not locate the open: {e})"]


def table(checks: list[Check]) -> str:
    w = max(len(c.check) for c in checks)
    lines = [f"{'check':<{w}}  points  reason", f"{'-' * w}  ------  ------"]
    for c in checks:
        lines.append(f"{c.check:<{w}}  {c.points:>3g}/{c.max:<3g} {c.reason}")
    tot, mx = sum(c.points for c in checks), sum(c.max for c in checks)
    lines.append(f"{'total':<{w}}  {tot:>3g}/{mx:<3g}")
    return "\n".join(lines)


def tool_versions() -> dict[str, str]:
    """The versions of the tools a grade depends on (first line each; '' when missing)."""
    global _VERSIONS
    if _VERSIONS is None:
        import shutil as _sh
        import subprocess as _sp
        import klayout
        out = {"klayout": getattr(klayout, "__version__", ""), "omsticks": _git_rev()}
        for tool, args in (("ngspice", ["-v"]), ("magic", ["--version"]), ("netgen", ["-batch", "quit"]),
                           ("iverilog", ["-V"])):
            exe = _sh.which(tool)
            txt = ""
            if exe:
                try:
                    cp = _sp.run([exe] + args, capture_output=True, text=True, timeout=30, stdin=_sp.DEVNULL)
                    txt = next((l.strip(" *") for l in (cp.stdout + cp.stderr).splitlines()
                                if re.search(r"\d+\.\d+|ngspice-\d+", l)), "")
                except (OSError, _sp.TimeoutExpired):
                    txt = ""
            out[tool] = txt[:80]
        _VERSIONS = out
    return dict(_VERSIONS)


_VERSIONS = None


def _git_rev() -> str:
    import subprocess as _sp
    try:
        cp = _sp.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, timeout=30)
        return cp.stdout.strip()
    except OSError:
        return ""


def record(lab: Lab, checks: list[Check], info: dict) -> dict:
    """What ``grade.json`` holds: lab, total, time, tool versions and the checks."""
    what = {"tiles": list(lab.tiles)} if lab.kind == "tile" else {"cell": lab.cell}
    return {"lab": lab.number, **what, "total": round(sum(c.points for c in checks), 2),
            "max": sum(c.max for c in checks), "seconds": info.get("seconds", 0.0),
            "graded_at": time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime()),
            "tools": tool_versions(), "checks": [asdict(c) for c in checks]}


def run(lab_no: int, sub: str | Path, work=None, jobs: int = 2, write_json: bool = True,
        keep: bool = False) -> int:
    lab = load_lab(lab_no)
    checks, info = grade(lab, sub, work, jobs)
    print(table(checks))
    print(f"graded in {info.get('seconds', 0):.1f} s" + (f" (work folder {info['work']})" if keep else ""))
    if write_json and Path(sub).is_dir() and not Path(sub).is_symlink():
        (Path(sub) / "grade.json").write_text(json.dumps(record(lab, checks, info), indent=1) + "\n")
    if not keep:
        shutil.rmtree(info["work"], ignore_errors=True)
    full = all(c.points == c.max for c in checks)
    return 0 if full else 1
