"""The originality proof catches kit copies (moved, rotated, mirrored, with
shapes added) and passes a cell drawn from scratch.  Every GDS is built in a
tmp dir from the kit's own sg13g2_stdcell.gds."""
from __future__ import annotations

import time

import klayout.db as db
import pytest

from omsticks import kit
from omsticks.signoff import xorcheck


def _kit_layout() -> db.Layout:
    ly = db.Layout()
    ly.read(str(xorcheck.kit_gds()))
    return ly


def _copy_kit_cell(kit_name: str, new_name: str, trans: db.Trans) -> db.Layout:
    """A layout whose one top cell is kit cell ``kit_name`` renamed, its shapes
    transformed by ``trans``."""
    src = _kit_layout()
    out = db.Layout()
    out.dbu = src.dbu
    top = out.create_cell(new_name)
    top.copy_tree(src.cell(kit_name))
    top.flatten(True)
    top.transform(trans)
    return out


def _layer(ly: db.Layout, name: str) -> int:
    l, d = kit.layers().ld(name)
    return ly.layer(l, d)


def _um(ly, x, y, x2, y2) -> db.Box:
    return db.DBox(x, y, x2, y2).to_itype(ly.dbu)


def _write(ly: db.Layout, path) -> str:
    ly.write(str(path))
    return str(path)


def _one(results):
    assert len(results) == 1
    return results[0]


def test_copy_rotated_and_moved_is_caught(tmp_path):
    # R90 and an odd move on the 0.005 grid: (1.235, -0.715) um
    ly = _copy_kit_cell("sg13g2_inv_1", "my_inverter", db.Trans(db.Trans.R90, 1235, -715))
    r = _one(xorcheck.check_original(_write(ly, tmp_path / "a.gds")))
    assert r.cell == "my_inverter"
    assert not r.ok
    assert r.outputs["kit_cell"] == "sg13g2_inv_1"
    assert r.outputs["kind"] == "equals"
    assert "sg13g2_inv_1" in r.reason
    # the copy was rotated by R90, so the kit cell is found rotated R90
    assert r.outputs["orientation"] == "R90"


def test_copy_with_extra_shapes_is_caught(tmp_path):
    ly = _copy_kit_cell("sg13g2_nand2_1", "my_nand", db.Trans(3335, 1115))
    top = ly.top_cell()
    bb = top.dbbox()
    # an extra Activ, GatPoly and Metal1 to the right, and a Metal1 patch
    # overlapping the cell's own Metal1 (merges with it)
    top.shapes(_layer(ly, "Activ")).insert(_um(ly, bb.right + 0.5, bb.bottom + 0.5, bb.right + 1.5, bb.bottom + 1.2))
    top.shapes(_layer(ly, "GatPoly")).insert(_um(ly, bb.right + 0.9, bb.bottom + 0.3, bb.right + 1.03, bb.bottom + 1.4))
    top.shapes(_layer(ly, "Metal1")).insert(_um(ly, bb.left - 0.5, bb.bottom, bb.left + 0.4, bb.bottom + 0.3))
    r = _one(xorcheck.check_original(_write(ly, tmp_path / "b.gds")))
    assert not r.ok
    assert r.outputs["kit_cell"] == "sg13g2_nand2_1"
    assert r.outputs["kind"] == "contains"
    assert r.outputs["orientation"] == "R0"
    assert r.outputs["offset_um"] == pytest.approx((3.335, 1.115))


def test_mirrored_copy_is_caught(tmp_path):
    # mirrored about the y axis (M90), moved by an odd grid amount
    ly = _copy_kit_cell("sg13g2_nor2_1", "my_nor", db.Trans(db.Trans.M90, -2005, 45))
    r = _one(xorcheck.check_original(_write(ly, tmp_path / "c.gds")))
    assert not r.ok
    assert r.outputs["kit_cell"] == "sg13g2_nor2_1"
    assert r.outputs["kind"] == "equals"
    assert r.outputs["orientation"] == "M90"


def _scratch(ly: db.Layout, name: str) -> db.Cell:
    """An nMOS-like cell: Activ strip, a GatPoly finger crossing it, Metal1 on
    source and drain and two rails."""
    c = ly.create_cell(name)
    c.shapes(_layer(ly, "Activ")).insert(_um(ly, 0.0, 0.5, 1.2, 1.3))
    c.shapes(_layer(ly, "GatPoly")).insert(_um(ly, 0.53, 0.2, 0.67, 1.6))
    m1 = _layer(ly, "Metal1")
    c.shapes(m1).insert(_um(ly, 0.05, 0.6, 0.3, 1.2))
    c.shapes(m1).insert(_um(ly, 0.9, 0.6, 1.15, 1.2))
    c.shapes(m1).insert(_um(ly, -0.2, -0.15, 1.4, 0.15))
    c.shapes(m1).insert(_um(ly, -0.2, 3.63, 1.4, 3.93))
    return c


def test_scratch_cell_passes(tmp_path):
    ly = db.Layout()
    ly.dbu = 0.001
    _scratch(ly, "my_nmos")
    r = _one(xorcheck.check_original(_write(ly, tmp_path / "d.gds")))
    assert r.cell == "my_nmos"
    assert r.ok, r.reason
    assert r.step == "xor"


def test_cli_named_cells_and_hierarchy(tmp_path, capsys):
    """A top cell that places a kit copy as an instance beside a scratch cell is
    caught through the hierarchy; the scratch cell passes; exit code 1."""
    ly = _copy_kit_cell("sg13g2_inv_1", "copied", db.Trans())
    _scratch(ly, "fresh")
    top = ly.create_cell("top")
    top.insert(db.CellInstArray(ly.cell("copied").cell_index(), db.Trans(db.Trans.R180, 5005, 5005)))
    top.insert(db.CellInstArray(ly.cell("fresh").cell_index(), db.Trans(10000, 0)))
    gds = _write(ly, tmp_path / "e.gds")
    assert xorcheck.main(["xor", gds, "--cell", "top", "--cell", "fresh"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("top") and "FAIL" in lines[0] and "sg13g2_inv_1" in lines[0]
    assert lines[1].startswith("fresh") and "PASS" in lines[1]
    assert xorcheck.main(["xor", gds, "--cell", "fresh"]) == 0


def test_timing_thirty_cells(tmp_path):
    """30 cells (kit copies of every size and scratch cells) in well under a minute."""
    src = _kit_layout()
    names = sorted(c.name for c in src.each_cell())[::3][:25]
    out = db.Layout()
    out.dbu = src.dbu
    for i, n in enumerate(names):
        c = out.create_cell(f"c{i}")
        c.copy_tree(src.cell(n))
        c.flatten(True)
        c.transform(db.Trans(i % 4, i % 2 == 1, 5 * i, -15 * i))
    for i in range(5):
        _scratch(out, f"s{i}")
    gds = _write(out, tmp_path / "t.gds")
    t0 = time.perf_counter()
    res = xorcheck.check_original(gds)
    dt = time.perf_counter() - t0
    assert len(res) == 30
    assert sum(not r.ok for r in res) == 25
    assert all(r.ok for r in res if r.cell.startswith("s"))
    by = {r.cell: r for r in res}
    for i, n in enumerate(names):
        assert by[f"c{i}"].outputs["kit_cell"] == n
        assert by[f"c{i}"].outputs["kind"] == "equals"
    assert dt < 20, dt
