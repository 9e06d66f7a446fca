"""The race-line load of slice cells: the RL capacitance each adds, measured the same way.

    .venv/bin/python bench/rl_load.py [CELL ...] [--corners tt ss] [--bench rl_dummy]

Each cell is compacted from its stick file and extracted with Magic (as the sign-off does);
its netlist then takes the place of @DUT@ in ``cells/<bench>/<bench>_tb.sp`` (the dummy's
bench: RL floats precharged, then 1 uA draws it from 0.95*vdd to vdd/2; ``crl`` is
1 uA * that time / (0.45*vdd)).  Every other port is tied so that the cell's switch is off:
the input switches' inputs at the value on which they do not fire (IN = 0 for rl_inswitch
and rl_inswitch2, IN = vdd for rl_inswitchn and rl_inswitchn2), and for a cell whose CLK is
the gate on RL (rl_term, rl_switch: their gate at VSS, as the balanced deck has them) CLK at
0 instead of the bench's pulses.  Prints crl per cell and corner and its ratio to
rl_inswitch's.  Writes build/rl_load/.
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from omsticks.paths import CELLS, ROOT  # noqa: E402
from omsticks.race import wtac  # noqa: E402
from omsticks.signoff.spice import run_bench  # noqa: E402

CELLS_DEFAULT = ["rl_dummy", "rl_dummy2", "rl_dummy4", "rl_inswitch", "rl_inswitchn", "rl_inswitch2",
                 "rl_inswitchn2", "rl_inswitch_h", "rl_inswitchn_h", "rl_inswitch_2", "rl_inswitchn_2",
                 "rl_inswitch_4", "rl_inswitchn_4", "rl_term", "rl_switch"]
OFF = {"IN": "0", "IN1": "0", "IN2": "0"}                       # rl_inswitch, rl_inswitch2
OFF_N = {"IN": "{vdd}", "IN1": "{vdd}", "IN2": "{vdd}"}          # the inverting ones
GATE_IS_CLK = {"rl_term", "rl_switch", "rl_term_w", "rl_switch_2", "rl_switch_4"}


def deck(bench: str, cell: str, netlist: Path, ports: list[str]) -> str:
    ties = OFF_N if cell.startswith("rl_inswitchn") else OFF
    extra = [f"V{p} {p} 0 {ties[p]}" for p in ports if p in ties]
    text = bench.replace("@DUT@", f".include {netlist}\nXdut {' '.join(ports)} {cell}\n" + "\n".join(extra))
    if cell in GATE_IS_CLK:
        text = re.sub(r"^Vclk CLK 0 PWL\(.*?\)\n", "Vclk CLK 0 0\n", text, flags=re.S | re.M)
    return text


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("cells", nargs="*", default=CELLS_DEFAULT)
    ap.add_argument("--corners", nargs="+", default=["tt", "ss"])
    ap.add_argument("--bench", default="rl_dummy")
    a = ap.parse_args()
    out = ROOT / "build" / "rl_load"
    bench = (CELLS / a.bench / f"{a.bench}_tb.sp").read_text()
    names = [c for c in a.cells if (CELLS / c / f"{c}.stk").is_file()]
    ex = wtac.extract_all(out, names)
    res: dict[tuple[str, str], float] = {}
    for c in names:
        for corner in a.corners:
            r = run_bench(deck(bench, c, ex[c].netlist, ex[c].ports), corner, out / "sim", f"{c}_load", cell=c)
            if not r.ok:
                print(f"{c} {corner}: FAIL {r.reason}")
                continue
            res[(c, corner)] = r.outputs["meas"]["crl"]
    print("| cell | " + " | ".join(f"crl {k} (fF) | / rl_inswitch" for k in a.corners) + " |")
    print("|---|" + "---|---|" * len(a.corners))
    for c in names:
        row = []
        for k in a.corners:
            v, ref = res.get((c, k)), res.get(("rl_inswitch", k))
            row += [f"{v * 1e15:.4f}" if v else "-", f"{v / ref:.3f}" if v and ref else "-"]
        print(f"| {c} | " + " | ".join(row) + " |")


if __name__ == "__main__":
    main()
