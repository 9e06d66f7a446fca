"""Clock distribution line: delay element (rl_cdl) against a kit poly-resistor ladder (rppd).

``python -m omsticks.race.cdl [--samples N] [--jobs N] [--seed S] [--out FILE]``

Two six-tap lines, each tap loaded by one Magic-extracted rl_switch gate (port CLK; its RL
is tied to VDD, so the gate sees its overlap capacitance to a fixed node), both driven at
TAP0 by an ideal ramp (``wtac.T_EDGE`` rise time):

* ``rl_cdl``: a chain of six Magic-extracted rl_cdl cells (two inverters a tap).
* ``rppd``: an RC ladder of six of the kit's ``rppd`` resistors (the subcircuit of
  ``resistors_mod.lib``, its default width; corners from ``cornerRES.lib``).  This is a
  schematic-level resistor: the stick format has no resistor, so there is no layout and no
  extracted wiring around it.  The segment length is solved by bisection (on log length) so
  that the ladder's nominal tt mean tap delay equals the rl_cdl chain's measured one.

Tap k's delay is t50(TAPk) - t50(TAPk-1) on the rising edge (t50(TAP0) is measured on the
ramp); the figures use taps 1..5 (tap 6 is the line's open end).  Slew is the 10-90 % rise
time at each switch gate.  At ss, for both lines: (a) the corner shift of the mean tap
delay tt -> ss (nominal models), (b) the mismatch sigma/mean of the tap delay over Monte
Carlo samples (one ngspice process per sample with its own ``.option seed``; MOS draws from
``mos_ss_mismatch``, rppd draws from ``res_wcs_mismatch``), (c) the tap non-uniformity
max/min over taps 1..5, (d) the slew at the switch gates.  Writes ``build/lab2/cdl.json``.

The CDL elements (``ELEMENTS``, wired by ``omsticks.race.chain.chain_lines``): ``rl_cdl`` (two
inverters a tap, as Lab 2 draws it), ``rl_cdlsp`` (a sized pair: first inverter skewed down,
second up), ``rl_cdlcs`` (the pair with a current-starved first inverter, its delay set by the
bias VBN; at VBN = VDD, and over ``BIAS_SWEEP`` at tt and ss) and ``rl_cdldr`` (a dual-rail
line, one inverter a tap), each as a six-tap chain of
Magic-extracted cells with every tap loaded by ``ELEM_GATES`` extracted rl_switch gates (RL
tied to VDD), started by an ideal ramp.  At tt, ss, ff, sf and fs (nominal models): the mean
tap delay over taps 1..5, the unevenness max/min (taps 1..5 and 2..5) and the 10-90 % slew
at the switch gates; at ss the mismatch sigma/mean of the tap delay (Monte Carlo as above);
and each element's width in sites.  Written under ``elements`` in the same file.

Every number in it comes from a simulation run here or is read from the kit's files.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import math
import re
import subprocess
import time
from pathlib import Path

from omsticks import kit
from omsticks.race import chain, wtac
from omsticks.errors import ToolError
from omsticks.signoff.spice import write_spiceinit

OUT = wtac.OUT
RUNS = OUT / "cdl"           # this study's own folder (extraction and ngspice runs)
NTAPS = 6
FIG_TAPS = range(1, 6)       # taps whose delays make the figures (tap 6: the open end)
RES_LIB = "cornerRES.lib"
RES_MOD = "resistors_mod.lib"
# corner of the MOS models -> section of cornerRES.lib (checked against the file at run time)
RES_SECTION = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}
SOLVE_TOL = 0.005            # relative: solved rppd tap delay vs rl_cdl's, at tt
LOAD = "one extracted rl_switch gate (CLK) per tap, its RL tied to VDD"
ELEMENTS = chain.ELEMENTS   # rl_cdl, rl_cdlsp, rl_cdlcs, rl_cdldr
ELEM_GATES = 8               # extracted rl_switch gates on every tap of the element chains
ELEM_CORNERS = ("tt", "ss", "ff", "sf", "fs")
# largest ngspice step of the element chains: 2 ps gave the tap delays of a 0.5 ps run within
# 0.21 ps (every element at tt, 8 gates a tap); every study re-runs each element at tt with
# 0.5 ps and writes the largest difference ("step_check" in cdl.json)
ELEM_STEP = 2e-12
STEP_FINE = 0.5e-12
ELEM_LOAD = f"{ELEM_GATES} extracted rl_switch gates (CLK) per tap, their RL tied to VDD"
BIAS_SWEEP = (1.0, 0.85, 0.7, 0.6)    # rl_cdlcs: VBN as fractions of the corner's VDD
LIGHT_GATES = 1              # also at tt and ss with one gate a tap (the Lab 2 Monte Carlo's load)
LIGHT_CORNERS = ("tt", "ss")
MC_SECTIONS = {"rl_cdl": "mos_ss_mismatch (MOS mismatch, agauss per instance)",
               "rppd": "mos_ss_mismatch for the switch loads + res_wcs_mismatch for the resistors"}


# ----------------------------------------------------------------------------- kit files
def res_lib() -> Path:
    return kit.kit_file(kit.MODELS_DIR) / RES_LIB


def res_sections() -> dict[str, dict[str, str]]:
    """Sections of cornerRES.lib and the ``.param`` values each sets (as written in the file)."""
    secs: dict[str, dict[str, str]] = {}
    cur = None
    for line in res_lib().read_text().splitlines():
        t = line.strip()
        m = re.match(r"\.lib\s+(\S+)\s*$", t, re.I)
        if m:
            cur = m.group(1)
            secs[cur] = {}
            continue
        if re.match(r"\.endl", t, re.I):
            cur = None
            continue
        m = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", t, re.I)
        if cur and m:
            secs[cur][m.group(1)] = m.group(2)
    return secs


def res_section(corner: str, mismatch: bool = False) -> str:
    if corner not in RES_SECTION:
        raise ToolError(f"no rppd corner for MOS corner '{corner}' (one of {', '.join(RES_SECTION)})")
    s = RES_SECTION[corner] + ("_mismatch" if mismatch else "")
    if s not in res_sections():
        raise ToolError(f"{res_lib()}: no section '{s}'")
    return s


def rppd_default_w() -> float:
    """The rppd subcircuit's default width, read from resistors_mod.lib."""
    text = (kit.kit_file(kit.MODELS_DIR) / RES_MOD).read_text()
    m = re.search(r"^\.subckt\s+rppd\b.*?\n\.param\b(.*?)\n(?!\+)", text, re.I | re.M | re.S)
    if not m:
        raise ToolError(f"{RES_MOD}: no .subckt rppd with a .param line")
    w = re.search(r"\bw\s*=\s*([0-9.eE+-]+)", m.group(1))
    if not w:
        raise ToolError(f"{RES_MOD}: rppd has no default w")
    return float(w.group(1))


# ----------------------------------------------------------------------------- decks
def _loads_and_measures(ex, t_end: float, gates: int = 1, step: float = 0.5e-12) -> list[str]:
    lines = []
    for k in range(1, NTAPS + 1):
        for j in range(gates):
            lines.append(wtac._inst(f"ld{k}" + (f"_{j}" if gates > 1 else ""), ex["rl_switch"],
                                    {"RL": "VDD", "CLK": f"TAP{k}", "VDD": "VDD", "VSS": "VSS"}))
    lines.append(f".tran {step * 1e12:g}p {t_end:.6e}")
    for k in range(0, NTAPS + 1):
        lines.append(f".meas tran t{k} WHEN v(TAP{k})={{vdd/2}} RISE=1")
    for k in range(1, NTAPS + 1):
        lines.append(f".meas tran sl{k} TRIG v(TAP{k}) VAL={{0.1*vdd}} RISE=1 "
                     f"TARG v(TAP{k}) VAL={{0.9*vdd}} RISE=1")
    return lines


def cdl_deck(ex, t_end: float) -> str:
    """Six extracted rl_cdl taps in a chain, each output loaded by one rl_switch gate."""
    lines = [f".include {ex[n].netlist}" for n in ("rl_cdl", "rl_switch")]
    lines += ["Vdd VDD 0 {vdd}", "Vss VSS 0 0", wtac._ramp("TAP0", wtac.T_FIRE)]
    for k in range(1, NTAPS + 1):
        lines.append(wtac._inst(f"cdl{k}", ex["rl_cdl"], {"CIN": f"TAP{k - 1}", "COUT": f"TAP{k}",
                                                        "VDD": "VDD", "VSS": "VSS"}))
    return "\n".join(lines + _loads_and_measures(ex, t_end)) + "\n"


def element_deck(ex, element: str, t_end: float, gates: int = ELEM_GATES, step: float = ELEM_STEP,
                 bias: str = chain.BIAS_DEFAULT) -> str:
    """Six extracted ``element`` cells in a chain (``chain.chain_lines``), each tap loaded by
    ``gates`` rl_switch gates; ``step`` the largest ngspice time step; ``bias`` rl_cdlcs's VBN."""
    body, _ = chain.chain_lines(ex, element, NTAPS, wtac.T_FIRE, bias=bias)
    lines = [f".include {ex['rl_switch'].netlist}", "Vdd VDD 0 {vdd}", "Vss VSS 0 0"] + body
    return "\n".join(lines + _loads_and_measures(ex, t_end, gates, step)) + "\n"


def element_window(element: str) -> float:
    """Transient window of a nominal element chain: the chain's bound on its last tap at ss
    (``chain.chain_lines``) plus 200 ps (``run_line`` doubles it if a tap has not crossed)."""
    return wtac.T_FIRE + NTAPS * chain.TAP_BOUND_SS[element] + 200e-12


def ladder_deck(ex, length: float, section: str, t_end: float) -> str:
    """RC ladder of six kit rppd resistors (schematic level, default width, length ``length``),
    driven by an ideal ramp at TAP0, each node loaded by one rl_switch gate."""
    lines = [f".lib {res_lib()} {section}", f".include {ex['rl_switch'].netlist}",
             f".param lseg={length:.6e}",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0", wtac._ramp("TAP0", wtac.T_FIRE)]
    for k in range(1, NTAPS + 1):
        lines.append(f"Xr{k} TAP{k - 1} TAP{k} VSS rppd l={{lseg}}")
    return "\n".join(lines + _loads_and_measures(ex, t_end)) + "\n"


# ----------------------------------------------------------------------------- one run
def prepare(run_dir: Path) -> None:
    """The kit's .spiceinit plus ``set num_threads=1`` (omsticks.signoff.spice.write_spiceinit)."""
    write_spiceinit(run_dir)


def taps_of(meas: dict) -> dict:
    """Per-tap delays and slews, and the figures over FIG_TAPS, from one run's measures."""
    t = [meas[f"t{k}"] for k in range(NTAPS + 1)]
    d = [t[k] - t[k - 1] for k in range(1, NTAPS + 1)]
    sl = [meas[f"sl{k}"] for k in range(1, NTAPS + 1)]
    fd = [d[k - 1] for k in FIG_TAPS]
    fs = [sl[k - 1] for k in FIG_TAPS]
    return {"tap_delays_s": d, "slews_s": sl,
            "mean_tap_delay_s": sum(fd) / len(fd),
            # without tap 1 (driven by the ideal ramp): the steady spacing of a long line
            "mean_tap_delay_2_5_s": sum(fd[1:]) / len(fd[1:]),
            "nonuniformity": max(fd) / min(fd),
            # without tap 1, whose input is the ideal ramp rather than a tap's own slew
            "nonuniformity_2_5": max(fd[1:]) / min(fd[1:]),
            "slew_mean_s": sum(fs) / len(fs), "slew_max_s": max(fs)}


def run_line(ex, line: str, corner: str, run_dir: Path, name: str, length: float | None = None,
             seed: int | None = None, t_end: float = 2e-9, tries: int = 4, gates: int | None = None,
             step: float = ELEM_STEP, bias: str = chain.BIAS_DEFAULT) -> dict:
    """Simulate one line; the window doubles if a tap has not crossed by its end.  With
    ``gates``, ``line`` is a CDL element (``ELEMENTS``) chained by ``chain.chain_lines`` with
    ``gates`` switch gates a tap; without, the ladder comparison's lines (one gate a tap)."""
    prepare(run_dir)
    for i in range(tries):
        if gates is not None:
            body = element_deck(ex, line, t_end, gates, step, bias)
        elif line == "rl_cdl":
            body = cdl_deck(ex, t_end)
        elif line == "rppd":
            body = ladder_deck(ex, length, res_section(corner, seed is not None), t_end)
        else:
            raise ToolError(f"unknown line '{line}'")
        try:
            r = wtac.run_ngspice(body, corner, run_dir, name, seed=seed)
        except ToolError:
            if i == tries - 1:
                raise
            t_end *= 2
            continue
        out = taps_of(r["meas"])
        out.update({"seconds": r["seconds"], "t_end_s": t_end})
        return out
    raise AssertionError("unreachable")


def window_for(nominal: dict) -> float:
    """A transient window with room for a slow sample: three times the nominal line's span."""
    return wtac.T_FIRE + 3 * sum(nominal["tap_delays_s"]) + 200e-12


# ----------------------------------------------------------------------------- solver
def solve_length(ex, target: float, run_dir: Path, lo: float = 0.5e-6, hi: float = 20e-6,
                 tol: float = SOLVE_TOL, max_iter: int = 40) -> dict:
    """Bisection on log(length) until the ladder's nominal tt mean tap delay is within
    ``tol`` (relative) of ``target``.  The bracket widens until it contains the target."""
    hist = []

    def f(L):
        r = run_line(ex, "rppd", "tt", run_dir, f"solve_{len(hist)}", length=L)
        hist.append({"length_m": L, "mean_tap_delay_s": r["mean_tap_delay_s"], "seconds": r["seconds"]})
        return r

    r_lo, r_hi = f(lo), f(hi)
    while r_lo["mean_tap_delay_s"] > target:
        lo /= 2
        r_lo = f(lo)
        if lo < 1e-8:
            raise ToolError("rppd solver: even a 10 nm segment is slower than the target")
    while r_hi["mean_tap_delay_s"] < target:
        hi *= 2
        r_hi = f(hi)
        if hi > 1e-2:
            raise ToolError("rppd solver: even a 1 cm segment is faster than the target")
    best = min((r_lo, lo), (r_hi, hi), key=lambda x: abs(x[0]["mean_tap_delay_s"] - target))
    for _ in range(max_iter):
        if abs(best[0]["mean_tap_delay_s"] - target) <= tol * target:
            break
        mid = math.sqrt(lo * hi)
        r = f(mid)
        if r["mean_tap_delay_s"] < target:
            lo = mid
        else:
            hi = mid
        if abs(r["mean_tap_delay_s"] - target) < abs(best[0]["mean_tap_delay_s"] - target):
            best = (r, mid)
    r, L = best
    err = (r["mean_tap_delay_s"] - target) / target
    if abs(err) > tol:
        raise ToolError(f"rppd solver: no length within {tol:.1%} after {len(hist)} runs (best {err:+.2%})")
    return {"length_m": L, "target_s": target, "got_s": r["mean_tap_delay_s"], "rel_err": err,
            "tol": tol, "runs": len(hist), "history": hist, "result": r}


# ----------------------------------------------------------------------------- Monte Carlo
def _stats(xs: list[float]) -> tuple[float, float]:
    n = len(xs)
    m = sum(xs) / n
    s = math.sqrt(sum((x - m) ** 2 for x in xs) / (n - 1)) if n > 1 else float("nan")
    return m, s


def mc_summary(samples: list[dict]) -> dict:
    """Mismatch figures over samples (each a ``taps_of`` dict): per-tap mean, sigma and
    sigma/mean over FIG_TAPS, the sigma/mean of the line's mean tap delay, and the spread of
    non-uniformity and slew."""
    per = []
    for k in FIG_TAPS:
        m, s = _stats([x["tap_delays_s"][k - 1] for x in samples])
        per.append({"tap": k, "mean_s": m, "sigma_s": s, "sigma_over_mean": s / m})
    mm, ms = _stats([x["mean_tap_delay_s"] for x in samples])
    som = [p["sigma_over_mean"] for p in per]
    nu = [x["nonuniformity"] for x in samples]
    return {"samples": len(samples), "per_tap": per,
            "tap_sigma_over_mean_mean": sum(som) / len(som), "tap_sigma_over_mean_max": max(som),
            "mean_tap_delay_s": mm, "mean_tap_delay_sigma_s": ms, "mean_tap_delay_sigma_over_mean": ms / mm,
            "nonuniformity_mean": sum(nu) / len(nu), "nonuniformity_max": max(nu),
            "slew_mean_s": sum(x["slew_mean_s"] for x in samples) / len(samples),
            "slew_max_s": max(x["slew_max_s"] for x in samples),
            "seconds_per_sample_mean": sum(x["seconds"] for x in samples) / len(samples),
            "seconds_per_sample_max": max(x["seconds"] for x in samples)}


def monte_carlo(ex, line: str, corner: str, run_dir: Path, n: int, seed0: int, jobs: int,
                t_end: float, length: float | None = None, gates: int | None = None) -> tuple[dict, list[str]]:
    """n samples, seeds seed0.., ``jobs`` ngspice processes at a time; errors are kept apart."""
    prepare(run_dir)        # once here: run_ngspice would copy .spiceinit from each thread
    got, errors = [], []

    def one(seed):
        return run_line(ex, line, corner, run_dir, f"mc_s{seed}", length=length, seed=seed, t_end=t_end,
                        gates=gates)

    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(one, seed0 + i): seed0 + i for i in range(n)}
        for f in cf.as_completed(futs):
            try:
                got.append(f.result())
            except (ToolError, subprocess.TimeoutExpired, OSError) as e:
                errors.append(f"seed {futs[f]}: {str(e).splitlines()[0][:200]}")
    if len(got) < 2:
        raise ToolError(f"{line} {corner} MC: {len(got)} good samples of {n}; first error: {errors[:1]}")
    return mc_summary(got), errors


# ----------------------------------------------------------------------------- study
def spread(nom_tt: dict, nom_ss: dict, mc: dict) -> dict:
    """The four spread figures at ss for one line."""
    return {"corner_shift": nom_ss["mean_tap_delay_s"] / nom_tt["mean_tap_delay_s"] - 1,
            "mismatch_tap_sigma_over_mean": mc["tap_sigma_over_mean_mean"],
            "mismatch_tap_sigma_over_mean_max": mc["tap_sigma_over_mean_max"],
            "mismatch_mean_tap_delay_sigma_over_mean": mc["mean_tap_delay_sigma_over_mean"],
            "nonuniformity_ss": nom_ss["nonuniformity"],
            "nonuniformity_ss_mc_max": mc["nonuniformity_max"],
            "nonuniformity_ss_taps_2_5": nom_ss["nonuniformity_2_5"],
            "slew_ss_mean_s": nom_ss["slew_mean_s"], "slew_ss_max_s": nom_ss["slew_max_s"]}


def _line(label: str, r: dict) -> str:
    d = " ".join(f"{x * 1e12:.1f}" for x in r["tap_delays_s"][:5])
    return (f"{label}: mean tap {r['mean_tap_delay_s'] * 1e12:.2f} ps (taps 1..5: {d} ps), "
            f"max/min {r['nonuniformity']:.3f} (taps 2..5: {r['nonuniformity_2_5']:.3f}), slew mean {r['slew_mean_s'] * 1e12:.1f} ps "
            f"max {r['slew_max_s'] * 1e12:.1f} ps, {r['seconds']:.2f} s")


def element_sites(names=ELEMENTS) -> dict[str, int]:
    """Each element's width in sites of the slice template (compacted from its stick file)."""
    from omsticks import catalog
    from omsticks.layout import compact, template
    site = template.get("slice").site
    out = {}
    for spec in catalog.cells(list(names)):
        w = compact.compact(spec.dir / f"{spec.name}.stk").width
        out[spec.name] = round(w / site)
    return out


def elements_study(samples: int, jobs: int, seed0: int, root: Path, say=print,
                   corners=ELEM_CORNERS, gates: int = ELEM_GATES, bias_sweep=BIAS_SWEEP) -> dict:
    """The CDL elements compared: nominal chains at ``corners``, the step check at tt, one gate
    a tap and rl_cdlcs over ``bias_sweep`` (VBN/VDD) at tt and ss, mismatch at ss, width."""
    t0 = time.monotonic()
    corners = tuple(corners)
    bias_sweep = tuple(sorted(set(bias_sweep) | {1.0}, reverse=True))
    light_corners = tuple(c for c in LIGHT_CORNERS if c in corners)
    ex = wtac.extract_all(root, names=("rl_switch",) + ELEMENTS)
    nom, mcs, errs = {el: {} for el in ELEMENTS}, {}, {}
    runs = [(el, c, "nominal", ELEM_STEP) for el in ELEMENTS for c in corners]
    runs += [(el, c, "light", ELEM_STEP) for el in ELEMENTS for c in light_corners]
    runs += [(el, c, f"bias{f:g}", ELEM_STEP) for el in chain.BIASED if el in ELEMENTS
             for c in light_corners for f in bias_sweep if f != 1.0]

    def one(k, t_end=None):
        el, c, name, step = k
        bias = f"{{{name[4:]}*vdd}}" if name.startswith("bias") else chain.BIAS_DEFAULT
        # a starved chain is slower: the window grows with the bias's delay (run_line doubles it)
        if t_end is None:
            t_end = element_window(el) * (3 if name.startswith("bias") else 1)
        return run_line(ex, el, c, root / "runs" / f"el_{el}_{c}", name, gates=LIGHT_GATES if name == "light" else gates,
                        t_end=t_end, step=step, bias=bias)

    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {k: pool.submit(one, k) for k in runs}
        got = {k: f.result() for k, f in futs.items()}
        # the step check: each element at tt again with the fine step, up to 100 ps past the
        # coarse run's last tap (a fine step over the whole window costs four times as much)
        fine = {}
        if "tt" in corners:
            for el in ELEMENTS:
                r = got[(el, "tt", "nominal", ELEM_STEP)]
                k = (el, "tt", "nominal_fine", STEP_FINE)
                fine[k] = pool.submit(one, k, wtac.T_FIRE + sum(r["tap_delays_s"]) + 100e-12)
        got.update({k: f.result() for k, f in fine.items()})
    sweep_out = {}
    for el in (e for e in ELEMENTS if e in chain.BIASED):
        sweep_out[el] = {}
        for c in light_corners:
            pts = []
            for f in bias_sweep:
                r = got[(el, c, "nominal", ELEM_STEP)] if f == 1.0 else got[(el, c, f"bias{f:g}", ELEM_STEP)]
                pts.append({"vbn_over_vdd": f, "mean_tap_delay_s": r["mean_tap_delay_s"],
                            "mean_tap_delay_2_5_s": r["mean_tap_delay_2_5_s"], "nonuniformity": r["nonuniformity"],
                            "slew_max_s": r["slew_max_s"]})
            sweep_out[el][c] = pts
            say(f"{el} {c} over VBN/VDD: " + ", ".join(
                f"{p['vbn_over_vdd']:g}: {p['mean_tap_delay_s'] * 1e12:.1f} ps (slew {p['slew_max_s'] * 1e12:.0f} ps)"
                for p in pts))
    light = {el: {c: got[(el, c, "light", ELEM_STEP)] for c in light_corners} for el in ELEMENTS}
    for el in ELEMENTS:
        say(f"{el} with {LIGHT_GATES} gate a tap: " + ", ".join(
            f"{c} mean tap {light[el][c]['mean_tap_delay_s'] * 1e12:.2f} ps (taps 2..5 "
            f"{light[el][c]['mean_tap_delay_2_5_s'] * 1e12:.2f} ps)" for c in light_corners))
    for el in ELEMENTS:
        for c in corners:
            nom[el][c] = r = got[(el, c, "nominal", ELEM_STEP)]
            say(_line(f"{el} {c} nominal, {gates} gates a tap", r))
    step_check = {}
    if "tt" in corners:
        for el in ELEMENTS:
            f = got[(el, "tt", "nominal_fine", STEP_FINE)]
            step_check[el] = max(abs(a - b) for a, b in zip(f["tap_delays_s"], nom[el]["tt"]["tap_delays_s"]))
        say("step check at tt, largest tap-delay difference "
            f"{ELEM_STEP * 1e12:g} ps vs {STEP_FINE * 1e12:g} ps steps: "
            + ", ".join(f"{el} {d * 1e12:.3f} ps" for el, d in step_check.items()))
    if "ss" in corners:
        for el in ELEMENTS:
            mcs[el], errs[el] = monte_carlo(ex, el, "ss", root / "runs" / f"el_{el}_ss", samples, seed0, jobs,
                                            window_for(nom[el]["ss"]), gates=gates)
            m = mcs[el]
            say(f"{el} ss MC ({gates} gates a tap): {m['samples']}/{samples} samples ({len(errs[el])} errors), "
                f"tap sigma/mean {m['tap_sigma_over_mean_mean']:.3%} (max {m['tap_sigma_over_mean_max']:.3%}), "
                f"mean tap {m['mean_tap_delay_s'] * 1e12:.2f} ps, {m['seconds_per_sample_mean']:.2f} s/sample")
    sites = element_sites()
    summary = {}
    for el in ELEMENTS:
        s = {"sites": sites[el], "devices": None}
        for c in corners:
            r = nom[el][c]
            s[c] = {"mean_tap_delay_s": r["mean_tap_delay_s"], "mean_tap_delay_2_5_s": r["mean_tap_delay_2_5_s"],
                    "nonuniformity": r["nonuniformity"],
                    "nonuniformity_2_5": r["nonuniformity_2_5"], "slew_mean_s": r["slew_mean_s"],
                    "slew_max_s": r["slew_max_s"]}
        if el in mcs:
            s["ss_mismatch_tap_sigma_over_mean"] = mcs[el]["tap_sigma_over_mean_mean"]
            s["ss_mismatch_tap_sigma_over_mean_max"] = mcs[el]["tap_sigma_over_mean_max"]
            s["ss_mc_samples"] = mcs[el]["samples"]
        s["light"] = {c: {"mean_tap_delay_s": light[el][c]["mean_tap_delay_s"],
                          "mean_tap_delay_2_5_s": light[el][c]["mean_tap_delay_2_5_s"]} for c in light_corners}
        s["devices"] = sum(1 for l in Path(ex[el].netlist).read_text().splitlines()
                           if l[:1] in "Xx" and ("sg13_lv_nmos" in l or "sg13_lv_pmos" in l))
        summary[el] = s
    return {"elements": list(ELEMENTS), "gates_per_tap": gates, "load": ELEM_LOAD, "taps": NTAPS,
            "figure_taps": list(FIG_TAPS), "corners": list(corners), "step_s": ELEM_STEP,
            "step_check": {"fine_step_s": STEP_FINE, "max_tap_delay_diff_s": step_check},
            "drive": f"ideal ramp at TAP0 at {wtac.T_FIRE:.3g} s, {wtac.T_EDGE:.3g} s rise "
                     f"(dual rail: and its complement falling on {chain.F_NODE}0); chain: omsticks.race.chain.chain_lines",
            "tap_delay": "t50(TAPk) - t50(TAPk-1), rising edge; unevenness: max/min over taps 1..5 (and 2..5); "
                         "slew: 10-90 % rise time at the switch gates",
            "netlists": {n: wtac.netlist_digest(ex[n].netlist) for n in ("rl_switch",) + ELEMENTS},
            "nominal": [{"element": el, "corner": c, **nom[el][c]} for el in ELEMENTS for c in corners],
            "bias_sweep": {"corners": list(light_corners), "vbn_over_vdd": list(bias_sweep),
                           "gates_per_tap": gates, "elements": sweep_out},
            "light_gates_per_tap": LIGHT_GATES,
            "nominal_light": [{"element": el, "corner": c, **light[el][c]} for el in ELEMENTS for c in light_corners],
            "mc_ss": {el: {"models": "mos_ss_mismatch (MOS mismatch, agauss per instance)", **mcs[el],
                           "errors": errs[el]} for el in mcs},
            "summary": summary, "samples_asked": samples, "seed0": seed0, "jobs": jobs,
            "seconds": time.monotonic() - t0}


def study(samples: int = 100, jobs: int = 2, seed0: int = 1, root: Path = RUNS, say=print,
          elements: bool = True, elem_samples: int | None = None, elem_corners=ELEM_CORNERS,
          bias_sweep=BIAS_SWEEP) -> dict:
    t0 = time.monotonic()
    ex = wtac.extract_all(root, names=("rl_cdl", "rl_switch"))
    nom = {}
    for c in ("tt", "ss"):
        nom[("rl_cdl", c)] = r = run_line(ex, "rl_cdl", c, root / "runs" / f"rl_cdl_{c}", "nominal")
        say(_line(f"rl_cdl {c} nominal", r))
    sol = solve_length(ex, nom[("rl_cdl", "tt")]["mean_tap_delay_s"], root / "runs" / "solve")
    L = sol["length_m"]
    say(f"rppd solve: length {L * 1e6:.3f} um (w {rppd_default_w() * 1e6:g} um), tt mean tap "
        f"{sol['got_s'] * 1e12:.2f} ps vs rl_cdl {sol['target_s'] * 1e12:.2f} ps ({sol['rel_err']:+.2%}, "
        f"{sol['runs']} runs)")
    for c in ("tt", "ss"):
        nom[("rppd", c)] = r = run_line(ex, "rppd", c, root / "runs" / f"rppd_{c}", "nominal", length=L)
        say(_line(f"rppd {c} nominal (schematic-level resistor, {res_section(c)})", r))
    mcs, errs = {}, {}
    for line in ("rl_cdl", "rppd"):
        mcs[line], errs[line] = monte_carlo(ex, line, "ss", root / "runs" / f"{line}_ss", samples, seed0, jobs,
                                            window_for(nom[(line, "ss")]), length=L if line == "rppd" else None)
        m = mcs[line]
        say(f"{line} ss MC: {m['samples']}/{samples} samples ({len(errs[line])} errors), tap sigma/mean "
            f"{m['tap_sigma_over_mean_mean']:.3%} (max {m['tap_sigma_over_mean_max']:.3%}), mean tap "
            f"{m['mean_tap_delay_s'] * 1e12:.2f} ps, {m['seconds_per_sample_mean']:.2f} s/sample "
            f"(max {m['seconds_per_sample_max']:.2f})")
    secs = res_sections()
    data = {
        "taps": NTAPS, "figure_taps": list(FIG_TAPS), "load": LOAD,
        "drive": f"ideal ramp at TAP0, {wtac.T_EDGE:.3g} s rise",
        "tap_delay": "t50(TAPk) - t50(TAPk-1), rising edge; slew: 10-90 % rise time at the switch gate",
        "netlists": {n: wtac.netlist_digest(ex[n].netlist) for n in ("rl_cdl", "rl_switch")},
        "rppd": {"level": "schematic-level resistor (kit rppd subcircuit); no layout: the stick format has no resistor",
                 "w_m": rppd_default_w(), "length_m": L,
                 "sections": {c: res_section(c) for c in ("tt", "ss")},
                 "rsh_rppd_in_section": {c: secs[res_section(c)].get("rsh_rppd") for c in ("tt", "ss")},
                 "mismatch_models": "res_*_mismatch (resistors_mod_mismatch.lib): per-instance gauss draws, "
                                    "redrawn by .option seed; res_typ_stat (resistors_stat.lib) draws one global "
                                    "value for all instances (process, not mismatch) and has no ss variant: not used"},
        "solver": {k: v for k, v in sol.items() if k != "result"},
        "nominal": [{"line": l, "corner": c, **r} for (l, c), r in nom.items()],
        "mc_ss": {l: {"models": MC_SECTIONS[l], **mcs[l], "errors": errs[l]} for l in mcs},
        "spread_ss": {l: spread(nom[(l, "tt")], nom[(l, "ss")], mcs[l]) for l in mcs},
        "samples_asked": samples, "seed0": seed0, "jobs": jobs,
        "seconds_per_sample": {l: mcs[l]["seconds_per_sample_mean"] for l in mcs},
        "seconds": time.monotonic() - t0,
    }
    data["supports"] = verdict(data["spread_ss"])
    if elements:
        data["elements"] = elements_study(elem_samples or samples, jobs, seed0, root, say, corners=elem_corners,
                                          bias_sweep=bias_sweep)
    data["seconds"] = time.monotonic() - t0
    return data


def print_elements(el: dict, say=print) -> None:
    say(f"CDL elements, {el['load']}:")
    for name, s in el["summary"].items():
        cs = ", ".join(f"{c} {s[c]['mean_tap_delay_s'] * 1e12:.1f} ps (taps 2..5 {s[c]['mean_tap_delay_2_5_s'] * 1e12:.1f}, "
                       f"max/min {s[c]['nonuniformity']:.3f}, 2..5 {s[c]['nonuniformity_2_5']:.3f}, "
                       f"slew {s[c]['slew_max_s'] * 1e12:.1f} ps)" for c in el["corners"])
        mm = (f"; ss sigma/mean {s['ss_mismatch_tap_sigma_over_mean']:.3%} ({s['ss_mc_samples']} samples)"
              if "ss_mc_samples" in s else "")
        say(f"  {name}: {s['sites']} sites, {s['devices']} transistors; {cs}{mm}")


def verdict(sp: dict) -> dict:
    """Which line spreads less at ss, figure by figure (smaller magnitude wins)."""
    keys = {"corner_shift": lambda s: abs(s["corner_shift"]),
            "mismatch": lambda s: s["mismatch_tap_sigma_over_mean"],
            "nonuniformity": lambda s: s["nonuniformity_ss"],
            "slew": lambda s: s["slew_ss_max_s"]}
    return {k: min(sp, key=lambda l: f(sp[l])) for k, f in keys.items()}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m omsticks.race.cdl", description=__doc__.split("\n")[0])
    ap.add_argument("--samples", type=int, default=100, help="Monte Carlo samples per line at ss")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--out", default=str(OUT / "cdl.json"))
    ap.add_argument("--root", default=str(RUNS), help="folder for extraction and ngspice runs")
    ap.add_argument("--elem-samples", type=int, default=None,
                    help="Monte Carlo samples per CDL element at ss (default: --samples)")
    ap.add_argument("--elem-corners", nargs="+", default=list(ELEM_CORNERS), choices=ELEM_CORNERS,
                    help="corners of the CDL element comparison (mismatch needs ss, the step check tt)")
    ap.add_argument("--bias-sweep", nargs="+", type=float, default=list(BIAS_SWEEP),
                    help="rl_cdlcs's VBN as fractions of VDD, at tt and ss (1 is always run)")
    ap.add_argument("--part", choices=("all", "elements"), default="all",
                    help="'elements': only the CDL elements, written into the existing --out file "
                         "(its rppd comparison kept)")
    a = ap.parse_args(argv)
    if a.samples < 2 or a.jobs < 1 or (a.elem_samples is not None and a.elem_samples < 2):
        ap.error("--samples and --elem-samples must be >= 2 and --jobs >= 1")
    p = Path(a.out)
    try:
        if a.part == "elements":
            if not p.is_file() or "spread_ss" not in json.loads(p.read_text()):
                print(f"cdlstudy: --part elements writes into {p}, which holds no whole study: run without --part first")
                return 2
            data = json.loads(p.read_text())
            data["elements"] = elements_study(a.elem_samples or a.samples, a.jobs, a.seed, Path(a.root),
                                              corners=a.elem_corners, bias_sweep=a.bias_sweep)
        else:
            data = study(a.samples, a.jobs, a.seed, Path(a.root), elem_samples=a.elem_samples,
                         elem_corners=a.elem_corners, bias_sweep=a.bias_sweep)
    except ToolError as e:
        print(f"cdlstudy: {e}")
        return 2
    print_elements(data["elements"])
    for l, s in data["spread_ss"].items():
        print(f"{l} spread at ss: corner shift {s['corner_shift']:+.2%}, mismatch sigma/mean "
              f"{s['mismatch_tap_sigma_over_mean']:.3%}, max/min {s['nonuniformity_ss']:.3f} "
              f"(taps 2..5: {s['nonuniformity_ss_taps_2_5']:.3f}), "
              f"slew max {s['slew_ss_max_s'] * 1e12:.1f} ps")
    print(f"smaller spread at ss: {data['supports']}")
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps(data, indent=2) + "\n")
    print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
