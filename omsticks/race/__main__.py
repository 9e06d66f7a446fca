"""``python -m omsticks.race skew|mc|plot``: the Lab 2 measurements, written to build/lab2/*.json.

``skew [--corners tt ss ff] [--jobs N] [--tol PS]``
    the WTAC's smallest resolved race-line skew per corner (``omsticks.race.wtac``),
    build/lab2/skew.json;
``mc [--samples N] [--corners ...] [--delays ...] [--sizing unit sized] [--search worst|full|fixed]
   [--jobs N] [--budget MIN] [--decided-after N]``
    mismatch Monte Carlo (``omsticks.race.mc``) of each corner's and sizing's worst pattern
    (found first by the nominal pattern search; ``--search fixed``: the {0,1,1,1,1} race of
    the first studies), build/lab2/mc.json and mc.png;
``search [--corners ...] [--sizing ...] [--max-inputs 5] [--top 6] [--full]``
    the nominal pattern search alone: the worst pattern per tap count, build/lab2/search.json;
``plot``
    build/lab2/mc.png from build/lab2/mc.json.

Each command extracts the race cells into its own folder (a skew run never rewrites the
netlists a long Monte Carlo run is reading).  Every number written comes from a simulation
run here; nothing is typed in.
"""
from __future__ import annotations

import argparse
import json
import os
import time
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.race.chain import ELEMENTS
from omsticks.race.mc import (FULL_SAMPLES, MAX_INPUTS, SIZINGS, _summary, monte_carlo, plot_mc, race_cells,
                              search_worst, worst_patterns)
from omsticks.race.wtac import CELLS, OUT, SKEW_STEP, _write, extract_all, measure_skew, netlist_digest
from omsticks.signoff.spice import CORNERS


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m omsticks.race", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("skew")
    a.add_argument("--corners", nargs="+", default=["ss", "tt", "ff"])
    a.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    a.add_argument("--tol", type=float, default=0.05, help="bracket width in ps")
    b = sub.add_parser("mc")
    b.add_argument("--corners", nargs="+", default=["tt", "ss", "ff", "sf", "fs"])
    b.add_argument("--delays", nargs="+", default=["2.5", "5", "10", "20", "cdl"],
                   help="tap delays in ps, or a chain of an extracted CDL element: 'cdl' (rl_cdl) "
                        "or an element's name (rl_cdlsp, rl_cdlcs, rl_cdldr)")
    b.add_argument("--samples", type=int, default=FULL_SAMPLES)
    b.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    b.add_argument("--seed", type=int, default=1)
    b.add_argument("--budget", type=float, default=None,
                   help="minutes of wall time: start no sample after this (the JSON says so)")
    b.add_argument("--timeout", type=float, default=3600, help="seconds one ngspice sample may take")
    b.add_argument("--out", default="mc.json", help="file name under build/lab2")
    b.add_argument("--check", type=int, default=40,
                   help="seeds of each corner's most contested point re-run at the skew search's step (0: none)")
    se = sub.add_parser("search", help="the worst pattern per tap count (nominal), build/lab2/search.json")
    for q in (b, se):
        q.add_argument("--sizing", nargs="+", default=list(SIZINGS), choices=list(SIZINGS),
                       help="switch sizings by tap (omsticks.race.mc.SIZINGS)")
        q.add_argument("--max-inputs", type=int, default=MAX_INPUTS, help="patterns of 1..N inputs")
        q.add_argument("--top", type=int, default=6, help="patterns per tap count bisected after the screen")
        q.add_argument("--screen-delay", type=float, default=10.0, help="tap delay (ps) of the screen")
    b.add_argument("--search", choices=["worst", "full", "fixed"], default="worst",
                   help="worst: each point races its worst pattern (dominance-reduced candidates); "
                        "full: the same over every pattern; fixed: the {0,1,1,1,1} pattern")
    b.add_argument("--decided-after", type=int, default=None,
                   help="stop sampling a point once its 95 %% Wilson interval lies above 0.5 %% after N samples")
    se.add_argument("--corners", nargs="+", default=["tt", "ss", "ff", "sf", "fs"])
    se.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    se.add_argument("--full", action="store_true", help="every pattern, not the dominance-reduced candidates")
    pl = sub.add_parser("plot", help="build/lab2/mc.png from build/lab2/mc.json")
    pl.add_argument("--json", default=str(OUT / "mc.json"))
    pl.add_argument("--png", default=str(OUT / "mc.png"))
    args = ap.parse_args(argv)
    if args.cmd == "plot":
        src = Path(args.json)
        if not src.is_file():
            raise ToolError(f"{src}: missing; run python -m omsticks.race mc first")
        print(f"wrote {plot_mc(json.loads(src.read_text()), Path(args.png))}")
        return 0
    t0 = time.monotonic()
    # each command extracts into its own folder: a skew run never rewrites the netlists a
    # long Monte Carlo run is reading (and vice versa)
    sizings = tuple(getattr(args, "sizing", ("unit",)))
    delays = []
    for d in getattr(args, "delays", []):     # checked before anything is extracted
        if d == "cdl" or d in ELEMENTS:
            delays.append(d)
            continue
        try:
            delays.append(float(d) * 1e-12)
        except ValueError:
            ap.error(f"--delays {d}: neither a tap delay in ps nor a CDL element (cdl, {', '.join(ELEMENTS)})")
    ex = extract_all(OUT / f"cells_{args.cmd}", names=race_cells(sizings, delays) if args.cmd != "skew" else CELLS)
    t_ex = time.monotonic() - t0
    search = None
    if args.cmd in ("search", "mc") and getattr(args, "search", "worst") != "fixed":
        bad = [c for c in args.corners if c not in CORNERS]
        if bad:
            ap.error(f"unknown corner(s) {bad}")
        full = args.full if args.cmd == "search" else args.search == "full"
        search = search_worst(ex, args.corners, sizings, args.max_inputs, args.screen_delay * 1e-12, args.top,
                              full, args.jobs, progress=lambda m: print(f"search: {m}", flush=True))
        search["netlists"] = {n: netlist_digest(ex[n].netlist) for n in ex}
        for r in search["rows"]:
            v = r["min_delay_s"]
            print(f"{r['corner']} {r['sizing']:>6} {r['tap_count']} inputs: worst {r['worst']['label']:<24} "
                  f"right from {'> search limit' if v is None else f'{v * 1e12:.0f} ps'} "
                  f"({r['patterns']} patterns, {r['screen_wrong']} wrong at the screen)")
        p = _write("search.json", search)
    if args.cmd == "search":
        print(f"wrote {p}")
        return 0
    if args.cmd == "skew":
        bad = [c for c in args.corners if c not in CORNERS]
        if bad:
            ap.error(f"unknown corner(s) {bad}")
        data = measure_skew(ex, args.corners, args.jobs, args.tol * 1e-12)
        data["extract_seconds"] = t_ex
        old = OUT / "skew.json"
        if old.is_file():     # keep other corners measured on the same layouts
            try:
                prev = json.loads(old.read_text())
            except ValueError:
                prev = {}
            if prev.get("netlists") == data["netlists"]:
                keep = [r for r in prev.get("corners", []) if r["corner"] not in args.corners]
                data["corners"] = keep + data["corners"]
        p = _write("skew.json", data)
        for r in data["corners"]:
            v = r["min_skew_s"]
            print(f"{r['corner']}: min skew {'not resolved' if v is None else f'{v * 1e12:.3f} ps'} "
                  f"({r['sims']} sims, {r['seconds']:.1f} s)")
    else:
        if args.samples < 1:
            ap.error("--samples must be >= 1")
        patterns = None if search is None else worst_patterns(search, args.corners, delays, sizings)
        last = [time.monotonic()]

        def progress(done, total, results):
            if time.monotonic() - last[0] > 60 or done == total:
                last[0] = time.monotonic()
                errs = sum(1 for r in results.values() if r[0] == "E")
                print(f"mc: {done}/{total} samples, {errs} errors, {time.monotonic() - t0:.0f} s", flush=True)
                _write(args.out.replace(".json", ".partial.json"),
                       {"done": done, "total": total,
                        "points": _summary(args.corners, delays, results, args.seed, args.samples,
                                           sizings, patterns)})

        data = monte_carlo(ex, args.corners, delays, args.samples, jobs=args.jobs, seed0=args.seed,
                           budget=None if args.budget is None else args.budget * 60, progress=progress,
                           timeout=args.timeout, check_samples=args.check, sizings=sizings, patterns=patterns,
                           decided_after=args.decided_after)
        data["extract_seconds"] = t_ex
        data["search"] = search
        data["netlists"] = {n: netlist_digest(ex[n].netlist) for n in ex}
        p = _write(args.out, data)
        print(f"wrote {plot_mc(data, (OUT / args.out).with_suffix('.png'))}")
        for ck in data["step_check"] or []:
            print(f"step check {ck['corner']} {ck['taps']} {ck['tap_delay_s']}: {ck['disagreements']} of "
                  f"{ck['samples']} samples decided differently at {SKEW_STEP * 1e12:g} ps")
        for pt in data["points"]:
            d = pt["tap_delay_s"]
            res = (f"{pt['failures']}/{pt['samples']} fail, 95% CI [{pt['wilson95'][0]:.4f}, {pt['wilson95'][1]:.4f}]"
                   if pt["samples"] else "no samples")
            print(f"{pt['corner']} {pt['sizing']:>6} {pt['taps']:>6} {('?' if d is None else f'{d * 1e12:6.1f} ps')} "
                  f"{pt['pattern']}: {res}"
                  + (f"; {pt['errors']} ngspice errors (first: {pt['first_error']})" if pt["errors"] else ""))
    print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
