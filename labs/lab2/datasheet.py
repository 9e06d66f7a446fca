"""Lab 2 datasheet: fill datasheet.md.in from build/lab2/skew.json, mc.json and cdl.json.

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
from omsticks.signoff.spice import CORNERS  # noqa: E402

BUILD = ROOT / "build" / "lab2"
# the earlier layout's figures, measured with the same command before the mirror-symmetric
# layout replaced it (the file says which layout, command and date)
BASELINE = HERE / "baseline_skew.json"


def main(out: str) -> int:
    lab = tomllib.loads((HERE / "lab.toml").read_text())
    sk = BUILD / "skew.json"
    mc = BUILD / "mc.json"
    cd = BUILD / "cdl.json"
    how = {sk: "python -m omsticks.race skew", mc: "python -m omsticks.race mc", cd: "python -m omsticks.race.cdl"}
    for p in (sk, mc, cd):
        if not p.is_file():
            print(f"{p}: missing; run {how[p]}", file=sys.stderr)
            return 1
    s, m, cdl = json.loads(sk.read_text()), json.loads(mc.read_text()), json.loads(cd.read_text())
    base = json.loads(BASELINE.read_text())

    def skew_rows(data, design):
        out = []
        for r in data["corners"]:
            c = CORNERS[r["corner"]]
            v = r["min_skew_s"]
            lo, hi = r["bracket_s"]
            out.append(f"| {design} | {r['corner']} | {c.vdd:.2f} | {c.temp:g} "
                       f"| {'not resolved' if v is None else f'{v * 1e12:.2f}'} "
                       f"| {lo * 1e12:.2f} .. {'-' if hi is None else f'{hi * 1e12:.2f}'} | {r['sims']} | {r['seconds']:.0f} |")
        return out

    def clk_row(data, design):
        cc = data.get("clk_coupling_f")
        if not cc:
            return f"| {design} | (not in the file: measured before it recorded CLK coupling) |||||"
        f = {n: cc.get(n, 0.0) * 1e15 for n in ("OUT", "OUTB", "TL", "FL")}
        return (f"| {design} | {f['OUT']:.3f} | {f['OUTB']:.3f} | {f['OUT'] - f['OUTB']:+.3f} "
                f"| {f['TL']:.3f} | {f['FL']:.3f} |")

    rows = skew_rows(s, "this layout") + skew_rows(base, "baseline")
    clk = [clk_row(s, "this layout"), clk_row(base, "baseline")]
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
    checks = []
    for c in m.get("step_check") or []:
        dd = "-" if c["tap_delay_s"] is None else f"{c['tap_delay_s'] * 1e12:.1f}"
        checks.append(f"| {c['corner']} | {c['taps']} | {dd} | {c['samples']} | {c['failures_coarse']} "
                      f"| {c['failures_fine']} | {c['disagreements']} |")
    good = [p for p in m["points"] if p["samples"]]
    nsam = sum(p["samples"] for p in good)
    timing = (f"{nsam} samples in {m.get('sweep_seconds', m['seconds']):.0f} s wall on {m['jobs']} parallel ngspice "
              f"jobs; mean time per sample {sum(p['sample_seconds_mean'] * p['samples'] for p in good) / max(1, nsam):.2f} s "
              f"(slowest {max(p['sample_seconds_max'] for p in good):.2f} s); ngspice step {m.get('step_s', 0) * 1e12:g} ps.")
    crow = []
    for line in ("rl_cdl", "rppd"):
        sp, mcx = cdl["spread_ss"][line], cdl["mc_ss"][line]
        nom = {n["corner"]: n for n in cdl["nominal"] if n["line"] == line}
        crow.append(f"| {line} | {nom['tt']['mean_tap_delay_s'] * 1e12:.1f} | {nom['ss']['mean_tap_delay_s'] * 1e12:.1f} "
                    f"| {sp['corner_shift'] * 100:+.1f} % | {sp['mismatch_tap_sigma_over_mean'] * 100:.2f} % ({mcx['samples']}) "
                    f"| {sp['nonuniformity_ss']:.2f} | {sp['nonuniformity_ss_taps_2_5']:.2f} | {sp['slew_ss_mean_s'] * 1e12:.0f} |")
    def ss_tap(line):
        return next(n["mean_tap_delay_s"] for n in cdl["nominal"] if n["line"] == line and n["corner"] == "ss")

    png = BUILD / "mc.png"
    plot = f"![failure rate vs tap delay]({png.name})" if png.is_file() else \
        "(no plot: matplotlib is not in the project's environment)"
    md = (HERE / "datasheet.md.in").read_text().format(
        cell=lab["cell"], title=lab["title"], pad=s["pad_switches_per_line"], window_ps=s["window_s"] * 1e12,
        skew_rows="\n".join(rows), clk_rows="\n".join(clk), baseline_layout=base["layout"],
        baseline_measured=base["measured"], mc_rows="\n".join(mrows), samples_note=note, plot=plot,
        step_rows="\n".join(checks) or "| (no step check in mc.json) |||||||", mc_timing=timing,
        cdl_rows="\n".join(crow), rppd_len=cdl["rppd"]["length_m"] * 1e6, rppd_w=cdl["rppd"]["w_m"] * 1e6,
        rppd_level=cdl["rppd"]["level"],
        lad_nu25=cdl["spread_ss"]["rppd"]["nonuniformity_ss_taps_2_5"],
        lad_slew_ratio=cdl["spread_ss"]["rppd"]["slew_ss_mean_s"] / ss_tap("rppd"),
        cdl_nu25_pct=(cdl["spread_ss"]["rl_cdl"]["nonuniformity_ss_taps_2_5"] - 1) * 100,
        cdl_slew_ratio=cdl["spread_ss"]["rl_cdl"]["slew_ss_mean_s"] / ss_tap("rl_cdl"))
    o = Path(out)
    o.mkdir(parents=True, exist_ok=True)
    (o / "datasheet.md").write_text(md)
    if png.is_file():
        import shutil
        shutil.copy(png, o / png.name)
    print(f"wrote {o / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        raise SystemExit(2)
    raise SystemExit(main(sys.argv[1]))
