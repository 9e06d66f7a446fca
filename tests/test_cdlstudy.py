"""omsticks.race.cdl: the rl_cdl delay element against a kit rppd ladder, and the CDL elements
(omsticks.race.chain), measured properties.

The slow tests run one small study in a temporary folder (4 Monte Carlo samples per ladder
line; the CDL elements at tt and ss with 2 samples each; 2 jobs; 68 s on 2 idle cores, of
which the ladder part is about 17 s); the study itself runs from ``python -m omsticks.race.cdl``.
"""
import json
import math
from pathlib import Path

import pytest

from omsticks.race import cdl as cdlstudy
from omsticks.race import wtac


# ----------------------------------------------------------------------------- fast
def test_kit_res_sections_have_rppd_sheet_values():
    secs = cdlstudy.res_sections()
    for c in ("tt", "ss"):
        for mm in (False, True):
            s = cdlstudy.res_section(c, mm)
            assert s in secs and float(secs[s]["rsh_rppd"]) > 0
    # the worst-case section is the high-resistance one
    assert float(secs[cdlstudy.res_section("ss")]["rsh_rppd"]) > float(secs[cdlstudy.res_section("tt")]["rsh_rppd"])
    assert cdlstudy.rppd_default_w() > 0


def _fake_ex(tmp_path):
    ex = {}
    for name, ports in (("rl_cdl", ["VDD", "VSS", "CIN", "COUT"]), ("rl_switch", ["VDD", "CLK", "VSS", "RL"])):
        p = tmp_path / f"{name}.spice"
        p.write_text(f".subckt {name} {' '.join(ports)}\n.ends\n")
        ex[name] = wtac.Extracted(name, p, ports)
    return ex


def test_decks_load_every_tap_with_one_switch_gate(tmp_path):
    ex = _fake_ex(tmp_path)
    lad = cdlstudy.ladder_deck(ex, 3e-6, "res_typ", 2e-9).splitlines()
    cdl = cdlstudy.cdl_deck(ex, 2e-9).splitlines()
    assert sum(l.startswith("Xr") and l.endswith("rppd l={lseg}") for l in lad) == cdlstudy.NTAPS
    assert sum(l.startswith("Xcdl") for l in cdl) == cdlstudy.NTAPS
    for deck in (lad, cdl):
        loads = [l.split() for l in deck if l.startswith("Xld")]
        # ports VDD CLK VSS RL: gate on TAPk, RL tied to VDD
        assert [t[2] for t in loads] == [f"TAP{k}" for k in range(1, cdlstudy.NTAPS + 1)]
        assert all(t[4] == "VDD" for t in loads)


def test_mc_summary_statistics():
    def s(d):
        return {"tap_delays_s": d, "mean_tap_delay_s": sum(d[:5]) / 5, "nonuniformity": max(d[:5]) / min(d[:5]),
                "slew_mean_s": 1.0, "slew_max_s": 2.0, "seconds": 1.0}
    m = cdlstudy.mc_summary([s([1.0] * 6), s([3.0] * 6)])
    assert m["samples"] == 2
    for p in m["per_tap"]:
        assert p["mean_s"] == pytest.approx(2.0) and p["sigma_s"] == pytest.approx(math.sqrt(2))
    assert m["tap_sigma_over_mean_mean"] == pytest.approx(math.sqrt(2) / 2)


# ----------------------------------------------------------------------------- slow
@pytest.fixture(scope="module")
def study(tmp_path_factory):
    d = tmp_path_factory.mktemp("cdl")
    out = d / "cdl.json"
    # the CDL elements at tt and ss only, 2 mismatch samples each, VBN at 1 and 0.7 VDD: the
    # full comparison (five corners, 250 samples) is `python -m omsticks.race.cdl`'s
    assert cdlstudy.main(["--samples", "4", "--jobs", "2", "--root", str(d), "--out", str(out),
                          "--elem-samples", "2", "--elem-corners", "tt", "ss", "--bias-sweep", "1", "0.7"]) == 0
    return json.loads(out.read_text()), d


def _nom(data, line, corner):
    (r,) = [r for r in data["nominal"] if r["line"] == line and r["corner"] == corner]
    return r


@pytest.mark.slow
def test_solved_rppd_length_matches_cdl_tap_delay_at_tt(study):
    data, d = study
    cdl_tt = _nom(data, "rl_cdl", "tt")["mean_tap_delay_s"]
    lad_tt = _nom(data, "rppd", "tt")["mean_tap_delay_s"]
    assert abs(lad_tt / cdl_tt - 1) <= cdlstudy.SOLVE_TOL
    # re-simulated independently of the solver at the solved length
    ex = wtac.extract_all(d, names=("rl_cdl", "rl_switch"))
    r = cdlstudy.run_line(ex, "rppd", "tt", d / "check", "again", length=data["rppd"]["length_m"])
    assert abs(r["mean_tap_delay_s"] / cdl_tt - 1) <= cdlstudy.SOLVE_TOL


@pytest.mark.slow
def test_ladder_taps_uneven_chain_taps_even(study):
    data, _ = study
    for c in ("tt", "ss"):
        lad = _nom(data, "rppd", c)["tap_delays_s"]
        cdl = _nom(data, "rl_cdl", c)
        # the ladder's spacing grows away from the driver (tap 1 -> 3) and shrinks at the open end
        assert lad[0] < lad[1] < lad[2] and lad[4] < lad[2]
        assert max(lad[:5]) / min(lad[:5]) > 2
        # the chain's taps past the first are evenly spaced (the first is driven by the ideal ramp)
        assert cdl["nonuniformity_2_5"] < 1.01
        # and each chain output is sharper than every ladder node
        assert cdl["slew_max_s"] < min(_nom(data, "rppd", c)["slews_s"][:5])


@pytest.mark.slow
def test_json_has_every_figure(study):
    data, _ = study
    assert "schematic-level" in data["rppd"]["level"]
    for line in ("rl_cdl", "rppd"):
        sp = data["spread_ss"][line]
        for k in ("corner_shift", "mismatch_tap_sigma_over_mean", "nonuniformity_ss", "slew_ss_max_s"):
            assert math.isfinite(sp[k])
        # ss is slower than tt for both, and the mismatch draws differ between seeds
        assert sp["corner_shift"] > 0
        mc = data["mc_ss"][line]
        assert mc["samples"] == 4 and not mc["errors"]
        assert sp["mismatch_tap_sigma_over_mean"] > 0
        assert data["seconds_per_sample"][line] > 0
    assert set(data["supports"]) == {"corner_shift", "mismatch", "nonuniformity", "slew"}


# ----------------------------------------------------------------------------- CDL elements
from omsticks.errors import ToolError  # noqa: E402
from omsticks.race import chain  # noqa: E402

ELEM_PORTS = {"rl_cdl": ["VDD", "VSS", "CIN", "COUT"], "rl_cdlsp": ["VDD", "CIN", "COUT", "VSS"],
              "rl_cdlcs": ["VDD", "CIN", "COUT", "VSS", "VBN"],
              "rl_cdldr": ["VDD", "FIN", "TOUT", "TIN", "FOUT", "VSS"]}


def _fake_elements(tmp_path):
    ex = {}
    for name, ports in ELEM_PORTS.items():
        p = tmp_path / f"{name}.spice"
        p.write_text(f".subckt {name} {' '.join(ports)}\n.ends\n")
        ex[name] = wtac.Extracted(name, p, ports)
    return ex


def test_chain_lines_wire_each_element(tmp_path):
    ex = _fake_elements(tmp_path)
    for el in chain.ELEMENTS:
        lines, bound = chain.chain_lines(ex, el, 4, 400e-12)
        assert lines[0] == f".include {ex[el].netlist}"
        assert bound == pytest.approx(400e-12 + 4 * chain.TAP_BOUND_SS[el])
        # the start: a rising ideal ramp on TAP0 at t_fire (wtac._ramp)
        assert wtac._ramp("TAP0", 400e-12) in lines
        insts = [l.split() for l in lines if l.startswith("Xcdl")]
        assert len(insts) == 4
        for k, t in enumerate(insts, start=1):
            net = dict(zip(ex[el].ports, t[1:-1]))
            assert t[-1] == el and net["VDD"] == "VDD" and net["VSS"] == "VSS"
            if el in chain.DUAL_RAIL:   # crossed: TOUT = !FIN drives TAPk
                assert (net["TIN"], net["FIN"], net["TOUT"], net["FOUT"]) == (
                    f"TAP{k - 1}", f"CDLF{k - 1}", f"TAP{k}", f"CDLF{k}")
            else:
                assert (net["CIN"], net["COUT"]) == (f"TAP{k - 1}", f"TAP{k}")
            if el in chain.BIASED:      # every cell on the one bias node
                assert net["VBN"] == "CDLBN"
        falls = [l for l in lines if l.startswith("VCDLF0 ")]
        assert len(falls) == (1 if el in chain.DUAL_RAIL else 0)
        biases = [l for l in lines if l.startswith("VCDLBN ")]
        assert biases == (["VCDLBN CDLBN 0 {vdd}"] if el in chain.BIASED else [])
    lines, _ = chain.chain_lines(ex, "rl_cdlcs", 2, 400e-12, bias="{0.7*vdd}")
    assert "VCDLBN CDLBN 0 {0.7*vdd}" in lines
    # negative controls: an unknown element, one not extracted, no taps
    with pytest.raises(ToolError, match="unknown CDL element"):
        chain.chain_lines(ex, "rl_switch", 4, 400e-12)
    with pytest.raises(ToolError, match="not extracted"):
        chain.chain_lines({"rl_cdl": ex["rl_cdl"]}, "rl_cdldr", 4, 400e-12)
    with pytest.raises(ToolError, match="at least one tap"):
        chain.chain_lines(ex, "rl_cdl", 0, 400e-12)


def _tap_check(ex, lines, corner, run_dir, taps, t_fire, t_end, gates=cdlstudy.ELEM_GATES):
    """Simulate a chain's lines with ``gates`` switch gates a tap; (problems, t50 per tap).
    A tap must be low before t_fire, high at the end, and cross half VDD after the tap before it."""
    body = [f".include {ex['rl_switch'].netlist}", "Vdd VDD 0 {vdd}", "Vss VSS 0 0"] + lines
    for k in range(1, taps + 1):
        for j in range(gates):
            body.append(wtac._inst(f"ld{k}_{j}", ex["rl_switch"],
                                   {"RL": "VDD", "CLK": f"TAP{k}", "VDD": "VDD", "VSS": "VSS"}))
    body.append(f".tran 2p {t_end:.6e}")
    for k in range(0, taps + 1):
        body += [f".meas tran vb{k} FIND v(TAP{k}) AT={t_fire - 1e-12:.6e}",
                 f".meas tran ve{k} FIND v(TAP{k}) AT={t_end - 1e-12:.6e}",
                 f".meas tran t{k} WHEN v(TAP{k})={{vdd/2}} CROSS=1"]
    try:
        r = wtac.run_ngspice("\n".join(body) + "\n", corner, run_dir, "chain")
    except ToolError as e:
        return [f"a tap never crossed half VDD: {str(e)[:200]}"], []
    m, vdd = r["meas"], r["vdd"]
    bad = [f"TAP{k} not low before the start" for k in range(taps + 1) if m[f"vb{k}"] > 0.1 * vdd]
    bad += [f"TAP{k} not high at the end" for k in range(taps + 1) if m[f"ve{k}"] < 0.9 * vdd]
    t = [m[f"t{k}"] for k in range(taps + 1)]
    bad += [f"TAP{k} before TAP{k - 1}" for k in range(1, taps + 1) if t[k] <= t[k - 1]]
    return bad, t


@pytest.mark.slow
def test_elements_compared_at_every_corner(study):
    data, _ = study
    el = data["elements"]
    assert el["elements"] == list(chain.ELEMENTS) and el["gates_per_tap"] == cdlstudy.ELEM_GATES
    assert el["corners"] == ["tt", "ss"]
    for name in chain.ELEMENTS:
        s = el["summary"][name]
        assert s["sites"] > 0 and s["devices"] >= 4
        for c in el["corners"]:
            f = s[c]
            assert 1e-12 < f["mean_tap_delay_s"] < 1e-9 and f["nonuniformity"] >= 1 and f["slew_max_s"] > 0
            # a lighter load (one gate a tap) is faster
            assert s["light"][c]["mean_tap_delay_s"] < f["mean_tap_delay_s"]
        # ss is the slow corner for every element
        assert s["tt"]["mean_tap_delay_s"] < s["ss"]["mean_tap_delay_s"]
        mc = el["mc_ss"][name]
        assert mc["samples"] == 2 and not mc["errors"] and s["ss_mismatch_tap_sigma_over_mean"] > 0
        # the 2 ps step agrees with the 0.5 ps one
        assert el["step_check"]["max_tap_delay_diff_s"][name] < 0.5e-12
    # the sized pair beats rl_cdl at the switch load, and one inverter a tap beats both
    tt = {n: el["summary"][n]["tt"]["mean_tap_delay_s"] for n in chain.ELEMENTS}
    assert tt["rl_cdldr"] < tt["rl_cdlsp"] < tt["rl_cdl"]
    # the bias sets rl_cdlcs's delay: longer at every lower VBN, at tt and ss
    sw = el["bias_sweep"]["elements"]["rl_cdlcs"]
    assert el["bias_sweep"]["vbn_over_vdd"] == [1.0, 0.7]
    for c in ("tt", "ss"):
        pts = sw[c]
        assert [p["vbn_over_vdd"] for p in pts] == [1.0, 0.7]
        d = [p["mean_tap_delay_s"] for p in pts]
        assert all(b > a for a, b in zip(d, d[1:])), (c, d)
        assert d[0] == pytest.approx(el["summary"]["rl_cdlcs"][c]["mean_tap_delay_s"])


def _extracted(d, names):
    """The study's own extractions (folder d), read back rather than extracted again."""
    from omsticks.signoff.pex import netlist_info
    ex = {}
    for n in names:
        p = d / "cells" / n / "pex" / f"{n}_pex.spice"
        ex[n] = wtac.Extracted(n, p, list(netlist_info(p.read_text(), n)["ports"]))
    return ex


@pytest.mark.slow
def test_chain_lines_rise_in_order_with_the_study_delay(study, tmp_path):
    data, d = study
    ex = _extracted(d, ("rl_switch",) + chain.ELEMENTS)
    taps, t_fire = cdlstudy.NTAPS, wtac.T_FIRE
    import concurrent.futures as cf
    chains = {el: chain.chain_lines(ex, el, taps, t_fire) for el in chain.ELEMENTS}
    with cf.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {(el, c): pool.submit(_tap_check, ex, lines, c, tmp_path / f"{el}_{c}", taps, t_fire, bound + 200e-12)
                for el, (lines, bound) in chains.items() for c in ("tt", "ss")}
        got = {k: f.result() for k, f in runs.items()}
    for el, (lines, bound) in chains.items():
        bad, t = got[(el, "tt")]
        assert not bad, (el, bad)
        mean = (t[5] - t[0]) / 5          # taps 1..5, as the study's figure
        want = data["elements"]["summary"][el]["tt"]["mean_tap_delay_s"]
        assert abs(mean / want - 1) <= 0.10, (el, mean, want)
        # the bound on the last tap holds at ss, and is not loose by more than 3x
        bad, t = got[(el, "ss")]
        assert not bad, (el, bad)
        assert t[taps] < bound and bound - t_fire < 3 * (t[taps] - t_fire), (el, t[taps], bound)


@pytest.mark.slow
def test_tap_check_catches_a_miswired_chain_and_a_falling_tap(study, tmp_path):
    _, d = study
    ex = _extracted(d, ("rl_switch", "rl_cdl", "rl_cdldr"))
    taps, t_fire = 3, wtac.T_FIRE
    # the dual rail uncrossed (TIN and FIN swapped): TOUT = !TIN, the taps alternate
    lines, bound = chain.chain_lines(ex, "rl_cdldr", taps, t_fire)
    p = ex["rl_cdldr"].ports
    swapped = []
    for l in lines:
        if l.startswith("Xcdl"):
            t = l.split()
            i, j = p.index("TIN") + 1, p.index("FIN") + 1
            t[i], t[j] = t[j], t[i]
            l = " ".join(t)
        swapped.append(l)
    bad, _ = _tap_check(ex, swapped, "tt", tmp_path / "uncrossed", taps, t_fire, bound + 200e-12)
    assert bad, "an uncrossed dual-rail chain passed"
    # a single-rail chain started by a falling edge: every tap falls
    lines, bound = chain.chain_lines(ex, "rl_cdl", taps, t_fire)
    lines = [chain._fall("TAP0", t_fire) if l.startswith("VTAP0 ") else l for l in lines]
    bad, _ = _tap_check(ex, lines, "tt", tmp_path / "falling", taps, t_fire, bound + 200e-12)
    assert bad and any("not low before" in b for b in bad), bad
