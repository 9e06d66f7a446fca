"""docs/unmet.md: the one list of figures the project aims for and does not reach yet.

It is read here (and printed at the end of every run by conftest.py); every row-cell figure
above the kit's (width in sites at tt, delay at the kit's table point at tt and ss, from the
committed Liberty against the kit's) must be on it, and no row-cell row may stay once met.
"""
from __future__ import annotations

import subprocess
import sys

import pytest

from omsticks import release
from omsticks.errors import InputError

ROWCELL_COMMAND = "`make lib` (docs/compare.md)"


def test_list_reads_and_every_row_names_a_command():
    rows = release.read()
    assert rows, "the list is empty: then say so by deleting no file, and cut a release"
    for r in rows:
        assert r.command.startswith("`make ") or r.command.startswith("`python"), r


def test_row_cell_figures_above_the_kit_are_listed_and_none_met_is():
    listed = {(r.figure, r.aim, r.measured) for r in release.read() if r.command == ROWCELL_COMMAND}
    measured = set(release.row_cell_figures())
    assert measured - listed == set(), "above the kit but not on docs/unmet.md"
    assert listed - measured == set(), "on docs/unmet.md but not measured so (met, or changed)"


def test_malformed_list_names_file_and_line(tmp_path):
    p = tmp_path / "unmet.md"
    p.write_text("| figure | aim | measured | command |\n|---|---|---|---|\n| a | b | | `make x` |\n")
    with pytest.raises(InputError, match=r"unmet.md:3:1"):
        release.read(p)
    p.write_text("| figure | aim |\n")
    with pytest.raises(InputError, match=r"unmet.md:1:1: table header"):
        release.read(p)


def test_release_refuses_while_the_list_holds_a_row():
    cp = subprocess.run([sys.executable, "-m", "omsticks.release", "v9.9.9"], capture_output=True, text=True)
    assert cp.returncode == 1 and "release refused" in cp.stderr
    tags = subprocess.run(["git", "tag", "--list", "v9.9.9"], capture_output=True, text=True).stdout
    assert tags.strip() == ""


def test_release_would_tag_with_an_empty_list(tmp_path, monkeypatch):
    p = tmp_path / "unmet.md"
    p.write_text("| figure | aim | measured | command |\n|---|---|---|---|\n")
    monkeypatch.setattr(release, "UNMET", p)
    assert release.read(p) == []
    # no tag is given: it says what it would need and creates nothing
    assert release.main([]) == 2
