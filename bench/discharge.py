"""Discharge time of a race-line switch cell, every cell measured the same way (issue 15:
the sizing ratios of the input switches and the terminations).

    .venv/bin/omsticks signoff rl_inswitch rl_inswitch_2 ... --out build/so
    .venv/bin/python bench/discharge.py --signoff build/so --loads 10 30 [cells ...]

On each cell's Magic-extracted netlist (``<signoff>/<cell>/pex/<cell>_pex.spice``, written by
the sign-off): RL is precharged to vdd (.ic) and loaded with C; the cell's input, if it has
one, sits at the value that fires it (IN = vdd for rl_inswitch*, 0 for rl_inswitchn*);
CLK rises from 0 to vdd in 20 ps at 200 ps.  Measured: the time from CLK at vdd/2 to RL at
vdd/2, at each corner and load (RL must hold above 0.95 vdd before the edge).  Prints a
Markdown table.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from omsticks.signoff.pex import netlist_info  # noqa: E402
from omsticks.signoff.spice import CORNERS, run_bench  # noqa: E402

CELLS = ["rl_inswitch", "rl_inswitch_2", "rl_inswitchn", "rl_inswitchn_2", "rl_term", "rl_term_w",
         "rl_switch_w"]


def deck(netlist: Path, cell: str, ports: list[str], load_ff: float) -> str:
    fire = "0" if cell.startswith("rl_inswitchn") else "{vdd}"
    lines = [f".include {netlist}", f"Xdut {' '.join(ports)} {cell}",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0", "Vclk CLK 0 PWL(0 0 200p 0 220p {vdd})"]
    if "IN" in ports:
        lines.append(f"Vin IN 0 {fire}")
    lines += [f"Crl RL 0 {load_ff:g}f", ".ic v(RL)={vdd}", ".tran 0.5p 2n",
              ".meas tran tfall TRIG v(CLK) VAL={vdd/2} RISE=1 TARG v(RL) VAL={vdd/2} FALL=1",
              ".meas tran vhold FIND v(RL) AT=190p"]
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cells", nargs="*", default=CELLS)
    ap.add_argument("--signoff", default="build/so", help="the sign-off's --out folder")
    ap.add_argument("--loads", nargs="+", type=float, default=[10.0, 30.0], help="fF on RL")
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--out", default="build/discharge")
    a = ap.parse_args()
    cols = [(c, l) for l in a.loads for c in a.corners]
    print("| cell | " + " | ".join(f"{c} {l:g} fF (ps)" for c, l in cols) + " |")
    print("|---|" + "---:|" * len(cols))
    for cell in a.cells:
        net = (Path(a.signoff) / cell / "pex" / f"{cell}_pex.spice").resolve()
        if not net.is_file():
            sys.exit(f"{net} missing: sign the cell off first (omsticks signoff {cell} --out {a.signoff})")
        ports = netlist_info(net.read_text(), cell)["ports"]
        row = []
        for corner, load in cols:
            r = run_bench(deck(net, cell, ports, load), corner, Path(a.out) / cell, f"{cell}_{load:g}f")
            m = r.outputs.get("meas", {})
            if not r.ok or "tfall" not in m or m.get("vhold", 0) < 0.95 * CORNERS[corner].vdd:
                sys.exit(f"{cell} {corner} {load:g} fF: {r.reason or m}")
            row.append(f"{m['tfall'] * 1e12:.1f}")
        print(f"| {cell} | " + " | ".join(row) + " |")


if __name__ == "__main__":
    main()
