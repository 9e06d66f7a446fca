"""The WTAC on Magic-extracted netlists: extraction of the race cells, the skew deck, the skew search.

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

The Monte Carlo study is ``omsticks.race.mc``; the command line is ``python -m omsticks.race``.
Every number written comes from a simulation run here; nothing is typed in.
"""
from __future__ import annotations

import concurrent.futures as cf
import json
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from omsticks import kit
from omsticks.signoff.tools import kit_env, need_tool
from omsticks.errors import ToolError
from omsticks.signoff.spice import CORNERS, MODEL_LIB, RSHUNT, parse_measures, write_spiceinit

from omsticks.paths import ROOT
OUT = ROOT / "build" / "lab2"
CELLS = ("rl_wtac", "rl_switch", "rl_cdl", "rl_term")
PAD = 6              # off switches per race line besides the firing ones (a column of 8)
T_PRE = 300e-12      # CLK (precharge off) rises here
T_FIRE = 400e-12     # first switch gate ramp starts here
T_EDGE = 20e-12      # gate ramp rise time
WINDOW = 1.5e-9      # time given to the WTAC after the last relevant gate
HI, LO = 0.8, 0.2    # decided levels, fractions of vdd
SKEW_STEP = 0.5e-12  # ngspice step of the skew search (races within a picosecond)


# ----------------------------------------------------------------------------- netlists
@dataclass
class Extracted:
    name: str
    netlist: Path
    ports: list[str]


def extract_stk(stk: Path, out: Path) -> Extracted:
    """Compact one stick file (cell named as the file) and extract it with Magic."""
    from omsticks.layout import compact
    stk = Path(stk)
    name = stk.stem
    d = Path(out) / name
    c = compact.compact(stk)
    gds = d / f"{name}.gds"
    compact.write_gds(c.layout, gds)
    return extract_gds(gds, name, d / "pex")


def extract_gds(gds: Path, name: str, run_dir: Path) -> Extracted:
    from omsticks.signoff.pex import extract_magic
    px = extract_magic(gds, name, run_dir, cell=name)
    if not px.ok:
        raise ToolError(f"{name}: extraction failed: {px.reason}")
    return Extracted(name, Path(px.outputs["netlist"]), list(px.outputs["ports"]))


def extract_all(out: Path = OUT, names=CELLS) -> dict[str, Extracted]:
    """Compact each cell from its stick file and extract it with Magic (parasitic caps)."""
    from omsticks import catalog
    res = {}
    for spec in catalog.cells(list(names)):
        d = Path(out) / "cells"
        catalog.build(spec, d)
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


_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def coupling(path: Path, net: str = "CLK") -> dict[str, float]:
    """Capacitance (F) between ``net`` and every other net of an extracted netlist, summed
    over its capacitors (Magic's ``ext2spice cthresh 0`` writes one per pair of nets)."""
    import re
    out: dict[str, float] = {}
    for l in Path(path).read_text(errors="replace").splitlines():
        t = l.split()
        if len(t) < 4 or t[0][0] not in "Cc" or net not in t[1:3] or t[1] == t[2]:
            continue
        m = re.fullmatch(r"([0-9.eE+-]+)([afpnum]?)F?", t[3])
        if not m:
            raise ToolError(f"{path}: cannot read the capacitor value {t[3]!r}")
        other = t[2] if t[1] == net else t[1]
        out[other] = out.get(other, 0.0) + float(m.group(1)) * _SCALE.get(m.group(2), 1.0)
    return out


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
# ----------------------------------------------------------------------------- ngspice
def run_ngspice(body: str, corner: str, run_dir: Path, name: str, seed: int | None = None,
                timeout: float = 600, optional: tuple[str, ...] = ()) -> dict:
    """One ngspice process; ``seed`` selects the corner's _mismatch section and its draw.
    Every ``.meas`` must give a value except those named in ``optional`` (a line crossing
    that may not happen): those are left out of ``meas`` when they fail."""
    if corner not in CORNERS:
        raise ToolError(f"unknown corner '{corner}' (one of {', '.join(CORNERS)})")
    c = CORNERS[corner]
    section = c.section + ("_mismatch" if seed is not None else "")
    models = kit.kit_file(kit.MODELS_DIR) / MODEL_LIB
    run_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_dir)
    head = f"* {name} at {corner} ({section}, {c.vdd} V, {c.temp} C)\n{RSHUNT}\n"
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
    failed = {k: v for k, v in failed.items() if k not in optional}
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


# ----------------------------------------------------------------------------- results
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
            "clk_coupling_f": coupling(ex["rl_wtac"].netlist, "CLK"),
            "seconds": time.monotonic() - t0}
