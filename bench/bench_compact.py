"""Compaction time per cell, and the area of a compacted device against the same device
drawn minimally by hand (tests/cases/controls.py, every size from the kit's rules).

    .venv/bin/python bench/bench_compact.py
Prints a markdown table (pasted into the README).
"""
from __future__ import annotations

import importlib.util
import statistics
import sys
import time
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from omsticks.layout import compact
from omsticks import kit  # noqa: E402


def _area_of(layout: db.Layout, top: db.Cell, layers=("Activ", "GatPoly", "Metal1", "Cont")) -> float:
    """Area of the bounding box of the device layers (um2): no rails, no boundary."""
    box = db.Box()
    for name in layers:
        li = layout.find_layer(*kit.layers().ld(name))
        if li is not None:
            box += top.bbox_per_layer(li)
    return box.width() * box.height() * layout.dbu ** 2


def main() -> None:
    print("| cell | compaction (ms, median of 5) | size (um) |")
    print("|---|---:|---:|")
    stks = sorted((ROOT / "cells").glob("*/*.stk")) + [ROOT / "tests/cases/sticks/good_nmos.stk"]
    for stk in stks:
        ts = []
        for _ in range(5):
            t0 = time.monotonic()
            c = compact.compact(stk)
            ts.append(time.monotonic() - t0)
        print(f"| {c.cell.name} | {statistics.median(ts) * 1000:.0f} | {c.width:.2f} x {c.height:.2f} |")
    spec = importlib.util.spec_from_file_location("controls", ROOT / "tests/cases/controls.py")
    controls = importlib.util.module_from_spec(spec)
    sys.modules["controls"] = controls
    spec.loader.exec_module(controls)
    hand, geo = controls.build_layout("clean")
    hand_top = hand.top_cells()[0]
    # the same device as a stick file, with the hand-drawn device's W and L
    import tempfile
    text = (ROOT / "tests/cases/sticks/good_nmos.stk").read_text().replace(
        "template none", f"template none\ndefault nmos W={geo.w} L={geo.l}")
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "good_nmos.stk"
        p.write_text(text)
        c = compact.compact(p)
    a_hand = _area_of(hand, hand_top, ("Activ", "GatPoly", "Cont"))
    a_comp = _area_of(c.layout, c.top, ("Activ", "GatPoly", "Cont"))
    print(f"\nOne nMOS (W={geo.w} um, L={geo.l} um) with contacts, bounding box of Activ+GatPoly+Cont:"
          f" hand-drawn {a_hand:.3f} um2, compacted {a_comp:.3f} um2, ratio {a_comp / a_hand:.2f}")


if __name__ == "__main__":
    main()
