"""A clock distribution line (CDL) as ngspice lines: a chain of extracted delay elements.

``chain_lines(ex, element, taps, t_fire)`` is the one place that wires a chain of CDL elements
for a simulation (the CDL study, ``omsticks.race.cdl``; the race Monte Carlo may call it too).
It returns the lines that drive the nodes ``TAP1``..``TAP<taps>`` with rising edges, ``TAP1``
the first, from a chain of ``taps`` Magic-extracted ``element`` cells started at ``t_fire`` by
an ideal ramp (``omsticks.race.wtac._ramp``, ``wtac.T_EDGE`` rise time) on ``TAP0``, and a bound
on the time of the last tap at ss.  The lines include the element's extracted netlist (do not
include it again) and nothing else: supplies ``VDD``/``VSS``, loads, ``.tran`` and measures
are the caller's.

Elements (``ELEMENTS``):

* ``rl_cdl``, ``rl_cdlsp``: one cell a tap, ``CIN`` -> ``COUT`` non-inverted (two inverters
  a tap: rl_cdl as drawn for Lab 2, rl_cdlsp sized for a row of switch gates).
* ``rl_cdlcs``: as rl_cdlsp with a current-starved first inverter, its delay set by the bias
  ``VBN``: every cell's VBN on the node ``CDLBN``, held by an ideal source at ``bias`` (an
  ngspice expression, VDD by default: the shortest delay).
* ``rl_cdldr``: a dual-rail line, one inverter a tap.  Cell k takes ``TIN`` = ``TAP<k-1>`` and
  ``FIN`` = ``CDLF<k-1>`` and drives ``TOUT`` = ``TAP<k>`` = !``FIN`` and ``FOUT`` = ``CDLF<k>``
  = !``TIN``.  ``CDLF0`` is the complement of the start: an ideal ramp falling at ``t_fire``
  with the same edge (in a tile an inverter of CLK makes it, one inverter delay later, which
  offsets the odd taps against the even ones: not modelled here).

The dual-rail line as a tile draws it (``tile_chain_lines``): ``rl_clkdr`` in the WTAC row
makes the pair from the clock, ``TAP0`` = its TOUT (rising) and ``CDLF0`` = its FOUT (falling),
from an ideal ramp on ``CLK``; then one element a tap row, ``rl_cdldrd`` in the flipped rows
(1, 3, ...) and ``rl_cdldru`` in the plain rows (2, 4, ...), wired as rl_cdldr above.
"""
from __future__ import annotations

from omsticks.errors import ToolError
from omsticks.race import wtac

# Bound on one tap's delay at ss (1.08 V, 125 C) with up to 8 extracted rl_switch gates on the
# tap: 1.6-2.3 times the ss tap each element measures in ``python -m omsticks.race.cdl``
# (build/lab2/cdl.json; tests/test_cdlstudy.py checks every bound against a run of the
# chain at ss with 8 gates a tap, and that it is not more than three times the delay).
# rl_cdlcs: at its default bias (VBN = VDD).
TAP_BOUND_SS = {"rl_cdl": 400e-12, "rl_cdlsp": 150e-12, "rl_cdlcs": 300e-12, "rl_cdldr": 80e-12}
ELEMENTS = tuple(TAP_BOUND_SS)
DUAL_RAIL = {"rl_cdldr"}
BIASED = {"rl_cdlcs"}
F_NODE = "CDLF"          # the false rail's nodes of a dual-rail chain: CDLF0..CDLF<taps>
BIAS_NODE = "CDLBN"      # the bias of a current-starved chain
BIAS_DEFAULT = "{vdd}"


def _fall(node: str, t0: float, vdd_expr: str = "{vdd}") -> str:
    """The complement of ``wtac._ramp``: high until t0, low T_EDGE later."""
    return f"V{node} {node} 0 PWL(0 {vdd_expr} {t0:.6e} {vdd_expr} {t0 + wtac.T_EDGE:.6e} 0)"


# The tile forms of the dual-rail line: the start in the WTAC row and the element of a tap row
# by "row flipped" (odd rows are flipped), as omsticks.tiles.layout places the CDL column.
TILE_START = "rl_clkdr"
TILE_FORMS = {True: "rl_cdldrd", False: "rl_cdldru"}
CLK_NODE = "CLK"
# Bounds at ss (1.08 V, 125 C), two extracted rl_inswitch gates on a tap and a 16-site lane of
# its Metal1 line (python -m omsticks.race.tilecdl): CLK to TAP0 (rl_clkdr, two inverters),
# measured 90.7 ps there, and one tap, at most 38.0 ps there (1.3 and 1.6 times).
TILE_START_BOUND_SS = 120e-12
TILE_TAP_BOUND_SS = 60e-12


def tile_chain_lines(ex: dict, taps: int, t_fire: float, t_reset: float | None = None) -> tuple[list[str], float]:
    """ngspice lines of the dual-rail line as a tile draws it: an ideal ramp on CLK at
    ``t_fire`` (falling again at ``t_reset`` if given, the same edge) into an extracted rl_clkdr (TOUT on ``TAP0``, FOUT on ``CDLF0``), then ``taps``
    extracted elements, row k's ``rl_cdldrd`` (k odd) or ``rl_cdldru`` (k even) taking TIN =
    TAP<k-1>, FIN = CDLF<k-1> and driving TOUT = TAP<k>, FOUT = CDLF<k>; and a bound on the time
    of the last tap's rising edge at ss.  Includes the three netlists; the rest is the caller's."""
    need = [TILE_START] + sorted({TILE_FORMS[k % 2 == 1] for k in range(1, taps + 1)})
    missing = [n for n in need if n not in ex]
    if missing:
        raise ToolError(f"{', '.join(missing)}: not extracted (ex has {', '.join(sorted(ex)) or 'nothing'})")
    if taps < 1:
        raise ToolError(f"a CDL chain needs at least one tap, got {taps}")
    clk = wtac._ramp(CLK_NODE, t_fire)
    if t_reset is not None:
        if t_reset < t_fire + wtac.T_EDGE:
            raise ToolError(f"CLK falls at {t_reset:.3e} s, before it has risen ({t_fire:.3e} s)")
        clk = clk[:-1] + f" {t_reset:.6e} {{vdd}} {t_reset + wtac.T_EDGE:.6e} 0)"
    lines = [f".include {ex[n].netlist}" for n in need] + [clk]
    lines.append(wtac._inst("cdl0", ex[TILE_START], {"CLK": CLK_NODE, "TOUT": "TAP0", "FOUT": f"{F_NODE}0",
                                                     "VDD": "VDD", "VSS": "VSS"}))
    for k in range(1, taps + 1):
        lines.append(wtac._inst(f"cdl{k}", ex[TILE_FORMS[k % 2 == 1]],
                                {"TIN": f"TAP{k - 1}", "FIN": f"{F_NODE}{k - 1}", "TOUT": f"TAP{k}",
                                 "FOUT": f"{F_NODE}{k}", "VDD": "VDD", "VSS": "VSS"}))
    return lines, t_fire + TILE_START_BOUND_SS + taps * TILE_TAP_BOUND_SS


def chain_lines(ex: dict, element: str, taps: int, t_fire: float, *,
                bias: str = BIAS_DEFAULT) -> tuple[list[str], float]:
    """ngspice lines driving TAP1..TAP<taps> (rising) from a chain of extracted ``element``
    cells started by an ideal ramp on TAP0 at ``t_fire``; and a bound on the time of the last
    tap's rising edge at ss (``t_fire`` + ``taps`` x ``TAP_BOUND_SS[element]``; for rl_cdlcs at
    the default bias).  ``bias``: VBN of a current-starved chain (ignored by the others)."""
    if element not in TAP_BOUND_SS:
        raise ToolError(f"unknown CDL element '{element}' (one of {', '.join(ELEMENTS)})")
    if element not in ex:
        raise ToolError(f"{element}: not extracted (ex has {', '.join(sorted(ex)) or 'nothing'})")
    if taps < 1:
        raise ToolError(f"a CDL chain needs at least one tap, got {taps}")
    e = ex[element]
    lines = [f".include {e.netlist}", wtac._ramp("TAP0", t_fire)]
    if element in DUAL_RAIL:
        lines.append(_fall(f"{F_NODE}0", t_fire))
        for k in range(1, taps + 1):
            lines.append(wtac._inst(f"cdl{k}", e, {"TIN": f"TAP{k - 1}", "FIN": f"{F_NODE}{k - 1}",
                                                   "TOUT": f"TAP{k}", "FOUT": f"{F_NODE}{k}",
                                                   "VDD": "VDD", "VSS": "VSS"}))
    else:
        extra = {}
        if element in BIASED:
            lines.append(f"V{BIAS_NODE} {BIAS_NODE} 0 {bias}")
            extra = {"VBN": BIAS_NODE}
        for k in range(1, taps + 1):
            lines.append(wtac._inst(f"cdl{k}", e, {"CIN": f"TAP{k - 1}", "COUT": f"TAP{k}",
                                                   "VDD": "VDD", "VSS": "VSS", **extra}))
    return lines, t_fire + taps * TAP_BOUND_SS[element]
