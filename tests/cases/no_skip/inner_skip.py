# Input of tests/test_no_skip.py: an inner test run where one test calls pytest.skip.
# The project's conftest must turn that skip into a failure naming the reason.
import pytest


def test_needs_tool():
    pytest.skip("frobnicator not installed")


def test_fine():
    assert True
