"""The grader of a tile lab (``kind = "tile"``, Lab 3): ``omsticks grade --lab 3 DIR``.

``omsticks.labs.grade.grade`` hands a ``TileLab`` to ``grade_tiles``.  A submission holds one
race-tile description a tile (``<tile>.tile``, format: ``omsticks.tiles.desc``) and may hold
the student's own stick files of the cells tiles are built from (``lab.toml``'s ``optional``):
each replaces the library's cell of that name in every tile that uses it.  The files are taken
in by ``omsticks.labs.intake`` (symlinks, foreign or oversized files refused).

Checks, each tile (``<tile>:<check>`` in the table and in grade.json):

===============  =========================================================================
``description``  the file parses (the reason is the parser's file:line:col), names the lab's
                 tile and its inputs, and the tile builds: its layout from the slice cells
                 (the student's own stick files first; each must name its cell and the
                 slice template) and its schematic (``omsticks.tiles.schematic``: from the
                 description and the *library's* hand-written cell schematics)
``drc``          the kit's DRC deck on the whole tile (no density, every rule)
``lvs``          the layout against that schematic: the kit's KLayout deck and Magic +
                 netgen; a failure also says where the layout is open (``signoff.opens``),
                 with the tap and the cell it lies in
``truth_table``  every input vector on the Magic-extracted tile at each corner against the
                 *reference* tile's Verilog model run by iverilog (``omsticks.tiles.bench``;
                 points split over the corners), so a race in the wrong order fails even
                 though it computes what its own description says.  Before it, once a
                 tile, the reference model's table is compared with the lab's ``function``
                 (a generated module, also run by iverilog; ``omsticks.labs.tilefunc``): a lab whose
                 reference does not compute its function grades no truth table.
``pin_access``   the tile's LEF (CLASS BLOCK) written from the layout; every signal pin has
                 two legal Metal2 access points, counted on the LEF and on the layout, equal
===============  =========================================================================

A description handed in as the skeleton gave it earns nothing for its tile (the reason
says so and what it would give).  Tiles are graded in parallel processes (``jobs``), the
steps of a tile in threads.
"""
from __future__ import annotations

import concurrent.futures as cf
import re
import tempfile
import time
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.labs import tilefunc
from omsticks.labs.intake import intake
from omsticks.labs.lab import safe as _safe
from omsticks.labs.lab import TILE_CHECKS, Check, TileLab
from omsticks.paths import ROOT




def grade_tiles(lab: TileLab, sub: str | Path, work: Path | None = None,
                jobs: int = 2) -> tuple[list[Check], dict]:
    """Grade one submission folder of a tile lab; return the checks and what was measured
    (``info["tiles"][tile]``: size, transistors, delays and energies per corner)."""
    t0 = time.monotonic()
    sub = Path(sub)
    base = Path(work) if work else ROOT / "build" / "grade"
    base.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"lab{lab.number}_", dir=base)).resolve()
    info: dict = {"work": str(work), "layouts": {}, "tiles": {}}
    res: dict[str, Check] = {}
    if not sub.is_dir():
        for name in lab.check_names():
            res[name] = Check(name, 0, lab.points[name.split(":")[1]], f"submission folder {sub} does not exist")
        info["seconds"] = round(time.monotonic() - t0, 1)
        return list(res.values()), info
    src = work / "src"
    rejected = intake(lab, sub, src)
    skel = lab.dir / "skeleton"
    untouched = {f for f in lab.submit if f not in rejected and (skel / f).is_file()
                 and (src / f).read_bytes() == (skel / f).read_bytes()}
    args = [(lab, t, src, work, rejected, tilefunc.reference_check(lab, t, work / "ref" / t)) for t in lab.tiles]
    todo = [a for a in args if f"{a[1]}.tile" not in rejected]
    workers = min(max(1, jobs), len(todo)) if len(todo) > 1 else 1
    threads = max(2, jobs // max(1, workers))
    out = {}
    if workers > 1:
        with cf.ProcessPoolExecutor(max_workers=workers) as ex:
            futs = {ex.submit(_grade_tile_safe, *a, threads): a[1] for a in args}
            for f in futs:
                try:
                    out[futs[f]] = f.result()
                except Exception as e:  # noqa: BLE001 - a worker that died (BrokenProcessPool)
                    out[futs[f]] = _zero(lab, futs[f], f"grader could not grade {futs[f]}: "
                                                      f"{type(e).__name__}: {e}")
    else:
        for a in args:
            out[a[1]] = _grade_tile_safe(*a, threads)
    for t in lab.tiles:
        checks, tinfo = out[t]
        if f"{t}.tile" in untouched:
            checks = {k: Check(c.check, 0, c.max, f"{t}.tile is the skeleton as handed out: no points for it "
                                                  f"(what it would give: {c.reason})") if c.points else c
                      for k, c in checks.items()}
        res.update(checks)
        if tinfo.get("gds"):
            info["layouts"][t] = tinfo["gds"]
        info["tiles"][t] = tinfo
    info["seconds"] = round(time.monotonic() - t0, 1)
    return [res[n] for n in lab.check_names()], info


def _grade_tile_safe(lab, tile, src, work, rejected, ref, threads):
    try:
        return grade_tile(lab, tile, src, work, rejected, ref, threads)
    except Exception as e:  # noqa: BLE001 - one tile's crash is that tile's zero, with the reason
        return _zero(lab, tile, f"grader could not grade {tile}: {type(e).__name__}: {e}")


def _zero(lab, tile, why):
    return {f"{tile}:{k}": Check(f"{tile}:{k}", 0, lab.points[k], why) for k in TILE_CHECKS if k in lab.points}, {}


def _rel(text: str, src: Path) -> str:
    """A message with the grader's work paths cut to the file names the student knows."""
    return text.replace(str(src) + "/", "")


def _header_problems(text: str, fname: str, tile: str, inputs_want: list[str], d) -> str | None:
    """The tile name and inputs must be the lab's (they are the tile's interface)."""
    if d.name != tile:
        m = re.search(r"^\s*tile\s+(\S+)", text, re.M)
        ln = text[:m.start(1)].count("\n") + 1 if m else 1
        col = m.start(1) - text.rfind("\n", 0, m.start(1)) if m else 1
        return f"{fname}:{ln}:{col}: tile name '{d.name}', the lab's tile is '{tile}'"
    if d.inputs != inputs_want:
        m = re.search(r"^\s*inputs\b", text, re.M)
        ln = text[:m.start()].count("\n") + 1 if m else 1
        return (f"{fname}:{ln}:1: inputs {' '.join(d.inputs)}; the lab's {tile} has the inputs "
                f"{' '.join(inputs_want)}, in this order")
    return None


def _stick_problems(src: Path, used: set[str]) -> list[str]:
    """A submitted stick file that the tile uses must name its cell and the slice template."""
    out = []
    for cell in sorted(used):
        p = src / f"{cell}.stk"
        if not p.is_file():
            continue
        text = p.read_text(errors="replace")
        for key, want in (("cell", cell), ("template", "slice")):
            m = re.search(rf"^\s*{key}\s+(\S+)", text, re.M)
            if m and m.group(1) != want:
                ln = text[:m.start(1)].count("\n") + 1
                out.append(f"{cell}.stk:{ln}: {key} '{m.group(1)}', a tile needs '{want}'")
    return out


def grade_tile(lab: TileLab, tile: str, src: Path, work: Path, rejected: dict[str, str],
               ref: tilefunc.Reference, threads: int = 2) -> tuple[dict[str, Check], dict]:
    """Every check of one tile: ({"<tile>:<check>": Check}, what was measured)."""
    from omsticks.tiles import desc, layout, schematic
    w = work / tile
    w.mkdir(parents=True, exist_ok=True)
    res: dict[str, Check] = {}
    tinfo: dict = {}

    def put(k, ok, reason, frac=None):
        if k not in lab.points:
            return
        mx = lab.points[k]
        res[f"{tile}:{k}"] = Check(f"{tile}:{k}", round(mx * (frac if frac is not None else float(ok)), 2), mx, reason)

    def rest(why):
        for k in TILE_CHECKS:
            if f"{tile}:{k}" not in res:
                put(k, False, f"not run: {why}")
        return res, tinfo

    fname = f"{tile}.tile"
    if fname in rejected:
        put("description", False, rejected[fname])
        return rest(f"no {fname}")
    path = src / fname
    try:
        d = desc.parse(path)
    except ToolError as e:
        put("description", False, _rel(str(e), src))
        return rest(f"{fname} does not parse")
    why = _header_problems(path.read_text(errors="replace"), fname, tile, ref.inputs, d)
    if why:
        put("description", False, why)
        return rest(f"{fname} is not the lab's {tile}")
    try:
        tl = layout.build(d, w / f"{tile}.gds", [src])
    except ToolError as e:
        put("description", False, f"{fname} parses, but the tile does not build: {_rel(str(e), src)}")
        return rest("the tile does not build")
    used = set(tl.count())
    bad = _stick_problems(src, used)
    if bad:
        put("description", False, "; ".join(bad))
        return rest("a stick file of yours names another cell or template")
    n = schematic.write(d, w / "sch", ())          # the library's cell schematics, never the student's
    own = sorted(f"{c}.stk" for c in used if (src / f"{c}.stk").is_file())
    tinfo.update(gds=str(tl.gds), width_um=tl.width / 1000, height_um=tl.height / 1000,
                 area_um2=tl.width * tl.height / 1e6, transistors=len(n.devices), cells=tl.count(),
                 own_cells=own)
    put("description", True, f"{tl.width / 1000:.2f} x {tl.height / 1000:.2f} um, {tl.rows} rows, "
                              f"{sum(tl.count().values())} cells, {len(n.devices)} transistors; "
                              + (f"built with your {', '.join(own)}" if own else "library cells only"))
    from omsticks.signoff.drc import run_drc
    from omsticks.signoff.lvs import run_lvs_klayout, run_lvs_netgen
    with cf.ThreadPoolExecutor(max_workers=max(1, threads)) as ex:
        f_vec = ex.submit(_safe, _vectors, tl.gds, d, ref, lab.corners, w, threads)
        f_drc = ex.submit(_safe, run_drc, tl.gds, tile, w / "drc", tile)
        f_lvs = [ex.submit(_safe, run_lvs_klayout, tl.gds, tile, n.cdl, w / "lvs", tile),
                 ex.submit(_safe, run_lvs_netgen, tl.gds, tile, n.spice, w / "lvs_netgen", tile)]
        f_pa = ex.submit(_safe, _pins, tl.gds, d, n, w)
        drc, lvs, vec, pa = f_drc.result(), [f.result() for f in f_lvs], f_vec.result(), f_pa.result()
    if isinstance(drc, Exception):
        put("drc", False, str(drc))
    else:
        first = f" (first: {drc.violations[0]})" if drc.violations else ""
        put("drc", drc.ok, drc.reason if drc.ok else f"{drc.reason}{first}")
    bad = []
    for engine, r in zip(("klayout", "netgen"), lvs):
        if isinstance(r, Exception):
            bad.append(f"{engine}: {r}")
        elif not r.ok:
            bad.append(f"{engine}: {r.reason}")
    if bad:
        bad += where_open(tl, tile)
    put("lvs", not bad, "; ".join(bad) or "the layout matches the schematic of your description (KLayout and netgen)")
    _truth_table(put, vec, tile, ref, lab.corners, tinfo)
    if isinstance(pa, Exception):
        put("pin_access", False, str(pa))
    else:
        put("pin_access", pa.ok, pa.reason)
        tinfo["lef"] = str(w / f"{tile}.lef")
    return res, tinfo


def _vectors(gds, d, ref: tilefunc.Reference, corners, w, jobs: int = 1):
    """Magic extraction, then every vector at each corner against the REFERENCE model, and
    the student's own model's table (to tell a wrong race from a broken layout)."""
    from omsticks.signoff.pex import extract_magic
    from omsticks.signoff.vectors import verilog_table
    from omsticks.tiles import bench, verilog
    if ref.problem:
        return {"problem": ref.problem}
    own = verilog_table(verilog.model(d), d.name, d.inputs, ["OUT", "OUTB"], w / "own_model")
    px = extract_magic(gds, d.name, w / "pex", cell=d.name)
    out = {"pex": px, "own": own, "corners": {}}
    if px.ok:
        netlist = Path(px.outputs["netlist"])
        period, split = bench.plan(d, jobs, corners)
        for c in corners:
            out["corners"][c] = bench.run(d.name, netlist, px.outputs["ports"], d.inputs, ref.model, c,
                                          w / f"vectors_{c}", None, period, split)
    return out


def _truth_table(put, vec, tile, ref, corners, tinfo) -> None:
    if isinstance(vec, Exception):
        put("truth_table", False, str(vec))
        return
    if vec.get("problem"):
        put("truth_table", False, vec["problem"])
        return
    if not vec["pex"].ok:
        put("truth_table", False, f"not run: Magic extraction of {tile} failed: {vec['pex'].reason}")
        return
    rs = vec["corners"]
    head = f"{tile} against the lab's model of OUT = {ref.function}"
    parts = []
    for c in corners:
        r = rs[c]
        parts.append(f"{c} {'PASS' if r.ok else 'FAIL'}: {r.reason.replace('the iverilog model', 'that model')}")
        if r.outputs.get("delays"):
            tinfo.setdefault("vectors", {})[c] = {"delays": r.outputs["delays"], "energy": r.outputs["energy"],
                                                  "vdd": r.outputs["vdd"], "period_ns": r.outputs.get("period_ns")}
    ok = [c for c in corners if rs[c].ok]
    hint = ""
    if len(ok) < len(corners):
        diff = [v for v in ref.table if vec["own"][v]["OUT"] != ref.table[v]["OUT"]]
        if diff:
            hint = ("; your race table itself computes something else: by its own model "
                    + ", ".join(f"{tilefunc.vec(ref.inputs, v)} gives OUT={vec['own'][v]['OUT']}" for v in diff)
                    + f", the function {ref.function} gives "
                    + ", ".join(ref.table[v]["OUT"] for v in diff)
                    + " (which line falls first, tap by tap?)")
        else:
            hint = "; your race table computes the function: the layout does not do what it says (see lvs)"
    put("truth_table", len(ok) == len(corners), f"{head}: " + "; ".join(parts) + hint,
        frac=len(ok) / max(1, len(corners)))


def where_open(tl, tile: str) -> list[str]:
    """Where the tile's layout is open (``signoff.opens``), each place named by its tap and cell."""
    from omsticks.signoff.opens import find_opens
    try:
        found = find_opens(tl.gds, tile, None)
    except Exception as e:  # noqa: BLE001 - a hint, never a crash of the grade
        return [f"(could not locate the open: {e})"]
    h = tl.height / tl.rows / 1000
    out = []
    for s in found:
        m = re.search(r"\((-?[\d.]+), (-?[\d.]+)\) um", s)
        if m:
            x, y = float(m.group(1)), float(m.group(2))
            row = int(y // h)
            here = [p for p in tl.placed if p.row == row and p.x / 1000 <= x]
            if here:
                p = max(here, key=lambda p: p.x)
                what = {"T": "the true line's", "F": "the false line's", "wtac": "the", "cdl": "the CDL's",
                        "pwr": "the power strap", "fill": "a fill"}.get(p.role, "the")
                s += f" (in {'tap %d' % row if row else 'the WTAC row'}, {what} cell {p.cell})"
        out.append(s)
    return out


def _pins(gds, d, n, w):
    from omsticks.signoff import pinaccess
    from omsticks.tiles.signoff import tile_lef
    from omsticks.views.pins import view_from_layout, view_from_lef
    lef = tile_lef(gds, d, n)
    (w / f"{d.name}.lef").write_text(lef)
    return pinaccess.check(view_from_layout(gds, d.name, "slice"), view_from_lef(lef, d.name, "slice"),
                           expect=d.ports, cell=d.name)
