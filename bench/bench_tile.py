"""Time to build, sign off and simulate one race tile exhaustively (issue "Race tiles").

    .venv/bin/python bench/bench_tile.py [--tile rl_and2] [--cpus 0,1] [--repeat 1]

Runs ``omsticks.tiles.signoff.signoff_tile`` (layout, schematic, kit DRC, LVS with both
engines, Magic extraction, every vector at tt and ss, pin access) on the cores given (taskset
semantics: the process pins itself), and prints one markdown row a run and each step's time.
A benchmark, not a test: speed aims are checked here, not in the gate.
"""
from __future__ import annotations

import argparse
import os
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--tile", default="rl_and2")
    ap.add_argument("--cpus", default="", help="e.g. 0,1: run on these cores only")
    ap.add_argument("--repeat", type=int, default=1)
    a = ap.parse_args()
    if a.cpus:
        os.sched_setaffinity(0, {int(c) for c in a.cpus.split(",")})
    from omsticks.cli import find_venvs
    from omsticks.tiles import signoff
    find_venvs()
    cores = len(os.sched_getaffinity(0))
    path = signoff.tile_files([a.tile])[0]
    print(f"| tile | cores | seconds | all pass | slowest steps |\n|---|---:|---:|---|---|")
    for _ in range(a.repeat):
        with tempfile.TemporaryDirectory() as tmp:
            t0 = time.monotonic()
            res, rep = signoff.signoff_tile(path, Path(tmp), jobs=cores, quiet=True)
            dt = time.monotonic() - t0
        slow = sorted(res, key=lambda r: -r.seconds)[:3]
        print(f"| {a.tile} | {cores} | {dt:.1f} | {all(r.ok for r in res)} | "
              + ", ".join(f"{r.step} {r.seconds:.1f}s" for r in slow) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
