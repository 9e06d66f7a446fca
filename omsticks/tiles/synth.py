"""Race-logic synthesis: a Boolean expression to a tile description, by the seed paper's six
rules (Table II of "Race Logic Architecture (RALA)"), and a switch-level check of the result.

A race logic is a decision list: the CDL fires its taps in order, the first switch whose input
holds decides (true line: 1, false line: 0) and the termination switch gives the default.
``decision_list`` writes one for an expression when it can:

* a literal x:                         T: x,  default 0;
* an OR of literals and one term t:    T: the literals (wired-OR), then t's list;
* an AND of literals and one term t:   F: the negated literals (Rule 1), then t's list,
  default 1 when there is no t;

so an operator may hold any number of inputs but at most one compound term, which goes last
(the associative operations M-AND1/2, M-OR1/2).  Where an operator has more compound terms,
``stages`` closes a race logic with its termination and WTAC and cascades it into the next
(M-AND3: the next CDL starts when the result so far is 1, a 0 discharges the next false line;
M-OR3: the next CDL starts on 0, a 1 discharges the next true line), so the stages compute
((s1 op s2) op s3) ...  An operator with two terms that each need a cascade of their own cannot
be written that way: the error names the operator and its column; no circuit is emitted.

A row holds one switch cell a line, which takes one input or two of one polarity
(``rl_inswitch2``/``rl_inswitchn2``), so the literals of one decision share taps two by two and
take consecutive taps beyond that (the same decision: nothing else fires between them).  ``check`` simulates
the placed network switch by switch (which line fires first, by tap) on every input vector
against the expression.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from omsticks import expr as bx
from omsticks.errors import InputError


@dataclass
class Decision:
    line: str                  # "T" or "F"
    lits: list[bx.Var]


@dataclass
class Stage:
    decisions: list[Decision]
    default: int               # the termination's line: 1 = T, 0 = F
    op: str = ""               # "" for the first; "and" (M-AND3) or "or" (M-OR3)
    term: object = None        # the sub-expression this stage computes (with op: its own part)


@dataclass
class Placed:
    """One switch of the placed network."""
    race: int                  # 0-based stage
    tap: int                   # 1-based
    line: str
    lit: bx.Var | None         # None: the termination switch
    rule: str


@dataclass
class Network:
    name: str
    text: str
    inputs: list[str]
    stages: list[Stage]
    placed: list[Placed] = field(default_factory=list)


def decision_list(e) -> tuple[list[Decision], int] | None:
    """The decisions and the default of one race logic computing ``e``, or None."""
    if isinstance(e, bx.Var):
        return [Decision("T", [e])], 0
    lits = [a for a in e.args if isinstance(a, bx.Var)]
    compound = [a for a in e.args if isinstance(a, bx.Op)]
    if len(compound) > 1:
        return None
    if e.kind == "or":
        head, default = ([Decision("T", lits)] if lits else []), 0
    else:
        head, default = ([Decision("F", [bx.Var(v.name, not v.neg, v.col) for v in lits])] if lits else []), 1
    if compound:
        sub = decision_list(compound[0])
        if sub is None:
            return None
        return _merge(head + sub[0]), sub[1]
    return head, default


def _merge(ds: list[Decision]) -> list[Decision]:
    out: list[Decision] = []
    for d in ds:
        if out and out[-1].line == d.line:
            out[-1] = Decision(d.line, out[-1].lits + d.lits)
        else:
            out.append(d)
    return out


def stages(e, where: str = "<expression>") -> list[Stage]:
    """Race logics computing ``e`` left to right: ((s1 op s2) op s3) ..."""
    dl = decision_list(e)
    if dl is not None:
        return [Stage(dl[0], dl[1], "", e)]
    lits = [a for a in e.args if isinstance(a, bx.Var)]
    compound = [a for a in e.args if isinstance(a, bx.Op)]
    hard = [a for a in compound if decision_list(a) is None]
    easy = [a for a in compound if decision_list(a) is not None]
    if len(hard) > 1:
        word = "AND" if e.kind == "and" else "OR"
        raise InputError(where, 1, e.col, f"the {word} at column {e.col} joins {len(hard)} terms that each need a "
                                          f"cascade of their own ({', '.join(str(h) for h in hard)}): the six rules "
                                          "cascade one race logic into the next only; rewrite the expression")
    if hard:
        out = stages(hard[0], where)
        rest = easy
    else:
        out = stages(easy[0], where)
        rest = easy[1:]
    groups = []
    if lits or rest:
        first = rest[0] if rest else None
        g = lits + ([first] if first is not None else [])
        groups.append(g[0] if len(g) == 1 else bx.Op(e.kind, tuple(g), e.col))
        groups += rest[1:]
    for g in groups:
        d, default = decision_list(g)
        out.append(Stage(d, default, e.kind, g))
    return out


def synthesize(text: str, name: str, where: str = "<expression>") -> Network:
    e = bx.parse(text, where)
    net = Network(name, text, bx.inputs(e), stages(e, where))
    net.placed = place(net)
    return net


def place(net: Network) -> list[Placed]:
    """Taps and lines of every switch, with the rule used: the literals of one decision two a
    tap where they have one polarity (a two-input switch cell: X|Y or !X|!Y), else a tap each."""
    out: list[Placed] = []
    for s, st in enumerate(net.stages):
        k = 0
        prev = None
        for di, d in enumerate(st.decisions):
            shared = False
            for li, v in enumerate(d.lits):
                if li > 0 and not shared and v.neg == d.lits[li - 1].neg and out and out[-1].tap == k:
                    shared = True          # the second input of this tap's two-input switch
                    rule = (f"{'M-OR1' if d.line == 'T' else 'M-AND1'}: the same line as {prev}, the same tap "
                            "(SE(y) = SE(x): the wired-OR of two inputs in one switch cell)")
                    out.append(Placed(s, k, d.line, v, rule))
                    prev, prev_line = v, d.line
                    continue
                shared = False
                k += 1
                if prev is None:
                    if s == 0:
                        rule = f"the first input, on the {_line(d.line)} line" + (" (negated: Rule 1)" if d.line == "F" else "")
                    else:
                        rule = (f"first input of the cascaded race logic ({_m3(st.op)})")
                elif li > 0:
                    rule = (f"{'M-OR1' if d.line == 'T' else 'M-AND1'}: the same line as {prev}, the same decision "
                            "(wired-OR; one tap later: a switch cell takes two inputs of one polarity)")
                else:
                    rule = {("F", "T"): "M-AND2", ("T", "F"): "M-OR2"}[(prev_line, d.line)] + \
                        f": {prev} on the {_line(prev_line)} line, this one on the {_line(d.line)} line, one tap later"
                out.append(Placed(s, k, d.line, v, rule))
                prev, prev_line = v, d.line
        k += 1
        line = "T" if st.default else "F"
        out.append(Placed(s, k, line, None, f"termination on the {_line(line)} line: OUT = {st.default} when no "
                                            "input switch fired"))
    return out


def _line(ln: str) -> str:
    return "true" if ln == "T" else "false"


def _m3(op: str) -> str:
    return ("M-AND3: it starts when the result so far is 1; a 0 discharges its false line" if op == "and" else
            "M-OR3: it starts when the result so far is 0; a 1 discharges its true line")


def race_names(net: Network) -> list[str]:
    return [f"R{i + 1}" for i in range(len(net.stages))]


def description(net: Network) -> str:
    """The tile description (``omsticks.tiles.desc`` format) of the placed network."""
    names = race_names(net)
    o = [f"# {net.name}: OUT = {net.text}", "# written by omsticks synth (omsticks.tiles.synth); the placement report",
         f"# is {net.name}_placement.md", f"tile {net.name}", f"inputs {' '.join(net.inputs)}", ""]
    for s, st in enumerate(net.stages):
        head = f"[race {names[s]}]" if s == 0 else f"[race {names[s]} after {names[s - 1]} {st.op}]"
        o += [head, "# tap   T      F"]
        taps: dict[int, dict[str, list[str]]] = {}
        for p in [p for p in net.placed if p.race == s]:
            taps.setdefault(p.tap, {"T": [], "F": []})[p.line].append("term" if p.lit is None else str(p.lit))
        for k, row in sorted(taps.items()):
            t, f = ("|".join(row[ln]) or "." for ln in ("T", "F"))
            o.append(f"  {k:<5} {t:<6} {f}")
        o.append("")
    return "\n".join(o)


def report(net: Network) -> str:
    names = race_names(net)
    o = [f"# Placement of {net.name}", "", f"OUT = {net.text}", "",
         f"{len(net.stages)} race logic(s), {sum(p.lit is not None for p in net.placed)} input switches, "
         f"{len(net.placed) - sum(p.lit is not None for p in net.placed)} termination switch(es).", ""]
    for s, st in enumerate(net.stages):
        o.append(f"## {names[s]}: {st.term}" + (f" ({st.op.upper()} with the result so far, {_m3(st.op)})" if st.op else ""))
        o += ["", "| tap | line | switch | rule |", "|---:|---|---|---|"]
        for p in [p for p in net.placed if p.race == s]:
            o.append(f"| {p.tap} | {p.line} | {'term' if p.lit is None else p.lit} | {p.rule} |")
        o.append("")
    return "\n".join(o)


def simulate(net: Network, env: dict[str, int]) -> int | None:
    """The placed network, switch by switch: per race logic the line whose first switch fires
    first wins; a cascaded one is decided by the result before it or runs its own race."""
    result = None
    for s, st in enumerate(net.stages):
        if s and st.op == "and" and result == 0:
            continue            # the previous 0 discharged this false line; its CDL never starts
        if s and st.op == "or" and result == 1:
            continue            # the previous 1 discharged this true line
        first = {}
        for p in [p for p in net.placed if p.race == s]:
            fires = p.lit is None or (env[p.lit.name] == (0 if p.lit.neg else 1))
            if fires and p.line not in first:
                first[p.line] = p.tap
        t, f = first.get("T"), first.get("F")
        if t is None and f is None:
            return None
        if t is not None and f is not None and t == f:
            return None
        result = 1 if f is None or (t is not None and t < f) else 0
    return result


def check(net: Network) -> list[str]:
    """Every input vector: the switch-level simulation against the expression; the mismatches."""
    e = bx.parse(net.text)
    bad = []
    for env in bx.vectors(net.inputs):
        want, got = bx.evaluate(e, env), simulate(net, env)
        if got != want:
            bad.append(f"{' '.join(f'{k}={v}' for k, v in env.items())}: the race gives "
                       f"{'no winner' if got is None else got}, the expression {want}")
    return bad


def write(net: Network, out: str | Path) -> tuple[Path, Path]:
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    t = out / f"{net.name}.tile"
    r = out / f"{net.name}_placement.md"
    t.write_text(description(net))
    r.write_text(report(net))
    return t, r


def add_parser(sub) -> None:
    s = sub.add_parser("synth", help="race-logic synthesis: a Boolean expression to a tile description by the "
                                     "seed paper's six rules (placement report; --check simulates every vector)")
    s.add_argument("expr", help="e.g. 'A·(B + C + D·E) + F·G(H + I)'; & or · AND, | or + OR, !X, parentheses")
    s.add_argument("--name", required=True)
    s.add_argument("-o", "--out", default="build/synth")
    s.add_argument("--check", action="store_true", help="simulate the placed network on every input vector "
                                                         "against the expression; exit 1 on a mismatch")
    s.set_defaults(func=_cli)


def _cli(args) -> int:
    import re
    if not re.match(r"^[A-Za-z_][A-Za-z0-9_]*$", args.name):
        raise InputError("--name", 1, 1, f"bad tile name '{args.name}'")
    net = synthesize(args.expr, args.name, where="expression")
    t, r = write(net, args.out)
    print(f"{net.name:<18} synth          PASS  {len(net.stages)} race logic(s), "
          f"{sum(p.lit is not None for p in net.placed)} switches -> {t}, {r}")
    if args.check:
        bad = check(net)
        n = 2 ** len(net.inputs)
        print(f"{net.name:<18} check          {'PASS' if not bad else 'FAIL'}  "
              + (f"{n} vectors equal the expression" if not bad else f"{len(bad)} of {n} differ; first: {bad[0]}"))
        return 1 if bad else 0
    return 0
