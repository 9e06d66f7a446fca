"""Stick files (``.stk``): the parser, its checks and the connectivity of the sticks.

The format is documented for students in ``docs/sticks.md``.  In short, a stick file
is a header, three planes of one character per grid point, a legend of net names and
an optional list of devices::

    cell rl_switch
    template slice
    default nmos W=0.50 L=0.13
    pins RL CLK VSS

    [front]      n p  diffusion, g GatPoly, N P gates, x Cont on Activ,
                 k Cont on GatPoly, t substrate tap, w NWell tap
    [metal1]     1 Metal1, A-Z Metal1 with the net named in [nets]
    [metal2]     2 Metal2, v Via1 (Metal1 to Metal2), A-Z Metal2 with a net name
    [nets]       A = RL
    [devices]    M1 4,3 W=0.50 L=0.13   (row,column of the gate; several = fingers)

Every error names the file, line and column (``InputError``).  Rows are counted from
the top of the grid, columns from the left, both from 1, as a student reads the file.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from omsticks.errors import InputError

PLANES = ("front", "metal1", "metal2")
FRONT = set(".npgNPxktw")
ACTIV = set("npNPxtw")          # characters that draw Activ
POLY = set("gNPk")              # characters that draw GatPoly
GATES = set("NP")
CUTS_FRONT = set("xktw")        # characters that put a Cont under Metal1
M1 = set("1")
M2 = set("2v")
LETTERS = set("ABCDEFGHIJKLMOQRSTUVWXYZ")   # net letters (N and P are gates in [front] only)
_LETTER_OK = set("ABCDEFGHIJKLMNOPQRSTUVWXYZ")


@dataclass
class Device:
    name: str
    kind: str                      # "nmos" or "pmos"
    gates: list[tuple[int, int]]   # 0-based (row, col) of each finger
    w: float                       # um, total width (all fingers)
    l: float                       # um
    line: int = 0

    @property
    def ng(self) -> int:
        return len(self.gates)

    @property
    def model(self) -> str:
        return "sg13_lv_nmos" if self.kind == "nmos" else "sg13_lv_pmos"


@dataclass
class StickCell:
    path: Path
    name: str
    template: str
    rows: int
    cols: int
    planes: dict[str, list[str]]
    plane_lines: dict[str, int]               # plane -> file line of its first grid row
    nets: dict[str, str]                      # letter -> net name
    pins: list[str]
    devices: list[Device]
    defaults: dict[str, tuple[float, float]]
    net_of: dict[tuple[str, int, int], str] = field(default_factory=dict)  # (layer,r,c) -> net
    min_sites: int = 0                        # 'sites N': the cell is at least N sites wide
    aligns: list["Align"] = field(default_factory=list)   # 'line' / 'track' directives
    mirror: bool = False                      # 'mirror': columns placed mirror-symmetric

    def at(self, plane: str, r: int, c: int) -> str:
        return self.planes[plane][r][c]

    def where(self, plane: str, r: int, c: int) -> tuple[int, int]:
        """File line and column of a grid point (1-based)."""
        return self.plane_lines[plane] + r, c + 1

    def err(self, plane: str, r: int, c: int, msg: str) -> InputError:
        line, col = self.where(plane, r, c)
        return InputError(self.path, line, col, msg)


@dataclass(frozen=True)
class Align:
    """``line NET = CELL.NET2`` or ``track NET = CELL.NET2``: the full Metal1 row (line) or the
    Metal2 column (track) that carries NET goes where CELL's own row or column carrying NET2
    is, so that cells compacted apart join when they abut (docs/sticks.md)."""
    kind: str       # "line" or "track"
    net: str
    cell: str
    other_net: str
    line: int
    col: int


_ALIGN = re.compile(r"^(line|track)\s+(\w+)\s*=\s*([A-Za-z_][A-Za-z0-9_]*)\.(\w+)$")
_SIZE = re.compile(r"^(W|L)=([0-9]*\.?[0-9]+)u?$")
_POS = re.compile(r"^(\d+),(\d+)$")


def _sizes(tokens, path, lineno, line):
    out = {}
    for t in tokens:
        m = _SIZE.match(t)
        if not m:
            raise InputError(path, lineno, line.find(t) + 1, f"expected W=<um> or L=<um>, got '{t}'")
        out[m.group(1)] = float(m.group(2))
    return out


def parse(path: str | Path, text: str | None = None) -> StickCell:
    """Read a stick file; raise InputError (file:line:col) on the first problem."""
    path = Path(path)
    if text is None:
        try:
            text = path.read_text()
        except OSError as e:
            raise InputError(path, 0, 0, f"cannot read stick file: {e.strerror}") from None
    name = None
    template = "none"
    min_sites = 0
    mirror = False
    aligns: list[Align] = []
    pins: list[str] = []
    defaults = {"nmos": (0.50, 0.13), "pmos": (0.74, 0.13)}
    planes: dict[str, list[str]] = {}
    plane_lines: dict[str, int] = {}
    nets: dict[str, str] = {}
    net_lines: dict[str, int] = {}
    dev_lines: list[tuple[int, str]] = []
    section = None
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].rstrip()
        if not line.strip():
            continue
        s = line.strip()
        m = re.match(r"^\[(\w+)\]$", s)
        if m:
            section = m.group(1)
            if section not in PLANES + ("nets", "devices"):
                raise InputError(path, lineno, line.find("[") + 1,
                                 f"unknown section [{section}] (expected one of {', '.join(PLANES)}, nets, devices)")
            if section in planes or (section in ("nets", "devices") and section in plane_lines):
                raise InputError(path, lineno, 1, f"section [{section}] given twice")
            if section in PLANES:
                planes[section] = []
            plane_lines[section] = lineno + 1
            continue
        if section is None:
            words = s.split()
            key = words[0]
            if key == "cell" and len(words) == 2:
                name = words[1]
                if not re.match(r"^[A-Za-z_][A-Za-z0-9_]*$", name):
                    raise InputError(path, lineno, line.find(name) + 1, f"bad cell name '{name}'")
            elif key == "template" and len(words) == 2:
                template = words[1]
                if template not in ("slice", "row", "none"):
                    raise InputError(path, lineno, line.find(template) + 1,
                                     f"unknown template '{template}' (slice, row or none)")
            elif key == "sites" and len(words) == 2:
                if not words[1].isdigit() or int(words[1]) < 1:
                    raise InputError(path, lineno, line.find(words[1]) + 1, f"'sites' wants a whole number, got '{words[1]}'")
                min_sites = int(words[1])
            elif key == "pins":
                pins = words[1:]
            elif key == "mirror" and len(words) == 1:
                mirror = True
            elif key in ("line", "track"):
                m = _ALIGN.match(s)
                if not m:
                    raise InputError(path, lineno, line.find(key) + 1,
                                     f"expected '{key} NET = CELL.NET', got '{s}'")
                aligns.append(Align(m.group(1), m.group(2), m.group(3), m.group(4), lineno, line.find(key) + 1))
            elif key == "default" and len(words) >= 3 and words[1] in ("nmos", "pmos"):
                sz = _sizes(words[2:], path, lineno, line)
                w0, l0 = defaults[words[1]]
                defaults[words[1]] = (sz.get("W", w0), sz.get("L", l0))
            else:
                raise InputError(path, lineno, line.find(key) + 1, f"unknown header line '{s}'")
        elif section in PLANES:
            if section in plane_lines and not planes[section]:
                plane_lines[section] = lineno
            # a plane row: one character per grid point, leading blanks are an error
            if raw != raw.lstrip():
                raise InputError(path, lineno, 1, "grid rows start in column 1")
            planes[section].append(line)
        elif section == "nets":
            m = re.match(r"^([A-Za-z])\s*=\s*([A-Za-z_][A-Za-z0-9_\[\]<>]*)$", s)
            if not m:
                raise InputError(path, lineno, 1, f"expected 'X = NETNAME' in [nets], got '{s}'")
            letter = m.group(1)
            if letter not in LETTERS:
                raise InputError(path, lineno, line.find(letter) + 1,
                                 f"'{letter}' cannot name a net (use an uppercase letter other than N and P)")
            if letter in nets:
                raise InputError(path, lineno, line.find(letter) + 1, f"net letter '{letter}' given twice")
            nets[letter] = m.group(2)
            net_lines[letter] = lineno
        else:  # devices
            dev_lines.append((lineno, line))

    if name is None:
        raise InputError(path, 1, 1, "missing 'cell NAME' header")
    for p in PLANES:
        if p not in planes or not planes[p]:
            raise InputError(path, plane_lines.get(p, 1), 1, f"missing or empty [{p}] plane")
    rows = len(planes["front"])
    cols = max(len(r) for r in planes["front"])
    for p in PLANES:
        if len(planes[p]) != rows:
            raise InputError(path, plane_lines[p], 1,
                             f"grid not rectangular: [{p}] has {len(planes[p])} rows, [front] has {rows}")
        for i, row in enumerate(planes[p]):
            if len(row) != cols:
                raise InputError(path, plane_lines[p] + i, min(len(row), cols) + 1,
                                 f"grid not rectangular: row {i + 1} of [{p}] has {len(row)} columns, expected {cols}")

    cell = StickCell(path, name, template, rows, cols, planes, plane_lines, nets, pins, [], defaults)
    cell.min_sites = min_sites
    cell.aligns = aligns
    cell.mirror = mirror
    _check_symbols(cell)
    cell.devices = _devices(cell, dev_lines)
    _check_structure(cell)
    _connect(cell)
    for pin in pins:
        if pin not in set(cell.net_of.values()):
            raise InputError(path, 1, 1, f"pin '{pin}' is named in 'pins' but no stick carries it")
    return cell


def _check_symbols(cell: StickCell) -> None:
    allowed = {"front": FRONT, "metal1": set(".1") | set(cell.nets),
               "metal2": set(".2v") | set(cell.nets)}
    for p in PLANES:
        for r, row in enumerate(cell.planes[p]):
            for c, ch in enumerate(row):
                if ch not in allowed[p]:
                    hint = ""
                    if ch in _LETTER_OK and p != "front":
                        hint = f" (net letter '{ch}' is not defined in [nets])"
                    raise cell.err(p, r, c, f"unknown symbol '{ch}' in [{p}]{hint}")


def _devices(cell: StickCell, dev_lines) -> list[Device]:
    named: dict[tuple[int, int], Device] = {}
    devices: list[Device] = []
    for lineno, line in dev_lines:
        words = line.split()
        dname = words[0]
        gates = []
        rest = []
        for t in words[1:]:
            m = _POS.match(t)
            if m:
                r, c = int(m.group(1)) - 1, int(m.group(2)) - 1
                if not (0 <= r < cell.rows and 0 <= c < cell.cols):
                    raise InputError(cell.path, lineno, line.find(t) + 1, f"position {t} is outside the grid")
                ch = cell.at("front", r, c)
                if ch not in GATES:
                    raise InputError(cell.path, lineno, line.find(t) + 1,
                                     f"device {dname} without gate: [front] has '{ch}' at row {r + 1}, column {c + 1}, not N or P")
                if (r, c) in named:
                    raise InputError(cell.path, lineno, line.find(t) + 1, f"gate {t} already belongs to {named[(r, c)].name}")
                gates.append((r, c))
            else:
                rest.append(t)
        if not gates:
            raise InputError(cell.path, lineno, 1, f"device {dname} without gate: give its gate as row,column")
        kinds = {cell.at("front", r, c) for r, c in gates}
        if len(kinds) > 1:
            raise InputError(cell.path, lineno, 1, f"device {dname} mixes N and P gates")
        kind = "nmos" if kinds == {"N"} else "pmos"
        sz = _sizes(rest, cell.path, lineno, line)
        w0, l0 = cell.defaults[kind]
        d = Device(dname, kind, gates, sz.get("W", w0), sz.get("L", l0), lineno)
        if any(x.name == dname for x in devices):
            raise InputError(cell.path, lineno, 1, f"device name {dname} given twice")
        devices.append(d)
        for g in gates:
            named[g] = d
    # every other gate is a device of its own with the default size
    k = 1
    for r in range(cell.rows):
        for c in range(cell.cols):
            ch = cell.at("front", r, c)
            if ch in GATES and (r, c) not in named:
                while any(x.name == f"M{k}" for x in devices):
                    k += 1
                kind = "nmos" if ch == "N" else "pmos"
                w0, l0 = cell.defaults[kind]
                d = Device(f"M{k}", kind, [(r, c)], w0, l0)
                devices.append(d)
                named[(r, c)] = d
    return devices


def _nb(cell, r, c):
    for dr, dc in ((0, -1), (0, 1), (-1, 0), (1, 0)):
        rr, cc = r + dr, c + dc
        if 0 <= rr < cell.rows and 0 <= cc < cell.cols:
            yield rr, cc, dr, dc


def _check_structure(cell: StickCell) -> None:
    F = cell.planes["front"]
    m1 = cell.planes["metal1"]
    m2 = cell.planes["metal2"]
    for r in range(cell.rows):
        for c in range(cell.cols):
            ch = F[r][c]
            if ch in CUTS_FRONT and m1[r][c] == ".":
                raise cell.err("front", r, c, f"contact '{ch}' has no Metal1 above it (put 1 or a net letter in [metal1])")
            if m2[r][c] == "v" and m1[r][c] == ".":
                raise cell.err("metal2", r, c, "Via1 'v' has no Metal1 below it")
            if ch in GATES:
                left = F[r][c - 1] if c > 0 else "."
                right = F[r][c + 1] if c + 1 < cell.cols else "."
                want = "npx" if ch == "N" else "npx"
                if left not in ACTIV - set("tw") or right not in ACTIV - set("tw"):
                    raise cell.err("front", r, c, f"gate '{ch}' needs diffusion left and right of it (source and drain)")
                for rr in (r - 1, r + 1):
                    if 0 <= rr < cell.rows and F[rr][c] in ACTIV:
                        raise cell.err("front", rr, c, "diffusion above or below a gate: diffusion runs left-right, GatPoly up-down")
                del want
            if ch in "np":
                kind = ch
                for rr, cc, _, _ in _nb(cell, r, c):
                    o = F[rr][cc]
                    if o in "np" and o != kind or (o == "N" and kind == "p") or (o == "P" and kind == "n"):
                        raise cell.err("front", rr, cc, f"'{o}' touches '{kind}' diffusion: n and p diffusion must be apart")
            if ch in "tw":
                for rr, cc, _, _ in _nb(cell, r, c):
                    o = F[rr][cc]
                    if o in "npNPx":
                        raise cell.err("front", rr, cc, f"tap '{ch}' touches transistor diffusion '{o}': keep taps apart")
            if ch == "x":
                kinds = {F[rr][cc] for rr, cc, _, _ in _nb(cell, r, c)} & set("npNP")
                if not kinds:
                    raise cell.err("front", r, c, "diffusion contact 'x' touches no n or p diffusion")
                if kinds & set("nN") and kinds & set("pP"):
                    raise cell.err("front", r, c, "diffusion contact 'x' touches both n and p diffusion")
            if ch == "k":
                for rr, cc, _, _ in _nb(cell, r, c):
                    if F[rr][cc] in ACTIV:
                        raise cell.err("front", rr, cc, "GatPoly contact 'k' must not touch diffusion")


class _UF:
    def __init__(self):
        self.p = {}

    def find(self, a):
        self.p.setdefault(a, a)
        while self.p[a] != a:
            self.p[a] = self.p[self.p[a]]
            a = self.p[a]
        return a

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.p[max(ra, rb)] = min(ra, rb)


def diff_type(cell: StickCell, r: int, c: int) -> str:
    """'n' or 'p' for a diffusion point; for 'x' the type of its neighbours; taps give 't'/'w'."""
    ch = cell.at("front", r, c)
    if ch in "nN":
        return "n"
    if ch in "pP":
        return "p"
    if ch in "tw":
        return ch
    if ch == "x":
        # follow the run to find its type
        seen = {(r, c)}
        todo = [(r, c)]
        while todo:
            a, b = todo.pop()
            for rr, cc, _, _ in _nb(cell, a, b):
                o = cell.at("front", rr, cc)
                if o in "nN":
                    return "n"
                if o in "pP":
                    return "p"
                if o == "x" and (rr, cc) not in seen:
                    seen.add((rr, cc))
                    todo.append((rr, cc))
    return "?"


def _connect(cell: StickCell) -> None:
    """Union-find over (layer, row, col); names every net, checks clashes and loose sticks."""
    uf = _UF()
    F, A, B = cell.planes["front"], cell.planes["metal1"], cell.planes["metal2"]
    pts: list[tuple[str, int, int]] = []
    for r in range(cell.rows):
        for c in range(cell.cols):
            f = F[r][c]
            if f in ACTIV and f not in GATES:
                pts.append(("activ", r, c))
            if f in POLY:
                pts.append(("poly", r, c))
            if A[r][c] != ".":
                pts.append(("m1", r, c))
            if B[r][c] != ".":
                pts.append(("m2", r, c))
    have = set(pts)
    for p in pts:
        uf.find(p)
        lay, r, c = p
        for rr, cc, _, _ in _nb(cell, r, c):
            q = (lay, rr, cc)
            if q in have:
                if lay == "activ":
                    # a tap does not join transistor diffusion (checked above), gates split runs
                    pass
                uf.union(p, q)
        f = F[r][c]
        if lay == "m1" and f in CUTS_FRONT:
            uf.union(p, ("activ" if f != "k" else "poly", r, c))
        if lay == "m2" and B[r][c] == "v":
            uf.union(p, ("m1", r, c))
    names: dict[object, tuple[str, str, int, int]] = {}
    for plane, lay in (("metal1", "m1"), ("metal2", "m2")):
        P = cell.planes[plane]
        for r in range(cell.rows):
            for c in range(cell.cols):
                ch = P[r][c]
                if ch in cell.nets:
                    root = uf.find((lay, r, c))
                    net = cell.nets[ch]
                    if root in names and names[root][0] != net:
                        other = names[root]
                        raise cell.err(plane, r, c,
                                       f"net name clash: '{net}' here is joined to '{other[0]}' "
                                       f"(row {other[2] + 1}, column {other[3] + 1} of [{other[1]}])")
                    names.setdefault(root, (net, plane, r, c))
    # loose sticks: a Metal component with no cut, no label and no gate
    comps: dict[object, list] = {}
    for p in pts:
        comps.setdefault(uf.find(p), []).append(p)
    gate_pts = {(r, c) for d in cell.devices for r, c in d.gates}
    k = 0
    for root in sorted(comps, key=lambda x: (x[1], x[2], x[0])):
        members = comps[root]
        layers = {m[0] for m in members}
        has_gate = any(m[0] == "poly" and (m[1], m[2]) in gate_pts for m in members)
        touches_activ_dev = any(m[0] == "activ" and _next_to_gate(cell, m[1], m[2]) for m in members)
        if root not in names and len(layers) == 1 and not has_gate and not touches_activ_dev:
            lay, r, c = min(members, key=lambda m: (m[1], m[2]))
            plane = {"m1": "metal1", "m2": "metal2", "activ": "front", "poly": "front"}[lay]
            raise cell.err(plane, r, c, f"unconnected stick: this {dict(m1='Metal1', m2='Metal2', activ='Activ', poly='GatPoly')[lay]} stick touches no contact, via, gate or net name")
        if root in names:
            net = names[root][0]
        else:
            k += 1
            net = f"n{k}"
        for m in members:
            cell.net_of[m] = net


def _next_to_gate(cell, r, c) -> bool:
    return any(cell.at("front", rr, cc) in GATES for rr, cc, dr, dc in _nb(cell, r, c) if dr == 0)
