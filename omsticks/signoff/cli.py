"""Sign-off subcommands for the ``omsticks`` command line.

    omsticks drc GDS --top T [--out DIR] [--mp N]
    omsticks lvs GDS --top T --netlist F [--engine klayout|netgen] [--out DIR]
    omsticks pex GDS --top T [--engine magic|kpex] [--netlist F] [--out DIR]

Each prints the result line (``Result.line()``) and exits 0 on pass, 1 on fail; a
``ToolError`` (missing tool, kit, file, empty netlist) prints one line on stderr and exits 2.

``cli.py`` calls ``add_parsers(subparsers)``; every subparser sets ``func`` to a callable
taking the parsed namespace and returning the exit code.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from omsticks.errors import ToolError


def _run_dir(args, step: str) -> Path:
    base = Path(args.out) if args.out else Path("build") / "signoff"
    return base / args.top / step


def _finish(fn) -> int:
    try:
        res = fn()
    except ToolError as e:
        print(f"omsticks: error: {str(e).splitlines()[0] if str(e) else type(e).__name__}",
              file=sys.stderr)
        return 2
    print(res.line(), flush=True)
    return 0 if res.ok else 1


def _drc(args) -> int:
    from omsticks.signoff.drc import run_drc
    return _finish(lambda: run_drc(args.gds, args.top, _run_dir(args, "drc"), mp=args.mp))


def _lvs(args) -> int:
    from omsticks.signoff.lvs import run_lvs_klayout, run_lvs_netgen
    if args.engine == "netgen":
        return _finish(lambda: run_lvs_netgen(args.gds, args.top, args.netlist,
                                              _run_dir(args, "lvs-netgen")))
    return _finish(lambda: run_lvs_klayout(args.gds, args.top, args.netlist,
                                           _run_dir(args, "lvs-klayout")))


def _pex(args) -> int:
    from omsticks.signoff.pex import extract_kpex, extract_magic

    def go():
        if args.engine == "kpex":
            if not args.netlist:
                raise ToolError("pex --engine kpex needs --netlist (the CDL schematic)")
            r = extract_kpex(args.gds, args.top, args.netlist, _run_dir(args, "pex-kpex"))
        else:
            r = extract_magic(args.gds, args.top, _run_dir(args, "pex-magic"))
        if r.ok:
            r.reason += f"; netlist {r.outputs['netlist']}"
        return r
    return _finish(go)


def add_parsers(subparsers) -> None:
    p = subparsers.add_parser("drc", help="the kit's full DRC deck (no density) on one cell")
    p.add_argument("gds")
    p.add_argument("--top", required=True)
    p.add_argument("--out", default=None, help="run folder base (default build/signoff)")
    p.add_argument("--mp", type=int, default=None, help="split the deck over N processes")
    p.set_defaults(func=_drc)

    p = subparsers.add_parser("lvs", help="LVS with the kit's KLayout deck or Magic+netgen")
    p.add_argument("gds")
    p.add_argument("--top", required=True)
    p.add_argument("--netlist", required=True,
                   help="schematic: CDL with M lines (klayout) or SPICE with X lines (netgen)")
    p.add_argument("--engine", choices=("klayout", "netgen"), default="klayout")
    p.add_argument("--out", default=None)
    p.set_defaults(func=_lvs)

    p = subparsers.add_parser("pex", help="parasitic extraction to an ngspice-ready netlist")
    p.add_argument("gds")
    p.add_argument("--top", required=True)
    p.add_argument("--engine", choices=("magic", "kpex"), default="magic")
    p.add_argument("--netlist", default=None, help="CDL schematic (kpex needs it)")
    p.add_argument("--out", default=None)
    p.set_defaults(func=_pex)


def main(argv=None) -> int:
    """Stand-alone entry (``python -m omsticks.signoff.cli``) with the same subcommands."""
    ap = argparse.ArgumentParser(prog="omsticks")
    sub = ap.add_subparsers(dest="cmd", required=True)
    add_parsers(sub)
    args = ap.parse_args(argv)
    return args.func(args)


if __name__ == "__main__":
    sys.exit(main())
