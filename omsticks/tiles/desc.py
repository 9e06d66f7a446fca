"""Tile descriptions (``.tile``): the parser and its checks.

A tile file describes one race logic (docs/tiles.md)::

    # rl_and2: OUT = A & B (Fig. 2(a) of the RALA paper)
    tile rl_and2
    inputs A B

    [race]
    # tap   T      F          (tap 1 fires first)
      1     .      !A
      2     B      .
      3     .      term

Columns: the tap number (1, 2, ... in order: the CDL reaches tap k after k delay elements),
the entry on the true line T and the entry on the false line F.  An entry is ``.`` (no
switch), an input name (a switch that discharges the line when the input is 1), ``!`` and an
input name (the input inverted: the switch fires when the input is 0; Rule 1 of the paper
puts false-line inputs in negative logic) or ``term`` (the termination switch, input always
1: it must be in the last tap, alone in its row).  The WTAC at the end of the lines gives
OUT = 1 when the true line falls first, OUT = 0 when the false line does; OUTB = !OUT.

Every error names the file, line and column (``InputError``).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from omsticks.errors import InputError

LINES = ("T", "F")
_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
RESERVED = {"CLK", "OUT", "OUTB", "VDD", "VSS", "term"}


@dataclass(frozen=True)
class Entry:
    kind: str          # "none", "in" (fires on 1), "inn" (fires on 0), "term"
    input: str = ""
    line: int = 0      # file line and column, for messages
    col: int = 0

    def __str__(self) -> str:
        return {"none": ".", "in": self.input, "inn": "!" + self.input, "term": "term"}[self.kind]


@dataclass
class TileDesc:
    path: Path
    name: str
    inputs: list[str]
    taps: list[dict[str, Entry]]          # taps[k - 1]["T" | "F"]
    outputs: list[str] = field(default_factory=lambda: ["OUT", "OUTB"])

    @property
    def ports(self) -> list[str]:
        """The tile's ports in their fixed order (schematic, extracted netlist, benches)."""
        return ["CLK"] + self.inputs + self.outputs + ["VDD", "VSS"]

    def switches(self):
        """(tap, line, entry) of every switch, in firing order."""
        for k, row in enumerate(self.taps, 1):
            for ln in LINES:
                if row[ln].kind != "none":
                    yield k, ln, row[ln]


def parse(path: str | Path, text: str | None = None) -> TileDesc:
    path = Path(path)
    if text is None:
        try:
            text = path.read_text()
        except OSError as e:
            raise InputError(path, 0, 0, f"cannot read tile file: {e.strerror}") from None
    name, inputs, input_line = None, None, 0
    section = None
    taps: list[dict[str, Entry]] = []
    tap_lines: list[int] = []
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].rstrip()
        if not line.strip():
            continue
        s = line.strip()
        col0 = len(line) - len(line.lstrip()) + 1
        m = re.match(r"^\[(\w+)\]$", s)
        if m:
            if m.group(1) != "race":
                raise InputError(path, lineno, col0, f"unknown section [{m.group(1)}] (expected [race])")
            if section == "race":
                raise InputError(path, lineno, col0, "section [race] given twice (one race logic a tile)")
            section = "race"
            continue
        words = s.split()
        if section is None:
            if words[0] == "tile" and len(words) == 2:
                name = words[1]
                if not _NAME.match(name):
                    raise InputError(path, lineno, line.find(name) + 1, f"bad tile name '{name}'")
            elif words[0] == "inputs" and len(words) >= 2:
                inputs, input_line = [], lineno
                for w in words[1:]:
                    c = line.find(w, line.find("inputs") + 6) + 1
                    if not _NAME.match(w) or w in RESERVED:
                        raise InputError(path, lineno, c, f"bad input name '{w}' (a letter first; not one of {', '.join(sorted(RESERVED))})")
                    if w in inputs:
                        raise InputError(path, lineno, c, f"input '{w}' named twice")
                    inputs.append(w)
            else:
                raise InputError(path, lineno, col0, f"unknown header line '{s}' (expected 'tile NAME', 'inputs A B ...' or [race])")
            continue
        # a tap row: number, T entry, F entry
        if len(words) != 3:
            raise InputError(path, lineno, col0, f"a tap row has three columns (tap, T, F), got {len(words)}: '{s}'")
        cols, pos = [], 0
        for w in words:
            pos = line.find(w, pos)
            cols.append(pos + 1)
            pos += len(w)
        if not words[0].isdigit():
            raise InputError(path, lineno, cols[0], f"tap number expected, got '{words[0]}'")
        k = int(words[0])
        if k != len(taps) + 1:
            raise InputError(path, lineno, cols[0], f"tap {k} out of order: taps are numbered 1, 2, ... (expected {len(taps) + 1})")
        row = {}
        for ln, w, c in zip(LINES, words[1:], cols[1:]):
            row[ln] = _entry(path, lineno, c, w, inputs)
        taps.append(row)
        tap_lines.append(lineno)
    if name is None:
        raise InputError(path, 1, 1, "missing 'tile NAME' header")
    if inputs is None:
        raise InputError(path, 1, 1, "missing 'inputs A B ...' header")
    if not taps:
        raise InputError(path, len(text.splitlines()) or 1, 1, "no [race] section with tap rows")
    d = TileDesc(path, name, inputs, taps)
    _check(d, tap_lines, input_line)
    return d


def _entry(path, lineno, col, w, inputs) -> Entry:
    if w == ".":
        return Entry("none", "", lineno, col)
    if w == "term":
        return Entry("term", "", lineno, col)
    neg = w.startswith("!")
    nm = w[1:] if neg else w
    if inputs is None:
        raise InputError(path, lineno, col, "the 'inputs' line must come before [race]")
    if nm not in inputs:
        raise InputError(path, lineno, col, f"'{nm}' is not an input (inputs: {' '.join(inputs)}); "
                                            "an entry is '.', an input, '!input' or 'term'")
    return Entry("inn" if neg else "in", nm, lineno, col)


def _check(d: TileDesc, tap_lines: list[int], input_line: int) -> None:
    path = d.path
    terms = [(k, ln, e) for k, ln, e in d.switches() if e.kind == "term"]
    if not terms:
        raise InputError(path, tap_lines[-1], 1, "no termination switch: the last tap needs 'term' on one line, "
                                                 "or an all-zero input leaves both lines high and the WTAC undecided")
    if len(terms) > 1:
        k, ln, e = terms[1]
        raise InputError(path, e.line, e.col, "a second termination switch (one a tile)")
    k, ln, e = terms[0]
    if k != len(d.taps):
        raise InputError(path, e.line, e.col, f"the termination switch must be in the last tap ({len(d.taps)}), not tap {k}")
    seen: dict[str, Entry] = {}
    for k, row in enumerate(d.taps, 1):
        a, b = row["T"], row["F"]
        if a.kind != "none" and b.kind != "none":
            raise InputError(path, b.line, b.col, f"tap {k} has a switch on both lines: the two would race to a tie "
                                                  "(give them different taps)")
        for e in (a, b):
            if e.kind in ("in", "inn"):
                if e.input in seen:
                    raise InputError(path, e.line, e.col, f"input '{e.input}' drives a second switch (first at line "
                                                          f"{seen[e.input].line}): one switch an input in a tile")
                seen[e.input] = e
    unused = [i for i in d.inputs if i not in seen]
    if unused:
        raise InputError(path, input_line, 1, f"input(s) {' '.join(unused)} drive no switch")
