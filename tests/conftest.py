"""Print the sign-off summary table (cell x check) at the end of the test run."""
import os
from pathlib import Path

SUMMARY = Path(os.environ.get("OMSTICKS_SUMMARY", Path(__file__).resolve().parent.parent / "build" / "signoff-summary.md"))


def pytest_sessionstart(session):
    if not hasattr(session.config, "workerinput") and SUMMARY.exists():
        SUMMARY.unlink()          # a table from an earlier run is never shown as this one's


def pytest_terminal_summary(terminalreporter):
    if SUMMARY.exists():
        terminalreporter.write_sep("=", "sign-off summary (tests/test_cells.py)")
        terminalreporter.write_line(SUMMARY.read_text())
