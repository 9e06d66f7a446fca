"""What comes in from a student: files copied into the grader's work folder, schematics screened.

``intake`` copies the files ``lab.toml`` names into a fresh folder and rejects (with the
reason) a symlink, a file that is not regular, resolves outside the submission or is larger
than ``MAX_BYTES``.  ``schematic_safety`` screens a submitted hdl21 schematic before it is
executed: imports other than hdl21 / ihp-hdl21, the names in ``FORBIDDEN_NAMES`` and
``_``-attributes are refused with file:line:column.
"""
from __future__ import annotations

import ast
import os
import shutil
from pathlib import Path

from omsticks.labs.lab import Lab

MAX_BYTES = 256 * 1024
ALLOWED_IMPORTS = {"hdl21", "hdl21.prefix", "ihp_hdl21", "ihp_hdl21.primitives"}
FORBIDDEN_NAMES = {"open", "exec", "eval", "compile", "__import__", "globals", "locals", "vars",
                   "getattr", "setattr", "delattr", "input", "breakpoint", "help", "exit", "quit",
                   "memoryview", "__builtins__", "__loader__", "__spec__"}


def intake(lab: Lab, sub: Path, src: Path) -> dict[str, str]:
    """Copy the submission's files into ``src``; return {file: why rejected or missing}."""
    bad: dict[str, str] = {}
    src.mkdir(parents=True, exist_ok=True)
    root = sub.resolve()
    for name in lab.submit + lab.optional:
        p = sub / name
        if not os.path.lexists(p):
            if name in lab.submit:
                bad[name] = f"missing file {name}"
            continue
        if p.is_symlink():
            bad[name] = f"{name} is a symlink (to {os.readlink(p)}): submissions may not point outside their folder"
            continue
        rp = p.resolve()
        if root not in rp.parents:
            bad[name] = f"{name} resolves outside the submission folder"
            continue
        if not rp.is_file():
            bad[name] = f"{name} is not a regular file"
            continue
        if rp.stat().st_size > MAX_BYTES:
            bad[name] = f"{name} is larger than {MAX_BYTES} bytes"
            continue
        shutil.copyfile(rp, src / name)
    return bad


def schematic_safety(path: Path, shown: str) -> str | None:
    """Why the schematic may not be executed (it could reach files), or None."""
    text = path.read_text(errors="replace")
    try:
        tree = ast.parse(text, shown)
    except SyntaxError as e:
        return f"{shown}:{e.lineno}:{e.offset}: syntax error: {e.msg}"
    for node in ast.walk(tree):
        where = f"{shown}:{getattr(node, 'lineno', 0)}:{getattr(node, 'col_offset', -1) + 1}"
        if isinstance(node, ast.Import):
            for a in node.names:
                if a.name not in ALLOWED_IMPORTS:
                    return f"{where}: imports '{a.name}': a schematic may import only hdl21 and ihp_hdl21"
        elif isinstance(node, ast.ImportFrom):
            if node.level or node.module not in ALLOWED_IMPORTS:
                return f"{where}: imports from '{node.module}': a schematic may import only hdl21 and ihp_hdl21"
        elif isinstance(node, ast.Name) and node.id in FORBIDDEN_NAMES:
            return f"{where}: uses '{node.id}': a schematic may not read or write files or run code"
        elif isinstance(node, ast.Attribute) and node.attr.startswith("_"):
            return f"{where}: touches '.{node.attr}': a schematic may not reach Python internals"
    return None
