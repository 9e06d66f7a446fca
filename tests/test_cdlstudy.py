"""omsticks.race.cdl: the rl_cdl delay element against a kit rppd ladder, measured properties.

The slow tests run one small study (4 Monte Carlo samples per line, 2 jobs, about 30 s) in a
temporary folder; the study itself runs from ``python -m omsticks.race.cdl``.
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
    assert cdlstudy.main(["--samples", "4", "--jobs", "2", "--root", str(d), "--out", str(out)]) == 0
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
