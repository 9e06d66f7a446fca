"""Boolean expressions as the labs write them: parser, evaluation, Verilog.

Grammar (the seed paper's notation and the usual one)::

    expr   := term (('|' | '+') term)*
    term   := factor (('&' | '·' | '*')? factor)*      juxtaposition is AND: "F·G(H + I)"
    factor := ('!' | '~') factor | NAME | '(' expr ')'

``parse`` returns a tree of ``Var``/``Op`` with negations pushed to the inputs (De Morgan) and
nested operators of one kind flattened.  Every error names the column (1-based).
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from omsticks.errors import InputError


@dataclass(frozen=True)
class Var:
    name: str
    neg: bool = False
    col: int = 0

    def __str__(self) -> str:
        return ("!" if self.neg else "") + self.name


@dataclass(frozen=True)
class Op:
    kind: str               # "and" or "or"
    args: tuple
    col: int = 0            # column of the operator (its first occurrence)

    def __str__(self) -> str:
        sep = " & " if self.kind == "and" else " | "
        return "(" + sep.join(str(a) for a in self.args) + ")"


_TOK = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<const>[01])|(?P<op>[!~&|+()·*]))")


def _tokens(text: str, where: str):
    pos, out = 0, []
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            col = pos + len(text[pos:]) - len(text[pos:].lstrip()) + 1
            raise InputError(where, 1, col, f"unexpected character {text[col - 1]!r} in the expression")
        kind = m.lastgroup
        start = m.start(kind) + 1
        out.append((kind, m.group(kind), start))
        pos = m.end()
    return out


def parse(text: str, where: str = "<expression>") -> Var | Op:
    toks = _tokens(text, where)
    i = 0

    def peek():
        return toks[i] if i < len(toks) else (None, None, len(text) + 1)

    def take():
        nonlocal i
        t = peek()
        i += 1
        return t

    def expr():
        first = term()
        args, col = [first], 0
        while peek()[1] in ("|", "+"):
            col = col or peek()[2]
            take()
            args.append(term())
        return args[0] if len(args) == 1 else Op("or", tuple(args), col)

    def term():
        args, col = [factor()], 0
        while True:
            k, v, c = peek()
            if v in ("&", "·", "*"):
                col = col or c
                take()
                args.append(factor())
            elif k in ("name", "const") or v in ("!", "("):
                col = col or c            # juxtaposition: AND
                args.append(factor())
            else:
                break
        return args[0] if len(args) == 1 else Op("and", tuple(args), col)

    def factor():
        k, v, c = take()
        if v in ("!", "~"):
            return _negate(factor())
        if k == "name":
            return Var(v, False, c)
        if k == "const":
            raise InputError(where, 1, c, "a constant 0 or 1 is not an input: a race network has none")
        if v == "(":
            e = expr()
            k2, v2, c2 = take()
            if v2 != ")":
                found = "the end" if k2 is None else repr(v2)
                raise InputError(where, 1, c2, f"expected ')' to close the '(' at column {c}, found {found}")
            return e
        found = "the end" if k is None else repr(v)
        raise InputError(where, 1, c, f"expected a variable, '!' or '(', found {found}")

    e = expr()
    if i < len(toks):
        raise InputError(where, 1, toks[i][2], f"expected an operator or the end, found {toks[i][1]!r}")
    return flatten(e)


def _negate(e):
    if isinstance(e, Var):
        return Var(e.name, not e.neg, e.col)
    return Op("or" if e.kind == "and" else "and", tuple(_negate(a) for a in e.args), e.col)


def flatten(e):
    """Nested operators of one kind become one (A & (B & C) -> A & B & C)."""
    if isinstance(e, Var):
        return e
    args = []
    for a in (flatten(x) for x in e.args):
        if isinstance(a, Op) and a.kind == e.kind:
            args += list(a.args)
        else:
            args.append(a)
    return Op(e.kind, tuple(args), e.col)


def inputs(e) -> list[str]:
    """The input names in order of first appearance."""
    out: list[str] = []

    def walk(x):
        if isinstance(x, Var):
            if x.name not in out:
                out.append(x.name)
        else:
            for a in x.args:
                walk(a)
    walk(e)
    return out


def evaluate(e, env: dict[str, int]) -> int:
    if isinstance(e, Var):
        return int(bool(env[e.name]) != e.neg)
    vals = [evaluate(a, env) for a in e.args]
    return int(all(vals)) if e.kind == "and" else int(any(vals))


def vectors(names: list[str]):
    """Every assignment of the names, binary order (the first name is the most significant)."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def verilog(e) -> str:
    """The expression in Verilog syntax."""
    if isinstance(e, Var):
        return ("~" if e.neg else "") + e.name
    sep = " & " if e.kind == "and" else " | "
    return "(" + sep.join(verilog(a) for a in e.args) + ")"
