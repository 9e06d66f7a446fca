"""The no-skip rule of conftest.py, tried on a small inner test run (pytester)."""
from pathlib import Path

CONFTEST = (Path(__file__).parent / "conftest.py").read_text()


def test_a_skip_becomes_a_failure_naming_the_reason(pytester):
    pytester.makeconftest(CONFTEST)
    pytester.makepyfile(test_inner="""
import pytest
def test_needs_tool():
    pytest.skip("frobnicator not installed")
def test_fine():
    assert True
""")
    r = pytester.runpytest("-p", "no:cacheprovider")
    r.assert_outcomes(passed=1, failed=1)
    r.stdout.fnmatch_lines(["*skipped, which counts as a failure here*frobnicator not installed*"])


def test_skip_and_xfail_markers_are_refused(pytester):
    pytester.makeconftest(CONFTEST)
    pytester.makepyfile(test_inner="""
import pytest
@pytest.mark.skipif(True, reason="no tool")
def test_a():
    pass
""")
    r = pytester.runpytest("-p", "no:cacheprovider")
    assert r.ret != 0
    r.stderr.fnmatch_lines(["*marked skipif: tests are never skipped*"])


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
