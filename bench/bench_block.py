"""Wall time of each step of the periphery block (ORFS synth/place/route, DRC, LVS, STA).

    python bench/bench_block.py [--jobs N] [--out DIR]
"""
import argparse
import os
import time
from pathlib import Path

from omsticks.signoff import block

ap = argparse.ArgumentParser()
ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
ap.add_argument("--out", default=str(block.ROOT / "build" / "bench_block"))
a = ap.parse_args()
t0 = time.monotonic()
rs = block.run_block(Path(a.out), a.jobs)
print(f"\n| step | result | seconds |\n|---|---|---|")
for r in rs:
    print(f"| {r.step} | {'PASS' if r.ok else 'FAIL'} | {r.seconds:.1f} |")
print(f"\njobs={a.jobs}; total {time.monotonic() - t0:.1f} s")
