"""The sign-off of a race tile, as of a cell: ``omsticks tile signoff [NAME ...]``.

Steps (one progress line each, with PASS/FAIL, time and the reason):

``layout``       the description placed into slice cells (``omsticks.tiles.layout``);
``schematic``    the hdl21 module written from the description, netlisted (SPICE and CDL);
``drc``          the kit's DRC deck on the whole tile (``--no_density``, every rule);
``lvs-klayout``  the kit's KLayout LVS deck against the CDL;
``lvs-netgen``   Magic extraction and netgen against the SPICE;
``pex-magic``    Magic extraction with parasitic caps;
``vectors-tt``, ``vectors-ss``  every input vector on the extracted tile against the Verilog
                 model run by iverilog (``omsticks.tiles.bench``), delay and energy measured;
``pin-access``   every signal pin has two legal Metal2 access points, LEF = layout.

``signoff_tile`` returns the results and a ``TileReport`` with what a datasheet needs.
"""
from __future__ import annotations

import concurrent.futures as cf
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.paths import ROOT
from omsticks.result import Result, report

TILES = ROOT / "tiles"
CORNERS = ("tt", "ss")


@dataclass
class TileReport:
    name: str
    gds: Path | None = None
    width_um: float = 0.0
    height_um: float = 0.0
    transistors: int = 0
    cells: dict[str, int] = field(default_factory=dict)
    model: str = ""
    lef: str = ""
    vectors: dict[str, Result] = field(default_factory=dict)     # corner -> result

    @property
    def area_um2(self) -> float:
        return self.width_um * self.height_um


def tile_files(names: list[str] | None = None) -> list[Path]:
    """The library's tile descriptions ``tiles/<name>/<name>.tile``."""
    out = [d / f"{d.name}.tile" for d in sorted(TILES.iterdir()) if (d / f"{d.name}.tile").is_file()]
    if names:
        missing = set(names) - {p.parent.name for p in out}
        if missing:
            raise ToolError(f"no such tile: {', '.join(sorted(missing))} (tiles are folders under {TILES})")
        out = [p for p in out if p.parent.name in names]
    return out


def _fresh(p: Path) -> Path:
    if p.exists():
        shutil.rmtree(p)
    p.mkdir(parents=True)
    return p


def signoff_tile(path: str | Path, out: str | Path, jobs: int = 2, search: list[Path] | tuple = (),
                 corners=CORNERS, quiet: bool = False) -> tuple[list[Result], TileReport]:
    """Build and sign off one tile description into ``out/<name>/``."""
    from omsticks.tiles import desc, layout, schematic, verilog
    say = (lambda r: r) if quiet else report
    path = Path(path)
    res: list[Result] = []
    t0 = time.monotonic()
    try:
        d = desc.parse(path)
    except ToolError as e:
        return [say(Result(path.stem, "layout", False, reason=str(e)))], TileReport(path.stem)
    rep = TileReport(d.name)
    o = Path(out).resolve() / d.name
    o.mkdir(parents=True, exist_ok=True)
    try:
        tl = layout.build(d, o / f"{d.name}.gds", search)
    except ToolError as e:
        return [say(Result(d.name, "layout", False, time.monotonic() - t0, reason=str(e)))], rep
    rep.gds, rep.width_um, rep.height_um, rep.cells = tl.gds, tl.width / 1000, tl.height / 1000, tl.count()
    res.append(say(Result(d.name, "layout", True, time.monotonic() - t0,
                          reason=f"{rep.width_um:.2f} x {rep.height_um:.2f} um, {tl.rows} rows, "
                                 f"{sum(rep.cells.values())} cells")))
    t0 = time.monotonic()
    try:
        n = schematic.write(d, o / "sch", search)
    except ToolError as e:
        res.append(say(Result(d.name, "schematic", False, time.monotonic() - t0, reason=str(e))))
        return res, rep
    rep.transistors = len(n.devices)
    res.append(say(Result(d.name, "schematic", True, time.monotonic() - t0,
                          reason=f"{len(n.devices)} devices via {n.backend}")))
    rep.model = verilog.model(d)
    (o / f"{d.name}.v").write_text(rep.model)
    steps = {"drc": lambda: _drc(tl.gds, d.name, o),
             "lvs-klayout": lambda: _lvs(tl.gds, d.name, n.cdl, o, "klayout"),
             "lvs-netgen": lambda: _lvs(tl.gds, d.name, n.spice, o, "netgen"),
             "pex": lambda: _pex_vectors(tl.gds, d, rep.model, o, corners, jobs),
             "pin-access": lambda: _pins(tl.gds, d, n, o, rep)}
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(fn): k for k, fn in steps.items()}
        for f in cf.as_completed(futs):
            try:
                got = f.result()
            except ToolError as e:
                got = [Result(d.name, futs[f], False, reason=str(e))]
            for r in got:
                say(r)
                res.append(r)
                if r.step.startswith("vectors-"):
                    rep.vectors[r.step.split("-", 1)[1]] = r
    order = ["layout", "schematic", "drc", "lvs-klayout", "lvs-netgen", "pex-magic"] + \
            [f"vectors-{c}" for c in corners] + ["pin-access"]
    res.sort(key=lambda r: order.index(r.step) if r.step in order else len(order))
    return res, rep


def _drc(gds, top, o):
    from omsticks.signoff.drc import run_drc
    return [run_drc(gds, top, _fresh(o / "drc"), cell=top)]


def _lvs(gds, top, netlist, o, engine):
    from omsticks.signoff.lvs import run_lvs_klayout, run_lvs_netgen
    if engine == "klayout":
        return [run_lvs_klayout(gds, top, netlist, _fresh(o / "lvs"), cell=top)]
    return [run_lvs_netgen(gds, top, netlist, _fresh(o / "lvs_netgen"), cell=top)]


def _pex_vectors(gds, d, model, o, corners, jobs=1):
    from omsticks.signoff.pex import extract_magic
    from omsticks.tiles import bench
    px = extract_magic(gds, d.name, _fresh(o / "pex"), cell=d.name)
    out = [px]
    if not px.ok:
        return out
    netlist = Path(px.outputs["netlist"])
    period, split = bench.plan(d, jobs, corners)
    with cf.ThreadPoolExecutor(max_workers=len(corners)) as ex:
        futs = [ex.submit(bench.run, d.name, netlist, px.outputs["ports"], d.inputs, model, c,
                          _fresh(o / f"vectors_{c}"), None, period, split) for c in corners]
        out += [f.result() for f in futs]
    return out


def tile_lef(gds, d, n) -> str:
    """The tile's LEF MACRO: CLASS BLOCK, pins on Metal2 (directions from the schematic), OBS."""
    from omsticks.views.lef import macro_lef
    from omsticks.views.pins import directions
    return macro_lef(gds, d.name, "block", directions(n.pins, n.devices))


def _pins(gds, d, n, o, rep):
    from omsticks.signoff import pinaccess
    from omsticks.views.pins import view_from_layout, view_from_lef
    rep.lef = tile_lef(gds, d, n)
    (o / f"{d.name}.lef").write_text(rep.lef)
    r = pinaccess.check(view_from_layout(gds, d.name, "slice"), view_from_lef(rep.lef, d.name, "slice"),
                        expect=d.ports, cell=d.name)
    return [r]


def library_lef(out: Path = ROOT / "build" / "tiles") -> str:
    """The LEF of every library tile (``lib/omsticks_tiles.lef``), built from the descriptions."""
    from omsticks.tiles import desc, layout, schematic
    from omsticks.views.lef import lef_file
    macros = []
    for p in tile_files():
        d = desc.parse(p)
        o = Path(out) / d.name
        tl = layout.build(d, o / f"{d.name}.gds")
        n = schematic.write(d, o / "sch")
        macros.append(tile_lef(tl.gds, d, n))
    return lef_file(macros, sites=False)


def add_parser(sub) -> None:
    t = sub.add_parser("tile", help="race tiles: build, sign off (DRC, LVS, extraction, every vector against "
                                    "the Verilog model) or write the tiles' LEF")
    ts = t.add_subparsers(dest="tile_cmd", required=True)
    s = ts.add_parser("signoff", help="sign off every tile of tiles/ (or the named ones, or .tile files)")
    s.add_argument("tiles", nargs="*", help="tile names (folders of tiles/) or paths of .tile files")
    s.add_argument("--out", default="build/tiles")
    s.add_argument("--jobs", type=int, default=2)
    s.add_argument("--search", action="append", default=[],
                   help="a folder whose <cell>.stk files replace the library's cells of that name")
    s.add_argument("--corners", default=",".join(CORNERS),
                   help="the corners of the vector runs, comma-separated among tt, ss, ff, sf, fs (default tt,ss)")
    s.set_defaults(func=_cli_signoff)
    b = ts.add_parser("build", help="write a tile's GDS, schematic netlists and Verilog model")
    b.add_argument("tile", help="a tile name or a .tile file")
    b.add_argument("--out", default="build/tiles")
    b.set_defaults(func=_cli_build)
    from omsticks.tiles import mc
    mc.add_parser(ts, _resolve)
    lf = ts.add_parser("lef", help="write lib/omsticks_tiles.lef from the tile descriptions")
    lf.add_argument("-o", "--output", default=str(ROOT / "lib" / "omsticks_tiles.lef"))
    lf.set_defaults(func=_cli_lef)


def _resolve(arg: str) -> Path:
    p = Path(arg)
    if p.suffix == ".tile":
        if not p.is_file():
            raise ToolError(f"{p}: no such tile file")
        return p
    return tile_files([arg])[0]


def _cli_signoff(args) -> int:
    from omsticks.signoff.flow import summary
    from omsticks.signoff.spice import CORNERS as KNOWN
    corners = tuple(c for c in args.corners.split(",") if c)
    bad = [c for c in corners if c not in KNOWN]
    if bad or not corners:
        raise ToolError(f"--corners: unknown corner {', '.join(bad) or '(none)'} (among {', '.join(KNOWN)})")
    paths = [_resolve(a) for a in args.tiles] if args.tiles else tile_files()
    t0 = time.monotonic()
    res = []
    for p in paths:
        res += signoff_tile(p, Path(args.out), args.jobs, [Path(s) for s in args.search], corners)[0]
    print(summary(res, time.monotonic() - t0))
    return 0 if res and all(r.ok for r in res) else 1


def _cli_build(args) -> int:
    from omsticks.tiles import desc, layout, schematic, verilog
    d = desc.parse(_resolve(args.tile))
    o = Path(args.out) / d.name
    tl = layout.build(d, o / f"{d.name}.gds")
    n = schematic.write(d, o / "sch")
    (o / f"{d.name}.v").write_text(verilog.model(d))
    print(f"{d.name:<18} build          PASS  {tl.width / 1000:.2f} x {tl.height / 1000:.2f} um, "
          f"{len(n.devices)} devices -> {tl.gds}, {n.spice}, {n.cdl}, {o / (d.name + '.v')}")
    return 0


def _cli_lef(args) -> int:
    from omsticks.views.lef import write
    p = write(args.output, library_lef())
    print(f"wrote {p}")
    return 0
