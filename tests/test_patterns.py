"""omsticks.race.mc: race patterns, the worst-pattern search and the sized-switch decks.

Quick tests (no ngspice) check the winner logic on hand-worked patterns, the candidate set of
the search against every pattern on a monotone discharge model, and the cell each deck places
on each tap; one slow test runs ngspice on the extracted cells (a nominal bisection and a
short Monte Carlo, with a point that must fail as its negative control).
"""
import itertools
import re

import pytest

from omsticks.errors import ToolError
from omsticks.race import mc, wtac
from omsticks.race.mc import Pattern


# ----------------------------------------------------------------------------- winner logic
def test_winner_of_hand_worked_patterns():
    # {0,1,1,1,1}: B (FL, tap 2) fires first; C, D (TL, taps 3, 4) and the termination later
    assert mc.FIXED.correct() == "F" and mc.FIXED.taps == 5
    assert mc.FIXED.label() == "f1 F2 T3 T4 F5 +T6"
    # TL first at tap 1, three FL switches later
    p = Pattern((("TL", 1, 1), ("FL", 2, 1), ("FL", 3, 1), ("FL", 4, 1)), ("FL", 5))
    assert p.correct() == "T"
    # every input 0: the termination's line wins, wherever the inputs sit
    for term in ("TL", "FL"):
        q = Pattern((("TL", 1, 0), ("FL", 2, 0), ("TL", 3, 0)), (term, 4))
        assert q.correct() == term[0]
    # an input at 0 on the earliest tap does not count: FL's tap 2 beats TL's tap 3
    r = Pattern((("TL", 1, 0), ("FL", 2, 1), ("TL", 3, 1)), ("TL", 4))
    assert r.correct() == "F"


def test_wrong_winner_is_flagged():
    # negative control: the wrong line, or no decision, is a failure; the right one is not
    assert mc.FIXED.failed("T") and mc.FIXED.failed("?")
    assert not mc.FIXED.failed("F")
    p = Pattern((("TL", 1, 1), ("FL", 2, 1)), ("FL", 3))
    assert p.failed("F") and not p.failed("T")


def test_malformed_patterns_are_refused():
    with pytest.raises(ValueError, match="no race"):        # both lines fire first at one tap
        Pattern((("TL", 1, 1), ("FL", 1, 1)), ("TL", 2))
    with pytest.raises(ValueError, match="after every input"):
        Pattern((("TL", 1, 1), ("FL", 3, 1)), ("TL", 3))
    with pytest.raises(ValueError, match="bad input"):
        Pattern((("XL", 1, 1),), ("TL", 2))


def test_pattern_json_round_trip():
    for p in mc.enumerate_patterns(3, full=True):
        assert Pattern.from_json(p.as_json()) == p


# ----------------------------------------------------------------------------- the search's candidates
def test_candidate_counts_and_subset():
    for n in range(1, mc.MAX_INPUTS + 1):
        red, full = mc.enumerate_patterns(n), mc.enumerate_patterns(n, full=True)
        assert len(red) == 4 * (2 ** n - 1) and len(full) == 2 * 4 ** n
        assert set(red) <= set(full) and len(set(red)) == len(red)
        assert all(p.taps == n and p.term[1] == n + 1 for p in red)
    with pytest.raises(ValueError):
        mc.enumerate_patterns(mc.MAX_INPUTS + 1)


# A monotone discharge model: every switch adds its drain capacitance to its line; a firing
# switch removes charge at its strength from its tap's time on; a line has fallen when half
# its charge is gone.  Strengths and capacitances follow the cells' finger counts.
STRENGTH = {"rl_switch": 1.0, "rl_switch_2": 2.0, "rl_switch_4": 4.0, "rl_term": 1.0, "rl_term_w": 0.3}


def _fall(p: Pattern, line: str, d: float, sizing: str, c0: float = 6.0) -> float:
    cap, src = c0, []
    bal = mc.SIZINGS[sizing]["balanced"]       # the other line carries the same drains
    for ln, tap, val in p.inputs:
        g = STRENGTH[mc.switch_cell(sizing, tap)]
        if ln == line or bal:
            cap += g
        if ln == line and val:
            src.append(((tap - 1) * d, g))
    g = STRENGTH[mc.SIZINGS[sizing]["term"]]
    if p.term[0] == line or bal:
        cap += g
    if p.term[0] == line:
        src.append(((p.term[1] - 1) * d, g))
    if not src:
        return float("inf")
    q, t, rate = cap / 2, 0.0, 0.0
    for t0, g in sorted(src) + [(float("inf"), 0.0)]:
        if rate and t + q / rate <= t0:
            return t + q / rate
        q -= rate * (t0 - t)
        t, rate = t0, rate + g
    return t


def _margin(p: Pattern, d: float, sizing: str) -> float:
    right = "TL" if p.correct() == "T" else "FL"
    wrong = "FL" if right == "TL" else "TL"
    return _fall(p, wrong, d, sizing) - _fall(p, right, d, sizing)


@pytest.mark.parametrize("sizing", list(mc.SIZINGS))
def test_candidates_hold_the_worst_pattern_of_a_monotone_model(sizing):
    for n, d in itertools.product(range(1, 6), (0.5, 1.0, 3.0)):
        worst_all = min(_margin(p, d, sizing) for p in mc.enumerate_patterns(n, full=True))
        worst_red = min(_margin(p, d, sizing) for p in mc.enumerate_patterns(n))
        assert worst_red == pytest.approx(worst_all), (n, d)


def test_a_candidate_set_missing_the_worst_is_caught():
    # negative control: candidates with the termination on the other line only (it helps
    # that line when it fires early, but loads it when it fires late) miss the worst pattern
    # of the sized race, and the model comparison above shows it
    n, d = 2, 1.0
    one_side = [p for p in mc.enumerate_patterns(n) if p.term[0][0] != p.correct()]
    worst_all = min(_margin(p, d, "sized") for p in mc.enumerate_patterns(n, full=True))
    assert min(_margin(p, d, "sized") for p in one_side) > worst_all + 1e-9


def test_worst_patterns_takes_the_largest_right_delay():
    a = Pattern((("FL", 1, 1),), ("TL", 2)).as_json()
    b = Pattern((("TL", 1, 0), ("TL", 2, 1)), ("FL", 3)).as_json()
    c = Pattern((("TL", 1, 1), ("FL", 2, 1), ("FL", 3, 1)), ("FL", 4)).as_json()
    rows = [{"corner": "ss", "sizing": "unit", "tap_count": 1, "worst": a, "min_delay_s": 9e-12},
            {"corner": "ss", "sizing": "unit", "tap_count": 2, "worst": b, "min_delay_s": 20e-12},
            {"corner": "ss", "sizing": "unit", "tap_count": 3, "worst": c, "min_delay_s": 4e-12},
            {"corner": "ss", "sizing": "sized", "tap_count": 1, "worst": a, "min_delay_s": 1e-12},
            {"corner": "ss", "sizing": "sized", "tap_count": 3, "worst": c, "min_delay_s": None}]
    got = mc.worst_patterns({"rows": rows}, ["ss"], [5e-12, 20e-12], ["unit", "sized"])
    assert got[("ss", 5e-12, "unit")].label() == Pattern.from_json(b).label()
    assert got[("ss", 20e-12, "sized")].label() == Pattern.from_json(c).label()   # wrong at the limit: worst
    with pytest.raises(Exception, match="no rows"):
        mc.worst_patterns({"rows": rows}, ["tt"], [5e-12], ["unit"])


# ----------------------------------------------------------------------------- decks
def _fake_ex(tmp_path):
    ex = {}
    for name in mc.race_cells(tuple(mc.SIZINGS), ["cdl", "rl_cdldr"]):
        f = tmp_path / f"{name}.spice"
        f.write_text(f".subckt {name} A\n.ends\n")
        ports = {"rl_wtac": ["TL", "FL", "OUT", "OUTB", "CLK", "VDD", "VSS"],
                 "rl_cdl": ["CIN", "COUT", "VDD", "VSS"],
                 "rl_cdldr": ["TIN", "FIN", "TOUT", "FOUT", "VDD", "VSS"]}.get(name, ["RL", "CLK", "VDD", "VSS"])
        ex[name] = wtac.Extracted(name, f, ports)
    return ex


def _placed(body: str) -> dict[str, tuple[str, str, str]]:
    """instance -> (line, gate, cell) of every switch and the termination in a deck body"""
    out = {}
    for l in body.splitlines():
        t = l.split()
        if t and (t[0].startswith("Xs") or t[0] == "Xterm"):
            out[t[0]] = (t[1], t[2], t[-1])
    return out


def test_sized_deck_places_the_cell_of_each_tap(tmp_path):
    ex = _fake_ex(tmp_path)
    p = Pattern((("FL", 1, 1), ("TL", 2, 1), ("TL", 3, 0), ("TL", 4, 1), ("FL", 5, 1)), ("TL", 6))
    sized, _ = mc.race_deck(ex, 10e-12, p, "sized")
    unit, _ = mc.race_deck(ex, 10e-12, p, "unit")
    want = dict(zip("ABCDE", mc.SIZINGS["sized"]["switch"]))
    got = _placed(sized)
    for k, (line, tap, val) in zip("ABCDE", p.inputs):
        assert got[f"Xs{k}"] == (line, f"TAP{tap}" if val else "VSS", want[k])
    assert got["Xterm"] == ("TL", "TAP6", mc.SIZINGS["sized"]["term"])
    # the strongest switch on tap 1, a weaker one on each later tap, the weakest termination
    order = [STRENGTH[c] for c in mc.SIZINGS["sized"]["switch"]] + [STRENGTH[mc.SIZINGS["sized"]["term"]]]
    assert order == sorted(order, reverse=True) and order[0] > order[-1]
    # negative control: the unit deck places rl_switch everywhere and includes no sized cell
    assert {c for _, _, c in _placed(unit).values()} == {"rl_switch", "rl_term"}
    assert "rl_switch_4" not in unit and f".include {ex['rl_switch_4'].netlist}" in sized
    # balanced lines: the same cell, gate at VSS, on the other line of every tap and of the
    # termination; the unbalanced deck has none
    bal, _ = mc.race_deck(ex, 10e-12, p, "sized-bal")
    dummies = {t[0]: (t[1], t[2], t[-1]) for t in (l.split() for l in bal.splitlines()) if t and t[0].startswith("Xb")}
    other = {"TL": "FL", "FL": "TL"}
    for k, (line, tap, val) in zip("ABCDE", p.inputs):
        assert dummies[f"Xb{k}"] == (other[line], "VSS", want[k])
    assert dummies["Xbterm"] == ("FL", "VSS", mc.SIZINGS["sized-bal"]["term"])
    assert not [l for l in sized.splitlines() if l.startswith("Xb")]


def test_ideal_taps_are_delay_apart_and_cdl_is_a_chain(tmp_path):
    ex = _fake_ex(tmp_path)
    lines, t_last = mc.tap_lines(ex, 7e-12, 4)
    starts = [float(re.search(r"PWL\(0 0 (\S+) 0", l).group(1)) for l in lines]
    assert [round((s - wtac.T_FIRE) * 1e12, 6) for s in starts] == [0, 7, 14, 21]
    assert t_last == pytest.approx(wtac.T_FIRE + 21e-12)
    chain, _ = mc.tap_lines(ex, "cdl", 6)
    assert len([l for l in chain if l.startswith("Xcdl")]) == 6 and any(l.startswith("VTAP0 ") for l in chain)
    assert all(l.split()[-1] == "rl_cdl" for l in chain if l.startswith("Xcdl"))
    # a pattern of three inputs gets taps 1..4 (the termination on tap 4) and no more
    body, _ = mc.race_deck(ex, 5e-12, Pattern((("TL", 1, 1), ("FL", 2, 0), ("FL", 3, 1)), ("FL", 4)), "unit")
    assert "VTAP4 " in body and "VTAP5 " not in body


# ----------------------------------------------------------------------------- on extracted cells
@pytest.fixture(scope="module")
def ex(tmp_path_factory):
    return wtac.extract_all(tmp_path_factory.mktemp("patterns"), names=mc.race_cells(tuple(mc.SIZINGS)))


@pytest.mark.slow
@pytest.mark.study
def test_nominal_bisection_and_mc_on_extracted_cells(ex, tmp_path):
    # a single switch on FL behind four off switches (their load) against the termination
    # on TL: the unit race needs a wide tap, the sized one (strong early, weak termination)
    # far less; measured by bisection, then a short Monte Carlo on both sides of the limit
    p = Pattern((("FL", 1, 0), ("FL", 2, 0), ("FL", 3, 1)), ("TL", 4))
    nets = mc._nets(ex)
    u = mc.min_right_delay(ex, "tt", p, "unit", tmp_path, nets, hi=32e-12, tol=2e-12)
    s = mc.min_right_delay(ex, "tt", p, "sized", tmp_path, nets, hi=32e-12, tol=2e-12)
    assert u["min_delay_s"] is not None and s["min_delay_s"] is not None
    assert s["min_delay_s"] < u["min_delay_s"]
    lo, hi = u["bracket_s"]
    assert lo > 0 and hi - lo <= 2e-12
    assert p.failed(mc._nominal(ex, "tt", lo, p, "unit", tmp_path, nets)["winner"])     # measured wrong below
    far, near = 32e-12, lo / 2
    d = mc.monte_carlo(ex, ["tt"], [near, far], samples=6, jobs=2, run_root=tmp_path, check_samples=0,
                       patterns={("tt", near, "unit"): p, ("tt", far, "unit"): p}, decided_after=2)
    pts = {pt["tap_delay_s"]: pt for pt in d["points"]}
    assert pts[far]["samples"] == 6 and pts[far]["failures"] == 0           # far above the limit
    # negative control: well below the nominal limit every sample fails, and the point
    # stops early once its interval lies above the aim
    assert 2 <= pts[near]["samples"] < 6 and pts[near]["failures"] == pts[near]["samples"]
    assert pts[near]["wilson95"][0] > d["aim"] and pts[near]["pattern"] == p.label()


def test_a_chain_of_any_cdl_element_makes_the_taps(tmp_path):
    """The race deck's taps from a chain of another CDL element (omsticks.race.chain): the
    dual-rail rl_cdldr's true rail drives TAP1..TAPn and its netlist is included once; an
    unknown element name is refused (negative control) and a number of ps stays ideal."""
    ex = _fake_ex(tmp_path)
    assert mc.chain_of("cdl") == "rl_cdl" and mc.chain_of("rl_cdldr") == "rl_cdldr" and mc.chain_of(20e-12) is None
    assert "rl_cdldr" in mc.race_cells(("unit",), ["rl_cdldr", 20e-12])
    assert "rl_cdldr" not in mc.race_cells(("unit",), [20e-12, "cdl"])
    body, t_end = mc.race_deck(ex, "rl_cdldr", Pattern((("TL", 1, 1), ("FL", 2, 1)), ("FL", 3)), "unit")
    xs = [l.split() for l in body.splitlines() if l.startswith("Xcdl")]
    assert [x[3] for x in xs] == ["TAP1", "TAP2", "TAP3"] and {x[-1] for x in xs} == {"rl_cdldr"}
    assert sum(1 for l in body.splitlines() if l.startswith(".include") and "rl_cdldr" in l) == 1
    assert "tap4" in body
    ideal, _ = mc.race_deck(ex, 20e-12, Pattern((("TL", 1, 1), ("FL", 2, 1)), ("FL", 3)), "unit")
    assert "Xcdl" not in ideal and "tap4" not in ideal
    with pytest.raises(ToolError, match="rl_nochain"):
        mc.race_deck(ex, "rl_nochain", Pattern((("TL", 1, 1),), ("FL", 2)), "unit")
