"""Mismatch Monte Carlo of a race tile on its extracted netlist (issue 15): ``omsticks tile mc``.

The race study (``omsticks.race.mc``) asks of a deck of extracted cells whether the right line
wins under mismatch; this asks it of a tile that can be built, with its own CDL, switches,
dummies and wiring parasitics:

1. ``prepare``: the tile is built (``omsticks.tiles.layout``), a copy of its GDS gets labels on
   its probes (the race lines TL, FL and the CDL taps TAP1..: ``layout.with_probes``, geometry
   unchanged), and Magic extracts it with parasitic caps; iverilog runs its Verilog model.
2. ``nominal``: at each corner every vector in one transient without mismatch
   (``omsticks.tiles.bench.deck``): OUT and OUTB against the model, the times the two lines
   fall through 0.8 and 0.5 VDD after CLK rises, and the taps' rising edges (first vector).
   A vector's *lead* is the smallest, over the two levels, of (wrong line's time) - (right
   line's time); a line that has not fallen when CLK falls counts as falling then.
3. The ``worst`` vectors of each corner: the smallest leads (the tile's closest races).
4. Samples: one ngspice process a corner and seed with the corner's ``_mismatch`` section
   and ``.option seed``, on the worst vectors in one transient; a sample fails when any of
   them gives an OUT or OUTB that is not the model's (not rail to rail counts).  Each
   sample's result is kept beside its deck, keyed by the deck's text and the seed, so a
   stopped run resumes.

Samples run with ngspice's step at most ``STEP_PS``; the first seeds of each corner run again
at ``FINE_PS`` and must decide the same (``step_check``).  Failures / samples with the 95 %
Wilson interval per corner go to ``<out>/<tile>.json``;
``--decided-after N`` stops a corner whose interval lies wholly above the 0.5 % aim.
"""
from __future__ import annotations

import concurrent.futures as cf
import hashlib
import json
import math
import time
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.race.mc import wilson
from omsticks.race.wtac import run_ngspice
from omsticks.signoff.vectors import logic, vectors, verilog_table
from omsticks.tiles import bench

AIM = 0.005                 # the failure rate issue 15 aims below
LEVELS = (0.8, 0.5)         # fractions of VDD at which the lines' fall times are compared
# ngspice's largest step in a sample.  On rl_race5's fast build (its three closest vectors, two
# seeds, tt and ss) the leads at 5 / 10 / 20 ps differ from 2 ps by at most 0.2 / 0.5 / 1.6 ps
# (4.5x faster at 10 ps); every run re-checks it (``step_check``: the first seeds of each
# corner again at FINE_PS, disagreements and the largest lead difference counted)
STEP_PS = 10
FINE_PS = 2
LINES = ("TL", "FL")


class Prepared:
    """A tile ready to simulate: its description, extracted netlist with probe ports, model table."""

    def __init__(self, d, netlist: Path, ports: list[str], expect: dict, taps: int, period: float):
        self.d, self.netlist, self.ports, self.expect = d, netlist, ports, expect
        self.taps, self.period = taps, period


def prepare(path: str | Path, out: Path, search=()) -> Prepared:
    """Build, label the probes, extract (Magic, parasitic caps) and run the model."""
    from omsticks.signoff.pex import extract_magic
    from omsticks.tiles import desc, layout, verilog
    d = desc.parse(Path(path))
    if len(d.races) != 1:
        raise ToolError(f"{d.path}: the tile Monte Carlo watches one race logic's lines; {d.name} cascades "
                        f"{len(d.races)}")
    o = Path(out).resolve() / d.name
    o.mkdir(parents=True, exist_ok=True)
    tl = layout.build(d, o / f"{d.name}.gds", search)
    gds = layout.with_probes(tl, o / f"{d.name}_probes.gds")
    px = extract_magic(gds, d.name, o / "pex", cell=d.name)
    if not px.ok:
        raise ToolError(f"{d.name}: Magic extraction failed: {px.reason}")
    ports = px.outputs["ports"]
    missing = [p for p in tl.probes if p not in ports]
    if missing:
        raise ToolError(f"{d.name}: the extracted netlist has no probe port {', '.join(missing)}")
    expect = verilog_table(verilog.model(d), d.name, d.inputs, ["OUT", "OUTB"], o / "iverilog")
    taps = len(d.races[0].taps)
    return Prepared(d, Path(px.outputs["netlist"]), ports, expect, taps, bench.period_ns(taps))


def deck(p: Prepared, vs: list[str], corner_vdd: float, taps: bool = False, tmax_ps: float = STEP_PS):
    """(body, measure names by kind, optional names): the bench's deck over ``vs`` plus the
    lines' fall times per vector and, with ``taps``, the taps' rising edges in the first."""
    body, names = bench.deck(p.d.name, p.netlist, p.ports, p.d.inputs, p.expect, vs, p.period, tmax_ps)
    extra, optional = [], list(names["delay"])      # a wrong winner leaves no falling output to time
    names["fall"] = []
    for i in range(len(vs)):
        t_rise = i * p.period + p.period / 2
        for ln in LINES:
            for lv in LEVELS:
                n = f"f{i}_{ln.lower()}{int(lv * 100)}"
                names["fall"].append(n)
                extra.append(f".meas tran {n} WHEN v({ln})={lv * corner_vdd:.4f} TD={t_rise:g}n FALL=1")
    names["tap"] = []
    if taps:
        t_rise = p.period / 2
        for k in range(1, p.taps + 1):
            n = f"tap{k}"
            names["tap"].append(n)
            extra.append(f".meas tran {n} WHEN v(TAP{k})={corner_vdd / 2:.4f} TD={t_rise:g}n RISE=1")
    optional += names["fall"] + names["tap"]
    lines = body.rstrip("\n").split("\n")
    return "\n".join(lines + extra) + "\n", names, tuple(optional)


def _outcome(p: Prepared, vs, names, meas: dict, vdd: float) -> dict:
    """Per vector: right or not, and the right line's lead (s)."""
    out = {}
    for i, v in enumerate(vs):
        want = p.expect[v]
        got = {o: logic(meas[names[o.lower()][i]], vdd) for o in ("OUT", "OUTB")}
        t_rise = i * p.period * 1e-9 + p.period * 1e-9 / 2
        t_end = t_rise + p.period * 1e-9 / 2
        right, wrong = ("TL", "FL") if want["OUT"] == "1" else ("FL", "TL")

        def when(ln, lv):
            t = meas.get(f"f{i}_{ln.lower()}{int(lv * 100)}")
            return t if t is not None and t_rise <= t <= t_end else t_end
        lead = min(when(wrong, lv) - when(right, lv) for lv in LEVELS)
        out[v] = {"right": got == want, "got": got, "lead_s": lead}
    return out


def nominal(p: Prepared, corner: str, run_dir: Path, timeout: float = 1800) -> dict:
    """Every vector once without mismatch: outcomes, leads, taps."""
    from omsticks.signoff.spice import CORNERS
    vdd = CORNERS[corner].vdd
    vs = vectors(p.d.inputs)
    body, names, optional = deck(p, vs, vdd, taps=True)
    r = run_ngspice(body, corner, Path(run_dir) / corner, f"{p.d.name}_nominal", timeout=timeout, optional=optional)
    res = _outcome(p, vs, names, r["meas"], vdd)
    times = [r["meas"].get(n) for n in names["tap"]]
    t_clk = p.period * 1e-9 / 2
    tap = {}
    if all(t is not None for t in times):
        steps = [b - a for a, b in zip([t_clk] + times[:-1], times)]
        inner = steps[1:] or steps
        tap = {"clk_to_tap1_ps": steps[0] * 1e12, "taps_ps": [s * 1e12 for s in steps],
               "mean_tap_ps": sum(inner) / len(inner) * 1e12, "max_min": max(inner) / min(inner)}
    return {"vectors": res, "taps": tap, "seconds": r["seconds"]}


def worst(nom: dict, k: int) -> list[str]:
    """The ``k`` vectors with the smallest lead (a wrong one first)."""
    vs = nom["vectors"]
    return sorted(vs, key=lambda v: (vs[v]["right"], vs[v]["lead_s"]))[:k]


def _sample(p: Prepared, corner: str, vs: list[str], seed: int, run_dir: Path, timeout: float,
            step_ps: float = STEP_PS) -> dict:
    from omsticks.signoff.spice import CORNERS
    vdd = CORNERS[corner].vdd
    body, names, optional = deck(p, vs, vdd, tmax_ps=step_ps)
    key = hashlib.sha256(f"{corner}|{seed}|{body}".encode()).hexdigest()
    d = Path(run_dir) / corner
    done = d / f"s{seed}.json"
    if done.is_file():
        j = json.loads(done.read_text())
        if j.get("key") == key:
            return j | {"cached": True}
    try:
        r = run_ngspice(body, corner, d, f"s{seed}", seed=seed, timeout=timeout, optional=optional)
    except (ToolError, OSError) as e:     # a failed ngspice run is an error, not a pass or a failure
        return {"error": str(e)[:300], "seed": seed}
    except Exception as e:                # subprocess.TimeoutExpired
        return {"error": f"{type(e).__name__}: {e}"[:300], "seed": seed}
    res = _outcome(p, vs, names, r["meas"], vdd)
    j = {"key": key, "seed": seed, "ok": all(x["right"] for x in res.values()),
         "wrong": [v for v, x in res.items() if not x["right"]], "seconds": r["seconds"],
         "lead_ps": {v: x["lead_s"] * 1e12 for v, x in res.items()}}
    done.write_text(json.dumps(j))
    return j


def step_check(p: Prepared, picks: dict, results: dict, n: int, jobs: int, run_dir: Path, timeout: float,
               step_ps: float) -> dict:
    """The first ``n`` seeds of each corner again at FINE_PS: {corner: {samples, disagree,
    max_lead_diff_ps}} (nothing when the run's step is FINE_PS already)."""
    if n <= 0 or step_ps <= FINE_PS:
        return {}
    tasks: list = []
    for c in results:
        tasks += [(c, r) for r in sorted((r for r in results[c] if "error" not in r), key=lambda r: r["seed"])[:n]]
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        fine = list(ex.map(lambda t: _sample(p, t[0], picks[t[0]], t[1]["seed"], run_dir / "fine", timeout, FINE_PS),
                           tasks))
    out: dict[str, dict] = {}
    for (c, r), f in zip(tasks, fine):
        o = out.setdefault(c, {"samples": 0, "disagree": 0, "errors": 0, "max_lead_diff_ps": 0.0})
        if "error" in f:
            o["errors"] += 1
            continue
        o["samples"] += 1
        o["disagree"] += f["ok"] != r["ok"] or sorted(f["wrong"]) != sorted(r["wrong"])
        o["max_lead_diff_ps"] = max([o["max_lead_diff_ps"]] + [abs(f["lead_ps"][v] - r["lead_ps"][v]) for v in r["lead_ps"]])
    return out


def monte_carlo(p: Prepared, corners, samples: int, jobs: int, run_dir: Path, k_worst: int = 3,
                seed0: int = 1, decided_after: int = 0, timeout: float = 1800, say=print,
                step_ps: float = STEP_PS, check: int = 20) -> dict:
    """The nominal run and worst vectors of each corner, then ``samples`` mismatch samples a
    corner; returns the summary (``summary``)."""
    run_dir = Path(run_dir)
    t0 = time.monotonic()
    noms, picks = {}, {}
    with cf.ThreadPoolExecutor(max_workers=max(1, min(jobs, len(corners)))) as ex:
        futs = {c: ex.submit(nominal, p, c, run_dir / "nominal", timeout) for c in corners}
        for c in corners:
            noms[c] = futs[c].result()
            picks[c] = worst(noms[c], k_worst)
            bad = [v for v, x in noms[c]["vectors"].items() if not x["right"]]
            tp = noms[c]["taps"]
            say(f"{p.d.name:<14} nominal-{c:<3} {'PASS' if not bad else 'FAIL'} {noms[c]['seconds']:6.1f}s  "
                f"{len(noms[c]['vectors']) - len(bad)}/{len(noms[c]['vectors'])} vectors right; tap "
                f"{tp.get('mean_tap_ps', float('nan')):.1f} ps (max/min {tp.get('max_min', float('nan')):.3f}); worst "
                + ", ".join(f"{_vec(p, v)} lead {noms[c]['vectors'][v]['lead_s'] * 1e12:.1f} ps" for v in picks[c]))
    results: dict[str, list[dict]] = {c: [] for c in corners}
    stopped: set[str] = set()

    def decided(c) -> bool:
        rs = [r for r in results[c] if "error" not in r]
        if not decided_after or len(rs) < decided_after:
            return False
        return wilson(sum(not r["ok"] for r in rs), len(rs))[0] > AIM
    tasks = [(c, seed0 + i) for i in range(samples) for c in corners]
    last = time.monotonic()
    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        running = {}
        it = iter(tasks)
        while True:
            while len(running) < jobs:
                t = next(it, None)
                if t is None:
                    break
                if t[0] in stopped:
                    continue
                running[ex.submit(_sample, p, t[0], picks[t[0]], t[1], run_dir / "mc", timeout, step_ps)] = t
            if not running:
                break
            done, _ = cf.wait(running, return_when=cf.FIRST_COMPLETED)
            for f in done:
                c, seed = running.pop(f)
                results[c].append(f.result())
                if decided(c):
                    stopped.add(c)
            if time.monotonic() - last > 60:
                last = time.monotonic()
                say("  " + "; ".join(f"{c} {sum(not r.get('ok', True) for r in results[c])}/{len(results[c])}"
                                      for c in corners))
    t_sweep = time.monotonic() - t0
    summ = summary(p, corners, noms, picks, results, samples, stopped)
    summ["step_check"] = step_check(p, picks, results, check, jobs, run_dir, timeout, step_ps)
    summ["seconds"], summ["sweep_seconds"] = time.monotonic() - t0, t_sweep
    summ["jobs"], summ["seed0"], summ["step_ps"], summ["fine_ps"] = jobs, seed0, step_ps, FINE_PS
    for c, o in summ["step_check"].items():
        say(f"{p.d.name:<14} step-{c:<6} {'PASS' if not o['disagree'] and not o['errors'] else 'FAIL'}  "
            f"{o['samples']} samples again at {FINE_PS} ps: {o['disagree']} decided otherwise, leads within "
            f"{o['max_lead_diff_ps']:.2f} ps")
    for c in corners:
        s = summ["corners"][c]
        lo, hi = s["wilson"]
        say(f"{p.d.name:<14} mc-{c:<8} {'PASS' if hi < AIM else 'FAIL'}  {s['failures']}/{s['samples']} fail "
            f"(95 % Wilson {lo * 100:.2f}-{hi * 100:.2f} %), {s['errors']} ngspice errors, tap {s['tap_ps']:.1f} ps")
    return summ


def summary(p: Prepared, corners, noms, picks, results, asked: int, stopped=()) -> dict:
    out = {"tile": p.d.name, "cdl": p.d.cdl, "balanced": p.d.balanced, "size": list(p.d.size), "term": p.d.term,
           "lane": p.d.lane, "inputs": p.d.inputs,
           "samples_asked": asked, "aim": AIM, "corners": {}}
    for c in corners:
        rs = [r for r in results[c] if "error" not in r]
        n, k = len(rs), sum(not r["ok"] for r in rs)
        wrong: dict[str, int] = {}
        for r in rs:
            for v in r["wrong"]:
                wrong[v] = wrong.get(v, 0) + 1
        leads = [min(r["lead_ps"].values()) for r in rs]
        out["corners"][c] = {
            "samples": n, "failures": k, "wilson": list(wilson(k, n)) if n else [0.0, 1.0],
            "errors": len(results[c]) - n, "stopped_early": c in stopped,
            "worst_vectors": [{"vector": _vec(p, v), "lead_ps": noms[c]["vectors"][v]["lead_s"] * 1e12} for v in picks[c]],
            "wrong_by_vector": {_vec(p, v): m for v, m in wrong.items()},
            "min_lead_ps": min(leads) if leads else math.nan,
            "nominal_all_right": all(x["right"] for x in noms[c]["vectors"].values()),
            "tap_ps": noms[c]["taps"].get("mean_tap_ps", math.nan), "taps": noms[c]["taps"],
        }
    return out


def _vec(p: Prepared, v: str) -> str:
    return "/".join(f"{n}={b}" for n, b in zip(p.d.inputs, v)) or "no input"


def cli(args) -> int:
    from omsticks.signoff.spice import CORNERS
    corners = tuple(c for c in args.corners.split(",") if c)
    bad = [c for c in corners if c not in CORNERS]
    if bad or not corners:
        raise ToolError(f"--corners: unknown corner {', '.join(bad) or '(none)'} (among {', '.join(CORNERS)})")
    out = Path(args.out)
    rc = 0
    for name in args.tiles:
        t0 = time.monotonic()
        p = prepare(args.resolve(name), out, [Path(s) for s in args.search])
        print(f"{p.d.name:<14} extract        PASS {time.monotonic() - t0:6.1f}s  {len(p.ports)} ports, "
              f"cdl {p.d.cdl}{', balanced' if p.d.balanced else ''}")
        summ = monte_carlo(p, corners, args.samples, args.jobs, out / p.d.name / "runs", args.worst, args.seed,
                           args.decided_after, args.timeout, step_ps=args.step, check=args.check)
        f = out / f"{p.d.name}.json"
        f.write_text(json.dumps(summ, indent=1))
        print(f"wrote {f}")
        if any(s["wilson"][1] >= AIM or s["errors"] for s in summ["corners"].values()) or \
                any(o["disagree"] or o["errors"] for o in summ["step_check"].values()):
            rc = 1
    return rc


def add_parser(ts, resolve) -> None:
    """The ``omsticks tile mc`` subcommand; ``resolve`` turns a tile name or file into a path."""
    m = ts.add_parser("mc", help="mismatch Monte Carlo of a tile's worst vectors on its extracted netlist")
    m.add_argument("tiles", nargs="+", help="tile names (folders of tiles/) or .tile files")
    m.add_argument("--corners", default="tt,ss,ff,sf,fs")
    m.add_argument("--samples", type=int, default=500)
    m.add_argument("--worst", type=int, default=3, help="vectors a sample races: the smallest nominal leads")
    m.add_argument("--jobs", type=int, default=2)
    m.add_argument("--seed", type=int, default=1)
    m.add_argument("--decided-after", type=int, default=0,
                   help="stop a corner once its 95 %% Wilson interval lies above 0.5 %% after N samples")
    m.add_argument("--timeout", type=float, default=1800, help="seconds one ngspice run may take")
    m.add_argument("--step", type=float, default=STEP_PS, help="ngspice's largest step in a sample, ps")
    m.add_argument("--check", type=int, default=20,
                   help="seeds of each corner run again at the fine step (0: none)")
    m.add_argument("--out", default="build/tiles/mc")
    m.add_argument("--search", action="append", default=[],
                   help="a folder whose <cell>.stk files replace the library's cells of that name")
    m.set_defaults(func=cli, resolve=resolve)
