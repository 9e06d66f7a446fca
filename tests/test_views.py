"""The committed library LEF equals the one regenerated from the stick files."""
import os

import pytest

from omsticks import catalog
from omsticks.views import lef
from omsticks.views import pins


@pytest.mark.slow
def test_committed_lef_equals_regenerated(tmp_path):
    text = lef.library_lef(tmp_path / "build")
    assert lef.LIBRARY_LEF.read_text() == text, "lib/omsticks.lef is stale: run `omsticks lib`"


def test_every_cell_has_a_macro_on_its_site():
    text = lef.LIBRARY_LEF.read_text()
    for spec in catalog.cells():
        v = pins.view_from_lef(text, spec.name)
        assert v is not None and v.width > 0 and v.height > 0, spec.name
        site = "omsticks_row" if spec.kind == "row" else "omsticks_slice"
        block = text[text.index(f"MACRO {spec.name}\n"):text.index(f"END {spec.name}\n")]
        assert f"SITE {site} ;" in block
    assert "SITE omsticks_row" in text and "SITE omsticks_slice" in text
