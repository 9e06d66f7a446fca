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
SUBPACKAGES = {"layout", "schematic", "signoff", "views", "race", "labs", "tiles"}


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
    assert top == {"catalog", "cli", "errors", "expr", "kit", "paths", "release", "result"}


@pytest.mark.parametrize("sub", sorted(SUBPACKAGES))
def test_every_module_imports(sub):
    import importlib
    for m in modules(PKG, "omsticks"):
        if m.startswith(f"omsticks.{sub}") and not m.endswith("hdl_netlist") and not m.endswith("__main__"):
            importlib.import_module(m)


def module_attribute_errors(files, pkg: str = "omsticks") -> list[str]:
    """``alias.name`` uses, where ``alias`` is an imported module of the package, that name
    nothing the module defines (a function moved away in a refactor and still called)."""
    import importlib
    bad = []
    for f in files:
        tree = ast.parse(Path(f).read_text(), str(f))
        aliases = {}
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith(pkg) and not node.level:
                for a in node.names:
                    full = f"{node.module}.{a.name}"
                    try:
                        importlib.import_module(full)
                    except ImportError:
                        continue
                    aliases[a.asname or a.name] = full
        for node in ast.walk(tree):
            if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and node.value.id in aliases:
                mod = importlib.import_module(aliases[node.value.id])
                if not hasattr(mod, node.attr):
                    bad.append(f"{f}:{node.lineno}: {aliases[node.value.id]} has no '{node.attr}'")
    return bad


def test_every_module_attribute_used_exists():
    files = [f for f in sorted(PKG.rglob("*.py")) if f.name != "hdl_netlist.py"]
    files += sorted((ROOT / "tests").glob("*.py")) + sorted((ROOT / "bench").glob("*.py"))
    assert len(files) > 50
    assert module_attribute_errors(files) == []


def test_a_call_to_a_moved_function_is_found(tmp_path):
    f = tmp_path / "uses_moved.py"
    f.write_text("from omsticks.signoff import flow\n\ndef g(s, o):\n    return flow._drc(s, o)\n")
    assert module_attribute_errors([f]) == [f"{f}:4: omsticks.signoff.flow has no '_drc'"]
