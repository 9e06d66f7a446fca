"""A lab's reference is the library's cell: the two copies never drift apart."""
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LABS = sorted(p for p in (ROOT / "labs").glob("lab*/lab.toml"))


@pytest.mark.parametrize("lab_toml", LABS, ids=lambda p: p.parent.name)
def test_reference_equals_library_cell(lab_toml):
    lab = tomllib.loads(lab_toml.read_text())
    ref = lab_toml.parent / "reference"
    cell = ROOT / "cells" / lab["cell"]
    files = sorted(ref.iterdir())
    assert files, f"{ref} is empty"
    for f in files:
        assert f.read_text() == (cell / f.name).read_text(), f"{f} differs from {cell / f.name}"
