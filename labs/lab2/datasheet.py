"""Lab 2 datasheet: fill datasheet.md.in from build/lab2/skew.json and mc.json.

    .venv/bin/python labs/lab2/datasheet.py OUT_DIR

Fails (exit 1) when a measurement file is missing: it never writes a number it did not read.
"""
import json
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
from omsticks.spice import CORNERS  # noqa: E402

BUILD = ROOT / "build" / "lab2"


def main(out: str) -> int:
    lab = tomllib.loads((HERE / "lab.toml").read_text())
    sk = BUILD / "skew.json"
    mc = BUILD / "mc.json"
    for p in (sk, mc):
        if not p.is_file():
            print(f"{p}: missing; run python -m omsticks.race {'skew' if p == sk else 'mc'}", file=sys.stderr)
            return 1
    s, m = json.loads(sk.read_text()), json.loads(mc.read_text())
    rows = []
    for r in s["corners"]:
        c = CORNERS[r["corner"]]
        v = r["min_skew_s"]
        lo, hi = r["bracket_s"]
        rows.append(f"| {r['corner']} | {c.vdd:.2f} | {c.temp:g} | {'not resolved' if v is None else f'{v * 1e12:.2f}'} "
                    f"| {lo * 1e12:.2f} .. {'-' if hi is None else f'{hi * 1e12:.2f}'} | {r['sims']} | {r['seconds']:.0f} |")
    mrows = []
    for p in m["points"]:
        d = p["tap_delay_s"]
        dd = "-" if d is None else f"{d * 1e12:.1f}"
        if not p["samples"]:
            mrows.append(f"| {p['corner']} | {p['taps']} | {dd} | 0 | - | - | - |")
            continue
        mrows.append(f"| {p['corner']} | {p['taps']} | {dd} | {p['samples']} "
                     f"| {p['failures']} | {p['rate']:.3f} | {p['wilson95'][0]:.3f} .. {p['wilson95'][1]:.3f} |")
    n = min(p["samples"] for p in m["points"])
    note = (f"at least {n} samples per point (full run)." if m["full_run"] else
            f"as few as {n} samples per point: short of the full (>= 500 per point) run"
            + (" (stopped by its wall-time budget)." if m.get("stopped_by_budget") else "."))
    png = BUILD / "mc.png"
    plot = f"![failure rate vs tap delay]({png.name})" if png.is_file() else \
        "(no plot: matplotlib is not in the project's environment)"
    md = (HERE / "datasheet.md.in").read_text().format(
        cell=lab["cell"], title=lab["title"], pad=s["pad_switches_per_line"], window_ps=s["window_s"] * 1e12,
        skew_rows="\n".join(rows), mc_rows="\n".join(mrows), samples_note=note, plot=plot)
    o = Path(out)
    o.mkdir(parents=True, exist_ok=True)
    (o / "datasheet.md").write_text(md)
    print(f"wrote {o / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        raise SystemExit(2)
    raise SystemExit(main(sys.argv[1]))
