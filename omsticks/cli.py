"""The ``omsticks`` command: every subcommand a course uses (``omsticks --help`` lists them)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from omsticks.errors import ToolError


def _compact(args) -> int:
    from omsticks.layout import compact
    c = compact.compact(args.stk)
    out = args.output or Path(args.stk).with_suffix(".gds")
    compact.write_gds(c.layout, out)
    print(f"{c.cell.name:<18} compact        PASS {c.seconds:7.2f}s  {c.width:.2f} x {c.height:.2f} um -> {out}")
    return 0


def _signoff(args) -> int:
    from omsticks import catalog
    from omsticks.signoff import flow
    rs = flow.signoff(args.cells or None, Path(args.out), args.jobs, args.only)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text("# Sign-off\n\n" + flow.summary(rs, 0.0).rsplit(";", 1)[0] + "\n")
    return 0 if rs and all(r.ok for r in rs) else 1


def _build(args) -> int:
    from omsticks import catalog
    from omsticks.signoff import flow
    ok = True
    for s in catalog.cells(args.cells or None):
        rs = catalog.build(s, Path(args.out))
        ok &= all(r.ok for r in rs)
    return 0 if ok else 1


def _lef(args) -> int:
    from omsticks.views import lef
    if not Path(args.gds).is_file():
        raise ToolError(f"{args.gds}: no such GDS file")
    text = lef.lef_file([lef.macro_lef(args.gds, args.top, args.kind)])
    if args.output:
        lef.write(args.output, text)
    else:
        sys.stdout.write(text)
    return 0


def _lib(args) -> int:
    from omsticks.views import compare
    from omsticks.views import liberty
    from omsticks.views import verilog
    files, results = liberty.run(None, jobs=args.jobs)
    for r in sorted(results, key=lambda r: (r["cell"], r["corner"])):
        print(f"{r['cell']:<12} {r['corner']}  {r['runs']:3d} runs  {r['seconds']:6.1f} s")
    v = liberty.LIBDIR / "omsticks.v"
    v.write_text(verilog.text())
    md = liberty.ROOT / "docs" / "compare.md"
    md.write_text(compare.markdown())
    from omsticks.views import lef
    lf = lef.write(lef.LIBRARY_LEF, lef.library_lef(Path(args.out)))
    for p in list(files.values()) + [v, md, lf]:
        print(f"wrote {p}")
    return 0


def _abut(args) -> int:
    from omsticks.signoff import flow
    res = flow.any_neighbour(args.kind, Path(args.out))
    return 0 if all(r.ok for r in res) else 1


def version() -> str:
    from importlib.metadata import PackageNotFoundError, version as v
    try:
        return v("omsticks")
    except PackageNotFoundError:
        return "unknown (not installed: make setup)"


def parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="omsticks", description=__doc__,
                                epilog="Each subcommand has its own --help.  Bad input (a missing file or "
                                       "folder, a malformed stick file, a missing tool) exits 2 with one line "
                                       "naming it; a check that runs and fails exits 1.")
    p.add_argument("--version", action="version", version=f"omsticks {version()}")
    sub = p.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("compact", help="compact one stick file to GDS")
    c.add_argument("stk")
    c.add_argument("-o", "--output")
    c.set_defaults(func=_compact)
    for name, fn in (("signoff", _signoff), ("build", _build)):
        s = sub.add_parser(name, help=f"{name} every cell (or the named ones)")
        s.add_argument("cells", nargs="*")
        s.add_argument("--out", default="build")
        s.add_argument("--jobs", type=int, default=2)
        if name == "signoff":
            s.add_argument("--only", action="append", help="only steps starting with this (drc, lvs, pex, xor)")
            s.add_argument("--report", help="write the summary table to this file (e.g. reports/signoff.md)")
        s.set_defaults(func=fn)
    from omsticks.signoff import cli as signoff_cli
    from omsticks.signoff import xorcheck
    signoff_cli.add_parsers(sub)
    xorcheck.add_parser(sub)
    from omsticks.signoff import damage
    damage.add_parser(sub)
    from omsticks.labs import cli as labs_cli
    labs_cli.add_parser(sub)
    from omsticks.signoff import block
    block.add_parser(sub)
    from omsticks.tiles import signoff as tiles_signoff
    tiles_signoff.add_parser(sub)
    from omsticks.tiles import synth
    synth.add_parser(sub)
    ab = sub.add_parser("abut", help="DRC of the any-neighbour array of one template's cells (every ordered pair side by side, plain and mirrored)")
    ab.add_argument("kind", choices=("row", "slice"))
    ab.add_argument("--out", default="build")
    ab.set_defaults(func=_abut)
    lb = sub.add_parser("lib", help="the library views: lib/*.lib (characterised), lib/omsticks.v, lib/omsticks.lef, docs/compare.md")
    lb.add_argument("--jobs", type=int, default=2)
    lb.add_argument("--out", default="build", help="where the cells are rebuilt for the LEF")
    lb.set_defaults(func=_lib)
    g = sub.add_parser("lef", help="write the LEF MACRO of one compacted cell (with the SITE definitions)")
    g.add_argument("gds")
    g.add_argument("--top", required=True)
    g.add_argument("--kind", choices=("slice", "row", "block"), default="slice")
    g.add_argument("-o", "--output")
    g.set_defaults(func=_lef)
    return p


def find_venvs() -> None:
    """The project's own venvs (``make setup``) for the hdl21 netlister and klayout-pex, when
    the environment does not name them: whichever way ``omsticks`` is called, one netlister."""
    import os
    from omsticks.paths import ROOT
    for var, path in (("OMSTICKS_HDL_PYTHON", ROOT / ".venv-hdl" / "bin" / "python"),
                      ("OMSTICKS_KPEX", ROOT / ".venv-kpex" / "bin" / "kpex")):
        if not os.environ.get(var) and path.exists():
            os.environ[var] = str(path)
    os.environ.setdefault("PDK", "ihp-sg13g2")


def main(argv=None) -> int:
    find_venvs()
    args = parser().parse_args(argv)
    try:
        rc = args.func(args)
    except ToolError as e:
        print(f"omsticks: {e}", file=sys.stderr)
        return 2
    return int(rc or 0)


if __name__ == "__main__":
    sys.exit(main())
