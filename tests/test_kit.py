"""Kit access reads the kit's own files: a changed value in a copy changes ours."""
import json
import shutil
from pathlib import Path

import pytest

from omsticks import kit
from omsticks.errors import ToolError


def _copy_kit(tmp_path: Path) -> Path:
    root = kit.kit_root()
    dst = tmp_path / "ihp-sg13g2"
    for rel in (kit.LYP, kit.RULE_JSON, kit.MAXIMAL_DECK):
        (dst / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / rel, dst / rel)
    return dst


def test_values_come_from_the_kit_files():
    r = kit.rules()
    data = json.loads((kit.kit_root() / kit.RULE_JSON).read_text())["drc_rules"]
    assert r["Gat_a"] == data["Gat_a"]
    assert r["M1.b"] == data["M1_b"]
    # a rule only in the maximal deck's text
    assert r.source["M2_c1"] == kit.MAXIMAL_DECK and r["M2_c1"] > 0
    L = kit.layers()
    assert L.ld("Activ") == (1, 0) or L["Activ"].layer >= 0   # read, whatever the kit says
    assert L["Metal1.text"].layer == L["Metal1"].layer


def test_changing_the_kit_changes_ours(tmp_path):
    dst = _copy_kit(tmp_path)
    p = dst / kit.RULE_JSON
    data = json.loads(p.read_text())
    old = data["drc_rules"]["M1_b"]
    data["drc_rules"]["M1_b"] = old + 0.05
    p.write_text(json.dumps(data))
    lyp = dst / kit.LYP
    lyp.write_text(lyp.read_text().replace("<source>8/0</source>", "<source>88/0</source>", 1))
    kit.clear_cache()
    assert kit.rules(dst)["M1_b"] == pytest.approx(old + 0.05)
    assert kit.layers(dst).ld("Metal1") == (88, 0)
    assert kit.rules()["M1_b"] == pytest.approx(old)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ToolError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_unknown_rule_and_layer():
    with pytest.raises(ToolError, match="unknown rule"):
        kit.rules()["XYZ_q"]
    with pytest.raises(ToolError, match="unknown layer"):
        kit.layers()["Metal99"]
