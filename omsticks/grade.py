"""The unattended grader: ``omsticks grade --lab N DIR``.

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
``DIR/grade.json`` (a list of ``{check, points, max, reason}``) and exits 0 only with
full marks.

Rejected before anything runs (the file's points are withheld, with the reason): a
submitted file that is a symlink, not a regular file, resolves outside the submission
folder, or is larger than ``MAX_BYTES``; a schematic that imports anything but hdl21 /
ihp-hdl21, calls ``open``/``exec``/``eval``/``__import__``/... or touches ``_``-names (it
is executed, so it may not reach files); a stick file whose cell name is not the lab's.
"""
from __future__ import annotations

import ast
import concurrent.futures as cf
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
LABS = ROOT / "labs"
MAX_BYTES = 256 * 1024
CHECKS = ("compaction", "netlist", "drc", "lvs", "sim", "skew", "pin_access")
ALLOWED_IMPORTS = {"hdl21", "hdl21.prefix", "ihp_hdl21", "ihp_hdl21.primitives"}
FORBIDDEN_NAMES = {"open", "exec", "eval", "compile", "__import__", "globals", "locals", "vars",
                   "getattr", "setattr", "delattr", "input", "breakpoint", "help", "exit", "quit",
                   "memoryview", "__builtins__", "__loader__", "__spec__"}


@dataclass
class Lab:
    number: int
    dir: Path
    cell: str
    kind: str
    submit: list[str]
    optional: list[str]
    netlist: Path
    bench: Path
    corners: list[str]
    arrays: list[str]
    directions: dict[str, str]
    points: dict[str, int]
    title: str = ""
    skew_from: Path | None = None
    skew_corner: str = "ss"


@dataclass
class Check:
    check: str
    points: float
    max: float
    reason: str


def load_lab(n: int, labs: Path = LABS) -> Lab:
    d = Path(labs) / f"lab{n}"
    f = d / "lab.toml"
    if not f.is_file():
        raise ToolError(f"no lab {n}: {f} missing")
    try:
        t = tomllib.loads(f.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ToolError(f"{f}: {e}") from None
    pts = {k: int(v) for k, v in t.get("points", {}).items()}
    unknown = set(pts) - set(CHECKS)
    if unknown or not pts:
        raise ToolError(f"{f}: [points] must name checks among {', '.join(CHECKS)} (got {sorted(pts)})")
    if "skew" in pts and "skew_from" not in t:
        raise ToolError(f"{f}: [points] has 'skew' but no skew_from (the measured skew file)")
    return Lab(int(t.get("lab", n)), d, t["cell"], t.get("kind", "slice"), list(t["submit"]),
               list(t.get("optional", [])), d / t["netlist"], d / t["bench"],
               list(t.get("corners", ["tt", "ss"])), list(t.get("arrays", [])),
               dict(t.get("directions", {})), pts, t.get("title", ""),
               ROOT / t["skew_from"] if "skew_from" in t else None, t.get("skew_corner", "ss"))


# ------------------------------------------------------------------ intake

def _intake(lab: Lab, sub: Path, src: Path) -> dict[str, str]:
    """Copy the submission's files into ``src``; return {file: why rejected or missing}."""
    bad: dict[str, str] = {}
    src.mkdir(parents=True, exist_ok=True)
    root = sub.resolve()
    for name in lab.submit + lab.optional:
        p = sub / name
        if not os.path.lexists(p):
            if name in lab.submit:
                bad[name] = f"missing file {name}"
            continue
        if p.is_symlink():
            bad[name] = f"{name} is a symlink (to {os.readlink(p)}): submissions may not point outside their folder"
            continue
        rp = p.resolve()
        if root not in rp.parents:
            bad[name] = f"{name} resolves outside the submission folder"
            continue
        if not rp.is_file():
            bad[name] = f"{name} is not a regular file"
            continue
        if rp.stat().st_size > MAX_BYTES:
            bad[name] = f"{name} is larger than {MAX_BYTES} bytes"
            continue
        shutil.copyfile(rp, src / name)
    return bad


def schematic_safety(path: Path, shown: str) -> str | None:
    """Why the schematic may not be executed (it could reach files), or None."""
    text = path.read_text(errors="replace")
    try:
        tree = ast.parse(text, shown)
    except SyntaxError as e:
        return f"{shown}:{e.lineno}:{e.offset}: syntax error: {e.msg}"
    for node in ast.walk(tree):
        where = f"{shown}:{getattr(node, 'lineno', 0)}:{getattr(node, 'col_offset', -1) + 1}"
        if isinstance(node, ast.Import):
            for a in node.names:
                if a.name not in ALLOWED_IMPORTS:
                    return f"{where}: imports '{a.name}': a schematic may import only hdl21 and ihp_hdl21"
        elif isinstance(node, ast.ImportFrom):
            if node.level or node.module not in ALLOWED_IMPORTS:
                return f"{where}: imports from '{node.module}': a schematic may import only hdl21 and ihp_hdl21"
        elif isinstance(node, ast.Name) and node.id in FORBIDDEN_NAMES:
            return f"{where}: uses '{node.id}': a schematic may not read or write files or run code"
        elif isinstance(node, ast.Attribute) and node.attr.startswith("_"):
            return f"{where}: touches '.{node.attr}': a schematic may not reach Python internals"
    return None


# ------------------------------------------------------------------ checks

def _canon(pins, devices):
    ports = set(pins)
    out = []
    for d in devices:
        conn = tuple(n if n in ports else "*" for n in (d.d, d.g, d.s, d.b))
        if d.model.endswith("nmos") or d.model.endswith("pmos"):      # d and s swap freely
            conn = tuple(sorted(conn[::2])) + conn[1::2]
        out.append((d.model, conn, round(d.w, 4), round(d.l, 4), d.ng, d.m))
    return sorted(out)


def _compaction(lab, src, work, rejected):
    from . import compact, kit
    stk = f"{lab.cell}.stk"
    if stk in rejected:
        return None, rejected[stk]
    path = src / lab.cell / stk
    text = path.read_text(errors="replace")
    m = re.search(r"^\s*cell\s+(\S+)", text, re.M)
    if m and m.group(1) != lab.cell:
        ln = text[:m.start(1)].count("\n") + 1
        return None, f"{stk}:{ln}: cell name '{m.group(1)}' is not the lab's cell '{lab.cell}'"
    m = re.search(r"^\s*template\s+(\S+)", text, re.M)
    if m and m.group(1) != lab.kind:
        ln = text[:m.start(1)].count("\n") + 1
        return None, f"{stk}:{ln}: template '{m.group(1)}', the lab wants '{lab.kind}'"
    try:
        c = compact.compact(path)
    except ToolError as e:
        return None, str(e).replace(str(src / lab.cell) + "/", "")
    gds = work / "layout" / f"{lab.cell}.gds"
    compact.write_gds(c.layout, gds)
    reason = f"{c.width:.2f} x {c.height:.2f} um"
    sub_gds = f"{lab.cell}.gds"
    if sub_gds in rejected:
        return None, rejected[sub_gds]
    if (src / lab.cell / sub_gds).is_file():
        import klayout.db as db
        from .xorcheck import check_original
        ly = db.Layout()
        try:
            ly.read(str(src / lab.cell / sub_gds))
        except RuntimeError as e:
            return None, f"{sub_gds}: unreadable GDS: {str(e).splitlines()[0]}"
        L = kit.layers()
        foreign = []
        for li in ly.layer_indexes():
            i = ly.get_info(li)
            used = any(not ly.cell(ci).shapes(li).is_empty() for ci in range(ly.cells()))
            if used and L.by_number(i.layer, i.datatype) is None:
                foreign.append(f"{i.layer}/{i.datatype}")
        if foreign:
            return None, f"{sub_gds}: layers outside the kit: {', '.join(foreign)}"
        tops = [c.name for c in ly.top_cells()]
        if tops != [lab.cell]:
            return None, f"{sub_gds}: top cells {tops}, want exactly ['{lab.cell}']"
        shutil.copyfile(src / lab.cell / sub_gds, gds)
        xr = check_original(gds, [lab.cell])
        if not all(r.ok for r in xr):
            return None, f"{sub_gds}: " + "; ".join(r.reason for r in xr if not r.ok)
        reason += f"; graded layout: the submitted {sub_gds}"
    return gds, reason


def _netlist(lab, src, work, rejected, ref):
    from . import netlists
    f = f"{lab.cell}_sch.py"
    if f in rejected:
        return rejected[f]
    why = schematic_safety(src / lab.cell / f, f)
    if why:
        return why
    try:
        n = netlists.schematic(src / lab.cell, work / "sch_submitted")
    except ToolError as e:
        return str(e).replace(str(src / lab.cell) + "/", "")
    if n.pins != ref.pins:
        return f"{f}: ports {n.pins}, the lab's netlist has {ref.pins}"
    a, b = _canon(n.pins, n.devices), _canon(ref.pins, ref.devices)
    if a != b:
        return f"{f}: devices differ from the lab's netlist (submitted {len(a)}: {a[:2]}; lab {len(b)}: {b[:2]})"
    return None


def _drc_task(lab, gds, work, what):
    from . import abut
    from .drc import run_drc
    import klayout.db as db
    if what == "cell":
        return run_drc(gds, lab.cell, work / "drc", cell=lab.cell)
    ly = db.Layout()
    c = abut.load(gds, ly)
    nx, ny = (int(v) for v in what.split("x"))
    top = abut.grid(ly, f"{lab.cell}_{what}", c, nx, ny)
    g = abut.write(ly, top, work / f"{top.name}.gds")
    r = run_drc(g, top.name, work / f"drc_{what}", cell=lab.cell)
    r.step = f"drc-{what}"
    return r


def _pex_task(lab, gds, work):
    from .pex import extract_magic
    return extract_magic(gds, lab.cell, work / "pex", cell=lab.cell)


def _sim_task(lab, f_px, work):
    from .flow import CellSpec, bench_deck, evaluate
    from .pex import netlist_info
    from .spice import CORNERS, run_bench
    px = f_px.result()
    if isinstance(px, Exception):
        raise px
    if not px.ok:
        return [px]
    netlist = Path(px.outputs["netlist"])
    ports = netlist_info(netlist.read_text(), lab.cell)["ports"]
    spec = CellSpec(lab.cell, work, lab.kind, bench=lab.bench, corners=lab.corners)
    deck, checks = bench_deck(spec, netlist, ports)
    out = [px]
    for corner in lab.corners:
        r = run_bench(deck, corner, work / "sim", lab.cell, cell=lab.cell)
        if r.ok:
            bad = evaluate(checks, r.outputs["meas"], CORNERS[corner].vdd)
            if bad:
                r.ok, r.reason = False, "; ".join(bad) + f" [{r.reason}]"
        out.append(r)
    return out


def skew_target(lab: Lab, work: Path, jobs: int = 2):
    """The project's measured minimum skew at the lab's corner: (seconds, where from, the
    extracted rl_switch the skew deck uses) or (None, why not, ...).  Read from ``lab.skew_from`` when it belongs to the reference as it
    extracts today; else measured on the reference (omsticks.race.min_skew) and written."""
    from . import race
    ref = {lab.cell: race.extract_stk(lab.dir / "reference" / f"{lab.cell}.stk", work / "race_ref")}
    ref.update(race.extract_all(work / "race_ref", names=["rl_switch"]))
    digests = {n: race.netlist_digest(ref[n].netlist) for n in (lab.cell, "rl_switch")}
    sw = ref["rl_switch"]
    p = lab.skew_from
    shown = p.relative_to(ROOT) if p.is_relative_to(ROOT) else p
    why = f"{shown} missing"
    if p.is_file():
        try:
            data = json.loads(p.read_text())
            row = next((r for r in data["corners"] if r["corner"] == lab.skew_corner), None)
        except (ValueError, KeyError, TypeError) as e:
            data, row, why = None, None, f"{shown} unreadable ({type(e).__name__}: {e})"
        if data is not None:
            if row is None:
                why = f"{shown} has no {lab.skew_corner} row"
            elif data.get("netlists") != digests:
                why = f"{shown} was measured on another layout of the reference (netlist digests differ)"
            elif row["min_skew_s"] is None:
                return None, f"{shown}: the reference resolves no skew at {lab.skew_corner}: {row.get('reason')}", sw
            else:
                return row["min_skew_s"], f"{shown}", sw
    try:
        data = race.measure_skew(ref, [lab.skew_corner], jobs, 0.05e-12, run_root=work / "race_ref" / "runs")
    except ToolError as e:
        return None, f"{why}; measuring it on the reference failed: {e}", sw
    data["measured_by"] = "omsticks.grade (the reference, because " + why + ")"
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_suffix(f".{os.getpid()}.tmp")
    tmp.write_text(json.dumps(data, indent=2) + "\n")
    os.replace(tmp, p)
    row = data["corners"][0]
    if row["min_skew_s"] is None:
        return None, f"{why}; the reference resolves no skew at {lab.skew_corner}: {row.get('reason')}", sw
    return row["min_skew_s"], f"{shown} (measured now on the reference: {why})", sw


def _skew_task(lab, f_px, f_target, work):
    """(ok, reason): the submission's extracted cell resolves the target skew both ways."""
    from . import race
    px = f_px.result()
    if isinstance(px, Exception):
        return False, f"not run: extraction: {px}"
    if not px.ok:
        return False, f"not run: extraction: {px.reason}"
    tgt = f_target.result()
    if isinstance(tgt, Exception):
        return False, f"no target skew: {tgt}"
    s, src, sw = tgt
    if s is None:
        return False, f"no target skew: {src}"
    ex = {"rl_switch": sw,
          lab.cell: race.Extracted(lab.cell, Path(px.outputs["netlist"]), list(px.outputs["ports"]))}
    got, secs = race.skew_decisions(ex, lab.skew_corner, s, work / "skew")
    want = {"TL first": "T", "FL first": "F"}
    name = {"T": "TL won", "F": "FL won", "?": "undecided"}
    detail = ", ".join(f"{k}: {name[v]}" for k, v in got.items())
    ok = got == want
    head = f"{s * 1e12:.2f} ps at {lab.skew_corner} (from {src}): {detail}"
    return ok, head if ok else f"does not resolve {head} (want TL first: TL won, FL first: FL won)"


def _pin_access(lab, gds, work, ports):
    from . import lef, pinaccess
    text = lef.lef_file([lef.macro_lef(gds, lab.cell, lab.kind, lab.directions)])
    lp = lef.write(work / f"{lab.cell}.lef", text)
    lv = pinaccess.view_from_layout(gds, lab.cell, lab.kind)
    fv = pinaccess.view_from_lef(text, lab.cell, lab.kind, str(lp))
    return pinaccess.check(lv, fv, expect=ports, cell=lab.cell)


def _safe(fn, *a):
    try:
        return fn(*a)
    except ToolError as e:
        return e
    except Exception as e:  # noqa: BLE001 - a bad submission never ends in a traceback
        return RuntimeError(f"grader could not run this check: {type(e).__name__}: {e}")


def grade(lab: Lab, sub: str | Path, work: Path | None = None, jobs: int = 2,
          stream=sys.stdout) -> tuple[list[Check], dict]:
    """Grade one submission folder; return the checks and the measured outputs."""
    from . import netlists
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
    rejected = _intake(lab, sub, src / lab.cell)
    # the lab's own netlist, in a folder named as the cell
    ref_dir = work / "lab" / lab.cell
    ref_dir.mkdir(parents=True)
    shutil.copyfile(lab.netlist, ref_dir / f"{lab.cell}_sch.py")
    ref = netlists.schematic(ref_dir, work / "sch_lab")

    r = _safe(_compaction, lab, src, work, rejected)
    gds, why = (None, str(r)) if isinstance(r, Exception) else r
    put("compaction", gds is not None, why)
    r = _safe(_netlist, lab, src, work, rejected, ref)
    put("netlist", r is None, str(r) if r is not None else
        f"{len(ref.devices)} device(s), ports {' '.join(ref.pins)} as the lab's netlist")
    if gds is None:
        for k in ("drc", "lvs", "sim", "skew", "pin_access"):
            if k in lab.points:
                put(k, False, "not run: no layout (compaction failed)")
    else:
        from .lvs import run_lvs_klayout, run_lvs_netgen
        # tasks that wait on another future are submitted after it (FIFO: no deadlock)
        with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            f_px = ex.submit(_safe, _pex_task, lab, gds, work)
            f_tgt = ex.submit(_safe, skew_target, lab, work, jobs) if "skew" in lab.points else None
            f_drc = [ex.submit(_safe, _drc_task, lab, gds, work, w) for w in ["cell"] + lab.arrays]
            f_lvs = [ex.submit(_safe, run_lvs_klayout, gds, lab.cell, ref.cdl, work / "lvs", lab.cell),
                     ex.submit(_safe, run_lvs_netgen, gds, lab.cell, ref.spice, work / "lvs_netgen", lab.cell)]
            f_sim = ex.submit(_safe, _sim_task, lab, f_px, work)
            f_skew = ex.submit(_safe, _skew_task, lab, f_px, f_tgt, work) if f_tgt else None
            f_pa = ex.submit(_safe, _pin_access, lab, gds, work, list(ref.pins))
            drc = [f.result() for f in f_drc]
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
    info["seconds"] = round(time.monotonic() - t0, 1)
    return [res[k] for k in CHECKS if k in lab.points], info


def table(checks: list[Check]) -> str:
    w = max(len(c.check) for c in checks)
    lines = [f"{'check':<{w}}  points  reason", f"{'-' * w}  ------  ------"]
    for c in checks:
        lines.append(f"{c.check:<{w}}  {c.points:>3g}/{c.max:<3g} {c.reason}")
    tot, mx = sum(c.points for c in checks), sum(c.max for c in checks)
    lines.append(f"{'total':<{w}}  {tot:>3g}/{mx:<3g}")
    return "\n".join(lines)


def run(lab_no: int, sub: str | Path, work=None, jobs: int = 2, write_json: bool = True) -> int:
    lab = load_lab(lab_no)
    checks, info = grade(lab, sub, work, jobs)
    print(table(checks))
    print(f"graded in {info.get('seconds', 0):.1f} s (work folder {info['work']})")
    if write_json and Path(sub).is_dir() and not Path(sub).is_symlink():
        (Path(sub) / "grade.json").write_text(json.dumps([asdict(c) for c in checks], indent=1) + "\n")
    full = all(c.points == c.max for c in checks)
    return 0 if full else 1


def _render_png(gds: Path, cell: str, png: Path, width: int = 480) -> Path:
    """A picture of the layout with the kit's layer colours (klayout.lay.LayoutView)."""
    import klayout.lay as lay
    from . import kit
    v = lay.LayoutView()
    v.load_layout(str(gds), True)
    lyp = kit.kit_file("libs.tech/klayout/tech/sg13g2.lyp")
    if lyp.is_file():
        v.load_layer_props(str(lyp))
    v.max_hier()
    v.zoom_fit()
    bb = v.active_cellview().layout().top_cell().dbbox()
    h = max(1, round(width * bb.height() / max(bb.width(), 1e-9)))
    png.parent.mkdir(parents=True, exist_ok=True)
    v.save_image(str(png), width, h)
    return png


def datasheet(lab_no: int, out: str | Path, jobs: int = 2) -> Path:
    """Grade the reference, measure the datasheet bench at the lab's corners, render the
    layout, and fill ``labs/labN/<template>`` into ``out/datasheet.md``."""
    from . import lef, pinaccess, template as tmpl
    from .flow import CellSpec, bench_deck
    from .pex import netlist_info
    from .spice import CORNERS, run_bench
    lab = load_lab(lab_no)
    cfg = tomllib.loads((lab.dir / "lab.toml").read_text()).get("datasheet")
    if not cfg:
        raise ToolError(f"{lab.dir / 'lab.toml'}: no [datasheet] table")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    sub = out / "reference"
    if sub.exists():
        shutil.rmtree(sub)
    shutil.copytree(lab.dir / "reference", sub)
    checks, info = grade(lab, sub, out / "work", jobs)
    if not all(c.points == c.max for c in checks):
        raise ToolError("the reference does not score full marks:\n" + table(checks))
    if cfg.get("generator"):
        # the lab's own page: its generator reads the lab's measurements (build/labN/*.json)
        gen = lab.dir / cfg["generator"]
        if not gen.is_file():
            raise ToolError(f"{lab.dir / 'lab.toml'}: [datasheet] generator {cfg['generator']} not found")
        _render_png(Path(info["gds"]), lab.cell, out / f"{lab.cell}.png")
        shutil.copyfile(info["lef"], out / f"{lab.cell}.lef")
        p = subprocess.run([sys.executable, str(gen), str(out)], capture_output=True, text=True, cwd=ROOT)
        if p.returncode != 0:
            raise ToolError(f"{gen.relative_to(ROOT)} exited {p.returncode}: {(p.stderr or p.stdout).strip()}")
        return out / "datasheet.md"
    work, gds = Path(info["work"]), Path(info["gds"])
    png = _render_png(gds, lab.cell, out / f"{lab.cell}.png")
    netlist = next((work / "pex").glob("*_pex.spice"))
    ports = netlist_info(netlist.read_text(), lab.cell)["ports"]
    spec = CellSpec(lab.cell, work, lab.kind, bench=lab.dir / cfg["bench"], corners=lab.corners)
    deck, _ = bench_deck(spec, netlist, ports)
    rows = []
    for corner in lab.corners:
        r = run_bench(deck, corner, work / "datasheet_sim", lab.cell, cell=lab.cell)
        if not r.ok:
            raise ToolError(f"datasheet bench at {corner}: {r.reason}")
        m, c = r.outputs["meas"], CORNERS[corner]
        rows.append(f"| {corner} | {c.vdd:.2f} | {c.temp:g} | {m['tfall'] * 1e12:.1f} | {m['ecycle'] * 1e15:.2f} "
                    f"| {m['eclk'] * 1e15:.2f} | {m['epre'] * 1e15:.2f} |")
    text = Path(info["lef"]).read_text()
    lv = pinaccess.view_from_lef(text, lab.cell, lab.kind)
    pts = pinaccess.access_points(lv)
    pin_rows = []
    for net in sorted(lv.pins):
        layers = sorted({l for l, _ in lv.pins[net]})
        d = re.search(rf"PIN {net}\n\s*DIRECTION (\w+) ;\n\s*USE (\w+)", text)
        n = str(len(pts[net])) if net in pts else "(power)"
        pin_rows.append(f"| {net} | {d.group(1)} | {d.group(2)} | {', '.join(layers)} | {n} |")
    t = tmpl.get(lab.kind)
    fill = {"cell": lab.cell, "title": lab.title, "png": png.name,
            "total": f"{sum(c.points for c in checks):g}/{sum(c.max for c in checks):g}",
            "width": f"{lv.width / 1000:.2f}", "height": f"{lv.height / 1000:.2f}",
            "site": lef.SITES["row" if lab.kind == "row" else "slice"],
            "tracks": ", ".join(f"{x:.2f}" for x in t.tracks(lv.width / 1000)),
            "pin_rows": "\n".join(pin_rows), "corner_rows": "\n".join(rows)}
    md = (lab.dir / cfg["template"]).read_text().format(**fill)
    (out / "datasheet.md").write_text(md)
    shutil.copyfile(info["lef"], out / f"{lab.cell}.lef")
    return out / "datasheet.md"


def _cli(a) -> int:
    if a.datasheet:
        p = datasheet(a.lab, a.datasheet, a.jobs)
        print(f"wrote {p}")
        return 0
    if not a.dir:
        raise ToolError("grade: give the submission folder (or --datasheet OUT)")
    return run(a.lab, a.dir, a.work, a.jobs)


def add_parser(sub) -> None:
    p = sub.add_parser("grade", help="grade a lab submission folder (writes DIR/grade.json)")
    p.add_argument("dir", nargs="?")
    p.add_argument("--lab", type=int, required=True)
    p.add_argument("--datasheet", metavar="OUT", default=None,
                   help="instead: grade the reference and write OUT/datasheet.md with its PNG")
    p.add_argument("--work", default=None, help="work folder base (default build/grade)")
    p.add_argument("--jobs", type=int, default=2)
    p.set_defaults(func=_cli)
