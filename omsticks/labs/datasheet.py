"""A lab's datasheet page: the reference graded, its bench measured, its layout rendered.

``datasheet(N, OUT)`` writes ``OUT/datasheet.md`` (from ``labs/labN/<template>``, or from the
lab's own generator when ``lab.toml`` names one), ``OUT/<cell>.png`` and ``OUT/<cell>.lef``.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.labs.grade import grade, table
from omsticks.labs.lab import load_lab
from omsticks.paths import ROOT


def render_png(gds: Path, cell: str, png: Path, width: int = 480, exact: bool = False) -> Path:
    """A picture of the layout with the kit's layer colours (klayout.lay.LayoutView);
    ``exact``: the image is exactly the top cell's box (for axes in um), else with a margin."""
    import klayout.lay as lay
    from omsticks import kit
    v = lay.LayoutView()
    v.load_layout(str(gds), True)
    lyp = kit.kit_file("libs.tech/klayout/tech/sg13g2.lyp")
    if lyp.is_file():
        v.load_layer_props(str(lyp))
    v.max_hier()
    bb = v.active_cellview().layout().top_cell().dbbox()
    h = max(1, round(width * bb.height() / max(bb.width(), 1e-9)))
    if exact:
        v.resize(width, h)
        v.zoom_box(bb)
    else:
        v.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    v.save_image(str(png), width, h)
    return png


def datasheet(lab_no: int, out: str | Path, jobs: int = 2) -> Path:
    """Grade the reference, measure the datasheet bench at the lab's corners, render the
    layout, and fill ``labs/labN/<template>`` into ``out/datasheet.md``."""
    from omsticks.views import lef
    from omsticks.signoff import pinaccess
    from omsticks.views import pins
    from omsticks.layout import template as tmpl
    from omsticks.catalog import CellSpec
    from omsticks.signoff.flow import bench_deck
    from omsticks.signoff.pex import netlist_info
    from omsticks.signoff.spice import CORNERS, run_bench
    lab = load_lab(lab_no)
    if lab.kind == "tile":
        raise ToolError(f"lab {lab_no} is a tile lab: its datasheet is omsticks.labs.tilesheet.datasheet "
                        f"(omsticks grade --lab {lab_no} --datasheet OUT)")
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
        render_png(Path(info["gds"]), lab.cell, out / f"{lab.cell}.png")
        shutil.copyfile(info["lef"], out / f"{lab.cell}.lef")
        p = subprocess.run([sys.executable, str(gen), str(out)], capture_output=True, text=True, cwd=ROOT)
        if p.returncode != 0:
            raise ToolError(f"{gen.relative_to(ROOT)} exited {p.returncode}: {(p.stderr or p.stdout).strip()}")
        return out / "datasheet.md"
    work, gds = Path(info["work"]), Path(info["gds"])
    png = render_png(gds, lab.cell, out / f"{lab.cell}.png")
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
    lv = pins.view_from_lef(text, lab.cell, lab.kind)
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
