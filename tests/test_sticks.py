"""The stick parser: every malformed input names file, line and column."""
from pathlib import Path

import pytest

from omsticks.layout import sticks
from omsticks.errors import InputError

CASES = Path(__file__).parent / "cases" / "sticks"


@pytest.mark.parametrize("case,line,col,words", [
    ("unknown_symbol", 6, 3, "unknown symbol 'q'"),
    ("not_rectangular", 7, 3, "grid not rectangular"),
    ("unconnected_stick", 16, 1, "unconnected stick"),
    ("device_without_gate", 23, 4, "without gate"),
    ("net_clash", 11, 2, "net name clash"),
    ("contact_without_metal", 5, 1, "no Metal1 above"),
    ("align_malformed", 6, 1, "expected 'line NET = CELL.NET', got 'line CLK rl_switch'"),
])
def test_error_names_file_line_column(case, line, col, words):
    path = CASES / f"{case}.stk"
    with pytest.raises(InputError) as e:
        sticks.parse(path)
    err = e.value
    assert Path(err.path) == path
    assert (err.line, err.col) == (line, col)
    assert words in err.msg
    assert str(err).startswith(f"{path}:{line}:{col}: ")


def test_good_file_parses_nets_and_devices():
    c = sticks.parse(CASES / "good_nmos.stk")
    assert (c.rows, c.cols) == (3, 3)
    assert len(c.devices) == 1
    d = c.devices[0]
    assert d.model == "sg13_lv_nmos" and d.gates == [(0, 1)]
    assert (d.w, d.l) == c.defaults["nmos"]
    # the gate's poly stick carries net G, the contacts D and S
    assert c.net_of[("poly", 0, 1)] == "G"
    assert c.net_of[("activ", 0, 0)] == "S"
    assert c.net_of[("activ", 0, 2)] == "D"


def test_missing_file_is_an_input_error(tmp_path):
    with pytest.raises(InputError, match="cannot read stick file"):
        sticks.parse(tmp_path / "nope.stk")


def test_unknown_section_and_header(tmp_path):
    p = tmp_path / "x.stk"
    p.write_text("cell x\n[metal3]\n")
    with pytest.raises(InputError) as e:
        sticks.parse(p)
    assert (e.value.line, e.value.col) == (2, 1) and "unknown section" in e.value.msg
    p.write_text("cell x\ncolour red\n")
    with pytest.raises(InputError, match="unknown header line"):
        sticks.parse(p)


def test_docs_examples_are_library_cells_that_compact(tmp_path):
    """Every example of docs/sticks.md is the named library cell's file, word for word, and
    compacts; none is a lab's answer (a lab's reference cell)."""
    import re
    import tomllib
    from omsticks.layout import compact
    root = Path(__file__).resolve().parent.parent
    doc = (root / "docs" / "sticks.md").read_text()
    examples = doc[doc.index("## Example"):]
    blocks = [b for b in re.findall(r"```\n(.*?)```", examples, re.S) if re.search(r"^cell \w+", b, re.M)]
    assert len(blocks) >= 2
    answers = set()
    for t in (root / "labs").glob("lab*/lab.toml"):
        lab = tomllib.loads(t.read_text())
        answers |= {lab["cell"]} if "cell" in lab else set(lab.get("tiles", {}))   # a tile lab's answers are tiles
    assert answers
    for b in blocks:
        name = re.search(r"^cell (\w+)", b, re.M).group(1)
        assert name not in answers, f"docs/sticks.md shows {name}, a lab's answer"
        f = root / "cells" / name / f"{name}.stk"
        assert b.strip() == f.read_text().strip(), f"the example of {name} differs from {f}"
        p = tmp_path / f"{name}.stk"
        p.write_text(b)
        assert compact.compact(p).width > 0
