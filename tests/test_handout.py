"""``omsticks handout``: what students get holds the skeleton, the spec, the rubric, the bench
and the docs, and nothing of the answer (omsticks.labs.handout).

Measured: for every lab, no handed-out file equals a file of the lab's reference, none is a
layout or a picture, SPEC.md names every pin, every bench check and the points; negative
control: a reference file or a picture planted in a handout is named by ``check``, and
``handout`` refuses to write when that happens.
"""
from __future__ import annotations

import re
import shutil

import pytest

from omsticks.errors import ToolError
from omsticks.labs import handout
from omsticks.labs.lab import load_lab
from omsticks.paths import LABS

LABS_N = sorted(int(p.name[3:]) for p in LABS.glob("lab[0-9]*") if (p / "lab.toml").is_file())


@pytest.mark.parametrize("n", LABS_N)
def test_handout_has_the_task_and_not_the_answer(n, tmp_path):
    out = handout.handout(n, tmp_path / "h")
    lab = load_lab(n)
    names = {p.name for p in out.rglob("*")}
    assert set(lab.submit) <= names and {"SPEC.md", "sticks.md", "template.md"} <= names
    assert handout.check(n, out) == []
    spec = (out / "SPEC.md").read_text()
    if lab.kind == "tile":
        # a tile lab: every tile with its function and pins, the optional stick files, the points
        from omsticks.tiles import desc
        for t, s in lab.tiles.items():
            d = desc.parse(lab.reference(t))
            fn = s["function"].replace("|", "\\|")
            assert f"| {t} | `{fn}` | {' '.join(d.inputs)} | {' '.join(d.ports)} |" in spec
        for f in lab.optional:
            assert f"- `{f}`" in spec
        for k, v in lab.points.items():
            assert f"| {k} | {v:g} |" in spec
        assert f"| total | {sum(lab.points.values()) * len(lab.tiles):g} ({len(lab.tiles)} tiles) |" in spec
        return
    for pin in lab.directions:
        assert f"| {pin} |" in spec
    for c in re.findall(r"^\*\s*check:\s*(.+)$", lab.bench.read_text(), re.M):
        assert c.strip() in spec
    assert f"| total | {sum(lab.points.values()):g} |" in spec


def test_a_planted_answer_or_picture_is_caught(tmp_path, monkeypatch):
    n = LABS_N[0]
    lab = load_lab(n)
    out = handout.handout(n, tmp_path / "h")
    ref = next(p for p in (lab.dir / "reference").iterdir() if p.is_file())
    shutil.copyfile(ref, out / "notes.txt")
    (out / "layout.png").write_bytes(b"\x89PNG")
    bad = handout.check(n, out)
    assert any("equals the reference's" in b for b in bad) and any("picture" in b for b in bad)
    # handout itself refuses when its result would hold the answer
    monkeypatch.setattr(handout, "DOC_FILES", ("sticks.md",))
    skel = tmp_path / "labs" / f"lab{n}"
    shutil.copytree(lab.dir, skel)
    shutil.copyfile(ref, skel / "skeleton" / ref.name)   # a skeleton that gives the answer away
    monkeypatch.setattr("omsticks.labs.handout.load_lab", lambda k: load_lab(k, tmp_path / "labs"))
    with pytest.raises(ToolError, match="refused"):
        handout.handout(n, tmp_path / "h2")
    assert not (tmp_path / "h2").exists()


def test_handout_wants_a_new_folder(tmp_path):
    (tmp_path / "x").mkdir()
    (tmp_path / "x" / "f").write_text("")
    with pytest.raises(ToolError, match="not empty"):
        handout.handout(LABS_N[0], tmp_path / "x")


def test_a_reference_race_table_in_a_tile_handout_is_caught(tmp_path):
    """A tile lab's handout may not hold a reference tile's race table anywhere (spacing and
    comments aside); the skeleton's README example and empty tables are no such table."""
    n = next(k for k in LABS_N if load_lab(k).kind == "tile")
    lab = load_lab(n)
    out = handout.handout(n, tmp_path / "h")
    assert handout.check(n, out) == []
    t = next(iter(lab.tiles))
    rows = handout.race_rows(lab.reference(t).read_text())
    assert rows
    with open(out / "README.md", "a") as fh:
        fh.write("\n    [race]\n" + "".join(f"    {'   '.join(r.split())}   # hint\n" for r in rows))
    assert any(f"holds the race table of the reference's {t}.tile" in b for b in handout.check(n, out))
