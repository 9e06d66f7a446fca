"""NLDM Liberty views of the row cells, characterised with ngspice on Magic-extracted netlists.

``python -m omsticks.liberty [--jobs N] [--out lib] [CELL...]`` compacts each row cell
(``cells/<name>/<name>.stk``), extracts it with Magic (``omsticks.pex.extract_magic``,
parasitic caps) and simulates it at the three corners of ``omsticks.spice.CORNERS``:

    typ  tt 1.20 V  25 C -> lib/omsticks_typ_1p20V_25C.lib
    slow ss 1.08 V 125 C -> lib/omsticks_slow_1p08V_125C.lib
    fast ff 1.32 V -40 C -> lib/omsticks_fast_1p32V_m40C.lib

Why not ``lctime``: the package is not served by the package index on these machines
(``pip install lctime``: "No matching distribution"), so the characterisation is written here.

Method (cells and corners run in parallel with ``--jobs``):
  * 7x7 tables: input slew (20-80 %) x output load; the indices are those of the kit's
    own 7x7 templates (slews 0.0186 .. 2.5074 ns; loads 0.001 .. 0.3 pF times the drive).
    Each of the 49 points is one small ngspice run (one copy of the extracted cell with its
    own input ramp, 0-100 % time = slew / 0.6, and load; one run with 49 copies was 20x
    slower: the copies share the smallest time step).  The input rises at T_RISE, falls at T_FALL.
  * delay at 50 %, output transition 20-80 % (as the kit's Liberty);
  * internal energy: the supply charge of the copy over the edge window times VDD, less the
    leakage over the window, less C_load * VDD^2 for an output rise (the energy stored in
    and later dumped from the load); reported in pJ per transition (the kit's unit);
  * pin capacitance: the charge the input source gives the unloaded copy at the fastest
    slew divided by VDD, rise and fall;
  * leakage: supply current of two static copies (input low, input high) times VDD, pW.

Output is deterministic: fixed number format (6 significant digits), sorted cells, no dates.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .errors import ToolError

ROOT = Path(__file__).resolve().parent.parent
LIBDIR = ROOT / "lib"
WORK = ROOT / "build" / "liberty"

SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)       # ns, the kit's index_1
LOADS1 = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)            # pF, the kit's drive-1 index_2
T_RISE = 0.5     # ns
T_FALL = 8.0     # ns
T_STOP = 16.0    # ns

LIBS = {"tt": "omsticks_typ_1p20V_25C", "ss": "omsticks_slow_1p08V_125C", "ff": "omsticks_fast_1p32V_m40C"}


@dataclass(frozen=True)
class CellFn:
    name: str
    inputs: tuple[str, ...]
    output: str
    function: str          # Liberty function of the output
    sense: str             # negative_unate / positive_unate / "" (no arc)
    drive: int
    kit: str               # the kit cell of the same function and drive


FUNCTIONS: dict[str, CellFn] = {f.name: f for f in (
    CellFn("om_inv_1", ("A",), "Y", "!A", "negative_unate", 1, "sg13g2_inv_1"),
    CellFn("om_inv_2", ("A",), "Y", "!A", "negative_unate", 2, "sg13g2_inv_2"),
    CellFn("om_inv_4", ("A",), "Y", "!A", "negative_unate", 4, "sg13g2_inv_4"),
    CellFn("om_inv_8", ("A",), "Y", "!A", "negative_unate", 8, "sg13g2_inv_8"),
    CellFn("om_buf_1", ("A",), "Y", "A", "positive_unate", 1, "sg13g2_buf_1"),
    CellFn("om_buf_2", ("A",), "Y", "A", "positive_unate", 2, "sg13g2_buf_2"),
    CellFn("om_buf_4", ("A",), "Y", "A", "positive_unate", 4, "sg13g2_buf_4"),
    CellFn("om_pchg", ("CLK",), "PCHB", "!CLK", "negative_unate", 4, "sg13g2_inv_4"),
    CellFn("om_tiehi", (), "HI", "1", "", 1, "sg13g2_tiehi"),
    CellFn("om_tielo", (), "LO", "0", "", 1, "sg13g2_tielo"),
)}


def available() -> list[str]:
    """Cells of FUNCTIONS that exist under cells/ (sorted)."""
    return sorted(n for n in FUNCTIONS if (ROOT / "cells" / n / f"{n}.stk").is_file())


def loads(fn: CellFn) -> tuple[float, ...]:
    return tuple(round(c * fn.drive, 6) for c in LOADS1)


def fmt(v: float) -> str:
    s = f"{v:.6g}"
    return "0" if s in ("-0", "0") else s


# ---------------------------------------------------------------- extraction

def extract(name: str, work: Path = WORK) -> tuple[Path, list[str], float]:
    """Compact and Magic-extract one cell; returns (netlist, ports, area um2)."""
    from . import compact
    from .pex import extract_magic
    d = work / name
    d.mkdir(parents=True, exist_ok=True)
    c = compact.compact(ROOT / "cells" / name / f"{name}.stk")
    gds = d / f"{name}.gds"
    compact.write_gds(c.layout, gds)
    px = extract_magic(gds, name, d / "pex", cell=name)
    if not px.ok:
        raise ToolError(f"{name}: extraction failed: {px.reason}")
    return Path(px.outputs["netlist"]), list(px.outputs["ports"]), round(c.width * c.height, 4)


# ---------------------------------------------------------------- decks

def _deck(fn: CellFn, netlist: Path, ports: list[str], vdd: float, point=None) -> tuple[str, list[str]]:
    """The static deck (point None: input low and high copies) or the deck of one table point (i, j)."""
    lines = [f".include {netlist}"]
    meas = []
    a = fn.inputs[0] if fn.inputs else None
    L = loads(fn)

    def inst(tag, vin):
        conn = []
        for p in ports:
            if p == "VDD":
                conn.append(f"vdd_{tag}")
            elif p == "VSS":
                conn.append("0")
            elif p == a:
                conn.append(f"a_{tag}")
            elif p == fn.output:
                conn.append(f"y_{tag}")
            else:
                raise ToolError(f"{fn.name}: unexpected port {p} in the extracted netlist")
        lines.append(f"Vdd_{tag} vdd_{tag} 0 {vdd}")
        if a:
            lines.append(f"Va_{tag} a_{tag} 0 {vin}")
        lines.append(f"X_{tag} {' '.join(conn)} {fn.name}")

    for st in (("lo", "hi") if point is None else ()):
        inst(st, "0" if st == "lo" else f"{vdd}")
        meas.append(f"ileak_{st}")
        lines.append(f".meas tran ileak_{st} FIND i(Vdd_{st}) AT={T_FALL - 0.5}n")
    if not a or point is None:
        if a:
            return "\n".join(lines) + f"\n.tran 10p {T_FALL}n\n", meas
        meas.append("vout_lo")
        lines.append(f".meas tran vout_lo FIND v(y_lo) AT={T_FALL - 0.5}n")
        return "\n".join(lines) + f"\n.tran 10p {T_FALL}n\n", meas
    out_rise_first = fn.sense == "positive_unate"
    h = vdd / 2
    for i, s in enumerate(SLEWS):
        ramp = s / 0.6
        for j, c in enumerate(L):
            if (i, j) != point:
                continue
            t = f"{i}{j}"
            pwl = (f"PWL(0 0 {T_RISE}n 0 {T_RISE + ramp:.6g}n {vdd} {T_FALL}n {vdd} "
                   f"{T_FALL + ramp:.6g}n 0)")
            inst(t, pwl)
            lines.append(f"C_{t} y_{t} 0 {c}p")
            r1, f1 = ("RISE", "FALL")
            e1, e2 = (r1, f1) if out_rise_first else (f1, r1)   # output edge on input rise, fall
            for k, (iedge, oedge, t0) in enumerate(((r1, e1, T_RISE), (f1, e2, T_FALL))):
                oe = oedge.lower()
                m = f"d{oe}_{t}"
                lines.append(f".meas tran {m} TRIG v(a_{t}) VAL={h} {iedge}=1 TARG v(y_{t}) VAL={h} {oedge}=1")
                lo, hi = 0.2 * vdd, 0.8 * vdd
                if oedge == "RISE":
                    lines.append(f".meas tran s{oe}_{t} TRIG v(y_{t}) VAL={lo} RISE=1 TARG v(y_{t}) VAL={hi} RISE=1")
                else:
                    lines.append(f".meas tran s{oe}_{t} TRIG v(y_{t}) VAL={hi} FALL=1 TARG v(y_{t}) VAL={lo} FALL=1")
                w_end = t0 + (T_FALL - T_RISE) - 0.5
                lines.append(f".meas tran q{oe}_{t} INTEG i(Vdd_{t}) FROM={t0}n TO={w_end}n")
                meas += [m, f"s{oe}_{t}", f"q{oe}_{t}"]
                if i == 0 and j == 0:
                    lines.append(f".meas tran qin{oe}_{t} INTEG i(Va_{t}) FROM={t0}n TO={t0 + 2}n")
                    meas.append(f"qin{oe}_{t}")
    return "\n".join(lines) + f"\n.tran 2p {T_STOP}n\n", meas


def characterise(name: str, corner: str, work: Path = WORK) -> dict:
    """Tables of one cell at one corner (a JSON-able dict); also writes timing to the dict."""
    from .drc import kit_env, need_tool, run_logged
    from .spice import CORNERS, parse_measures, write_deck
    from . import kit
    t0 = time.monotonic()
    fn = FUNCTIONS[name]
    d = work / name
    netlist = Path(d / "pex" / f"{name}_pex.spice")
    meta = json.loads((d / "extract.json").read_text())
    ports = meta["ports"]
    c = CORNERS[corner]
    run = d / f"sim_{corner}"
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.kit_file(kit.SPICEINIT), run / ".spiceinit")
    env = kit_env()
    env["OMP_NUM_THREADS"] = "1"
    vals: dict[str, float] = {}
    points = [None] + ([(i, j) for i in range(7) for j in range(7)] if fn.inputs else [])
    for pt in points:
        tag = "static" if pt is None else f"{pt[0]}{pt[1]}"
        body, names = _deck(fn, netlist, ports, c.vdd, pt)
        deck = write_deck(body, corner, run / f"{name}_{corner}_{tag}.spice", name)
        log = run / f"{name}_{corner}_{tag}.log"
        rc, text = run_logged([need_tool("ngspice"), "-b", deck.name], log, cwd=run, env=env, timeout=3600)
        v_, failed = parse_measures(text, [n.lower() for n in names])
        if rc != 0 or failed:
            k = next(iter(failed), "?")
            raise ToolError(f"{name} at {corner}: ngspice exit {rc}; measure {k} failed: {failed.get(k)} (log {log})")
        vals.update(v_)
    v = vdd = c.vdd
    res = {"cell": name, "corner": corner, "area": meta["area"], "vdd": vdd,
           "leak_lo": abs(vals["ileak_lo"]) * v * 1e12, "leak_hi": abs(vals["ileak_hi"]) * v * 1e12}
    if not fn.inputs:
        res["seconds"] = time.monotonic() - t0
        return res
    L = loads(fn)
    window = (T_FALL - T_RISE - 0.5) * 1e-9
    ileak = (abs(vals["ileak_lo"]) + abs(vals["ileak_hi"])) / 2
    tab = {}
    for oe in ("rise", "fall"):
        dl, sl, en = [], [], []
        for i in range(7):
            dl.append([vals[f"d{oe}_{i}{j}"] * 1e9 for j in range(7)])
            sl.append([vals[f"s{oe}_{i}{j}"] * 1e9 for j in range(7)])
            row = []
            for j in range(7):
                e = -vals[f"q{oe}_{i}{j}"] * v - ileak * v * window    # J from the supply
                if oe == "rise":
                    e -= L[j] * 1e-12 * v * v
                row.append(e * 1e12)                                   # pJ
            en.append(row)
        tab[oe] = {"delay": dl, "slew": sl, "energy": en}
    res["tables"] = tab
    qr = abs(vals["qinrise_00"])
    qf = abs(vals["qinfall_00"])
    res["cap_rise"] = qr / v * 1e12
    res["cap_fall"] = qf / v * 1e12
    res["seconds"] = time.monotonic() - t0
    return res


def _prepare(name: str, work: Path) -> str:
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    netlist, ports, area = extract(name, work)
    (work / name / "extract.json").write_text(json.dumps({"ports": ports, "area": area}))
    return name


# ---------------------------------------------------------------- Liberty text

def _table(kind: str, tmpl: str, idx2, rows, ind: str) -> list[str]:
    out = [f"{ind}{kind} ({tmpl}) {{",
           f'{ind}  index_1 ("{", ".join(fmt(s) for s in SLEWS)}");',
           f'{ind}  index_2 ("{", ".join(fmt(c) for c in idx2)}");',
           f"{ind}  values ( \\"]
    for k, r in enumerate(rows):
        out.append(f'{ind}    "{", ".join(fmt(x) for x in r)}"' + (", \\" if k < len(rows) - 1 else " \\"))
    out += [f"{ind}  );", f"{ind}}}"]
    return out


def write_lib(corner: str, results: list[dict]) -> str:
    from .spice import CORNERS
    c = CORNERS[corner]
    name = LIBS[corner]
    L = [f"/* {name}: omsticks row cells, NLDM, characterised with ngspice on Magic-extracted",
         f"   netlists at {c.section} {c.vdd:.2f} V {c.temp:g} C by omsticks.liberty. */",
         f"library ({name}) {{",
         "  delay_model : table_lookup;",
         "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";',
         '  leakage_power_unit : "1pW";',
         '  time_unit : "1ns";',
         '  voltage_unit : "1V";',
         '  pulling_resistance_unit : "1kohm";',
         "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
         "  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_rise : 20;",
         "  slew_upper_threshold_pct_fall : 80;", "  slew_upper_threshold_pct_rise : 80;",
         "  slew_derate_from_library : 1;",
         "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.002;", "  default_input_pin_cap : 0.002;",
         "  default_output_pin_cap : 0;", "  default_max_transition : 2.5074;",
         "  nom_process : 1;", f"  nom_temperature : {fmt(c.temp)};", f"  nom_voltage : {fmt(c.vdd)};",
         f"  operating_conditions ({name}) {{",
         "    process : 1;", f"    temperature : {fmt(c.temp)};", f"    voltage : {fmt(c.vdd)};", "  }",
         f"  default_operating_conditions : {name};",
         "  lu_table_template (delay_7x7) {",
         "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
         f'    index_1 ("{", ".join(fmt(s) for s in SLEWS)}");',
         f'    index_2 ("{", ".join(fmt(x) for x in LOADS1)}");', "  }",
         "  power_lut_template (power_7x7) {",
         "    variable_1 : input_transition_time;", "    variable_2 : total_output_net_capacitance;",
         f'    index_1 ("{", ".join(fmt(s) for s in SLEWS)}");',
         f'    index_2 ("{", ".join(fmt(x) for x in LOADS1)}");', "  }"]
    for r in sorted(results, key=lambda r: r["cell"]):
        fn = FUNCTIONS[r["cell"]]
        a = fn.inputs[0] if fn.inputs else None
        lo, hi = r["leak_lo"], r["leak_hi"]
        L += [f"  cell ({fn.name}) {{", f"    area : {fmt(r['area'])};"]
        if a:
            L += [f"    cell_leakage_power : {fmt((lo + hi) / 2)};",
                  "    leakage_power () {", f"      value : {fmt(lo)};", f'      when : "!{a}";', "    }",
                  "    leakage_power () {", f"      value : {fmt(hi)};", f'      when : "{a}";', "    }"]
        else:
            L += [f"    cell_leakage_power : {fmt(lo)};"]
        L += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
        if a:
            cap = (r["cap_rise"] + r["cap_fall"]) / 2
            L += [f"    pin ({a}) {{", "      direction : input;", '      related_power_pin : "VDD";',
                  '      related_ground_pin : "VSS";', f"      capacitance : {fmt(cap)};",
                  f"      rise_capacitance : {fmt(r['cap_rise'])};", f"      fall_capacitance : {fmt(r['cap_fall'])};",
                  "    }"]
        L += [f"    pin ({fn.output}) {{", "      direction : output;", '      related_power_pin : "VDD";',
              '      related_ground_pin : "VSS";', f'      function : "{fn.function}";']
        if a:
            idx2 = loads(fn)
            t = r["tables"]
            L += [f"      max_capacitance : {fmt(idx2[-1])};",
                  "      timing () {", f'        related_pin : "{a}";', f"        timing_sense : {fn.sense};",
                  "        timing_type : combinational;"]
            L += _table("cell_rise", "delay_7x7", idx2, t["rise"]["delay"], "        ")
            L += _table("rise_transition", "delay_7x7", idx2, t["rise"]["slew"], "        ")
            L += _table("cell_fall", "delay_7x7", idx2, t["fall"]["delay"], "        ")
            L += _table("fall_transition", "delay_7x7", idx2, t["fall"]["slew"], "        ")
            L += ["      }", "      internal_power () {", f'        related_pin : "{a}";']
            L += _table("rise_power", "power_7x7", idx2, t["rise"]["energy"], "        ")
            L += _table("fall_power", "power_7x7", idx2, t["fall"]["energy"], "        ")
            L += ["      }"]
        L += ["    }", "  }"]
    L += ["}", ""]
    return "\n".join(L)


# ---------------------------------------------------------------- driver

def run(cells: list[str] | None = None, corners=("tt", "ss", "ff"), jobs: int = 4,
        out: Path = LIBDIR, work: Path = WORK) -> tuple[dict[str, Path], list[dict]]:
    names = cells or available()
    bad = [n for n in names if n not in FUNCTIONS]
    if bad:
        raise ToolError(f"no Liberty function known for {', '.join(bad)} (omsticks.liberty.FUNCTIONS)")
    work.mkdir(parents=True, exist_ok=True)
    with cf.ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        list(ex.map(_prepare, names, [work] * len(names)))
        futs = {ex.submit(characterise, n, c, work): (n, c) for n in names for c in corners}
        results = [f.result() for f in cf.as_completed(futs)]
    out.mkdir(parents=True, exist_ok=True)
    files = {}
    for c in corners:
        p = out / f"{LIBS[c]}.lib"
        p.write_text(write_lib(c, [r for r in results if r["corner"] == c]))
        files[c] = p
    return files, results


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="omsticks.liberty", description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", default=str(LIBDIR))
    ap.add_argument("--corners", default="tt,ss,ff")
    a = ap.parse_args(argv)
    try:
        files, results = run(a.cells or None, tuple(a.corners.split(",")), a.jobs, Path(a.out))
    except ToolError as e:
        print(f"omsticks.liberty: {e}", file=sys.stderr)
        return 2
    for r in sorted(results, key=lambda r: (r["cell"], r["corner"])):
        print(f"{r['cell']:<12} {r['corner']}  {r['seconds']:6.1f} s")
    for c, p in files.items():
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
