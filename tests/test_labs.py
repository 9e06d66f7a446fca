"""A lab's reference is the library's cell (or, for a tile lab, the library's tile descriptions):
the two copies never drift apart."""
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LABS = sorted(p for p in (ROOT / "labs").glob("lab*/lab.toml"))


@pytest.mark.parametrize("lab_toml", LABS, ids=lambda p: p.parent.name)
def test_reference_equals_library_cell(lab_toml):
    lab = tomllib.loads(lab_toml.read_text())
    ref = lab_toml.parent / "reference"
    if lab.get("kind") == "tile":
        # a tile lab's reference: the library's tile descriptions, one a tile, nothing else
        assert lab["tiles"], f"{lab_toml}: no tiles"
        assert sorted(f.name for f in ref.iterdir()) == sorted(f"{t}.tile" for t in lab["tiles"])
        for t in lab["tiles"]:
            lib = ROOT / "tiles" / t / f"{t}.tile"
            assert (ref / f"{t}.tile").read_text() == lib.read_text(), f"{ref / t}.tile differs from {lib}"
        return
    cell = ROOT / "cells" / lab["cell"]
    files = sorted(ref.iterdir())
    assert files, f"{ref} is empty"
    for f in files:
        assert f.read_text() == (cell / f.name).read_text(), f"{f} differs from {cell / f.name}"
