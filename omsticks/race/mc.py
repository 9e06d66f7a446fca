"""Mismatch Monte Carlo of a race on the Magic-extracted cells (Lab 2's extension).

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

``python -m omsticks.race plot``
    ``build/lab2/mc.png`` from ``build/lab2/mc.json`` (failure rate against tap delay per
    corner, with the 95 % intervals); ``mc`` writes it too.
"""
from __future__ import annotations

import concurrent.futures as cf
import json
import math
import subprocess
import time
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.race.wtac import (CELLS, OUT, SKEW_STEP, T_FIRE, T_PRE, WINDOW, Extracted, _decide, _inst, _ramp,
                                 _wtac_lines, netlist_digest, run_ngspice)

FULL_SAMPLES = 500
# Monte Carlo step: 2 ps gave the same winner as 0.5 ps in 360 of 360 paired samples
# (tt/ss/ff, tap delays 5-40 ps, the contested points included) at a quarter of the time;
# every mc run re-checks it (``step_check`` in mc.json: the most contested point of each
# corner re-run at SKEW_STEP, disagreements counted).
MC_STEP = 2e-12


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
