"""docs/template.md states the template; the code computes it from the kit: they agree."""
import re
from pathlib import Path

from omsticks.layout import compact
from omsticks.layout import template

DOC = (Path(__file__).resolve().parent.parent / "docs" / "template.md").read_text()


def _doc(row: str) -> list[float]:
    line = next(l for l in DOC.splitlines() if l.startswith(f"| {row} |"))
    return [float(v) for v in re.findall(r"([0-9]+\.[0-9]+) um", line)]


def test_doc_matches_code():
    t = template.get("slice")
    assert _doc("site width")[0] == t.site
    assert _doc("cell height")[0] == t.height
    assert _doc("bit pitch (slice)")[0] == t.bit_pitch
    assert _doc("VSS rail")[0] == t.rail_width
    assert _doc("VDD rail") == [t.rail_width, t.height]
    assert _doc("Metal2 tracks (vertical)") == [t.m2_offset, t.m2_pitch]
    assert _doc("NWell")[0] == t.nwell_y
    band = compact.Compactor.psd_band(type("C", (), {"R": compact.Rules()})()) * compact.Rules().grid
    assert _doc("pSD tap band")[-1] == round(band, 3)
    assert t.bit_pitch / 0.48 == round(t.bit_pitch / 0.48)
