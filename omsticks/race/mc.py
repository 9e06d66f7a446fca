"""Mismatch Monte Carlo of a race on the Magic-extracted cells (Lab 2's extension).

``python -m omsticks.race mc [--samples N] [--corners ...] [--delays ...] [--sizing unit sized]
[--search worst|full|fixed] [--jobs N] [--budget MIN] [--decided-after N]``
    Monte Carlo with the kit's ``mos_<corner>_mismatch`` sections, one ngspice process per
    sample with its own ``.option seed``.  A race (``Pattern``) is, for each of up to five
    inputs, its line (TL/FL), its CDL tap and its value, plus the termination on the tap
    after the last input; the right winner is the line whose first firing switch (or the
    termination) comes first.  By default each point races its *worst* pattern: the pattern
    search (``search_worst``) first races the candidate patterns of 1..5 inputs once without
    mismatch, ranks them and bisects the worst for the smallest tap delay at which they are
    still right; each corner and switch sizing then runs the pattern that needs the largest
    (``--search fixed``: the first studies' {A..E} = {0,1,1,1,1} on taps 1..5, termination
    on TL at tap 6).  Switch sizings (``SIZINGS``): ``unit`` (rl_switch on every tap, rl_term)
    and ``sized`` (stronger switches on the early taps, a weaker termination: the sized
    library cells).  Tap delays: ideal ramps ``d`` apart (``--delays`` in ps) and real
    chains of an extracted CDL element (``cdl`` for rl_cdl, or an element's name from
    ``omsticks.race.chain.ELEMENTS``, e.g. ``rl_cdldr``), both made by ``tap_lines``.  Reports the
    failure count, rate and its 95 % Wilson interval per corner, tap delay and sizing.
    Writes ``build/lab2/mc.json`` (with the search) and ``build/lab2/search.json``
    (``mc.partial.json`` every minute while it runs).  The full run is the default,
    >= 500 samples per point (``FULL_SAMPLES``); it runs unattended for hours: samples go
    seed by seed over all points, each finished sample (and each nominal search race) is
    kept beside its deck (keyed by deck, seed and the extracted netlists' digests) so a
    stopped run resumes where it was, an ngspice failure is counted under ``errors`` (not as
    a pass or a failure), ``--budget`` stops starting samples after that many minutes (the
    JSON says so and gives the count per point; ``full_run`` is true only with >= 500 at
    every point), and ``--decided-after N`` stops a point whose 95 % interval lies wholly
    above the 0.5 % aim after N samples.

``python -m omsticks.race search``
    the pattern search alone (``build/lab2/search.json``).

``python -m omsticks.race plot``
    ``build/lab2/mc.png`` from ``build/lab2/mc.json`` (failure rate against tap delay per
    corner and sizing, with the 95 % intervals); ``mc`` writes it too.
"""
from __future__ import annotations

import concurrent.futures as cf
import hashlib
import itertools
import json
import math
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.race import chain as cdlchain
from omsticks.race.wtac import (CELLS, OUT, SKEW_STEP, T_FIRE, T_PRE, WINDOW, Extracted, _decide, _inst, _ramp,
                                 _wtac_lines, netlist_digest, run_ngspice)

FULL_SAMPLES = 500
# Monte Carlo step: 2 ps gave the same winner as 0.5 ps in 360 of 360 paired samples
# (tt/ss/ff, tap delays 5-40 ps, the contested points included) at a quarter of the time;
# every mc run re-checks it (``step_check`` in mc.json: the most contested point of each
# corner re-run at SKEW_STEP, disagreements counted).
MC_STEP = 2e-12


# ----------------------------------------------------------------------------- patterns
LINES = ("TL", "FL")
INPUT_NAMES = "ABCDE"
MAX_INPUTS = len(INPUT_NAMES)


@dataclass(frozen=True)
class Pattern:
    """One race: for each input (A, B, ... in order) its line ('TL'|'FL'), its CDL tap
    (1..) and its value (1: the switch fires when its tap rises; 0: its gate stays at VSS,
    the switch only loads its line), and the termination (line, tap), which always fires.

    The right winner is the line whose first firing switch (the termination included)
    comes first; the WTAC reports it as 'T' (TL fell first: OUT high) or 'F'."""
    inputs: tuple[tuple[str, int, int], ...]
    term: tuple[str, int]

    def __post_init__(self):
        if not 1 <= len(self.inputs) <= MAX_INPUTS:
            raise ValueError(f"pattern: 1..{MAX_INPUTS} inputs, got {len(self.inputs)}")
        for line, tap, val in self.inputs:
            if line not in LINES or val not in (0, 1) or tap < 1:
                raise ValueError(f"pattern: bad input {(line, tap, val)}")
        if self.term[0] not in LINES or self.term[1] <= max(t for _, t, _ in self.inputs):
            raise ValueError(f"pattern: the termination {self.term} must come after every input tap")
        first = min(t for _, t, _ in self.firing())
        if len({l for l, t, _ in self.firing() if t == first}) > 1:
            raise ValueError(f"pattern {self.label()}: both lines fire first at tap {first} (no race)")

    @classmethod
    def of(cls, inputs: dict, term) -> "Pattern":
        """From ``{'A': (line, tap, value), ...}`` and ``(line, tap)``."""
        return cls(tuple(tuple(inputs[k]) for k in sorted(inputs)), tuple(term))

    @property
    def taps(self) -> int:
        """The tap count: the CDL taps of the inputs (the termination sits on the next)."""
        return max(t for _, t, _ in self.inputs)

    def firing(self) -> list[tuple[str, int, str]]:
        """(line, tap, who) of every switch that fires, the termination included."""
        out = [(l, t, INPUT_NAMES[i]) for i, (l, t, v) in enumerate(self.inputs) if v]
        return out + [(self.term[0], self.term[1], "term")]

    def correct(self) -> str:
        """'T' or 'F': the line whose first firing switch comes first."""
        line, _, _ = min(self.firing(), key=lambda f: f[1])
        return line[0]

    def failed(self, decided: str) -> bool:
        """A decision ('T'|'F'|'?') that is not the right winner is a failure."""
        return decided != self.correct()

    def label(self) -> str:
        """e.g. 'f1 F2 T3 T4 F5 +T6': an input per tap, upper case fires, lower case is 0;
        the termination after '+'."""
        ins = " ".join(f"{l[0] if v else l[0].lower()}{t}" for l, t, v in self.inputs)
        return f"{ins} +{self.term[0][0]}{self.term[1]}"

    def as_json(self) -> dict:
        return {"label": self.label(), "taps": self.taps, "correct": self.correct(),
                "inputs": {INPUT_NAMES[i]: list(x) for i, x in enumerate(self.inputs)},
                "termination": list(self.term)}

    @classmethod
    def from_json(cls, j: dict) -> "Pattern":
        return cls.of({k: tuple(v) for k, v in j["inputs"].items()}, tuple(j["termination"]))


# The fixed pattern of the first studies: {A..E} = {0,1,1,1,1}; FL: A (off), B, E; TL: C, D
# and the termination (two later switches plus the termination on TL against B on FL).
PATTERN = {"A": ("FL", 1, 0), "B": ("FL", 2, 1), "C": ("TL", 3, 1), "D": ("TL", 4, 1), "E": ("FL", 5, 1)}
TERM = ("TL", 6)
FIXED = Pattern.of(PATTERN, TERM)


def enumerate_patterns(n: int, full: bool = False) -> list[Pattern]:
    """The patterns of ``n`` inputs on taps 1..n (one input a tap), termination on tap n+1.

    ``full``: every line and value of every input and both termination lines (4^n * 2).
    Otherwise only the candidates for the worst pattern, by dominance: the right line X
    has its first firing switch at tap k; every tap before k is an input at 0 on X (an off
    switch loads its line: on X it slows X, on the other line Y it would slow Y); every tap
    after k either fires on Y (pulls Y down: worse for X than off on Y) or is off on X (loads
    X: worse than firing on X).  The termination is kept on either line: on Y it pulls Y
    down, on X it loads X (a weak termination firing after the decision is mostly load).
    That leaves 4 * (2^n - 1) patterns, both lines as X.  ``tests/test_patterns`` checks on
    a monotone discharge model that the worst of these is the worst of all."""
    if not 1 <= n <= MAX_INPUTS:
        raise ValueError(f"enumerate_patterns: 1..{MAX_INPUTS} inputs, got {n}")
    out = []
    if full:
        for code in itertools.product(range(4), repeat=n):
            ins = tuple((LINES[c % 2], t + 1, c // 2) for t, c in enumerate(code))
            for tl in LINES:
                try:
                    out.append(Pattern(ins, (tl, n + 1)))
                except ValueError:
                    pass          # no race (cannot happen with one input a tap; kept for safety)
        return out
    for x, y in (("TL", "FL"), ("FL", "TL")):
        for k in range(1, n + 1):
            for later in itertools.product((0, 1), repeat=n - k):     # 1: fires on Y, 0: off on X
                ins = [(x, t, 0) for t in range(1, k)] + [(x, k, 1)]
                ins += [(y, k + 1 + i, 1) if f else (x, k + 1 + i, 0) for i, f in enumerate(later)]
                out += [Pattern(tuple(ins), (y, n + 1)), Pattern(tuple(ins), (x, n + 1))]
    return out


# ----------------------------------------------------------------------------- switch sizing
# Which switch cell sits on each tap (sizing by trigger position, issue 15; the load
# compensation of Fig. 9 of "Race Logic Architecture (RALA)"): early switches stronger, a
# weaker termination.  'unit' is the library's plain rl_switch everywhere.  ``balanced``
# shapes the lines' capacitance: every tap (and the termination) also carries the same
# cell, gate at VSS, on the other line, so both lines always carry the same drains and an
# input at 0 no longer loads one line only.  The one place to change a sizing; every cell
# named here is a library cell with its own sign-off.
SIZINGS: dict[str, dict] = {
    "unit": {"switch": ("rl_switch",) * MAX_INPUTS, "term": "rl_term", "balanced": False},
    "sized": {"switch": ("rl_switch_4", "rl_switch_4", "rl_switch_2", "rl_switch_2", "rl_switch"),
              "term": "rl_term_w", "balanced": False},
    "unit-bal": {"switch": ("rl_switch",) * MAX_INPUTS, "term": "rl_term", "balanced": True},
    "sized-bal": {"switch": ("rl_switch_4", "rl_switch_4", "rl_switch_2", "rl_switch_2", "rl_switch"),
                  "term": "rl_term_w", "balanced": True},
}


def switch_cell(sizing: str, tap: int) -> str:
    """The switch cell on ``tap`` (1..) under ``sizing``; taps past the table keep its last cell."""
    sw = SIZINGS[sizing]["switch"]
    return sw[min(tap, len(sw)) - 1]


def race_cells(sizings=("unit",), delays=()) -> tuple[str, ...]:
    """Every cell a race deck of these sizings and tap delays needs (for ``wtac.extract_all``):
    the chain delays add their CDL element."""
    names = list(CELLS)
    for s in sizings:
        names += list(SIZINGS[s]["switch"]) + [SIZINGS[s]["term"]]
    names += [chain_of(d) for d in delays if chain_of(d)]
    return tuple(dict.fromkeys(names))


# ----------------------------------------------------------------------------- decks


def chain_of(delay) -> str | None:
    """The CDL element a tap delay names (``'cdl'`` is rl_cdl; any of ``chain.ELEMENTS``),
    or None for ideal taps (a delay in seconds)."""
    if not isinstance(delay, str):
        return None
    element = "rl_cdl" if delay == "cdl" else delay
    if element not in cdlchain.ELEMENTS:
        raise ToolError(f"tap delay {delay!r}: neither a number of ps nor a CDL element "
                        f"(cdl, {', '.join(cdlchain.ELEMENTS)})")
    return element


def tap_lines(ex: dict[str, Extracted], delay, n: int) -> tuple[list[str], float]:
    """The CDL taps TAP1..TAPn: deck lines and the time the last one has fired by.

    The one place the taps are made: ``delay`` in seconds gives ideal ramps ``delay`` apart
    (TAP1 at T_FIRE); a chain delay (``chain_of``) a chain of n extracted cells of that CDL
    element started at TAP0 (``omsticks.race.chain.chain_lines``, which includes the
    element's netlist and bounds the last tap at ss)."""
    element = chain_of(delay)
    if element:
        return cdlchain.chain_lines(ex, element, n, T_FIRE)
    lines = []
    for k in range(1, n + 1):
        lines.append(_ramp(f"TAP{k}", T_FIRE + (k - 1) * delay))
    return lines, T_FIRE + (n - 1) * delay


MARGIN_LEVELS = (0.8, 0.5)   # fractions of vdd at which the lines' fall times are compared


def race_deck(ex: dict[str, Extracted], delay, pattern: Pattern = FIXED, sizing: str = "unit",
              step: float = MC_STEP, margins: bool = False) -> tuple[str, float]:
    """Deck body for one race: the pattern's switches (the sizing's cell on each tap) and
    termination on TL/FL, the taps from ``tap_lines``, the WTAC; ``margins`` adds the times
    each line falls through MARGIN_LEVELS (measures that may fail: a line may not fall)."""
    n = pattern.term[1]
    cells = {"rl_wtac", SIZINGS[sizing]["term"]} | {switch_cell(sizing, t) for _, t, _ in pattern.inputs}
    lines = [f".include {ex[c].netlist}" for c in sorted(cells)]
    lines += ["Vdd VDD 0 {vdd}", "Vss VSS 0 0", _ramp("CLK", T_PRE)]
    taps, t_last = tap_lines(ex, delay, n)
    lines += taps
    for i, (line, tap, val) in enumerate(pattern.inputs):
        gate = f"TAP{tap}" if val else "VSS"
        lines.append(_inst(f"s{INPUT_NAMES[i]}", ex[switch_cell(sizing, tap)],
                           {"RL": line, "CLK": gate, "VDD": "VDD", "VSS": "VSS"}))
    lines.append(_inst("term", ex[SIZINGS[sizing]["term"]],
                       {"RL": pattern.term[0], "CLK": f"TAP{n}", "VDD": "VDD", "VSS": "VSS"}))
    if SIZINGS[sizing]["balanced"]:      # the same drains on the other line, gates at VSS
        other = {"TL": "FL", "FL": "TL"}
        for i, (line, tap, _) in enumerate(pattern.inputs):
            lines.append(_inst(f"b{INPUT_NAMES[i]}", ex[switch_cell(sizing, tap)],
                               {"RL": other[line], "CLK": "VSS", "VDD": "VDD", "VSS": "VSS"}))
        lines.append(_inst("bterm", ex[SIZINGS[sizing]["term"]],
                           {"RL": other[pattern.term[0]], "CLK": "VSS", "VDD": "VDD", "VSS": "VSS"}))
    lines += _wtac_lines(ex)
    t_end = t_last + WINDOW
    lines += [f".tran {step * 1e12:g}p {t_end:.6e}",
              f".meas tran vout FIND v(OUT) AT={t_end - 1e-12:.6e}",
              f".meas tran voutb FIND v(OUTB) AT={t_end - 1e-12:.6e}"]
    if margins:
        for line in LINES:
            for lv in MARGIN_LEVELS:
                lines.append(f".meas tran t{line.lower()}{int(lv * 100)} WHEN v({line})={{{lv}*vdd}} FALL=1")
    if chain_of(delay):
        lines += ["* tap delay of the chain, TAP1 to TAP5 over four taps",
                  ".meas tran tap4 TRIG v(TAP1) VAL={vdd/2} RISE=1 TARG v(TAP5) VAL={vdd/2} RISE=1"]
    return "\n".join(lines) + "\n", t_end


def mc_deck(ex: dict[str, Extracted], delay, step: float = MC_STEP, pattern: Pattern = FIXED,
            sizing: str = "unit") -> tuple[str, float]:
    """Deck body for one MC sample; ``delay`` in seconds (ideal taps) or a chain (``chain_of``);
    ``step`` the largest ngspice time step."""
    return race_deck(ex, delay, pattern, sizing, step)


def margin_names() -> tuple[str, ...]:
    return tuple(f"t{l.lower()}{int(lv * 100)}" for l in LINES for lv in MARGIN_LEVELS)


def lead(pattern: Pattern, meas: dict, t_end: float) -> float:
    """The right line's time lead: the smallest, over MARGIN_LEVELS, of (when the wrong line
    falls through the level) - (when the right line does); a line that never falls counts
    as falling at the deck's end.  Negative: the wrong line falls first."""
    right = "t" + ("tl" if pattern.correct() == "T" else "fl")
    wrong = "t" + ("fl" if pattern.correct() == "T" else "tl")
    out = []
    for lv in MARGIN_LEVELS:
        k = int(lv * 100)
        out.append(meas.get(f"{wrong}{k}", t_end) - meas.get(f"{right}{k}", t_end))
    return min(out)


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


def _tag(delay, sizing: str = "unit", pattern: Pattern = FIXED, step: float = MC_STEP) -> str:
    """A point's folder name: tap delay, sizing, pattern (a short digest), step."""
    t = delay if chain_of(delay) else f"{delay * 1e12:g}ps"
    if sizing != "unit":
        t += f"_{sizing}"
    if pattern != FIXED:
        t += "_p" + hashlib.sha256(pattern.label().encode()).hexdigest()[:8]
    return t + ("" if step == MC_STEP else f"_step{step * 1e12:g}p")


def _nets(ex) -> str:
    """The layouts, not just their paths: the digests of the extracted netlists."""
    return "|".join(netlist_digest(e.netlist) for e in ex.values())


def _mc_sample(ex, corner, delay, seed, run_root, timeout: float = 3600, nets: str | None = None,
               step: float = MC_STEP, sizing: str = "unit", pattern: Pattern = FIXED):
    """One sample: (winner 'T'|'F'|'?'|'E' (ngspice error), seconds, tap4, error text).

    The decision is kept beside the deck (``s<seed>.json``, keyed by the deck's text), so a
    run that was stopped resumes without redoing finished samples."""
    body, _ = mc_deck(ex, delay, step, pattern, sizing)
    d = Path(run_root) / f"mc_{corner}_{_tag(delay, sizing, pattern, step)}"
    if nets is None:
        nets = _nets(ex)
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


def _points(corners, delays, sizings=("unit",)) -> list[tuple]:
    return [(c, d, s) for s in sizings for c in corners for d in delays]


def _pattern(patterns, pt) -> Pattern:
    return FIXED if patterns is None else patterns[pt]


def _summary(corners, delays, results, seed0, samples_asked, sizings=("unit",), patterns=None) -> list[dict]:
    points = []
    for c, d, s in _points(corners, delays, sizings):
        pat = _pattern(patterns, (c, d, s))
        rs = [results[(c, d, s, seed0 + i)] for i in range(samples_asked) if (c, d, s, seed0 + i) in results]
        good = [r for r in rs if r[0] != "E"]
        n = len(good)
        pt = {"corner": c, "taps": chain_of(d) or "ideal",
              "tap_delay_s": None if chain_of(d) else d, "sizing": s,
              "pattern": pat.label(), "tap_count": pat.taps, "correct": pat.correct(),
              "samples": n, "samples_asked": samples_asked,
              "errors": len(rs) - n, "first_error": next((r[3] for r in rs if r[0] == "E"), None)}
        if n:
            fails = sum(1 for w, _, _, _ in good if pat.failed(w))
            lo, hi = wilson(fails, n)
            secs = [t for _, t, _, _ in good]
            pt.update({"failures": fails, "undecided": sum(1 for w, *_ in good if w == "?"),
                       "rate": fails / n, "wilson95": [lo, hi],
                       "sample_seconds_mean": sum(secs) / n, "sample_seconds_max": max(secs)})
        taps = [t4 / 4 for _, _, t4, _ in good if t4 is not None]
        if chain_of(d) and taps:
            m = sum(taps) / len(taps)
            pt["tap_delay_s"] = m
            pt["tap_delay_sigma_s"] = math.sqrt(sum((t - m) ** 2 for t in taps) / max(1, len(taps) - 1))
        points.append(pt)
    return points


def monte_carlo(ex, corners, delays, samples: int, jobs: int = 8, seed0: int = 1,
                run_root: Path = OUT / "runs", budget: float | None = None,
                progress=None, timeout: float = 3600, check_samples: int = 40,
                sizings=("unit",), patterns: dict | None = None, decided_after: int | None = None,
                aim: float = 0.005) -> dict:
    """Failure rate per corner, tap delay and sizing; one process per sample, own seed.

    ``patterns`` maps each point (corner, delay, sizing) to the race it runs (default: the
    fixed {0,1,1,1,1} pattern).  Samples are run seed by seed across all points (so every
    point has about as many when ``budget`` seconds of wall time stop the run early);
    ``progress(done, total, partial)`` is called as samples finish.  A sample ngspice fails
    on is counted under ``errors``, not as a pass or a failure.  ``decided_after``: a point
    whose 95 % Wilson interval lies wholly above ``aim`` after at least that many samples
    gets no more (it misses the aim whatever follows; the JSON gives its count)."""
    t0 = time.monotonic()
    pts = _points(corners, delays, sizings)
    tasks = [(c, d, s, seed0 + i) for i in range(samples) for c, d, s in pts]
    results: dict = {}
    stopped = False
    nets = _nets(ex)
    count: dict = {p: [0, 0] for p in pts}     # finished samples, failures

    def decided(pt) -> bool:
        n, k = count[pt]
        return decided_after is not None and n >= decided_after and wilson(k, n)[0] > aim

    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        it = iter(tasks)
        running: dict = {}
        while True:
            while len(running) < 2 * jobs and not stopped:
                if budget is not None and time.monotonic() - t0 > budget:
                    stopped = True
                    break
                t = next(it, None)
                while t is not None and decided(t[:3]):
                    t = next(it, None)
                if t is None:
                    break
                c, d, s, seed = t
                running[pool.submit(_mc_sample, ex, c, d, seed, run_root, timeout, nets, MC_STEP, s,
                                    _pattern(patterns, (c, d, s)))] = t
            if not running:
                break
            done, _ = cf.wait(running, return_when=cf.FIRST_COMPLETED)
            for f in done:
                t = running.pop(f)
                r = results[t] = f.result()
                if r[0] != "E":
                    count[t[:3]][0] += 1
                    count[t[:3]][1] += _pattern(patterns, t[:3]).failed(r[0])
            if progress:
                progress(len(results), len(tasks), results)
    t_sweep = time.monotonic() - t0
    check = step_check(ex, pts, results, seed0, check_samples, jobs, run_root, timeout, nets, patterns) \
        if check_samples else None
    summ = _summary(corners, delays, results, seed0, samples, sizings, patterns)
    return {"pattern": {k: v[2] for k, v in PATTERN.items()} if patterns is None else "worst per point",
            "lines": {k: v[0] for k, v in PATTERN.items()} | {"termination": TERM[0]} if patterns is None else None,
            "sizings": {s: SIZINGS[s] for s in sizings},
            "full_run": all(p["samples"] >= FULL_SAMPLES for p in summ),
            "stopped_by_budget": stopped, "budget_s": budget, "decided_after": decided_after, "aim": aim,
            "points": summ,
            "step_s": MC_STEP, "step_check": check,
            "seconds": time.monotonic() - t0, "sweep_seconds": t_sweep, "jobs": jobs, "seed0": seed0}


def step_check(ex, pts, results, seed0: int, n: int, jobs: int, run_root, timeout, nets, patterns=None) -> list[dict]:
    """Re-run the first ``n`` seeds of each corner's most contested point (failure rate
    nearest one half) at SKEW_STEP and count the samples whose winner differs from the
    MC_STEP run: the evidence that the coarser Monte Carlo step decides races the same way."""
    picks = []
    for c in dict.fromkeys(p[0] for p in pts):
        best = None
        for pt in (p for p in pts if p[0] == c):
            pat = _pattern(patterns, pt)
            ws = [results[pt + (seed0 + i,)][0] for i in range(n) if pt + (seed0 + i,) in results]
            ws = [w for w in ws if w != "E"]
            if ws:
                r = sum(pat.failed(w) for w in ws) / len(ws)
                if best is None or abs(r - 0.5) < abs(best[1] - 0.5):
                    best = (pt, r)
        if best:
            picks.append(best[0])
    tasks = [pt + (seed0 + i,) for pt in picks for i in range(n) if pt + (seed0 + i,) in results]

    def fine_run(t):
        c, d, s, seed = t
        return _mc_sample(ex, c, d, seed, run_root, timeout, nets, SKEW_STEP, s, _pattern(patterns, t[:3]))

    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        fine = dict(zip(tasks, pool.map(fine_run, tasks)))
    out = []
    for pt in picks:
        c, d, s = pt
        pat = _pattern(patterns, pt)
        ks = [t for t in tasks if t[:3] == pt and fine[t][0] != "E" and results[t][0] != "E"]
        out.append({"corner": c, "taps": chain_of(d) or "ideal", "sizing": s, "pattern": pat.label(),
                    "tap_delay_s": None if chain_of(d) else d, "samples": len(ks),
                    "failures_coarse": sum(pat.failed(results[t][0]) for t in ks),
                    "failures_fine": sum(pat.failed(fine[t][0]) for t in ks),
                    "disagreements": sum(results[t][0] != fine[t][0] for t in ks),
                    "fine_step_s": SKEW_STEP, "fine_sample_seconds_mean": sum(fine[t][1] for t in ks) / max(1, len(ks))})
    return out


# ----------------------------------------------------------------------------- pattern search
SEARCH_HI = 64e-12       # the bisection's upper end (tap delay)
SEARCH_TOL = 1e-12       # ... and its resolution


def _nominal(ex, corner, delay, pattern, sizing, run_root, nets, timeout=600) -> dict:
    """One nominal (no mismatch) race with the lines' fall times: {'winner', 'lead_s',
    'seconds'}; cached beside its deck, keyed by the deck's text and the netlists."""
    body, t_end = race_deck(ex, delay, pattern, sizing, margins=True)
    text = "\n".join(l for l in body.splitlines() if not l.startswith(".include"))
    key = hashlib.sha256(f"{corner}|nominal|{text}|{nets}".encode()).hexdigest()
    d = Path(run_root) / f"search_{corner}_{sizing}"
    done = d / f"n{key[:16]}.json"
    if done.is_file():
        try:
            j = json.loads(done.read_text())
            if j.get("key") == key:
                return j | {"cached": True}
        except ValueError:
            pass
    r = run_ngspice(body, corner, d, f"n{key[:16]}", timeout=timeout, optional=margin_names())
    j = {"key": key, "winner": _decide(r["meas"], r["vdd"]), "lead_s": lead(pattern, r["meas"], t_end),
         "seconds": r["seconds"]}
    done.write_text(json.dumps(j) + "\n")
    return j | {"cached": False}


def min_right_delay(ex, corner, pattern, sizing, run_root, nets, hi: float = SEARCH_HI,
                    tol: float = SEARCH_TOL) -> dict:
    """The smallest ideal tap delay (to ``tol``) at which the nominal race still gives the
    right winner, by bisection in (0, hi]: {'min_delay_s' (None: wrong even at hi),
    'bracket_s', 'sims'}.  Assumes right above and wrong below the limit; the bracket's
    lower end is a measured wrong decision (0 if none was found)."""
    r = _nominal(ex, corner, hi, pattern, sizing, run_root, nets)
    sims, fresh = 1, int(not r["cached"])
    if pattern.failed(r["winner"]):
        return {"min_delay_s": None, "bracket_s": [hi, None], "sims": sims, "fresh": fresh}
    lo = 0.0
    while hi - lo > tol:
        mid = round((lo + hi) / 2 / 1e-15) * 1e-15       # femtosecond grid: stable deck text
        r = _nominal(ex, corner, mid, pattern, sizing, run_root, nets)
        sims, fresh = sims + 1, fresh + int(not r["cached"])
        if pattern.failed(r["winner"]):
            lo = mid
        else:
            hi = mid
    return {"min_delay_s": hi, "bracket_s": [lo, hi], "sims": sims, "fresh": fresh}


def search_worst(ex, corners, sizings=("unit",), max_inputs: int = MAX_INPUTS, screen_delay: float = 10e-12,
                 top: int = 6, full: bool = False, jobs: int = 2, run_root: Path = OUT / "runs",
                 progress=None) -> dict:
    """The worst pattern per tap count (1..max_inputs inputs), per corner and sizing.

    Every pattern of ``enumerate_patterns`` (``full``: all of them) is raced once without
    mismatch at ``screen_delay`` and ranked: a wrong winner first, then the smallest time
    lead of the right line (``lead``); the ``top`` worst of each tap count are then bisected
    for the smallest tap delay at which they are still right (``min_right_delay``).  The
    worst pattern of a tap count is the one needing the largest tap delay (wrong even at
    SEARCH_HI counts as largest)."""
    t0 = time.monotonic()
    nets = _nets(ex)
    cands = {n: enumerate_patterns(n, full) for n in range(1, max_inputs + 1)}
    jobs_list = [(c, s, n, p) for c in corners for s in sizings for n in cands for p in cands[n]]
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        screen = list(pool.map(lambda t: _nominal(ex, t[0], screen_delay, t[3], t[1], run_root, nets), jobs_list))
    if progress:
        progress(f"screened {len(jobs_list)} patterns, {time.monotonic() - t0:.0f} s")
    ranked: dict = {}
    for (c, s, n, p), r in zip(jobs_list, screen):
        ranked.setdefault((c, s, n), []).append((not p.failed(r["winner"]), r["lead_s"], p, r))
    bis = []
    for key, lst in ranked.items():
        lst.sort(key=lambda x: (x[0], x[1]))
        bis += [(key, x[2]) for x in lst[:top]]
    with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda t: min_right_delay(ex, t[0][0], t[1], t[0][1], run_root, nets), bis))
    out = []
    for (c, s, n), lst in ranked.items():
        rows = [(p, f) for (k, p), f in zip(bis, found) if k == (c, s, n)]
        rows.sort(key=lambda pf: -(math.inf if pf[1]["min_delay_s"] is None else pf[1]["min_delay_s"]))
        worst, f = rows[0]
        scr = next(x for x in lst if x[2] == worst)
        out.append({"corner": c, "sizing": s, "tap_count": n, "patterns": len(lst), "bisected": len(rows),
                    "worst": worst.as_json(), "min_delay_s": f["min_delay_s"], "bracket_s": f["bracket_s"],
                    "screen_winner": scr[3]["winner"], "screen_lead_s": scr[1],
                    "screen_wrong": sum(1 for x in lst if not x[0]),
                    "bisected_patterns": [{"label": p.label(), "min_delay_s": g["min_delay_s"]} for p, g in rows]})
    return {"corners": corners, "sizings": {s: SIZINGS[s] for s in sizings}, "max_inputs": max_inputs,
            "full": full, "screen_delay_s": screen_delay, "top": top, "search_hi_s": SEARCH_HI,
            "search_tol_s": SEARCH_TOL, "levels": MARGIN_LEVELS, "rows": out,
            "sims": len(jobs_list) + sum(f["sims"] for f in found),
            "fresh_sims": sum(not r["cached"] for r in screen) + sum(f["fresh"] for f in found),
            "seconds": time.monotonic() - t0}


def worst_patterns(search: dict, corners, delays, sizings) -> dict:
    """Each Monte Carlo point's race: the worst pattern over the tap counts at its corner and
    sizing (largest smallest-right tap delay; ties: the most inputs)."""
    out = {}
    for c in corners:
        for s in sizings:
            rows = [r for r in search["rows"] if r["corner"] == c and r["sizing"] == s]
            if not rows:
                raise ToolError(f"pattern search has no rows for {c} {s}")
            w = max(rows, key=lambda r: (math.inf if r["min_delay_s"] is None else r["min_delay_s"], r["tap_count"]))
            for d in delays:
                out[(c, d, s)] = Pattern.from_json(w["worst"])
    return out


# ----------------------------------------------------------------------------- plot
def plot_mc(data: dict, png: Path) -> Path:
    """Failure rate against tap delay, one colour per corner, one line style and marker per
    switch sizing (in the order of ``SIZINGS``), 95 % Wilson intervals as error bars; the rl_cdl chain's points sit at
    their measured mean tap delay (square markers).  Only points with samples are drawn.
    matplotlib (Agg) writes ``png``."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=120)
    corners = list(dict.fromkeys(p["corner"] for p in data["points"]))
    sizings = list(dict.fromkeys(p.get("sizing", "unit") for p in data["points"]))
    styles = [(":", "o"), ("--", "v"), ("-.", "s"), ("-", "D")]
    for k, c in enumerate(corners):
        col = f"C{k}"
        for j, sz in enumerate(sizings):
            ls, mk0 = styles[j % len(styles)]
            pts = [p for p in data["points"] if p["corner"] == c and p.get("sizing", "unit") == sz and p["samples"]]
            chains = sorted({p["taps"] for p in pts} - {"ideal"})
            for taps, mk in [("ideal", mk0)] + [(t, "*") for t in chains]:
                sel = sorted((p for p in pts if p["taps"] == taps and p["tap_delay_s"]),
                             key=lambda p: p["tap_delay_s"])
                if not sel:
                    continue
                x = [p["tap_delay_s"] * 1e12 for p in sel]
                y = [p["rate"] for p in sel]
                err = [[p["rate"] - p["wilson95"][0] for p in sel], [p["wilson95"][1] - p["rate"] for p in sel]]
                ax.errorbar(x, y, yerr=err, marker=mk, ms=4, color=col, capsize=3,
                            ls=("none" if taps != "ideal" else ls),
                            label=f"{c} {sz}" + (f" ({taps} chain)" if taps != "ideal" else ""))
    n = min((p["samples"] for p in data["points"]), default=0)
    ax.set_xscale("log")
    ax.set_xlabel("CDL tap delay (ps)")
    ax.set_ylabel("failure rate (wrong line wins)")
    ax.set_ylim(-0.03, 1.03)
    what = "worst pattern per corner and sizing" if data.get("search") else "pattern {A..E} = 01111"
    ax.set_title(f"{what}, >= {n} samples per point, 95 % Wilson CI", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    plt.close(fig)
    return png
