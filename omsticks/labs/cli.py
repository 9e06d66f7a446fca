"""``omsticks grade``: grade a submission, or write a lab's datasheet."""
from __future__ import annotations

from omsticks.errors import ToolError


def _cli(a) -> int:
    if a.datasheet:
        from omsticks.labs.datasheet import datasheet
        p = datasheet(a.lab, a.datasheet, a.jobs)
        print(f"wrote {p}")
        return 0
    if not a.dir:
        raise ToolError("grade: give the submission folder (or --datasheet OUT)")
    from omsticks.labs.grade import run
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
