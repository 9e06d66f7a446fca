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


def elements_section(cdl: dict) -> str:
    """The CDL elements compared (cdl.json "elements"), or a line saying they were not run."""
    el = cdl.get("elements")
    if not el:
        return "(cdl.json holds no CDL element comparison: run `python -m omsticks.race.cdl`.)"
    rows = []
    for name in el["elements"]:
        s = el["summary"][name]
        cells = " | ".join(f"{s[c]['mean_tap_delay_s'] * 1e12:.1f} / {s[c]['nonuniformity_2_5']:.2f} / "
                           f"{s[c]['slew_max_s'] * 1e12:.0f}" for c in el["corners"])
        mm = (f"{s['ss_mismatch_tap_sigma_over_mean'] * 100:.2f} % ({s['ss_mc_samples']})"
              if "ss_mc_samples" in s else "-")
        rows.append(f"| {name} | {s['sites']} | {cells} | {mm} |")
    head = "| element | sites | " + " | ".join(el["corners"]) + " | ss sigma/mean (samples) |"
    sep = "|---|---|" + "---|" * len(el["corners"]) + "---|"
    sweep = []
    for name, by in el.get("bias_sweep", {}).get("elements", {}).items():
        for c, pts in by.items():
            sweep.append(f"{name} at {c}, tap delay over VBN/VDD: " + ", ".join(
                f"{p['vbn_over_vdd']:g}: {p['mean_tap_delay_s'] * 1e12:.0f} ps" for p in pts) + ".")
    return (f"Six-tap chains of extracted elements, each tap loaded by {el['load']}; each cell: mean tap "
            f"delay over taps 1-5 (ps) / max/min over taps 2-5 / slowest 10-90 % slew at the gates (ps).\n\n"
            + head + "\n" + sep + "\n" + "\n".join(rows) + "\n\n" + " ".join(sweep))


TILE_MC = ROOT / "build" / "tiles" / "mc"


def tiles_section(folder: Path = TILE_MC) -> str:
    """The race in tiles that can be built (``omsticks tile mc``, build/tiles/mc/<tile>.json):
    per tile and corner the mean CDL tap, the closest nominal race and the Monte Carlo count;
    a line saying how to make them where there are none."""
    files = sorted(folder.glob("*.json")) if folder.is_dir() else []
    if not files:
        return "(no tile Monte Carlo in build/tiles/mc: run `make tile-mc`.)"
    rows = []
    for f in files:
        d = json.loads(f.read_text())
        how = (f"cdl {d['cdl']}" + (", balanced" if d["balanced"] else "")
               + (f", size {' '.join(map(str, d['size']))}" if d.get("size") else "")
               + (f", term {d['term']}" if d.get("term", "unit") != "unit" else ""))
        for c, x in d["corners"].items():
            lo, hi = x["wilson"]
            w = x["worst_vectors"][0] if x["worst_vectors"] else {"vector": "-", "lead_ps": float("nan")}
            chk = d.get("step_check", {}).get(c)
            rows.append(f"| {d['tile']} ({how}) | {c} | {x['tap_ps']:.1f} | {w['vector']} | {w['lead_ps']:.1f} "
                        f"| {x['failures']}/{x['samples']} | {lo * 100:.2f}-{hi * 100:.2f} % "
                        f"| {x['errors']} | {chk['disagree'] if chk else '-'}/{chk['samples'] if chk else '-'} |")
    return ("Each tile's closest races (the smallest nominal lead of the right line at 0.8 and 0.5 VDD) "
            "raced on its Magic extraction with the corner's mismatch models, one seed a sample "
            "(`omsticks tile mc`, docs/tiles.md): mean CDL tap in the tile (ps), the closest vector and its "
            "nominal lead (ps), failures / samples, 95 % Wilson interval, ngspice errors, samples decided "
            "otherwise at the fine step / re-run.\n\n"
            "| tile | corner | tap | closest vector | lead | failures | 95 % interval | errors | step check |\n"
            "|---|---|---|---|---|---|---|---|---|\n" + "\n".join(rows))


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
    fixed = "f1 F2 T3 T4 F5 +T6"      # the pattern of mc.json files written before the search
    for p in m["points"]:
        d = p["tap_delay_s"]
        dd = "-" if d is None else f"{d * 1e12:.1f}"
        head = f"| {p['corner']} | {p.get('sizing', 'unit')} | {p['taps']} | {dd} | `{p.get('pattern', fixed)}` "
        if not p["samples"]:
            mrows.append(head + "| 0 | - | - | - |")
            continue
        mrows.append(head + f"| {p['samples']} | {p['failures']} | {p['rate']:.3f} "
                     f"| {p['wilson95'][0]:.3f} .. {p['wilson95'][1]:.3f} |")
    srows = []
    se = m.get("search")
    if se:
        for r in se["rows"]:
            v = r["min_delay_s"]
            lim = (f"> {se['search_hi_s'] * 1e12:g}" if v is None else
                   f"<= {v * 1e12:.0f}" if r["bracket_s"][0] == 0 else f"{v * 1e12:.0f}")
            srows.append(f"| {r['corner']} | {r['sizing']} | {r['tap_count']} | `{r['worst']['label']}` | {lim} "
                         f"| {r['patterns']} | {r['screen_wrong']} | {r['bisected']} |")
        search_note = (f"{'Every pattern' if se['full'] else 'The dominance-reduced candidates'} of 1..{se['max_inputs']} "
                       f"inputs raced once without mismatch at {se['screen_delay_s'] * 1e12:g} ps taps, the "
                       f"{se['top']} worst of each tap count bisected to {se['search_tol_s'] * 1e12:g} ps "
                       f"({se['sims']} races, {se.get('fresh_sims', se['sims'])} of them simulated in this run's "
                       f"{se['seconds']:.0f} s, the rest read back from earlier runs of the same decks).")
    else:
        search_note = "(no pattern search in mc.json: the fixed pattern f1 F2 T3 T4 F5 +T6 was raced)"
    sizings = m.get("sizings") or {"unit": {"switch": ["rl_switch"] * 5, "term": "rl_term"}}
    szrows = [f"| {k} | {', '.join(v['switch'])} | {v['term']} |" for k, v in sizings.items()]
    n = min(p["samples"] for p in m["points"])
    note = (f"at least {n} samples per point (full run)." if m["full_run"] else
            f"as few as {n} samples per point: short of the full (>= 500 per point) run"
            + (" (stopped by its wall-time budget)." if m.get("stopped_by_budget") else "."))
    if m.get("decided_after"):
        note += (f" A point whose interval lay wholly above the {m['aim'] * 100:g} % aim after "
                 f"{m['decided_after']} samples got no more.")
    checks = []
    for c in m.get("step_check") or []:
        dd = "-" if c["tap_delay_s"] is None else f"{c['tap_delay_s'] * 1e12:.1f}"
        checks.append(f"| {c['corner']} | {c.get('sizing', 'unit')} | {c['taps']} | {dd} | {c['samples']} | {c['failures_coarse']} "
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
    elem = elements_section(cdl)

    def ss_tap(line):
        return next(n["mean_tap_delay_s"] for n in cdl["nominal"] if n["line"] == line and n["corner"] == "ss")

    png = BUILD / "mc.png"
    plot = f"![failure rate vs tap delay]({png.name})" if png.is_file() else \
        "(no plot: matplotlib is not in the project's environment)"
    md = (HERE / "datasheet.md.in").read_text().format(
        cell=lab["cell"], title=lab["title"], pad=s["pad_switches_per_line"], window_ps=s["window_s"] * 1e12,
        skew_rows="\n".join(rows), clk_rows="\n".join(clk), baseline_layout=base["layout"],
        baseline_measured=base["measured"], mc_rows="\n".join(mrows), samples_note=note, plot=plot,
        search_rows="\n".join(srows) or "| (no search) ||||||||", search_note=search_note,
        sizing_rows="\n".join(szrows),
        step_rows="\n".join(checks) or "| (no step check in mc.json) ||||||||", mc_timing=timing,
        cdl_rows="\n".join(crow), elements=elem, tiles=tiles_section(), rppd_len=cdl["rppd"]["length_m"] * 1e6, rppd_w=cdl["rppd"]["w_m"] * 1e6,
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
