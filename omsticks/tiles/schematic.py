"""A tile's schematic: an hdl21 module written from the tile description.

The circuit follows the description alone: the WTAC on the lines TL and FL, one CDL element a
tap (CLK -> c1 -> c2 ...: element k drives tap net ``ck``; with ``cdl dual`` the start makes
``c0`` and its complement ``f0`` from CLK and element k drives ``ck`` = !f(k-1) and ``fk`` =
!c(k-1)), and for each entry of tap k the
cell that stands for it (``omsticks.tiles.layout.line_cell``: a switch, the termination, or in a
balanced tile the dummy on the line without a switch) with its race line
on TL or FL, its clock on ``ck`` and its input on the tile's input pin; a cascade adds, per
further race logic, the link row's inverter that starts its CDL and the AND that combines
its result with the result so far (``instances``).  Each cell's devices
come from that cell's hand-written hdl21 schematic (``cells/<name>/<name>_sch.py``, netlisted
by ``omsticks.schematic.netlists``), its internal nets prefixed by the instance name.  The
result is written as an hdl21 file (``<tile>_sch.py``: ``LV_NMOS``/``LV_PMOS`` instances of
ihp-hdl21, ``PORTS``, ``CELL``) and netlisted through the same path as every cell, so LVS
compares the layout with a circuit that was never extracted from it.
"""
from __future__ import annotations

from pathlib import Path

from omsticks.errors import ToolError
from omsticks.paths import CELLS
from omsticks.tiles.desc import LINES, TileDesc
from omsticks.tiles.layout import CELL_OF, COLUMN, LINK, WTAC, line_cell

WTAC_LINE = {"T": "TL", "F": "FL"}


def instances(d: TileDesc) -> list[tuple[str, str, dict[str, str]]]:
    """(instance, cell, {cell port: tile net}) of every cell with devices, from the description.

    One race logic: nets TL, FL, c1, c2 ...  A cascade: each race logic's nets carry its name
    (``R2_TL``, ``R2_c1``, ``R2_TRIG``: the link row's inverter that starts its CDL), and the
    link row's static ANDs (``LINK["gand"]``/``["gor"]``) combine the result so far (``Rk_CO``,
    ``Rk_CB``) with the next race logic's OUT and OUTB; the last pair is the tile's OUT, OUTB."""
    out = []
    n = len(d.races)
    co = cb = ""
    for i, r in enumerate(d.races):
        p = "" if n == 1 else f"{r.name}_"
        last = i == n - 1
        lane_out, lane_outb = (("OUT", "OUTB") if n == 1 else (f"{p}OUT", f"{p}OUTB"))
        if n > 1 and last:      # the pair the last AND passes on unchanged is the tile's own
            if r.op == "and":
                lane_outb = "OUTB"
            else:
                lane_out = "OUT"
        out.append((f"{p}wtac", WTAC, {"TL": f"{p}TL", "FL": f"{p}FL", "OUT": lane_out, "OUTB": lane_outb,
                                       "CLK": "CLK", "VDD": "VDD", "VSS": "VSS"}))
        start = "CLK" if i == 0 else f"{p}TRIG"
        col = COLUMN[d.cdl]
        rails = [("c", "CIN", "COUT")] if d.cdl == "pair" else [("c", "TIN", "TOUT"), ("f", "FIN", "FOUT")]
        if d.cdl != "pair":      # a dual-rail start makes the true/false pair c0, f0 from CLK
            out.append((f"{p}cdl0", col["start"], {"CLK": start, "TOUT": f"{p}c0", "FOUT": f"{p}f0",
                                                   "VDD": "VDD", "VSS": "VSS"}))
        top = {ln: max((k for k, l, _ in r.switches() if l == ln), default=0) for ln in LINES}
        for k, row in enumerate(r.taps, 1):
            flipped = k % 2 == 1
            conn = {"VDD": "VDD", "VSS": "VSS"}
            for net, pin_in, pin_out in rails:
                conn[pin_in] = start if (k == 1 and d.cdl == "pair") else f"{p}{net}{k - 1}"
                conn[pin_out] = f"{p}{net}{k}"
            out.append((f"{p}cdl{k}", col["down" if flipped else "up"], conn))
            for ln in LINES:
                cell = line_cell(d, row, ln, k, flipped, k > top[ln])
                if cell in (None, CELL_OF["none"]):
                    continue          # fill, or the line passing: no devices
                conn = {"RL": f"{p}{WTAC_LINE[ln]}", "CLK": f"{p}c{k}", "VDD": "VDD", "VSS": "VSS"}
                conn.update({pin: name for name, pin in row[ln].pins()})
                out.append((f"{p}t{k}{ln.lower()}", cell, conn))
        if n == 1:
            continue
        if i == 0:
            co, cb = lane_out, lane_outb       # rl_lnkw: wires onto the link lines
            continue
        out.append((f"{p}start", LINK[r.op], {"CO": co, "CB": cb, "TRIG": start, "VDD": "VDD", "VSS": "VSS"}))
        if r.op == "and":      # COO = COI & OUT; the OUTB pin runs on as the line CB
            new = "OUT" if last else f"{p}CO"
            out.append((f"{p}comb", LINK["gand"], {"COI": co, "OUT": lane_out, "OUTB": lane_outb, "COO": new,
                                                   "VDD": "VDD", "VSS": "VSS"}))
            co, cb = new, lane_outb
        else:                  # CBO = CBI & OUTB; the OUT pin runs on as the line CO
            new = "OUTB" if last else f"{p}CB"
            out.append((f"{p}comb", LINK["gor"], {"CBI": cb, "OUT": lane_out, "OUTB": lane_outb, "CBO": new,
                                                  "VDD": "VDD", "VSS": "VSS"}))
            co, cb = lane_out, new
    return out


def hdl21_source(d: TileDesc, cell_devices: dict[str, tuple[list[str], list]]) -> str:
    """The hdl21 file of the tile; ``cell_devices[cell] = (ports, devices)``."""
    ports = d.ports
    nets: list[str] = []
    lines_dev: list[str] = []
    for inst, cell, conn in instances(d):
        cports, devs = cell_devices[cell]
        missing = [p for p in conn if p not in cports]
        if missing:
            raise ToolError(f"{d.name}: cell {cell} has no port {', '.join(missing)} (its schematic's PORTS)")
        unbound = [p for p in cports if p not in conn]
        if unbound:
            raise ToolError(f"{d.name}: cell {cell}'s port(s) {', '.join(unbound)} not connected by the tile")

        def net(n):
            t = conn.get(n, f"{inst}_{n}")
            if t not in ports and t not in nets:
                nets.append(t)
            return t
        for dv in devs:
            prim = {"sg13_lv_nmos": "LV_NMOS", "sg13_lv_pmos": "LV_PMOS"}[dv.model]
            lines_dev.append(f"    {inst}_{dv.name} = {prim}(IhpMosParams(w={dv.w:g} * µ, l={dv.l:g} * µ, ng={dv.ng}, "
                             f"m={dv.m}))(d={net(dv.d)}, g={net(dv.g)}, s={net(dv.s)}, b={net(dv.b)})")
    src = [f'"""{d.name}: race tile, schematic for LVS, written by omsticks.tiles.schematic from',
           f"{d.path.name} and the hand-written schematics of its cells; never from the layout.",
           '"""',
           "import hdl21 as h",
           "from hdl21.prefix import µ",
           "from ihp_hdl21 import IhpMosParams",
           "from ihp_hdl21.primitives import LV_NMOS, LV_PMOS",
           "",
           f"PORTS = {tuple(ports)!r}",
           "",
           "",
           "@h.module",
           f"class {d.name}:",
           f"    {', '.join(ports)} = h.Ports({len(ports)})"]
    src += [f"    {n} = h.Signal()" for n in nets]
    src += lines_dev
    src += ["", "", f"CELL = {d.name}", ""]
    return "\n".join(src)


def write(d: TileDesc, out_dir: str | Path, search: list[Path] | tuple = ()):
    """Netlist the cells, write ``<out_dir>/src/<tile>/<tile>_sch.py`` and netlist it into
    ``out_dir`` (``<tile>.spice`` with X lines, ``<tile>.cdl`` with M lines)."""
    from omsticks.schematic import netlists
    out_dir = Path(out_dir)
    cell_devices = {}
    for _, cell, _ in instances(d):
        if cell in cell_devices:
            continue
        cdir = _cell_dir(cell, search)
        n = netlists.schematic(cdir, out_dir / "cells" / cell)
        cell_devices[cell] = (n.pins, n.devices)
    srcdir = out_dir / "src" / d.name
    srcdir.mkdir(parents=True, exist_ok=True)
    (srcdir / f"{d.name}_sch.py").write_text(hdl21_source(d, cell_devices))
    return netlists.schematic(srcdir, out_dir)


def _cell_dir(cell: str, search) -> Path:
    for s in search:
        s = Path(s)
        if (s / cell / f"{cell}_sch.py").is_file():
            return s / cell
    d = CELLS / cell
    if not (d / f"{cell}_sch.py").is_file():
        raise ToolError(f"no schematic for cell {cell} ({d}/{cell}_sch.py)")
    return d
