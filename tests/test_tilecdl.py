"""The dual-rail CDL as a tile draws it (omsticks.race.chain.tile_chain_lines, omsticks.race.tilecdl).

The fast tests check the wiring of the lines; the slow ones extract rl_clkdr, rl_cdldrd,
rl_cdldru and the row loads (rl_inswitch, rl_fill) with Magic once, run the six-tap chain at tt
and ss (two switch gates and a lane of line a tap) and check that every tap rises in order
within the ss bounds and the line resets; and that the same check fails on a chain whose rails
are crossed wrongly (one element with TIN and FIN swapped) and on one started by an rl_clkdr
whose TOUT and FOUT are swapped.
"""
import pytest

from omsticks.errors import ToolError
from omsticks.race import chain, tilecdl, wtac

PORTS = {"rl_clkdr": ["VDD", "CLK", "VSS", "FOUT", "TOUT"],
         "rl_cdldrd": ["VDD", "FIN", "TOUT", "VSS", "TIN", "FOUT"],
         "rl_cdldru": ["VDD", "TOUT", "VSS", "FOUT", "TIN", "FIN"]}


def _fake_ex(tmp_path):
    ex = {}
    for name, ports in PORTS.items():
        p = tmp_path / f"{name}.spice"
        p.write_text(f".subckt {name} {' '.join(ports)}\n.ends\n")
        ex[name] = wtac.Extracted(name, p, ports)
    return ex


def _nets(line, ex):
    t = line.split()
    return dict(zip(ex[t[-1]].ports, t[1:-1])), t[-1]


def test_tile_chain_alternates_the_row_forms_and_crosses_nothing(tmp_path):
    ex = _fake_ex(tmp_path)
    lines, bound = chain.tile_chain_lines(ex, 4, 400e-12)
    assert bound == pytest.approx(400e-12 + chain.TILE_START_BOUND_SS + 4 * chain.TILE_TAP_BOUND_SS)
    assert sum(l.startswith(".include") for l in lines) == 3
    inst = [_nets(l, ex) for l in lines if l.startswith("Xcdl")]
    (n0, c0), rest = inst[0], inst[1:]
    assert c0 == "rl_clkdr" and n0["CLK"] == chain.CLK_NODE and n0["TOUT"] == "TAP0" and n0["FOUT"] == "CDLF0"
    # row k: flipped (rl_cdldrd) when odd; TIN on the true tap before, FIN on the false one
    assert [c for _, c in rest] == ["rl_cdldrd", "rl_cdldru", "rl_cdldrd", "rl_cdldru"]
    for k, (n, _) in enumerate(rest, 1):
        assert (n["TIN"], n["FIN"], n["TOUT"], n["FOUT"]) == (f"TAP{k - 1}", f"CDLF{k - 1}", f"TAP{k}", f"CDLF{k}")
    # CLK rises at t_fire, and falls at t_reset when one is given
    assert [l for l in lines if l.startswith(f"V{chain.CLK_NODE} ")][0].count(" 0 ") >= 1
    lr, _ = chain.tile_chain_lines(ex, 2, 400e-12, t_reset=2e-9)
    clk = [l for l in lr if l.startswith(f"V{chain.CLK_NODE} ")][0]
    assert clk.rstrip(")").split()[-4:] == [f"{2e-9:.6e}", "{vdd}", f"{2e-9 + wtac.T_EDGE:.6e}", "0"]


def test_tile_chain_refuses_missing_cells_and_no_tap(tmp_path):
    ex = _fake_ex(tmp_path)
    with pytest.raises(ToolError, match="rl_cdldru: not extracted"):
        chain.tile_chain_lines({k: v for k, v in ex.items() if k != "rl_cdldru"}, 2, 400e-12)
    with pytest.raises(ToolError, match="at least one tap"):
        chain.tile_chain_lines(ex, 0, 400e-12)
    with pytest.raises(ToolError, match="before it has risen"):
        chain.tile_chain_lines(ex, 2, 400e-12, t_reset=410e-12)


def test_problems_name_a_late_tap_a_tap_out_of_order_and_no_reset():
    ok = {"tclk": 0.0, "t0": 60e-12, "t1": 90e-12, "t2": 120e-12, "treset": 1e-9, "tresetf": 1e-9,
          "vb0": 0.0, "vb1": 0.0, "vb2": 0.0}
    assert tilecdl.problems(ok, 2, 1.2) == []
    late = dict(ok, t2=90e-12 + chain.TILE_TAP_BOUND_SS + 1e-12)
    assert tilecdl.problems(late, 2, 1.2) == [
        f"TAP2 rises {(chain.TILE_TAP_BOUND_SS + 1e-12) * 1e12:.1f} ps after TAP1, more than "
        f"{chain.TILE_TAP_BOUND_SS * 1e12:.0f} ps"]
    swapped = dict(ok, t1=110e-12, t2=100e-12, vb1=1.2)
    assert tilecdl.problems(swapped, 2, 1.2) == ["TAP1 not low before CLK rises", "TAP2 rises before TAP1"]
    stuck = {k: v for k, v in ok.items() if k != "tresetf"}
    assert tilecdl.problems(stuck, 2, 1.2) == [f"TAP2 or CDLF2 not reset {tilecdl.RESET_WINDOW * 1e9:g} ns after CLK falls"]


# ----------------------------------------------------------------------------- slow: extracted
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return tilecdl.extract(tmp_path_factory.mktemp("tilecdl"))


def _swap(lines, ex, inst, a, b):
    """The chain's lines with ports a and b of instance ``inst`` exchanged."""
    out = []
    for l in lines:
        t = l.split()
        if t[0] == f"X{inst}":
            p = ex[t[-1]].ports
            i, j = p.index(a) + 1, p.index(b) + 1
            t[i], t[j] = t[j], t[i]
            l = " ".join(t)
        out.append(l)
    return out


@pytest.mark.slow
def test_tile_chain_rises_in_order_within_the_ss_bounds(extracted, tmp_path):
    import concurrent.futures as cf
    with cf.ThreadPoolExecutor(max_workers=2) as pool:
        got = dict(zip(("tt", "ss"), pool.map(lambda c: tilecdl.run(extracted, c, tmp_path / c), ("tt", "ss"))))
    for c, r in got.items():
        assert r["problems"] == [], (c, r["problems"])
        d = r["tap_delays_s"][1:]
        # every tap of the line itself at least 10 ps (more than the WTAC resolves) and the
        # two kinds of tap (the rails' turns) within 25 % of each other before the open end
        assert min(d) > 10e-12 and r["max_over_min_inner"] < 1.25, (c, d)
        assert abs(r["offset_s"]) < 10e-12, (c, r["offset_s"])
    assert got["tt"]["mean_tap_s"] < got["ss"]["mean_tap_s"]


@pytest.mark.slow
def test_tile_chain_check_catches_crossed_rails(extracted, tmp_path):
    t_end = wtac.T_FIRE + 2 * (chain.TILE_START_BOUND_SS + tilecdl.NTAPS * chain.TILE_TAP_BOUND_SS) + tilecdl.RESET_WINDOW
    lines, _ = chain.tile_chain_lines(extracted, tilecdl.NTAPS, wtac.T_FIRE, t_end - tilecdl.RESET_WINDOW)
    # row 3's element with TIN and FIN swapped: its TOUT = !TAP2 starts high
    r = tilecdl.run(extracted, "tt", tmp_path / "el3", lines=_swap(lines, extracted, "cdl3", "TIN", "FIN"))
    assert any("TAP3" in p for p in r["problems"]), r["problems"]
    # rl_clkdr with TOUT and FOUT swapped: the line starts from a falling true rail
    r = tilecdl.run(extracted, "tt", tmp_path / "start", lines=_swap(lines, extracted, "cdl0", "TOUT", "FOUT"))
    assert r["problems"], "a chain started by swapped rails passed"
