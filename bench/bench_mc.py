"""Benchmark of the race Monte Carlo: samples per second on N cores.

    .venv/bin/python bench/bench_mc.py --cpus 2 [--cores 4,5] [--samples 16]

Runs ``--samples`` fresh Monte Carlo samples (no cached ones: a new run folder) at each point
of tt and ss, 10 and 20 ps ideal taps, every switch sizing of ``mc.SIZINGS`` (16 points with
the four sizings), the fixed {0,1,1,1,1} pattern
(a pattern that does not depend on a search), with ``--cpus`` ngspice processes at a time,
pinned to ``--cores`` when given (default: the first N cores this process may use).  Prints
samples per second of wall time, the mean and slowest sample, and writes
build/lab2/bench_mc_<N>cpu.json.  Extraction is timed apart and not counted.
"""
import argparse
import json
import os
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from omsticks.race import mc, wtac  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cpus", type=int, required=True, help="parallel ngspice processes (one a core)")
    ap.add_argument("--cores", default=None, help="comma-separated core ids to pin to (taskset)")
    ap.add_argument("--samples", type=int, default=16, help="samples per point")
    a = ap.parse_args()
    allowed = sorted(os.sched_getaffinity(0))
    cores = [int(c) for c in a.cores.split(",")] if a.cores else allowed[:a.cpus]
    if len(cores) < a.cpus or not set(cores) <= set(allowed):
        ap.error(f"--cpus {a.cpus} needs that many cores among {allowed}, got {cores}")
    os.sched_setaffinity(0, cores)          # ngspice children inherit it
    t0 = time.monotonic()
    sizings = tuple(mc.SIZINGS)
    ex = wtac.extract_all(wtac.OUT / "bench_mc_cells", names=mc.race_cells(sizings))
    t_ex = time.monotonic() - t0
    with tempfile.TemporaryDirectory(prefix="bench_mc_") as tmp:
        d = mc.monte_carlo(ex, ["tt", "ss"], [10e-12, 20e-12], a.samples, jobs=a.cpus, run_root=Path(tmp),
                           check_samples=0, sizings=sizings)
    n = sum(p["samples"] for p in d["points"])
    errs = sum(p["errors"] for p in d["points"])
    secs = [p["sample_seconds_mean"] for p in d["points"] if p["samples"]]
    out = {"cpus": a.cpus, "cores": cores, "samples": n, "errors": errs, "wall_s": d["sweep_seconds"],
           "samples_per_s": n / d["sweep_seconds"], "sample_seconds_mean": sum(secs) / len(secs),
           "sample_seconds_max": max(p["sample_seconds_max"] for p in d["points"] if p["samples"]),
           "extract_seconds": t_ex, "load_avg_1min_after": os.getloadavg()[0],
           "points": [{k: p.get(k) for k in ("corner", "tap_delay_s", "sizing", "samples", "sample_seconds_mean")}
                      for p in d["points"]]}
    print(f"{n} samples ({errs} errors) on {a.cpus} cores {cores}: {d['sweep_seconds']:.1f} s wall, "
          f"{out['samples_per_s']:.2f} samples/s; mean sample {out['sample_seconds_mean']:.2f} s, "
          f"slowest {out['sample_seconds_max']:.2f} s (load average {out['load_avg_1min_after']:.1f})")
    wtac.OUT.mkdir(parents=True, exist_ok=True)
    (wtac.OUT / f"bench_mc_{a.cpus}cpu.json").write_text(json.dumps(out, indent=2) + "\n")


if __name__ == "__main__":
    main()
