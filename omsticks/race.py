"""Lab 2 measurements on the Magic-extracted netlists: WTAC skew limit and mismatch Monte Carlo.

``python -m omsticks.race skew [--corners tt ss ff] [--jobs N]``
    For each corner, the smallest skew between a true-line and a false-line discharge
    that the WTAC (cells/rl_wtac) resolves correctly.  Two extracted rl_switch cells fire
    on TL and FL with gate ramps ``skew`` apart; each line also carries ``PAD`` switches
    that stay off (a column's load).  A skew ``s`` is *resolved* when TL first by ``s``
    gives OUT high / OUTB low and FL first by ``s`` gives OUT low / OUTB high, both within
    ``WINDOW`` after the later gate (levels: above 0.8 vdd, below 0.2 vdd).  The search
    brackets the limit in [0, ``hi``] and shrinks it in rounds of ``jobs`` skews run in
    parallel (``OMP_NUM_THREADS=1`` per ngspice) until the bracket is narrower than ``tol``.
    Writes ``build/lab2/skew.json``.

``python -m omsticks.race plot``
    ``build/lab2/mc.png`` from ``build/lab2/mc.json`` (failure rate against tap delay per
    corner, with the 95 % intervals); ``mc`` writes it too.

``python -m omsticks.race mc [--samples N] [--corners ...] [--delays ...] [--jobs N] [--budget MIN]``
    Monte Carlo with the kit's ``mos_<corner>_mismatch`` sections, one ngspice process per
    sample with its own ``.option seed``.  Input pattern {A,B,C,D,E} = {0,1,1,1,1} on taps
    1..5 of the CDL, the termination on tap 6.  False line: A (off), B, E; true line: C, D,
    termination (three switches on the true line against two on the false line, which fires
    first).  Correct: FL wins (OUT low, OUTB high).  Tap delays: ideal ramps ``d`` apart
    (``--delays`` in ps) and the real chain of extracted rl_cdl cells (``cdl``).  Reports the
    failure count, rate and its 95 % Wilson interval per corner and tap delay.  Writes
    ``build/lab2/mc.json`` (``mc.partial.json`` every minute while it runs).  The full run
    is the default, >= 500 samples per point (``FULL_SAMPLES``); it runs unattended for hours:
    samples go seed by seed over all points, each finished sample is kept beside its deck
    (keyed by deck, seed and the extracted netlists' digests) so a stopped run resumes where
    it was, an ngspice failure is counted under ``errors`` (not as a pass or a failure), and
    ``--budget`` stops starting samples after that many minutes (the JSON says so and gives
    the count per point; ``full_run`` is true only with >= 500 at every point).

Every number written comes from a simulation run here; nothing is typed in.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import math
import os
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .drc import kit_env, need_tool
from .errors import ToolError
from .spice import CORNERS, MODEL_LIB, parse_measures, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "lab2"
CELLS = ("rl_wtac", "rl_switch", "rl_cdl", "rl_term")
FULL_SAMPLES = 500
PAD = 6              # off switches per race line besides the firing ones (a column of 8)
T_PRE = 300e-12      # CLK (precharge off) rises here
T_FIRE = 400e-12     # first switch gate ramp starts here
T_EDGE = 20e-12      # gate ramp rise time
WINDOW = 1.5e-9      # time given to the WTAC after the last relevant gate
HI, LO = 0.8, 0.2    # decided levels, fractions of vdd
SKEW_STEP = 0.5e-12  # ngspice step of the skew search (races within a picosecond)
# Monte Carlo step: 2 ps gave the same winner as 0.5 ps in 360 of 360 paired samples
# (tt/ss/ff, tap delays 5-40 ps, the contested points included) at a quarter of the time;
# every mc run re-checks it (``step_check`` in mc.json: the most contested point of each
# corner re-run at SKEW_STEP, disagreements counted).
MC_STEP = 2e-12


# ----------------------------------------------------------------------------- netlists
@dataclass
class Extracted:
    name: str
    netlist: Path
    ports: list[str]


def extract_stk(stk: Path, out: Path) -> Extracted:
    """Compact one stick file (cell named as the file) and extract it with Magic."""
    from . import compact
    stk = Path(stk)
    name = stk.stem
    d = Path(out) / name
    c = compact.compact(stk)
    gds = d / f"{name}.gds"
    compact.write_gds(c.layout, gds)
    return extract_gds(gds, name, d / "pex")


def extract_gds(gds: Path, name: str, run_dir: Path) -> Extracted:
    from .pex import extract_magic
    px = extract_magic(gds, name, run_dir, cell=name)
    if not px.ok:
        raise ToolError(f"{name}: extraction failed: {px.reason}")
    return Extracted(name, Path(px.outputs["netlist"]), list(px.outputs["ports"]))


def extract_all(out: Path = OUT, names=CELLS) -> dict[str, Extracted]:
    """Compact each cell from its stick file and extract it with Magic (parasitic caps)."""
    from . import flow
    res = {}
    for spec in flow.cells(list(names)):
        d = Path(out) / "cells"
        flow.build(spec, d)
        res[spec.name] = extract_gds(d / spec.name / f"{spec.name}.gds", spec.name, d / spec.name / "pex")
    return res


def netlist_digest(path: Path) -> str:
    """sha256 of an extracted netlist in a canonical form (which layout a figure belongs to):
    comments and element names dropped, capacitor ends sorted, lines sorted -- Magic writes
    the same netlist with its lines and capacitor ends in a different order run to run."""
    import hashlib
    out = []
    for l in Path(path).read_text(errors="replace").splitlines():
        t = l.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0][0] in "Cc" and len(t) >= 4:
            t = ["C"] + sorted(t[1:3]) + t[3:]
        elif t[0][0] in "XxRrMm":
            t = [t[0][0].upper()] + t[1:]
        out.append(" ".join(t))
    return hashlib.sha256("\n".join(sorted(out)).encode()).hexdigest()


def _inst(name: str, ex: Extracted, nets: dict[str, str]) -> str:
    missing = [p for p in ex.ports if p not in nets]
    if missing:
        raise ToolError(f"{ex.name}: no net given for port(s) {', '.join(missing)}")
    return f"X{name} {' '.join(nets[p] for p in ex.ports)} {ex.name}"


def _ramp(node: str, t0: float, vdd_expr: str = "{vdd}") -> str:
    return f"V{node} {node} 0 PWL(0 0 {t0:.6e} 0 {t0 + T_EDGE:.6e} {vdd_expr})"


def _wtac_lines(ex) -> list[str]:
    return [_inst("w", ex["rl_wtac"], {"TL": "TL", "FL": "FL", "OUT": "OUT", "OUTB": "OUTB",
                                        "CLK": "CLK", "VDD": "VDD", "VSS": "VSS"})]


def _pads(ex) -> list[str]:
    out = []
    for line in ("TL", "FL"):
        for k in range(PAD):
            out.append(_inst(f"pad{line}{k}", ex["rl_switch"],
                             {"RL": line, "CLK": "VSS", "VDD": "VDD", "VSS": "VSS"}))
    return out


def skew_deck(ex: dict[str, Extracted], skew: float) -> tuple[str, float]:
    """Deck body: TL fires at T_FIRE, FL at T_FIRE + skew (skew < 0: FL first)."""
    t_t, t_f = T_FIRE + max(0.0, -skew), T_FIRE + max(0.0, skew)
    t_end = max(t_t, t_f) + WINDOW
    lines = [f".include {ex[n].netlist}" for n in ("rl_wtac", "rl_switch")]
    lines += ["Vdd VDD 0 {vdd}", "Vss VSS 0 0", _ramp("CLK", T_PRE), _ramp("GT", t_t), _ramp("GF", t_f)]
    lines += _wtac_lines(ex)
    lines.append(_inst("st", ex["rl_switch"], {"RL": "TL", "CLK": "GT", "VDD": "VDD", "VSS": "VSS"}))
    lines.append(_inst("sf", ex["rl_switch"], {"RL": "FL", "CLK": "GF", "VDD": "VDD", "VSS": "VSS"}))
    lines += _pads(ex)
    lines += [f".tran {SKEW_STEP * 1e12:g}p {t_end:.6e}",
              f".meas tran vout FIND v(OUT) AT={t_end - 1e-12:.6e}",
              f".meas tran voutb FIND v(OUTB) AT={t_end - 1e-12:.6e}"]
    return "\n".join(lines) + "\n", t_end


# Monte Carlo pattern: (line, tap, input value); tap 6 is the termination (rl_term)
PATTERN = {"A": ("FL", 1, 0), "B": ("FL", 2, 1), "C": ("TL", 3, 1), "D": ("TL", 4, 1), "E": ("FL", 5, 1)}
TERM = ("TL", 6)


def mc_deck(ex: dict[str, Extracted], delay, step: float = MC_STEP) -> tuple[str, float]:
    """Deck body for one MC sample; ``delay`` in seconds (ideal taps) or 'cdl' (rl_cdl chain);
    ``step`` the largest ngspice time step."""
    lines = [f".include {ex[n].netlist}" for n in CELLS]
    lines += ["Vdd VDD 0 {vdd}", "Vss VSS 0 0", _ramp("CLK", T_PRE)]
    if delay == "cdl":
        lines.append(_ramp("TAP0", T_FIRE))
        for k in range(1, TERM[1] + 1):
            lines.append(_inst(f"cdl{k}", ex["rl_cdl"], {"CIN": f"TAP{k - 1}", "COUT": f"TAP{k}",
                                                         "VDD": "VDD", "VSS": "VSS"}))
        t_last = T_FIRE + 6 * 200e-12   # bound on six taps at ss (rl_cdl bench: ~0.1 ns a tap)
    else:
        for k in range(1, TERM[1] + 1):
            lines.append(_ramp(f"TAP{k}", T_FIRE + (k - 1) * delay))
        t_last = T_FIRE + (TERM[1] - 1) * delay
    for name, (line, tap, val) in PATTERN.items():
        gate = f"TAP{tap}" if val else "VSS"
        lines.append(_inst(f"s{name}", ex["rl_switch"], {"RL": line, "CLK": gate, "VDD": "VDD", "VSS": "VSS"}))
    lines.append(_inst("term", ex["rl_term"], {"RL": TERM[0], "CLK": f"TAP{TERM[1]}", "VDD": "VDD", "VSS": "VSS"}))
    lines += _wtac_lines(ex)
    t_end = t_last + WINDOW
    lines += [f".tran {step * 1e12:g}p {t_end:.6e}",
              f".meas tran vout FIND v(OUT) AT={t_end - 1e-12:.6e}",
              f".meas tran voutb FIND v(OUTB) AT={t_end - 1e-12:.6e}"]
    if delay == "cdl":
        lines += ["* tap delay of the chain, TAP1 to TAP5 over four taps",
                  ".meas tran tap4 TRIG v(TAP1) VAL={vdd/2} RISE=1 TARG v(TAP5) VAL={vdd/2} RISE=1"]
    return "\n".join(lines) + "\n", t_end


# ----------------------------------------------------------------------------- ngspice
def run_ngspice(body: str, corner: str, run_dir: Path, name: str, seed: int | None = None,
                timeout: float = 600) -> dict:
    """One ngspice process; ``seed`` selects the corner's _mismatch section and its draw."""
    if corner not in CORNERS:
        raise ToolError(f"unknown corner '{corner}' (one of {', '.join(CORNERS)})")
    c = CORNERS[corner]
    section = c.section + ("_mismatch" if seed is not None else "")
    models = kit.kit_file(kit.MODELS_DIR) / MODEL_LIB
    run_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_dir)
    head = f"* {name} at {corner} ({section}, {c.vdd} V, {c.temp} C)\n"
    if seed is not None:
        head += f".option seed={seed}\n"
    text = (head + f".lib {models} {section}\n.temp {c.temp:g}\n.param vdd={c.vdd:.3f}\n"
            + body + ".end\n")
    deck = run_dir / f"{name}.spice"
    deck.write_text(text)
    env = kit_env()
    env["OMP_NUM_THREADS"] = "1"
    t0 = time.monotonic()
    p = subprocess.run([need_tool("ngspice"), "-b", deck.name], cwd=run_dir, env=env,
                       capture_output=True, text=True, timeout=timeout)
    dt = time.monotonic() - t0
    out = p.stdout + p.stderr
    (run_dir / f"{name}.log").write_text(out)
    names = [l.split()[2].lower() for l in body.splitlines() if l.lower().startswith(".meas")]
    vals, failed = parse_measures(out, names)
    if p.returncode != 0 or failed:
        raise ToolError(f"{deck}: ngspice exited {p.returncode}; failed measures: {failed or 'none'}")
    return {"meas": vals, "seconds": dt, "vdd": c.vdd}


def _decide(meas: dict, vdd: float) -> str:
    """'T' (TL won: OUT high, OUTB low), 'F' (FL won), or '?' (not decided)."""
    o, ob = meas["vout"] / vdd, meas["voutb"] / vdd
    if o > HI and ob < LO:
        return "T"
    if o < LO and ob > HI:
        return "F"
    return "?"


# ----------------------------------------------------------------------------- skew
def skew_decisions(ex, corner, s, run_root) -> tuple[dict, float]:
    """Run both signs of skew s; ({'TL first': 'T'|'F'|'?', 'FL first': ...}, seconds)."""
    got, secs = {}, 0.0
    for sign, label in ((1, "TL first"), (-1, "FL first")):
        body, _ = skew_deck(ex, sign * s)
        r = run_ngspice(body, corner, Path(run_root) / corner, f"skew_{corner}_{sign * s * 1e15:+.0f}fs")
        secs += r["seconds"]
        got[label] = _decide(r["meas"], r["vdd"])
    return got, secs


def _skew_point(ex, corner, s, run_root) -> tuple[float, bool, float]:
    """Both signs of skew s; (s, resolved, seconds)."""
    got, secs = skew_decisions(ex, corner, s, run_root)
    return s, got == {"TL first": "T", "FL first": "F"}, secs


def min_skew(ex, corner: str, jobs: int = 4, hi: float = 50e-12, tol: float = 0.05e-12,
             run_root: Path = OUT / "runs") -> dict:
    """Smallest resolved skew at a corner by a parallel bracketing search."""
    t0 = time.monotonic()
    sims = []
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        s, ok, sec = _skew_point(ex, corner, hi, run_root)
        sims.append((s, ok))
        if not ok:
            return {"corner": corner, "min_skew_s": None, "bracket_s": [hi, None],
                    "reason": f"not resolved at the search limit {hi:.3g} s", "sims": len(sims) * 2,
                    "seconds": time.monotonic() - t0}
        lo = 0.0
        while hi - lo > tol:
            pts = [lo + (hi - lo) * (k + 1) / (jobs + 1) for k in range(jobs)]
            got = sorted(pool.map(lambda x: _skew_point(ex, corner, x, run_root), pts))
            sims += [(s, ok) for s, ok, _ in got]
            new_hi = hi
            for s, ok, _ in reversed(got):     # the smallest resolved skew above every failure
                if ok:
                    new_hi = s
                else:
                    break
            fails = [s for s, ok, _ in got if not ok and s < new_hi]
            lo = max([lo] + fails)
            hi = new_hi
    nonmono = [s for s, ok in sims if not ok and s > hi]
    return {"corner": corner, "min_skew_s": hi, "bracket_s": [lo, hi], "tol_s": tol,
            "sims": 2 * len(sims), "non_monotonic_failures_s": nonmono,
            "seconds": time.monotonic() - t0}


# ----------------------------------------------------------------------------- Monte Carlo
def wilson(k: int, n: int, z: float = 1.959963984540054) -> tuple[float, float]:
    """95 % Wilson score interval of a binomial proportion k/n."""
    if n <= 0:
        raise ValueError("wilson: n must be positive")
    p = k / n
    den = 1 + z * z / n
    mid = (p + z * z / (2 * n)) / den
    half = z * math.sqrt(p * (1 - p) / n + z * z / (4 * n * n)) / den
    lo = 0.0 if k == 0 else max(0.0, mid - half)   # exact ends: rounding leaves ~1e-19
    hi = 1.0 if k == n else min(1.0, mid + half)
    return lo, hi


def _mc_sample(ex, corner, delay, seed, run_root, timeout: float = 3600, nets: str | None = None,
               step: float = MC_STEP):
    """One sample: (winner 'T'|'F'|'?'|'E' (ngspice error), seconds, tap4, error text).

    The decision is kept beside the deck (``s<seed>.json``, keyed by the deck's text), so a
    run that was stopped resumes without redoing finished samples."""
    body, _ = mc_deck(ex, delay, step)
    tag = ("cdl" if delay == "cdl" else f"{delay * 1e12:g}ps") + ("" if step == MC_STEP else f"_step{step * 1e12:g}p")
    d = Path(run_root) / f"mc_{corner}_{tag}"
    import hashlib
    if nets is None:   # the layouts, not just their paths
        nets = "|".join(netlist_digest(e.netlist) for e in ex.values())
    # keyed by what is simulated, not where the netlists lie: include lines give way to digests
    text = "\n".join(l for l in body.splitlines() if not l.startswith(".include"))
    key = hashlib.sha256(f"{corner}|{seed}|{text}|{nets}".encode()).hexdigest()
    done = d / f"s{seed}.json"
    if done.is_file():
        try:
            j = json.loads(done.read_text())
            if j.get("key") == key and j["winner"] != "E":
                return j["winner"], j["seconds"], j["tap4"], None
        except (ValueError, KeyError):
            pass
    try:
        r = run_ngspice(body, corner, d, f"s{seed}", seed=seed, timeout=timeout)
        out = (_decide(r["meas"], r["vdd"]), r["seconds"], r["meas"].get("tap4"), None)
    except (ToolError, subprocess.TimeoutExpired, OSError) as e:
        out = ("E", 0.0, None, str(e).splitlines()[0][:300])
    d.mkdir(parents=True, exist_ok=True)
    done.write_text(json.dumps({"key": key, "winner": out[0], "seconds": out[1], "tap4": out[2],
                                "error": out[3]}) + "\n")
    return out


def _summary(corners, delays, results, seed0, samples_asked) -> list[dict]:
    points = []
    for c in corners:
        for d in delays:
            rs = [results[(c, d, seed0 + i)] for i in range(samples_asked) if (c, d, seed0 + i) in results]
            good = [r for r in rs if r[0] != "E"]
            n = len(good)
            pt = {"corner": c, "taps": "rl_cdl" if d == "cdl" else "ideal",
                  "tap_delay_s": d if d != "cdl" else None,
                  "samples": n, "samples_asked": samples_asked,
                  "errors": len(rs) - n, "first_error": next((r[3] for r in rs if r[0] == "E"), None)}
            if n:
                fails = sum(1 for w, _, _, _ in good if w != "F")
                lo, hi = wilson(fails, n)
                secs = [t for _, t, _, _ in good]
                pt.update({"failures": fails, "undecided": sum(1 for w, *_ in good if w == "?"),
                           "rate": fails / n, "wilson95": [lo, hi],
                           "sample_seconds_mean": sum(secs) / n, "sample_seconds_max": max(secs)})
            taps = [t4 / 4 for _, _, t4, _ in good if t4 is not None]
            if d == "cdl" and taps:
                m = sum(taps) / len(taps)
                pt["tap_delay_s"] = m
                pt["tap_delay_sigma_s"] = math.sqrt(sum((t - m) ** 2 for t in taps) / max(1, len(taps) - 1))
            points.append(pt)
    return points


def monte_carlo(ex, corners, delays, samples: int, jobs: int = 8, seed0: int = 1,
                run_root: Path = OUT / "runs", budget: float | None = None,
                progress=None, timeout: float = 3600, check_samples: int = 40) -> dict:
    """Failure rate per corner and tap delay; one process per sample, own seed.

    Samples are run seed by seed across all points (so every point has about as many when
    ``budget`` seconds of wall time stop the run early); ``progress(done, total, partial)``
    is called as samples finish.  A sample ngspice fails on is counted under ``errors``,
    not as a pass or a failure."""
    t0 = time.monotonic()
    tasks = [(c, d, seed0 + i) for i in range(samples) for c in corners for d in delays]
    results: dict = {}
    stopped = False
    nets = "|".join(netlist_digest(e.netlist) for e in ex.values())
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        it = iter(tasks)
        running: dict = {}
        while True:
            while len(running) < 2 * jobs and not stopped:
                if budget is not None and time.monotonic() - t0 > budget:
                    stopped = True
                    break
                t = next(it, None)
                if t is None:
                    break
                running[pool.submit(_mc_sample, ex, *t, run_root, timeout, nets)] = t
            if not running:
                break
            done, _ = cf.wait(running, return_when=cf.FIRST_COMPLETED)
            for f in done:
                results[running.pop(f)] = f.result()
            if progress:
                progress(len(results), len(tasks), results)
    t_sweep = time.monotonic() - t0
    check = step_check(ex, corners, delays, results, seed0, check_samples, jobs, run_root, timeout, nets) \
        if check_samples else None
    return {"pattern": {k: v[2] for k, v in PATTERN.items()},
            "lines": {k: v[0] for k, v in PATTERN.items()} | {"termination": TERM[0]},
            "full_run": all(p["samples"] >= FULL_SAMPLES for p in _summary(corners, delays, results, seed0, samples)),
            "stopped_by_budget": stopped, "budget_s": budget,
            "points": _summary(corners, delays, results, seed0, samples),
            "step_s": MC_STEP, "step_check": check,
            "seconds": time.monotonic() - t0, "sweep_seconds": t_sweep, "jobs": jobs, "seed0": seed0}


def step_check(ex, corners, delays, results, seed0: int, n: int, jobs: int, run_root, timeout, nets) -> list[dict]:
    """Re-run the first ``n`` seeds of each corner's most contested point (failure rate
    nearest one half) at SKEW_STEP and count the samples whose winner differs from the
    MC_STEP run: the evidence that the coarser Monte Carlo step decides races the same way."""
    picks = []
    for c in corners:
        best = None
        for d in delays:
            ws = [results[(c, d, seed0 + i)][0] for i in range(n) if (c, d, seed0 + i) in results]
            ws = [w for w in ws if w != "E"]
            if ws:
                r = sum(w != "F" for w in ws) / len(ws)
                if best is None or abs(r - 0.5) < abs(best[1] - 0.5):
                    best = (d, r)
        if best:
            picks.append((c, best[0]))
    tasks = [(c, d, seed0 + i) for c, d in picks for i in range(n) if (c, d, seed0 + i) in results]
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        fine = dict(zip(tasks, pool.map(lambda t: _mc_sample(ex, *t, run_root, timeout, nets, SKEW_STEP), tasks)))
    out = []
    for c, d in picks:
        ks = [t for t in tasks if t[:2] == (c, d) and fine[t][0] != "E" and results[t][0] != "E"]
        out.append({"corner": c, "taps": "rl_cdl" if d == "cdl" else "ideal",
                    "tap_delay_s": None if d == "cdl" else d, "samples": len(ks),
                    "failures_coarse": sum(results[t][0] != "F" for t in ks),
                    "failures_fine": sum(fine[t][0] != "F" for t in ks),
                    "disagreements": sum(results[t][0] != fine[t][0] for t in ks),
                    "fine_step_s": SKEW_STEP, "fine_sample_seconds_mean": sum(fine[t][1] for t in ks) / max(1, len(ks))})
    return out


# ----------------------------------------------------------------------------- plot
def plot_mc(data: dict, png: Path) -> Path:
    """Failure rate against tap delay, one line per corner, 95 % Wilson intervals as error
    bars; the rl_cdl chain's points sit at their measured mean tap delay (open markers).
    Only points with samples are drawn.  matplotlib (Agg) writes ``png``."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=120)
    corners = list(dict.fromkeys(p["corner"] for p in data["points"]))
    for k, c in enumerate(corners):
        col = f"C{k}"
        pts = [p for p in data["points"] if p["corner"] == c and p["samples"]]
        for taps, mk, fill in (("ideal", "o", col), ("rl_cdl", "s", "none")):
            sel = sorted((p for p in pts if p["taps"] == taps and p["tap_delay_s"]),
                         key=lambda p: p["tap_delay_s"])
            if not sel:
                continue
            x = [p["tap_delay_s"] * 1e12 for p in sel]
            y = [p["rate"] for p in sel]
            err = [[p["rate"] - p["wilson95"][0] for p in sel], [p["wilson95"][1] - p["rate"] for p in sel]]
            ax.errorbar(x, y, yerr=err, marker=mk, mfc=fill, color=col, capsize=3,
                        ls="-" if taps == "ideal" else "none",
                        label=f"{c}" + (" (rl_cdl chain)" if taps == "rl_cdl" else " (ideal taps)"))
    n = min((p["samples"] for p in data["points"]), default=0)
    ax.set_xscale("log")
    ax.set_xlabel("CDL tap delay (ps)")
    ax.set_ylabel("failure rate (true line wins)")
    ax.set_ylim(-0.03, 1.03)
    ax.set_title(f"Pattern {{A..E}} = 01111, >= {n} samples per point, 95 % Wilson CI", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    plt.close(fig)
    return png


# ----------------------------------------------------------------------------- CLI
def _write(name: str, data: dict, out: Path = OUT) -> Path:
    out.mkdir(parents=True, exist_ok=True)
    p = out / name
    p.write_text(json.dumps(data, indent=2) + "\n")
    return p


def measure_skew(ex, corners, jobs: int, tol: float, run_root: Path = OUT / "runs") -> dict:
    """min_skew at each corner (corners in parallel, ``jobs`` split over them), with the
    digests of the extracted netlists the figures belong to."""
    t0 = time.monotonic()
    per_jobs = max(1, jobs // len(corners))
    with cf.ThreadPoolExecutor(max_workers=min(len(corners), jobs)) as pool:
        per = list(pool.map(lambda c: min_skew(ex, c, jobs=per_jobs, tol=tol, run_root=run_root), corners))
    return {"corners": per, "pad_switches_per_line": PAD, "window_s": WINDOW, "jobs": jobs,
            "netlists": {n: netlist_digest(ex[n].netlist) for n in ("rl_wtac", "rl_switch")},
            "seconds": time.monotonic() - t0}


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
                   help="tap delays in ps, or 'cdl' for the extracted rl_cdl chain")
    b.add_argument("--samples", type=int, default=FULL_SAMPLES)
    b.add_argument("--jobs", type=int, default=os.cpu_count() or 4)
    b.add_argument("--seed", type=int, default=1)
    b.add_argument("--budget", type=float, default=None,
                   help="minutes of wall time: start no sample after this (the JSON says so)")
    b.add_argument("--timeout", type=float, default=3600, help="seconds one ngspice sample may take")
    b.add_argument("--out", default="mc.json", help="file name under build/lab2")
    b.add_argument("--check", type=int, default=40,
                   help="seeds of each corner's most contested point re-run at the skew search's step (0: none)")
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
    ex = extract_all(OUT / f"cells_{args.cmd}")
    t_ex = time.monotonic() - t0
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
        delays = ["cdl" if d == "cdl" else float(d) * 1e-12 for d in args.delays]
        last = [time.monotonic()]

        def progress(done, total, results):
            if time.monotonic() - last[0] > 60 or done == total:
                last[0] = time.monotonic()
                errs = sum(1 for r in results.values() if r[0] == "E")
                print(f"mc: {done}/{total} samples, {errs} errors, {time.monotonic() - t0:.0f} s", flush=True)
                _write(args.out.replace(".json", ".partial.json"),
                       {"done": done, "total": total,
                        "points": _summary(args.corners, delays, results, args.seed, args.samples)})

        data = monte_carlo(ex, args.corners, delays, args.samples, jobs=args.jobs, seed0=args.seed,
                           budget=None if args.budget is None else args.budget * 60, progress=progress,
                           timeout=args.timeout, check_samples=args.check)
        data["extract_seconds"] = t_ex
        data["netlists"] = {n: netlist_digest(ex[n].netlist) for n in CELLS}
        p = _write(args.out, data)
        print(f"wrote {plot_mc(data, (OUT / args.out).with_suffix('.png'))}")
        for ck in data["step_check"] or []:
            print(f"step check {ck['corner']} {ck['taps']} {ck['tap_delay_s']}: {ck['disagreements']} of "
                  f"{ck['samples']} samples decided differently at {SKEW_STEP * 1e12:g} ps")
        for pt in data["points"]:
            d = pt["tap_delay_s"]
            res = (f"{pt['failures']}/{pt['samples']} fail, 95% CI [{pt['wilson95'][0]:.4f}, {pt['wilson95'][1]:.4f}]"
                   if pt["samples"] else "no samples")
            print(f"{pt['corner']} {pt['taps']:>6} {('?' if d is None else f'{d * 1e12:6.1f} ps')}: {res}"
                  + (f"; {pt['errors']} ngspice errors (first: {pt['first_error']})" if pt["errors"] else ""))
    print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
