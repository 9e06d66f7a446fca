"""Benchmark of the tile Monte Carlo (``omsticks tile mc``): samples per second on N cores.

    .venv/bin/python bench/bench_tilemc.py --cpus 2 [--cores 4,5] [--tile rl_race5f] [--samples 8]

Builds and extracts the tile (timed apart, not counted), runs its nominal vectors at tt and ss,
then ``--samples`` fresh mismatch samples a corner (a new run folder: nothing cached) of its
``--worst`` closest vectors with ``--cpus`` ngspice processes at a time, pinned to ``--cores``
when given.  Prints samples per second of wall time for the sampling alone and the mean
sample, and writes build/tiles/bench_tilemc_<tile>_<N>cpu.json.
"""
import argparse
import json
import os
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from omsticks.tiles import mc  # noqa: E402
from omsticks.tiles.signoff import _resolve  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cpus", type=int, required=True, help="parallel ngspice processes (one a core)")
    ap.add_argument("--cores", default=None, help="comma-separated core ids to pin to (taskset)")
    ap.add_argument("--tile", default="rl_race5f")
    ap.add_argument("--samples", type=int, default=8, help="samples a corner")
    ap.add_argument("--worst", type=int, default=3)
    a = ap.parse_args()
    allowed = sorted(os.sched_getaffinity(0))
    cores = [int(c) for c in a.cores.split(",")] if a.cores else allowed[:a.cpus]
    if len(cores) < a.cpus or not set(cores) <= set(allowed):
        ap.error(f"--cpus {a.cpus} needs that many cores among {allowed}, got {cores}")
    os.sched_setaffinity(0, cores)          # ngspice children inherit it
    with tempfile.TemporaryDirectory(prefix="bench_tilemc_") as tmp:
        t0 = time.monotonic()
        p = mc.prepare(_resolve(a.tile), Path(tmp))
        t_ex = time.monotonic() - t0
        t0 = time.monotonic()
        noms = {c: mc.nominal(p, c, Path(tmp) / "nominal") for c in ("tt", "ss")}
        t_nom = time.monotonic() - t0
        picks = {c: mc.worst(noms[c], a.worst) for c in noms}
        import concurrent.futures as cf
        tasks = [(c, s) for s in range(1, a.samples + 1) for c in noms]
        t0 = time.monotonic()
        with cf.ThreadPoolExecutor(max_workers=a.cpus) as ex:
            got = list(ex.map(lambda t: mc._sample(p, t[0], picks[t[0]], t[1], Path(tmp) / "mc", 1800), tasks))
        wall = time.monotonic() - t0
    errs = sum("error" in g for g in got)
    secs = [g["seconds"] for g in got if "error" not in g]
    out = {"tile": a.tile, "cpus": a.cpus, "cores": cores, "samples": len(got), "errors": errs,
           "vectors_a_sample": a.worst, "wall_s": wall, "samples_per_s": len(got) / wall,
           "sample_seconds_mean": sum(secs) / len(secs) if secs else None,
           "sample_seconds_max": max(secs) if secs else None,
           "extract_seconds": t_ex, "nominal_seconds": t_nom, "load_avg_1min_after": os.getloadavg()[0]}
    print(f"{a.tile}: {len(got)} samples ({errs} errors, {a.worst} vectors each) on {a.cpus} cores {cores}: "
          f"{wall:.1f} s wall, {out['samples_per_s']:.2f} samples/s; mean sample {out['sample_seconds_mean']:.2f} s "
          f"(extraction {t_ex:.1f} s, nominal tt+ss {t_nom:.1f} s; load average {out['load_avg_1min_after']:.1f})")
    o = ROOT / "build" / "tiles"
    o.mkdir(parents=True, exist_ok=True)
    (o / f"bench_tilemc_{a.tile}_{a.cpus}cpu.json").write_text(json.dumps(out, indent=2) + "\n")


if __name__ == "__main__":
    main()
