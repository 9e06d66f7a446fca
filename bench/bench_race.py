"""Benchmark of omsticks.race: time per Monte Carlo sample and for a whole (small) sweep.

    .venv/bin/python bench/bench_race.py [--samples 16] [--jobs 8]

Runs ``--samples`` MC samples at each of tt and ss with 10 ps ideal taps and with the
rl_cdl chain, all in parallel (one ngspice per sample, OMP_NUM_THREADS=1), and prints the
mean and the slowest sample time and the wall time of the sweep.  Writes
build/lab2/bench_race.json.
"""
import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from omsticks.race import mc, wtac  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--samples", type=int, default=16)
    ap.add_argument("--jobs", type=int, default=8)
    a = ap.parse_args()
    t0 = time.monotonic()
    ex = wtac.extract_all()
    t_ex = time.monotonic() - t0
    d = mc.monte_carlo(ex, ["tt", "ss"], [10e-12, "cdl"], a.samples, jobs=a.jobs,
                         run_root=wtac.OUT / "bench_runs")
    rows = []
    for pt in d["points"]:
        rows.append({k: pt[k] for k in ("corner", "taps", "samples", "sample_seconds_mean", "sample_seconds_max")})
        print(f"{pt['corner']} {pt['taps']:>6}: {pt['sample_seconds_mean']:.2f} s/sample mean, "
              f"{pt['sample_seconds_max']:.2f} s slowest")
    n = sum(p["samples"] for p in d["points"])
    out = {"extract_seconds": t_ex, "sweep_seconds": d["seconds"], "samples": n, "jobs": a.jobs, "points": rows}
    print(f"extraction {t_ex:.1f} s; sweep of {n} samples on {a.jobs} jobs: {d['seconds']:.1f} s wall")
    wtac.OUT.mkdir(parents=True, exist_ok=True)
    (wtac.OUT / "bench_race.json").write_text(json.dumps(out, indent=2) + "\n")


if __name__ == "__main__":
    main()
