"""Kit access: the IHP SG13G2 layer table and rule table, read at run time.

Nothing here retypes a number of the kit.  Layers come from the kit's KLayout
layer properties file (``sg13g2.lyp``: ``Activ.drawing`` -> 1/0); rule values
come from the DRC deck's own JSON (``sg13g2_tech_default.json``, what the deck
reads as ``drc_rules['Gat_a']``) and, for rules that exist only inside the text
of ``sg13g2_maximal.drc``, from the value written in the rule's message
(``output("M1.d", "Min. Metal1 area (µm²) = 0.09")``).

The kit root is ``$PDK_ROOT/ihp-sg13g2``; pass ``root=`` to read a copy (the
tests change a value in a temporary copy and see ours change).
"""
from __future__ import annotations

import json
import os
import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from omsticks.errors import ToolError

KIT = "ihp-sg13g2"

LYP = "libs.tech/klayout/tech/sg13g2.lyp"
RULE_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
MAXIMAL_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
RUN_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
RUN_LVS = "libs.tech/klayout/tech/lvs/run_lvs.py"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
NETGEN_SETUP = "libs.tech/netgen/ihp-sg13g2_setup.tcl"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
MODELS_DIR = "libs.tech/ngspice/models"
STDCELL = "libs.ref/sg13g2_stdcell"


def kit_root(root: str | os.PathLike | None = None) -> Path:
    """The kit folder; a clear error when $PDK_ROOT is missing or wrong."""
    if root is not None:
        p = Path(root)
    else:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise ToolError("PDK_ROOT is not set: export PDK_ROOT to the folder that holds ihp-sg13g2")
        p = Path(pdk_root) / KIT
    if not (p / LYP).is_file():
        raise ToolError(f"{p}: not an IHP SG13G2 kit (missing {LYP})")
    return p


def kit_file(rel: str, root=None) -> Path:
    p = kit_root(root) / rel
    if not p.exists():
        raise ToolError(f"kit file missing: {p}")
    return p


@dataclass(frozen=True)
class Layer:
    name: str          # e.g. "Metal1"
    purpose: str       # e.g. "drawing", "pin", "text"
    layer: int
    datatype: int

    @property
    def key(self) -> str:
        return f"{self.name}.{self.purpose}"


@dataclass
class LayerTable:
    layers: dict[str, Layer] = field(default_factory=dict)

    def __getitem__(self, key: str) -> Layer:
        """``table["Metal1"]`` is the drawing layer; ``table["Metal1.pin"]`` a purpose."""
        k = key if "." in key else f"{key}.drawing"
        try:
            return self.layers[k]
        except KeyError:
            raise ToolError(f"unknown layer '{key}' (not in the kit's {LYP})") from None

    def __contains__(self, key: str) -> bool:
        k = key if "." in key else f"{key}.drawing"
        return k in self.layers

    def ld(self, key: str) -> tuple[int, int]:
        l = self[key]
        return l.layer, l.datatype

    def by_number(self, layer: int, datatype: int) -> Layer | None:
        for l in self.layers.values():
            if (l.layer, l.datatype) == (layer, datatype):
                return l
        return None


@lru_cache(maxsize=8)
def _layers(root: str) -> LayerTable:
    path = Path(root) / LYP
    tree = ET.parse(path)
    t = LayerTable()
    for props in tree.iter("properties"):
        name = props.findtext("name")
        src = props.findtext("source")
        if not name or not src or "." not in name:
            continue
        m = re.match(r"\s*(\d+)/(\d+)", src)
        if not m:
            continue
        base, purpose = name.split(".", 1)
        lay = Layer(base, purpose, int(m.group(1)), int(m.group(2)))
        t.layers.setdefault(lay.key, lay)
    if "Activ.drawing" not in t.layers:
        raise ToolError(f"{path}: no Activ.drawing layer found")
    return t


def layers(root=None) -> LayerTable:
    return _layers(str(kit_root(root)))


@dataclass
class RuleTable:
    values: dict[str, float]
    source: dict[str, str]   # rule -> file it came from

    def __getitem__(self, name: str) -> float:
        k = name.replace(".", "_")
        try:
            return self.values[k]
        except KeyError:
            raise ToolError(f"unknown rule '{name}' (in neither {RULE_JSON} nor {MAXIMAL_DECK})") from None

    def __contains__(self, name: str) -> bool:
        return name.replace(".", "_") in self.values

    @property
    def grid(self) -> float:
        return self.values["grid"]


_MSG = re.compile(r'output\(\s*"([A-Za-z0-9_.]+)"\s*,\s*"([^"]*)"\s*\)')
_VAL = re.compile(r"=\s*([0-9]+(?:\.[0-9]+)?)\s*(?:µm|um)?")


@lru_cache(maxsize=8)
def _rules(root: str) -> RuleTable:
    p = Path(root)
    data = json.loads((p / RULE_JSON).read_text())
    vals: dict[str, float] = {}
    src: dict[str, str] = {}
    for k, v in data["drc_rules"].items():
        if isinstance(v, (int, float)):
            vals[k] = float(v)
            src[k] = RULE_JSON
    deck = (p / MAXIMAL_DECK).read_text(encoding="utf-8", errors="replace")
    for name, msg in _MSG.findall(deck):
        key = name.replace(".", "_")
        if key in vals:
            continue
        m = _VAL.findall(msg)
        if m:
            vals[key] = float(m[-1])
            src[key] = MAXIMAL_DECK
    return RuleTable(vals, src)


def rules(root=None) -> RuleTable:
    return _rules(str(kit_root(root)))


def clear_cache() -> None:
    _layers.cache_clear()
    _rules.cache_clear()
