"""A whole class in one command: ``omsticks grade-class --lab N CLASSDIR [--jobs J] [--out DIR]``.

CLASSDIR holds one folder per student (its name is the student's).  Students are graded in
parallel (``--jobs`` at a time, each grade on one core), one progress line per student as
it finishes; each folder gets its ``grade.json`` (``grade.record``), and DIR (default
``CLASSDIR/_grades``) gets

  * ``grades.csv``: student, total, max, the points of each check, seconds;
  * ``<student>/report.md``: the check table with reasons and ``layout.png``, a picture of
    the student's own layout with a layer legend and a scale in um (a tile lab: one
    ``layout_<tile>.png`` a tile; its csv columns are ``<tile>:<check>``);
  * ``grade_class.sbatch`` and ``students.txt``: the same per-student command as a Slurm job
    array (``sbatch --array``), for a department cluster.  No scheduler of our own: locally
    the script runs with ``SLURM_ARRAY_TASK_ID`` set by hand (``tests/test_classroom.py``).

Grader work folders are deleted after each student.
"""
from __future__ import annotations

import concurrent.futures as cf
import csv
import json
import shlex
import shutil
import sys
import tempfile
import time
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.labs.lab import load_lab
from omsticks.paths import ROOT

SKIP = ("_", ".")      # folders that are not students (the output folder, hidden ones)


def students(classdir: Path) -> list[Path]:
    classdir = Path(classdir)
    if not classdir.is_dir():
        raise ToolError(f"{classdir}: no such class folder (one sub-folder a student)")
    out = sorted(p for p in classdir.iterdir() if p.is_dir() and not p.name.startswith(SKIP))
    if not out:
        raise ToolError(f"{classdir}: no student folders in it")
    return out


def _one(lab_no: int, sub: Path, work_base: Path, report_dir: Path) -> dict:
    """Grade one student (in a worker process); write its grade.json, report and picture."""
    from omsticks.labs import grade
    lab = load_lab(lab_no)
    t0 = time.monotonic()
    try:
        checks, info = grade.grade(lab, sub, work_base, jobs=1, stream=None)
    except Exception as e:  # noqa: BLE001 - one student's crash must not stop the class
        return {"student": sub.name, "error": f"{type(e).__name__}: {e}", "seconds": time.monotonic() - t0}
    rec = grade.record(lab, checks, info)
    if sub.is_dir() and not sub.is_symlink():
        (sub / "grade.json").write_text(json.dumps(rec, indent=1) + "\n")
    report_dir.mkdir(parents=True, exist_ok=True)
    pic = ""
    # a cell lab's one layout (layout.png), or each tile of a tile lab (layout_<tile>.png)
    layouts = info.get("layouts") or ({lab.cell: info["gds"]} if info.get("gds") else {})
    for name, gds in layouts.items():
        png = "layout.png" if lab.kind != "tile" else f"layout_{name}.png"
        try:
            picture(Path(gds), name, report_dir / png)
            pic += f"![{'layout' if lab.kind != 'tile' else name}]({png})\n\n"
        except Exception as e:  # noqa: BLE001
            pic += f"(no picture of {name}: {e})\n\n"
    (report_dir / "report.md").write_text(
        f"# Lab {lab.number}: {sub.name}\n\n{pic}```\n{grade.table(checks)}\n```\n\n"
        f"graded in {rec['seconds']:.1f} s with {', '.join(f'{k} {v}' for k, v in rec['tools'].items() if v)}\n")
    shutil.rmtree(info["work"], ignore_errors=True)
    return {"student": sub.name, "record": rec}


def picture(gds: Path, cell: str, png: Path, width: int = 900) -> Path:
    """The layout rendered with the kit's layer colours, with a legend of the layers drawn
    and axes in um (the scale)."""
    import klayout.db as db
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch
    from omsticks.labs.datasheet import render_png
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cells()[0]
    bb = top.dbbox()
    # rendered on exactly the cell's box (image and box of one aspect), so the axes are true
    raw = render_png(gds, cell, Path(tempfile.mkdtemp()) / "raw.png", width, exact=True)
    colours = layer_colours()
    used = []
    for li in ly.layer_indexes():
        if not top.bbox_per_layer(li).empty():
            info = ly.get_info(li)
            name, colour = colours.get((info.layer, info.datatype), (f"{info.layer}/{info.datatype}", "#888888"))
            used.append(Patch(facecolor=colour, edgecolor="black", label=name))
    img = plt.imread(str(raw))
    fig, ax = plt.subplots(figsize=(8, 8 * bb.height() / max(bb.width(), 1e-9) + 1))
    ax.imshow(img, extent=(bb.left, bb.right, bb.bottom, bb.top))
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{cell} ({bb.width():.2f} x {bb.height():.2f} um)")
    ax.legend(handles=used, loc="upper left", bbox_to_anchor=(1.02, 1), fontsize=8, title="layers")
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=100, bbox_inches="tight")
    plt.close(fig)
    shutil.rmtree(raw.parent, ignore_errors=True)
    return png


def layer_colours() -> dict[tuple[int, int], tuple[str, str]]:
    """(layer, datatype) -> (name, fill colour) from the kit's layer properties file."""
    import re
    import xml.etree.ElementTree as ET
    from omsticks import kit
    out = {}
    lyp = kit.kit_file("libs.tech/klayout/tech/sg13g2.lyp")
    if not lyp.is_file():
        return out
    for p in ET.parse(lyp).getroot().iter("properties"):
        src, col, name = p.findtext("source") or "", p.findtext("fill-color") or "", p.findtext("name") or ""
        m = re.search(r"(\d+)/(\d+)", src)
        if m and col:
            out[(int(m.group(1)), int(m.group(2)))] = (name.split()[0] if name else m.group(0), col)
    return out


def grade_class(lab_no: int, classdir: Path, out: Path | None = None, jobs: int = 2,
                stream=sys.stdout) -> list[dict]:
    lab = load_lab(lab_no)
    classdir = Path(classdir).resolve()
    subs = students(classdir)
    out = Path(out).resolve() if out else classdir / "_grades"
    out.mkdir(parents=True, exist_ok=True)
    work_base = Path(tempfile.mkdtemp(prefix=f"class_lab{lab_no}_", dir=ROOT / "build"))
    slurm(lab_no, classdir, out)
    rows = []
    t0 = time.monotonic()
    with cf.ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(_one, lab_no, s, work_base, out / s.name): s for s in subs}
        for k, f in enumerate(cf.as_completed(futs), 1):
            r = f.result()
            rows.append(r)
            if "error" in r:
                line = f"[{k}/{len(subs)}] {r['student']:<20} ERROR {r['error']}"
            else:
                rec = r["record"]
                line = f"[{k}/{len(subs)}] {r['student']:<20} {rec['total']:>5g}/{rec['max']:<3g} {rec['seconds']:6.1f} s"
            print(line, file=stream, flush=True)
    shutil.rmtree(work_base, ignore_errors=True)
    checks = lab.check_names()
    with open(out / "grades.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["student", "total", "max"] + checks + ["seconds", "error"])
        for r in sorted(rows, key=lambda r: r["student"]):
            if "error" in r:
                w.writerow([r["student"], "", ""] + [""] * len(checks) + [f"{r['seconds']:.1f}", r["error"]])
                continue
            rec = r["record"]
            pts = {c["check"]: c["points"] for c in rec["checks"]}
            w.writerow([r["student"], rec["total"], rec["max"]] + [pts.get(c, "") for c in checks]
                       + [rec["seconds"], ""])
    print(f"graded {len(subs)} students in {time.monotonic() - t0:.1f} s with --jobs {jobs}: {out / 'grades.csv'}",
          file=stream)
    return rows


def slurm(lab_no: int, classdir: Path, out: Path) -> Path:
    """``out/grade_class.sbatch`` and ``out/students.txt``: one array task a student, each
    running the same command as ``omsticks grade`` does here."""
    subs = students(classdir)
    (out / "students.txt").write_text("".join(f"{s.name}\n" for s in subs))
    oms = shutil.which("omsticks") or str(Path(sys.executable).with_name("omsticks"))
    script = f"""#!/bin/bash
# Grade lab {lab_no} of {classdir}: one Slurm array task a student (written by omsticks grade-class).
#   sbatch --array=0-{len(subs) - 1} {out / 'grade_class.sbatch'}
# Locally (what tests/test_classroom.py does): SLURM_ARRAY_TASK_ID=3 bash {out / 'grade_class.sbatch'}
#SBATCH --job-name=omsticks-lab{lab_no}
#SBATCH --cpus-per-task=2
#SBATCH --time=00:20:00
#SBATCH --output={out}/slurm_%a.log
set -euo pipefail
student=$(sed -n "$((SLURM_ARRAY_TASK_ID + 1))p" {shlex.quote(str(out / 'students.txt'))})
[ -n "$student" ] || {{ echo "no student for task $SLURM_ARRAY_TASK_ID" >&2; exit 2; }}
cd {shlex.quote(str(ROOT))}
export PDK_ROOT=${{PDK_ROOT:-/opt/pdk}} PDK=ihp-sg13g2
rc=0
{shlex.quote(oms)} grade --lab {lab_no} --jobs 2 {shlex.quote(str(classdir))}/"$student" > {shlex.quote(str(out))}/"$student".txt || rc=$?
# exit 1 is "graded, not full marks"; anything else is a failure of the grader
[ $rc -le 1 ] || exit $rc
"""
    p = out / "grade_class.sbatch"
    p.write_text(script)
    p.chmod(0o755)
    return p
