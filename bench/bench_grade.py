"""Wall time to grade one Lab 1 submission (the reference, all checks run), on N cores.

    .venv/bin/python bench/bench_grade.py [--jobs 2] [--repeat 3] [--cpus 2]

Runs ``omsticks grade --lab 1`` as a subprocess on a fresh copy of labs/lab1/reference,
pinned to the first ``--cpus`` CPUs (``taskset``, if present), N times; prints the median
and the minimum wall time and whether it is under the target (2 minutes).
"""
from __future__ import annotations

import argparse
import os
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGET_S = 120.0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cpus", type=int, default=2)
    ap.add_argument("--repeat", type=int, default=3)
    a = ap.parse_args(argv)
    pin = []
    if shutil.which("taskset"):
        pin = ["taskset", "-c", ",".join(str(i) for i in range(a.cpus))]
    times = []
    for i in range(a.repeat):
        with tempfile.TemporaryDirectory(dir=ROOT / "build" if (ROOT / "build").is_dir() else None) as t:
            sub = Path(t) / "submission"
            shutil.copytree(ROOT / "labs" / "lab1" / "reference", sub)
            cmd = pin + [sys.executable, "-m", "omsticks.cli", "grade", "--lab", "1", str(sub),
                         "--jobs", str(a.jobs), "--work", str(Path(t) / "work")]
            t0 = time.monotonic()
            p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, env=dict(os.environ))
            dt = time.monotonic() - t0
            if p.returncode != 0:
                print(p.stdout, p.stderr, file=sys.stderr)
                print(f"run {i + 1}: the reference did not get full marks (exit {p.returncode})")
                return 1
            times.append(dt)
            print(f"run {i + 1}: {dt:.1f} s")
    med = statistics.median(times)
    print(f"\n| what | cpus | jobs | runs | median (s) | min (s) | target (s) |\n|---|---|---|---|---|---|---|\n"
          f"| grade Lab 1 reference | {a.cpus if pin else os.cpu_count()} | {a.jobs} | {len(times)} "
          f"| {med:.1f} | {min(times):.1f} | {TARGET_S:.0f} |")
    print("PASS: under target" if med < TARGET_S else "FAIL: over target")
    return 0 if med < TARGET_S else 1


if __name__ == "__main__":
    sys.exit(main())
