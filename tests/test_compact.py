"""The compactor: deterministic, fast, on the template, and rule-clean by its own measure."""
import hashlib
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from omsticks.layout import compact
from omsticks import kit
from omsticks.layout import sticks
from omsticks.layout import template
from omsticks.errors import InputError, ToolError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SWITCH = ROOT / "cells" / "rl_switch" / "rl_switch.stk"


def _region(c: compact.Compacted, name: str) -> db.Region:
    li = c.layout.find_layer(*kit.layers().ld(name))
    return db.Region(c.top.begin_shapes_rec(li)).merged() if li is not None else db.Region()


def test_same_input_same_bytes(tmp_path):
    a = compact.write_gds(compact.compact(SWITCH).layout, tmp_path / "a.gds")
    b = compact.write_gds(compact.compact(SWITCH).layout, tmp_path / "b.gds")
    assert hashlib.sha256(a.read_bytes()).digest() == hashlib.sha256(b.read_bytes()).digest()


def test_under_one_second_per_cell():
    t0 = time.monotonic()
    compact.compact(SWITCH)
    assert time.monotonic() - t0 < 1.0


def test_template_outline_and_tracks():
    c = compact.compact(SWITCH)
    t = template.get("slice")
    assert c.height == pytest.approx(t.height)
    sites = c.width / t.site
    assert abs(sites - round(sites)) < 1e-9
    (lay, box), = c.pin_shapes["RL"]
    assert lay == "Metal2"
    xc = box.center().x * c.layout.dbu
    assert any(abs(xc - x) < 1e-6 for x in t.tracks(c.width))
    # race line runs edge to edge, rails are centred on the edges
    assert box.bottom == 0 and box.top == round(t.height / c.layout.dbu)
    (_, vss), = c.pin_shapes["VSS"]
    assert vss.center().y == 0


@pytest.mark.parametrize("stk", [SWITCH, CASES / "sticks" / "good_nmos.stk",
                                 ROOT / "cells" / "om_inv_1" / "om_inv_1.stk"])
def test_own_rule_measure(stk):
    """Width and spacing of the drawn layers, measured with klayout.db against the kit's values."""
    c = compact.compact(stk)
    r = kit.rules()
    um = lambda v: round(v / c.layout.dbu)  # noqa: E731
    checks = [("Metal1", "M1_a", "M1_b"), ("GatPoly", "Gat_a", "Gat_b"), ("Activ", "Act_a", "Act_b"),
              ("Cont", "Cnt_a", "Cnt_b"), ("Metal2", "Mn_a", "Mn_b")]
    for layer, w, s in checks:
        reg = _region(c, layer)
        assert reg.width_check(um(r[w])).count() == 0, f"{layer} narrower than {w}"
        assert reg.space_check(um(r[s])).count() == 0, f"{layer} closer than {s}"
    cont = _region(c, "Cont")
    m1 = _region(c, "Metal1")
    assert (cont - m1).is_empty(), "every Cont under Metal1"


def test_conflict_names_the_chain(tmp_path):
    # far too many rows of devices for the 3.78 um slice
    body = "\n".join(["xNx", ".g.", ".k.", "..."] * 6)
    m1 = "\n".join(["1.1", "...", ".1.", "..."] * 6)
    m2 = "\n".join(["..."] * 24)
    p = tmp_path / "tall.stk"
    p.write_text(f"cell tall\ntemplate slice\n\n[front]\n{body}\n\n[metal1]\n{m1}\n\n[metal2]\n{m2}\n")
    with pytest.raises(ToolError, match="conflicting chain"):
        compact.compact(p)


def test_failed_compaction_leaves_old_output(tmp_path):
    out = tmp_path / "out.gds"
    out.write_bytes(b"old result")
    bad = CASES / "sticks" / "net_clash.stk"
    r = subprocess.run([sys.executable, "-m", "omsticks.cli", "compact", str(bad), "-o", str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 2
    assert f"{bad}:11:2" in r.stderr
    assert out.read_bytes() == b"old result"


def test_devices_come_out_with_their_sizes():
    c = compact.compact(SWITCH)
    gate = _region(c, "Activ") & _region(c, "GatPoly")
    (w,), = [(p.bbox().height() * c.layout.dbu,) for p in gate.each()]
    assert w == pytest.approx(sticks.parse(SWITCH).devices[0].w)


def test_row_tap_off_its_rail_is_an_error_naming_row_and_column():
    """Row template: taps only on the rail rows (docs/template.md); the om_tap cell is the
    control (its taps are on the rails and it compacts)."""
    root = Path(__file__).resolve().parent
    with pytest.raises(InputError, match=r"row_tap_off_rail.stk:9:1: row template: a substrate tap 't' "
                                         r"sits on the bottom \(VSS\) rail row, not on row 3"):
        compact.compact(root / "cases" / "compactor" / "row_tap_off_rail.stk")
    c = compact.compact(root.parent / "cells" / "om_tap" / "om_tap.stk")
    L = kit.layers()
    act = db.Region(c.top.shapes(c.layout.layer(*L.ld("Activ"))))
    H = round(template.get("row").height / c.layout.dbu)
    centres = sorted(p.bbox().center().y for p in act.each())
    assert centres == [0, H], centres        # one tap on each rail


# -- 'line' and 'track' directives (docs/sticks.md) ----------------------------------------

def _lib(name: str) -> Path:
    return ROOT / "cells" / name / f"{name}.stk"


def _at_edges(c: compact.Compacted, layer: str, net: str) -> dict[str, tuple[int, int]]:
    """Where the metal of ``net`` (the polygon under its pin on ``layer``) crosses the cell's
    edges, in dbu: Metal1 at the left and right edges as (bottom, top), Metal2 at the bottom
    and top edges as (left, right)."""
    (box,) = [b for lay, b in c.pin_shapes[net] if lay == layer]
    mine = _region(c, layer).interacting(db.Region(box))
    W, H = round(c.width / c.layout.dbu), round(c.height / c.layout.dbu)
    if layer == "Metal1":
        strips = {"left": db.Box(0, -H, 1, 2 * H), "right": db.Box(W - 1, -H, W, 2 * H)}
    else:
        strips = {"bottom": db.Box(-W, 0, 2 * W, 1), "top": db.Box(-W, H - 1, 2 * W, H)}
    out = {}
    for edge, strip in strips.items():
        cut = mine & db.Region(strip)
        if not cut.is_empty():
            b = cut.bbox()
            out[edge] = (b.bottom, b.top) if layer == "Metal1" else (b.left, b.right)
    return out


def test_line_and_track_directives_meet_the_other_cell():
    """rl_inswitch's CLK line (``line CLK = rl_switch.CLK``) crosses both side edges exactly
    where rl_switch's does; rl_cdlu's CIN and COUT tracks (``track CIN = rl_cdld.COUT``,
    ``track COUT = rl_cdld.CIN``) cross the bottom and top edges exactly where rl_cdld's COUT
    and CIN do, so that rl_cdld flipped in the next row of a tile continues the chain."""
    sw, ins = compact.compact(_lib("rl_switch")), compact.compact(_lib("rl_inswitch"))
    line = _at_edges(ins, "Metal1", "CLK")
    assert set(line) == {"left", "right"}
    assert line == _at_edges(sw, "Metal1", "CLK")
    up, down = compact.compact(_lib("rl_cdlu")), compact.compact(_lib("rl_cdld"))
    cin, cout = _at_edges(up, "Metal2", "CIN"), _at_edges(up, "Metal2", "COUT")
    assert set(cin) == {"bottom"} and set(cout) == {"top"}
    assert cin == _at_edges(down, "Metal2", "COUT")
    assert cout == _at_edges(down, "Metal2", "CIN")
    assert cin["bottom"] != cout["top"]          # two tracks, not one
    # the COUT lines of both CDL cells are rl_switch's CLK line too
    assert _at_edges(up, "Metal1", "COUT") == _at_edges(down, "Metal1", "COUT") == line


def test_every_library_directive_holds_at_the_edges():
    """Every ``line``/``track`` directive of the library: the cell's line (track) and the
    named cell's cross the cell edges, each at one place and width, and at the same one (a
    pad drawn out to the edge, or a stub of the line's net run to it, would differ).  The
    two may leave by different edges (a track that a flipped neighbour continues)."""
    import re
    cache: dict[str, compact.Compacted] = {}

    def get(name):
        if name not in cache:
            cache[name] = compact.compact(_lib(name))
        return cache[name]

    seen, bad = 0, []
    for stk in sorted(ROOT.glob("cells/*/*.stk")):
        for m in re.finditer(r"^(line|track)\s+(\w+)\s*=\s*(\w+)\.(\w+)", stk.read_text(), re.M):
            kind, net, other, other_net = m.groups()
            layer = "Metal1" if kind == "line" else "Metal2"
            a, b = _at_edges(get(stk.stem), layer, net), _at_edges(get(other), layer, other_net)
            seen += 1
            if not a or not b or len(set(a.values()) | set(b.values())) != 1:
                bad.append(f"{stk.stem}: {m.group(0)}: {a} against {b}")
    assert seen >= 8 and bad == [], bad


@pytest.mark.parametrize("case,words", [
    ("align_net_missing", "no full Metal1 row of this cell carries 'PCH'"),
    ("align_other_net_missing", "no full Metal1 row of rl_wtac carries 'PCHB'"),
    ("align_cell_missing", "no cell 'rl_nosuch' to align with"),
    ("align_self", "'line' names the cell itself"),
])
def test_directive_errors_name_file_line_column(case, words):
    """A directive naming a net the cell lacks, a net the other cell lacks, a cell that
    exists nowhere, or the cell itself: an InputError at the directive (line 6, column 1)."""
    path = CASES / "sticks" / f"{case}.stk"
    with pytest.raises(InputError) as e:
        compact.compact(path)
    err = e.value
    assert Path(err.path) == path and (err.line, err.col) == (6, 1)
    assert words in err.msg
    assert str(err).startswith(f"{path}:6:1: ")


def test_a_cycle_of_directives_is_an_error_not_a_recursion():
    """cyc_a pins its line at cyc_b's and cyc_b at cyc_a's (each beside the other, as in a
    submission folder): an InputError at the directive that closes the cycle, naming it."""
    a = CASES / "align_cycle" / "cyc_a" / "cyc_a.stk"
    b = CASES / "align_cycle" / "cyc_b" / "cyc_b.stk"
    with pytest.raises(InputError) as e:
        compact.compact(a)
    assert str(e.value) == f"{b}:6:1: 'line'/'track' directives form a cycle: cyc_a -> cyc_b -> cyc_a"


def test_mirror_places_columns_and_diffusion_symmetric(tmp_path):
    """``mirror`` (rl_wtac): column c and column C+1-c are mirror images about the cell's
    centre, and so is every diffusion shape (the halves differ only in rows: the gate
    crossovers).  The same stick without the directive comes out lopsided (the compactor
    packs every column to the left), so the directive does the work."""
    stk = ROOT / "cells" / "rl_wtac" / "rl_wtac.stk"
    cell = sticks.parse(stk)
    assert cell.mirror
    cp = compact.Compactor(cell)
    X, _, _ = cp.solve()
    W, C = X[-1], cell.cols
    assert [X[c] + X[C - 1 - c] - W for c in range(C)] == [0] * C
    c = compact.compact(stk)
    act = _region(c, "Activ")
    flip = act.transformed(db.Trans(2, True, round(c.width / c.layout.dbu), 0))   # x -> W - x
    assert not act.is_empty() and (act ^ flip).is_empty()
    plain = sticks.parse(stk, text=stk.read_text().replace("\nmirror\n", "\n"))
    assert not plain.mirror
    Xp, _, _ = compact.Compactor(plain).solve()
    assert any(Xp[k] + Xp[C - 1 - k] != Xp[-1] for k in range(C))
