"""Helper run by the hdl21 venv: compile one cell schematic with ihp-hdl21, write SPICE.

    $OMSTICKS_HDL_PYTHON omsticks/hdl_netlist.py CELL_sch.py CELL OUT.spice

It imports only the standard library, hdl21 and ihp-hdl21 (it runs in the
hdl venv, where omsticks is not installed).  It prints one JSON line on stdout:

    {"ok": true,  "name": "rl_switch", "ports": ["RL", "CLK", "VSS"]}
    {"ok": false, "kind": "nohdl", "msg": "..."}                  hdl21 not importable
    {"ok": false, "kind": "input", "line": 7, "col": 0, "msg": "..."}   bad schematic file

``load_schematic`` and ``error_location`` are also used by omsticks.schematic.netlists
(the klayout.db fallback) so both paths read a schematic file the same way.
"""
from __future__ import annotations

import json
import sys
import traceback
from pathlib import Path


class SchematicError(Exception):
    def __init__(self, line: int, col: int, msg: str):
        self.line, self.col, self.msg = line, col, msg
        super().__init__(msg)


def error_location(exc: BaseException, path: str | Path) -> tuple[int, int]:
    """Line and column in ``path`` where ``exc`` arose (0, 0 when not in that file)."""
    if isinstance(exc, SyntaxError) and exc.lineno is not None:
        return exc.lineno, max((exc.offset or 1) - 1, 0)
    if isinstance(exc, SchematicError):
        return exc.line, exc.col
    target = str(Path(path).resolve())
    line = 0
    for fs in traceback.extract_tb(exc.__traceback__):
        try:
            if str(Path(fs.filename).resolve()) == target:
                line = fs.lineno or 0
        except (OSError, ValueError):
            pass
    return line, 0


def load_schematic(path: str | Path, name: str, builtins_dict: dict | None = None):
    """Execute a ``<name>_sch.py`` file; return (module object, ports tuple).

    The file must define ``CELL`` (the hdl21 Module) and ``PORTS`` (port names in
    their fixed order).  ``builtins_dict`` replaces ``__builtins__`` (the fallback
    path passes one whose ``__import__`` serves a stand-in for hdl21).
    """
    path = Path(path)
    src = path.read_text(encoding="utf-8")
    g: dict = {"__name__": f"omsticks_sch_{name}", "__file__": str(path)}
    if builtins_dict is not None:
        g["__builtins__"] = builtins_dict
    code = compile(src, str(path), "exec")
    exec(code, g)
    if "CELL" not in g:
        raise SchematicError(0, 0, "defines no CELL (the hdl21 Module of the cell)")
    if "PORTS" not in g:
        raise SchematicError(0, 0, "defines no PORTS (the port names in order)")
    cell, ports = g["CELL"], tuple(g["PORTS"])
    cname = getattr(cell, "name", None)
    if cname != name:
        raise SchematicError(0, 0, f"CELL is named '{cname}', but the cell folder is '{name}'")
    return cell, ports


def _main(argv: list[str]) -> int:
    sch, name, out = argv[1], argv[2], argv[3]
    try:
        import hdl21 as h
        import ihp_hdl21  # noqa: F401  (registers the PDK)
    except Exception as e:  # noqa: BLE001
        print(json.dumps({"ok": False, "kind": "nohdl", "msg": f"{type(e).__name__}: {e}"}))
        return 3
    try:
        cell, ports = load_schematic(sch, name)
        if not isinstance(cell, h.Module):
            raise SchematicError(0, 0, f"CELL is a {type(cell).__name__}, not an hdl21 Module")
        h.pdk.compile(cell)  # compiles in place, returns None
        with open(out, "w") as f:
            h.netlist(cell, f, fmt="spice")
    except Exception as e:  # noqa: BLE001
        line, col = error_location(e, sch)
        msg = e.msg if isinstance(e, SchematicError) else f"{type(e).__name__}: {e}"
        print(json.dumps({"ok": False, "kind": "input", "line": line, "col": col, "msg": msg}))
        return 2
    print(json.dumps({"ok": True, "name": name, "ports": list(ports)}))
    return 0


if __name__ == "__main__":
    sys.exit(_main(sys.argv))
