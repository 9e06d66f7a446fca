"""What students get: ``omsticks handout --lab N -o DIR``.

The lab's skeleton (``labs/labN/skeleton/``), a spec page written from ``lab.toml`` and the
bench (``SPEC.md``: the cell, its template, the files to hand in, the pins and their
directions, the abutment arrays, the bench and its limits at each corner, the points of each
check), the rubric, the bench deck the grader runs, and the docs a student needs
(``docs/sticks.md``, ``docs/template.md``).  Never: the reference, the lab's netlist, a
datasheet or any picture of a solution; ``check()`` refuses to write a handout that would
hold a file equal to one of the reference's (or, for a tile lab, a reference tile's race
table anywhere in a file).  A tile lab's SPEC.md (``tile_spec``) names the tiles, their
functions and pins, what may be handed in and the checks; it has no bench deck.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.labs.lab import load_lab
from omsticks.layout import template
from omsticks.paths import DOCS

DOC_FILES = ("sticks.md", "template.md")


def tile_spec(lab) -> str:
    """SPEC.md of a tile lab: the tiles, their functions and interfaces (read from the
    reference's header lines, never its race table), what may be handed in, the checks."""
    from omsticks.tiles import bench as tile_bench, desc
    L = [f"# Lab {lab.number}: {lab.title}", "",
         "Describe each race tile as a `.tile` file (format: `README.md`). The grader builds the",
         "tile from the library's slice cells (or your own stick files of them), checks it and runs",
         "every input vector on its extracted netlist. This page is what the grader checks;",
         "`RUBRIC.md` gives the points.", "",
         "## Tiles", "", "| tile | OUT = | inputs | pins |", "|---|---|---|---|"]
    for t, spec_ in lab.tiles.items():
        d = desc.parse(lab.reference(t))
        fn = spec_["function"].replace("|", "\\|")          # a pipe inside a Markdown table cell
        L.append(f"| {t} | `{fn}` | {' '.join(d.inputs)} | {' '.join(d.ports)} |")
    L += ["", "## Hand in", ""] + [f"- `{f}`" for f in lab.submit]
    L += ["", "Optionally, your own stick files of the cells tiles are built from (each replaces the",
          "library's cell of that name in every tile that uses it; it must name its cell and the",
          "`slice` template; its schematic stays the library's):", ""]
    L += [f"- `{f}`" for f in lab.optional]
    L += ["", "## Checks, each tile", "",
          "- `description`: the file parses (errors name file:line:column), names the tile and its",
          "  inputs as above, and the tile builds (layout and schematic);",
          "- `drc`: the kit's DRC deck on the whole tile (no density, every rule);",
          "- `lvs`: the layout against the schematic written from your description (KLayout deck",
          "  and Magic + netgen);",
          f"- `truth_table`: every input vector on the Magic-extracted tile at {', '.join(lab.corners)} "
          "(points split",
          "  over the corners) against the lab's model of the tile, run by iverilog: OUT and OUTB rail",
          f"  to rail, each loaded with {tile_bench.LOAD_FF:g} fF, read before CLK falls "
          f"(clock period {tile_bench.PERIOD_NS:g} ns);",
          "- `pin_access`: every signal pin has at least two legal Metal2 access points, counted",
          "  on the tile's LEF and on its layout, and the two agree.", "",
          "## Points", "", "| check | points a tile |", "|---|---|"]
    L += [f"| {k} | {v:g} |" for k, v in lab.points.items()]
    L += [f"| total | {sum(lab.points.values()) * len(lab.tiles):g} ({len(lab.tiles)} tiles) |", ""]
    return "\n".join(L)


def spec(lab_no: int) -> str:
    lab = load_lab(lab_no)
    if lab.kind == "tile":
        return tile_spec(lab)
    t = template.get(lab.kind)
    bench = lab.bench
    checks = []
    if bench.is_file():
        checks = re.findall(r"^\*\s*check:\s*(.+)$", bench.read_text(), re.M)
    L = [f"# Lab {lab.number}: {lab.title}", "",
         f"Draw the cell `{lab.cell}` as a stick file on the `{lab.kind}` template and write its",
         "schematic in hdl21. This page is what the grader checks; `RUBRIC.md` gives the points.", "",
         "## Hand in", ""]
    L += [f"- `{f}`" for f in lab.submit]
    L += ["", f"(A `{lab.cell}.gds` in the folder is graded *instead of* the stick file: leave it out unless "
              "you finished the layout by hand.)", "",
          "## Template", "",
          f"- site {t.site} um, height {t.height} um, width a whole number of sites;",
          f"- VDD and VSS rails on Metal1, {t.rail_width} um wide, on the top and bottom edges;",
          f"- Metal2 tracks at x = {t.m2_offset} um + k x {t.m2_pitch} um; NWell edge at {t.nwell_y} um;",
          "- the rest: `docs/template.md`.", "",
          "## Pins", "", "| pin | direction |", "|---|---|"]
    L += [f"| {p} | {d} |" for p, d in sorted(lab.directions.items())] + ["| VDD, VSS | supply |"]
    L += ["", "Every signal pin needs at least two legal Metal2 access points on the template's tracks.", "",
          "## Abutment", "", f"The kit's DRC (no density, every rule) on the cell and on these arrays: "
          f"{', '.join(lab.arrays) or 'none'} (odd rows flipped so that rows share rails).", "",
          "## Bench", "", f"`{bench.name if bench else '-'}` runs on your Magic-extracted netlist at "
          f"{', '.join(lab.corners)}; every check must hold at every corner:", ""]
    L += [f"- `{c.strip()}`" for c in checks] or ["- (no bench)"]
    L += ["", "## Points", "", "| check | points |", "|---|---|"]
    L += [f"| {k} | {v:g} |" for k, v in lab.points.items()]
    L += [f"| total | {sum(lab.points.values()):g} |", ""]
    return "\n".join(L)


def handout(lab_no: int, out: str | Path) -> Path:
    lab = load_lab(lab_no)
    out = Path(out)
    if out.exists() and any(out.iterdir()):
        raise ToolError(f"{out}: not empty (a handout goes into a new folder)")
    out.mkdir(parents=True, exist_ok=True)
    skel = lab.dir / "skeleton"
    if not skel.is_dir():
        raise ToolError(f"{skel}: the lab has no skeleton")
    shutil.copytree(skel, out, dirs_exist_ok=True)
    (out / "SPEC.md").write_text(spec(lab_no))
    if (lab.dir / "rubric.md").is_file():
        shutil.copyfile(lab.dir / "rubric.md", out / "RUBRIC.md")
    if lab.kind != "tile" and lab.bench.is_file():
        shutil.copyfile(lab.bench, out / lab.bench.name)
    (out / "docs").mkdir(exist_ok=True)
    for d in DOC_FILES:
        shutil.copyfile(DOCS / d, out / "docs" / d)
    bad = check(lab_no, out)
    if bad:
        shutil.rmtree(out)
        raise ToolError(f"handout for lab {lab_no} refused: {'; '.join(bad)}")
    return out


def check(lab_no: int, out: Path) -> list[str]:
    """Why ``out`` would give away the answer: a file equal to one of the reference's, a
    layout or a picture."""
    lab = load_lab(lab_no)
    answers = {p.read_bytes(): p.name for p in (lab.dir / "reference").rglob("*") if p.is_file()}
    tables = {p.name: race_rows(p.read_text()) for p in (lab.dir / "reference").glob("*.tile")}
    bad = []
    for p in Path(out).rglob("*"):
        if not p.is_file():
            continue
        if p.read_bytes() in answers:
            bad.append(f"{p.relative_to(out)} equals the reference's {answers[p.read_bytes()]}")
        elif tables:
            rows = [" ".join(l.split("#", 1)[0].split()) for l in p.read_text(errors="replace").splitlines()]
            for name, want in tables.items():
                if want and any(rows[i:i + len(want)] == want for i in range(len(rows))):
                    bad.append(f"{p.relative_to(out)} holds the race table of the reference's {name}")
        if p.suffix.lower() in (".gds", ".oas", ".png", ".svg", ".lef", ".lyrdb"):
            bad.append(f"{p.relative_to(out)} is a layout or a picture")
    return bad


def race_rows(text: str) -> list[str]:
    """The tap rows of a tile description's [race] table, comments and spacing dropped."""
    rows, on = [], False
    for line in text.splitlines():
        s = " ".join(line.split("#", 1)[0].split())
        if s.startswith("[race"):
            on = True
        elif on and s:
            rows.append(s)
    return rows
