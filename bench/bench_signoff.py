"""Wall time of each sign-off step on the clean control nMOS; prints a markdown table.

    .venv/bin/python bench/bench_signoff.py [--repeat N] [--out build/bench_signoff]

Each step runs N times (default 3) one after another; the table gives the median and the
minimum wall time (time.monotonic around the wrapper call, tool start-up included).
"""
from __future__ import annotations

import argparse
import importlib.util
import platform
import statistics
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from omsticks.signoff.drc import run_drc  # noqa: E402
from omsticks.signoff.lvs import run_lvs_klayout, run_lvs_netgen  # noqa: E402
from omsticks.signoff.pex import extract_kpex, extract_magic  # noqa: E402
from omsticks.signoff.spice import run_bench  # noqa: E402

_spec = importlib.util.spec_from_file_location("signoff_controls",
                                               ROOT / "tests" / "cases" / "controls.py")
controls = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = controls
_spec.loader.exec_module(controls)
TOP = controls.TOP


def transient_body(netlist: str, ports: list[str]) -> str:
    conn = {"D": "out", "G": "g", "S": "0", "B": "0"}
    return (f".include {netlist}\n"
            f"Xdut {' '.join(conn[p.upper()] for p in ports)} {TOP}\n"
            "Cl out 0 10f\nVg g 0 PWL(0 0 1n 0 1.01n {vdd})\n.ic v(out)={vdd}\n"
            ".tran 1p 3n uic\n"
            ".meas tran tfall TRIG v(out) VAL={0.9*vdd} FALL=1 TARG v(out) VAL={0.1*vdd} FALL=1\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--repeat", type=int, default=3)
    ap.add_argument("--out", default=str(ROOT / "build" / "bench_signoff"))
    a = ap.parse_args(argv)
    out = Path(a.out)
    f = controls.build_all(out / "controls")
    gds = f["gds_clean"]
    pexm = extract_magic(gds, TOP, out / "pex-warm")
    if not pexm.ok:
        print(pexm.line(), file=sys.stderr)
        return 1
    steps = [
        ("DRC (kit deck, full, no density)", lambda d: run_drc(gds, TOP, d)),
        ("LVS KLayout (deep)", lambda d: run_lvs_klayout(gds, TOP, f["cdl_clean"], d)),
        ("LVS Magic + netgen", lambda d: run_lvs_netgen(gds, TOP, f["spice_clean"], d)),
        ("Extraction Magic (cthresh 0)", lambda d: extract_magic(gds, TOP, d)),
        ("Extraction kpex 2.5D", lambda d: extract_kpex(gds, TOP, f["cdl_clean"], d)),
        ("ngspice transient (tt, 3 ns)",
         lambda d: run_bench(transient_body(pexm.outputs["netlist"], pexm.outputs["ports"]),
                             "tt", d, "discharge")),
    ]
    rows = []
    for name, fn in steps:
        times = []
        for i in range(a.repeat):
            t0 = time.monotonic()
            r = fn(out / f"{name.split()[0].lower()}_{len(rows)}_{i}")
            times.append(time.monotonic() - t0)
            if not r.ok:
                print(f"step failed: {r.line()}", file=sys.stderr)
                return 1
        rows.append((name, statistics.median(times), min(times)))
    print(f"Sign-off wall time on the clean control `{TOP}` (one sg13_lv_nmos + ptap), "
          f"{a.repeat} runs each, {platform.machine()}, one process per step:\n")
    print("| step | median (s) | min (s) |")
    print("|---|---:|---:|")
    for name, med, mn in rows:
        print(f"| {name} | {med:.2f} | {mn:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
