"""The no-skip rule of conftest.py, tried on a small inner test run (pytester)."""
from pathlib import Path

CONFTEST = (Path(__file__).parent / "conftest.py").read_text()
CASES = Path(__file__).parent / "cases" / "no_skip"      # the inner tests (inputs, not tests)


def test_a_skip_becomes_a_failure_naming_the_reason(pytester):
    pytester.makeconftest(CONFTEST)
    pytester.makepyfile(test_inner=(CASES / "inner_skip.py").read_text())
    r = pytester.runpytest("-p", "no:cacheprovider")
    r.assert_outcomes(passed=1, failed=1)
    r.stdout.fnmatch_lines(["*skipped, which counts as a failure here*frobnicator not installed*"])


def test_markers_that_would_excuse_a_test_are_refused(pytester):
    pytester.makeconftest(CONFTEST)
    pytester.makepyfile(test_inner=(CASES / "inner_marker.py").read_text())
    r = pytester.runpytest("-p", "no:cacheprovider")
    assert r.ret != 0
    r.stderr.fnmatch_lines(["*tests are never skipped or expected to fail here*"])


def test_a_missing_tool_fails_with_how_to_get_it(pytester):
    pytester.makeconftest(CONFTEST)
    pytester.makepyfile(test_inner="""
from conftest import require_tool
def test_t():
    require_tool("no-such-tool-omsticks", "apt-get install it")
""")
    r = pytester.runpytest("-p", "no:cacheprovider")
    r.assert_outcomes(failed=1)
    r.stdout.fnmatch_lines(["*no-such-tool-omsticks not found on PATH: apt-get install it*"])
