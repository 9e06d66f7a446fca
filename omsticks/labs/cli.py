"""``omsticks grade``: grade a submission, or write a lab's datasheet."""
from __future__ import annotations

from omsticks.errors import ToolError


def _cli(a) -> int:
    if a.datasheet:
        from omsticks.labs.lab import load_lab
        lab = load_lab(a.lab)
        if lab.kind == "tile":
            from omsticks.labs.tilesheet import datasheet as tile_datasheet
            p = tile_datasheet(lab, a.datasheet, a.jobs)
        else:
            from omsticks.labs.datasheet import datasheet
            p = datasheet(a.lab, a.datasheet, a.jobs)
        print(f"wrote {p}")
        return 0
    if not a.dir:
        raise ToolError("grade: give the submission folder (or --datasheet OUT)")
    from pathlib import Path
    from omsticks.labs.grade import run
    if not Path(a.dir).is_dir():
        raise ToolError(f"{a.dir}: no such submission folder")
    return run(a.lab, a.dir, a.work, a.jobs)


def _class_cli(a) -> int:
    from omsticks.labs.classroom import grade_class
    rows = grade_class(a.lab, a.classdir, a.out, a.jobs)
    return 0 if all("error" not in r for r in rows) else 1


def _handout_cli(a) -> int:
    from omsticks.labs.handout import handout
    out = handout(a.lab, a.output)
    print(f"wrote the Lab {a.lab} handout to {out}: " + ", ".join(sorted(p.name for p in out.iterdir())))
    return 0


def add_parser(sub) -> None:
    h = sub.add_parser("handout", help="what students get for a lab: skeleton, SPEC.md, rubric, bench, docs "
                                       "(no reference, netlist or picture of the solution)")
    h.add_argument("--lab", type=int, required=True)
    h.add_argument("-o", "--output", required=True, help="a new (or empty) folder")
    h.set_defaults(func=_handout_cli)
    c = sub.add_parser("grade-class", help="grade every student folder of a class in parallel "
                                           "(grades.csv, a report with a picture each, a Slurm job-array script)")
    c.add_argument("classdir", help="one sub-folder a student")
    c.add_argument("--lab", type=int, required=True)
    c.add_argument("--jobs", type=int, default=2, help="students graded at once")
    c.add_argument("--out", default=None, help="where grades.csv and the reports go (default CLASSDIR/_grades)")
    c.set_defaults(func=_class_cli)
    p = sub.add_parser("grade", help="grade a lab submission folder (writes DIR/grade.json)")
    p.add_argument("dir", nargs="?")
    p.add_argument("--lab", type=int, required=True)
    p.add_argument("--datasheet", metavar="OUT", default=None,
                   help="instead: grade the reference and write OUT/datasheet.md with its PNG")
    p.add_argument("--work", default=None, help="work folder base (default build/grade)")
    p.add_argument("--jobs", type=int, default=2)
    p.set_defaults(func=_cli)
