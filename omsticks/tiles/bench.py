"""Every input vector of a race tile in ngspice, on its extracted netlist, against its Verilog
model run by iverilog (never a hand-written truth table).

One transient steps through the vectors, one clock period each (``PERIOD_NS``): the inputs
change while CLK is low (the race lines and the WTAC's outputs precharge), CLK rises at the
middle of the period (the CDL fires the taps in turn) and OUT and OUTB are read just before it
falls again.  Each output carries ``LOAD_FF``.  A value above 90 % of VDD is 1, below 10 % is 0,
anything between is x (not rail to rail); OUT and OUTB must both equal the model, which also
makes them complementary.  Measured per vector: the clock-to-output delay (CLK's rise to the
falling output at half VDD) and the energy of one evaluation: VDD times the charge that VDD
delivers from CLK's rise to the end of the precharge that follows it (the precharge refills
what the evaluation spent), plus VDD times the charge that flows into CLK while it is high
(what a clock driver draws from its supply); the run goes on half a period after the last
vector for that.
"""
from __future__ import annotations

import concurrent.futures as cf
import math
import time
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.result import Result
from omsticks.signoff.tools import need_tool, run_logged
from omsticks.signoff.vectors import HIGH, LOW, logic, vectors, verilog_table

PERIOD_NS = 2.0
EDGE_PS = 20
LOAD_FF = 5.0
READ_BEFORE_NS = 0.05     # read the outputs this long before CLK falls
# ngspice's largest time step.  Six capstone vectors at tt: CLK->out within 0.5 % of a 2 ps
# step at 20 ps (3.7 s against 23.7 s), 3 % off at 50 ps, 12 % at 100 ps: edges are not
# resolved by the step control alone in a long chain of inverters
TMAX_PS = 20


def period_ns(taps: int) -> float:
    """The clock period for a tile whose longest trigger path has ``taps`` CDL taps: each half
    (the evaluation, and the precharge in which the CDL falls back tap by tap) holds 0.25 ns a
    tap and 0.4 ns for the WTAC and the link row, rounded up to 0.5 ns, at least
    ``PERIOD_NS`` / 2.  Measured worst CLK->OUT at ss: rl_and2 (3 taps) 0.60 ns against a half
    of 1.5 ns; the capstone in 6 + 5 taps 2.27 ns against 3.5 ns, in 4 + 3 taps 1.61 ns
    against 2.5 ns."""
    half = max(PERIOD_NS / 2, math.ceil((0.25 * taps + 0.4) * 2) / 2)
    return 2 * half


def plan(d, jobs: int, corners) -> tuple[float, int]:
    """(clock period in ns, ngspice runs a corner) for a tile description ``d`` signed off with
    ``jobs`` workers at ``corners``: the period from its longest trigger path (the taps of
    all its race logics in turn), and many vectors split over the workers a corner has."""
    period = period_ns(sum(len(r.taps) for r in d.races))
    split = max(1, jobs // max(1, len(corners))) if len(vectors(d.inputs)) > 16 else 1
    return period, split


def deck(top: str, netlist: Path, ports: list[str], inputs: list[str], expect: dict[str, dict[str, str]],
         vs: list[str] | None = None, period: float = PERIOD_NS, tmax_ps: float = TMAX_PS):
    """The deck body and its measure names: (body, {kind: [names per vector]}); ``vs`` the
    vectors of this run (default: all), one period each from t = 0."""
    vs = vectors(inputs) if vs is None else vs
    T, e = period, EDGE_PS / 1000
    missing = [p for p in ["CLK", *inputs, "OUT", "OUTB", "VDD", "VSS"] if p not in ports]
    if missing:
        raise ToolError(f"{top}: the extracted netlist has no port {', '.join(missing)}")
    lines = [f".include {netlist}", "Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    clk = ["0 0"]
    for i in range(len(vs)):
        t = i * T + T / 2
        clk += [f"{t:g}n 0", f"{t + e:g}n {{vdd}}", f"{(i + 1) * T:g}n {{vdd}}", f"{(i + 1) * T + e:g}n 0"]
    lines.append(f"Vclk CLK 0 PWL({' '.join(clk)})")
    for k, p in enumerate(inputs):
        pts, level = ["0 0"], "0"
        for i, v in enumerate(vs):
            if v[k] != level:
                t = i * T + 0.1
                pts += [f"{t:g}n {'0' if level == '0' else '{vdd}'}", f"{t + 0.05:g}n {'0' if v[k] == '0' else '{vdd}'}"]
                level = v[k]
        lines.append(f"V{p} {p} 0 PWL({' '.join(pts)})")
    lines += [f"C{o} {o} 0 {LOAD_FF:g}f" for o in ("OUT", "OUTB")]
    lines.append(f"Xdut {' '.join(ports)} {top}")
    names: dict[str, list[str]] = {"out": [], "outb": [], "delay": [], "evdd": [], "eclk": []}
    for i, v in enumerate(vs):
        t_read = (i + 1) * T - READ_BEFORE_NS
        t_rise = i * T + T / 2
        for o in ("out", "outb"):
            n = f"v{i}_{o}"
            names[o].append(n)
            lines.append(f".meas tran {n} FIND v({o.upper()}) AT={t_read:g}n")
        falls = "OUTB" if expect[v]["OUT"] == "1" else "OUT"
        n = f"d{i}"
        names["delay"].append(n)
        lines.append(f".meas tran {n} TRIG v(CLK) VAL={{vdd/2}} TD={t_rise - 0.01:g}n RISE=1 "
                     f"TARG v({falls}) VAL={{vdd/2}} TD={t_rise:g}n FALL=1")
        # charges (ngspice allows few par() expressions: the energy is charge x VDD, below):
        # from VDD over the evaluation and the precharge after it; into CLK while it is high
        # (what a clock driver draws from its own supply)
        for src, node, t_end in (("evdd", "Vdd", t_rise + T), ("eclk", "Vclk", t_rise + T / 2)):
            n = f"{src}{i}"
            names[src].append(n)
            lines.append(f".meas tran {n} INTEG i({node}) FROM={t_rise:g}n TO={t_end:g}n")
    lines.append(f".tran 2p {len(vs) * T + T / 2:g}n 0 {tmax_ps:g}p")
    return "\n".join(lines) + "\n", names


def run(top: str, netlist: Path, ports: list[str], inputs: list[str], model: str, corner: str,
        run_dir: Path, cell: str | None = None, period: float = PERIOD_NS, jobs: int = 1) -> Result:
    """Result ``vectors-<corner>``: every vector's OUT/OUTB on the extracted tile against the
    iverilog-run model; ``outputs`` holds the per-vector delays (s) and energies (J).  With
    ``jobs`` > 1 the vectors are split into that many runs of ngspice, side by side (each
    starts from its own precharge)."""
    from omsticks.signoff.spice import CORNERS
    t0 = time.monotonic()
    run_dir = Path(run_dir)
    res = Result(cell or top, f"vectors-{corner}", False)
    vs = vectors(inputs)
    vdd = CORNERS[corner].vdd
    try:
        want = verilog_table(model, top, inputs, ["OUT", "OUTB"], run_dir / "iverilog")
        n = max(1, min(jobs, len(vs)))
        chunks = [vs[i * len(vs) // n:(i + 1) * len(vs) // n] for i in range(n)]
        with cf.ThreadPoolExecutor(max_workers=n) as ex:
            parts = list(ex.map(lambda a: _chunk(top, netlist, ports, inputs, want, a[1], corner,
                                                 run_dir / f"part{a[0]}", period), enumerate(chunks)))
    except ToolError as e:
        res.reason = str(e)
        res.seconds = time.monotonic() - t0
        return res
    vals, failed, logs = {}, {}, []
    for v_, f_, log in parts:
        vals.update(v_)
        failed.update(f_)
        logs.append(log)
    res.log = logs[0]
    bad = []
    for v in vs:
        for o in ("out", "outb"):
            n_ = f"{o}:{v}"
            if n_ in failed:
                bad.append(f"{_vec(inputs, v)}: {o.upper()} not measured ({failed[n_]})")
                continue
            got = logic(vals[n_], vdd)
            if got != want[v][o.upper()]:
                what = "not rail to rail" if got == "x" else f"is {got}"
                bad.append(f"{_vec(inputs, v)}: {o.upper()} {what} ({vals[n_]:.3f} V), the model says {want[v][o.upper()]}")
    delays = {v: vals.get(f"delay:{v}") for v in vs}
    energy = {v: -vdd * ((vals.get(f"evdd:{v}") or 0.0) + (vals.get(f"eclk:{v}") or 0.0)) for v in vs}
    res.outputs = {"delays": delays, "energy": energy, "corner": corner, "vdd": vdd, "period_ns": period,
                   "runs": len(parts)}
    res.seconds = time.monotonic() - t0
    res.ok = not bad
    nv = len(vs)
    if bad:
        res.reason = f"{len(bad)} of {2 * nv} outputs differ from the iverilog model; first: {bad[0]}"
    else:
        worst = max(d for d in delays.values() if d is not None)
        res.reason = (f"{nv} vectors x OUT/OUTB equal the iverilog model, rail to rail (> {HIGH:.0%} / < {LOW:.0%} "
                      f"of VDD); worst CLK->out {worst * 1e12:.1f} ps, energy {max(energy.values()) * 1e15:.1f} fJ/evaluation"
                      + (f"; {len(parts)} ngspice runs side by side" if len(parts) > 1 else ""))
    return res


def _chunk(top, netlist, ports, inputs, want, vs, corner, run_dir: Path, period: float):
    """One ngspice run over the vectors ``vs``: ({kind:vector: value}, {kind:vector: why}, log)."""
    from omsticks.signoff.spice import parse_measures, write_deck, write_spiceinit
    from omsticks.signoff.tools import kit_env
    body, names = deck(top, netlist, ports, inputs, want, vs, period)
    run_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_dir)
    dk = write_deck(body, corner, run_dir / f"{top}_vectors_{corner}.spice", top)
    log = run_dir / f"{top}_vectors_{corner}.log"
    env = kit_env()
    env["OMP_NUM_THREADS"] = "1"
    rc, text = run_logged([need_tool("ngspice"), "-b", dk.name], log, cwd=run_dir, env=env)
    if rc != 0:
        raise ToolError(f"ngspice exited {rc} (log {log})")
    allnames = [n for ns in names.values() for n in ns]
    vals, failed = parse_measures(text, allnames)
    key = {n: f"{kind}:{vs[i]}" for kind, ns in names.items() for i, n in enumerate(ns)}
    return ({key[k]: v for k, v in vals.items()}, {key[k]: v for k, v in failed.items()}, log)


def _vec(inputs: list[str], v: str) -> str:
    return "/".join(f"{p}={b}" for p, b in zip(inputs, v)) or "no input"
