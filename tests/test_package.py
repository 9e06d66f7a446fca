"""The package layout: subpackages by concern, and no import circle between modules.

Every ``import`` and ``from ... import`` of an ``omsticks`` module counts, including the
ones inside functions (a lazy import still ties two modules together).  The negative
control is a small package in ``tests/cases/import_cycle`` with a planted circle.
"""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PKG = ROOT / "omsticks"
SUBPACKAGES = {"layout", "schematic", "signoff", "views", "race", "labs"}


def modules(root: Path, pkg: str) -> dict[str, Path]:
    out = {}
    for f in sorted(root.rglob("*.py")):
        rel = f.relative_to(root).with_suffix("")
        parts = [pkg, *rel.parts]
        if parts[-1] == "__init__":
            parts = parts[:-1]
        out[".".join(parts)] = f
    return out


def edges(mods: dict[str, Path], pkg: str) -> dict[str, set[str]]:
    """Module -> the package's modules it imports (a name imported from a package that is
    a module of it counts as that module)."""
    g: dict[str, set[str]] = {m: set() for m in mods}
    for m, f in mods.items():
        base = m if f.name == "__init__.py" else m.rsplit(".", 1)[0]
        for node in ast.walk(ast.parse(f.read_text(), str(f))):
            targets = []
            if isinstance(node, ast.Import):
                targets = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    anchor = base.split(".")
                    anchor = anchor[:len(anchor) - node.level + 1]
                    src = ".".join(anchor + ([node.module] if node.module else []))
                else:
                    src = node.module or ""
                targets = [f"{src}.{a.name}" if f"{src}.{a.name}" in mods else src for a in node.names]
            for t in targets:
                while t and t not in mods:
                    t = t.rpartition(".")[0]
                if t and t != m and t != pkg and t.startswith(pkg):
                    g[m].add(t)
    return g


def cycles(g: dict[str, set[str]]) -> list[list[str]]:
    """Strongly connected components of more than one module (Tarjan)."""
    index, low, stack, on, out = {}, {}, [], set(), []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in sorted(g[v]):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = []
            while True:
                w = stack.pop()
                on.discard(w)
                comp.append(w)
                if w == v:
                    break
            if len(comp) > 1:
                out.append(sorted(comp))

    for v in sorted(g):
        if v not in index:
            visit(v)
    return out


def test_no_import_circle():
    g = edges(modules(PKG, "omsticks"), "omsticks")
    assert len(g) > 30 and sum(len(v) for v in g.values()) > 50   # the graph was really read
    assert cycles(g) == []


def test_planted_import_circle_is_found():
    root = ROOT / "tests" / "cases" / "import_cycle" / "pkg"
    g = edges(modules(root, "pkg"), "pkg")
    assert g["pkg.a"] == {"pkg.sub.b"} and g["pkg.sub.b"] == {"pkg.a"}
    assert cycles(g) == [["pkg.a", "pkg.sub.b"]]


def test_subpackages_by_concern():
    assert {d.name for d in PKG.iterdir() if (d / "__init__.py").is_file()} == SUBPACKAGES
    top = {f.stem for f in PKG.glob("*.py")} - {"__init__"}
    # the top level keeps only what every concern shares, and the command line
    assert top == {"catalog", "cli", "errors", "kit", "paths", "release", "result"}


@pytest.mark.parametrize("sub", sorted(SUBPACKAGES))
def test_every_module_imports(sub):
    import importlib
    for m in modules(PKG, "omsticks"):
        if m.startswith(f"omsticks.{sub}") and not m.endswith("hdl_netlist") and not m.endswith("__main__"):
            importlib.import_module(m)
