"""omsticks.race: measured properties of the WTAC on the Magic-extracted cells.

Slow: compacts and extracts four cells and runs ngspice; sized for 2 cores (jobs=2, a coarse
1.5 ps bracket, 4 MC samples): the study itself runs from ``python -m omsticks.race``.
"""
import json
import math

import pytest

from omsticks.race import mc, wtac

pytestmark = pytest.mark.slow


@pytest.fixture(scope="module")
def ex(tmp_path_factory):
    return wtac.extract_all(tmp_path_factory.mktemp("lab2"))


def test_coupling_sums_every_capacitor_on_the_net_either_way_round(tmp_path):
    """wtac.coupling: Magic writes one capacitor per pair of nets, its ends in either order
    and values with a unit suffix; the other nets' capacitors are not counted."""
    f = tmp_path / "x.spice"
    f.write_text("* c\n.subckt x CLK OUT OUTB VDD\nX0 OUT CLK VDD VDD sg13_lv_pmos w=0.56u l=0.13u\n"
                 "C0 CLK OUT 0.25f\nC1 OUTB CLK 0.125f\nC2 OUT CLK 1e-16\nC3 OUT OUTB 0.5f\n"
                 "C4 VDD CLK 0.002p\n.ends\n")
    got = wtac.coupling(f, "CLK")
    assert set(got) == {"OUT", "OUTB", "VDD"}
    assert got["OUT"] == pytest.approx(0.35e-15) and got["OUTB"] == pytest.approx(0.125e-15)
    assert got["VDD"] == pytest.approx(2e-15)
    f.write_text("C0 CLK OUT 0.25x\n")
    with pytest.raises(Exception, match="capacitor value"):
        wtac.coupling(f, "CLK")


def test_wilson_interval_contains_rate_and_narrows():
    lo, hi = mc.wilson(5, 100)
    assert lo < 0.05 < hi
    lo2, hi2 = mc.wilson(50, 1000)
    assert hi2 - lo2 < hi - lo
    assert mc.wilson(0, 500)[0] == 0.0 and 0 < mc.wilson(0, 500)[1] < 0.01
    with pytest.raises(ValueError):
        mc.wilson(0, 0)


@pytest.mark.study
def test_large_skew_resolves_both_ways_at_ss(ex, tmp_path):
    # 40 ps is far above any limit the search reports (it starts its bracket at 50 ps)
    s, ok, _ = wtac._skew_point(ex, "ss", 40e-12, tmp_path)
    assert ok


@pytest.mark.study
def test_min_skew_at_ss_is_positive_finite_and_brackets(ex, tmp_path):
    r = wtac.min_skew(ex, "ss", jobs=2, tol=1.5e-12, run_root=tmp_path)
    v = r["min_skew_s"]
    assert v is not None and math.isfinite(v) and v > 0
    lo, hi = r["bracket_s"]
    assert lo < hi and hi - lo <= 1.5e-12
    # the reported minimum resolves; a skew below the bracket's lower end does not
    assert wtac._skew_point(ex, "ss", hi, tmp_path)[1]
    # the bracket's lower end is a measured failure (0 only if none was found)
    if lo > 0:
        assert not wtac._skew_point(ex, "ss", lo, tmp_path)[1]


@pytest.mark.study
def test_small_mc_counts_consistent_with_ci(ex, tmp_path):
    n = 4
    d = mc.monte_carlo(ex, ["tt"], [20e-12], samples=n, jobs=2, run_root=tmp_path)
    (pt,) = d["points"]
    assert pt["samples"] + pt["errors"] == n and 0 <= pt["failures"] <= pt["samples"] > 0
    lo, hi = pt["wilson95"]
    assert lo <= pt["rate"] <= hi
    assert d["full_run"] is False
    json.dumps(d)  # serialisable as written to build/lab2


@pytest.mark.study
def test_mc_seeds_draw_different_devices(ex, tmp_path):
    body, _ = mc.mc_deck(ex, 10e-12)
    a = wtac.run_ngspice(body, "tt", tmp_path, "a", seed=11)["meas"]
    b = wtac.run_ngspice(body, "tt", tmp_path, "b", seed=12)["meas"]
    assert a != b


def test_unknown_corner_is_an_error(ex, tmp_path):
    body, _ = wtac.skew_deck(ex, 10e-12)
    with pytest.raises(Exception, match="unknown corner"):
        wtac.run_ngspice(body, "xx", tmp_path, "x")


@pytest.mark.study
def test_mc_resumes_from_finished_samples_and_budget_stops_early(ex, tmp_path):
    a = mc.monte_carlo(ex, ["tt"], [20e-12], samples=2, jobs=2, run_root=tmp_path)
    t = wtac.time.monotonic()
    b = mc.monte_carlo(ex, ["tt"], [20e-12], samples=2, jobs=2, run_root=tmp_path)
    assert wtac.time.monotonic() - t < 5          # read back, not re-simulated
    assert a["points"][0]["failures"] == b["points"][0]["failures"]
    c = mc.monte_carlo(ex, ["tt"], [20e-12], samples=50, jobs=2, run_root=tmp_path / "c", budget=0)
    assert c["stopped_by_budget"] and c["points"][0]["samples"] == 0 and c["full_run"] is False


def test_netlist_digest_ignores_magic_line_and_cap_order(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text("* x\n.subckt c A B\nC0 A B 1f\nC1 B 0 2f\nX0 A B 0 0 n w=1u\n.ends\n")
    b.write_text("* y\n.subckt c A B\nC0 B 0 2f\nX3 A B 0 0 n w=1u\nC7 B A 1f\n.ends\n")
    assert wtac.netlist_digest(a) == wtac.netlist_digest(b)
    b.write_text(b.read_text().replace("1f", "1.1f"))
    assert wtac.netlist_digest(a) != wtac.netlist_digest(b)


def test_mc_step_check_reruns_contested_point_at_the_fine_step(ex, tmp_path):
    # 40 ps taps at tt are far from the limit: both steps must give the same winners
    d = mc.monte_carlo(ex, ["tt"], [40e-12], samples=3, jobs=2, run_root=tmp_path, check_samples=3)
    (ck,) = d["step_check"]
    assert ck["samples"] == 3 and ck["fine_step_s"] == wtac.SKEW_STEP < d["step_s"] == mc.MC_STEP
    assert ck["failures_coarse"] == d["points"][0]["failures"]
    assert ck["disagreements"] == 0
    # the fine runs are separate decks (their own folder), not the cached coarse samples
    assert list(tmp_path.glob("mc_tt_40ps_step0.5p/s1.spice"))
    assert ".tran 0.5p" in (tmp_path / "mc_tt_40ps_step0.5p" / "s1.spice").read_text()
    assert ".tran 2p" in (tmp_path / "mc_tt_40ps" / "s1.spice").read_text()


def test_plot_mc_draws_every_corner_with_samples(tmp_path):
    pts = []
    for c in ("tt", "ss"):
        for d, k in ((10e-12, 3), (20e-12, 0)):
            pts.append({"corner": c, "taps": "ideal", "tap_delay_s": d, "samples": 4, "rate": k / 4,
                        "wilson95": list(mc.wilson(k, 4))})
        pts.append({"corner": c, "taps": "rl_cdl", "tap_delay_s": 80e-12, "samples": 4, "rate": 0.0,
                    "wilson95": list(mc.wilson(0, 4))})
    png = mc.plot_mc({"points": pts}, tmp_path / "mc.png")
    import matplotlib.image as mpimg
    img = mpimg.imread(png)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and img.shape[0] > 300 and img.shape[1] > 600
