"""Shared test settings.

* The sign-off summary table (cell x check) and the list of unmet figures (docs/unmet.md)
  are printed at the end of every run.
* Every test runs to a verdict: a test that stops early (a missing tool, a missing venv)
  is turned into a failure naming what was missing, and markers that would excuse a test
  are refused at collection.  Only docs/unmet.md lists what is not reached.
* ``CPUS``: the cores this process may run on (``taskset`` is honoured; os.cpu_count() is not).
* The longest test files run first (``LONGEST_FIRST``), so that with ``--dist loadfile`` on
  two workers no long file starts last while the other worker has nothing left to do; the
  order inside a file is kept.
"""
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = Path(os.environ.get("OMSTICKS_SUMMARY", ROOT / "build" / "signoff-summary.md"))
CPUS = len(os.sched_getaffinity(0))
pytest_plugins = ["pytester"]


def require_tool(name: str, how: str) -> str:
    """The tool's path; a test that needs a missing tool fails (never skips), saying how to get it."""
    p = shutil.which(name)
    if not p:
        pytest.fail(f"{name} not found on PATH: {how}", pytrace=False)
    return p


def pytest_sessionstart(session):
    if not hasattr(session.config, "workerinput") and SUMMARY.exists():
        SUMMARY.unlink()          # a table from an earlier run is never shown as this one's


# the slowest files of the CI gate on 2 cores (bench/bench_gate.py, session 8: the Liberty
# regeneration 1893 s, the tiles' sign-off fixture 618 s, every cell's sign-off 589 s, the Lab 6
# grader 494 s, ...), longest first
LONGEST_FIRST = ("test_periphery.py", "test_tiles.py", "test_cells.py", "test_lab6.py", "test_grade.py",
                 "test_damage.py", "test_block.py", "test_sized.py", "test_tilemc.py", "test_abut.py",
                 "test_cdlstudy.py")


def _rank(item) -> int:
    name = item.path.name
    return LONGEST_FIRST.index(name) if name in LONGEST_FIRST else len(LONGEST_FIRST)


def pytest_collection_modifyitems(config, items):
    items.sort(key=_rank)         # stable: each file's own order is kept
    for item in items:
        for m in item.iter_markers():
            if m.name in ("skip", "skipif", "xfail"):
                raise pytest.UsageError(f"{item.nodeid}: marked {m.name}: tests are never skipped or "
                                        f"expected to fail here (an unmet aim goes on docs/unmet.md)")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped and not hasattr(rep, "wasxfail"):
        reason = rep.longrepr[2] if isinstance(rep.longrepr, tuple) else str(rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = f"skipped, which counts as a failure here: {reason}"


def pytest_terminal_summary(terminalreporter):
    if SUMMARY.exists():
        terminalreporter.write_sep("=", "sign-off summary (tests/test_cells.py)")
        terminalreporter.write_line(SUMMARY.read_text())
    terminalreporter.write_sep("=", "unmet figures (docs/unmet.md)")
    try:
        from omsticks import release
        terminalreporter.write_line(release.render(release.read()))
    except Exception as e:  # noqa: BLE001 - the list must show, or say why it cannot
        terminalreporter.write_line(f"docs/unmet.md could not be read: {e}")
