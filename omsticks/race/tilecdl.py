"""The dual-rail CDL as a tile draws it, measured on Magic extractions (rl_clkdr and its elements).

``python -m omsticks.race.tilecdl [--corners tt ss ff sf fs] [--taps 6] [--jobs 2] [--out FILE]``

The chain of ``omsticks.race.chain.tile_chain_lines``: rl_clkdr in the WTAC row, then
rl_cdldrd in the flipped rows 1, 3, 5 and rl_cdldru in the plain rows 2, 4, 6, started by an
ideal ramp on CLK (``wtac.T_EDGE``).  Every tap row's TOUT carries what a tile row puts on its
line: ``GATES`` extracted rl_inswitch cells (their CLK gate on the tap, RL and IN tied to VDD:
switches that fire) and extracted rl_fill cells for the rest of a lane of the WTAC's width
(the row's Metal1 line).  Per corner, nominal models: the 50 % times of CLK and of every tap's
rising edge, the tap delays (CLK -> TAP1, then TAP1 -> TAP2 ...), rl_clkdr's offset (its
FOUT's 50 % fall minus its TOUT's 50 % rise), the mean tap and the max/min of the taps after
the first (also without the last, whose line has no element after it), the means of the two
alternating kinds of tap (TAP1 -> TAP2, TAP3 -> TAP4 ... and TAP2 -> TAP3 ...), and the reset:
CLK falls ``RESET_WINDOW`` before the end of the run, and the time until the last tap is low
and the last false node high again (the narrow reset devices ripple down the line).  Writes
``build/lab2/tilecdl.json``.  Every number in it comes from a simulation run here.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
from pathlib import Path

from omsticks.errors import ToolError
from omsticks.race import chain, wtac

OUT = wtac.OUT
RUNS = OUT / "tilecdl"
NTAPS = 6
GATES = 2                    # switch gates on a tap row's line (one switch on each race line)
CORNERS = ("tt", "ss", "ff", "sf", "fs")
STEP = 0.5e-12
RESET_WINDOW = 4e-9          # time left after CLK falls for the line to reset (measured, not bounded)
LOAD_CELLS = ("rl_inswitch", "rl_fill", "rl_wtac")
CELLS = (chain.TILE_START,) + tuple(sorted(set(chain.TILE_FORMS.values()))) + LOAD_CELLS[:2]


def sites(name: str) -> int:
    from omsticks import catalog
    from omsticks.layout import compact, template
    (spec,) = catalog.cells([name])
    return round(compact.compact(spec.dir / f"{spec.name}.stk").width / template.get("slice").site)


def fill_sites(gates: int = GATES) -> int:
    """Sites of rl_fill that complete a lane of the WTAC's width beside ``gates`` rl_inswitch."""
    n = sites("rl_wtac") - gates * sites("rl_inswitch")
    if n < 0:
        raise ToolError(f"{gates} rl_inswitch do not fit a lane of {sites('rl_wtac')} sites")
    return n


def extract(root: Path = RUNS) -> dict:
    """Compact and Magic-extract the chain's cells and the row loads (rl_fill has no device)."""
    from omsticks import catalog
    from omsticks.signoff.pex import extract_magic
    ex = {}
    d = Path(root) / "cells"
    for spec in catalog.cells(list(CELLS)):
        catalog.build(spec, d)
        gds = d / spec.name / f"{spec.name}.gds"
        px = extract_magic(gds, spec.name, d / spec.name / "pex", cell=spec.name,
                           allow_no_devices=catalog.no_devices(spec))
        if not px.ok:
            raise ToolError(f"{spec.name}: extraction failed: {px.reason}")
        ex[spec.name] = wtac.Extracted(spec.name, Path(px.outputs["netlist"]), list(px.outputs["ports"]))
    return ex


def deck(ex: dict, taps: int, t_end: float, gates: int = GATES, fills: int | None = None,
         step: float = STEP, lines: list[str] | None = None) -> str:
    """The chain (``chain.tile_chain_lines``, or ``lines`` in its place), each tap row's line
    loaded, and its measures."""
    fills = fill_sites(gates) if fills is None else fills
    t_reset = t_end - RESET_WINDOW
    if lines is None:
        lines, _ = chain.tile_chain_lines(ex, taps, wtac.T_FIRE, t_reset)
    body = [f".include {ex[n].netlist}" for n in LOAD_CELLS[:2]] + ["Vdd VDD 0 {vdd}", "Vss VSS 0 0"] + lines
    for k in range(1, taps + 1):
        for j in range(gates):
            body.append(wtac._inst(f"sw{k}_{j}", ex["rl_inswitch"],
                                   {"RL": "VDD", "IN": "VDD", "CLK": f"TAP{k}", "VDD": "VDD", "VSS": "VSS"}))
        for j in range(fills):
            body.append(wtac._inst(f"fl{k}_{j}", ex["rl_fill"], {"CLK": f"TAP{k}", "VDD": "VDD", "VSS": "VSS"}))
    body.append(f".tran {step * 1e12:g}p {t_end:.6e}")
    body.append(f".meas tran tclk WHEN v({chain.CLK_NODE})={{vdd/2}} RISE=1")
    body.append(f".meas tran tf0 WHEN v({chain.F_NODE}0)={{vdd/2}} FALL=1")
    for k in range(0, taps + 1):
        body.append(f".meas tran t{k} WHEN v(TAP{k})={{vdd/2}} RISE=1")
        body.append(f".meas tran vb{k} FIND v(TAP{k}) AT={wtac.T_FIRE - 1e-12:.6e}")
    # the reset: CLK falls half way through the window; the last tap must fall and the last
    # false node rise before the end (the next evaluation)
    body.append(f".meas tran treset TRIG v({chain.CLK_NODE}) VAL={{vdd/2}} FALL=1 TARG v(TAP{taps}) VAL={{vdd/2}} FALL=1")
    body.append(f".meas tran tresetf TRIG v({chain.CLK_NODE}) VAL={{vdd/2}} FALL=1 TARG v({chain.F_NODE}{taps}) VAL={{vdd/2}} RISE=1")
    return "\n".join(body) + "\n"


def figures(meas: dict, taps: int) -> dict:
    """Tap delays and the figures of one run."""
    t = [meas[f"t{k}"] for k in range(taps + 1)]
    d = [t[1] - meas["tclk"]] + [t[k] - t[k - 1] for k in range(2, taps + 1)]
    rest = d[1:]                                   # TAP1 -> TAP2 ... : the taps of the line itself
    inner = rest[:-1]                              # without the last tap (no element after it)
    return {"clk_to_tap0_s": t[0] - meas["tclk"], "tap_delays_s": d,
            "offset_s": meas["tf0"] - t[0], "first_tap_s": t[1] - t[0],
            "mean_tap_s": sum(rest) / len(rest), "max_over_min": max(rest) / min(rest),
            "max_over_min_inner": max(inner) / min(inner),
            # TAP1->TAP2, TAP3->TAP4 ... against TAP2->TAP3, TAP4->TAP5 ... (the two rails' turns)
            "a_mean_s": sum(inner[0::2]) / len(inner[0::2]),
            "b_mean_s": sum(inner[1::2]) / len(inner[1::2]),
            # None: not reset by the end of the run
            "reset_s": max(meas["treset"], meas["tresetf"]) if "treset" in meas and "tresetf" in meas else None}


def problems(meas: dict, taps: int, vdd: float) -> list[str]:
    """What is wrong with one run: a tap not low before CLK rises, a tap that rises before the
    one before it or later than the ss bound after it (``chain.TILE_TAP_BOUND_SS``; CLK to TAP0:
    ``TILE_START_BOUND_SS``), a line not reset by the end."""
    bad = [f"TAP{k} not low before CLK rises" for k in range(taps + 1) if meas[f"vb{k}"] > 0.1 * vdd]
    t = [meas["tclk"]] + [meas[f"t{k}"] for k in range(taps + 1)]
    for k in range(taps + 1):
        d, lim = t[k + 1] - t[k], chain.TILE_START_BOUND_SS if k == 0 else chain.TILE_TAP_BOUND_SS
        before = "CLK" if k == 0 else f"TAP{k - 1}"
        if d <= 0:
            bad.append(f"TAP{k} rises before {before}")
        elif d > lim:
            bad.append(f"TAP{k} rises {d * 1e12:.1f} ps after {before}, more than {lim * 1e12:.0f} ps")
    if "treset" not in meas or "tresetf" not in meas:
        bad.append(f"TAP{taps} or CDLF{taps} not reset {RESET_WINDOW * 1e9:g} ns after CLK falls")
    return bad


def run(ex: dict, corner: str, run_dir: Path, taps: int = NTAPS, gates: int = GATES,
        fills: int | None = None, lines: list[str] | None = None) -> dict:
    """One nominal run: CLK rises at ``wtac.T_FIRE``, falls ``RESET_WINDOW`` before the end.
    The figures, and ``problems`` (a tap that never rises is one: its figures are None)."""
    t_end = wtac.T_FIRE + 2 * (chain.TILE_START_BOUND_SS + taps * chain.TILE_TAP_BOUND_SS) + RESET_WINDOW
    text = deck(ex, taps, t_end, gates, fills, lines=lines)
    opt = ("treset", "tresetf", "tclk", "tf0") + tuple(f"t{k}" for k in range(taps + 1))
    r = wtac.run_ngspice(text, corner, Path(run_dir), f"tile_{corner}", optional=opt)
    m = r["meas"]
    never = [k for k in range(taps + 1) if f"t{k}" not in m]
    if never or "tclk" not in m or "tf0" not in m:
        return {"problems": [f"TAP{k} never rises" for k in never] or ["CLK or CDLF0 never crosses"]}
    out = figures(m, taps)
    out["problems"] = problems(m, taps, r["vdd"])
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m omsticks.race.tilecdl", description=__doc__.split("\n")[0])
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    ap.add_argument("--taps", type=int, default=NTAPS)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--root", default=str(RUNS))
    ap.add_argument("--out", default=str(OUT / "tilecdl.json"))
    a = ap.parse_args(argv)
    if a.taps < 2:
        ap.error("--taps must be >= 2")
    try:
        ex = extract(Path(a.root))
        with cf.ThreadPoolExecutor(max_workers=a.jobs) as pool:
            futs = {c: pool.submit(run, ex, c, Path(a.root) / c, a.taps) for c in a.corners}
            res = {c: f.result() for c, f in futs.items()}
    except ToolError as e:
        print(f"tilecdl: {e}")
        return 2
    print(f"dual-rail CDL as a tile draws it: rl_clkdr + {a.taps} elements, {GATES} rl_inswitch "
          f"and {fill_sites()} rl_fill sites a tap row (extracted), ngspice step {STEP * 1e12:g} ps")
    for c, r in res.items():
        if "tap_delays_s" not in r:
            print(f"  {c}: {'; '.join(r['problems'])}")
            continue
        d = " ".join(f"{x * 1e12:.1f}" for x in r["tap_delays_s"])
        print(f"  {c}: taps (CLK->TAP1, TAP1->TAP2 ...) {d} ps; taps 2..{a.taps}: mean "
              f"{r['mean_tap_s'] * 1e12:.1f} ps, max/min {r['max_over_min']:.3f} (2..{a.taps - 1}: "
              f"{r['max_over_min_inner']:.3f}, TAP1->TAP2, TAP3->TAP4 ... mean {r['a_mean_s'] * 1e12:.1f} ps "
              f"against {r['b_mean_s'] * 1e12:.1f}); rl_clkdr: CLK->TOUT {r['clk_to_tap0_s'] * 1e12:.1f} ps, "
              f"FOUT-TOUT offset {r['offset_s'] * 1e12:+.2f} ps; reset (CLK falls -> TAP{a.taps} low and "
              f"CDLF{a.taps} high) " + (f"{r['reset_s'] * 1e12:.0f} ps" if r["reset_s"] else "not within the window")
              + (f"; PROBLEMS: {'; '.join(r['problems'])}" if r["problems"] else ""))
    p = Path(a.out)
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(json.dumps({"gates": GATES, "fill_sites": fill_sites(), "taps": a.taps, "step_s": STEP,
                             "corners": res}, indent=2) + "\n")
    print(f"wrote {p}")
    return 1 if any(r["problems"] for r in res.values()) else 0


if __name__ == "__main__":
    raise SystemExit(main())
