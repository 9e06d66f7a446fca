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
1: it must be in the last tap, alone in its row); two inputs of one polarity may share a tap
on one line, ``X|Y`` or ``!X|!Y`` (the wired-OR of M-OR1/M-AND1 in one row).  The WTAC at the end of the lines gives
OUT = 1 when the true line falls first, OUT = 0 when the false line does; OUTB = !OUT.

Cascades (the seed paper's M-AND3 and M-OR3): further race logics follow as
``[race R2 after R1 and]`` or ``[race R2 after R1 or]``.  ``and``: R2's CDL starts when R1
gives 1, and R1 giving 0 discharges R2's false line (R2 = R1 AND R2's own race); ``or``: R2's
CDL starts when R1 gives 0, and R1 giving 1 discharges R2's true line.  The tile's OUT is the
last race logic's.  A bare ``[race]`` is ``[race R1]``.

Five optional header lines choose how the race is built (docs/tiles.md, issue 15): ``cdl dual``
(the CDL column is a dual-rail line of one inverter a tap, started by a true/false pair made
from CLK; ``cdl dual16`` the same line drawn on 16 sites, a faster tap; the default ``cdl
pair`` is two inverters a tap) and ``balance`` (every tap row puts a dummy, the drain of a
switch with its gate off, on the line that has no switch there, so both race lines always carry
the same drains); ``size 2 2 1`` (a one-input switch's drive by tap, in unit switches, the last
value for the later taps: 4 and 2 are stacks in parallel, 1 one stack, 0.5 one stack of long
nMOS; stronger early switches, sizing by trigger position: ``size 2 2 1 1 0.5`` draws the
study's 4:4:2:2:1, ``size 4 2 1 0.5`` halves the drive from tap to tap) and ``term
weak|series`` (a weaker termination: one narrow long nMOS, or two long ones in series); ``lane
grow`` (a false-line cell that would overlap the true line's turns its body to the right of its
track and the lane grows to fit: room for a sized switch beside its dummy). None changes the
function.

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
CDL_KINDS = ("pair", "dual", "dual16")  # the CDL column's element: two inverters a tap, or dual
                                 # rail (14-site cells; dual16: the faster 16-site drawing)
SIZES = {"0.5": 0.5, "1": 1, "2": 2, "4": 4}  # a one-input switch's drive in unit switches
                                 # (``size`` line): 2 and 4 stacks in parallel, 0.5 one stack of long nMOS
TERMS = ("unit", "weak", "series")  # the termination: rl_term, W 0.40 / L 0.26, two L 0.45 in series
LANES = ("wtac", "grow")         # the lane: the WTAC's width, or as wide as its rows need


@dataclass(frozen=True)
class Entry:
    kind: str          # "none", "in" (fires on 1), "inn" (fires on 0), "term", and the wired-OR of
                       # two inputs at one tap: "in2" (fires when either is 1), "inn2" (either is 0)
    input: str = ""
    line: int = 0      # file line and column, for messages
    col: int = 0
    input2: str = ""

    def __str__(self) -> str:
        return {"none": ".", "in": self.input, "inn": "!" + self.input, "term": "term",
                "in2": f"{self.input}|{self.input2}", "inn2": f"!{self.input}|!{self.input2}"}[self.kind]

    def pins(self) -> list[tuple[str, str]]:
        """(input, the switch cell's pin) of each input this entry reads."""
        if self.kind in ("in", "inn"):
            return [(self.input, "IN")]
        if self.kind in ("in2", "inn2"):
            return [(self.input, "IN1"), (self.input2, "IN2")]
        return []

    @property
    def negated(self) -> bool:
        return self.kind in ("inn", "inn2")


@dataclass
class Race:
    """One race logic: its taps, and the race logic it is cascaded from (M-AND3/M-OR3)."""
    name: str
    taps: list[dict[str, Entry]]          # taps[k - 1]["T" | "F"]
    after: str = ""                       # "" for the first
    op: str = ""                          # "and" or "or"
    line: int = 0

    def switches(self):
        """(tap, line, entry) of every switch, in firing order."""
        for k, row in enumerate(self.taps, 1):
            for ln in LINES:
                if row[ln].kind != "none":
                    yield k, ln, row[ln]


@dataclass
class TileDesc:
    path: Path
    name: str
    inputs: list[str]
    races: list[Race]
    outputs: list[str] = field(default_factory=lambda: ["OUT", "OUTB"])
    cdl: str = "pair"          # CDL_KINDS
    balanced: bool = False     # a dummy on the line without a switch, every tap row
    size: tuple[float, ...] = ()  # a one-input switch's size by tap (SIZES); the last holds on
    term: str = "unit"         # TERMS: the termination's strength ('term weak|series')
    lane: str = "wtac"         # LANES ('lane grow': a false-line cell may turn its body right)

    def size_at(self, k: int) -> float:
        """The size of a one-input switch at tap ``k`` (1..): 1 without a ``size`` line."""
        return self.size[min(k, len(self.size)) - 1] if self.size else 1

    @property
    def ports(self) -> list[str]:
        """The tile's ports in their fixed order (schematic, extracted netlist, benches)."""
        return ["CLK"] + self.inputs + self.outputs + ["VDD", "VSS"]

    @property
    def taps(self) -> list[dict[str, Entry]]:
        """The taps of a tile of one race logic (what the layout builds today)."""
        if len(self.races) != 1:
            from omsticks.errors import ToolError
            raise ToolError(f"{self.path}: {len(self.races)} race logics (a cascade): the tile layout "
                            "builds one race logic a tile so far")
        return self.races[0].taps

    def switches(self):
        """(tap, line, entry) of every switch of a one-race tile, in firing order."""
        return Race("", self.taps).switches()


def parse(path: str | Path, text: str | None = None) -> TileDesc:
    path = Path(path)
    if text is None:
        try:
            text = path.read_text()
        except OSError as e:
            raise InputError(path, 0, 0, f"cannot read tile file: {e.strerror}") from None
    name, inputs, input_line = None, None, 0
    cdl, balanced, seen_head, size, term, lane = "pair", False, {}, (), "unit", "wtac"
    section = None
    races: list[Race] = []
    tap_lines: dict[str, list[int]] = {}
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].rstrip()
        if not line.strip():
            continue
        s = line.strip()
        col0 = len(line) - len(line.lstrip()) + 1
        m = re.match(r"^\[(.*)\]$", s)
        if m:
            races.append(_race_header(path, lineno, col0, m.group(1).split(), races))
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
            elif words[0] in ("cdl", "balance", "size", "term", "lane"):
                if words[0] in seen_head:
                    raise InputError(path, lineno, col0, f"'{words[0]}' given twice (first at line {seen_head[words[0]]})")
                seen_head[words[0]] = lineno
                if words[0] == "balance":
                    if len(words) != 1:
                        raise InputError(path, lineno, line.find(words[1]) + 1, "'balance' takes no value")
                    balanced = True
                elif words[0] == "lane":
                    if len(words) != 2 or words[1] not in LANES:
                        raise InputError(path, lineno, col0, f"expected 'lane {'|'.join(LANES)}', got '{s}'")
                    lane = words[1]
                elif words[0] == "term":
                    if len(words) != 2 or words[1] not in TERMS:
                        raise InputError(path, lineno, col0, f"expected 'term {'|'.join(TERMS)}', got '{s}'")
                    term = words[1]
                elif words[0] == "size":
                    pos, vals = line.find("size") + 4, []
                    for w in words[1:]:
                        pos = line.find(w, pos)
                        if w not in SIZES:
                            raise InputError(path, lineno, pos + 1, f"a switch size is one of {', '.join(SIZES)} "
                                                                    f"(unit switches of drive), got '{w}'")
                        vals.append(SIZES[w])
                        pos += len(w)
                    if not vals:
                        raise InputError(path, lineno, col0, "'size' needs the size of tap 1, 2, ... (e.g. 'size 2 2 1')")
                    size = tuple(vals)
                elif len(words) != 2 or words[1] not in CDL_KINDS:
                    c = line.find(words[1]) + 1 if len(words) > 1 else col0
                    raise InputError(path, lineno, c, f"expected 'cdl {'|'.join(CDL_KINDS)}', got '{s}'")
                else:
                    cdl = words[1]
            else:
                raise InputError(path, lineno, col0, f"unknown header line '{s}' (expected 'tile NAME', 'inputs A B ...', "
                                                     f"'cdl {'|'.join(CDL_KINDS)}', 'balance', 'size N ...', "
                                                     f"'term {'|'.join(TERMS)}', 'lane {'|'.join(LANES)}' or [race])")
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
        taps = races[-1].taps
        k = int(words[0])
        if k != len(taps) + 1:
            raise InputError(path, lineno, cols[0], f"tap {k} out of order: taps are numbered 1, 2, ... (expected {len(taps) + 1})")
        row = {}
        for ln, w, c in zip(LINES, words[1:], cols[1:]):
            row[ln] = _entry(path, lineno, c, w, inputs)
        taps.append(row)
        tap_lines.setdefault(races[-1].name, []).append(lineno)
    if name is None:
        raise InputError(path, 1, 1, "missing 'tile NAME' header")
    if inputs is None:
        raise InputError(path, 1, 1, "missing 'inputs A B ...' header")
    if not races:
        raise InputError(path, len(text.splitlines()) or 1, 1, "no [race] section with tap rows")
    for r in races:
        if not r.taps:
            raise InputError(path, r.line, 1, f"race logic {r.name} has no tap rows")
    d = TileDesc(path, name, inputs, races, cdl=cdl, balanced=balanced, size=size, term=term, lane=lane)
    _check(d, tap_lines, input_line)
    return d


def _race_header(path, lineno, col, words, races) -> Race:
    """``[race]``, ``[race NAME]`` or ``[race NAME after PREV and|or]``."""
    if not words or words[0] != "race":
        raise InputError(path, lineno, col, f"unknown section [{' '.join(words)}] (expected [race ...])")
    name = words[1] if len(words) > 1 else f"R{len(races) + 1}"
    if not _NAME.match(name):
        raise InputError(path, lineno, col, f"bad race logic name '{name}'")
    if any(r.name == name for r in races):
        raise InputError(path, lineno, col, f"race logic {name} given twice")
    if len(words) <= 2:
        if races:
            raise InputError(path, lineno, col, f"race logic {name} follows {races[-1].name}: say how "
                                                f"([race {name} after {races[-1].name} and|or])")
        return Race(name, [], line=lineno)
    if len(words) != 5 or words[2] != "after" or words[4] not in ("and", "or"):
        raise InputError(path, lineno, col, f"expected [race {name} after PREV and|or], got [{' '.join(words)}]")
    if not races or words[3] != races[-1].name:
        prev = races[-1].name if races else "none"
        raise InputError(path, lineno, col, f"race logic {name} must follow the one before it ({prev}), not {words[3]}")
    return Race(name, [], words[3], words[4], lineno)


def _entry(path, lineno, col, w, inputs) -> Entry:
    if w == ".":
        return Entry("none", "", lineno, col)
    if w == "term":
        return Entry("term", "", lineno, col)
    if inputs is None:
        raise InputError(path, lineno, col, "the 'inputs' line must come before [race]")
    parts = w.split("|")
    if len(parts) > 2:
        raise InputError(path, lineno, col, f"'{w}': at most two inputs share a tap on one line (X|Y)")
    lits = []
    for i, part in enumerate(parts):
        neg = part.startswith("!")
        nm = part[1:] if neg else part
        c = col + sum(len(q) + 1 for q in parts[:i])
        if nm not in inputs:
            raise InputError(path, lineno, c, f"'{nm}' is not an input (inputs: {' '.join(inputs)}); "
                                              "an entry is '.', an input, '!input', two of them as X|Y, or 'term'")
        lits.append((nm, neg, c))
    if len(lits) == 1:
        return Entry("inn" if lits[0][1] else "in", lits[0][0], lineno, col)
    (a, na, _), (b, nb, cb) = lits
    if na != nb:
        raise InputError(path, lineno, cb, f"'{w}': the two inputs of one tap have one polarity (X|Y or !X|!Y); "
                                           "give the other its own tap")
    if a == b:
        raise InputError(path, lineno, cb, f"'{w}': the same input twice")
    return Entry("inn2" if na else "in2", a, lineno, col, b)


def _check(d: TileDesc, tap_lines: dict[str, list[int]], input_line: int) -> None:
    path = d.path
    seen: dict[str, Entry] = {}
    for r in d.races:
        terms = [(k, ln, e) for k, ln, e in r.switches() if e.kind == "term"]
        if not terms:
            raise InputError(path, tap_lines[r.name][-1], 1, f"no termination switch in {r.name}: the last tap needs "
                             "'term' on one line, or an all-zero input leaves both lines high and the WTAC undecided")
        if len(terms) > 1:
            k, ln, e = terms[1]
            raise InputError(path, e.line, e.col, f"a second termination switch in {r.name} (one a race logic)")
        k, ln, e = terms[0]
        if k != len(r.taps):
            raise InputError(path, e.line, e.col, f"the termination switch must be in the last tap ({len(r.taps)}), not tap {k}")
        for k, row in enumerate(r.taps, 1):
            a, b = row["T"], row["F"]
            if a.kind != "none" and b.kind != "none":
                raise InputError(path, b.line, b.col, f"tap {k} has a switch on both lines: the two would race to a tie "
                                                      "(give them different taps)")
            for e in (a, b):
                for name, _ in e.pins():
                    seen.setdefault(name, e)
    unused = [i for i in d.inputs if i not in seen]
    if unused:
        raise InputError(path, input_line, 1, f"input(s) {' '.join(unused)} drive no switch")
