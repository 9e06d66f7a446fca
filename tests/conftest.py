"""Shared test settings.

* The sign-off summary table (cell x check) and the list of unmet figures (docs/unmet.md)
  are printed at the end of every run.
* Every test runs to a verdict: a test that stops early (a missing tool, a missing venv)
  is turned into a failure naming what was missing, and markers that would excuse a test
  are refused at collection.  Only docs/unmet.md lists what is not reached.
* ``CPUS``: the cores this process may run on (``taskset`` is honoured; os.cpu_count() is not).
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


def pytest_collection_modifyitems(config, items):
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
