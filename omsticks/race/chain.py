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
