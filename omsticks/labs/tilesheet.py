"""A tile lab's datasheet: ``omsticks grade --lab 3 --datasheet OUT`` (``make lab3``).

Grades the reference (``omsticks.labs.tilegrade``; anything short of full marks is refused)
and fills ``labs/labN/<template>`` into ``OUT/datasheet.md`` with, for each tile,

* measured on the Magic-extracted tile by the grader's truth-table run
  (``omsticks.tiles.bench``), at each corner: the CLK-to-output delay of the worst vector
  (and which vector), the energy of one evaluation (mean and largest over the vectors);
  the area (the tile's prBoundary) and the transistor count (the schematic written from
  the description);
* read at run time from the kit (``libs.ref/sg13g2_stdcell``), for the cell of the same
  function that lab.toml names (``kit``): area, delay (the worse of cell_rise and cell_fall
  of the slower input) and internal energy (mean of rise_power and fall_power over the
  inputs) from the typ and slow Liberty files (``omsticks.views.compare``), at two stated
  table points: the bench's own (its output load and its CLK ramp in the Liberty's slew
  thresholds, raised to the table's smallest transition when below it) and the kit's table
  centre; the transistor count from the kit's CDL netlist;

plus a picture of each tile (``datasheet.render_png``) and its LEF.  No figure is typed in.
"""
from __future__ import annotations

import re
import shutil
import tomllib
from pathlib import Path

from omsticks import kit
from omsticks.errors import ToolError
from omsticks.labs.datasheet import render_png
from omsticks.labs.lab import TileLab
from omsticks.labs.tilegrade import grade_tiles
from omsticks.labs.tilefunc import vec

KIT_CDL = f"{kit.STDCELL}/cdl/sg13g2_stdcell.cdl"


def kit_transistors(cell: str) -> int:
    """The number of MOS devices of ``cell`` in the kit's CDL netlist."""
    p = kit.kit_file(KIT_CDL)
    if not p.is_file():
        raise ToolError(f"{p}: the kit's CDL netlist is missing (PDK_ROOT?)")
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s.*?^\.ENDS", p.read_text(), re.M | re.S | re.I)
    if not m:
        raise ToolError(f"{p}: no subcircuit {cell}")
    return sum(1 for line in m.group(0).splitlines()[1:] if re.match(r"^\s*M", line, re.I))


def _lib_attr(text: str, name: str) -> float:
    m = re.search(rf"^\s*{name}\s*:\s*([-\d.eE+]+)\s*;", text, re.M)
    if not m:
        raise ToolError(f"the kit's Liberty has no {name}")
    return float(m.group(1))


def kit_cell(cell: str, corner: str, ramp_s: float, load_f: float) -> dict:
    """Area, delay and internal energy of a kit cell from its Liberty at ``corner``: at the
    bench's point (the ramp taken 0-100 %, converted to the library's slew thresholds;
    raised to the smallest table transition if below it) and at the table centre."""
    from omsticks.views.compare import KIT_LIBS, _cell_group, at, summary
    p = kit.kit_file(f"{kit.STDCELL}/lib/{KIT_LIBS[corner]}.lib")
    if not p.is_file():
        raise ToolError(f"{p}: the kit's Liberty file is missing (PDK_ROOT?)")
    text = p.read_text()
    g = _cell_group(text, cell)
    if g is None:
        raise ToolError(f"{p.name}: no cell {cell}")
    s = summary(g)
    lo, hi = _lib_attr(text, "slew_lower_threshold_pct_rise"), _lib_attr(text, "slew_upper_threshold_pct_rise")
    derate = _lib_attr(text, "slew_derate_from_library")
    tr = ramp_s * 1e9 * (hi - lo) / 100 / derate        # ns in the table's terms
    i1, i2, _ = s["cell_rise"]
    x = max(tr, i1[0])
    d_b, e_b = at(s, x, load_f * 1e12)
    d_c, e_c = at(s, i1[3], i2[3])
    return {"lib": p.name, "area": s["area"], "transition_ns": tr, "x_ns": x, "load_pf": load_f * 1e12,
            "delay_bench_s": d_b * 1e-9, "energy_bench_j": e_b * 1e-12,
            "centre": (i1[3], i2[3]), "delay_centre_s": d_c * 1e-9, "energy_centre_j": e_c * 1e-12,
            "slew": (lo, hi), "smallest_ns": i1[0]}


def datasheet(lab: TileLab, out: str | Path, jobs: int = 2) -> Path:
    """Grade the reference into ``out`` and write ``out/datasheet.md`` (``page``)."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    sub = out / "reference"
    if sub.exists():
        shutil.rmtree(sub)
    shutil.copytree(lab.dir / "reference", sub)
    checks, info = grade_tiles(lab, sub, out / "work", jobs)
    try:
        return page(lab, checks, info, out)
    finally:
        shutil.rmtree(sub, ignore_errors=True)
        shutil.rmtree(out / "work", ignore_errors=True)


def page(lab: TileLab, checks, info: dict, out: str | Path) -> Path:
    """The datasheet of a graded reference (``grade_tiles``' checks and info): refused unless
    it has full marks; writes ``out/datasheet.md``, a picture and the LEF of each tile."""
    from omsticks.labs.grade import table
    from omsticks.signoff.spice import CORNERS
    from omsticks.tiles import bench
    cfg = tomllib.loads((lab.dir / "lab.toml").read_text()).get("datasheet")
    if not cfg:
        raise ToolError(f"{lab.dir / 'lab.toml'}: no [datasheet] table")
    if not all(c.points == c.max for c in checks):
        raise ToolError("the reference does not score full marks:\n" + table(checks))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ramp, load = bench.EDGE_PS * 1e-12, bench.LOAD_FF * 1e-15
    rows, kit_rows, vec_rows, pics, notes = [], [], [], [], []
    std_rows, std_notes = [], []
    for t, spec in lab.tiles.items():
        ti = info["tiles"][t]
        ref_inputs = _inputs(lab, t)
        png = render_png(Path(ti["gds"]), t, out / f"{t}.png")
        pics.append(f"![{t} layout]({png.name})")
        shutil.copyfile(ti["lef"], out / f"{t}.lef")
        kc = spec.get("kit")
        fn = spec["function"].replace("|", "\\|")         # a pipe inside a Markdown table cell
        kt = kit_transistors(kc) if kc else None
        for c in lab.corners:
            v = ti["vectors"][c]
            worst = max(v["delays"], key=lambda k: v["delays"][k] or 0)
            es = list(v["energy"].values())
            cc = CORNERS[c]
            rows.append(f"| {t} | `{fn}` | {c} | {cc.vdd:.2f} | {cc.temp:g} "
                        f"| {v['delays'][worst] * 1e12:.1f} ({vec(ref_inputs, worst)}) "
                        f"| {sum(es) / len(es) * 1e15:.1f} | {max(es) * 1e15:.1f} "
                        f"| {ti['area_um2']:.2f} ({ti['width_um']:.2f} x {ti['height_um']:.2f}) | {ti['transistors']} |")
            for k, d in sorted(v["delays"].items()):
                vec_rows.append(f"| {t} | {c} | {vec(ref_inputs, k)} | {d * 1e12:.1f} | {v['energy'][k] * 1e15:.1f} |")
            if kc:
                k = kit_cell(kc, c, ramp, load)
                kit_rows.append(
                    f"| {kc} | {t} | {c} | {k['lib']} | {k['area']:.3f} | {ti['area_um2'] / k['area']:.1f} "
                    f"| {k['delay_bench_s'] * 1e12:.1f} | {v['delays'][worst] / k['delay_bench_s']:.1f} "
                    f"| {k['energy_bench_j'] * 1e15:.2f} "
                    f"| {k['delay_centre_s'] * 1e12:.1f} ({k['centre'][0]:g} ns, {k['centre'][1]:g} pF) "
                    f"| {k['energy_centre_j'] * 1e15:.2f} | {kt} | {ti['transistors'] / kt:.1f} |")
                if c == lab.corners[0]:
                    notes.append(f"{kc}: the bench's CLK ramp of {bench.EDGE_PS:g} ps (0-100 %) is "
                                 f"{k['transition_ns'] * 1e3:.1f} ps between the Liberty's {k['slew'][0]:g} and "
                                 f"{k['slew'][1]:g} % thresholds; "
                                 + (f"below the table's smallest transition, so the table is read at "
                                    f"{k['x_ns'] * 1e3:.1f} ps" if k["x_ns"] > k["transition_ns"] else
                                    f"the table is read there")
                                 + f", and at the bench's load of {k['load_pf'] * 1e3:g} fF.")
        if spec.get("stdcell"):
            srows, snote = _stdcell_rows(t, spec["stdcell"], ref_inputs, ti, lab.corners, out / "stdcell" / t)
            std_rows += srows
            std_notes.append(snote)
    load_e = {c: load * CORNERS[c].vdd ** 2 for c in lab.corners}
    periods = sorted({info["tiles"][t]["vectors"][c].get("period_ns", bench.PERIOD_NS)
                      for t in lab.tiles for c in lab.corners})
    fill = {"number": lab.number, "title": lab.title,
            "total": f"{sum(c.points for c in checks):g}/{sum(c.max for c in checks):g}",
            "tile_rows": "\n".join(rows), "vector_rows": "\n".join(vec_rows), "kit_rows": "\n".join(kit_rows),
            "pictures": "\n\n".join(pics), "kit_notes": "\n".join(f"- {n}" for n in notes),
            "load_ff": f"{bench.LOAD_FF:g}", "edge_ps": f"{bench.EDGE_PS:g}", "period_ns": " / ".join(f"{p:g}" for p in periods),
            "stdcell_rows": "\n".join(std_rows), "stdcell_notes": "\n".join(f"- {n}" for n in std_notes),
            "load_energy": ", ".join(f"{load_e[c] * 1e15:.2f} fJ at {c}" for c in lab.corners),
            "corners": ", ".join(lab.corners), "seconds": f"{info['seconds']:.0f}"}
    md = (lab.dir / cfg["template"]).read_text().format(**fill)
    (out / "datasheet.md").write_text(md)
    return out / "datasheet.md"


# the race tile's corner beside the standard cells' Liberty corner (omsticks.views.stdmap)
STD_CORNER = {"tt": "typ", "ss": "slow"}


def _stdcell_rows(tile: str, expr: str, inputs: list[str], ti: dict, corners, out: Path):
    """The tile against the same function mapped by Yosys onto sg13g2_stdcell, at the bench's
    output load: one row a corner, and the conditions."""
    from omsticks.tiles import bench
    from omsticks.views import stdmap
    m = stdmap.map_stdcell(expr, tile, out, inputs=inputs, load_ff=bench.LOAD_FF)
    cells = ", ".join(f"{k} x{n}" for k, n in sorted(m["cells"].items()))
    rows = []
    for c in corners:
        sc = STD_CORNER.get(c)
        if sc is None or sc not in m["delay_ps"]:
            continue
        v = ti["vectors"][c]
        worst = max(d for d in v["delays"].values() if d is not None) * 1e12
        es = list(v["energy"].values())
        rows.append(f"| `{expr}` | {c} / {sc} | {stdmap.CORNERS[sc]} | {m['area_um2']:.2f} | {cells} "
                    f"| {m['delay_ps'][sc]:.1f} ({m['from'][sc]}) | {ti['area_um2']:.2f} "
                    f"| {ti['area_um2'] / m['area_um2']:.1f} | {worst:.1f} | {worst / m['delay_ps'][sc]:.2f} "
                    f"| {sum(es) / len(es) * 1e15:.1f} |")
    return rows, f"{tile}: {m['conditions']}"


def _inputs(lab: TileLab, tile: str) -> list[str]:
    from omsticks.tiles import desc
    return desc.parse(lab.reference(tile)).inputs
