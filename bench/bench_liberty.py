"""Characterisation time per cell and corner (omsticks.views.liberty), run in parallel across cells.

    .venv/bin/python bench/bench_liberty.py [--jobs N] [CELL...]

Writes the Liberty files to a scratch folder (build/bench_liberty/lib), not to lib/, and prints
one line per cell and corner (49 table points + 1 static run each; tie cells 1 static run;
device-less fill/tap cells none) and the wall time.  Every ngspice run is one task of the pool,
so the seconds of a cell and corner are the sum of its runs, not a wall time.
"""
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from omsticks.views import liberty  # noqa: E402


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=6)
    a = ap.parse_args()
    out = liberty.ROOT / "build" / "bench_liberty"
    t0 = time.monotonic()
    _, results = liberty.run(a.cells or None, jobs=a.jobs, out=out / "lib", work=out / "work")
    wall = time.monotonic() - t0
    print("| cell | corner | ngspice runs | seconds (sum of its runs) |\n|---|---|---|---|")
    for r in sorted(results, key=lambda r: (r["cell"], r["corner"])):
        print(f"| {r['cell']} | {r['corner']} | {r['runs']} | {r['seconds']:.1f} |")
    print(f"\n{len(results)} cell-corners, --jobs {a.jobs}: wall {wall:.1f} s, "
          f"sum {sum(r['seconds'] for r in results):.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
